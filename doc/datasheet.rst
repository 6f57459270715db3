.. ============================================================================
.. datasheet.rst  GLODUB 4.0 V gate-drive rail datasheet
.. ============================================================================

GLODUB 4.0 V gate-drive rail
============================

1 Description
-------------

GLODUB is a power-down-capable 4.0 V gate-drive rail for the 5 V high-side
switches of a sensor-interface chip on SKY130. Two cascaded cross-coupled
voltage doublers lift a 1.62 to 1.98 V supply towards three times VDD. A
hysteretic comparator senses a res_xhigh_po divider of the output against a
1.0 V reference and stops the 10 MHz clock while the output is above its
upper threshold. Before every pump transition a NOR-timed pulse shorts the
two bottom plates of each stage through a transmission gate, so the charge
that swings the plates' parasitic capacitance is partly reused (Hussein,
"Design and Simulation of a High Performance CMOS Voltage Doublers Using
Charge Reuse Technique", Section 2 and Fig. 4). The NMOS switches are
boosted from their own capacitors on a clock that turns them off before the
equalisation pulse, as in that paper's Fig. 4.

The rail wakes from 0 V to READY within 10 us of EN at 20 uA, so the chip can
duty-cycle it. Power-down stops pumping, opens the pump header, cuts the bias
and discharges the output below 2.0 V through a 5 V NMOS. Stage 2 is drawn
in Magic from the kit's device generators and every bench of the macro
simulates its extraction.

Every node of both stages keeps a path to its stage's rails through each
mode change. The powerdown block raises STOP in power-down and until VPUMP
clears the threshold of a replica of the switch PMOS and a replica of the
header carries about 50 uA, a start latched once taken. STOP stops the
transitions and takes both boost clocks low, and one lag later each stage
resets both boost nodes to its input. Stage 1 keeps its plates as the last
transition set them while the pull-down discharges the output from the top,
so V1 follows VOUT through stage 2's start-up bypass and VPUMP follows V1,
and takes them low 1.4 us after EN falls (PDL). Stage 2 takes its plates
low at once. In both stages the pull-ups let go at once, a weak device
lowers the high plate, whose top plate is free once the switches are reset,
and the final pull-downs follow after a delay, so that no freed plate is
pulled down at the driver's full speed. The header's gate is cancelled on
VPUMP by a capacitor driven in step with it, and once the soft start is
over a clamp holds it at VSS. After STOP falls the resets release first,
and the boost clocks wait for the first transition. The comparator holds
its gain node and folds at VSS through power-down, so CMP orders no
pumping after EN until the comparator has decided, and lets them go once
its bias has settled.

2 Block diagram
---------------

The macro contains six blocks. Each analog block is one hand-written SPICE
subcircuit, and the controller is SystemVerilog mapped to sky130_fd_sc_hd
cells.

::

              HOLD_CLK    EQ_OFF                VPUMP            V1
   CLK ──►┌──────────┐RUN┌─────────────┐ plates,EQ ┌──────────────┐  ┌──────────────┐  VOUT
   EN  ──►│ glodub_  ├──►│ glodub_phase├──────────►│ glodub_stage1├─►│ glodub_stage2├──┬──► load
          │ ctrl     │   └─────────────┘           └──────▲───────┘  └──────────────┘  │
  READY ◄─┤          │◄─────CMP───────┌──────────────────┴───┐                         ├── Cres
          │          ├──PD───────────►│ glodub_powerdown     ├──── pull-down ──────────┤
          └──────────┘                └─────────┬────────────┘                         │
     IBIAS ────────────────────────────────────►│                                      │
     VREF ──────────────────────────► glodub_comparator ◄──── divider ─────────────────┘

3 Pins
------

The pins of the macro are listed below. Every bench drives the inputs
through 1 kohm and 20 fF with 2 ns edges.

=========== ========= =====================================================
Pin         Direction Function
=========== ========= =====================================================
VDD, VSS    supply    1.62 to 1.98 V, ground
CLK         input     10 MHz clock, 50% duty
EN          input     High runs the rail, low powers it down (asynchronous)
IBIAS       input     1 uA sunk by the macro, cut in power-down
VREF        input     1.0 V reference, no DC load
HOLD_CLK    input     High runs the clock whatever the comparator decides
EQ_OFF      input     High holds the equalising transmission gates off
VOUT        output    4.0 V rail, 100 pF reservoir inside the macro
READY       output    High from the first comparator trip after arming
=========== ========= =====================================================

