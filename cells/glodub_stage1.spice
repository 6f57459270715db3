* ============================================================================
* glodub_stage1.spice  First cross-coupled doubler, VPUMP to V1
* ============================================================================

.subckt glodub_stage1 VIN VOUT UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOP PDL VPUMP VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled switches
* ----------------------------------------------------------------------------
* The p-well sits on VIN and the deep n-well and n-well on VOUT, so no switch
* sees more than one plate swing. The PMOS gates are the opposite top plates. PMOS length 0.2 um: at ff and 125 C a
* 0.15 um pfet_01v8 leaks about 0.2 uA per um when off.

XMNA  TA NGA VIN  VIN  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58  ps=32.58   $ 75 ohm at 0.82 VDD of gate drive, so the 24 pF plate edge fits 15 ns with a 1.5 Ron driver
XMNB  TB NGB VIN  VIN  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58  ps=32.58   $ matches XMNA
XMPA  TA TB VOUT VOUT sky130_fd_pr__pfet_01v8 w=50 l=0.2  ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 0.1 kohm at ss, for the same edge
XMPB  TB TA VOUT VOUT sky130_fd_pr__pfet_01v8 w=50 l=0.2  ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches XMPA

* ----------------------------------------------------------------------------
* NMOS switch gates
* ----------------------------------------------------------------------------
* The NMOS gates are boosted from VIN by their own capacitors, not taken from
* the opposite top plate. A boost clock is the NOR of the early and the late
* pull-down command, so each NMOS turns off four gate delays before EQ moves
* the plates and turns on as its plate is pulled down. With cross-coupled
* gates it stayed on through EQ and held its top plate at VIN, so the
* equalising charge ran through the pump capacitors from VOUT back to VIN.

XNBA  NGA  NGB  VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holds NGA at VIN while NGB is boosted
XNBB  NGB  NGA  VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matches XNBA
*
* The pair is a latch: it holds only the lower gate at VIN, and a gate left
* boosted while its plate waits out a pause kept its charge as VIN sagged
* (NG - VIN 1.83 V at fast_hot). A bleeder on each gate, switched by its own
* top plate, returns the gate to VIN through every half period in which that
* plate is high, and is off while the gate is boosted, when the plate is low.
XBLA  NGA  TA   VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long and narrow, so it takes a few % of the boost while its plate falls through VIN + Vt
XBLB  NGB  TB   VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches XBLA
XCBA  NGA  KA   sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 89 fF, about 4.3 times the switch gate, so NGA swings 0.81 VDD
XCBB  NGB  KB   sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ matches XCBA
XP1A  PKA  DNAE_N VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=9    l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ two in series, hvt so the pair leaks nA in power-down at ff and 125 C
XP2A  KA   DNA_N  PKA  VDD  sky130_fd_pr__pfet_01v8_hvt w=9    l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ two in series
XN1A  KA   DNAE_N VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the early command turns the switch off ahead of EQ
XN2A  KA   DNA_N  VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XN1A
XP1B  PKB  DNBE_N VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=9    l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ two in series, hvt so the pair leaks nA in power-down at ff and 125 C
XP2B  KB   DNB_N  PKB  VDD  sky130_fd_pr__pfet_01v8_hvt w=9    l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ two in series
XN1B  KB   DNBE_N VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the early command turns the switch off ahead of EQ
XN2B  KB   DNB_N  VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XN1B

* ----------------------------------------------------------------------------
* Boost node reset
* ----------------------------------------------------------------------------
* While STOP is high the clock does not refresh the boost nodes, and VIN can
* fall by the whole rail under a node that keeps its charge. XRSA and XRSB
* tie both nodes to VIN then. STOP here is the phase generator's STOPD, which
* rises after the boost clocks have fallen and falls before they may rise.
* It lifts the reset gate RG through XCR, and XCU1 and XCU2 hold RG within
* two thresholds of VIN as VIN falls, so the reset stays on through the whole
* discharge. While the stage pumps, one boost node is always high and XRLA or
* XRLB holds RG at VIN, so RG never stands more than a boost swing from
* either node. When STOP falls RG drops to about VIN, and XCD catches it
* within an lvt threshold below.

