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

The table below holds the figures of the specification's rows at the typical
corner, from the schematic (the stage 2 layout does not exist yet). Each names
the run that made it. The whole table over corners is in doc/datasheet.rst,
and every row still missed is listed, with its figure, in signoff/pending.

RESULTS_TABLE

## Use

Two commands cover the normal work. The first runs the 20 uA wake-up bench at
the typical corner, and the second runs the whole check that CI runs.

```
make load20 CORNER=tt
make test
```

`make test` runs `signoff run signoff/glodub.toml` and then the pytest suite of
the measurement code. `make sim BENCH=trip CORNER=fast_hot` runs any bench at
any corner, and `make ctrl` regenerates the controller netlist from its RTL.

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
| doc/ | Datasheet, design review and design notes |
| tests/ | pytest suite and its cases |