EN must be held low until VDD is within its range and IBIAS is applied.
With EN high through a slow supply ramp, READY can rise while VOUT is still
at 0 V.

4 Operating conditions
----------------------

The rail is specified over the conditions below. The three corners of the
sign-off are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high
resistance, low MIM capacitance) and fast_hot (ff, 1.98 V, 125 C, low
resistance, high MIM capacitance).

=================== ========================================
Condition           Range
=================== ========================================
Supply              1.62 to 1.98 V
Temperature         -40 to 125 C
Clock               10 MHz
Bias current        1 uA from a PMOS mirror on VDD
Reference           1.0 V through 10 kohm
Load                100 pF and 0 to 20 uA (50 uA in the model)
=================== ========================================

5 Electrical characteristics
----------------------------

The table gives every row of the specification at the three corners.
Transistor figures are from ``signoff run signoff/glodub.toml`` in the
.ci/run of commit 4a9d201 in a clean clone, with every block but stage 2
simulated as its schematic and stage 2 as its drawn layout, extracted with
capacitance only. The model row compares the fitted model with the same
extracted macro. Rows marked missed are listed, with their cause and
attempts, in signoff/pending and the design notes.

.. include:: datasheet_results.rst

The goal of the specification's mean output with mismatch,
vout_error_with_mismatch_v, is the worst corner's mean error plus three
times trip_sigma: 0.067 V against 0.12 V in the same run.

ngspice drops the temperature coefficient of res_xhigh_po, so
divider_current is simulated at the string's 27 C resistance at every
corner. The kit's body coefficients (tc1 = -1.47e-3 per K, tc2 = 2.7e-6 per
K2, about 25 C) lower the string by a factor 0.880 at 125 C and raise it by
1.107 at -40 C. Corrected by hand with these factors, the run's 0.364 uA at
fast_hot becomes 0.41 uA and its 0.268 uA at slow_cold becomes 0.24 uA, both
under the 0.5 uA limit. The correction is computed from the kit's model
card, not simulated.

The smallest margins among the met rows, each as a share of the nearer
limit, are plate_edge_ns (14.90 of 15 ns, 0.7%), vout_mean_0u and
vout_mean_20u (4.033 and 4.022 V, 2.1% and 2.4%) and efficiency (52.63%,
5.3%), all at fast_hot, then pwell_forward_ua and wake_pwell_forward_ua at
fast_hot (78.2 and 79.0 uA, 21%) and wake_up at slow_cold (8.32 us, 17%).
The controller's hold slack at the fast corner is 0.156 ns.

6 Model
-------

model/glodub.sv is a real-number SystemVerilog model of the rail around the
controller's own RTL. The two stages act as N = 2 equal stages of the
chain's effective capacitor C, with 2/C = 1/C1 + 1/C2 (C1 = 24 pF,
C2 = 8 pF, so C = 12 pF), into CL = 200 pF. While the pump runs,

.. math::

   C_L \frac{dV_{OUT}}{dt} = \frac{V_\infty - V_{OUT}}{R_o} - I_o,
   \qquad V_\infty = V_{PUMP}\left(1 + \frac{N C}{C + C_t}\right),
   \qquad R_o = \frac{N}{2 f C}\coth\frac{1}{4 f R_{on} C}

so the output settles toward V∞ - Io Ro with time constant Ro CL. The
supply gives (N + 1) times the pump's output current plus Iq while the
clock runs, and the idle current while the comparator holds it. The
comparator trips at the fitted upper and lower levels after its decision
delay, and every GCLK edge at which RUN is high is a transition, as in the
phase generator's freeze latch. VPUMP follows the header's soft start, and
the switches pass no charge until VPUMP reaches V_START.

The model bench fits its parameters at each corner from three block runs:
the pump with the clock held on (pump.sp, which gives V∞ from two output
levels held 0.6 and 0.3 V under 3 VDD, Ro from the time the open-loop step
response at 20 uA takes from 3.0 to 3.92 V, and from these Ron, Ct, Iq,
V_START and the idle current), the comparator's trip bench (levels, delay
and divider current) and the header bench (VPUMP ramp and bias start). It
then runs the model and a wake-up of the macro (wake.sp), and prints
wake_error_pct. In the model bench of the .ci/run of commit 4a9d201 the
model woke in 6.155, 8.055 and 5.255 us at tt, slow_cold and fast_hot,
against 6.221, 8.121 and 5.221 us for the extracted macro, errors of 1.06,
0.82 and 0.66% (limit 10%).

