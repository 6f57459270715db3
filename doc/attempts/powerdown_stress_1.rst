.. ============================================================================
.. powerdown_stress_1.rst  Boost clocks held until the first transition
.. ============================================================================

Boost clocks held until the first transition after STOP
=======================================================

powerdown_stress is the powerdown bench's stress ratio over the whole run,
held to the specification's limit of 1.0. A top plate left low in
power-down floats once its NMOS switch is reset, and VIN moves under it.
After 0.3 us of power-down at fast_hot, stage 1's low top plate stood 0.13 V
over VPUMP. The boost that followed STOP's fall discharged it through the
switch, and the driver holding its bottom plate carried 0.7 mA, so that
plate went to -80 mV and stage 2's to -115 mV (design notes 44).

The early pull-down commands DNAE_N and DNBE_N, from which the stages make
their boost clocks, now wait for the first transition after STOP. That
transition lifts the floating plate, so its surplus is delivered as pump
charge. KEN, a latch set by the transition's gap and cleared by STOP, takes
the place of STOPL in the phase generator's two NAND3 drivers. The lines
below are those of glodub_phase before and from 7c3e75a, where the change
was committed. ::

   * before 7c3e75a
   XEA   DNAE_N DNAE1 STOPB STOPL VDD VSS phase_nand3_drive
   XEB   DNBE_N DNBE1 STOPB STOPL VDD VSS phase_nand3_drive
   * from 7c3e75a
   XEA   DNAE_N DNAE1 STOPB KEN VDD VSS phase_nand3_drive
   XEB   DNBE_N DNBE1 STOPB KEN VDD VSS phase_nand3_drive
   XKN1  KEN   STOP  KENB VDD VSS phase_nor2
   XKN2  KENB  GAP   KEN  VDD VSS phase_nor2

The note names neither the bench nor the commit of the run that gave -80
and -115 mV. Its 0.3 us matches the power-down of pdshort as that bench
stood from 0becff2 to 46e6b1a. No figure for the same plates after the
change is recorded.

The change was kept and is in the sources today. The first sign-off run
recorded with it, that of 46e6b1a, gave powerdown_stress 1.0386 at tt,
1.0313 at slow_cold and 1.0348 at fast_hot. That run carries every change up
to its commit, so it does not isolate KEN. Its discharge figure was a stage 2
bottom plate pulled to -50 to -77 mV as stage 2 took the other plate low at
STOPD, 2 ns after EN fell, and its re-enable figure, 1.018 to 1.022, was the
wake-up's plate kicks, the mechanism of wake_stress.
