* GLODUB power-down with the clock stopping
* ============================================================================
* pdclk.sp  Power-down from regulation with the clock stopped at EN
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"
.include "stress.spice"
.include "control_stress.spice"
.include "driver_stress.spice"

.param t_en      = 10n
.param t_off     = {2u+clk_level*45n}
.param t_again   = 1
.param clk_stop  = {t_off}
.param hold      = 0
.param t_eqoff   = 1
.param i_load    = 20u
.csparam half_vdd = {vdd/2}

* The run starts with VOUT and V1 below their regulated levels, as pdshort
* does, and regulates before EN falls. CLK stops as EN falls, high with
* clk_level = 1 (45 ns into a period) and low with clk_level = 0, so the
* phase generator and the stages see no further edge in power-down.

.ic v(vout)=3.75 v(xdut.v1)={1.7*vdd} v(xdut.vpump)={vdd}

.control
save vout en switch_v plate_high plate_low control_pd control_cmp $driver_vectors
+ @d.xdut.xs1.dpw[id] @d.xdut.dpw2[id] @d.xdut.xs1.dpw[capcur] @d.xdut.dpw2[capcur]
+ @m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]
tran 2n 6u

meas tran off_time   when v(en)=$&half_vdd fall=1
meas tran low_time when v(vout)=2.0 fall=1 from=$&off_time
let discharge_us = (low_time-off_time)*1e6
print discharge_us

* wells and drains from EN falling
* A diode's id includes the current of its depletion capacitance. Only the
* conduction part injects into the well and feeds the vertical PNP.
let pwell1_i = @d.xdut.xs1.dpw[id]-@d.xdut.xs1.dpw[capcur]
let pwell2_i = @d.xdut.dpw2[id]-@d.xdut.dpw2[capcur]
let drain1_i = 0.5*(@m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd]+@m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]
+                   +abs(@m.xdut.xs1.xmpa.msky130_fd_pr__pfet_01v8[ibd]-@m.xdut.xs1.xmpb.msky130_fd_pr__pfet_01v8[ibd]))
let pwell_i = 0.5*(pwell1_i+pwell2_i+abs(pwell1_i-pwell2_i))
let junction_i = 0.5*(pwell_i+drain1_i+abs(pwell_i-drain1_i))
meas tran junction_a max junction_i from=$&off_time
let junction_ua = 1e6*junction_a
print junction_ua

* device stress from EN falling
let vdd_level = 2*half_vdd
meas tran switch_max max v(switch_v) from=$&off_time
meas tran highest max v(plate_high) from=$&off_time
meas tran lowest min v(plate_low) from=$&off_time
let plate_v = 0.5*(highest+vdd_level-lowest+abs(highest-vdd_level+lowest))
let stress_ratio = 0.5*(switch_max+plate_v+abs(switch_max-plate_v))/vdd_level
print stress_ratio

* power-down block, comparator and plate driver devices, for glodub.measure
set wr_singlescale
set wr_vecnames
wrdata control.dat en control_pd control_cmp
wrdata driver.dat en $driver_vectors
.endc
