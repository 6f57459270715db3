* ============================================================================
* glodub_phase.spice  Freeze latch and non-overlapping plate phases
* ============================================================================

.subckt glodub_phase GCLK RUN EQ_OFF PD UPA UPB DNA_N DNB_N EQ EQB VDD VSS

* ----------------------------------------------------------------------------
* Freeze latch
* ----------------------------------------------------------------------------
* Transparent while REL is high, so every clock edge is a pump transition.
* When CMP stops RUN, REL falls at once and the latch keeps the level of the
* edge that sampled it, so the transition in which VOUT crossed the threshold
* is the last one.
*
* REL rises again only once RUN is high and GCLK has the level that the latch
* holds. Opening the latch while they differ would start a transition at once
* and end it at the next GCLK edge, a runt as short as the gap to that edge;
* at fast_hot such a runt drove a stage 2 plate to -0.10 V. Once open, REL
* holds through each edge's brief disagreement: REL = RUN & (REL | AGREE).

XGI   GCLKB GCLK  VDD VSS phase_inv
XDIS  DIS   GCLK  HOLD GCLKB HOLDB VDD VSS phase_aoi22
XRX   RELX  RELB  DIS  VDD VSS phase_nand2
XRB   RELB  RUN   RELX VDD VSS phase_nand2
XRI   REL   RELB  VDD VSS phase_inv
XTGN  GCLK  REL   HOLD VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
XTGP  GCLK  RELB  HOLD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
XLI   HOLDB HOLD  VDD VSS phase_inv
XFP1  FBP   HOLDB VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XFP2  HOLD  REL   FBP  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while open
XFN2  HOLD  RELB  FBN  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while open
XFN1  FBN   HOLDB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XQI   Q     HOLDB VDD VSS phase_inv

* ----------------------------------------------------------------------------
* Non-overlap
* ----------------------------------------------------------------------------
* Each phase holds the other off through an RC delay, so PH1 and PH2 are both
* low for 3 to 6 ns at every corner. The kit's poly and MIM set that gap, so it
* tracks the passive corners rather than the gate delay.

XN1   PH1   HOLDB PH2D VDD VSS phase_nor2
XN2   PH2   Q     PH1D VDD VSS phase_nor2
XD1   PH1D  PH1   VDD VSS phase_delay
XD2   PH2D  PH2   VDD VSS phase_delay

* ----------------------------------------------------------------------------
* Equalisation pulse
* ----------------------------------------------------------------------------

XGAP  GAP   PH1   PH2  VDD VSS phase_nor2
XKEEP ALLOW EQ_OFF PD  VDD VSS phase_nor2
XEQB  EQB   GAP   ALLOW VDD VSS phase_nand2
XEQ   EQ    EQB   VDD VSS phase_inv

* ----------------------------------------------------------------------------
* Plate commands
* ----------------------------------------------------------------------------
* Power-down forces both pull-downs on and both pull-ups off, so no bottom
* plate floats while the pull-down discharges the top plates.

XPH1B PH1B  PH1   VDD VSS phase_inv
XPH2B PH2B  PH2   VDD VSS phase_inv
XUPA  UPA   PH1B  PD   VDD VSS phase_nor2
XUPB  UPB   PH2B  PD   VDD VSS phase_nor2
XDNA  DNA_N PH2   PD   VDD VSS phase_nor2
XDNB  DNB_N PH1   PD   VDD VSS phase_nor2

.ends glodub_phase

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* hvt PMOS throughout, so the block leaks a few nA at ff and 125 C.

.subckt phase_inv Y A VDD VSS
XP    Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XN    Y   A   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum drive
.ends phase_inv

.subckt phase_nor2 Y A B VDD VSS
XPA   MID A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XPB   Y   B   MID VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XNA   Y   A   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum drive
XNB   Y   B   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum drive
.ends phase_nor2

.subckt phase_nand2 Y A B VDD VSS
XPA   Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XPB   Y   B   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XNA   Y   A   MID VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XNB   MID B   VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
.ends phase_nand2

.subckt phase_aoi22 Y A1 A2 B1 B2 VDD VSS
XPA1  MID A1  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XPA2  MID A2  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XPB1  Y   B1  MID VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XPB2  Y   B2  MID VDD sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XNA1  Y   A1  NA  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XNA2  NA  A2  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XNB1  Y   B1  NB  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XNB2  NB  B2  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
.ends phase_aoi22

.subckt phase_delay Y A VDD VSS
XI1   DRV  A   VDD VSS phase_inv
XR    DRV  RC  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14                  $ 80 kohm
XC    RC   VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5                          $ 53 fF, 3 ns with XR
XI2   Y    RC  VDD VSS phase_inv
.ends phase_delay
