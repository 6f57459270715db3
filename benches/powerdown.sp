* GLODUB power-down and re-enable
* ============================================================================
* powerdown.sp  Discharge, power-down current and re-enable
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

.param t_en    = 10n
.param t_off   = 14u
.param t_again = 40u
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 20u
.csparam half_vdd = {vdd/2}

* The macro wakes from 0 V at 20 uA and regulates before EN falls at 14 us,
* as in load20, so every node starts from the state that power-down leaves.
* An initial condition near 4.0 V would start stage 1 with its input at 0 V
* behind the open header and its output held at 3.3 V, which no real
* sequence reaches.

.control
save vout qsup en ready xdut.cmp xdut.vpump xdut.v1
+ xdut.xs1.ta xdut.xs1.tb xdut.xs1.ba xdut.xs1.bb xdut.xs2.ta xdut.xs2.tb xdut.xs2.ba xdut.xs2.bb
+ @d.xdut.xs1.dpw[id] @d.xdut.xs2.dpw[id]
tran 1n 46u

* regulating before EN falls; the measure fails if READY never rose before
meas tran off_time when v(en)=$&half_vdd fall=1
meas tran ready_time when v(ready)=$&half_vdd rise=1 to=$&off_time
let ready_us = ready_time*1e6
print ready_us

* discharge below 2.0 V
meas tran low_time when v(vout)=2.0 fall=1 from=$&off_time
let discharge_us = (low_time-off_time)*1e6
print discharge_us

* power-down current over 100 clock periods, once VOUT has settled
meas tran q_pd_start find v(qsup) at=28u
meas tran q_pd_end   find v(qsup) at=38u
let supply_ua = (q_pd_end-q_pd_start)*1e-9/10u*1e6
print supply_ua

* plates and junctions over the whole run
meas tran low1a min v(xdut.xs1.ba)
meas tran low1b min v(xdut.xs1.bb)
meas tran low2a min v(xdut.xs2.ba)
meas tran low2b min v(xdut.xs2.bb)
let min_plate_v = 0.5*(low1a+low1b-abs(low1a-low1b))
let min_plate_v = 0.5*(min_plate_v+low2a-abs(min_plate_v-low2a))
let min_plate_v = 0.5*(min_plate_v+low2b-abs(min_plate_v-low2b))
print min_plate_v
meas tran junction1_a max @d.xdut.xs1.dpw[id] from=$&off_time
meas tran junction2_a max @d.xdut.xs2.dpw[id] from=$&off_time
let junction_ua = 1e6*0.5*(junction1_a+junction2_a+abs(junction1_a-junction2_a))
print junction_ua

* device stress over the whole run
let vdd_level = 2*half_vdd
let s = abs(v(xdut.xs1.ta)-v(xdut.xs1.tb))
let s = 0.5*(s+abs(v(xdut.xs1.ta)-v(xdut.vpump))+abs(s-abs(v(xdut.xs1.ta)-v(xdut.vpump))))
let s = 0.5*(s+abs(v(xdut.xs1.tb)-v(xdut.vpump))+abs(s-abs(v(xdut.xs1.tb)-v(xdut.vpump))))
let s = 0.5*(s+abs(v(xdut.xs1.ta)-v(xdut.v1))+abs(s-abs(v(xdut.xs1.ta)-v(xdut.v1))))
let s = 0.5*(s+abs(v(xdut.xs1.tb)-v(xdut.v1))+abs(s-abs(v(xdut.xs1.tb)-v(xdut.v1))))
let s = 0.5*(s+abs(v(xdut.xs2.ta)-v(xdut.xs2.tb))+abs(s-abs(v(xdut.xs2.ta)-v(xdut.xs2.tb))))
let s = 0.5*(s+abs(v(xdut.xs2.ta)-v(xdut.v1))+abs(s-abs(v(xdut.xs2.ta)-v(xdut.v1))))
let s = 0.5*(s+abs(v(xdut.xs2.tb)-v(xdut.v1))+abs(s-abs(v(xdut.xs2.tb)-v(xdut.v1))))
let s = 0.5*(s+abs(v(xdut.xs2.ta)-v(vout))+abs(s-abs(v(xdut.xs2.ta)-v(vout))))
let s = 0.5*(s+abs(v(xdut.xs2.tb)-v(vout))+abs(s-abs(v(xdut.xs2.tb)-v(vout))))
meas tran switch_v max s
meas tran plate1a_high max v(xdut.xs1.ba)
meas tran plate1b_high max v(xdut.xs1.bb)
meas tran plate2a_high max v(xdut.xs2.ba)
meas tran plate2b_high max v(xdut.xs2.bb)
let highest = 0.5*(plate1a_high+plate1b_high+abs(plate1a_high-plate1b_high))
let highest = 0.5*(highest+plate2a_high+abs(highest-plate2a_high))
let highest = 0.5*(highest+plate2b_high+abs(highest-plate2b_high))
let plate_v = 0.5*(highest+vdd_level-min_plate_v+abs(highest-vdd_level+min_plate_v))
let stress_ratio = 0.5*(switch_v+plate_v+abs(switch_v-plate_v))/vdd_level
print stress_ratio

* re-enable: the comparator must not report a trip while VOUT is low
meas tran again_time when v(en)=$&half_vdd rise=2
meas tran vout_end find v(vout) at=46u
.endc
