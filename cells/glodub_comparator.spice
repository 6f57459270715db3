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
* from FOLD1 while CMP is high, which lowers the lower trip. XMSB takes CMP
* itself: a minimum inverter of GAIN, with one gate of load, was pulled
* 34 mV below VSS through its gate-drain capacitance as GAIN fell slowly
* through the trip at slow_cold, where CMP's own load keeps it within a few
* mV.

XMSA FOLD2  GAIN   HYST VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch, least load on FOLD2
XMSB FOLD1  CMP    HYST VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch; CMP is GAIN inverted while PDB is high

* ----------------------------------------------------------------------------
* Gain stage and output
* ----------------------------------------------------------------------------

XM7  GAIN   FOLD2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small gate on FOLD2 for speed, its offset is divided by the first stage gain

XMC1 CMP    GAIN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ sub-ns edge into 20 fF
XMC2 CMP    PDB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ holds CMP high in power-down
XMC4 CMP    PDB    NAND VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ double width for the two-high stack; PDB on top, so XMC5 draws nothing
XMC3 NAND   GAIN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ double width for the two-high stack
XMC5 NAND   PD     VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, holds NAND in power-down

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With BIASN at VSS every source is off. PBIAS is pulled to VDD, and GAIN,
* both folds and NAND are held at VSS, so no node is left floating and CMP
* orders no pumping until the comparator has decided.
*
* The clamps on GAIN and the folds let go only once the bias has settled.
* XBRP, two fifths of a PMOS source unit, outdraws XBRN's fifth of a mirror
* unit once PBIAS is within tens of mV of its level, and BR then rises.
* Released at EN, the folds and GAIN were drawn up to 22 mV and 0.3 V below
* VSS through the sources' gates while PBIAS fell and nothing drove them;
* held until BR, the sources conduct about half their current as the clamps
* let go. Released as PBIAS fell through a 1 pF capacitor, GAIN stood at VDD
* for 1.7 us after EN, and the pump took VOUT from 3.85 to 4.58 V at no
* load. BR's rise is slow, so two inverters more give the clamps a sharp
* edge, BRC, and their dummies switch on BRD, a gate after it, to take back
* the charge that each clamp leaves as it lets go; driven from BRB, the
* clamp left GAIN 8 mV below VSS for over 1 ns at slow_cold. A 0.15 um PMOS
* that is off leaks tens of nA at ff and 125 C, so the logic PMOS devices
* are drawn at 0.35 um.

XMDP PDB    PD     VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ off in power-down, 0.35 um against leakage; 1 um holds PDB against CMP's edges
XMDN PDB    PD     VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XMDP
XMCP PBIAS  PDB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long channel keeps its leakage off PBIAS
XMCD PBIAS  PD     PBIAS VDD sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ dummy of XMCP, takes back its charge on PBIAS at EN

XBRP BR     PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ two fifths of a source unit, 0.4 uA once PBIAS has settled
XBRN BR     BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ a fifth of a mirror unit, so BR rises at half XBRP's final current
XBRC BR     PD     VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, holds BR in power-down
XBRD BR     PDB    BR   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ dummy of XBRC
XBIP BRB    BR     VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum at 0.35 um against leakage
XBIN BRB    BR     VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XBOP BRBB   BRB    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum at 0.35 um against leakage
XBON BRBB   BRB    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XBCP BRC    BRBB   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XBCN BRC    BRBB   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XBDP BRD    BRC    VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
XBDN BRD    BRC    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum

XMCG GAIN   BRC    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ long channel keeps its leakage off GAIN; 1 um holds GAIN as XMCF pulls XM7's gate down
XMGD GAIN   BRD    GAIN VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ dummy of XMCG
XMCF FOLD2  BRC    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, holds FOLD2 and so XM7 off in power-down
XMFD FOLD2  BRD    FOLD2 VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ dummy of XMCF
XMCE FOLD1  BRC    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, holds FOLD1, which drifted 40 mV below VSS in power-down
XMED FOLD1  BRD    FOLD1 VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ dummy of XMCE

.ends glodub_comparator
