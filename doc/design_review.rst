.. ============================================================================
.. design_review.rst  Plan review findings and the runs that cover them
.. ============================================================================

GLODUB design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before design by reviewers who had only the
specification and the plan. The table below lists each finding, the fix that
the design carries, and the run and figure that cover it. Figures are from the
schematic, from ``signoff sim signoff/glodub.toml BENCH --corner CORNER`` on
the sources of this revision, at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At fast_hot, a resynchronised RUN lets two more transitions through
       after the crossing, and ripple reaches 150 to 170 mV.
     - Fatal
     - The phase generator's freeze latch holds the very edge that sees CMP
       high. CMP reaches it with no synchroniser.
     - load20 ripple_mv, extra_transitions at every corner; trip delay_ns
     - Holds: at most one transition after the crossing (1 at slow_cold, 0 at tt and fast_hot), ripple 124.4, 80.2 and 135.3 mV, delay 29.4, 33.1 and 24.3 ns (tt, slow_cold, fast_hot)
   * - R2
     - A hard plate edge lifts the delivering top plate by V1 + VDD - VOUT and
       puts up to 3.3 V across the cross-coupled gates.
     - Serious
     - Small pre-drivers slow the split-gate final drivers, so a plate moves
       only as fast as its switch passes charge.
     - device_stress (load20 stress_ratio), powerdown_stress
     - Switches hold: at most 1.57 V at tt and 1.73 V at fast_hot. device_stress is still missed (1.0011 tt, 1.0425 slow_cold) from bottom-plate dips below VSS; listed
   * - R3
     - A 10 Mohm res_xhigh_po divider draws 0.59 uA at res low and 125 C.
     - Fatal
     - 13 Mohm divider (9.75 over 3.25 Mohm). ngspice drops tc1, so the
       simulated figure at fast_hot reads low.
     - divider_current (trip divider_ua)
     - Met: 0.308, 0.268 and 0.362 uA (tt, slow_cold, fast_hot), without tc1
   * - R4
     - Small comparator devices give about 72 mV of 3 sigma trip spread, and
       large ones are too slow at 0.5 uA a branch.
     - Serious
     - Divider 0.69 um wide, input pair 6 um2, 1:3 bias mirror into the
       input stage, speed-up capacitors on the divider.
     - trip_sigma (30 samples), trip delay_ns
     - Sigma 10.96 mV at tt over 30 samples (10.89 and 11.15 mV at the other corners); delay at most 33.1 ns
   * - R5
     - Flops clocked in power-down draw 2 to 3 uA at fast_hot.
     - Serious
     - CLK enters through a clock-gating cell on EN, and every flop is held
       in reset while EN is low.
     - powerdown_current (powerdown supply_ua at fast_hot)
     - Met: 0.40 uA at fast_hot
   * - R6
     - A 50 ohm pfet_01v8 header leaks about 3 uA at ff and 125 C.
     - Serious
     - pfet_01v8_hvt header with a VPUMP decoupling capacitor, and the
       drivers' PMOS sources behind it.
     - powerdown_current
     - Met: 0.40 uA at fast_hot, header and drivers included
   * - R7
     - An ideal bias source keeps its 1 uA flowing when the IBIAS path opens.
     - Serious
     - The bench source is a pfet_01v8 mirror from VDD. The macro opens the
       path with a series NMOS and pulls its mirror gate to VSS.
     - powerdown supply_ua, which counts the mirror
     - Met: the mirror is metered; 0.09 uA at tt, 0.40 uA at fast_hot
   * - R8
     - With both phases low in power-down the bottom plates float and follow
       the top plates to about -0.6 V.
     - Serious
     - PD forces EQ low and every driver NMOS on.
     - powerdown min_plate_v, powerdown_stress
     - Plates held: lowest -20 mV at tt and -71 mV at slow_cold, not -0.6 V. powerdown_stress is still missed (1.0109 tt, 1.0436 slow_cold); listed
   * - R9
     - READY armed within two edges of EN can set on a comparator that is
       still settling, with VOUT under 1.5 V.
     - Serious
     - READY is armed 16 clock periods after EN, CMP is held high in
       power-down, and regulating is 0 when VOUT is outside 2% at READY.
     - function, function_tt (load20 regulating), ready_error_pct
     - READY at 4.92 us at tt with VOUT 1.38% from its mean. At fast_hot the first overshoot leaves VOUT 2.04% high at READY, so function is missed there; listed
   * - R10
     - Reversion while the top plates sit mid-rail can cancel the
       equalisation saving.
     - Serious
     - eqsave measures the reversion charge against a budget of 0.4 pC a
       transition.
     - eq_saving (eqsave saving_pct), reversion_pc at tt
     - Open: reversion 0.96 pC a transition, over the 0.4 pC budget, and saving 14.93%; boosted switch gates not built; listed
   * - R11
     - With Ct at 15% of C, efficiency at slow_cold falls to 40 to 51%.
     - Serious
     - The capm plate faces the switches, so Ct is the switch junctions,
       gates and wiring only. The efficiency row holds at every corner.
     - efficiency (load20 efficiency_pct)
     - Met: 58.9, 59.3 and 53.7% (tt, slow_cold, fast_hot)
   * - R12
     - At no load one regulation cycle lasts 40 to 80 us, so load0 needs up
       to 300 us.
     - Minor
     - load0 starts just above the lower threshold and stops at its fifth
       upward trip: one cycle settles V1 from the initial condition, and the
       three whole cycles after it are averaged. No fault is aimed at it.
     - load0 cycles
     - Handled: a fixed 150 us held only two cycles at tt (the first 69 us,
       then 46.6 us) and at fast_hot only the first (103 us), so the deck now
       stops by count; the 500 us limit only ends a stalled run

