.. ============================================================================
.. powerdown_stress_3.rst  Freed plates lowered slowly, header kick cancelled
.. ============================================================================

Freed plates lowered through weak devices, header kick cancelled from HGK
=========================================================================

A run of pdclk at fast_hot with the stage nodes saved, whose commit is not
recorded, put stage 2's BB 74 mV below VSS 3 ns after EN fell. STOP took
BA down through the final pull-down, and with both switches reset its top
plate carried no charge, so BA fell 0.86 V in 0.2 ns and its edge reached BB
through the switches' gates. Stage 1 did the same at PDL, 34 mV at fast_hot
(design notes 51). XHMK, on PDB since 7c3e75a, moved a whole edge ahead of
HGATE's rise and returned its charge to VDD through the header, which was
still on (pdclk at slow_cold, design notes 52).

STOP and PDL now turn the pull-ups off at once and lower the high plate
through a weak NMOS of 0.42 by 1 um. The final pull-downs follow on STOPL in
stage 2 and PDLD in the phase generator, each set by a 0.42 by 8 um NMOS
(XSLN, XPLN) into a gate capacitor. XHMK hangs from HGK, which XHKN, matched
to XHUP, pulls down as HGATE rises. Both changes were committed in 77f1776,
and the lines below are from it, without plate B's devices and the
inverters. ::

   * glodub_stage2, XPNA2 and XNNA2 moved from STOPB to STOPL
   XNNA2 MNA   STOPL VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
   XWKA  BA    STOP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
   XSLC  VSS   STOPL VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
   * glodub_stage1, and glodub_phase, where XDNA and XDNB take PDLD for PDL
   XWKA  BA    PDL   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
   XPLC  VSS   PDLS  VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=5    ad=1.45   as=1.45   pd=10.58 ps=10.58
   * glodub_powerdown
   XHMK  VPUMP HGK   sky130_fd_pr__cap_mim_m3_1 w=24 l=24
   XHKN  HGK   PDBB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18

Scratch runs, whose commit is not recorded either, set the sizes. With
PDLD's capacitor at 34 fF the pull-down came 8 ns after PDL at fast_hot and
the other plate still went 37 mV below VSS. The weak devices without the
final pull-downs let a plate go 0.19 V below VSS at fast_hot. A slower PDB,
from a 0.42 by 2 um pull-down, left 42 mV of the header's kick, and XHMK on
HGK held the stage 1 plate at 1.6174 V at slow_cold, under VDD of 1.62 V.
pdclk with stage 2 extracted then gave 1.0048 at tt, 1.0035 at slow_cold
and 1.0071 at fast_hot, from 1.039, 1.031 and 1.145 in the .ci/run of
e37e90a. The fast_hot figure before also held a boost node left by the
bench's old start (design notes 49).

Both changes were kept. In the .ci/run of 77f1776 the powerdown bench's
discharge figure is 1.0049 at tt, 1.0055 at slow_cold and 1.0077 at
fast_hot, from 1.03 to 1.04 in the run of 46e6b1a, and the discharge now
leaves plates 9 to 15 mV past their rails. The whole-run figure of that run,
1.0428, 1.0217 and 1.0161, is set at tt by a plate at -77 mV in the bench's
first wake-up, before EN falls.
