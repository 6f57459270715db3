* GLODUB header soft start
* ============================================================================
* header.sp  VPUMP ramp after EN, power-down block and comparator bias
* ============================================================================

.include "fixture.spice"

.param t_en   = 200n
.param r_pump = 2.4k
.csparam half_vdd = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and enable
* ----------------------------------------------------------------------------
* PD falls at t_en. The comparator is the bias mirror's real load.

Vsupply  vdd       0         {vdd}
Xbias    vdd       ibias     0         bench_ibias
Vpd      pd_src    0         PWL(0 {vdd} {t_en} {vdd} {t_en+2n} 0)
Xpd      pd_src    pd        bench_pin
Ven      en_src    0         PWL(0 0 {t_en} 0 {t_en+2n} {vdd})
Xen      en_src    en        bench_pin
Vref     vref_src  0         1.0
Rref     vref_src  vref      10k

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
* While VOUT climbs from 0 V the pump draws about 0.75 mA from VPUMP, so
* r_pump stands in for it. The output is held at 0 V, as at the start. Cstop
* is the phase generator's input and wire that STOP drives in the macro.

Xdut     pd        vpump     vout      ibias     biasn     stop      pdl       vdd       0         glodub_powerdown
Xcmp     vout      vref      biasn     pd        cmp       vdd       0         glodub_comparator
Rpump    vpump     0         {r_pump}
Vout     vout      0         0
Ccmp     cmp       0         20f
Cstop    stop      0         30f

* ----------------------------------------------------------------------------
* MIM density
* ----------------------------------------------------------------------------
* A 100 um square unit charged with 1 uA gives the corner's capacitance per
* area, which scales the model's C and CL.

Imim     0         mim       PWL(0 0 10n 1u)
Xmim     mim       0         sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
save vpump en cmp mim stop
tran 2n 6u
meas tran en_time     when v(en)=$&half_vdd rise=1
meas tran vpump_end   avg v(vpump) from=5u to=6u
let vpump_10 = 0.1*vpump_end
let vpump_90 = 0.9*vpump_end
meas tran time_10     when v(vpump)=$&vpump_10 rise=1
meas tran time_90     when v(vpump)=$&vpump_90 rise=1
meas tran release     when v(cmp)=$&half_vdd fall=1
let vpump_10_us = (time_10-en_time)*1e6
let vpump_90_us = (time_90-en_time)*1e6
let cmp_release_us = (release-en_time)*1e6
meas tran mim_1       find v(mim) at=1u
meas tran mim_2       find v(mim) at=2u
let mim_ff_um2 = 1e15*1u*1u/(mim_2-mim_1)/(100*100)
meas tran start_time  when v(stop)=$&half_vdd fall=1
meas tran start_v     find v(vpump) at=$&start_time
let start_us = (start_time-en_time)*1e6
print vpump_end vpump_10_us vpump_90_us cmp_release_us mim_ff_um2 start_v start_us
.endc
