* ============================================================================
* glodub_phase.spice  Freeze latch and non-overlapping plate phases
* ============================================================================

.subckt glodub_phase GCLK RUN EQ_OFF PDL STOP UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOPD VDD VSS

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
*
* STOP also closes the latch, so no transition starts in power-down or
* before the pump's start level is reached.

XGI   GCLKB GCLK  VDD VSS phase_inv
XDIS  DIS   GCLK  HOLD GCLKB HOLDB VDD VSS phase_aoi22
XRX   RELX  RELB  DIS  VDD VSS phase_nand2
XRB   RELB  RUN   STOPB RELX VDD VSS phase_nand3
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
* EQ starts one lag and two slow gate delays after the gap opens, and ends as
* the gap closes. With two plain gate delays the low plate's driver was still
* on as EQ started, and the pair lost its common mode to VSS through it.

XGAP  GAP   PH1   PH2  VDD VSS phase_nor2
XGD   GAPD  GAP   VDD VSS phase_lag
XGD2  GAPX  GAPD  VDD VSS phase_slow_inv
XGD3  GAPE  GAPX  VDD VSS phase_slow_inv
XKEEP ALLOW EQ_OFF STOP VDD VSS phase_nor2
XEQB  EQB0  GAP   GAPE ALLOW VDD VSS phase_nand3
XEQX  EQX   EQB0  VDD VSS phase_inv
XEQ   EQ    EQB0  VDD VSS phase_drive
XEQBD EQB   EQX   VDD VSS phase_drive

* ----------------------------------------------------------------------------
* Plate commands
* ----------------------------------------------------------------------------
* Power-down first leaves each plate as the last transition set it, and
* PDL, which the powerdown block raises about 1.4 us after PD, then turns
* every pull-up off and every pull-down on. Forcing every pull-down on at
* once lowered stage 1's delivering top plate by VPUMP while VOUT was still
* high, and both its PMOS switches then tied V1 to stage 1's top plates: V1
* fell by 1.1 V within 20 ns. By the time PDL rises VOUT has fallen below
* V1. Stage 2 takes its own plates low on STOP. The pull-downs wait for
* PDLD, 32 to 42 ns after PDL, while stage 1's weak devices lower the high
* plate, so that no free plate is taken down at the final pull-down's speed
* (design notes 51). PDLD falls within two gate delays of PDL.
*
* The stages turn their NMOS switches off on the early pull-down commands
* DNAE_N and DNBE_N, which STOP holds high, so both boost clocks stay low
* while the stages reset their boost nodes. The driver commands pass one lag,
* so the drivers let go of the plates just before EQ starts to conduct and
* each NMOS switch is off a lag earlier. A plate left floating for longer
* takes the drivers' gate kicks, up to 25 mV past its rail at slow_cold.

XPH1B PH1B  PH1   VDD VSS phase_inv
XPH2B PH2B  PH2   VDD VSS phase_inv
XUPA  UPAE  PH1B  PDL  VDD VSS phase_nor2
XUPB  UPBE  PH2B  PDL  VDD VSS phase_nor2
XDNA  DNAE0 PH2   PDLD VDD VSS phase_nor2
XDNB  DNBE0 PH1   PDLD VDD VSS phase_nor2
XPLP  PDLS  PDL   VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ PDLS rises within a ns as PDL falls
XPLN  PDLS  PDL   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few uA into XPLC: PDLD follows PDL by 32 ns at fast_hot and 42 ns at slow_cold
XPLC  VSS   PDLS  VSS  VSS sky130_fd_pr__nfet_01v8     w=5    l=5    ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 0.2 pF gate capacitor: stage 1's weak devices take about 12 ns to free a plate at fast_hot
XPLI  PDLD  PDLS  VDD  VSS phase_inv
XBEA  DNAE1 DNAE0 VDD VSS phase_inv
XBEB  DNBE1 DNBE0 VDD VSS phase_inv
XEA   DNAE_N DNAE1 STOPB KEN VDD VSS phase_nand3_drive
XEB   DNBE_N DNBE1 STOPB KEN VDD VSS phase_nand3_drive
XDUA  UPA   UPAE  VDD VSS phase_lag
XDUB  UPB   UPBE  VDD VSS phase_lag
XDDA  DNA_N DNAE0 VDD VSS phase_lag
XDDB  DNB_N DNBE0 VDD VSS phase_lag

* ----------------------------------------------------------------------------
* Stop order
* ----------------------------------------------------------------------------
* The boost clocks fall as soon as STOP rises, and the stages' boost node
* resets follow one lag later on STOPD, once no boost node is high. When STOP
* falls the order reverses: STOPD releases the resets at once, and the boost
* clocks rise no sooner than the first transition.

XSTB  STOPB STOP  VDD VSS phase_inv
XSTL  STOPL STOPB VDD VSS phase_lag
XSTN  STOPD0 STOPB STOPL VDD VSS phase_nor2
XSTI  STOPD1 STOPD0 VDD VSS phase_inv
XSTD  STOPD STOPD1 VDD VSS phase_drive

* After STOP the boost clocks wait for the first transition. A top plate left
* low in power-down floats off VIN as VIN moves, and a boost the moment STOP
* fell discharged it through its switch and kicked its bottom plate 80 to
* 115 mV below VSS. Lifted by the transition, its surplus goes out as pump
* charge. KEN is set by the transition's gap and cleared by STOP.
XKN1  KEN   STOP  KENB VDD VSS phase_nor2
XKN2  KENB  GAP   KEN  VDD VSS phase_nor2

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

.subckt phase_nand3 Y A B C VDD VSS
XPA   Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XPB   Y   B   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XPC   Y   C   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal edges
XNA   Y   A   M1  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three in series
XNB   M1  B   M2  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three in series
XNC   M2  C   VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three in series
.ends phase_nand3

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

.subckt phase_drive Y A VDD VSS
XP    Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 0.1 pF of gates and wire in about 0.3 ns
XN    Y   A   VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about equal edges
.ends phase_drive

.subckt phase_nand3_drive Y A B C VDD VSS
XPA   Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 0.1 pF of gates and wire in about 0.3 ns
XPB   Y   B   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XPA
XPC   Y   C   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XPA
XNA   Y   A   M1  VSS sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ three in series pull down as one of 2 um, as phase_drive does
XNB   M1  B   M2  VSS sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ three in series
XNC   M2  C   VSS VSS sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ three in series
.ends phase_nand3_drive

.subckt phase_lag Y A VDD VSS
XI1   N1   A    VDD VSS phase_slow_inv
XI2   N2   N1   VDD VSS phase_slow_inv
XI3   N3   N2   VDD VSS phase_inv
XI4   Y    N3   VDD VSS phase_drive
.ends phase_lag

.subckt phase_slow_inv Y A VDD VSS
XP    Y   A   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, sets the lag
XN    Y   A   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, sets the lag
.ends phase_slow_inv

.subckt phase_delay Y A VDD VSS
XI1   DRV  A   VDD VSS phase_inv
XR    DRV  RC  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14                  $ 80 kohm
XC    RC   VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6                          $ 76 fF, 4.5 ns with XR, room for the lag and EQ
XI2   Y    RC  VDD VSS phase_inv
.ends phase_delay
