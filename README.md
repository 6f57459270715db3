# GLODUB

GLODUB is a power-down-capable 4.0 V gate-drive rail for 5 V high-side switches,
on SKY130. Two cascaded cross-coupled voltage doublers with charge reuse lift a
1.62 to 1.98 V supply towards three times VDD. A hysteretic comparator senses a
divider of the output against a 1.0 V reference and stops the 10 MHz clock
while the output is above its upper threshold. A NOR-timed equalisation pulse
shorts the two bottom plates of each stage before every transition, so half of
the charge that swings the plates' parasitic capacitance is reused (Hussein,
"Design and Simulation of a High Performance CMOS Voltage Doublers Using
Charge Reuse Technique", Section 2 and Fig. 4). The PMOS switches of each
stage are cross-coupled to the opposite top plate. The NMOS switches are
boosted from their own capacitors on a clock that turns them off before the
equalisation pulse, as the switch-gate control of that paper's Fig. 4 does,
so that equalisation does not run charge back through the pump capacitors.

A low-threshold bypass diode around each stage carries the start-up charge
and lets V1 and VPUMP follow VOUT down in power-down, so the stage p-well
junctions stay out of forward bias. The pump header turns on slowly, under a
bias-mirror pull-down against a Miller capacitor, to limit the inrush. Power-down stops
pumping, opens the header, cuts the bias and discharges the output through a
5 V NMOS. Stage 2 is drawn in Magic from the kit's device generators, and
every bench of the macro simulates its extraction.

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

The figures below are from `signoff run signoff/glodub.toml` as .ci/run
runs it, on the schematic of every block but stage 2, which is simulated as
its drawn layout, extracted with capacitance only. plate_edge_ns at tt and
slow_cold comes from rerunning glodub.measure, with its present edge rule,
on the load20 waveforms of that run (the run itself read 70.9 and 547.8 ns there, on a dip that the rule now takes as a glitch, design notes 21). Missed rows are marked
and listed, with their cause, in signoff/pending. trip_sigma runs its 30
mismatch samples at tt in the sign-off; the other two corners come from
`make trip-corners`, run on the sources before the junction of the divider's
VOUT well was modelled (10.81 mV at tt on those sources).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | regulating = 1 | 1 | 1 | 1 | load20 |
| vout_mean_20u | 3.88 to 4.12 V | 4.013 | 4.004 | 4.024 | load20 |
| vout_mean_0u | 3.88 to 4.12 V | 4.026 | 4.014 | 4.032 | load0 |
| wake_up | at most 10 us | 5.72 | 7.62 | 4.72 | load20 |
| ripple | at most 150 mV | 67.6 | 65.5 | 111.4 | load20 |
| efficiency | at least 50% | 58.8 | 62.3 | 52.8 | load20 |
| efficiency_stretch | at least 60% | 58.8, missed | 62.3 | 52.8, missed | load20 |
| eq_saving | at least 15% | 10.4, missed | | | eqsave |
| eq_saving_stretch | at least 25% | 10.4, missed | | | eqsave |
| powerdown_current | at most 2 uA | | | 0.43 | powerdown |
| powerdown_discharge | at most 10 us | 0.87 | 1.09 | 0.81 | powerdown |
| noload_current | at most 30 uA | 9.79 | | | load0 |
| device_stress | at most 1.0 | 1.051, missed | 1.012, missed | 1.083, missed | load20 |
| powerdown_stress | at most 1.0 | 2.33, missed | 2.32, missed | 2.24, missed | powerdown |
| divider_current | at most 0.5 uA | 0.308 | 0.268 | 0.364 | trip |
| trip_sigma (stretch) | goal: 3 sigma within 0.12 V with the mean error | 13.1 mV | 10.76 mV | 11.00 mV | trip, 30 samples |
| ready_reenable (own) | at most 10 us | 1.81 | 2.61 | 1.81 | reenable |
| tap_error_mv (own) | at most 2 mV | 0.163 | 0.392 | 0.048 | tapstep |
| plate_edge_ns (own) | at most 15 ns | 13.36 | 13.03 | 14.81 | load20 |
| wake_stress (own) | at most 1.0 | 1.203, missed | 1.164, missed | 1.209, missed | load20 |
| wake_pwell_forward_ua (own) | at most 100 uA | 93.0 | 50.4 | 186.7, missed | load20 |
| pwell_forward_ua (own) | at most 100 uA | 93.2 | 55.3 | 186.5, missed | powerdown |
| pdhold_stress (own) | at most 1.0 | | | 1.468, missed | pdhold |
| pdhold_pwell_forward_ua (own) | at most 100 uA | | | 52.7 | pdhold |

The eqsave figures come from `signoff sim signoff/glodub.toml eqsave --corner
tt` on the same sources, because the sign-off run stopped eqsave at its
former 40 minute limit: 64.9 uA with equalisation and 72.4 uA without it,
and 0.098 pC of reversion a transition.

