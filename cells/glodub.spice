* ============================================================================
* glodub.spice  GLODUB 4.0 V gate-drive rail, top level
* ============================================================================

.subckt glodub VDD VSS CLK EN IBIAS VREF HOLD_CLK EQ_OFF VOUT READY

Xctrl  CLK EN CMP HOLD_CLK GCLK RUN PD READY VDD VSS                         glodub_ctrl
Xphase GCLK RUN EQ_OFF PDL STOP UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOPD VDD VSS glodub_phase
Xs1    VPUMP V1 UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOPD PDL VPUMP VDD VSS glodub_stage1
Xs2    V1 VOUT UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOPD VPUMP VDD VSS  glodub_stage2
Xcmp   VOUT VREF BIASN PD CMP VDD VSS                                        glodub_comparator
Xpd    PD VPUMP VOUT IBIAS BIASN STOP PDL VDD VSS                            glodub_powerdown

* ----------------------------------------------------------------------------
* Output reservoir
* ----------------------------------------------------------------------------
* Four 25 pF units. Cres with the 100 pF load sets the packet per transition,
* so it trades wake-up at slow_cold against ripple at fast_hot.

XRES1  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6   $ 25 pF unit
XRES2  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6   $ 25 pF unit
XRES3  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6   $ 25 pF unit
XRES4  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.6 l=111.6   $ 25 pF unit

* ----------------------------------------------------------------------------
* V1 decoupling
* ----------------------------------------------------------------------------
* In the dead time before EQ, V1 meets no pump capacitor through an on
* switch and is a node of about 1 pF. The boosted NMOS gates then kick it by
* 10 to 15 mV as they turn off, and the plates still tied to it follow below
* VSS.

XDV1A  V1    VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.5 pF unit
XDV1B  V1    VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.5 pF unit

* ----------------------------------------------------------------------------
* Stage 2 well junctions
* ----------------------------------------------------------------------------
* The drawn stage holds kit devices only, so its well junctions stand here at
* its ports, with areas from the drawing: 91.5 um by 15.15 um of deep
* n-well and 1040 um2 of p-well (185.1 um of perimeter). pw2dn stalls
* ngspice in forward bias (its series resistance scales to about 1e-11 ohm),
* so the p-well junction is its saturation current and capacitance for that
* area, with 100 ohm of well contact.

DPW2   V1    VOUT pwell_dnw2                                                $ p-well of the NMOS pair and boosters
XDSUB2 VSS   VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=1386.2 perim=213.3   $ deep n-well to substrate
.model pwell_dnw2 d is=1.722e-14 n=1.079 rs=100 cjo=504f m=0.34 vj=0.59 xti=3 eg=1.17 bv=16 ibv=1m

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWV1   V1    VSS  100f   $ stage 1 to stage 2
CWOUT  VOUT  VSS  150f   $ output rail across the macro
CWPH   EQ    VSS  60f    $ EQ to both stages
CWPHB  EQB   VSS  60f    $ EQB to both stages
CWUA   UPA   VSS  30f    $ plate commands to both stages
CWUB   UPB   VSS  30f
CWDA   DNA_N VSS  30f
CWDB   DNB_N VSS  30f
CWEA   DNAE_N VSS 30f
CWEB   DNBE_N VSS 30f
CWCMP  CMP   VSS  20f    $ comparator to controller
CWSTP  STOP  VSS  20f    $ powerdown block to the phase generator
CWSTD  STOPD VSS  60f    $ phase generator to both stages

.ends glodub
