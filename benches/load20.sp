* GLODUB wake-up and regulation at 20 uA
* ============================================================================
* load20.sp  Wake-up from 0 V and regulation at 20 uA
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"
.include "stress.spice"
.include "control_stress.spice"

.param t_en    = 1u
.param t_off   = 1
.param t_again = 2
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 20u
.csparam half_vdd = {vdd/2}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Whole-cycle figures come from glodub.measure, which reads load20.dat.
* Device stress is taken here, on the simulator's own time points, after
* READY and from EN to READY.

* Every node starts discharged, as power-down leaves it. Pinning the rails
* keeps the operating point off a false solution of the divider's poly
* resistors that the default search met at fast_hot.
.ic v(vout)=0 v(xdut.v1)=0 v(xdut.vpump)=0

.control
* KLU gives the default solver's figures about 15% sooner on this long run.
* The short runs keep the default solver, whose operating point converges
* where KLU meets a singular matrix in the divider.
option klu
save vout ready en qsup eload xdut.cmp xdut.xphase.q switch_v plate_high plate_low control_pd control_cmp
+ xdut.xs1.ba xdut.xs1.bb xdut.xs2.ba xdut.xs2.bb xdut.xs2.ta xdut.xs2.tb
+ @d.xdut.xs1.dpw[id] @d.xdut.dpw2[id] @d.xdut.xs1.dpw[capcur] @d.xdut.dpw2[capcur]
+ @m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]
tran 2n 30u

meas tran en_time when v(en)=$&half_vdd rise=1
meas tran ready_time when v(ready)=$&half_vdd rise=1
let stop_time = 29.9u
let vdd_level = 2*half_vdd

* stress after READY
meas tran switch_after max v(switch_v) from=$&ready_time to=$&stop_time
meas tran high_after max v(plate_high) from=$&ready_time to=$&stop_time
meas tran low_after min v(plate_low) from=$&ready_time to=$&stop_time
let plate_after = 0.5*(high_after+vdd_level-low_after+abs(high_after-vdd_level+low_after))
let stress_ratio = 0.5*(switch_after+plate_after+abs(switch_after-plate_after))/vdd_level
print stress_ratio

* stress from EN to READY
meas tran switch_wake max v(switch_v) from=$&en_time to=$&ready_time
meas tran high_wake max v(plate_high) from=$&en_time to=$&ready_time
meas tran low_wake min v(plate_low) from=$&en_time to=$&ready_time
let plate_wake = 0.5*(high_wake+vdd_level-low_wake+abs(high_wake-vdd_level+low_wake))
let wake_stress = 0.5*(switch_wake+plate_wake+abs(switch_wake-plate_wake))/vdd_level
print wake_stress

* well and drain junctions from EN to READY
* A diode's id includes the current of its depletion capacitance. Only the
* conduction part injects into the well and feeds the vertical PNP.
let pwell1_i = @d.xdut.xs1.dpw[id]-@d.xdut.xs1.dpw[capcur]
let pwell2_i = @d.xdut.dpw2[id]-@d.xdut.dpw2[capcur]
meas tran pwell1_a max pwell1_i from=$&en_time to=$&ready_time
meas tran pwell2_a max pwell2_i from=$&en_time to=$&ready_time
let pwell_forward_ua = 1e6*0.5*(pwell1_a+pwell2_a+abs(pwell1_a-pwell2_a))
print pwell_forward_ua
meas tran drain1a_a max @m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd] from=$&en_time to=$&ready_time
meas tran drain1b_a max @m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd] from=$&en_time to=$&ready_time
let drain_forward_ua = 1e6*0.5*(drain1a_a+drain1b_a+abs(drain1a_a-drain1b_a))
* Stage 2's drains are not probed in its extraction, so its top plates over
* VOUT stand in for them.
let forward2 = 0.5*(v(xdut.xs2.ta)+v(xdut.xs2.tb)+abs(v(xdut.xs2.ta)-v(xdut.xs2.tb)))-v(vout)
meas tran top_plate_forward_v max forward2 from=$&en_time to=$&ready_time
let top_plate_forward_mv = 1e3*top_plate_forward_v
print drain_forward_ua top_plate_forward_mv

* power-down block and comparator devices, for glodub.measure
set wr_singlescale
set wr_vecnames
wrdata control.dat en control_pd control_cmp

* waveforms for the whole-cycle figures
linearize vout ready en qsup eload xdut.cmp xdut.xphase.q xdut.xs1.ba xdut.xs1.bb xdut.xs2.ba xdut.xs2.bb
let cmp = xdut.cmp
let phase = xdut.xphase.q
let plate1a = xdut.xs1.ba
let plate1b = xdut.xs1.bb
let plate2a = xdut.xs2.ba
let plate2b = xdut.xs2.bb
set wr_singlescale
set wr_vecnames
wrdata load20.dat vout cmp ready en phase qsup eload plate1a plate1b plate2a plate2b
.endc