Extra figures of the same runs: READY error 0.16% (tt), 0.16% (slow_cold)
and 0.66% (fast_hot) of the window's mean; the two halves of each load20
window agree within 1.4 mV (settle_mv); one pump transition after the
crossing at every corner; trip delay 30.3, 34.1 and 25.0 ns; largest drain
junction current of the stage 1 PMOS switches from EN to READY 697, 706 and
647 uA, and largest forward voltage of a stage 2 top plate over VOUT 930,
996 and 788 mV. The no-load current is 9.2 uA at slow_cold and 11.5 uA at fast_hot. The smallest
margins among the met rows are plate_edge_ns at fast_hot (1.3%), efficiency
at fast_hot (5.6%) and the p-well currents at tt (7%).

## Drawn second stage

Stage 2 is drawn by a Magic script from the kit's device generators
(layout/glodub_stage2.tcl), and signoff/glodub_stage2.toml checks it alone.
The eight 2 pF pump units stand in two rows, A B B A over B A A B, above one
row of transistors: the switch island in its deep n-well (NMOS pair, start-up
bypass, NMOS gate booster pair and gate bleeders in a p-well on V1, PMOS pair
on VOUT), then the boost clock gates on VSS and VDD and the drivers on VSS,
VDD and VPUMP, inside a substrate ring on VSS. The two 0.17 pF boost
capacitors are placed below the ring. Each matched pair is drawn as four
units, A B B A, and the booster devices are placed outside those units. The
stage's well junctions stand at its ports in cells/glodub.spice, with areas
from the drawing: 930 um2 of deep n-well (153.1 um of perimeter) and 646 um2
of p-well, read from the GDS as the deep n-well less its n-well.

The stage2 bench feeds the extracted stage from 2 VDD through 2.08 kohm and
clocks it open loop into 200 pF and 20 uA. The figures below are from
`signoff run signoff/glodub_stage2.toml`, which ends SIGNOFF PASS with zero
DRC errors in Magic and the kit's KLayout deck, an LVS match (41 devices and
13 ports) and the planted layout fault caught by LVS.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stage2_output (extracted) | at least 4.12 V | 5.195 | 4.649 | 5.735 |
| glodub_stage2.area_um2 | | 21740 | | |
| glodub_stage2.wiring_fF | | 1685 | | |

![Stage 2 layout](doc/glodub_stage2_layout.png)

The rest of the macro is not drawn. Its area is not estimated in this
revision.

## Use

Two commands cover the normal work. The first runs the 20 uA wake-up bench at
the typical corner, and the second runs the whole check that CI runs.

```
make load20 CORNER=tt
make test
```

`make test` draws stage 2, runs `signoff run signoff/glodub_stage2.toml`,
then `signoff run signoff/glodub.toml` and the pytest suite of the measurement
code. .ci/run as a whole took 84 minutes on 8 cores in a clean
clone, over the 60 minutes aimed at. load20 takes about 30 minutes a corner,
eqsave about 45, and load0 at fast_hot, which must hold three whole no-load
regulation cycles after a settling one, is the last to finish, about 80
minutes after the sign-off of the macro starts.
`make sim BENCH=trip CORNER=fast_hot` runs any bench at any corner, and
`make ctrl` regenerates the controller netlist from its RTL.
`make layout` draws stage 2 into build/layout/glodub_stage2.gds, and
`make layout-png` also renews doc/glodub_stage2_layout.png.
`make trip-corners` runs the 30 mismatch samples of the trip bench at
slow_cold and fast_hot, outside the sign-off.
`make crossings` runs each block's shortest bench at the six crossing corners
of crossings/crossings.toml, outside the sign-off, and writes what signoff
prints to build/crossings.log. doc/crossings.rst holds its figures.

## Tools

The project needs `signoff`, the sign-off command installed on the machine.
It judges every row of the locked limits, and only its verdict SIGNOFF PASS
is signed off. Today `signoff run signoff/glodub_stage2.toml` ends SIGNOFF
PASS and `signoff run signoff/glodub.toml` ends SIGNOFF OPEN, with the open
items in signoff/pending. The project also needs the SKY130 kit under
`PDK_ROOT`, ngspice, Yosys with read_slang, Magic, and Python 3 with pytest,
which .ci/run installs. The layout picture needs $PYTHON_EXE with the klayout
module.

## Layout of the sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, and the generated controller netlist |
| layout/ | Magic script of the drawn stage 2 |
| rtl/ | Controller SystemVerilog |
| scripts/ | Controller mapping to kit cells (generates cells/glodub_ctrl.spice), layout picture |
| benches/ | ngspice decks, one per bench, with shared bench sources and stress meters |
| glodub/ | Whole-cycle measurement of bench waveforms |
| signoff/ | Sign-off configurations, locked limits and open items |
| crossings/ | Configuration of the crossing-corner runs, outside the sign-off |
| doc/ | Design review, design notes, crossing record, layout picture |
| tests/ | pytest suite, its cases and the planted faults |
