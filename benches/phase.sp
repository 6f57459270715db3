* GLODUB phase generator alone
* ============================================================================
* phase.sp  EQ width and pull-down command order, stage loads
* ============================================================================

.include "fixture.spice"

.csparam half_vdd = {vdd/2}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

Vsupply  vdd       0         {vdd}
Vclk     clk_src   0         PULSE(0 {vdd} 20n 2n 2n 48n 100n)
Xclk     clk_src   gclk      bench_pin
Vrun     run_src   0         {vdd}
Xrun     run_src   run       bench_pin
Xeqoff   0         eq_off    bench_pin
Xpdl     0         pdl       bench_pin
Xstop    0         stop      bench_pin

* ----------------------------------------------------------------------------
* Phase generator and stage loads
* ----------------------------------------------------------------------------
* Each output carries the gate and wire load that both stages put on it in
* the macro.

Xdut     gclk run eq_off pdl stop upa upb dna_n dnb_n dnae_n dnbe_n eq eqb stopd vdd 0 glodub_phase
Cdnae    dnae_n    0         80f
Cdnbe    dnbe_n    0         80f
Cdna     dna_n     0         70f
Cdnb     dnb_n     0         70f
Cupa     upa       0         40f
Cupb     upb       0         40f
Ceq      eq        0         100f
Ceqb     eqb       0         130f
Cstopd   stopd     0         110f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every event is searched for in a 20 ns window after DNAE_N rises, the gap
* in which the A pull-down lets go. A measure that finds no event there
* voids the run, because the figures below use it.

.control
save dnae_n dna_n eq eqb
tran 20p 500n

meas tran early_rise when v(dnae_n)=$&half_vdd rise=1 from=300n
let window_end = early_rise+20n
meas tran driver_rise when v(dna_n)=$&half_vdd rise=1 from=$&early_rise to=$&window_end
meas tran eqb_fall when v(eqb)=$&half_vdd fall=1 from=$&early_rise to=$&window_end
meas tran eq_rise when v(eq)=$&half_vdd rise=1 from=$&early_rise to=$&window_end
meas tran eq_fall when v(eq)=$&half_vdd fall=1 from=$&eq_rise to=$&window_end

let eq_width_ns        = (eq_fall-eq_rise)*1e9
let early_to_eq_ns     = (eqb_fall-early_rise)*1e9
let early_to_driver_ns = (driver_rise-early_rise)*1e9
print eq_width_ns early_to_eq_ns early_to_driver_ns
.endc

.end
