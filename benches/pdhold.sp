* GLODUB power-down straight after open-loop pumping
* ============================================================================
* pdhold.sp  Power-down from the clock-held level, stress and wells
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"
.include "stress.spice"
.include "control_stress.spice"

.param t_en    = 10n
.param t_off   = 4u
.param t_again = 1
.param hold    = 1
.param t_eqoff = 1
.param i_load  = 0
.csparam half_vdd = {vdd/2}

* With HOLD_CLK high and no load the pump runs open loop, so VOUT sits near
* 3 VDD and VOUT - V1 near VDD, the least room that stage 2 has when EN
* falls. The run starts close to that level.

.ic v(vout)={2.85*vdd} v(xdut.v1)={1.95*vdd} v(xdut.vpump)={vdd}

.control
save vout en switch_v plate_high plate_low @d.xdut.xs1.dpw[id] @d.xdut.dpw2[id] @d.xdut.xs1.dpw[capcur] @d.xdut.dpw2[capcur] control_pd control_cmp
tran 1n 11u

meas tran off_time when v(en)=$&half_vdd fall=1
meas tran vout_off find v(vout) at=$&off_time
meas tran low_time when v(vout)=2.0 fall=1 from=$&off_time
let discharge_us = (low_time-off_time)*1e6
print vout_off discharge_us

* wells from EN falling
* A diode's id includes the current of its depletion capacitance. Only the
* conduction part injects into the well and feeds the vertical PNP.
let pwell1_i = @d.xdut.xs1.dpw[id]-@d.xdut.xs1.dpw[capcur]
let pwell2_i = @d.xdut.dpw2[id]-@d.xdut.dpw2[capcur]
meas tran pwell1_a max pwell1_i from=$&off_time
meas tran pwell2_a max pwell2_i from=$&off_time
let pwell_forward_ua = 1e6*0.5*(pwell1_a+pwell2_a+abs(pwell1_a-pwell2_a))
print pwell_forward_ua

* device stress from EN falling
let vdd_level = 2*half_vdd
meas tran switch_max max v(switch_v) from=$&off_time
meas tran highest max v(plate_high) from=$&off_time
meas tran lowest min v(plate_low) from=$&off_time
let plate_v = 0.5*(highest+vdd_level-lowest+abs(highest-vdd_level+lowest))
let stress_ratio = 0.5*(switch_max+plate_v+abs(switch_max-plate_v))/vdd_level
print stress_ratio

* power-down block and comparator devices, for glodub.measure
set wr_singlescale
set wr_vecnames
wrdata control.dat en control_pd control_cmp
.endc
