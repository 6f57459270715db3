# GLODUB

GLODUB is a power-down-capable 4.0 V gate-drive rail for 5 V high-side
switches, on SKY130. Two cascaded cross-coupled voltage doublers with charge
reuse lift a 1.62 to 1.98 V supply towards three times VDD, and a hysteretic
comparator stops the 10 MHz clock while the output is above its upper
threshold. It wakes from 0 V to READY within 10 us of EN at 20 uA, so the
chip can duty-cycle it. A NOR-timed pulse shorts the two bottom plates of
each stage before every transition (Hussein, "Design and Simulation of a
High Performance CMOS Voltage Doublers Using Charge Reuse Technique",
Section 2 and Fig. 4). Stage 2 is drawn in Magic from the kit's device
generators, and every bench of the macro simulates its extraction. A
real-number SystemVerilog model, fitted at each corner from block runs,
gives the long records. doc/datasheet.rst is the datasheet.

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

The figures below are from `signoff run signoff/glodub.toml` in the .ci/run
of commit 0e77a97 in a clean clone, whose circuit is that of 77f1776 with
the device meters added (the .ci/run of 77f1776 gave the same figures but
eq_saving 11.41% and powerdown_stress 1.0428 at tt), on the schematic of every block but
stage 2, which is simulated as its drawn layout, extracted with capacitance
only. model_wake compares the
model fitted at each corner with that extracted macro. The controller rows
come from Icarus and from the stock OpenROAD flow. Missed rows are marked
and listed, with their cause and attempts, in signoff/pending. trip_sigma
runs its 30 mismatch samples at tt, and the goal vout_error_with_mismatch_v,
the worst mean error plus 3 sigma, is 0.066 V against 0.12 V. pdclk takes
the worse of CLK stopped low and high. The stress rows cover
the stage switches, boosters, resets, bypasses and bottom plates. The
control_stress rows meter every 1.8 V device of the power-down block and
the comparator (design notes 57).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | regulating = 1 | 1 | 1 | 1 | load20 |
| vout_mean_20u | 3.88 to 4.12 V | 4.011 | 4.004 | 4.023 | load20 |
| vout_mean_0u | 3.88 to 4.12 V | 4.018 | 4.012 | 4.026 | load0 |
| wake_up | at most 10 us | 6.12 | 8.22 | 5.12 | load20 |
| ripple | at most 150 mV | 67.0 | 63.8 | 110.2 | load20 |
| efficiency | at least 50% | 58.82 | 62.04 | 52.98 | load20 |
| efficiency_stretch | at least 60% | 58.82, missed | 62.04 | 52.98, missed | load20 |
| eq_saving | at least 15% | 11.38, missed |  |  | eqsave |
| eq_saving_stretch | at least 25% | 11.38, missed |  |  | eqsave |
| powerdown_current | at most 2 uA |  |  | 0.46 | powerdown |
| powerdown_discharge | at most 10 us | 0.90 | 1.11 | 0.84 | powerdown |
| noload_current | at most 30 uA | 9.85 |  |  | load0 |
| device_stress | at most 1.0 | 1.0133, missed | 1.0108, missed | 1.0123, missed | load20 |
| powerdown_stress | at most 1.0 | 1.0195, missed | 1.0217, missed | 1.0161, missed | powerdown |
| trip_sigma (goal, stretch) | 3 sigma within 0.12 V with the mean error | 13.11 mV, 30 samples |  |  | trip |
| divider_current | at most 0.5 uA | 0.308 | 0.268 | 0.364 | trip |
| model_wake | at most 10% | 0.56 | 2.05 | 2.63 | model |
| ready_reenable (own) | at most 10 us | 1.81 | 3.01 | 1.81 | reenable |
| tap_error_mv (own) | at most 2 mV | 0.163 | 0.392 | 0.048 | tapstep |
| plate_edge_ns (own) | at most 15 ns | 12.79 | 13.23 | 14.86 | load20 |
| wake_stress (own) | at most 1.0 | 1.0177, missed | 1.0199, missed | 1.0229, missed | load20 |
| wake_pwell_forward_ua (own) | at most 100 uA | 14.4 | 0.15 | 80.3 | load20 |
| drain_forward_ua (own) | at most 100 uA | 641, missed | 689, missed | 639, missed | load20 |
| top_plate_forward_mv (own) | at most 400 mV | 924, missed | 987, missed | 785, missed | load20 |
| pwell_forward_ua (own) | at most 100 uA | 4.83 | 0.051 | 79.8 | powerdown |
| pdhold_stress (own) | at most 1.0 |  |  | 1.0090, missed | pdhold |
| pdhold_pwell_forward_ua (own) | at most 100 uA |  |  | 16.1 | pdhold |
| pdclk_stress (own) | at most 1.0 | 1.0048, missed | 1.0036, missed | 1.0070, missed | pdclk |
| pdclk_junction_ua (own) | at most 100 uA | 17.3 | 14.6 | 23.1 | pdclk |
| pdshort_stress (own) | at most 1.0 | 1.0176, missed | 1.0192, missed | 1.0149, missed | pdshort |
| pdshort_junction_ua (own) | at most 100 uA | 0.0001 | 0.0000002 | 2.91 | pdshort |
| pdshort_ready (own) | at most 10 us | 2.52 | 3.32 | 1.92 | pdshort |
| trip_center (own) | 3.88 to 4.12 V | 4.001 | 4.001 | 4.002 | trip |
| control_stress (own) | at most 1.0 | 1.156, missed | 1.214, missed | 1.135, missed | powerdown |
| wake_control_stress (own) | at most 1.0 | 1.156, missed | 1.214, missed | 1.135, missed | load20 |
| pdshort_control_stress (own) | at most 1.0 | 1.247, missed | 1.273, missed | 1.168, missed | pdshort |
| pdclk_control_stress (own) | at most 1.0 | 1.246, missed | 1.198, missed | 1.170, missed | pdclk |
| pdhold_control_stress (own) | at most 1.0 |  |  | 1.134, missed | pdhold |
| logic_bench | 0 failed checks | 0 of 247 |  |  | ctrl_bench |
| logic_reset | 0 unknown outputs | 0 |  |  | ctrl_reset |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 8.925, 0.642 |  |  | ctrl_flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.687, 0.156 |  |  | ctrl_flow |
| flow_routing | 0 violations | 0 |  |  | ctrl_flow |

