* GLODUB equalisation saving with the clock held on
* ============================================================================
* eqsave.sp  Load-independent supply current with and without equalisation
* ============================================================================

.include "fixture.spice"
.include "glodub_branches.spice"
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
*
* The macro is the top level of glodub_branches.spice: cells/glodub.spice
* with a 0 V source on every block pin that meets VDD or VPUMP, so the run
* also prints each supply branch.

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
+ v.xdut.vxctrl_vdd#branch v.xdut.vxphase_vdd#branch v.xdut.vxs1_vdd#branch v.xdut.vxs2_vdd#branch
+ v.xdut.vxcmp_vdd#branch v.xdut.vxpd_vdd#branch v.xdut.vxpd_vpump#branch v.xdut.vxs1_vin#branch
+ v.xdut.vxs1_vpump#branch v.xdut.vxs2_vpump#branch vmirror#branch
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

* Supply branches in uA, equalisation on and then held off: the VDD pin of
* the controller, the phase generator, each stage (boost clocks and plate
* pre-drivers), the comparator and the powerdown block, whose VDD includes
* the header; the header's VPUMP output, and what VPUMP feeds: stage 1's
* top plates and each stage's plate drivers. The bench's 1 uA bias enters
* through IBIAS and is printed apart.
meas tran ctrl_on_a avg i(v.xdut.vxctrl_vdd) from=7u to=11u
meas tran ctrl_off_a avg i(v.xdut.vxctrl_vdd) from=19u to=23u
meas tran phase_on_a avg i(v.xdut.vxphase_vdd) from=7u to=11u
meas tran phase_off_a avg i(v.xdut.vxphase_vdd) from=19u to=23u
meas tran s1_vdd_on_a avg i(v.xdut.vxs1_vdd) from=7u to=11u
meas tran s1_vdd_off_a avg i(v.xdut.vxs1_vdd) from=19u to=23u
meas tran s2_vdd_on_a avg i(v.xdut.vxs2_vdd) from=7u to=11u
meas tran s2_vdd_off_a avg i(v.xdut.vxs2_vdd) from=19u to=23u
meas tran cmp_on_a avg i(v.xdut.vxcmp_vdd) from=7u to=11u
meas tran cmp_off_a avg i(v.xdut.vxcmp_vdd) from=19u to=23u
meas tran pd_vdd_on_a avg i(v.xdut.vxpd_vdd) from=7u to=11u
meas tran pd_vdd_off_a avg i(v.xdut.vxpd_vdd) from=19u to=23u
meas tran header_on_a avg i(v.xdut.vxpd_vpump) from=7u to=11u
meas tran header_off_a avg i(v.xdut.vxpd_vpump) from=19u to=23u
meas tran s1_top_on_a avg i(v.xdut.vxs1_vin) from=7u to=11u
meas tran s1_top_off_a avg i(v.xdut.vxs1_vin) from=19u to=23u
meas tran s1_drive_on_a avg i(v.xdut.vxs1_vpump) from=7u to=11u
meas tran s1_drive_off_a avg i(v.xdut.vxs1_vpump) from=19u to=23u
meas tran s2_drive_on_a avg i(v.xdut.vxs2_vpump) from=7u to=11u
meas tran s2_drive_off_a avg i(v.xdut.vxs2_vpump) from=19u to=23u
let ctrl_on_ua = 1e6*ctrl_on_a
let ctrl_off_ua = 1e6*ctrl_off_a
let phase_on_ua = 1e6*phase_on_a
let phase_off_ua = 1e6*phase_off_a
let s1_vdd_on_ua = 1e6*s1_vdd_on_a
let s1_vdd_off_ua = 1e6*s1_vdd_off_a
let s2_vdd_on_ua = 1e6*s2_vdd_on_a
let s2_vdd_off_ua = 1e6*s2_vdd_off_a
let cmp_on_ua = 1e6*cmp_on_a
let cmp_off_ua = 1e6*cmp_off_a
let pd_vdd_on_ua = 1e6*pd_vdd_on_a
let pd_vdd_off_ua = 1e6*pd_vdd_off_a
let header_on_ua = -1e6*header_on_a
let header_off_ua = -1e6*header_off_a
let s1_top_on_ua = 1e6*s1_top_on_a
let s1_top_off_ua = 1e6*s1_top_off_a
let s1_drive_on_ua = 1e6*s1_drive_on_a
let s1_drive_off_ua = 1e6*s1_drive_off_a
let s2_drive_on_ua = 1e6*s2_drive_on_a
let s2_drive_off_ua = 1e6*s2_drive_off_a
print ctrl_on_ua ctrl_off_ua
print phase_on_ua phase_off_ua
print s1_vdd_on_ua s1_vdd_off_ua
print s2_vdd_on_ua s2_vdd_off_ua
print cmp_on_ua cmp_off_ua
print pd_vdd_on_ua pd_vdd_off_ua
print header_on_ua header_off_ua
print s1_top_on_ua s1_top_off_ua
print s1_drive_on_ua s1_drive_off_ua
print s2_drive_on_ua s2_drive_off_ua
meas tran bias_on_a  avg i(vmirror) from=7u to=11u
meas tran bias_off_a avg i(vmirror) from=19u to=23u
let bias_on_ua  = 1e6*bias_on_a
let bias_off_ua = 1e6*bias_off_a
print bias_on_ua bias_off_ua
.endc
