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
Each boosted gate rises about 0.82 VDD, and a bleeder switched by its own top
plate returns it to its input while that plate is high.

A low-threshold bypass diode around each stage carries most of the start-up
charge and lets V1 and VPUMP follow VOUT down in power-down. The stage p-well
junctions conduct at most 78 uA from EN to READY, within the project's 100 uA,
but 221 uA at power-down entry at fast_hot (signoff/pending). The pump header turns on slowly, under a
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

The figures below are from the .ci/run of this revision in a clean clone,
`signoff run signoff/glodub.toml`, on the schematic of every block but stage
2, which is simulated as its drawn layout, extracted with capacitance only.
Missed rows are marked and listed, with their cause and attempts, in
signoff/pending. trip_sigma runs its 30 mismatch samples at tt in the
sign-off (13.08 mV over 30 samples), and `make trip-corners` gave 12.97 mV
at slow_cold and 13.41 mV at fast_hot on this revision.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | regulating = 1 | 1 | 1 | 1 | load20 |
| vout_mean_20u | 3.88 to 4.12 V | 4.006 | 4.004 | 4.024 | load20 |
| vout_mean_0u | 3.88 to 4.12 V | 4.020 | 4.013 | 4.034 | load0 |
| wake_up | at most 10 us | 6.12 | 8.02 | 5.12 | load20 |
| ripple | at most 150 mV | 74.0 | 64.1 | 107.0 | load20 |
| efficiency | at least 50% | 59.1 | 62.4 | 53.4 | load20 |
| efficiency_stretch | at least 60% | 59.1, missed | 62.4 | 53.4, missed | load20 |
| eq_saving | at least 15% | 11.2, missed |  |  | eqsave |
| eq_saving_stretch | at least 25% | 11.2, missed |  |  | eqsave |
| powerdown_current | at most 2 uA |  |  | 0.43 | powerdown |
| powerdown_discharge | at most 10 us | 0.87 | 1.10 | 0.84 | powerdown |
| noload_current | at most 30 uA | 9.56 |  |  | load0 |
| device_stress | at most 1.0 | 1.0155, missed | 1.0120, missed | 1.0146, missed | load20 |
| powerdown_stress | at most 1.0 | 2.239, missed | 2.161, missed | 2.274, missed | powerdown |
| trip_sigma (goal, stretch) | 3 sigma within 0.12 V with the mean error | 13.08 mV, 30 samples |  |  | trip |
| divider_current | at most 0.5 uA | 0.308 | 0.268 | 0.364 | trip |
| ready_reenable (own) | at most 10 us | 1.81 | 2.81 | 1.81 | reenable |
| tap_error_mv (own) | at most 2 mV | 0.163 | 0.392 | 0.048 | tapstep |
| plate_edge_ns (own) | at most 15 ns | 12.76 | 13.04 | 14.82 | load20 |
| wake_stress (own) | at most 1.0 | 1.0326, missed | 1.0206, missed | 1.0203, missed | load20 |
| wake_pwell_forward_ua (own) | at most 100 uA | 2.88 | 0.057 | 78.1 | load20 |
| pwell_forward_ua (own) | at most 100 uA | 32.8 | 0.40 | 221.2, missed | powerdown |
| pdhold_stress (own) | at most 1.0 |  |  | 1.531, missed | pdhold |
| pdhold_pwell_forward_ua (own) | at most 100 uA |  |  | 21.5 | pdhold |

Extra figures of the same runs: READY error 0.41% (tt), 0.28% (slow_cold)
and 0.10% (fast_hot) of the window's mean; the two halves of each load20
window agree within 1.5 mV (settle_mv); no pump transition after the
crossing at any corner; eqsave 63.2 uA with equalisation and 71.2 uA without
it, 0.135 pC of reversion a transition, with VOUT moving 3.5 and 0.4 mV
across its two windows; largest drain junction current of the stage 1 PMOS
switches from EN to READY 514, 717 and 509 uA, and largest forward voltage
of a stage 2 top plate over VOUT 924, 989 and 781 mV. After READY every
switch, booster and bypass stays under VDD (0.960, 0.989 and 0.993 of it);
device_stress is set by the bottom plates of both stages, kicked 13 to
31 mV past VDD as their drivers let go before EQ, with VPUMP itself up to
2.4 mV over VDD (design notes 25 and 32). From EN to READY, wake_stress has
a different cause at each corner (design notes 31). The smallest margins among the met rows, each as a
share of the nearer limit, are plate_edge_ns (1.2%), vout_mean_0u (2.1%),
vout_mean_20u (2.3%) and efficiency (6.8%), all at fast_hot, then wake_up at
slow_cold (20%) and wake_pwell_forward_ua at fast_hot (22%).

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
code. .ci/run as a whole took 3592 s (59.9 minutes) on 8 cores in a clean
clone of this revision, and 55 minutes on the previous one, over the 30
minutes that the specification aims at. eqsave, load0 at fast_hot and
powerdown at slow_cold are the last to finish, each after 45 to 60 minutes
with every bench running together (design notes 29).
`make sim BENCH=trip CORNER=fast_hot` runs any bench at any corner,
`make ctrl` regenerates the controller netlist from its RTL, and `make
pnp-study` runs the start-up junction study of the design review (S1), with
the PMOS drain junctions as the kit's vertical PNPs.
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
