* GLODUB regulation with no load
* ============================================================================
* load0.sp  Mean output and supply current with no load
* ============================================================================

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

* The run starts below the lower threshold, so the first burst comes at once
* and ends at the upper threshold as any other does. The run stops at the
* fourth upward trip: one cycle that settles the pump from its initial
* condition, then two whole regulation cycles, which glodub.measure
* averages. Only the divider drains the output, so a cycle lasts about 27 to
* 55 us; the 500 us limit only ends a run that stalls, and glodub.measure
* then fails it for want of cycles.
.csparam rises_wanted = 4

.ic v(vout)=3.85 v(xdut.v1)=3.3

.control
* KLU gives the default solver's figures about 15% sooner on this long run.
* The short runs keep the default solver, whose operating point converges
* where KLU meets a singular matrix in the divider.
option klu
* The operating point starts from gmin stepping. With KLU, the plain Newton
* iteration at t = 0 can overflow a poly resistor's body expression in the
* phase generator ("out of range for ^"), as it did at tt in the .ci/run of
* 2f024e2, and the run then fails; gmin and source stepping reach the same
* operating point.
option noopiter
save vout qsup xdut.cmp
* CMP is held high in power-down, so the first stop is its fall after EN
stop when v(xdut.cmp) < $&half_vdd
* Between bursts only the clock edges need short steps, so the largest step
* is 20 ns.
tran 5n 500u 0 20n
let rises = 0
while rises < rises_wanted
  delete all
  stop when v(xdut.cmp) > $&half_vdd
  resume
  let rises = rises + 1
  if rises < rises_wanted
    delete all
    stop when v(xdut.cmp) < $&half_vdd
    resume
  end
end
delete all
* The run stops before 500 us, which linearize would pad to, so the raw time
* points are written.
let cmp = xdut.cmp
set wr_singlescale
set wr_vecnames
wrdata load0.dat vout cmp qsup
.endc
