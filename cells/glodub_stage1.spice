* ============================================================================
* glodub_stage1.spice  First cross-coupled doubler, VPUMP to V1
* ============================================================================

.subckt glodub_stage1 VIN VOUT UPA UPB DNA_N DNB_N EQ EQB VPUMP VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled switches
* ----------------------------------------------------------------------------
* The p-well sits on VIN and the deep n-well and n-well on VOUT, so no switch
* sees more than one plate swing. PMOS length 0.2 um: at ff and 125 C a
* 0.15 um pfet_01v8 leaks about 0.2 uA per um when off.

XMNA  TA TB VIN  VIN  sky130_fd_pr__nfet_01v8 w=9  l=0.15 ad=2.61 as=2.61 pd=18.58  ps=18.58   $ 0.1 kohm, f Ron C1 under 0.03
XMNB  TB TA VIN  VIN  sky130_fd_pr__nfet_01v8 w=9  l=0.15 ad=2.61 as=2.61 pd=18.58  ps=18.58   $ matches XMNA
XMPA  TA TB VOUT VOUT sky130_fd_pr__pfet_01v8 w=30 l=0.2 ad=8.7 as=8.7  pd=60.58 ps=60.58  $ 0.17 kohm at ss, f Ron C1 0.04
XMPB  TB TA VOUT VOUT sky130_fd_pr__pfet_01v8 w=30 l=0.2 ad=8.7 as=8.7  pd=60.58 ps=60.58  $ matches XMPA

* ----------------------------------------------------------------------------
* Pump capacitors
* ----------------------------------------------------------------------------
* Four 6 pF units a capacitor. capm faces the
* switches, so the top plate carries only their junctions and gates.

XCA1  TA BA sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCA2  TA BA sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCA3  TA BA sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCA4  TA BA sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCB1  TB BB sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCB2  TB BB sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCB3  TB BB sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit
XCB4  TB BB sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6   $ 6 pF unit

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The kit's pw2dn model does not converge in forward bias in ngspice 45: its
* series resistance scales to about 1e-11 ohm, so one junction charging a few
* pF stalls the run. The p-well junction is its saturation current and
* capacitance typed in for the planned area, with 100 ohm of well contact.
* Areas from the planned switch island, 48 um by 24 um of deep n-well.

DPW   VIN  VOUT pwell_dnw                                   $ p-well of the NMOS pair
.model pwell_dnw d is=4.8e-15 n=1.079 rs=100 cjo=137f m=0.34 vj=0.59 xti=3 eg=1.17 bv=16 ibv=1m
XDSUB VSS  VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=1152 perim=144   $ deep n-well to substrate

* ----------------------------------------------------------------------------
* Plate drivers
* ----------------------------------------------------------------------------
* The final stage has split gates, so both devices are off while EQ shorts the
* plates. It is about four times the resistance of the switch it feeds, so a
* plate edge takes 3 Ron C (about 20 ns at ff) and its top plate moves no faster
* than the switch passes charge. A hard edge would put up to 3.3 V across the
* cross-coupled gates. The pre-drivers are small for the same reason.

XPPA  GPA  UPA   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XNPA  GPA  UPA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XPNA  GNA  DNA_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XNNA  GNA  DNA_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XPDA  BA   GPA   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=7.2  l=0.2 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ about 0.7 kohm, four times the switch, so a plate edge takes 3 Ron C
XNDA  BA   GNA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38   $ about the same resistance as XPDA

XPPB  GPB  UPB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XNPB  GPB  UPB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XPNB  GNB  DNB_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XNNB  GNB  DNB_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.26 l=0.5  ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ small, slow final gate
XPDB  BB   GPB   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=7.2  l=0.2 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ about 0.7 kohm, four times the switch, so a plate edge takes 3 Ron C
XNDB  BB   GNB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38   $ about the same resistance as XPDB

* ----------------------------------------------------------------------------
* Equalisation switch
* ----------------------------------------------------------------------------

XNEQ  BA   EQ    BB    VSS   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58  ps=24.58   $ halves the plate swing in 3 ns
XPEQ  BA   EQB   BB    VDD   sky130_fd_pr__pfet_01v8_hvt w=24   l=0.15 ad=6.96 as=6.96 pd=48.58  ps=48.58  $ covers mid-rail with XNEQ

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates from the planned floorplan.

CWTA  TA   VSS  40f   $ top plate A routing
CWTB  TB   VSS  40f   $ top plate B routing
CWBA  BA   VSS  450f  $ met3 plate A to substrate
CWBB  BB   VSS  450f  $ met3 plate B to substrate

.ends glodub_stage1
