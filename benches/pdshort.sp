* GLODUB short power-down during regulation
* ============================================================================
* pdshort.sp  EN low for 0.3 us at 20 uA, re-enabled above 3 V
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"
.include "stress.spice"
.include "control_stress.spice"

.param t_en    = 10n
.param t_off   = 2u
.param t_again = 2.3u
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 20u
.csparam half_vdd = {vdd/2}

* The run starts with VOUT and V1 below their regulated levels, so the pump
* runs until VOUT enters its band and every boost node is refreshed before
* the first pause; the short power-down then meets plates, boost nodes and V1
* as regulation leaves them. Started at the regulated levels, V1 overshot VOUT
* at the first transition and a stage 2 boost node stood 2.27 V over V1
* through the pause that followed (design notes 49 and 50).

.ic v(vout)=3.75 v(xdut.v1)={1.7*vdd} v(xdut.vpump)={vdd}

.control
save vout en ready switch_v plate_high plate_low control_pd control_cmp
+ @d.xdut.xs1.dpw[id] @d.xdut.dpw2[id] @d.xdut.xs1.dpw[capcur] @d.xdut.dpw2[capcur]
+ @m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]
tran 2n 7u

meas tran off_time   when v(en)=$&half_vdd fall=1
meas tran again_time when v(en)=$&half_vdd rise=2
meas tran vout_again find v(vout) at=$&again_time
meas tran ready_time when v(ready)=$&half_vdd rise=1 from=$&again_time
let ready_us = (ready_time-again_time)*1e6
print vout_again ready_us

* wells and drains from EN falling to READY; after READY the rail regulates
* as in load20
* A diode's id includes the current of its depletion capacitance. Only the
* conduction part injects into the well and feeds the vertical PNP.
let pwell1_i = @d.xdut.xs1.dpw[id]-@d.xdut.xs1.dpw[capcur]
let pwell2_i = @d.xdut.dpw2[id]-@d.xdut.dpw2[capcur]
let drain1_i = 0.5*(@m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd]+@m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]
+                   +abs(@m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd]-@m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]))
let pwell_i = 0.5*(pwell1_i+pwell2_i+abs(pwell1_i-pwell2_i))
let junction_i = 0.5*(pwell_i+drain1_i+abs(pwell_i-drain1_i))
meas tran junction_a max junction_i from=$&off_time to=$&ready_time
let junction_ua = 1e6*junction_a
print junction_ua

* device stress from EN falling to READY
let vdd_level = 2*half_vdd
meas tran switch_max max v(switch_v) from=$&off_time to=$&ready_time
meas tran highest max v(plate_high) from=$&off_time to=$&ready_time
meas tran lowest min v(plate_low) from=$&off_time to=$&ready_time
let plate_v = 0.5*(highest+vdd_level-lowest+abs(highest-vdd_level+lowest))
let stress_ratio = 0.5*(switch_max+plate_v+abs(switch_max-plate_v))/vdd_level
print stress_ratio

* power-down block and comparator devices, for glodub.measure
set wr_singlescale
set wr_vecnames
wrdata control.dat en control_pd control_cmp
.endc