XRSA  NGA  RG   VIN   VIN   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 0.5 uA holds the node as VIN falls 2.3 V/us, met with 0.4 V of overdrive at ss and -40 C
XRSB  NGB  RG   VIN   VIN   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ matches XRSA
XCR   RG   STOP sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                      $ 23 fF, twice RG's own load, so RG rises 0.65 VDD
XCU1  RG   RG   RM    VIN   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ two diodes take RG's step down to about 1.1 V at ff and 125 C within a ns
XCU2  RM   RM   VIN   VIN   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ second diode
XCD   VIN  VIN  RG    VIN   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, catches RG as STOP falls
XRLA  RG   NGA  VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2 fF on the boost node; the boost clocks are low before STOP lifts RG
XRLB  RG   NGB  VIN   VIN   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches XRLA

* ----------------------------------------------------------------------------
* Start-up bypass
* ----------------------------------------------------------------------------
* A low-threshold diode from VIN to VOUT in the switches' p-well. It carries
* the start-up and power-down charge while VOUT is below VIN, at a lower drop
* than the p-well junction, and sees Vgs = 0 in regulation.

XBYP  VIN VIN VOUT VIN sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ carries stage 2's bypass current as well as V1's own; at 40 um the p-well carried 104 uA at fast_hot when the first transition came a half period after the start, 42 uA at 80 um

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
* plates. Each final device is about 1.5 times the Ron of the switch that it
* feeds: the plate completes its edge within 15 ns, and the top plate still
* moves no faster than the switch passes charge.

XPPA  GPA  UPA   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ final gate in about 2 ns
XNPA  GPA  UPA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ final gate in about 2 ns
XPNA  GNA  DNA_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ final gate in about 2 ns
XNNA  GNA  DNA_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ final gate in about 2 ns
XPDA  BA   GPA   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=30   l=0.2  ad=8.7   as=8.7   pd=60.58 ps=60.58  $ 1.5 times the PMOS switch Ron
XNDA  BA   GNA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 1.5 times the NMOS switch Ron

XPPB  GPB  UPB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ final gate in about 2 ns
XNPB  GPB  UPB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ final gate in about 2 ns
XPNB  GNB  DNB_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ final gate in about 2 ns
XNNB  GNB  DNB_N VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ final gate in about 2 ns
XPDB  BB   GPB   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=30   l=0.2  ad=8.7   as=8.7   pd=60.58 ps=60.58  $ 1.5 times the PMOS switch Ron
XNDB  BB   GNB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 1.5 times the NMOS switch Ron

* Late power-down. PDL turns the pull-ups off, and these weak devices lower
* the high plate while the pull-downs wait for the phase generator's PDLD,
* 32 to 42 ns later. With the switches reset the top plate carries no charge,
* and the final pull-down took the freed plate down at several V/ns and
* pulled the other plate 34 mV below VSS at fast_hot (design notes 51).
XWKA  BA   PDL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tens of uA: the freed plate falls at about 0.1 V/ns
XWKB  BB   PDL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches XWKA

* ----------------------------------------------------------------------------
* Equalisation switch
* ----------------------------------------------------------------------------

XNEQ  BA   EQ    BB    VSS   sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58  ps=12.58   $ with XPEQ about 0.6 kohm at mid-rail: the two plates' 1 pF of parasitics meet in under 1 ns of the 3.6 ns pulse, and the EQ lines carry half the gate
XPEQ  BA   EQB   BB    VDD   sky130_fd_pr__pfet_01v8_hvt w=12   l=0.15 ad=3.48 as=3.48 pd=24.58  ps=24.58  $ covers mid-rail with XNEQ

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates from the planned floorplan.

CWTA  TA   VSS  40f   $ top plate A routing
CWTB  TB   VSS  40f   $ top plate B routing
CWBA  BA   VSS  450f  $ met3 plate A to substrate
CWBB  BB   VSS  450f  $ met3 plate B to substrate

.ends glodub_stage1
