* ============================================================================
* glodub.spice  GLODUB 4.0 V gate-drive rail, top level
* ============================================================================

.subckt glodub VDD VSS CLK EN IBIAS VREF HOLD_CLK EQ_OFF VOUT READY

Xctrl  CLK EN CMP HOLD_CLK GCLK RUN PD READY VDD VSS                         glodub_ctrl
Xphase GCLK RUN EQ_OFF PD UPA UPB DNA_N DNB_N EQ EQB VDD VSS                 glodub_phase
Xs1    VPUMP V1 UPA UPB DNA_N DNB_N EQ EQB VPUMP VDD VSS                     glodub_stage1
Xs2    V1 VOUT UPA UPB DNA_N DNB_N EQ EQB VPUMP VDD VSS                      glodub_stage2
Xcmp   VOUT VREF BIASN PD CMP VDD VSS                                        glodub_comparator
Xpd    PD VPUMP VOUT IBIAS BIASN VDD VSS                                     glodub_powerdown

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
CWCMP  CMP   VSS  20f    $ comparator to controller

.ends glodub
