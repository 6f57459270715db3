* ============================================================================
* harness.spice  Supplies, pins, load and meters around the macro
* ============================================================================
* Each deck sets t_en, t_off, t_again, hold, t_eqoff and i_load. The clock
* runs until clk_stop and then holds clk_level, 0 or 1; a deck that stops it
* sets both after this file.

.param clk_stop  = 1
.param clk_level = 0

* ----------------------------------------------------------------------------
* Supply and meters
* ----------------------------------------------------------------------------
* Vpin and Vmirror carry the supply current that the figures count: the VDD
* pin and the bench's bias mirror.

Vsupply  vsup      0         {vdd}
Vpin     vsup      vdd       0
Vmirror  vsup      vmir      0
Xbias    vmir      ibias     0         bench_ibias

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

Vclk     clk_run   0         PULSE(0 {vdd} 20n 2n 2n 48n 100n)
Vclkon   clk_on    0         PWL(0 1 {clk_stop} 1 {clk_stop+1n} 0)
Bclk     clk_src   0         V = v(clk_run)*v(clk_on) + {clk_level*vdd}*(1-v(clk_on))
Xclk     clk_src   clk       bench_pin
Ven      en_src    0         PWL(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0 {t_again} 0 {t_again+2n} {vdd})
Xen      en_src    en        bench_pin
Vhold    hold_src  0         {hold*vdd}
Xhold    hold_src  hold_clk  bench_pin
Veqoff   eqoff_src 0         PWL(0 0 {t_eqoff} 0 {t_eqoff+2n} {vdd})
Xeqoff   eqoff_src eq_off    bench_pin
Vref     vref_src  0         1.0
Rref     vref_src  vref      10k

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------
* The sink turns ohmic below 0.2 V, so it cannot pull VOUT under ground while
* the pump is off.

Xdut     vdd 0 clk en ibias vref hold_clk eq_off vout ready glodub
Cload    vout      0         100p
Bsink    vout      0         I = {i_load}*min(1, max(v(vout), 0)/0.2)
Cready   ready     0         20f

* ----------------------------------------------------------------------------
* Charge and energy meters
* ----------------------------------------------------------------------------
* Running integrals on 1 F, scaled to nC and nJ, and started from zero.

Bqsup    0         qsup      I = 1e9*(i(Vpin)+i(Vmirror))
Cqsup    qsup      0         1
Rqsup    qsup      0         1e15
Beload   0         eload     I = 1e9*v(vout)*{i_load}*min(1, max(v(vout), 0)/0.2)
Ceload   eload     0         1
Reload   eload     0         1e15
.ic v(qsup)=0 v(eload)=0
