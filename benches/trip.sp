* GLODUB comparator trip bench
* ============================================================================
* trip.sp  Trip centre, hysteresis, divider current and delay
* ============================================================================

.include "fixture.spice"

* ----------------------------------------------------------------------------
* Stimulus levels
* ----------------------------------------------------------------------------
* The first run ramps VOUT (ramp_* levels). The second run holds the ramp
* source at zero and steps VOUT with the step source (step_* levels), which
* the control section sets from the measured upward trip.

.param ramp_hold = 4.0
.param ramp_low  = 3.7
.param ramp_high = 4.3
.param step_low  = 0
.param step_high = 0
.csparam half_vdd = {vdd/2}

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
* Ramp 20 us each way, so the comparator delay moves a trip by under 1 mV.

Vramp    vout_src  vout_step PWL(0 {ramp_hold} 2u {ramp_hold} 3u {ramp_low} 4u {ramp_low}
+                            24u {ramp_high} 44u {ramp_low})
Vstep    vout_step 0         PWL(0 {step_low} 200n {step_low} 201n {step_high})
Rout     vout_src  vout_pin  1k
Vsense   vout_pin  vout      0

* ----------------------------------------------------------------------------
* Comparator and controller load
* ----------------------------------------------------------------------------

Xdut     vout      vref      BIASN     pd        cmp       vdd       0         glodub_comparator
Cload    cmp       0         20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every measure has a name of its own, because a failed one would otherwise
* leave an earlier value behind.

.control
save v(cmp) v(vout) i(vsense)
tran 10n 44u

* divider current at 4.0 V
meas tran divider_a avg i(vsense) from=1u to=2u
let divider_ua = divider_a*1e6

* trip levels
meas tran up_time when v(cmp)=$&half_vdd rise=1 from=4u
meas tran up_level find v(vout) at=up_time
meas tran down_time when v(cmp)=$&half_vdd fall=1 from=24u
meas tran down_level find v(vout) at=down_time
let center_v = (up_level+down_level)/2
let hysteresis_mv = (up_level-down_level)*1000
print divider_ua center_v hysteresis_mv

* step from 15 mV below to 5 mV above the upward trip, at the tap
let start_level = up_level-0.06
let final_level = up_level+0.02
alterparam ramp_hold = 0
alterparam ramp_low  = 0
alterparam ramp_high = 0
alterparam step_low  = $&start_level
alterparam step_high = $&final_level
reset
save v(cmp)
tran 0.1n 400n
meas tran decision_time when v(cmp)=$&half_vdd rise=1 from=200n
let delay_ns = (decision_time-200n)*1e9
print delay_ns
.endc
