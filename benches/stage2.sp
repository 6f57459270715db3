* GLODUB second stage alone, open loop at 20 uA
* ============================================================================
* stage2.sp  Open-loop output of the drawn second doubler
* ============================================================================

.include "fixture.spice"

.param period = 100n
.param edge   = 2n
.param gap    = 5.5n
.param early  = 0.5n
.param high   = {period/2 - gap - edge}
.param r_in   = 2.08k
.param c_in   = 24p
.param r_hdr  = 36

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VIN is stage 1 seen from its output: the open-circuit level 2 VDD behind
* 1/(2 f C1), held between transfers by C1. VPUMP is the header's
* resistance at tt with the macro's 10 pF of decoupling.

Vsupply  vdd       0         {vdd}
Vlevel   vin_src   0         {2*vdd}
Rin      vin_src   vin       {r_in}
Cin      vin       0         {c_in}
Rhdr     vdd       vpump     {r_hdr}
Cpump    vpump     0         10p

* ----------------------------------------------------------------------------
* Plate commands
* ----------------------------------------------------------------------------
* PH1 (UPA, DNB_N low) and PH2 (UPB, DNA_N low) are both low for 5.5 ns at
* their half-swing points, and EQ rises and falls inside that gap. EQ's
* pulse width is 10 ps, because ngspice reads a zero width as the whole run.
* The early pull-down commands DNAE_N and DNBE_N lead DNA_N and DNB_N by
* 0.5 ns on both edges, so each NMOS switch turns off before its driver lets
* go of the plate and EQ starts. STOP stays low, as while the macro pumps.

Vupa     upa_src   0         PULSE(0 {vdd} {gap} {edge} {edge} {high} {period})
Vupb     upb_src   0         PULSE(0 {vdd} {gap+period/2} {edge} {edge} {high} {period})
Vdna     dna_src   0         PULSE({vdd} 0 {gap+period/2} {edge} {edge} {high} {period})
Vdnb     dnb_src   0         PULSE({vdd} 0 {gap} {edge} {edge} {high} {period})
Vdnae    dnae_src  0         PULSE({vdd} 0 {gap+period/2-early} {edge} {edge} {high} {period})
Vdnbe    dnbe_src  0         PULSE({vdd} 0 {gap-early} {edge} {edge} {high} {period})
Veq      eq_src    0         PULSE(0 {vdd} 1.5n {edge} {edge} 10p {period/2})
Veqb     eqb_src   0         PULSE({vdd} 0 1.5n {edge} {edge} 10p {period/2})
Xupa     upa_src   upa       bench_pin
Xupb     upb_src   upb       bench_pin
Xdna     dna_src   dna_n     bench_pin
Xdnb     dnb_src   dnb_n     bench_pin
Xdnae    dnae_src  dnae_n    bench_pin
Xdnbe    dnbe_src  dnbe_n    bench_pin
Xeq      eq_src    eq        bench_pin
Xeqb     eqb_src   eqb       bench_pin

* ----------------------------------------------------------------------------
* Stage, well junctions and load
* ----------------------------------------------------------------------------
* The junctions stand at the ports as in the macro, with areas and perimeters
* taken from the drawn island: 91.5 by 15.15 um of deep n-well, and
* 1040 um2 of p-well (185.1 um of perimeter) inside its n-well ring. DPW2 is
* typed in with pw2dn's saturation current and capacitance for that p-well.

Xdut     vin vout upa upb dna_n dnb_n dnae_n dnbe_n eq eqb stop vpump vdd 0 glodub_stage2
Vstop    stop      0         0
DPW2     vin       vout      pwell_dnw2
XDSUB2   0         vout      sky130_fd_pr__model__parasitic__diode_ps2dn area=1386.2 perim=213.3
.model pwell_dnw2 d is=1.722e-14 n=1.079 rs=100 cjo=504f m=0.34 vj=0.59 xti=3 eg=1.17 bv=16 ibv=1m
Cload    vout      0         200p
Iload    vout      0         20u

.ic v(vout)={2.88*vdd} v(vin)={2*vdd-0.1} v(vpump)={vdd}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* The start level leaves VOUT within about 20 mV of its final mean, and the
* output settles with Ro2 CL of about 1.25 us, so the mean is taken over the
* last ten whole periods. vout_drift compares their two halves.

.control
save vout vin
tran 0.5n 6u
meas tran vout_mean avg v(vout) from=5u to=6u
meas tran vout_first avg v(vout) from=5u to=5.5u
meas tran vout_second avg v(vout) from=5.5u to=6u
meas tran vin_mean avg v(vin) from=5u to=6u
let vout_drift = 1000*(vout_second - vout_first)
print vout_drift
.endc

.end