## Use

Two commands cover the normal work. The first runs the 20 uA wake-up bench
at the typical corner, and the second runs the whole check that CI runs.

```
make load20 CORNER=tt
make test
```

`make test` draws stage 2, runs `signoff run signoff/glodub_stage2.toml`,
then `signoff run signoff/glodub.toml` and the pytest suite. .ci/run as a
whole took 2427 s (40.5 minutes) on 8 cores in a clean clone of 73e7a94,
1539 s (25.7 minutes) for 0e77a97 and 3447 s (57.5 minutes) for 6f846e0,
with the same benches, so the 30 minutes that the specification aims at are
not met reliably; in an earlier session it took 61.0 minutes for f00c544.

Other targets are listed below.

| Target | Action |
|---|---|
| `make sim BENCH=trip CORNER=fast_hot` | Any bench at any corner |
| `make model-records` | Model bench at three corners, then efficiency against load and a duty-cycled record from the fitted model (doc/model_records.rst and the datasheet's curves, needs matplotlib) |
| `make ctrl-flow` | Controller through the stock OpenROAD flow |
| `make ctrl` | Controller netlist from its RTL |
| `make meters` | Device meters of the power-down block and the comparator from their cells (benches/control_stress.spice) |
| `make layout`, `make layout-png` | Stage 2 GDS in build/layout, and its picture |
| `make trip-corners` | The trip bench's 30 mismatch samples at slow_cold and fast_hot |
| `make crossings` | Each block's shortest bench at the six crossing corners (doc/crossings.rst) |
| `make pnp-study` | Start-up junction study with the PMOS drain junctions as vertical PNPs |

## Tools

The project needs `signoff`, the sign-off command installed on the machine.
It judges every row of the locked limits, and only its last line SIGNOFF
PASS is signed off. Today `signoff run signoff/glodub_stage2.toml` ends
SIGNOFF PASS and `signoff run signoff/glodub.toml` ends SIGNOFF OPEN, with
the open items in signoff/pending. The project also needs the SKY130 kit
under `PDK_ROOT`, ngspice, Yosys with read_slang, Magic, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, and Python 3
with pytest, which .ci/run installs. The layout picture needs $PYTHON_EXE
with the klayout module, and the model curves need matplotlib.

## Sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, and the generated controller netlist |
| layout/ | Magic script of the drawn stage 2 |
| rtl/ | Controller SystemVerilog |
| model/ | Real-number model of the rail and its testbench |
| flow/ | Controller setup for the stock OpenROAD flow |
| scripts/ | Controller mapping, flow and logic bench scripts, device meter generator, area estimate, datasheet table, layout picture |
| benches/ | ngspice decks, one per bench, with shared bench sources and stress meters |
| glodub/ | Measurement of bench waveforms, model fit and model records |
| signoff/ | Sign-off configurations, locked limits and open items |
| crossings/ | Configuration of the crossing-corner runs, outside the sign-off |
| doc/ | Datasheet, design review, design notes, records of the attempts on out-of-reach rows, crossing record, model records, pictures |
| tests/ | pytest suite, controller testbenches, cases and the planted faults |
