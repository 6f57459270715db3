# GLODUB

GLODUB is a power-down-capable 4.0 V gate-drive rail for 5 V high-side switches,
on SKY130. Two cascaded cross-coupled voltage doublers with charge reuse lift a
1.62 to 1.98 V supply towards three times VDD. A hysteretic comparator senses a
divider of the output against a 1.0 V reference and stops the 10 MHz clock
while the output is above its upper threshold. A NOR-timed equalisation pulse
shorts the two bottom plates of each stage before every transition, so half of
the charge that swings the plates' parasitic capacitance is reused (Hussein,
"Design and Simulation of a High Performance CMOS Voltage Doublers Using
Charge Reuse Technique", Section 2 and Fig. 4). Power-down stops pumping,
disconnects the pump from VDD, cuts the bias and discharges the output through
a 5 V NMOS.

```
            HOLD_CLK    EQ_OFF                VPUMP            V1
 CLK ──►┌──────────┐RUN┌─────────────┐ plates,EQ ┌──────────────┐  ┌──────────────┐  VOUT
 EN  ──►│ glodub_  ├──►│ glodub_phase├──────────►│ glodub_stage1├─►│ glodub_stage2├──┬──► load
        │ ctrl     │   └─────────────┘           └──────▲───────┘  └──────────────┘  │
READY ◄─┤          │◄─────CMP───────┌──────────────────┴───┐                         ├── Cres
        │          ├──PD───────────►│ glodub_powerdown     ├──── pull-down ──────────┤
        └──────────┘                └─────────┬────────────┘                         │
   IBIAS ────────────────────────────────────►│                                      │
   VREF ──────────────────────────► glodub_comparator ◄──── divider ─────────────────┘
```

## Results

Every figure below is from the schematic (the stage 2 layout does not exist
yet), from `signoff sim signoff/glodub.toml BENCH --corner CORNER`, one bench
at one corner, on the sources of this revision, except the load0 figures,
which are from `signoff run signoff/glodub.toml` as CI runs it; CI reruns all
of them, and gave the same figures for every bench that was run both ways.
Missed rows are marked and listed, with their cause, in signoff/pending.
trip_sigma is a stretch row that CI runs at tt only; the other two corners
come from `signoff sim` with all three corners named.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | regulating = 1 | 1 | 1 | 0, missed | load20 |
| vout_mean_20u | 3.88 to 4.12 V | 4.035 | 4.021 | 4.036 | load20 |
| vout_mean_0u | 3.88 to 4.12 V | 4.016 | 4.012 | 4.024 | load0 (CI run) |
| wake_up | at most 10 us | 4.92 | 9.82 | 3.12 | load20 |
| ripple | at most 150 mV | 124.4 | 80.2 | 135.3 | load20 |
| efficiency | at least 50% | 58.9 | 59.3 | 53.7 | load20 |
| efficiency_stretch | at least 60% | 58.9, missed | 59.3, missed | 53.7, missed | load20 |
| eq_saving | at least 15% | 14.93, missed | | | eqsave |
| eq_saving_stretch | at least 25% | 14.93, missed | | | eqsave |
| powerdown_current | at most 2 uA | 0.09 | 0.06 | 0.40 | powerdown |
| powerdown_discharge | at most 10 us | 0.89 | 1.11 | 0.84 | powerdown |
| noload_current | at most 30 uA | 9.79 | | | load0 (CI run) |
| device_stress | at most 1.0 | 1.0011, missed | 1.0425, missed | 1.0009, missed | load20 |
| powerdown_stress | at most 1.0 | 1.0109, missed | 1.0436, missed | 1.0127, missed | powerdown |
| divider_current | at most 0.5 uA | 0.308 | 0.268 | 0.362 | trip |
| trip_sigma | (goal: 3 sigma in 0.12 V) | 10.96 mV | 10.89 mV | 11.15 mV | trip, 30 samples |
| ready_reenable (own row) | at most 10 us | 1.81 | 2.21 | 1.81 | reenable |

Extra figures of the same runs: READY error 1.38% (tt), 0.62% (slow_cold) and
2.04% (fast_hot) of the final mean; at most one pump transition after the
crossing (one at slow_cold, none at tt and fast_hot); trip centre 3.9974 V at
tt with 32.8 mV of hysteresis and 29.4 ns of delay; reversion 0.96 pC a
transition at tt; lowest plate in power-down -20 mV (tt) and -71 mV
(slow_cold); largest p-well junction current in power-down 1.49 mA (tt) and
3.25 mA (fast_hot).

## Use

Two commands cover the normal work. The first runs the 20 uA wake-up bench at
the typical corner, and the second runs the whole check that CI runs.

```
make load20 CORNER=tt
make test
```

`make test` runs `signoff run signoff/glodub.toml` and then the pytest suite of
the measurement code. The sign-off run takes about 50 minutes on 8 cores,
over the 30 minutes that the specification aims at: load0 must hold three
whole no-load regulation cycles after a settling one, about 330 us of
simulated time at fast_hot, and that run alone is the last to finish.
`make sim BENCH=trip CORNER=fast_hot` runs any bench at any corner, and
`make ctrl` regenerates the controller netlist from its RTL.
`make pnp-study` runs load20 on a patched copy of the sources in which the
start-up well junctions pass part of their current to substrate, as vertical
PNPs do (benches/pnp_junctions.patch, design review S1); it is a model study
outside the sign-off.

## Tools

The project needs `signoff`, the sign-off command installed on the machine.
It judges every row of the locked limits, and only its verdict SIGNOFF PASS
is signed off. Today it ends SIGNOFF OPEN, with the open items in
signoff/pending. The project also needs the SKY130 kit under `PDK_ROOT`,
ngspice, Yosys with read_slang, and Python 3 with pytest, which .ci/run
installs.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, and the generated controller netlist |
| rtl/ | Controller SystemVerilog |
| scripts/ | Controller mapping to kit cells (generates cells/glodub_ctrl.spice) |
| benches/ | ngspice decks, one per bench, with shared bench sources |
| glodub/ | Whole-cycle measurement of bench waveforms |
| signoff/ | Sign-off configuration, locked limits and open items |
| doc/ | Design review and design notes |
| tests/ | pytest suite and its cases |
