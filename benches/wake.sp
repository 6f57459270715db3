* GLODUB wake-up at 20 uA for the model comparison
* ============================================================================
* wake.sp  Wake-up from 0 V and the first regulation cycles
* ============================================================================

.include "fixture.spice"
.include "../cells/glodub.spice"
.include "harness.spice"

.param t_en    = 200n
.param t_off   = 1
.param t_again = 2
.param hold    = 0
.param t_eqoff = 1
.param i_load  = 20u
.csparam half_vdd = {vdd/2}

* load20's start, cut short: the run stops at the fifth upward trip after
* READY, which leaves four whole regulation cycles for the final mean.
.csparam rises_wanted = 5

.control
option klu
save vout ready en xdut.cmp xdut.vpump
stop when v(ready) > $&half_vdd
tran 2n 40u
let rises = 0
while rises < rises_wanted
  delete all
  stop when v(xdut.cmp) < $&half_vdd
  resume
  delete all
  stop when v(xdut.cmp) > $&half_vdd
  resume
  let rises = rises + 1
end
delete all
let cmp = xdut.cmp
let vpump = xdut.vpump
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout cmp ready en vpump
.endc
