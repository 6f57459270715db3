* ============================================================================
* glodub_stage2.spice  Second cross-coupled doubler, V1 to VOUT
* ============================================================================

.subckt glodub_stage2 VIN VOUT UPA UPB DNA_N DNB_N DNAE_N DNBE_N EQ EQB STOP VPUMP VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled switches
* ----------------------------------------------------------------------------
* The p-well sits on VIN and the deep n-well and n-well on VOUT, so no switch
* sees more than one plate swing. The PMOS gates are the opposite top plates. PMOS length 0.2 um: at ff and 125 C a
* 0.15 um pfet_01v8 leaks about 0.2 uA per um when off.

XMNA  TA NGA VIN  VIN  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.15 kohm at 0.82 VDD of gate drive, so the plate edge fits 15 ns with a 1.5 Ron driver
XMNB  TB NGB VIN  VIN  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XMNA
XMPA  TA TB VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.2  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 0.25 kohm at ss, twice the first build's width for the 15 ns edge
XMPB  TB TA VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.2  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XMPA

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
XCBA  NGA  KA   sky130_fd_pr__cap_mim_m3_1 w=9 l=9     $ 0.17 pF, about 4.7 times the switch gate and wiring, so NGA swings 0.82 VDD
XCBB  NGB  KB   sky130_fd_pr__cap_mim_m3_1 w=9 l=9     $ matches XCBA
XP1A  PKA  DNAE_N VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ two in series, hvt so the pair leaks nA in power-down at ff and 125 C
XP2A  KA   DNA_N  PKA  VDD  sky130_fd_pr__pfet_01v8_hvt w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ two in series
XN1A  KA   DNAE_N VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the early command turns the switch off ahead of EQ
XN2A  KA   DNA_N  VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XN1A
XP1B  PKB  DNBE_N VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ two in series, hvt so the pair leaks nA in power-down at ff and 125 C
XP2B  KB   DNB_N  PKB  VDD  sky130_fd_pr__pfet_01v8_hvt w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ two in series
XN1B  KB   DNBE_N VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the early command turns the switch off ahead of EQ
XN2B  KB   DNB_N  VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XN1B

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

XBYP  VIN VIN VOUT VIN sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58  $ carries stage 1's surplus at the start with V1 about 40 mV nearer VOUT than 100 um did, which the p-well grown by the resets needs at fast_hot; leaks about 0.15 uA in regulation there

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
* Plate drivers
* ----------------------------------------------------------------------------
* The final stage has split gates, so both devices are off while EQ shorts the
* plates. Each final device is about 1.5 times the Ron of the switch that it
* feeds: the plate completes its edge within 15 ns, and the top plate still
* moves no faster than the switch passes charge.
*
* STOP takes both bottom plates low here, while stage 1 keeps its plates. A
* held stage 2 plate tied VOUT's fall to VPUMP through its capacitor, and
* from the clock-held level that put V1 1.003 VDD over VPUMP. Lowered, the
* delivering plate draws its charge from VOUT through its PMOS switch, and
* from V1 through its reset NMOS switch where that PMOS is weak (V1 fell
* 0.28 V in pdclk at fast_hot). STOP turns the pull-ups off at once and
* lowers the high plate through XWKA or XWKB alone, while the low plate stays
* on its own pull-down: with the switches off the top plate carries no
* charge, and the final pull-down took the plate down in 0.2 ns and pulled
* the other plate 74 mV below VSS through the switches' gates. STOPL, STOP
* delayed until the freed plate has fallen, then puts both final pull-downs
* on, because the weak device alone let the discharge pull a plate 0.19 V
* below VSS (design notes 51).
*
* While STOP is high the lower device of each pull-down stack is off, and
* where the phase was low as the clock stopped the upper one is off too. The
* middle node (MPA, MNA, MPB, MNB) then had no path to either rail, was
* coupled below VSS and came back only through leakage, so the upper NMOS
* held VDD plus that drop (design notes 61). A minimum
* PMOS on the lower device's gate holds each middle node at VDD while that
* device is off, as the stack's own pull-up holds the gate node. An NMOS to
* VSS on STOP would not do: the phase stays frozen for the 1.4 us before
* PDL, so with the phase high it would pull the gate node down against the
* held pull-up and turn the final PMOS on against the final NMOS.

XPPA  GPA  UPA   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ final gate in about 2 ns
XPPA2 GPA  STOPB VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ STOP turns the pull-up off
XNPA  GPA  UPA   MPA   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series, as fast as one of 0.5 um
XNPA2 MPA  STOPB VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series
XPPA3 MPA  STOPB VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MPA at VDD while XNPA2 is off: only leakage to carry
XPNA  GNA  DNA_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ final gate in about 2 ns
XPNA2 GNA  STOPL VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ STOPL turns the pull-down on
XNNA  GNA  DNA_N MNA   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series, as fast as one of 0.5 um
XNNA2 MNA  STOPL VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series
XPNA3 MNA  STOPL VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MNA at VDD while XNNA2 is off
XWKA  BA   STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tens of uA: the freed plate falls about 1 V/ns, not 4 V/ns
XPDA  BA   GPA   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=12   l=0.2  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 1.5 times XMPA's Ron
XNDA  BA   GNA   VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1.5 times XMNA's Ron

XPPB  GPB  UPB   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ final gate in about 2 ns
XPPB2 GPB  STOPB VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ STOP turns the pull-up off
XNPB  GPB  UPB   MPB   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series, as fast as one of 0.5 um
XNPB2 MPB  STOPB VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series
XPPB3 MPB  STOPB VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPPA3
XPNB  GNB  DNB_N VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ final gate in about 2 ns
XPNB2 GNB  STOPL VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ STOPL turns the pull-down on
XNNB  GNB  DNB_N MNB   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series, as fast as one of 0.5 um
XNNB2 MNB  STOPL VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ two in series
XPNB3 MNB  STOPL VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPNA3
XWKB  BB   STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tens of uA: the freed plate falls about 1 V/ns, not 4 V/ns
XSTP  STOPB STOP  VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ local STOP inverter
XSTN  STOPB STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ local STOP inverter
XSLP  STOPL STOP  VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ STOPL rises within a ns as STOP falls
XSLN  STOPL STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few uA into XSLC: STOPL follows STOP by 10 to 12 ns, after the freed plate has fallen
XSLC  VSS   STOPL VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 34 fF gate capacitor for the delay
XPDB  BB   GPB   VPUMP VPUMP sky130_fd_pr__pfet_01v8     w=12   l=0.2  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 1.5 times XMPB's Ron
XNDB  BB   GNB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1.5 times XMNB's Ron

* ----------------------------------------------------------------------------
* Equalisation switch
* ----------------------------------------------------------------------------

XNEQ  BA   EQ    BB    VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ halves the plate swing in 3 ns
XPEQ  BA   EQB   BB    VDD   sky130_fd_pr__pfet_01v8_hvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58  ps=16.58  $ covers mid-rail with XNEQ

.ends glodub_stage2