The fitted Ct is 6.6 to 8.1% of C in that run, over the 3% that the plan
budgeted for the top plates alone. The model's Ct stands for every loss
that lowers the open-circuit level, reversion and the header's drop
included. Iq with the clock held on near the open-circuit level is 63.5 uA
at tt, and 73.2 uA with equalisation held off (58.7 and 66.7 uA at
slow_cold, 88.4 and 94.8 uA at fast_hot). The model bench of commit
77f1776 gave 77.2 and 86.9 uA at tt, and that of 46e6b1a 62.2 and 71.8 uA;
neither change has been traced.

The fitted parameters of each corner, the efficiency against load and a
duty-cycled record follow. They come from ``make model-records`` on the
model bench of commit 82d3c98, a revision before the boost node resets and
the start level, and were not regenerated for this one. In that run the
model's efficiency at 20 uA was 56.0, 55.7 and 51.1% against 59.1, 62.4 and
53.4% on the extracted macro of the time, and with no load it drew 10.8 uA
against 9.56 uA at tt, so its efficiency curves read a few points low.

.. include:: model_records.rst
   :start-line: 8

7 Curves
--------

Wake-up at 20 uA, the extracted macro against the model, from the model
bench run of ``make model-records``:

.. image:: glodub_wakeup.png

Output ripple at 20 uA after READY, extracted macro, same run:

.. image:: glodub_ripple.png

Efficiency against load from 0 to 50 uA, model, same run:

.. image:: glodub_efficiency.png

8 Layout and area
-----------------

Stage 2 is drawn by a Magic script from the kit's device generators
(layout/glodub_stage2.tcl). The eight 2 pF pump units stand in two rows,
A B B A over B A A B, above one row of transistors: the switch island in its
deep n-well, then the boost clock gates and the drivers, inside a substrate
ring on VSS. The boost node resets stand at the end of the island's p-well,
and their coupling capacitor beside the boost capacitors. The drivers' row
also holds the weak pull-downs that lower a freed plate at STOP, the delay
that hands the plates to the final pull-downs, and the four minimum PMOS
that hold each driver stack's middle node at VDD while its lower device is
off (design notes 61). The stage's well
junctions stand at its ports in the top level, with areas from the drawing:
1386 um2 of deep n-well and 1040 um2 of p-well.

signoff/glodub_stage2.toml checks the stage alone and ends SIGNOFF PASS, with
zero DRC errors in Magic and the kit's KLayout deck, an LVS match (72
devices, 14 ports) and its planted layout fault caught by LVS. Its bench
feeds the extracted stage from 2 VDD through 2.08 kohm and clocks it open
loop into 200 pF and 20 uA, with STOP low. The figures below are from
``signoff run signoff/glodub_stage2.toml`` in the .ci/run of commit 77f1776
in a clean clone, before the four stack keepers were drawn; the wiring
capacitance is the sum of the capacitors in its extracted netlist.

========================== ================ ======== ========= ========
Figure                     Limit            tt       slow_cold fast_hot
========================== ================ ======== ========= ========
stage2_output (extracted)  at least 4.12 V  5.192    4.646     5.729
Area, drawn (um2)                           35487
Wiring capacitance (fF)                     2171
========================== ================ ======== ========= ========

.. image:: glodub_stage2_layout.png

The rest of the macro is not drawn. Its area is estimated from the device
areas of the schematics (``python3 scripts/area.py``), which count w l for
each MIM capacitor and poly resistor and w l plus the drain and source areas
for each transistor, and nothing for spacing, wells or wiring. The drawn
stage 2 takes 4.3 times its own device area (8341 um2).

====================== ================ ===========================
Part                   Area (um2)       Source
====================== ================ ===========================
Stage 2                35487            drawn
Stage 1                24228            estimated, device area
Cres and V1 decoupling 52268            estimated, device area
Comparator and divider 6810             estimated, device area
Power-down and header  11916            estimated, device area
Phase generator        125              estimated, device area
Controller             350              estimated, cell area
Total                  131184           estimated
====================== ================ ===========================

The estimate is a lower bound for the undrawn blocks. MIM arrays such as
Cres pack close to their device area, while stage 2 takes 4.3 times its
own, most of it in the row of small devices and its wiring channels.

9 Power-down and no-load currents
---------------------------------

