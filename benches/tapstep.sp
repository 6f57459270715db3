* GLODUB divider tap step response
* ============================================================================
* tapstep.sp  Divider tap error after an output step
* ============================================================================

.include "fixture.spice"

* ----------------------------------------------------------------------------
* Stimulus levels
* ----------------------------------------------------------------------------
* The first run holds VOUT at 4.0 V from the start to find the final tap
* level. The second run steps VOUT from 0 V at t_step and ends at t_stop.

.param out_start = 4.0
.param out_final = 4.0
.param t_step    = 200n
.param t_edge    = 10n
.param t_stop    = 6.2u
.csparam step_time   = {t_step}
.csparam window_time = {t_step+1u}
.csparam stop_time   = {t_stop}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vsupply  vdd       0         {vdd}
Vbias    vdd       vdd_bias  0
Xbias    vdd_bias  BIASN     0         bench_ibias

Vref     vref_src  0         1.0
Rref     vref_src  vref      10k

Xpd      0         pd        bench_pin

* ----------------------------------------------------------------------------
* Output rail drive
* ----------------------------------------------------------------------------
* The rail is stiff behind the 200 pF reservoir, so the step comes through a
* few hundred ohm only.

Vstep    vout_src  0         PWL(0 {out_start} {t_step} {out_start} {t_step+t_edge} {out_final})
Rout     vout_src  vout      300

* ----------------------------------------------------------------------------
* Comparator and controller load
* ----------------------------------------------------------------------------

Xdut     vout      vref      BIASN     pd        cmp       vdd       0         glodub_comparator
Cload    cmp       0         20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every measure has a name of its own and a window inside its run, because a
* failed one would otherwise leave an earlier value behind.

.control
save v(xdut.tap)

* final tap level
* The operating point of res_xhigh_po can be false, so the level at 4.0 V is
* taken from a transient that starts there. It is kept only if the tap holds
* still within 0.9 to 1.1 V over the last microsecond of that run.
tran 5n 2u
meas tran tap_final_v avg v(xdut.tap) from=1u to=2u
meas tran tap_hold_high max v(xdut.tap) from=1u to=2u
meas tran tap_hold_low min v(xdut.tap) from=1u to=2u
let hold_drift_mv = (tap_hold_high-tap_hold_low)*1000
print tap_final_v
print hold_drift_mv
set tap_level = $&tap_final_v
set hold_ok = 0
if (hold_drift_mv < 0.1) & (tap_final_v > 0.9) & (tap_final_v < 1.1)
  set hold_ok = 1
end

* step response
alterparam out_start = 0
reset
save v(xdut.tap)
tran 2n $&stop_time
meas tran tap_before_high max v(xdut.tap) from=0 to=$&step_time
meas tran tap_before_low min v(xdut.tap) from=0 to=$&step_time
meas tran tap_high_v max v(xdut.tap) from=$&window_time to=$&stop_time
meas tran tap_low_v min v(xdut.tap) from=$&window_time to=$&stop_time
meas tran tap_at_window find v(xdut.tap) at=$&window_time
let high_mv = (tap_high_v - $tap_level)*1000
let low_mv = ($tap_level - tap_low_v)*1000
let tap_1us_mv = (tap_at_window - $tap_level)*1000
print tap_1us_mv

* the figure is left out unless both operating points are sound
if ($hold_ok > 0) & (tap_before_high < 1m) & (tap_before_low > -1m)
  let tap_error_mv = 0.5*(high_mv+low_mv+abs(high_mv-low_mv))
  print tap_error_mv
else
  echo tap operating point not sound so tap_error_mv is left out
end
.endc
