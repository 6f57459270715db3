* GLODUB re-enable with no load from 3.5 V
* ============================================================================
* reenable.sp  READY after a short power-down, no load
* ============================================================================
* EN went low for a moment and VOUT fell to 3.5 V. When EN rises again the
* pump reaches the upper threshold in under 1.5 us, before READY is armed 16
* clock periods after EN, and CMP then stays high for over 20 us at no load.
* READY must still rise as soon as it is armed. From 3.0 V the trip came at
* 1.89 us at tt, after arming, so the start is 3.5 V.

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

.param t_en    = 10n
.param t_off   = 1
.param t_again = 2
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 0
.csparam half_vdd = {vdd/2}
.csparam t_en_s   = {t_en}

* V1 sits one doubler step below VOUT after a short power-down.
.ic v(vout)=3.5 v(xdut.v1)=2.9

.control
save vout ready en xdut.cmp
tran 2n 6u

meas tran trip_time  when v(xdut.cmp)=$&half_vdd rise=1
meas tran ready_time when v(ready)=$&half_vdd rise=1
meas tran vout_ready find v(vout) at=$&ready_time
let trip_us  = (trip_time-t_en_s)*1e6
let ready_us = (ready_time-t_en_s)*1e6
print trip_us ready_us vout_ready
.endc
