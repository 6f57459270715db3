* ============================================================================
* glodub_comparator.spice  Hysteretic comparator with output divider
* ============================================================================

.subckt glodub_comparator VOUT VREF BIASN PD CMP VDD VSS

* ----------------------------------------------------------------------------
* Output divider
* ----------------------------------------------------------------------------
* Four 3.25 Mohm units, three above TAP and one below, each drawn as two equal
* segments. The capacitors keep the same 3:1 ratio, so a step on VOUT reaches
* TAP at once.
*
* The string's poly-to-substrate capacitance charges through TAP after a step
* and would hold it 16 mV low for tens of microseconds. The upper four
* segments are drawn over an n-well tied to VOUT, so their poly capacitance
* returns charge towards TAP and cancels four fifths of the string's load on
* it. Poly then cancels poly at every corner, where MIM would drift from it
* by several percent.
* XCB3 is one unit less the input gate and the poly left uncancelled on TAP.

XR1  VOUT   DIV1   VOUT sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ 1.625 Mohm, 13 Mohm stays under 0.5 uA at res low and 125 C
XR2  DIV1   DIV2   VOUT sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ 0.69 um, narrowest width free of current crowding
XR3  DIV2   DIV3   VOUT sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment for ratio matching
XR4  DIV3   DIV4   VOUT sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment, last over the VOUT well
XR5  DIV4   DIV5   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment
XR6  DIV5   TAP    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment
XR7  TAP    DIV7   VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment, lower unit
XR8  DIV7   VSS    VSS  sky130_fd_pr__res_xhigh_po  w=0.69 l=515  $ same segment, lower unit

XDNW VSS    VOUT        sky130_fd_pr__model__parasitic__diode_pd2nw area=4120 perim=260  $ the VOUT well under XR1..XR4 to substrate, 64 by 64 um planned

XCT  TAP    VOUT        sky130_fd_pr__cap_mim_m3_1  w=31   l=31   $ 1.94 pF, well above the 0.28 pF poly load of the string
XCB1 TAP    VSS         sky130_fd_pr__cap_mim_m3_1  w=31   l=31   $ same unit as XCT for ratio matching
XCB2 TAP    VSS         sky130_fd_pr__cap_mim_m3_1  w=31   l=31   $ same unit
XCB3 TAP    VSS         sky130_fd_pr__cap_mim_m3_1  w=30.5 l=30.5 $ trimmed for the flattest step response on TAP

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB0 BIASN  BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 1 uA unit, long channel for mirror accuracy
XMT1 TAIL   BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail, unit 1 of 3
XMT2 TAIL   BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail, unit 2 of 3
XMT3 TAIL   BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail, unit 3 of 3
XMB1 PBIAS  BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ one unit into the PMOS mirror
XMH  HYST   BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=7    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.12 uA, sets about 4 mV of hysteresis at TAP

XMPB PBIAS  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 1 uA unit, 8 um2 against offset
XMS1 FOLD1  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ FOLD1 source, unit 1 of 2
XMS2 FOLD1  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ FOLD1 source, unit 2 of 2
XMS3 FOLD2  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ FOLD2 source, unit 1 of 2
XMS4 FOLD2  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ FOLD2 source, unit 2 of 2
XMS5 GAIN   PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ gain stage load, one unit

* ----------------------------------------------------------------------------
* Folded input stage
* ----------------------------------------------------------------------------
* A PMOS diode load does not fit above a 1.0 V input at 1.62 V and -40 C, so
* the pair is folded into 2 uA PMOS sources and an NMOS mirror. The mirror has
* long channels to keep FOLD1 clear of the tail node at fast and hot.

XM1  FOLD1  TAP    TAIL VSS  sky130_fd_pr__nfet_01v8  w=6    l=1    ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 6 um2 for offset, wide for weak inversion and headroom
XM2  FOLD2  VREF   TAIL VSS  sky130_fd_pr__nfet_01v8  w=6    l=1    ad=1.74   as=1.74   pd=12.58 ps=12.58  $ matches XM1
XM3  FOLD1  FOLD1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=4    ad=0.435  as=0.435  pd=3.58  ps=3.58   $ 6 um2, low gm keeps its offset share small
XM4  FOLD2  FOLD1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=4    ad=0.435  as=0.435  pd=3.58  ps=3.58   $ matches XM3

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* HYST is drawn from FOLD2 while CMP is low, which lifts the upper trip, and
* from FOLD1 while CMP is high, which lowers the lower trip.

XMSA FOLD2  GAIN   HYST VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch, least load on FOLD2
XMSB FOLD1  GAINB  HYST VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch

* ----------------------------------------------------------------------------
* Gain stage and output
* ----------------------------------------------------------------------------

XM7  GAIN   FOLD2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small gate on FOLD2 for speed, its offset is divided by the first stage gain

XMGP GAINB  GAIN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, drives one switch gate
XMGN GAINB  GAIN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, drives one switch gate

XMC1 CMP    GAIN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ sub-ns edge into 20 fF
XMC2 CMP    PDB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ holds CMP high in power-down
XMC3 CMP    GAIN   NAND VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ double width for the two-high stack
XMC4 NAND   PDB    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ double width for the two-high stack

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With BIASN at VSS every source is off. PBIAS is pulled to VDD and GAIN to
* VSS, so no gate is left floating. A 0.15 um PMOS that is off leaks tens of
* nA at ff and 125 C, so the logic PMOS devices are drawn at 0.35 um.

XMDP PDB    PD     VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ off in power-down, 0.35 um against leakage
XMDN PDB    PD     VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XMCP PBIAS  PDB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long channel keeps its leakage off PBIAS
XMCG GAIN   PD     VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long channel keeps its leakage off GAIN

.ends glodub_comparator