2 Findings of the second review
-------------------------------

A second reading of the plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - From 0 V, the PMOS drain to n-well junctions carry most of the first
       charge. They are vertical PNPs to the substrate, so much of that
       charge is lost, which two-terminal diodes do not show.
     - Serious
     - A start-up path around each stage that conducts below a junction
       drop. Not built yet.
     - ``make pnp-study``: load20 on a patched copy with the PMOS drain
       junctions as the kit's vertical PNP, and with an assumed share
       pw_alpha of the p-well junction current sent to substrate (the kit
       has no model of the p-well, deep n-well, substrate PNP). Not a CI
       bench: the drawn stage has no PNP device for LVS to match.
     - Does not hold for the PMOS junctions: the channels conduct early, so
       the PNPs pass 0.5 and 0.2 pC to substrate before READY at slow_cold
       (12 and 41 pC at tt, 11 and 65 pC at fast_hot, of 2.7 to 3.2 nC of
       supply charge), and wake_us is 9.62, 5.12 and 3.32 us (9.82, 4.92 and
       3.12 us in the product bench). It does hold in part for the p-well
       junctions: stage 2's carries 0.22 nC (slow_cold) to 0.47 nC
       (fast_hot) from V1 to VOUT before READY, stage 1's up to 0.21 nC. At
       slow_cold, wake_us is 9.92 us with pw_alpha 0.25 and 10.42 us, a
       miss, with 0.5. Open, listed in signoff/pending
   * - S2
     - READY armed after a trip that came earlier waits for the next upward
       trip, which at no load takes over 20 us.
     - Serious
     - READY sets when the arming delay ends if the synchronised CMP is
       already high, otherwise at its next rise.
     - reenable ready_us (own row ready_reenable): trip at 1.13 us, READY
       at 1.81 us at tt, from 3.5 V with no load
     - Fixed in the logic; met at tt
   * - S3
     - The wake-up and mean-output rows can pass with the schematic stage 2
       while the drawn stage is never simulated in them.
     - Serious
     - load20 and load0 must instantiate the extracted stage 2 at every
       corner and fail without it.
     - Not built yet
     - Open, listed in signoff/pending
