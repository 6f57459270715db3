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

* One regulation cycle lasts 15 to 30 us, as only the divider drains the
* output. Starting just above the lower threshold, 150 us holds at least
* three whole cycles at every corner; glodub.measure prints how many.

.ic v(vout)=3.99 v(xdut.v1)=3.3

.control
save vout qsup xdut.cmp
tran 2n 150u
linearize vout qsup xdut.cmp
let cmp = xdut.cmp
set wr_singlescale
set wr_vecnames
wrdata load0.dat vout cmp qsup
.endc
