* ============================================================================
* glodub_powerdown.spice  Pump header, output pull-down and bias cut
* ============================================================================

.subckt glodub_powerdown PD VPUMP VOUT IBIAS BIASN STOP PDL VDD VSS

* A clamp that lets go leaves half its channel charge on the node it held,
* and the nodes here are a few femtofarads. Each dummy, a device with drain
* and source on the node, turns on a gate later on the opposite phase and
* takes that charge back (XHUD, XHZD, XHKD, XDCD, XHCD, XLN7, XLCD, XDPD).
* XHCD lifts HON 80 to 120 mV at EN at tt and slow_cold (scratch load0
* runs), far under XLN5's threshold; without it, XHCL's charge held HON
* 20 mV below VSS for over 1 ns at slow_cold.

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
*
* At EN, HGK rises through XHKQ and XHKP while the soft start lowers HGATE,
* so VPUMP is not drawn below VSS. HON ends that rise once the header
* conducts, and XHKV ties HGK to VPUMP from then on, so HGK tracks VPUMP and
* the rise of VPUMP cannot lift it over VDD. Held at VDD by XHKP alone, it
* stood 0.25 V over VDD for 4 us of every wake-up (design notes 57).
* XHKP's channel charge, pushed onto HKM as PDBB rises, took HKM 0.7 V over
* VDD for about a nanosecond at every power-down entry, forward-biasing
* XHKQ's drain. XHKD takes it back; the gate between PDB and PDBB leaves
* HKM 0.22 V over VDD for 0.2 ns at EN (pdshort at tt).

XHUP  HGATE PDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens the header within a few ns
XHDN  HGATE BIASN VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit of the bias mirror
XHUD  HGATE PDBB  HGATE VDD   sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy of XHUP on PDBB, takes back its channel charge at EN
* Once the soft start is over, XHCC ties HGATE to VSS. Held by XHDN's
* microamp alone, HGATE followed VPUMP's droop through XHMC to 70 to 90 mV
* below VSS at every transition. XHCI, a long PMOS on VPUMP, outdraws XHCS
* only once VPUMP - HGATE passes 1.30, 1.37 and 1.39 V at fast_hot, tt and
* slow_cold (a DC run of the detector with VPUMP at VDD); while the header
* limits the inrush its gate stands nearer VPUMP than that, and once the
* header is fully on XHDN takes HGATE past it. A droop moves VPUMP and HGATE
* together, so it does not reach HD. Read from HGATE alone, the clamp closed
* with VPUMP at 1.16 V at slow_cold and cut the soft start short. XHCZ
* clears HD as PD rises, and the mirror is off in power-down.
XHCI  HD    HGATE VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so XHCS's current needs about 0.8 V over threshold
XHCS  HD    BIASN VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.4 uA from the bias mirror
XHCZ  HD    PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, clears HD at power-down
XHZD  HD    PDB   HD    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XHCZ on PDB, takes back its charge at EN
XHIP  HDB   HD    VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XHIN  HDB   HD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XHOP  HCL   HDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives XHCC's gate in about 1 ns
XHON  HCL   HDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ releases XHCC within a gate of XHUP's turn-on
XHCC  HGATE HCL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 20 ohm, so a droop's current through XHMC leaves a few mV
XHMC  HGATE VPUMP sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                           $ 1.2 pF Miller, sets the VPUMP slope with XHDN
XHMK  VPUMP HGK   sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                           $ matches XHMC, so HGK's fall cancels HGATE's rise on VPUMP
XPBP  PDBB  PDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PDB inverted, within a gate delay of XHUP's turn-on
XPBN  PDBB  PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum
XHKQ  HKM   HON   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, on the VDD side, so HKM is never left floating
XHKP  HGK   PDBB  HKM   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few uA, so HGK rises about as fast as HGATE falls
XHKD  HKM   PDB   HKM   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XHKP on PDB, half its gate, takes back the charge it leaves on HKM
XHKV  HGK   PDBB  VPUMP VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ standard threshold, takes HGK over from about 0.9 V of VPUMP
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
*
* The sink is a long device that is always on, switched at its foot by a
* minimum device. Switched by STOP at its gate, the long channel left its
* charge on DET and on the node between two such devices, which went to
* -0.78 V at the start. At power-down, PD clears DET before STOP rises,
* because STOP's edge through the sink lifted the floating DET to 2.5 V.

XREP  DET   PD    VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch length; sets about 1.27, 1.14 and 1.03 V at ss -40 C, tt and ff 125 C
XSK1  DET   VDD   SINK  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few uA, the length of the former pair
XSK2  SINK  STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, so STOP's edge leaves little charge
XDCL  DET   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, clears DET ahead of STOP
XDCD  DET   PDB   DET   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XDCL on PDB, takes back its charge at EN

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
XHCD  HON   PDB   HON   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XHCL on PDB, takes back its charge at EN

* STARTED = NOR(PD, STOPX), STOPX = NOR(DET and HON, STARTED), STOP = not STARTED
XLP1  LM1   PD    VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hvt against power-down leakage
XLP2  STARTED STOPX LM1 VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XLN1  STARTED PD  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLN2  STARTED STOPX VSS VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLP3  LM2   DET   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hvt against power-down leakage
XLP5  LM2   HON   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ either input low holds STOPX up
XLP4  STOPX STARTED LM2 VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XLP6  LM2   STOP  VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds LM2 once started, when STARTED's edge lifted it over VDD
XLN3  STOPX DET   LN3   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLN5  LN3   HON   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ in series: DET and HON set the latch
XLN6  LN3   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds LN3 in power-down, when DET is held low
XLN7  LN3   PDB   LN3   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XLN6 on PDB, takes back its charge at EN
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
XLCL  LRC   PDB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties LRC in about 100 ns; emptied in 2 ns it kicked LRCB 74 mV below VSS
XLCD  LRC   PDBB  LRC   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy of XLCL on PDBB, takes back its charge at power-down
XLIP  LRCB  LRC   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the slow edge draws little
XLIN  LRCB  LRC   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the slow edge draws little
XDP1  LN1   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PDL = PD and LRC high; PDB at VDD, so LN1 follows PDL down at EN
XDP2  PDL   LRCB  LN1   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
XDPD  LN1   PDBB  LN1   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ dummy of XDP1 on PDBB, so LN1 stays under VDD when a short power-down ends before PDL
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
XCLR  BIASN PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the mirror off; long, so BIASN falls while the comparator's sources still hold its folds

.ends glodub_powerdown
