* GLODUB equalisation saving with the clock held on
* ============================================================================
* eqsave.sp  Load-independent supply current with and without equalisation
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

.param t_en    = 10n
.param t_off   = 1
.param t_again = 2
.param hold    = 1
.param t_eqoff = 12u
.param i_load  = 0
.param c_out   = 200p
.csparam half_vdd = {vdd/2}

* The pump runs open loop towards 3 VDD with only the divider as load. It
* starts near that level so that each half settles within a few us.

.ic v(vout)=5.0 v(xdut.v1)=3.5

* ----------------------------------------------------------------------------
* Reversion meter
* ----------------------------------------------------------------------------
* Charge that VOUT gains while EQ is high, from its slope and the 200 pF of
* load and reservoir. Negative is charge given back to the plates.

Bqeq     0         qeq       I = 1e12*{c_out}*ddt(v(vout))*(v(xdut.eq) > {vdd/2})
Cqeq     qeq       0         1
Rqeq     qeq       0         1e15

.control
* KLU gives the default solver's figures about 15% sooner on this long run.
* The short runs keep the default solver, whose operating point converges
* where KLU meets a singular matrix in the divider.
option klu
save vout qsup qeq xdut.eq
tran 1n 24u

* equalisation on, then held off; windows of whole clock periods
meas tran q_on_start  find v(qsup) at=7u
meas tran q_on_end    find v(qsup) at=11u
meas tran q_off_start find v(qsup) at=19u
meas tran q_off_end   find v(qsup) at=23u
let supply_on_ua  = (q_on_end-q_on_start)*1e-9/4u*1e6
let supply_off_ua = (q_off_end-q_off_start)*1e-9/4u*1e6
let saving_pct = 100*(supply_off_ua-supply_on_ua)/supply_off_ua
print supply_on_ua supply_off_ua saving_pct

* 80 transitions in the 4 us window
meas tran qeq_start find v(qeq) at=7u
meas tran qeq_end   find v(qeq) at=11u
let reversion_pc = -(qeq_end-qeq_start)/80
print reversion_pc
meas tran vout_on  avg v(vout) from=7u to=11u
meas tran vout_off avg v(vout) from=19u to=23u

* output drift across each window, which shows whether both have settled
meas tran vout_on_start  find v(vout) at=7u
meas tran vout_on_end    find v(vout) at=11u
meas tran vout_off_start find v(vout) at=19u
meas tran vout_off_end   find v(vout) at=23u
let drift_on_mv  = 1e3*(vout_on_end-vout_on_start)
let drift_off_mv = 1e3*(vout_off_end-vout_off_start)
print drift_on_mv drift_off_mv
.endc
