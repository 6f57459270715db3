* GLODUB power-down and re-enable
* ============================================================================
* powerdown.sp  Discharge, power-down current and re-enable
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"
.include "stress.spice"
.include "control_stress.spice"
.include "driver_stress.spice"

.param t_en    = 10n
.param t_off   = 12u
.param t_again = 25u
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 20u
.csparam half_vdd = {vdd/2}

* The macro wakes from 0 V at 20 uA and regulates before EN falls at 12 us,
* as in load20, so every node starts from the state that power-down leaves.
* An initial condition near 4.0 V would start stage 1 with its input at 0 V
* behind the open header and its output held at 3.3 V, which no real
* sequence reaches.

* Every node starts discharged, as power-down leaves it. Pinning the rails
* keeps the operating point off a false solution of the divider's poly
* resistors that the default search met at fast_hot.
.ic v(vout)=0 v(xdut.v1)=0 v(xdut.vpump)=0

.control
* KLU gives the default solver's figures about 15% sooner on this long run.
* The short runs keep the default solver, whose operating point converges
* where KLU meets a singular matrix in the divider.
option klu
save vout qsup en ready xdut.cmp switch_v plate_high plate_low control_pd control_cmp $driver_vectors
+ @d.xdut.xs1.dpw[id] @d.xdut.dpw2[id] @d.xdut.xs1.dpw[capcur] @d.xdut.dpw2[capcur]
tran 2n 31u

* regulating before EN falls; the measure fails if READY never rose before
meas tran off_time when v(en)=$&half_vdd fall=1
meas tran ready_time when v(ready)=$&half_vdd rise=1 to=$&off_time
let ready_us = ready_time*1e6
print ready_us

* discharge below 2.0 V
meas tran low_time when v(vout)=2.0 fall=1 from=$&off_time
let discharge_us = (low_time-off_time)*1e6
print discharge_us

* power-down current over 60 clock periods, 6 us after EN falls
meas tran q_pd_start find v(qsup) at=18u
meas tran q_pd_end   find v(qsup) at=24u
let supply_ua = (q_pd_end-q_pd_start)*1e-9/6u*1e6
print supply_ua

* plates and junctions over the whole run
meas tran min_plate_v min v(plate_low)
print min_plate_v
* A diode's id includes the current of its depletion capacitance. Only the
* conduction part injects into the well and feeds the vertical PNP.
let pwell1_i = @d.xdut.xs1.dpw[id]-@d.xdut.xs1.dpw[capcur]
let pwell2_i = @d.xdut.dpw2[id]-@d.xdut.dpw2[capcur]
meas tran pwell1_a max pwell1_i from=$&off_time
meas tran pwell2_a max pwell2_i from=$&off_time
let pwell_forward_ua = 1e6*0.5*(pwell1_a+pwell2_a+abs(pwell1_a-pwell2_a))
print pwell_forward_ua

* device stress while the rail discharges, after EN rises again, and whole
meas tran again_time when v(en)=$&half_vdd rise=2
let vdd_level = 2*half_vdd
meas tran switch_max max v(switch_v)
meas tran highest max v(plate_high)
let plate_v = 0.5*(highest+vdd_level-min_plate_v+abs(highest-vdd_level+min_plate_v))
let stress_ratio = 0.5*(switch_max+plate_v+abs(switch_max-plate_v))/vdd_level
meas tran switch_off max v(switch_v) from=$&off_time to=$&again_time
meas tran high_off max v(plate_high) from=$&off_time to=$&again_time
meas tran low_off min v(plate_low) from=$&off_time to=$&again_time
let plate_off = 0.5*(high_off+vdd_level-low_off+abs(high_off-vdd_level+low_off))
let discharge_stress = 0.5*(switch_off+plate_off+abs(switch_off-plate_off))/vdd_level
meas tran switch_on max v(switch_v) from=$&again_time
meas tran high_on max v(plate_high) from=$&again_time
meas tran low_on min v(plate_low) from=$&again_time
let plate_on = 0.5*(high_on+vdd_level-low_on+abs(high_on-vdd_level+low_on))
let reenable_stress = 0.5*(switch_on+plate_on+abs(switch_on-plate_on))/vdd_level
print stress_ratio discharge_stress reenable_stress

* re-enable: the comparator must not report a trip while VOUT is low
meas tran vout_end find v(vout) at=31u

* power-down block, comparator and plate driver devices, for glodub.measure
set wr_singlescale
set wr_vecnames
wrdata control.dat en control_pd control_cmp
wrdata driver.dat en $driver_vectors
.endc
