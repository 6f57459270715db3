.. ============================================================================
.. crossings.rst  Block figures at the crossing corners
.. ============================================================================

GLODUB crossing corners
=======================

1 Crossing corners
------------------

The sign-off corners pair slow devices with cold, a low supply and slow
passives, and fast devices with heat, a high supply and fast passives. The
specification's ranges allow other pairings, and each block's shortest
testbench was run once at each of the six below, outside CI. The crossings
are listed in the table below. Passives not named are typical.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors
     - Capacitors
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - typical
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - typical
     - typical
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - typical
     - typical
   * - ss_hot_low
     - ss
     - 1.62
     - 125
     - typical
     - typical
   * - ss_passive_fast
     - ss
     - 1.62
     - 125
     - low
     - high
   * - ff_passive_slow
     - ff
     - 1.98
     - -40
     - high
     - low

The passive crossings set the lag cells of the phase generator against the
poly and MIM of its non-overlap delay. Their supply and temperature were
taken from the phase testbench swept over -40, 27 and 125 C at both supplies
(``signoff sim crossings/crossings.toml phase --corner
ss_passive_fast,ff_passive_slow --at temp=-40,27,125 --at vdd=1.62,1.98``).
With slow devices, 1.62 V and 125 C gave the narrowest EQ (4.51 ns, against
5.12 ns at -40 C) and the longest lag from DNAE_N to DNA_N (1.67 ns). With
fast devices, 1.98 V and -40 C gave the shortest lag from DNAE_N to DNA_N
(0.59 ns, against 0.69 ns at 27 C and 0.81 ns at 125 C).

2 Figures
---------

Every figure in this section is from ``make crossings``, which runs ``signoff
sim crossings/crossings.toml BENCH --corner
ss_cold_low,ff_hot_low,ff_cold_high,ss_hot_low,ss_passive_fast,ff_passive_slow
-j 2`` for each testbench and keeps what signoff prints in
build/crossings.log. The run was made on an earlier revision of the
sources: before power-down held the NMOS switch clocks low, before the
header's Miller capacitor, and before the boost capacitors, switches, start-up
bypass and gate bleeders of design notes 23, 24 and 26. It has not been
rerun on the present sources, and its p-well currents are each junction's
whole current, its charging current included, which the benches no longer
count (design notes 30). It took 2438 s, of which pdhold took 1737 s. The
figures are from the schematic, with stage 2 simulated as its extracted
layout (capacitance only). The Limit column gives the row that holds the
figure in the sign-off, and crossings/crossings.toml restates those rows so
that signoff judges each crossing.

2.1 Stage 2 alone
~~~~~~~~~~~~~~~~~

The stage2 testbench clocks the extracted stage open loop from 2 VDD into
200 pF and 20 uA. Its figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - vout_mean (V)
     - at least 4.12 (stage2_output)
     - 4.6687
     - 4.6594
     - 5.7334
     - 4.6581
     - 4.6733
     - 5.714
   * - vin_mean (V)
     -
     - 3.1985
     - 3.1987
     - 3.9183
     - 3.1985
     - 3.1984
     - 3.9184
   * - vout_drift (mV)
     -
     - -0.152
     - -0.296
     - 0.126
     - -0.165
     - -0.028
     - -0.039

2.2 Phase generator
~~~~~~~~~~~~~~~~~~~

The phase testbench drives the phase generator alone from a 10 MHz bench
clock, with its outputs loaded as the two stages load them. It gives the EQ
width and the delays from DNAE_N rising to EQB falling and to DNA_N rising,
all in the same gap and at half swing, in the table below. No row holds
these figures.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - eq_width_ns
     - none
     - 5.2044
     - 4.6683
     - 4.3964
     - 4.5972
     - 4.5085
     - 4.3569
   * - early_to_eq_ns
     - none
     - 1.9231
     - 1.4142
     - 0.7249
     - 2.0663
     - 2.0664
     - 0.7249
   * - early_to_driver_ns
     - none
     - 1.5945
     - 1.1802
     - 0.5919
     - 1.6715
     - 1.6715
     - 0.5919

At every crossing the NMOS switch command DNAE_N rises first, DNA_N follows
and EQB falls last. The passive corners move these delays by under 0.1 ns,
because each passive crossing moves the resistor and the capacitor of the
non-overlap RC in opposite directions.

2.3 Comparator
~~~~~~~~~~~~~~

