.. ============================================================================
.. design_review.rst  Plan review findings and the runs that cover them
.. ============================================================================

GLODUB design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before design by reviewers who had only the
specification and the plan. The table below lists each finding, the fix that
the design carries, and the run and figure that cover it. Figures are from
``signoff run signoff/glodub.toml`` as .ci/run runs it, on the schematic with
stage 2 extracted, at the corners named, of the revision that closed each
finding; section 5 gives this revision's figures for the rows that the
stage 2 revision changed.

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
     - Holds: at most one transition after the crossing (0, 0 and 1), ripple 74.0, 64.1 and 107.0 mV, delay 30.3, 33.6 and 24.5 ns (tt, slow_cold, fast_hot)
   * - R2
     - A hard plate edge lifts the delivering top plate by V1 + VDD - VOUT and
       puts up to 3.3 V across the cross-coupled gates.
     - Serious
     - Small pre-drivers slow the split-gate final drivers, so a plate moves
       only as fast as its switch passes charge.
     - device_stress (load20 stress_ratio), powerdown_stress
     - Missed: device_stress 1.0155, 1.0120 and 1.0146, set by a stage 2 bottom plate's kick past its rail before EQ; every switch stays under VDD (section 3, B5); listed
   * - R3
     - A 10 Mohm res_xhigh_po divider draws 0.59 uA at res low and 125 C.
     - Fatal
     - 13 Mohm divider (9.75 over 3.25 Mohm). ngspice drops tc1, so the
       simulated figure at fast_hot reads low.
     - divider_current (trip divider_ua)
     - Met: 0.308, 0.268 and 0.364 uA (tt, slow_cold, fast_hot), without tc1
   * - R4
     - Small comparator devices give about 72 mV of 3 sigma trip spread, and
       large ones are too slow at 0.5 uA a branch.
     - Serious
     - Divider 0.69 um wide, input pair 6 um2, 1:3 bias mirror into the
       input stage, speed-up capacitors on the divider.
     - trip_sigma (30 samples), trip delay_ns
     - Sigma 13.1 mV at tt over 30 samples (12.97 mV at slow_cold and 13.41 mV at fast_hot, make trip-corners on the previous revision, before the trip ramp was widened; design notes 37); delay at most 33.6 ns
   * - R5
     - Flops clocked in power-down draw 2 to 3 uA at fast_hot.
     - Serious
     - CLK enters through a clock-gating cell on EN, and every flop is held
       in reset while EN is low.
     - powerdown_current (powerdown supply_ua at fast_hot)
     - Met: 0.43 uA at fast_hot, after the boost clock gates' PMOS became hvt (design notes 18)
   * - R6
     - A 50 ohm pfet_01v8 header leaks about 3 uA at ff and 125 C.
     - Serious
     - pfet_01v8_hvt header with a VPUMP decoupling capacitor, and the
       drivers' PMOS sources behind it.
     - powerdown_current
     - Met: 0.43 uA at fast_hot, header and drivers included
   * - R7
     - An ideal bias source keeps its 1 uA flowing when the IBIAS path opens.
     - Serious
     - The bench source is a pfet_01v8 mirror from VDD. The macro opens the
       path with a series NMOS and pulls its mirror gate to VSS.
     - powerdown supply_ua, which counts the mirror
     - Met: the mirror is metered; 0.43 uA at fast_hot
   * - R8
     - With both phases low in power-down the bottom plates float and follow
       the top plates to about -0.6 V.
     - Serious
     - PD forces EQ low and every driver NMOS on.
     - powerdown min_plate_v, powerdown_stress
     - Plates held: lowest -136, -118 and -88 mV (tt, slow_cold, fast_hot), not -0.6 V. powerdown_stress is missed (2.274 at fast_hot) by the collapse of V1 at power-down entry (section 3, B6); listed
   * - R9
     - READY armed within two edges of EN can set on a comparator that is
       still settling, with VOUT under 1.5 V.
     - Serious
     - READY is armed 16 clock periods after EN, CMP is held high in
       power-down, and regulating is 0 when VOUT is outside 2% at READY.
     - function, function_tt (load20 regulating), ready_error_pct
     - Met: regulating at every corner, READY with VOUT 0.41%, 0.28% and 0.10% from the window's mean
   * - R10
     - Reversion while the top plates sit mid-rail can cancel the
       equalisation saving.
     - Serious
     - eqsave measures the reversion charge against a budget of 0.4 pC a
       transition.
     - eq_saving (eqsave saving_pct), reversion_pc at tt
     - Reversion mended with boosted NMOS gates (0.133 pC a transition); eq_saving still missed (section 3, B4); listed
   * - R11
     - With Ct at 15% of C, efficiency at slow_cold falls to 40 to 51%.
     - Serious
     - The capm plate faces the switches, so Ct is the switch junctions,
       gates and wiring only. The efficiency row holds at every corner.
     - efficiency (load20 efficiency_pct)
     - Met: 59.1, 62.4 and 53.4% (tt, slow_cold, fast_hot)
   * - R12
     - At no load one regulation cycle lasts 40 to 80 us, so load0 needs up
       to 300 us.
     - Minor
     - load0 starts just above the lower threshold and stops at its fourth
       upward trip: one cycle settles V1 from the initial condition, and the
       two whole cycles after it are averaged. No fault is aimed at it.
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
     - A start-up bypass around each stage that conducts below a junction
       drop, and a slowed header (section 3, B7).
     - ``make pnp-study``: load20 on a patched copy with the PMOS drain
       junctions as the kit's vertical PNP, and with an assumed share
       pw_alpha of each p-well junction's conduction sent to substrate (the
       kit has no model of the p-well, deep n-well, substrate PNP), on the
       stage 2 schematic, because an extraction has no drain junction to
       replace. Not a CI bench: the drawn stage has no PNP device for LVS to
       match.
     - Rerun on the boosted stages with pw_alpha 0.5 (``make pnp-study
       STUDY_AT=pw_alpha=0.5 JOBS=3``), against the same schematic without
       the patch (``signoff sim signoff/glodub.toml load20 --schematic``).
       Holds in part. Before READY, 0.64 nC of the 4.26 nC supplied goes to
       substrate at tt and 1.39 of 5.73 nC at fast_hot (1.3 pC at
       slow_cold), almost all through the drain PNPs; READY comes 1.1 us
       later at tt and 1.4 us later at fast_hot (wake_us 7.22 and 6.52
       against 6.12 and 5.12 us), and 0.2 us sooner at slow_cold (7.82
       against 8.02 us), so wake_up still holds. With VOUT's charge lost,
       V1 leads it further and stage 2's p-well conducts 243 uA at fast_hot
       (85.5 uA without the patch), over the 100 uA of
       wake_pwell_forward_ua. The first build's study gave 0.5 to 65 pC to
       substrate. Open: the drain junctions still carry the first charge
       (B11)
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
     - signoff/glodub.toml gives glodub_stage2 its layout key, so every
       bench simulates the extraction (signoff names only the other five
       blocks as schematic in each run)
     - Fixed: every macro bench at every corner runs the extracted stage

