.. ============================================================================
.. powerdown_stress_2.rst  Pump start held until the header conducts
.. ============================================================================

Pump start held until the header conducts
=========================================

In the sign-off run of 46e6b1a, pdshort at tt put a stage 1 bottom plate at
-0.19 V 0.43 us after EN rose again (design notes 49). After a short
power-down VPUMP still clears the start level, while the soft start holds
HGATE near VDD for about 1 us. The pump then ran from the decoupling
capacitors alone, VPUMP sagged until V1 stood over twice VPUMP, and a
lowered top plate discharged into VPUMP through its switch.

The start now also needs HON, from a replica of the header at the header's
own length (design notes 50). The three replicas below were run on scratch
copies, whose commit is not recorded.

=======  ==================  ==============  ===============================================
Replica  Against             HON rises       Scratch runs
=======  ==================  ==============  ===============================================
0.42 um  start sink          as VPUMP nears  load20 at tt gave wake_up 6.62 us against 6.12 us, and drain_forward_ua 1240 uA against 585 uA
                             VDD
6 um     1 uA mirror unit    at about 20 uA  no wake-up lost (6.12 us at tt, 8.22 us at slow_cold), but in pdshort VPUMP sagged 0.22 to 0.24 V and a plate went to -44 mV at tt and -71 mV at slow_cold
2.4 um   1 uA mirror unit    at about 50 uA  pdshort_stress 1.0175 at tt and 1.0192 at slow_cold, READY 2.52 and 3.32 us after EN
=======  ==================  ==============  ===============================================

The 2.4 um replica was kept and committed in 77f1776, with pdshort and
pdclk started below regulation. HON now sets the start latch in series with
the start level. The lines are those of glodub_powerdown from 77f1776, and
XLN3's source was on VSS before. ::

   XHRP  HON   HGATE VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
   XHK1  HON   BIASN HSINK VSS   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58 ps=4.58
   XHK2  HSINK STOP  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
   XHCL  HON   PD    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
   XLP5  LM2   HON   VDD   VDD   sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
   XLN3  STOPX DET   LN3   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
   XLN5  LN3   HON   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

The .ci/run of 77f1776 gave pdshort_stress 1.0176, 1.0192 and 1.0149 at tt,
slow_cold and fast_hot, from 1.106, 1.073 and 1.145 in the .ci/run of
e37e90a. The powerdown bench's re-enable figure in the run of 77f1776 is
1.0193, 1.0209 and 1.0161, against 1.018 to 1.022 in the run of 46e6b1a,
and it is still set by the wake-up's plate kicks, the mechanism of
wake_stress.
