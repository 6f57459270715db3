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
of commit 4a9d201 in a clean clone, before the stack keepers of design
notes 61, on the schematic of every block but
stage 2, which is simulated as its drawn layout, extracted with capacitance
only. model_wake compares the model fitted at each corner with that
extracted macro. The controller rows come from Icarus and from the stock
OpenROAD flow. Missed rows are marked and listed, with their cause and
attempts, in signoff/pending. trip_sigma runs its 30 mismatch samples at
tt, and the goal vout_error_with_mismatch_v, the worst mean error plus
3 sigma, is 0.067 V against 0.12 V. pdclk takes the worse of CLK stopped
low and high. The stress rows cover the stage switches, boosters, resets,
bypasses and bottom plates. The control_stress rows meter every 1.8 V
device of the power-down block and the comparator (design notes 57 to 59).
driver_stress (powerdown bench) and pdclk_driver_stress meter every 1.8 V
device of both stages' plate drivers, each terminal pair held for 1 ns, and
came with the stack keepers of design notes 61, after that run: their
figures, from scratch runs of the benches, are in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | regulating = 1 | 1 | 1 | 1 | load20 |
| vout_mean_20u | 3.88 to 4.12 V | 4.008 | 4.004 | 4.022 | load20 |
| vout_mean_0u | 3.88 to 4.12 V | 4.018 | 4.012 | 4.033 | load0 |
| wake_up | at most 10 us | 6.22 | 8.32 | 5.12 | load20 |
| ripple | at most 150 mV | 64.5 | 65.3 | 109.7 | load20 |
| efficiency | at least 50% | 58.22 | 61.69 | 52.62 | load20 |
| efficiency_stretch | at least 60% | 58.22, missed | 61.69 | 52.62, missed | load20 |
| eq_saving | at least 15% | 11.18, missed |  |  | eqsave |
| eq_saving_stretch | at least 25% | 11.18, missed |  |  | eqsave |
| powerdown_current | at most 2 uA |  |  | 0.46 | powerdown |
| powerdown_discharge | at most 10 us | 0.90 | 1.12 | 0.84 | powerdown |
| noload_current | at most 30 uA | 10.79 |  |  | load0 |
| device_stress | at most 1.0 | 1.0137, missed | 1.0108, missed | 1.0122, missed | load20 |
| powerdown_stress | at most 1.0 | 1.0190, missed | 1.0282, missed | 1.0179, missed | powerdown |
| trip_sigma (goal, stretch) | 3 sigma within 0.12 V with the mean error | 11.20 mV, 30 samples |  |  | trip |
| divider_current | at most 0.5 uA | 0.308 | 0.268 | 0.364 | trip |
| model_wake | at most 10% | 1.06 | 0.82 | 0.66 | model |
| ready_reenable (own) | at most 10 us | 1.81 | 3.01 | 1.81 | reenable |
| tap_error_mv (own) | at most 2 mV | 0.162 | 0.391 | 0.048 | tapstep |
| plate_edge_ns (own) | at most 15 ns | 12.90 | 13.31 | 14.91 | load20 |
| wake_stress (own) | at most 1.0 | 1.0210, missed | 1.0264, missed | 1.0159, missed | load20 |
| wake_pwell_forward_ua (own) | at most 100 uA | 4.66 | 0.0496 | 79.0 | load20 |
| drain_forward_ua (own) | at most 100 uA | 541, missed | 689, missed | 631, missed | load20 |
| top_plate_forward_mv (own) | at most 400 mV | 924, missed | 987, missed | 785, missed | load20 |
| pwell_forward_ua (own) | at most 100 uA | 4.52 | 0.0489 | 78.3 | powerdown |
| pdhold_stress (own) | at most 1.0 |  |  | 1.0092, missed | pdhold |
| pdhold_pwell_forward_ua (own) | at most 100 uA |  |  | 16.1 | pdhold |
| pdclk_stress (own) | at most 1.0 | 1.0045, missed | 1.0034, missed | 1.0073, missed | pdclk |
| pdclk_junction_ua (own) | at most 100 uA | 16.7 | 14.5 | 23.1 | pdclk |
| pdshort_stress (own) | at most 1.0 | 1.0177, missed | 1.0224, missed | 1.0164, missed | pdshort |
| pdshort_junction_ua (own) | at most 100 uA | 0.00011 | 2.4e-07 | 2.64 | pdshort |
| pdshort_ready (own) | at most 10 us | 2.52 | 3.42 | 2.02 | pdshort |
| trip_center (own) | 3.88 to 4.12 V | 4.001 | 4.001 | 4.002 | trip |
| control_stress (own) | at most 1.0 | 1.0060, missed | 1.0087, missed | 1.0129, missed | powerdown |
| wake_control_stress (own) | at most 1.0 | 1.0051, missed | 1.0087, missed | 1.0053, missed | load20 |
| pdshort_control_stress (own) | at most 1.0 | 1.0057, missed | 1.0210, missed | 1.0119, missed | pdshort |
| pdclk_control_stress (own) | at most 1.0 | 1.0057, missed | 1.0079, missed | 1.0121, missed | pdclk |
| pdhold_control_stress (own) | at most 1.0 |  |  | 1.0095, missed | pdhold |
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
with the same benches, and 4697 s (78.3 minutes) for 4a9d201, with the
circuit of design notes 59, where eqsave took about 58 minutes and load0
45 to 51 minutes (the run folders' file times); so
the 30 minutes that the specification aims at are not met; in an earlier
session it took 61.0 minutes for f00c544.

Other targets are listed below.

| Target | Action |
|---|---|
| `make sim BENCH=trip CORNER=fast_hot` | Any bench at any corner |
| `make model-records` | Model bench at three corners, then efficiency against load and a duty-cycled record from the fitted model (doc/model_records.rst and the datasheet's curves, needs matplotlib) |
| `make ctrl-flow` | Controller through the stock OpenROAD flow |
| `make ctrl` | Controller netlist from its RTL |
| `make meters` | Device meters of the power-down block, the comparator and the stages' plate drivers from their cells (benches/control_stress.spice, benches/driver_stress.spice) |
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