The tapstep testbench steps VOUT from 0 to 4.0 V and gives the divider tap's
error from 1 us after the step. Its figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - tap_error_mv
     - at most 2 (tap_error_mv)
     - 0.1658
     - 0.1326
     - 0.1666
     - 0.1392
     - 0.0423
     - 0.392
   * - tap_1us_mv
     -
     - 0.1279
     - 0.0935
     - 0.1287
     - 0.1003
     - -0.0427
     - 0.375
   * - tap_final_v (V)
     -
     - 0.99972
     - 0.99972
     - 0.99972
     - 0.99972
     - 0.99971
     - 0.99972

The trip testbench ramps VOUT through both thresholds without mismatch, then
steps it across the upper one. The trip centre, hysteresis, delay and the
divider current at 4.0 V are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - divider_ua
     - at most 0.5 (divider_current)
     - 0.30771
     - 0.30771
     - 0.30771
     - 0.30771
     - 0.36201
     - 0.26757
   * - center_v (V)
     -
     - 4.0015
     - 4.0022
     - 4.0016
     - 4.0018
     - 4.0018
     - 4.0016
   * - hysteresis_mv
     -
     - 22.018
     - 43.677
     - 32.654
     - 32.904
     - 32.929
     - 32.574
   * - delay_ns
     -
     - 34.033
     - 24.392
     - 28.191
     - 30.481
     - 30.735
     - 27.941

Note that the divider current is the same at every crossing with typical
resistors. res_xhigh_po loses its temperature coefficient in ngspice, so the
figures at -40 and 125 C carry no temperature drift of the divider.

2.4 Power-down from the clock-held level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pdhold testbench pumps open loop with HOLD_CLK high and no load, then
takes EN low at 4 us and runs to 14 us. Its figures from EN falling are given
in the table below. switch_max is the largest voltage across a stage switch,
gate booster or start-up bypass, and highest and lowest are the extremes of
the four bottom plates.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - stress_ratio
     - at most 1.0 (pdhold_stress)
     - 2.3742, missed
     - 2.2653, missed
     - 2.2526, missed
     - 2.2988, missed
     - 2.3104, missed
     - 2.2364, missed
   * - pwell_forward_ua
     - at most 100 (pdhold_pwell_forward_ua)
     - 56.511
     - 72.916
     - 123.7, missed
     - 63.415
     - 58.506
     - 134.83, missed
   * - switch_max (V)
     -
     - 3.8462
     - 3.6698
     - 4.4602
     - 3.7241
     - 3.7428
     - 4.428
   * - highest (V)
     -
     - 1.6306
     - 1.6304
     - 1.9933
     - 1.6309
     - 1.631
     - 1.9945
   * - lowest (V)
     -
     - -0.10292
     - -0.17262
     - -0.17843
     - -0.15754
     - -0.15825
     - -0.17756
   * - vout_off (V)
     -
     - 4.7935
     - 4.7849
     - 5.8511
     - 4.79
     - 4.7967
     - 5.8408
   * - discharge_us
     -
     - 1.6769
     - 1.6099
     - 1.1267
     - 2.059
     - 2.1851
     - 1.06

2.5 Re-enable with the whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reenable testbench raises EN with VOUT at 3.5 V and no load, and gives
the time to the first trip and to READY in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - ready_us
     - at most 10 (ready_reenable)
     - 1.8124
     - 1.8118
     - 1.8115
     - 1.8121
     - 1.8122
     - 1.8115
   * - trip_us
     -
     - 1.3023
     - 0.98294
     - 0.8113
     - 1.0842
     - 1.0479
     - 0.84635
   * - vout_ready (V)
     -
     - 4.0335
     - 4.0358
     - 4.0774
     - 4.0356
     - 4.0318
     - 4.0458

READY rises 1.81 us after EN at every crossing, when it is armed, because
CMP has tripped before then.

3 Misses
--------

Stage 2, the phase generator, the comparator and the re-enable meet every
row at all six crossings. The power-down testbench misses two rows:

- pdhold_stress is missed at all six crossings, with 2.2364 to 2.3742 times
  VDD. The bottom plates stay within -0.18 V and VDD plus 15 mV, so the miss
  is in switch_max, which reaches 3.67 to 4.46 V.
- pdhold_pwell_forward_ua is missed at ff_cold_high (123.7 uA) and
  ff_passive_slow (134.83 uA), against 100 uA. The stage 1 p-well carries
  the largest current at both.

The sign-off judges both rows at fast_hot only. On the same sources, ``signoff
sim signoff/glodub.toml pdhold --corner fast_hot`` gives a stress_ratio of
2.1712 (switch_max 4.299 V) and 95.245 uA, so pdhold_stress is missed at the
sign-off corner as well, while the p-well current meets its row there. The
figures of this section predate the later changes to the power-down commands
in the phase generator, which hold the early pull-down commands high in
power-down (design notes 17).