3 Findings on the first build
-----------------------------

The first transistor-level build was read as netlists and waveforms and
re-simulated before its corners were closed. The table below lists each
finding, the fix in this revision, and the run and figure that cover it.
Unless a row says otherwise, figures are from ``signoff run
signoff/glodub.toml`` as CI runs it, on the schematic with stage 2 extracted
(capacitance only), at tt, slow_cold and fast_hot in that order. Where a
status quotes an earlier figure, section 5 gives this revision's.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - Stage 2 plate edges took 41 ns of the 50 ns half period at fast_hot
       and reached 87% of VDD at slow_cold, so wake-up at slow_cold was
       9.82 us.
     - Fatal for margin
     - Switches about twice as wide, final drivers at 1.5 times the switch
       Ron (stage 2 PMOS 12 um and NMOS 4 um, stage 1 30 and 8 um).
     - Own row plate_edge_ns, wake_up at slow_cold
     - Met: plate_edge_ns 12.76, 13.04 and 14.82 ns (1.2% margin at fast_hot); wake_up at slow_cold 8.02 us, within the 8.5 us aimed at on the schematic
   * - B2, B12
     - After a 0 to 4.0 V step the divider tap sat 13.6 mV below its final
       level at 1 us and settled over about 17 us, because the speed-up
       capacitors left out the string's poly capacitance.
     - Serious
     - The upper four segments are drawn over an n-well on VOUT, so their
       poly capacitance cancels most of the string's load on the tap at
       every passive corner, and XCB3 takes up the rest.
     - Own row tap_error_mv (tapstep bench), planted fault
       divider_unit_dropped
     - Met: tap_error_mv 0.163, 0.392 and 0.048 mV; the planted fault gave 306.8, 307.5 and 305.6 mV (signoff sim on a patched copy)
   * - B3
     - load20 took its figures while the mean still fell by 55 mV, so
       ripple counted the drift.
     - Serious
     - glodub.measure takes every figure from the whole cycles after READY
       and fails the run when the two halves of that window differ by more
       than 5 mV (settle_mv), with a test for each case.
     - pytest cases of glodub.measure, load20 settle_mv
     - Met: halves agree within 1.48, 1.33 and 0.37 mV over a window that ends at 30 us; ripple 74.0, 64.1 and 107.0 mV against 124.4, 80.2 and 135.3 mV before
   * - B4
     - eq_saving 14.93% at tt with 0.958 pC of reversion a transition.
     - Serious
     - Cause: the cross-coupled NMOS stayed on through EQ. The NMOS gates
       are boosted from their own capacitors on a clock that turns each one
       off before EQ (reference paper Fig. 4, NMOS side).
     - eq_saving, eqsave reversion_pc
     - Cause mended, row missed after three attempts: reversion fell from 0.958 to 0.133 pC a transition, but eq_saving is 11.2%, because driving EQ and EQB costs 6.9 uA of the 16.6 uA that equalisation saves (design notes 28); listed
   * - B5
     - Stage 2 plates dipped to -67 mV at slow_cold when EQB fell, missing
       device_stress and powerdown_stress. Stress from EN to READY was not
       measured.
     - Serious
     - V1 decoupling, EQ and EQB driven together, driver commands lagged
       so the drivers let go just before EQ. Own row wake_stress.
     - device_stress, powerdown_stress, wake_stress
     - Missed: device_stress 1.0155, 1.0120 and 1.0146, wake_stress 1.0326, 1.0206 and 1.0203 (from 1.051, 1.012 and 1.083, and 1.203, 1.164 and 1.209). The EQB dip is gone, and the boost now rises about 0.82 VDD with bleeders on the gates, so no switch sees VDD after READY; a bottom plate's kick past its rail before EQ sets the figure (design notes 23 to 25). From EN to READY each corner has its own cause: plates kicked while VPUMP is still near 0 V (tt), the equalising PMOS's channel charge (slow_cold), and a boost gate not reset while V1 leads VOUT (fast_hot); holding the pump until arming gave 1.0188 at tt with an unsettled window and was not kept (design notes 31); listed after three attempts
   * - B6, B9
     - In power-down V1 discharged through stage 2's p-well junction
       (1.49 mA at tt, 3.25 mA at fast_hot). A V1 pull-down would put
       2.2 VDD across stage 2.
     - Serious, fatal
     - Discharge from the top: a start-up bypass per stage (low-threshold
       diode from input to output) lets V1 and VPUMP follow VOUT. Power-down
       holds both NMOS switch clocks low so stage 1 cannot tie V1 to VPUMP.
     - Own rows pwell_forward_ua (powerdown), pdhold_stress and
       pdhold_pwell_forward_ua (power-down from the clock-held level at
       fast_hot)
     - Partly met after the stage 2 build (section 5, B13 and B14): pwell_forward_ua 3.58, 0.050 and 78.1 uA and pdhold_pwell_forward_ua 15.8 uA are met; powerdown_stress 1.0386, 1.0313 and 1.0348 and pdhold_stress 1.0206 are missed on bottom plates only; listed
   * - B7, B10
     - From 0 V each p-well junction carried the first charge, and a hard
       header would drive 6.5 to 27 mA through the bypasses.
     - Serious
     - Start-up bypass per stage (stage 2's now 100 um), header gate pulled
       down by a bias-mirror unit against a 1.2 pF Miller capacitor to VPUMP.
     - Own row wake_pwell_forward_ua (load20)
     - Met: wake_pwell_forward_ua 2.88, 0.057 and 78.1 uA, the junctions' conduction alone. The meters had counted each junction's charging current as well (187.4, 113.4 and 191.2 uA, which grew with the drawn p-well's area; design notes 26 and 30). ``make pnp-study`` was rerun on the boosted stages (S1)
   * - B11
     - A PMOS switch with too little gate drive delivers through its p+
       drain junction while an input leads its output.
     - Serious
     - load20 prints the largest drain-junction current of the stage 1
       PMOS switches (drain1_ua, from the MOS model) and the largest forward
       voltage of a stage 2 top plate over VOUT (drain2_forward_mv; the
       extracted devices are renumbered, so their currents cannot be
       probed by name).
     - load20 drain1_ua, drain2_forward_mv from EN to READY
     - Own rows since the stage 2 build (section 5, B15): drain_forward_ua 641, 689 and 639 uA and top_plate_forward_mv 924, 987 and 785 mV, missed; listed
   * - B8
     - The whole sign-off took about 50 minutes.
     - Minor
     - KLU in the long runs, a shorter load20 and powerdown, and load0
       started below its lower threshold and averaged over two cycles
       (design notes 29).
     - CI time
     - .ci/run took 2427 s (40.5 minutes) on 8 cores in a clean clone of 73e7a94, 1539 s for 0e77a97 and 3447 s for 6f846e0 with the same benches, 4697 s for 4a9d201 (61.0 minutes for f00c544 and 66.4 for 77f1776 in earlier sessions); the 30 minutes aimed at are not met, listed as ci_time

4 Findings on the model and the controller
------------------------------------------

The model, its fit and the controller's checks were read against the
transistor runs before they joined the sign-off. The table below lists each
finding, the fix and the run that covers it. Figures are from the model
bench at tt, slow_cold and fast_hot in that order, on the schematic with
stage 2 extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - A linear pump fitted through two held levels between 3 and 4.2 V has
       its open-circuit level at 6.7 to 6.9 V, above 3 VDD, at tt.
     - Fatal
     - V∞ from two levels held just under 3 VDD, Ro from the open-loop step
       response between 3.0 and 3.92 V (design notes 33 and 34).
     - model bench: the fit fails a level outside VDD to 3 VDD and an Ro
       under the slow-switching limit
     - Fitted at every corner: Ro 9.62, 10.85 and 8.29 kohm, V∞ 5.168, 4.619 and 5.703 V
   * - M2
     - The MIM density is 11% off its typical value at the cap corners, so
       a nominal C puts the fitted Ro under the slow-switching limit at
       fast_hot.
     - Serious
     - C and Cres scale with the MIM density that the header bench measures.
     - model bench, header.sp mim_ff_um2
     - 2.006, 1.782 and 2.241 fF/um2
   * - M3
     - The model pumps as soon as VPUMP rises and wakes 9.2% early at tt.
     - Serious
     - No charge moves below V_START, the VPUMP level at which the pump
       bench's output starts (design notes 35).
     - model_wake
     - Met: model wake-up 6.155, 7.955 and 5.255 us against 6.121, 8.021 and 5.121 us, errors 0.56, 0.83 and 2.63%
   * - M4
     - A trip centre outside the output band gave no measure on the trip
       bench, whose ramp ended inside the band.
     - Minor
     - Ramp from 3.7 to 4.3 V (design notes 37). Own row trip_center, and
       the planted fault divider_segment_long, which lengthens one divider
       segment, moves the model's trip levels and is caught.
     - trip_center, fault divider_segment_long
     - Met: trip centre 4.001, 4.001 and 4.002 V; with the planted slip 4.187 V at tt, caught
   * - L1
     - A trip before arming must set READY as soon as it is armed (second
       review, S2), and a GCLK glitch when CLK stops would clock the flops
       twice.
     - Serious
     - The controller's READY logic of the second review. The testbench
       checks READY edge by edge against a reference, and GCLK for whole
       CLK pulses.
     - logic_bench (ctrl_bench), fault ctrl_lfsr_tap
     - 0 of 247 checks failed; the planted wrong LFSR tap arms 7 edges early and fails 11 checks
   * - L2
     - An output unknown after reset on the gate-level netlist would leave
       the pump or READY undefined at power-up.
     - Serious
     - Every flop clears on EN. The reset test runs the RTL and the netlist
       from unknown flops in 24 input cases.
     - logic_reset (ctrl_reset)
     - 0 unknown outputs in 150576 samples, RTL and netlist agree
   * - L3
     - The controller's hold slack at the fast corner is small: a clock tree
       that grows could turn it negative.
     - Minor
     - The flow repairs hold at both corners with 0.1 ns of margin.
     - flow_hold_fast (ctrl_flow)
     - 0.156 ns at ff_n40C_1v95 with the 5% derate; the flow's routed layout was not checked with Magic's full DRC deck in CI (a single run found 14 licon.8a markers, not traced)

5 Findings on the stage 2 build
-------------------------------

The build with stage 2 drawn was re-run in a clean clone and read with the
stage nodes saved, and the plan's revision was then read by hand against the
specification. The table below lists each finding, its fix in this revision
and the run that covers it. Unless a row says otherwise, figures are from
``signoff run signoff/glodub.toml`` in the .ci/run of commit 77f1776 in a
clean clone, on the schematic with stage 2 extracted (capacitance only), at
tt, slow_cold and fast_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B13
     - A boost node keeps its charge while its stage's input moves without
       the clock: 4.50 V across stage 2's XMNA 0.32 us after EN rises from
       a full discharge at fast_hot, 2.84 V through the power-down (design
       notes 39).
     - Fatal
     - Each boost node is reset to its stage's input while STOP is high, by
       XRSA and XRSB on a gate lifted from STOP and clamped to VIN; STOPD
       orders the reset after the boost clocks (design notes 40). A plate
       freed by the reset is lowered by a weak device before the final
       pull-down takes it, the header's kick on VPUMP is cancelled from HGK,
       and the start waits until the header conducts (design notes 50 to
       52).
     - powerdown_stress, pdhold_stress, pdclk_stress, pdshort_stress
     - Switches, boost nodes and resets within VDD in every bench (largest 1.948 V, 0.984 VDD, in powerdown and 1.963 V, 0.991 VDD, in pdhold at fast_hot). Rows missed on bottom plates: powerdown_stress 1.0428, 1.0217 and 1.0161 (from 2.239, 2.161 and 2.274; the discharge alone 1.0049, 1.0055 and 1.0077, and the tt figure from the bench's first wake-up), pdhold_stress 1.0090 (from 1.531), pdclk_stress 1.0048, 1.0036 and 1.0070 (from 1.039, 1.031 and 1.145) and pdshort_stress 1.0176, 1.0192 and 1.0149 (from 1.106, 1.073 and 1.145); pdclk_junction_ua, pdshort_junction_ua and pdshort_ready met; listed
   * - B14
     - Power-down pulled every bottom plate low at once and collapsed V1
       into stage 1's top plates while VOUT was high.
     - Fatal
     - Stage 1 holds its plates until PDL, 1.4 us after PD; stage 2 takes
       its plates low on STOP; the header's soft-start capacitor is
       cancelled at power-down (design notes 41 and 43).
     - pwell_forward_ua, pdhold_pwell_forward_ua, pdclk_junction_ua
     - Met: pwell_forward_ua 4.84, 0.051 and 80.0 uA (from 32.8, 0.40 and 221.2), pdhold_pwell_forward_ua 16.1 uA, pdclk_junction_ua 17.3, 14.6 and 23.1 uA, pdshort_junction_ua under 3 uA
   * - B15
     - The stage 1 PMOS drains carry the wake-up charge (518 to 706 uA).
     - Serious
     - Pumping starts at a latched level from a replica of the switch PMOS.
       It does not cure the drains: a cross-coupled PMOS has VIN on its
       gate (design notes 45). Own rows drain_forward_ua and
       top_plate_forward_mv. Start-up NMOS switches from the boost nodes
       (design notes 53) and a stage 2 PMOS with a gate boosted below VOUT
       until READY (design notes 55) were tried and not kept.
     - drain_forward_ua, top_plate_forward_mv (load20)
     - Missed: drain_forward_ua 641, 689 and 639 uA, top_plate_forward_mv 924, 987 and 785 mV; low-threshold switches (design notes 48), start-up NMOS switches (design notes 53) and a boosted start-up PMOS in stage 2 (design notes 55) were not kept; listed after three attempts each
   * - B16, B20
     - A bottom plate is kicked 13 to 31 mV past VPUMP = VDD as its driver
       lets go before EQ.
     - Serious
     - Out of reach in the lock after the recorded attempts (architecture
       Section 9.3); the redesign must not raise it.
     - device_stress
     - Not raised: 1.0133, 1.0108 and 1.0123 (from 1.0155, 1.0120 and 1.0146); listed as out of reach, where signoff cannot read the lock's records (a 'tool:' pending row)
   * - B17, B21
     - EQ and EQB cost 6.9 uA of the 16.6 uA that equalisation saves.
     - Serious
     - Not in this revision: the EQ drive is the next piece of work.
     - eq_saving
     - Open: eq_saving 11.41%; listed
   * - B18
     - divider_current at fast_hot is simulated without res_xhigh_po's
       temperature coefficient, and the datasheet described a replaced fit.
     - Minor
     - The datasheet gives the current corrected by the kit's tc1 and tc2
       beside the simulated one, and describes the fit in use.
     - Read, no run
     - Done: 0.41 uA corrected at fast_hot, 0.24 uA at slow_cold (datasheet Section 5)
   * - B19
     - A passive boost node leak is five times slower than planned.
     - Fatal
     - No leak: an active reset in STOP only (B13).
     - powerdown_stress, pdshort_stress
     - No leak on a boost node; covered with B13
   * - B22
     - The start-up cures cost slow_cold wake-up margin.
     - Serious
     - The start level is latched from a replica of the switch PMOS.
     - wake_up at slow_cold, at most 9.0 us
     - Met: wake_up at slow_cold 8.22 us (8.02 before), READY at the same times as before at tt and fast_hot; the wait for the header costs none
   * - B23
     - A continuous leak on a boost node breaks the paused mode.
     - Serious
     - No continuous leak; the bleeders keep their role in pauses, and the
       reset acts in STOP only. The reset's gate is held at VIN while the
       stage pumps (XRLA, XRLB).
     - device_stress and wake_stress (load20), load0
     - No boost node leak; device_stress not raised; noload_current 9.85 uA and vout_mean_0u 4.018, 4.012 and 4.026 V (load0)
   * - B24
     - Driver stack middle nodes floated below VSS in power-down: 1.11 VDD.
     - Serious
     - Minimum PMOS hold them at VDD (design notes 61).
     - driver_stress, pdclk_driver_stress
     - Mended; rows open, listed

6 Findings on the power-down block and the comparator
-----------------------------------------------------

The stress rows above meter the stage devices only. P1 came from metering
every 1.8 V device of the two other analog blocks, and P2 from a slow supply
ramp with EN high.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - Five nodes went 9 to 21% past VDD at every mode change.
     - Serious
     - Nodes driven or clamped, comparator clamps held until its bias
       settles (design notes 57 to 59); 1.005 to 1.021 left.
     - Five control_stress rows
     - Open after three attempts, listed
   * - P2
     - EN high through a slow supply ramp: READY rose with VOUT at 0 V.
     - Minor
     - Pins section: EN held low until VDD and IBIAS are up.
     - Datasheet text
     - Closed by the text
