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
ss_passive_fast,ff_passive_slow --at temp=-40,27,125 --at vdd=1.62,1.98``),
on the revision of the first crossing run, before the lag cells of design
notes 23 to 25. With slow devices, 1.62 V and 125 C gave the narrowest EQ (4.51 ns, against
5.12 ns at -40 C) and the longest lag from DNAE_N to DNA_N (1.67 ns). With
fast devices, 1.98 V and -40 C gave the shortest lag from DNAE_N to DNA_N
(0.59 ns, against 0.69 ns at 27 C and 0.81 ns at 125 C).

2 Figures
---------

Every figure in this section is from ``make crossings``, which runs ``signoff
sim crossings/crossings.toml BENCH --corner
ss_cold_low,ff_hot_low,ff_cold_high,ss_hot_low,ss_passive_fast,ff_passive_slow
-j JOBS`` for each testbench and keeps what signoff prints in
build/crossings.log. The run was made on commit 6461fed, the sources of the
sign-off after design notes 32, with ``make crossings JOBS=5``, and took
2548 s, of which pdhold took 1717 s. Its p-well currents are each junction's
conduction alone (design notes 30). The figures are from the schematic, with
stage 2 simulated as its extracted layout (capacitance only). The Limit
column gives the row that holds the figure in the sign-off, and
crossings/crossings.toml restates those rows so that signoff judges each
crossing.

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
     - 4.6657
     - 4.6548
     - 5.7299
     - 4.6556
     - 4.6711
     - 5.71
   * - vin_mean (V)
     -
     - 3.1985
     - 3.1987
     - 3.9183
     - 3.1985
     - 3.1984
     - 3.9185
   * - vout_drift (mV)
     -
     - -0.061
     - -0.355
     - 0.098
     - -0.172
     - -0.03
     - -0.081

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
     - 3.3961
     - 3.362
     - 3.7458
     - 2.7971
     - 2.7083
     - 3.7064
   * - early_to_eq_ns
     - none
     - 3.6805
     - 2.6739
     - 1.3447
     - 3.8125
     - 3.8125
     - 1.3448
   * - early_to_driver_ns
     - none
     - 1.5447
     - 1.1405
     - 0.5636
     - 1.6207
     - 1.6207
     - 0.5637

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
     - 0.166
     - 0.1325
     - 0.1664
     - 0.1401
     - 0.0436
     - 0.392
   * - tap_1us_mv
     -
     - 0.1281
     - 0.0933
     - 0.1284
     - 0.1012
     - -0.0437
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
     - 0.30924
     - 0.30771
     - 0.30924
     - 0.36353
     - 0.26758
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
     - 22.024
     - 43.677
     - 32.607
     - 32.906
     - 32.929
     - 32.574
   * - delay_ns
     -
     - 34.389
     - 24.63
     - 28.491
     - 30.804
     - 31.064
     - 28.212

With typical resistors the divider current moves by 0.5% between -40 and
125 C (0.30771 and 0.30924 uA); the passive crossings move it by 18% and
-13%.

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
     - 1.2651, missed
     - 1.4804, missed
     - 1.3787, missed
     - 1.4665, missed
     - 1.4636, missed
     - 1.3802, missed
   * - pwell_forward_ua
     - at most 100 (pdhold_pwell_forward_ua)
     - 0.00089655
     - 10.991
     - 0.00021419
     - 23.858
     - 24.895
     - 0.0002003
   * - switch_max (V)
     -
     - 2.0495
     - 2.3982
     - 2.7298
     - 2.3758
     - 2.3711
     - 2.7327
   * - highest (V)
     -
     - 1.6313
     - 1.631
     - 1.9922
     - 1.6328
     - 1.6325
     - 1.9926
   * - lowest (V)
     -
     - -0.020725
     - -0.026044
     - -0.024615
     - -0.023964
     - -0.023741
     - -0.024926
   * - vout_off (V)
     -
     - 4.7787
     - 4.7733
     - 5.8367
     - 4.7782
     - 4.7854
     - 5.8267
   * - discharge_us
     -
     - 1.6835
     - 1.6208
     - 1.1324
     - 2.0815
     - 2.2104
     - 1.0652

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
     - 2.9124
     - 1.7118
     - 1.8115
     - 1.8121
     - 1.8121
     - 1.8115
   * - trip_us
     -
     - 2.7089
     - 1.2596
     - 1.5123
     - 1.4755
     - 1.5326
     - 1.4447
   * - vout_ready (V)
     -
     - 4.0311
     - 4.0228
     - 4.0737
     - 4.0395
     - 4.0393
     - 4.0484

READY rises when it is armed, 1.71 to 1.81 us after EN, wherever CMP has
tripped before then. At ss_cold_low the first trip comes at 2.71 us, and
READY follows it at 2.91 us.

3 Misses
--------

Stage 2, the phase generator, the comparator and the re-enable meet every
row at all six crossings, and so does pdhold_pwell_forward_ua, at most
24.9 uA (ss_passive_fast). The power-down testbench misses one row:

- pdhold_stress is missed at all six crossings, with 1.2651 to 1.4804 times
  VDD. The bottom plates stay within -26 mV and VDD plus 13 mV, so the miss
  is in switch_max, which reaches 2.05 to 2.73 V.

The sign-off judges both rows at fast_hot only, where pdhold_stress is
missed as well (1.531, signoff/pending) and the p-well current is 21.5 uA.
