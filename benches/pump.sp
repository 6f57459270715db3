* GLODUB pump step response and open-circuit level, clock held on
* ============================================================================
* pump.sp  Open-loop charging, near-open-circuit current and idle current
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

.param t_en    = 100n
.param t_off   = 1
.param t_again = 2
.param hold    = 1
.param t_eqoff = 1
.param i_load  = 20u
.param r_held  = 1e12
.param v_first = 0
.param v_then  = 0
.param v_idle  = 4.3
.csparam v_near_1 = {3*vdd-0.6}
.csparam v_near_2 = {3*vdd-0.3}
.csparam v_idle   = {v_idle}

* ----------------------------------------------------------------------------
* Output hold
* ----------------------------------------------------------------------------
* Open in the first run, 10 ohm in the others. The held level steps from
* v_first to v_then at 2.5 us.

Vheld    held      0         PWL(0 {v_first} 2.5u {v_first} 2.7u {v_then})
Rheld    held      vout      {r_held}

.ic v(vout)={v_first} v(xdut.v1)={max(v_first-0.5, 0)}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 1. HOLD_CLK keeps the pump running from EN while VOUT charges from 0 V into
*    200 pF and 20 uA, until VOUT passes 4.2 V. glodub.model reads the step
*    response from pump.dat.
* 2. VOUT held 0.6 and then 0.3 V under 3 VDD, which sets the open-circuit
*    level. VPUMP is fed back through the bypasses and is up within 2 us.
*    EQ_OFF rises at 3.7 us.
* 3. VOUT held at v_idle with the clock free, so the comparator stops the
*    pump and only the idle current remains.

.control
save vout qsup en xdut.vpump
stop when v(vout) > 4.2
tran 2n 12u
let vpump = xdut.vpump
set wr_singlescale
set wr_vecnames
wrdata pump.dat vout qsup en vpump

alterparam r_held  = 10
alterparam t_eqoff = 3.7u
alterparam v_first = $&v_near_1
alterparam v_then  = $&v_near_2
reset
save qsup i(Vheld)
delete all
tran 2n 4.4u
meas tran near_1_a    avg i(Vheld) from=2u to=2.5u
meas tran near_1_q1   find v(qsup) at=2u
meas tran near_1_q2   find v(qsup) at=2.5u
meas tran near_2_a    avg i(Vheld) from=3.2u to=3.7u
meas tran near_2_q1   find v(qsup) at=3.2u
meas tran near_2_q2   find v(qsup) at=3.7u
meas tran eq_off_a    avg i(Vheld) from=3.9u to=4.4u
meas tran eq_off_q1   find v(qsup) at=3.9u
meas tran eq_off_q2   find v(qsup) at=4.4u
let near_1_v       = v_near_1
let near_2_v       = v_near_2
let near_1_out_ua  = 1e6*near_1_a
let near_2_out_ua  = 1e6*near_2_a
let eq_off_out_ua  = 1e6*eq_off_a
let near_1_sup_ua  = 2e3*(near_1_q2-near_1_q1)
let near_2_sup_ua  = 2e3*(near_2_q2-near_2_q1)
let eq_off_sup_ua  = 2e3*(eq_off_q2-eq_off_q1)
print near_1_v near_1_out_ua near_1_sup_ua near_2_v near_2_out_ua near_2_sup_ua
print eq_off_out_ua eq_off_sup_ua

alterparam hold    = 0
alterparam t_eqoff = 1
alterparam i_load  = 0
alterparam v_first = $&v_idle
alterparam v_then  = $&v_idle
reset
save qsup
tran 2n 2u
meas tran sup_idle_1 find v(qsup) at=1.5u
meas tran sup_idle_2 find v(qsup) at=2u
let sup_idle_ua = 2e3*(sup_idle_2-sup_idle_1)
print sup_idle_ua
.endc