The supply current counts the VDD pin and the bench's 1 uA bias mirror. With
EN low and the clock running, the macro draws 0.46 uA at fast_hot
(powerdown bench, stage 2 extracted, limit 2 uA) and the output falls below
2.0 V within 0.90, 1.12 and 0.84 us at tt, slow_cold and fast_hot. Regulating
with no load it draws 10.79 uA at tt (load0 bench, stage 2 extracted, limit
30 uA), with the divider as the only load on VOUT. These figures are from
the .ci/run of commit 4a9d201.

10 Noise
--------

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so no noise figure of the clocked rail is simulated. A noise
figure for VOUT would be an estimate from a .noise run of the comparator
and divider at their operating point, and would have to say so. This
revision quotes none.

11 Controller
-------------

The controller (rtl/glodub_ctrl.sv) gates CLK with the kit's latch clock
gate, releases its flops two GCLK edges after EN, arms READY 16 edges after
the release, and sets READY on the synchronised comparator output. RUN takes
CMP without a synchroniser, so the transition in which VOUT crosses the
upper threshold is the last. It maps to 19 sky130_fd_sc_hd cells
(350 um2).

Its checks are the logic rows of Section 5. ctrl_bench runs 247 checks in
Icarus around the model: EN toggled in a burst and during wake-up,
HOLD_CLK, EQ_OFF, CLK stopped and restarted, CMP moved at eleven offsets
within the clock period, and READY on the first trip, also on a trip that
comes before arming. ctrl_reset starts every flop unknown, resets with EN
and checks that no output is unknown after it, on the RTL and on the
synthesised netlist with the kit's cell models. ctrl_flow takes the
controller through the stock OpenROAD flow for sky130_fd_sc_hd and times the
routed layout at ss_n40C_1v60 and ff_n40C_1v95, the kit's nearest views to
the rail's range, with a 5% derate. The kit's hd views stop at 1.60 V slow,
1.95 V fast and 100 C, and the cold slow view is the slower one.

12 Open items
-------------

The rows still missed are listed in signoff/pending with their best figure,
their cause and the attempts recorded in the design notes. They are
device_stress, wake_stress, powerdown_stress, pdhold_stress, pdclk_stress,
pdshort_stress, the five control_stress rows, the two driver rows
driver_stress and pdclk_driver_stress, drain_forward_ua,
top_plate_forward_mv and eq_saving, and the stretch rows efficiency_stretch
and eq_saving_stretch, and the CI time against the 30 minutes aimed at.
Stage 1 and the comparator are not drawn yet, so
their locked rows have no configuration.

device_stress, wake_stress, powerdown_stress and the pdhold, pdclk and
pdshort stress rows cover the stage switches, gate boosters, boost node
resets, start-up bypasses and bottom plates. In every bench those switches,
boost nodes and resets stay within VDD, and the figures are set by bottom
plates driven past their rails by driver edges: 6 to 18 mV at power-down
entry (pdclk, pdhold and the powerdown bench's discharge), and 27 to 77 mV
at the driver edges of a wake-up or restart (wake_stress, pdshort and the
powerdown bench's first wake-up and re-enable). The stage 1 drains conduct
while V1 leads VPUMP by less than a PMOS threshold, and stage 2's top plates
stand over VOUT in the EQ before a plate's rise while the start-up bypass
holds VOUT under V1 (design notes 55).

control_stress (powerdown bench), wake_control_stress (load20) and the
pdshort, pdclk and pdhold control_stress rows cover every 1.8 V device of
the power-down block and the comparator, pair by pair of terminals, held
for 1 ns. They are missed at every corner, 1.005 to 1.021 in the run of
Section 5 (1.13 to 1.27 before the repair of design notes 57 to 59), after
three recorded attempts; the devices left are named in signoff/pending.

driver_stress (powerdown bench) and pdclk_driver_stress cover every 1.8 V
device of both stages' plate drivers, each pair of terminals held for 1 ns
on its own. Before the repair of design notes 61 the middle node of a stage
2 driver stack floated below VSS in power-down and the rows read 1.02 to
1.11. Each middle node is now held at VDD while its stack is off, and the
rows are missed by up to 3.3%, set by driver gates and stack nodes lifted over
VDD through the coupling of their tracks at power-down entry, STOPB and
STOPL lifted as STOP rises, and bottom plates past their rails; the figures
and the attempts are in signoff/pending and design notes 61.
