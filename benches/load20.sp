* GLODUB wake-up and regulation at 20 uA
* ============================================================================
* load20.sp  Wake-up from 0 V and regulation at 20 uA
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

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
* Device stress is taken here, on the simulator's own time points, from READY
* to the end of the run.

.control
save vout ready en qsup eload xdut.cmp xdut.xphase.q xdut.vpump xdut.v1
+ xdut.xs1.ta xdut.xs1.tb xdut.xs1.ba xdut.xs1.bb xdut.xs2.ta xdut.xs2.tb xdut.xs2.ba xdut.xs2.bb
+ xdut.xs1.gpa xdut.xs1.gna xdut.xs1.gpb xdut.xs1.gnb xdut.xs2.gpa xdut.xs2.gna xdut.xs2.gpb xdut.xs2.gnb
+ xdut.eq xdut.eqb
tran 2n 42u

meas tran ready_time when v(ready)=$&half_vdd rise=1
let stop_time = 41.9u

* stage switches
let s1 = abs(v(xdut.xs1.ta)-v(xdut.xs1.tb))
let s1 = 0.5*(s1+abs(v(xdut.xs1.ta)-v(xdut.vpump))+abs(s1-abs(v(xdut.xs1.ta)-v(xdut.vpump))))
let s1 = 0.5*(s1+abs(v(xdut.xs1.tb)-v(xdut.vpump))+abs(s1-abs(v(xdut.xs1.tb)-v(xdut.vpump))))
let s1 = 0.5*(s1+abs(v(xdut.xs1.ta)-v(xdut.v1))+abs(s1-abs(v(xdut.xs1.ta)-v(xdut.v1))))
let s1 = 0.5*(s1+abs(v(xdut.xs1.tb)-v(xdut.v1))+abs(s1-abs(v(xdut.xs1.tb)-v(xdut.v1))))
let s2 = abs(v(xdut.xs2.ta)-v(xdut.xs2.tb))
let s2 = 0.5*(s2+abs(v(xdut.xs2.ta)-v(xdut.v1))+abs(s2-abs(v(xdut.xs2.ta)-v(xdut.v1))))
let s2 = 0.5*(s2+abs(v(xdut.xs2.tb)-v(xdut.v1))+abs(s2-abs(v(xdut.xs2.tb)-v(xdut.v1))))
let s2 = 0.5*(s2+abs(v(xdut.xs2.ta)-v(vout))+abs(s2-abs(v(xdut.xs2.ta)-v(vout))))
let s2 = 0.5*(s2+abs(v(xdut.xs2.tb)-v(vout))+abs(s2-abs(v(xdut.xs2.tb)-v(vout))))
meas tran switch1_v max s1 from=$&ready_time to=$&stop_time
meas tran switch2_v max s2 from=$&ready_time to=$&stop_time

* plates against the driver rails, VDD as the gates' high level
let vdd_level = 2*half_vdd
meas tran plate1a_high max v(xdut.xs1.ba) from=$&ready_time to=$&stop_time
meas tran plate1a_low min v(xdut.xs1.ba) from=$&ready_time to=$&stop_time
meas tran plate1b_high max v(xdut.xs1.bb) from=$&ready_time to=$&stop_time
meas tran plate1b_low min v(xdut.xs1.bb) from=$&ready_time to=$&stop_time
meas tran plate2a_high max v(xdut.xs2.ba) from=$&ready_time to=$&stop_time
meas tran plate2a_low min v(xdut.xs2.ba) from=$&ready_time to=$&stop_time
meas tran plate2b_high max v(xdut.xs2.bb) from=$&ready_time to=$&stop_time
meas tran plate2b_low min v(xdut.xs2.bb) from=$&ready_time to=$&stop_time
let highest = 0.5*(plate1a_high+plate1b_high+abs(plate1a_high-plate1b_high))
let highest = 0.5*(highest+plate2a_high+abs(highest-plate2a_high))
let highest = 0.5*(highest+plate2b_high+abs(highest-plate2b_high))
let lowest = 0.5*(plate1a_low+plate1b_low-abs(plate1a_low-plate1b_low))
let lowest = 0.5*(lowest+plate2a_low-abs(lowest-plate2a_low))
let lowest = 0.5*(lowest+plate2b_low-abs(lowest-plate2b_low))
let plate_v = 0.5*(highest+vdd_level-lowest+abs(highest-vdd_level+lowest))
let switch_v = 0.5*(switch1_v+switch2_v+abs(switch1_v-switch2_v))

let stress_ratio = 0.5*(switch_v+plate_v+abs(switch_v-plate_v))/vdd_level
print stress_ratio

* waveforms for the whole-cycle figures
linearize vout ready en qsup eload xdut.cmp xdut.xphase.q
let cmp = xdut.cmp
let phase = xdut.xphase.q
set wr_singlescale
set wr_vecnames
wrdata load20.dat vout cmp ready en phase qsup eload
.endc
