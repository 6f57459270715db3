* ============================================================================
* glodub_stage2.spice  Second cross-coupled doubler, V1 to VOUT
* ============================================================================

.subckt glodub_stage2 VIN VOUT UPA UPB DNA_N DNB_N EQ EQB VPUMP VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled switches
* ----------------------------------------------------------------------------
* The p-well sits on VIN and the deep n-well and n-well on VOUT, so no switch
* sees more than one plate swing. PMOS length 0.2 um: at ff and 125 C a
* 0.15 um pfet_01v8 leaks about 0.2 uA per um when off.

XMNA  TA TB VIN  VIN  sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 0.3 kohm, f Ron C2 under 0.03
XMNB  TB TA VIN  VIN  sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ matches XMNA
XMPA  TA TB VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9  pd=20.58 ps=20.58  $ 0.5 kohm at ss, f Ron C2 0.04
XMPB  TB TA VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9  pd=20.58 ps=20.58  $ matches XMPA

* ----------------------------------------------------------------------------
* Pump capacitors
* ----------------------------------------------------------------------------
* Four 2 pF units a capacitor, placed common-centroid. capm faces the
* switches, so the top plate carries only their junctions and gates.

XCA1  TA BA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCA2  TA BA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCA3  TA BA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCA4  TA BA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCB1  TB BB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCB2  TB BB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCB3  TB BB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit
XCB4  TB BB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF unit

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The kit's pw2dn model does not converge in forward bias in ngspice 45: its
* series resistance scales to about 1e-11 ohm, so one junction charging a few
* pF stalls the run. The p-well junction is its saturation current and
* capacitance typed in for the planned area, with 100 ohm of well contact.
* Areas from the planned switch island, 24 um by 16 um of deep n-well.

DPW   VIN  VOUT pwell_dnw                                   $ p-well of the NMOS pair
.model pwell_dnw d is=1.7e-15 n=1.079 rs=100 cjo=52f m=0.34 vj=0.59 xti=3 eg=1.17 bv=16 ibv=1m
XDSUB VSS  VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=384 perim=80   $ deep n-well to substrate

* ----------------------------------------------------------------------------
* Plate drivers
* ----------------------------------------------------------------------------
* The final stage has split gates, so both devices are off while EQ shorts the
* plates. It is about four times the resistance of the switch it feeds, so a
* plate edge takes 3 Ron C (about 20 ns at ff) and its top plate moves no faster
* than the switch passes charge. A hard edge would put up to 3.3 V across the
* cross-coupled gates. The pre-drivers are small for the same reason.

XPPA  GPA  UPA   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XNPA  GPA  UPA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XPNA  GNA  DNA_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XNNA  GNA  DNA_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XPDA  BA   GPA   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=2.4  l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ about 2 kohm, four times the switch, so a plate edge takes 3 Ron C
XNDA  BA   GNA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18   $ about the same resistance as XPDA

XPPB  GPB  UPB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XNPB  GPB  UPB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XPNB  GNB  DNB_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XNNB  GNB  DNB_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, slow final gate
XPDB  BB   GPB   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=2.4  l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ about 2 kohm, four times the switch, so a plate edge takes 3 Ron C
XNDB  BB   GNB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18   $ about the same resistance as XPDB

* ----------------------------------------------------------------------------
* Equalisation switch
* ----------------------------------------------------------------------------

XNEQ  BA   EQ    BB    VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ halves the plate swing in 3 ns
XPEQ  BA   EQB   BB    VDD   sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58  ps=16.58  $ covers mid-rail with XNEQ

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates for the drawn island, removed once the stage is extracted.

CWTA  TA   VSS  20f   $ top plate A routing
CWTB  TB   VSS  20f   $ top plate B routing
CWBA  BA   VSS  150f  $ met3 plate A to substrate
CWBB  BB   VSS  150f  $ met3 plate B to substrate

.ends glodub_stage2
