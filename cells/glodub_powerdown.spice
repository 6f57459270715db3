* ============================================================================
* glodub_powerdown.spice  Pump header, output pull-down and bias cut
* ============================================================================

.subckt glodub_powerdown PD VPUMP VOUT IBIAS BIASN STOP PDL VDD VSS

XPDI  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local enable
XPDN  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ local enable

* ----------------------------------------------------------------------------
* Pump header
* ----------------------------------------------------------------------------
* hvt, so the header leaks about 0.1 uA at ff and 125 C. With the drivers'
* PMOS sources behind it, it is the one leakage path of the pump.

XHDR  VPUMP HGATE VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=120  l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6  $ 36 ohm at tt, 60 mV droop per transition

* Soft start. A unit of the bias mirror pulls the header gate down with 1 uA
* against a Miller capacitor to VPUMP, sized by hand for a VPUMP slope of about
* 1 V/us, so that the inrush into 200 pF through the two start-up bypasses
* stays small. Without the capacitor VPUMP rose in 0.1 us and a p-well
* junction carried 0.48 mA at tt; with it, 93 uA at tt and still 187 uA at
* fast_hot. The gate is pulled up hard, so power-down opens the header at
* once.
*
* HGATE's rise at power-down lifts VPUMP through XHMC, and the plates that
* stage 1 holds at VPUMP stood up to 49 mV over VDD. XHMK, the same
* capacitor, takes that charge back from HGK, which falls as HGATE rises:
* XHKN matches XHUP, and both start as PDB falls. Driven from PDB itself,
* XHMK moved a whole edge ahead of HGATE, while the header was still on and
* returned its charge to VDD, so it cancelled nothing (design notes 52).
* HGK rises over about a microsecond as the soft start lowers HGATE.

XHUP  HGATE PDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens the header within a few ns
XHDN  HGATE BIASN VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit of the bias mirror
XHMC  HGATE VPUMP sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                           $ 1.2 pF Miller, sets the VPUMP slope with XHDN
XHMK  VPUMP HGK   sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                           $ matches XHMC, so HGK's fall cancels HGATE's rise on VPUMP
XPBP  PDBB  PDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PDB inverted, within a gate delay of XHUP's turn-on
XPBN  PDBB  PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XHKP  HGK   PDBB  VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few uA, so HGK's rise on re-enable spreads over the soft start
XHKN  HGK   PDBB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ about XHUP's current, so HGK falls as HGATE rises
XDEC1 VPUMP VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                           $ 5 pF, carries the plate edges
XDEC2 VPUMP VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                           $ 5 pF, carries the plate edges
XDEC3 VPUMP VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                           $ 5 pF, holds the VPUMP sag under the 15 ns edges
XDEC4 VPUMP VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                           $ 5 pF, holds the VPUMP sag under the 15 ns edges

* ----------------------------------------------------------------------------
* Start level
* ----------------------------------------------------------------------------
* The pump waits until VPUMP could turn a switch PMOS on, so no plate moves
* while VPUMP is near 0 V. XREP is a switch PMOS with VPUMP on its source and
* VSS on its gate against a sink that STOP keeps on. PD lifts its gate to
* VDD, so it draws nothing from VPUMP while the rail discharges: with its
* gate at VSS it drained VPUMP 0.65 V ahead of V1 and put 1.03 VDD across
* stage 1. The latch sets when DET rises and only power-down clears it, so
* the sag of VPUMP under the first edges cannot stop the pump again. The
* level does not keep the switch drains from conducting, because a switch's
* gate is the opposite top plate at VIN (design notes 45).

XREP  DET   PD    VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch length; sets about 1.27, 1.14 and 1.03 V at ss -40 C, tt and ff 125 C
XSK1  DET   STOP  SINK  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two long devices, a few uA, off once started
XSK2  SINK  STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second of the pair

* The start also waits for the header. After a short power-down VPUMP still
* clears the level while the soft start has HGATE near VDD for about 1 us, and
* a pump started then drew VPUMP down until V1 stood over twice VPUMP and a
* bottom plate went to -0.19 V (design notes 49 and 50). XHRP is the header
* device at a 50th of its width against a 1 uA unit of the bias mirror, so
* HON rises once the header carries about 50 uA, early in the soft start:
* from a discharged VPUMP it rises before VPUMP reaches the level, and
* wake-up loses nothing. A replica of 0.42 um against the STOP sink rose only
* once VPUMP neared VDD, and cost 0.5 us of wake-up at tt; one of 6 um, 20 uA,
* let VPUMP sag 0.22 to 0.24 V at the restart after a short power-down.

XHRP  HON   HGATE VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ the header's length at a 50th of its width
XHK1  HON   BIASN HSINK VSS   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit of the bias mirror, as XHDN
XHK2  HSINK STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off once started, so the replica draws nothing while pumping
XHCL  HON   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds HON low in power-down, when the mirror is off

* STARTED = NOR(PD, STOPX), STOPX = NOR(DET and HON, STARTED), STOP = not STARTED
XLP1  LM1   PD    VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hvt against power-down leakage
XLP2  STARTED STOPX LM1 VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XLN1  STARTED PD  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLN2  STARTED STOPX VSS VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLP3  LM2   DET   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hvt against power-down leakage
XLP5  LM2   HON   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ either input low holds STOPX up
XLP4  STOPX STARTED LM2 VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XLN3  STOPX DET   LN3   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLN5  LN3   HON   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ in series: DET and HON set the latch
XLN4  STOPX STARTED VSS VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XSTP  STOP  STARTED VDD VDD   sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the phase generator's stop order and its wire
XSTN  STOP  STARTED VSS VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about equal edges

* ----------------------------------------------------------------------------
* Late power-down
* ----------------------------------------------------------------------------
* Stage 1 keeps its plates while the output discharges. Once VPUMP falls
* near the PMOS drivers' threshold they no longer hold the high plate, and
* V1's fall dragged it 0.39 to 0.52 V below VSS. PDL takes every plate low
* about 1.4 us after PD, when VOUT is below V1 and the drivers still hold.

XLR   PD    LRC   VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=320                                          $ 2 Mohm
XLC   LRC   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ 1 pF, 0.69 RC is 1.4 us
XLCL  LRC   PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties LRC as EN rises
XLIP  LRCB  LRC   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the slow edge draws little
XLIN  LRCB  LRC   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the slow edge draws little
XDP1  LN1   LRCB  VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PDL = PD and LRC high
XDP2  PDL   PDB   LN1   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XDN1  PDL   LRCB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XDN2  PDL   PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ falls with PD

* ----------------------------------------------------------------------------
* Output pull-down
* ----------------------------------------------------------------------------
* 5 V device, because VOUT reaches 3 VDD with the clock held on.

XPULL VOUT  PD    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.2 mA at 1.62 V gate, VOUT below 2 V in 2 us

* ----------------------------------------------------------------------------
* Bias cut
* ----------------------------------------------------------------------------
* The series switch lets the bench mirror saturate when it opens, so its
* current collapses to leakage. The mirror gate is then held at VSS.

XSW   IBIAS PDB   BIASN VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA with a few mV drop
XCLR  BIASN PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the mirror off

.ends glodub_powerdown
