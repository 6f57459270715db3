.. ============================================================================
.. design_notes.rst  Design failures met while building GLODUB
.. ============================================================================

GLODUB design notes
===================

Each entry below is a failure met while building the first transistor-level
macro, with its cause and the fix now in the sources.

1 Non-overlap latched both phases low
-------------------------------------

The first phase generator held PH1 and PH2 low for good after power-down, so
every driver was off and the bottom plates floated. The RC delay in each
non-overlap feedback path had three inverters, so it fed back the inverse of
its phase. The delay now has two inverters around the RC node, and EQ is 4.5 ns
wide at tt (``ngspice`` run of the phase block alone).

2 The kit's p-well junction model stalls ngspice in forward bias
----------------------------------------------------------------

With ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on the p-well of each
stage, 0.2 us of start-up did not finish in 500 s. A single pw2dn of 96 um2
charging 10 pF through 100 ohm stalled in the same way, while a plain diode
ran in 6 s. With the kit's area scaling, the model's series resistance comes
out near 1e-11 ohm and its current is quantised in steps of about 8 uA, so
Newton iterations do not settle. The p-well to deep n-well junction of each
stage is now a diode whose saturation current and capacitance are pw2dn's,
typed in for the planned area, with 100 ohm of well contact. The deep n-well
to substrate junction keeps the kit's ps2dn, which is never forward biased in
these benches and runs normally.

3 Kit flops lost their state at 1 ns time steps
-----------------------------------------------

In the first load20 run READY rose at 3.87 us while CMP had been low since
1.26 us, so ``regulating`` read 0. The controller alone, driven with the same
EN and CMP, showed the arming flop setting four clock periods early and the
CMP synchroniser reading high, whenever the maximum step was 1 ns with the
default ``trtol`` of 7. At 0.1 ns steps, or with ``trtol=1`` at 1 ns or 5 ns
steps, the flops behave and the run costs no more time. Every simulation now
sets ``trtol=1`` through the sign-off configuration.

4 Bias reference counted as supply current
------------------------------------------

The bench's bias mirror first drew its 1 uA reference from the same metered
node as its output, which would have added 1 uA to every supply figure. The
reference branch now has a supply of its own, and only the mirror's output
device is metered with the VDD pin.

5 Charge meters started at the operating point's current
--------------------------------------------------------

The supply charge integrator started at about 5e14 nC, the operating-point
current times its 1e15 ohm bleed resistor, which left too few digits for the
increments over a regulation cycle. Both meters now start from zero with an
initial condition.

6 A 0.15 um pfet_01v8 leaks 0.2 uA per um at ff and 125 C
---------------------------------------------------------

An off pfet_01v8 of 0.15 um leaks 206 nA per um at ff, 1.98 V and 125 C, and
16 pA per um at 0.35 um (``ngspice`` operating point of one device). Logic
PMOS in the phase generator and power-down block are pfet_01v8_hvt, the
comparator's logic PMOS are 0.35 um long, and the stage switches and drivers
are 0.2 um long (1.2 nA per um).

7 Strong plate drivers over-stressed the cross-coupled switches
---------------------------------------------------------------

The first drivers, a 10 um PMOS and 3 um NMOS in stage 2 and three times
that in stage 1, turned each plate over in a few ns. In the first load20 run
at tt the top plates then moved faster than the switches passed charge, and
two top plates of one stage stood 1.88 V apart: stress_ratio 1.046. The final
drivers are now about four times the resistance of the switch they feed
(stage 2 PMOS 2.4 um, NMOS 0.8 um; stage 1 three times that), so a plate edge
takes about three Ron C. load20 at tt then gave a largest switch voltage of
1.57 V (``signoff sim signoff/glodub.toml load20 --corner tt``, schematic).

8 The power-down bench started from a state that no sequence reaches
--------------------------------------------------------------------

The first powerdown deck started with VOUT and V1 forced near 4.0 and 3.3 V
while EN was still low. The operating point then had the header open, so
stage 1 had 0 V at its input and 3.3 V at its output, and when EN rose its
top plates stood 2.55 V apart: stress_ratio 1.42 at tt, all of it in the
first 0.4 us. Over the power-down and re-enable that followed, no switch saw
more than 1.66 V. The deck now wakes the macro from 0 V at 20 uA, lets it
regulate, and takes EN low at 14 us, so the whole run is a real sequence.

9 The freeze latch released in the middle of a clock phase
----------------------------------------------------------

With RUN as the latch enable, a CMP fall while GCLK differed from the held
level opened the latch at once: the plates began a transition that the next
GCLK edge reversed after as little as a few ns. In load20 at fast_hot such a
runt drove a stage 2 bottom plate to -0.10 V (stress_ratio 1.055, read from
the waveforms of that run). The latch now opens only once RUN is high and
GCLK has the level that it holds, and then stays open through each edge; RUN
falling still closes it at once. A run of the phase block alone at tt, with
RUN rising during either GCLK level, showed no runt, and load20 at
fast_hot then gave stress_ratio 1.0009.

10 load0 held too few regulation cycles
---------------------------------------

With no load only the divider drains the output, and a burst overshoots the
upper threshold by 50 to 150 mV. In 150 us, load0 saw upward trips at 0.38,
69.6 and 116.2 us at tt, and at 0.37 and 103.7 us at fast_hot. The first cycle
is also longer than the rest (69 against 46.6 us at tt, 44.4 against 37.5 us
at slow_cold), because V1 starts from the deck's initial condition. The deck
now stops at its fifth upward trip with ngspice breakpoints, and
glodub.measure leaves out the first cycle, averages the three after it, and
fails when it finds fewer.

11 Wider switches made the equalisation cost current
----------------------------------------------------

To complete every plate edge within 15 ns, both stages' switches were
widened (stage 2 NMOS 6 um, PMOS 20 um; stage 1 12 and 50 um) and the final
drivers brought to about 1.5 times the switch Ron. With the NMOS gates still
cross-coupled to the opposite top plate, eqsave at tt then gave 148.9 uA with
equalisation against 70.8 uA without it (saving -110%) and 2.66 pC of
reversion a transition. The NMOS that charged a top plate stayed on through
EQ, because its gate is the other top plate, which moves by only VDD/2. It
held its plate at VIN while the bottom plate rose, and the PMOS on the other
side held its plate at VOUT, so the equalising charge ran through the pump
capacitors from VOUT back to VIN. The NMOS gates are now boosted from VIN by
their own 0.2 pF (stage 2) and 0.4 pF (stage 1) capacitors, on a clock that
turns each NMOS off before EQ starts. This is the switch-gate control of the
reference paper, Hussein, "Design and Simulation of a High Performance CMOS
Voltage Doublers Using Charge Reuse Technique", Section 2 and Fig. 4, applied
to the NMOS side only, because a boosted PMOS gate at VOUT - VDD would see
VDD plus the top plate's overshoot.

12 Stage 1 reversion pulled V1 and the stage 2 plates below VSS
---------------------------------------------------------------

In load20 at slow_cold with the widened switches, the stage 2 bottom plates
reached -155 mV. A short run from a regulated start (slow_cold, 4 us) showed
V1 falling by 0.12 V at each EQ start while stage 2's charging NMOS was still
on. Stage 1 runs near its open-circuit level (V1 - VPUMP is 0.87 VDD), so its
delivering PMOS stays on as EQ lowers its plate and draws charge back from
V1, and the stage 2 plate that is tied to V1 through its top plate followed.
With the boosted NMOS gates of note 11 the dip fell to -15 mV.

13 The boost clock raced EQ
---------------------------

The boost clock first came from the same pull-down command as the driver, so
each NMOS switch turned off in the same gate delay as EQ turned on (-13 mV on
a stage 2 plate at slow_cold). A first fix that delayed the driver commands
by four inverters let EQ conduct while the low plate's driver was still on:
the high plate of stage 2 was pulled down to 0.36 V through the equalising
switch and V1 sagged by 0.34 V at fast_hot. The phase generator now has a
lag cell (two long-channel inverters, then a buffer) on the driver commands
and on EQ, with EQ two gates later, and drives the early pull-down commands
DNAE_N and DNBE_N that the stages' boost clocks use. A run of the phase
generator alone gave, from DNAE_N rising, DNA_N after 1.00, 1.59 and 0.81 ns
and EQB falling after 1.25, 1.92 and 1.00 ns, with EQ 4.7, 5.5 and 4.7 ns wide
(tt, slow_cold, fast_hot).

14 A plain soft-start pull-down was too fast at ff and 125 C
------------------------------------------------------------

The header gate was first pulled down by a 0.42 um by 4 um NMOS. At
fast_hot it slewed the gate in about 15 ns, and the p-well junctions of the
two stages carried 1.46 and 1.70 mA 20 ns after EN (load20). A unit of the
1 uA bias mirror now pulls the gate down.

15 The settled-window test failed on the divider tail
-----------------------------------------------------

With glodub.measure's new test that the two halves of the window agree
within 5 mV, load20 failed at every corner (halves 21.6, 19.3 and 32.2 mV
apart at tt, slow_cold and fast_hot), because the divider tap still settled
for tens of microseconds after wake-up. The divider's compensation was
mended at its cause (tap_error_mv on the tapstep bench).

16 The boosted NMOS gate sees VDD plus the top plate's undershoot
-----------------------------------------------------------------

With the boosted NMOS gates, device_stress rose to 1.051 at tt and 1.083 at
fast_hot (load20). A short run from a regulated start showed the largest
voltage between a boost node and its top plate: as the driver pulls a plate
down, its top plate falls below VIN for a few hundred ps before the NMOS
switch, just boosted to VIN + 0.9 VDD, catches it (2.17 V at fast_hot), and
VPUMP, the stage 1 input, sagged by 0.15 V under the stage 1 edges. Two more
5 pF units on VPUMP were added. A lower boost ratio would trade against the
plate edge time, which is at 14.8 ns of its 15 ns at fast_hot. Open, listed
in signoff/pending.

17 Power-down collapses V1 through stage 1's PMOS switches
----------------------------------------------------------

Power-down pulls every bottom plate low. In stage 1 both top plates then sit
near VPUMP, so both PMOS switches, whose gates are the opposite top plates,
see V1 - VPUMP of gate drive and tie V1 to stage 1's top plates. V1 fell from
3.93 to 2.88 V within 10 ns of EN falling in a power-down from the
clock-held level at fast_hot, while VOUT was still at 5.76 V (a short run of
pdhold with the stage nodes saved), so stage 2 saw 2.9 V. With the NMOS
switch clocks first left high in power-down, stage 1's NMOS switches also
tied V1 to VPUMP, and a boost node left floating at V1 + VDD kept 4 V over
its gate as V1 fell. Power-down now holds the early pull-down commands high,
so both NMOS switch clocks are low and the boost nodes follow VIN. The
collapse through the PMOS switches remains. Open, listed in signoff/pending.

18 The boost clock gates leaked in power-down
---------------------------------------------

powerdown at fast_hot gave 2.96 uA of supply current in power-down, against
0.40 uA before the boost clocks. The NOR gates' series PMOS were pfet_01v8 of
0.15 um (12 um in stage 1), which leak about 0.2 uA per um at ff and 125 C.
They are now pfet_01v8_hvt, 1.5 times as wide. A run that never enables the
macro (fast_hot, 2 us, clock running) gave 0.41 uA with them and 2.13 uA
with the stage 1 gates still of plain pfet_01v8.

19 Drawing the stage in Magic
-----------------------------

The layout script met these faults on its way to a clean DRC and an LVS
match, each mended in layout/glodub_stage2.tcl:

- The kit's cap_mim_m3_1 check clamps w and l to 30 um, so the 31.5 um units
  are built with ``magic::gencell_makecell``, which skips that check.
- Guard rings of abutting units of different heights gave misaligned
  contacts (licon.1 to licon.3), so units stand 0.7 um apart with one n-well
  over each PMOS group.
- Contacts painted onto the well and substrate rings' li gave li.3, so each
  tie is on a small li pad beside its ring.
- Metal 2 fell short of via1 at strip ends (m2.5) and of via2 in one
  direction (via2.4a), so metal 2 covers the whole strip and every via2 has
  a 0.32 by 0.42 um metal 2 pad.
- Metal 3 tracks painted over finished via2s left them short of enclosure
  (via2.5), so all vias are painted last, and a via1 under a via2 at the
  substrate tie moved the tie outside the ring.
- In the stage2 bench, ngspice read a PULSE width of 0 as the whole run, so
  EQ stayed high and shorted the plates. The EQ pulses are 10 ps wide.

20 The tap step bench across reset
----------------------------------

In tapstep, the second run could not see the first run's measures, because
``reset`` starts a new plot, so the final tap level is carried across as a
control variable. A ``let`` of a substituted variable next to a minus sign
was read as one name, and a logical vector could not be assigned with
``set``, so the decision is made in an ``if`` during the first run.

21 A plate's dip after EQ read as a 71 ns edge
----------------------------------------------

In load20 at tt a stage 1 plate rose through EQ to 1.70 V, dipped to 1.54 V
as its driver took over, and rose on to 1.80 V. glodub.measure took the dip
through 90% of VDD as the start of a falling edge and ended it at the plate's
next real fall, so plate_edge_ns read 70.9 ns. An edge now counts only if the
plate reaches the far level before it turns back through its starting level.
The same record then gives 13.36 ns, and a test plants such a dip on two
plates.

22 The benches outgrew their time limits
----------------------------------------

With the boosted stages, the lag cells and the extracted stage 2, a load20
run takes about 30 minutes a corner and eqsave, which pumps for 24 us with
the clock held on, about 45 minutes. The sign-off stopped eqsave at its
40 minute limit, a failure with no figure. The limits of load20, eqsave,
powerdown, pdhold and reenable were raised. The whole sign-off is now well
over the 60 minutes aimed at, with load0 at fast_hot the last to finish.

23 The boosted NMOS gate still stood more than VDD over its plate
-----------------------------------------------------------------

Each boost node rose 0.96 VDD over VIN in stage 1 and 0.88 VDD in stage 2
(the fall of the node as its clock fell, over VDD, in a short run from a
regulated start at fast_hot). On top of that came the top plate's fall below
VIN as the plate was pulled down, up to 0.64 V in stage 2 at the first
transition after a pause, and in stage 1 a sag of VPUMP of 0.17 V under the
stage 1 edges: the largest gate to top-plate voltage was 2.19 V at fast_hot.
The boost capacitors are now 89 fF (stage 1) and 0.17 pF (stage 2), so the
nodes rise about 0.82 VDD, and the NMOS switches are a third wider (16 and
8 um), so their Ron and the plate edges stay as they were. The boost clock
gates were halved with their load.

24 A boost node held through a pause kept its charge as VIN sagged
------------------------------------------------------------------

The booster pair is a latch: it holds only the lower of the two gates at VIN.
A gate left boosted while its plate waits out a pause between bursts kept its
charge as V1 sagged, and stood 1.83 V over V1 at fast_hot in the same short
run. A long, narrow bleeder on each gate, switched by its own top plate,
now returns the gate to VIN in every half period in which that plate is high,
and is off while the gate is boosted. From 2 us of that run on, the largest
voltage over any switch, booster or bypass was 0.964, 0.989 and 0.973 VDD
(tt, slow_cold, fast_hot), set by the two top plates of stage 1 at
slow_cold.

25 The bottom plates take their drivers' gate kicks
---------------------------------------------------

With the gate stress down, the largest stress in the same runs is a bottom
plate of stage 2 past its rail in the 1 ns between its driver letting go and
EQ starting: 1.827 V at tt (27 mV over VDD) as its PMOS driver's gate rises,
and -18 mV as its NMOS driver's gate falls. The plate is then held only by
its parasitics of about 0.3 pF, against the 3.6 fF of the 12 um driver's
gate overlap. Starting EQ earlier lets the two drivers and the equalising
switch conduct together (design notes 13). Open: a capacitor from each plate
to the command that switches the same driver the other way would cancel the
kick.

26 The start-up bypass of stage 2 was too narrow at fast_hot
------------------------------------------------------------

During wake-up at fast_hot, VOUT rises with VPUMP at about 2 V/us, and the
300 pF on VOUT draws about 0.6 mA through stage 2's bypass and p-well
junction in parallel, with V1 about 0.5 V over VOUT: 187 uA in the junction
(a run of the first 3 us of wake-up with the junction currents saved). The
bypass is now 100 um wide and the soft-start Miller capacitor 1.2 pF. The
wider bypass and the bleeders of note 24 grew the drawn p-well from 277 to
646 um2, which the junction model at the level above now carries. The
sign-off then gave wake_pwell_forward_ua 187.6, 113.4 and 190.1 uA, against
93.0, 50.4 and 186.7 uA before: the junction's peak grew with its area and
the wider bypass did not take it. Open, listed in signoff/pending; the
bypass belongs outside the switch island's p-well, or back at its old width.

27 Three attempts at the power-down stress
------------------------------------------

Power-down entry collapses V1 into stage 1's top plates (note 17). Two more
schemes were run, each in a short run of power-down from the clock-held
level at fast_hot with the stage nodes saved:

- The plates kept their last state in power-down, so stage 1's delivering
  PMOS stayed off. V1 then followed VOUT down through the bypass, but a
  stage 2 boost gate, released to V1 at entry, kept that level while V1 fell:
  3.3 V over V1 by the end of the run (stress 1.68 at 3 us after EN fell).
- Every plate was lifted at power-down, the header released over about
  50 ns, and the bleeders of note 24 were on each gate, with their sources on
  VIN and then on VOUT. The stage 2 top plates then fell with VOUT, a
  junction above V1 at most, so the bleeders turned off and a boost gate
  again held its level: 2.75 and 3.65 V over V1.

A capacitively boosted gate holds its charge until something pulls it to VIN,
and in power-down no node of stage 2 stands a threshold above V1 once VOUT
leads the discharge. Closing these rows needs a power-down discharge for each
boost gate whose own gate is driven from V1's domain. The plates are pulled
low in power-down, as before, and the rows stay open.

28 Equalisation costs almost half of what it saves
--------------------------------------------------

A short open-loop run at tt with no load, the clock held on and each block's
supply metered apart, settled from near its level, gave 59.8 uA with
equalisation and 69.6 uA without it. Equalisation saved 16.6 uA in the pump
header, where the plates' parasitics are charged, but its two lines cost
6.9 uA more in the phase generator: each EQ and EQB line carries about 96 fF
(60 fF of estimated wiring to both stages, the switch gates and the driver),
charged twice a clock period. Stage 1's equalising switches were halved
(6 and 12 um), which still meet in under 1 ns of the 3.6 ns pulse. eqsave
then gave 11.2% (63.2 against 71.2 uA) with 0.133 pC of reversion a
transition; the 2 us windows of the short run had read 14.1%. The row stays
open after three attempts (first build 14.93%, boosted gates 10.4%, this
11.2%).

29 The sign-off outran the CI time limit
----------------------------------------

With the boosted stages every bench costs about 24 s of CPU for each
microsecond simulated, even between bursts, because each clock edge still
switches the clock-gating cell and ``trtol=1`` (note 3) keeps the steps
short there. load0 at tt ran 288 us (115 minutes) and the whole of .ci/run
took more than 120 minutes. The runs were cut where they simulated more than
their figures need, and each change was compared against the previous
sign-off's figures.

- KLU as the linear solver gave the same figures to four digits on 8 us of
  load20 at tt, 14% sooner. Set for every deck, it failed the operating
  point of reenable at slow_cold (a singular matrix at a divider node, where
  the default solver converges), so only load20, load0, eqsave and powerdown
  select it, in their control sections.
- Easing the step control instead was rejected. On the same run ``trtol=7``
  set READY at 1.92 us again, ``trtol=3`` moved READY one clock period, and
  Gear integration at ``trtol=7`` moved READY by four periods at fast_hot
  and raised wake_stress from 1.03 to 1.10.
- load20 ends at 30 us instead of 42 us. Cutting the previous run's records
  at 30 us moved vout_mean by 0.7 mV at tt and 0.2 mV at fast_hot, with
  settle_mv at most 2.2 mV, and still leaves 19 regulation cycles at
  fast_hot.
- powerdown lets EN fall at 12 us, measures the power-down current over
  60 clock periods from 6 us after it, and re-enables at 25 us. At tt it ran
  27 instead of 48 minutes, with discharge 0.87 against 0.89 us and stress
  2.239 against 2.249.
- load0 averaged three whole no-load cycles after a settling one, and that
  first cycle lasted 126 us at tt: started just above the lower threshold,
  the first burst overshot to 4.17 V. The run now starts at 3.85 V, below
  the threshold, averages two whole cycles after the settling one and allows
  20 ns steps between bursts. In runs of the same deck its fourth upward
  trip came at 102 us at tt and 99 us at slow_cold, against 235 and 125 us,
  with means of 4.020 and 4.012 V against 4.026 and 4.025 V. Starting V1 at
  3.0 V instead of 3.3 V settled slow_cold within 0.5 mV, but the operating
  point at fast_hot then printed a range error from a resistor body's
  expression before gmin stepping converged, and signoff counts such a run
  as void, so V1 starts at 3.3 V. A no-load cycle lasts either about 27 to
  40 us or about 50 us, as its burst lifts VOUT less or more (peaks of 4.034
  to 4.044 V against 4.062 to 4.089 V at tt and fast_hot), and its mean
  differs by up to 25 mV between the two kinds. settle_mv, the difference
  between the two measured cycles, is printed but not held to a limit,
  because it reads that alternation as well as any drift.
- A shorter eqsave (3 us windows 4 us after each change, output started at
  5.3 V) read a 17.0% saving, but VOUT fell 15.6 mV across the window with
  equalisation on, so that window had not settled and the figure was false.
  eqsave keeps its 7 us of settling and 4 us windows, and now prints the
  output drift across each window.

30 The p-well meters counted the junction's charging current
-------------------------------------------------------------

In ngspice a diode's ``id`` includes the current of its depletion
capacitance. A run of the first 9 us of load20 at fast_hot, schematic with
stage 2 extracted and the stage nodes saved, put stage 2's p-well peak of
191 uA at 4.53 us, where V1 stood only 0.10 to 0.13 V over VOUT but rose
0.1 V in 0.2 ns as a stage 1 plate delivered: at that forward voltage the
junction conducts nanoamps, and the peak was the 313 fF of the 646 um2
p-well being charged. Its steady conduction, with V1 0.39 to 0.43 V over
VOUT in the same run, was 26 to 67 uA. That is why the peak grew with the
p-well's area and not with the bypass's width (note 26). Only conduction
injects holes into the deep n-well, the base of the vertical PNP; charging
the junction's capacitance does not. load20, powerdown and pdhold now take
each junction's ``id`` less its ``capcur``. In ``signoff sim`` runs of the
three benches at tt, slow_cold and fast_hot, wake_pwell_forward_ua reads
2.88, 0.057 and 78.1 uA (187.4, 113.4 and 191.2 before), and
pwell_forward_ua 32.8 uA at tt and 221.2 uA at fast_hot, where V1 conducts
through the junction as it collapses at power-down entry (note 27).

The stage2 bench still typed in the junctions of the first drawing (277 um2
of p-well); it now carries those of the drawn island, 646 um2 of p-well and
930.2 um2 of deep n-well, as the macro does.

31 Three causes of the stress from EN to READY
----------------------------------------------

A run of the first 10 us of load20 at each corner, schematic with stage 2
extracted and the stage nodes saved, shows a different cause at each corner
of wake_stress (1.0326, 1.0206 and 1.0203):

- tt: the plates fall to -59 mV at 1.37 us. The clock runs from EN, but the
  soft-started header holds VPUMP near 0 V for about 1 us, so no driver
  holds a plate high, and each gate kick of the drivers and the equalising
  switch stays on the plates. The PMOS drivers' gates stand at VDD over them.
- slow_cold: a plate falls to -33 mV at 3.68 us, with VPUMP at 1.3 V. The
  high plate's edge is still unfinished when the drivers let go (1.16 of
  1.31 V), and as EQ starts both plates and their top plates fall 20 to
  60 mV together: the equalising PMOS, twice the NMOS's width, takes its
  channel charge from them. The low plate goes below VSS.
- fast_hot: 2.02 V from a stage 2 switch gate to its top plate at 4.98 us.
  While V1 leads VOUT (by 0.2 to 0.43 V until 5.2 us) no top plate rises
  above V1, so the bleeders of note 24 stay off. V1 falls 0.2 to 0.3 V
  within a clock period as the bypass passes its charge to VOUT, the gate
  keeps its level 0.3 V above V1, and its boost lifts it 1.83 V over V1 and
  2.02 V over its top plate, which the falling plate has taken below V1.

A third attempt held the pump until the arming delay ends, 16 clock periods
after the release, when VPUMP is about 0.6 V at every corner (RUN from
``armed`` instead of ``enabled``). A load20 run at tt gave wake_stress 1.0188
and device_stress 1.0168, with READY at the same 7.12 us, but the halves of
its regulation window then differed by 5.21 mV, over the 5 mV that
glodub.measure allows, so the run gave no figure. It cures only the first
cause, so it was not kept. wake_stress stays listed after three attempts
(notes 23, 24 and this one). The second cause needs the equalising pair's
charge balanced, or the plate edges finished, at the lowest VPUMP; the
third, a reset of each boost gate to VIN that does not rely on a top plate
above VIN. Both are changes to the drawn stage.

32 Two more attempts at the plates' kick past VDD
-------------------------------------------------

Runs of a scratch deck from a regulated start, 4 us with steps of at most
50 ps, read from 1.5 us, gave the highest bottom plate at 1.8307 V at tt and
2.0109 V at fast_hot with stage 2 extracted (load20 after READY: 1.8279 and
2.009 V, so load20's steps resolve the kick), and 1.8134 and 1.9935 V on
stage 1's plates: both stages' plates pass VDD. On the stage 2 schematic,
which lacks the extracted wiring capacitance and so takes larger kicks, the
same deck gave 1.881 V and 2.057 V. Two cures were tried there:

- Half-size devices with both diffusions on each plate, to take back the
  charge of the driver that lets go. Gated by the other plate's driver
  commands, which move the other way, they raised the lowest plate from
  -63.5 to -35.0 mV at tt but lowered the highest only from 1.881 to
  1.869 V: those commands move about 0.5 ns before the PMOS driver lets go,
  while the plate is still held. Gated by each driver's own gate through an
  inverter, they acted 0.1 to 0.2 ns after the kick had peaked (1.858 V at
  tt, 2.015 V at fast_hot) and then took the plate 67 mV below VPUMP, more
  charge than the driver had left on it.
- A slower turn-off of the PMOS drivers, whose gate pull-ups were cut to
  0.42 um (stage 2) and 1 um (stage 1), so that more of the channel charge
  leaves through VPUMP: stage 1's plates fell from 1.8144 to 1.8068 V at tt
  and from 1.9945 to 1.9872 V at fast_hot, still over VDD.

Neither was kept. In every one of these runs VPUMP itself rose 1.8 to 2.4 mV
over VDD, as the plates return charge through the PMOS drivers that the
header does not take back, so a plate held at VPUMP stands over VDD even
without a kick. device_stress needs the high plate level held below VDD by
more than the kick, a change to the header and to both stages' drivers; it
stays listed with these attempts (notes 7, 11, 16, 23 to 25 and this one).

33 A line through two held levels put the pump above 3 VDD
----------------------------------------------------------

The first model fit held VOUT at two levels with the clock held on and read
the pump's output current at each, for Ro and the open-circuit level V∞ of
the model's line. At tt it delivered 207.2 uA at 3.0 V and 151.7 uA at
4.0 V, then 160.3 uA at 3.8 V and 139.3 uA at 4.2 V, which put V∞ at 6.73 V
and 6.85 V, above 3 VDD (5.4 V), where the model's form cannot reach. The
pump's current stays near 140 to 170 uA from 3.5 to 4.2 V and falls
steeply above, so no line through two points in that range describes it.
The fit now takes V∞ from two levels held 0.6 and 0.3 V under 3 VDD (47.5
and 8.8 uA at 4.8 and 5.1 V at tt, V∞ 5.168 V), and Ro from the time that
the open-loop step response at 20 uA takes from 3.0 to 3.92 V, the last part
of every wake-up (1.207 us at tt, Ro 9.62 kohm).

34 A three-point exponential fit failed at both extreme corners
---------------------------------------------------------------

A second fit took three one-period means of the open-loop step response, at
4.9, 7.4 and 9.9 us, as an exponential. It gave Ro 9.35 kohm and V∞ 5.386 V
at tt, but 5.336 V at slow_cold, above 3 VDD (4.86 V), and at fast_hot an Ro
of 7.77 kohm, under the slow-switching limit N/(2 f C) of the nominal 12 pF.
The response is no single exponential, and the MIM density is 11% above its
typical value at fast_hot. The fit of note 33 replaced it, with C and Cres
scaled by the MIM density that the header bench measures on a 100 um unit
(2.006, 1.782 and 2.241 fF/um2 at tt, slow_cold and fast_hot).

35 The model pumped before the switches could
---------------------------------------------

The model first moved charge as soon as the soft-started VPUMP rose, and its
wake-up at tt came 9.2% early (5.555 against 6.121 us). In the pump bench and
in the macro's wake-up alike, VOUT passes 20 mV only when VPUMP reaches
0.913 V. The model now passes no charge below V_START, that level as the
pump bench measures it, and came 6.0% early with the fit of note 34.

36 The pump bench's operating point failed under KLU
----------------------------------------------------

With KLU, the operating point of the pump bench's held run, VOUT held at
4.8 V while EN is low, failed both gmin steppings, and a behavioural
resistor of the phase generator raised an expression error before source
stepping converged. The model bench treats any error line as a failed run.
The pump bench now uses the default solver, as the other short benches do.

37 The trip ramp ended inside the output band
---------------------------------------------

The trip bench ramped VOUT between 3.9 and 4.1 V, inside the 3.88 to 4.12 V
band, so a trip centre outside the band gave no measure at all, and a
divider slip could fail trip_center only as a void run. The ramp now runs
from 3.7 to 4.3 V at 30 mV/us, so a comparator delay of 30 ns still moves a
trip by under 1 mV, and a centre up to 0.28 V off is measured.

38 The first model never pumped, and its duty-cycled record ended short
-----------------------------------------------------------------------

The model first took the comparator's decision in a block that waited on
VOUT. After EN, VOUT sat at 0 V with no event, so the decision stayed at its
power-down level, CMP stayed high and RUN never rose. The decision is now
taken in the model's time step. In the same first runs READY stayed
unknown: the testbench set EN low in its declaration, so the controller's
asynchronous reset saw no edge. EN now starts unknown and falls at 1 ns.
The first duty-cycled record ran 1 us past its last whole period, so it
held an EN rise with no READY after it and the record failed. It now ends
at the last whole period.

39 Where the power-down stress was set
--------------------------------------

Scratch runs of powerdown, pdhold and load20 at fast_hot on the sources of
df79b2d, schematic with stage 2 extracted and every stage node saved, put
each missed figure at its own instant:

- powerdown: as EN fell at 12 us, V1 fell from 3.49 to 2.27 V within 28 ns
  while VOUT stayed at 3.98 V, so stage 2's top plate TB stood 1.71 V over
  V1. Stage 2's boost node NGA was left at 3.26 V and stayed near 2.98 V
  while V1 fell to 0.14 V, 2.84 V across XMNA's gate and source at the end
  of the power-down. The row was set 0.32 us after EN rose again at 25 us:
  stage 1's first boost edge lifted NGA to 4.64 V with V1 at 0.14 V, 4.50 V
  across XMNA (2.27 VDD). The re-enable sets the row, not the entry.
- pdhold: V1 fell from 3.93 to 2.81 V within 18 ns of EN falling while
  VOUT was at 5.70 V, 2.89 V from V1 to VOUT across stage 2, then NGA kept
  3.20 V while V1 fell to 0.17 V. The 1.531 is XMNA's gate to source at the
  end of the run, 10 us after EN fell.
- load20: wake_stress 1.020 is XMNA's gate to drain at 4.98 us, NGA at
  4.89 V over a top plate TA pulled to 2.87 V, with V1 at 3.06 V. NGA stood
  0.2 V over V1 before its boost, because V1 fell within the period and
  nothing returned the node to it.

Both power-down figures come from one mechanism: a boost node keeps its
charge while V1 moves without the clock. The collapse of V1 at entry is the
bottom plates all pulled low at once (note 17).

40 The first boost node reset stood outside VDD of its own node
----------------------------------------------------------------

Each stage now resets both boost nodes to VIN while STOP is high (XRSA and
XRSB), with their gate RG lifted from VIN through XCR and clamped by two
diodes. In the first version RG was held only by diodes in both
directions, so in the run it rested anywhere from an lvt threshold below VIN
to two thresholds above it, 0.44 V over V1 after a fall of V1 at fast_hot.
The clamps were too weak to take STOP's full step at once, and STOP reached
RG before the boost clocks had fallen. A short power-down at fast_hot
(schematic) then put 2.07 V across XRSA at entry and 2.36 V at the
re-enable, where a node boosted 3 ns after STOP fell met RG still 0.6 V
under V1. Three changes closed it: XRLA and XRLB hold RG at VIN whenever
either boost node is high, so RG rests at VIN while the stage pumps; the
phase generator's STOPD lifts RG one lag after the boost clocks fall and
lets it go before they may rise; and XCR was cut to 23 fF, so RG rises
0.65 VDD, with clamps of 1 um. Extracted, no reset device has since stood
more than 0.98 VDD in any power-down bench at fast_hot.

41 A held plate drained VPUMP, and a slowly released one went below VSS
-----------------------------------------------------------------------

Power-down first held every plate as the last transition set it (scratch
runs, schematic, fast_hot). From the clock-held level V1 then stood 2.04 V
over VPUMP: the start detector's sink, on in power-down, drained VPUMP
0.65 V in 1 us while V1 had not yet moved. Its replica now has PD on its
gate. A second version released the high plates through long NMOS of
about 3 uA. V1 then followed VOUT down as planned, but once a plate reached
VSS the output's fall, 2 V/us through the bypass, dragged it to -0.47 V at
fast_hot and -0.56 V at slow_cold, since 3 uA cannot hold 24 pF against
that. With the plates held and the replica off, the pull-ups lost the high
plate once VPUMP fell near their threshold and V1's fall took it to -0.39
and -0.52 V. Stage 1 now holds its plates until PDL, 1.4 us after PD, when
VOUT is below V1 and the collapse of V1 onto stage 1's top plates costs no
stress, and stage 2 takes its plates low on STOP, so that VOUT's fall
reaches VPUMP through no held capacitor.

42 A 20 um NMOS failed the kit's model check at ss and -40 C
------------------------------------------------------------

The stage2 bench stopped at 7 ns at slow_cold with the long pull-downs of
note 41 drawn as one nfet_01v8 of l = 20 um: the kit's bin for that length
gives a negative Pclm at ss and -40 C, which ngspice rejects or meets with
a time step collapse. Two devices of 10 um in series ran at every corner.
Those devices have since gone with the scheme that used them.

43 The header's soft-start capacitor lifted VPUMP at power-down
---------------------------------------------------------------

With the plates held, power-down from the clock-held level put a stage 1
plate at 2.030 V at fast_hot and 1.674 V at slow_cold, 50 mV over VDD. PD
pulls the header gate up within about 20 ns, and the 1.2 pF Miller
capacitor XHMC carries that edge onto VPUMP, which the header no longer
holds. XHMK, the same capacitor from VPUMP to PDB, whose fall now matches
the gate's rise, takes the charge back: the highest plate of the same run
at fast_hot became 1.980 V.

44 The first boost after a short power-down kicked a plate below VSS
--------------------------------------------------------------------

A top plate left low in power-down floats once its NMOS switch is reset,
and VIN moves under it: after 0.3 us of power-down at fast_hot, stage 1's
low top plate stood 0.13 V over VPUMP. The boost that followed STOP's fall
discharged it through the switch, and the driver that holds its bottom
plate carried 0.7 mA, so the plate went to -80 mV, and stage 2's to
-115 mV. The boost clocks now wait for the first transition after STOP
(KEN in the phase generator), which lifts that plate, so its surplus is
delivered as pump charge.

45 The start level does not keep the stage 1 drains from conducting
-------------------------------------------------------------------

The pump now waits until VPUMP clears a replica of the switch PMOS (1.27,
1.14 and 1.03 V at ss and -40 C, tt and ff and 125 C), but load20 on the
extracted macro still gave drain_forward_ua of 572 uA at tt, 606 uA at
fast_hot and 708 uA at slow_cold, against 518, 511 and 706 uA before. At
slow_cold the peak came at 4.2 us, 0.6 us after the start, with VPUMP at
1.56 V: the lifted top plate stood 0.92 V over V1, and its PMOS saw only
0.82 V from its gate, the opposite top plate held at VIN. A cross-coupled
PMOS has VIN on its gate, so while V1 leads VIN by less than its threshold
less a junction drop, about 0.3 V at ss and -40 C, the lifted plate passes
its charge through the drain junction whatever VPUMP is. With the start
level wake_stress at tt went from 1.0326 to 1.0205, since no plate moves
while VPUMP sits near 0 V (the tt cause of note 31), and READY came at the
same time as before at all three corners. The cure
left is a start-up boost of the PMOS gates below VIN, as in the reference
paper's Fig. 3. drain_forward_ua and top_plate_forward_mv stay listed.

46 A false divider solution voided the powerdown bench at fast_hot
------------------------------------------------------------------

With the new stage nodes, the operating point of the powerdown bench at
fast_hot under KLU passed through a point at which the divider's poly
resistor body model raised 9.2e247 to a power, an ngspice error that voids
the run although the transient went on. load20 and powerdown now start
from an initial condition with VOUT, V1 and VPUMP at 0 V, the state that
power-down leaves and that EN's first rise meets.

47 The resets grew stage 2's p-well past the junction's budget
--------------------------------------------------------------

The boost node resets sit in stage 2's p-well, which grew from 646 to
880 um2, and the typed-in junction with it. load20 at fast_hot then gave
wake_pwell_forward_ua of 100.09 uA against 100, with V1 leading VOUT by
about 0.45 V in the first transitions after the start. The start-up bypass
is now 150 um wide, which takes stage 1's surplus about 40 mV nearer VOUT
and brings the p-well to 1040 um2.

48 Low-threshold stage 1 switches cut the drains and the efficiency
-------------------------------------------------------------------

As a second attempt at the drains of note 45, stage 1's PMOS switches were
made pfet_01v8_lvt of 70 by 0.35 um (its shortest length) on a scratch copy
of 7c3e75a, and load20 was run at slow_cold and fast_hot with stage 2
extracted. drain_forward_ua fell from 708 to 257 uA at slow_cold and from
606 to 9.8 uA at fast_hot, but efficiency at fast_hot fell to 38.7% against
50%, wake_stress rose to 1.050 and 1.071, and wake_pwell_forward_ua at
fast_hot rose to 233 uA: the switches leak and revert at 125 C. Not kept.

49 What the short and clock-stopped power-downs still show
----------------------------------------------------------

The sign-off run of 46e6b1a left three findings in the new benches:

- pdshort at tt put a stage 1 bottom plate at -0.19 V 0.43 us after EN rose
  again. The header reopens through its soft start while the pump, whose
  start level VPUMP still clears, runs at once, so VPUMP sags until V1
  stands over twice VPUMP and a lowered top plate discharges into VPUMP
  through its switch. Holding the start until the header conducts would
  cure it, at a cost in wake-up not yet measured.
- pdclk and pdshort at fast_hot, with EN falling 8 ns after a CLK edge,
  gave 2.27 V from a stage 2 boost node to V1 (scratch run with the stage
  nodes saved). The node had stood there since 0.5 us: both benches start
  from an initial condition, V1 overshot VOUT at the first transition and
  fell back by 0.8 V while the node stayed boosted through a pause. The
  figure belongs to the bench's start, not to the power-down; a start that
  reaches regulation from power-down is the mend, not yet made.
- pdshort at slow_cold ended at 6.5 us before READY, so its rows gave no
  figure. EN now falls at 2 us and the run ends at 8 us, and pdclk starts
  its power-down at 2 us as well.

50 The pump restarted before the header conducted
--------------------------------------------------

After a short power-down VPUMP still clears the start level, but the soft
start holds HGATE near VDD for about a microsecond, so the pump ran from the
decoupling capacitors alone (note 49). The start now also needs HON, from a
replica of the header at its own length. A replica of 0.42 um against the
start detector's sink fired only once VPUMP neared VDD, because in the soft
start the header carries a few hundred microamps at most: load20 at tt on a
scratch copy gave wake_up 6.62 us against 6.12 us and drain_forward_ua
1240 uA against 585 uA. A replica of 6 um, a 20th of the header, against a
1 uA unit of the bias mirror fired at about 20 uA and cost no wake-up
(6.12 us at tt, 8.22 us at slow_cold), but after a short power-down the pump
then ran while the header still carried little, and VPUMP sagged by 0.22 to
0.24 V, so that V1 again stood over twice VPUMP at the first transitions and
a plate went to -44 mV at tt and -71 mV at slow_cold (scratch runs of
pdshort). The replica is now 2.4 um, a 50th, and fires at about 50 uA:
pdshort_stress 1.0175 at tt and 1.0192 at slow_cold on scratch runs, with
READY 2.52 and 3.32 us after EN. The benches of pdshort and pdclk also start
with VOUT at 3.75 V and V1 at 1.7 VDD, below regulation, so that the pump
refreshes every boost node before the first pause, and the boost node of
note 49 is gone.

51 A plate freed by the reset fell at the final pull-down's speed
-----------------------------------------------------------------

With the stage nodes saved, pdclk at fast_hot put stage 2's BB 74 mV below
VSS 3 ns after EN fell: STOP took the delivering plate BA down through the
final pull-down, and with both switches reset its top plate carried no
charge, so the plate fell 0.86 V in 0.2 ns and the top plate's edge reached
the other plate through the switches' gates. Stage 1 did the same at PDL,
34 mV at fast_hot. STOP and PDL now turn the pull-ups off at once and lower
the high plate through a weak device of 0.42 by 1 um, about 1 V/ns in stage
2 and 0.1 V/ns in stage 1, and the final pull-downs follow on STOPL and PDLD,
each a long NMOS into a gate capacitor. With PDLD's capacitor at 34 fF the
pull-down came 8 ns after PDL at fast_hot, before stage 1's plate had
fallen, and the other plate still went 37 mV below VSS; it is now 0.2 pF.
A scratch run of pdclk with PDL, PDLD, STOPD and STOPL saved gave PDLD 32 ns
after PDL at fast_hot and 42 ns at slow_cold, and STOPL 9.5 and 11.7 ns
after STOPD. The weak devices alone let the discharge pull a plate
0.19 V below VSS (scratch run at fast_hot), so the hand-over stays. Scratch
runs of pdclk with stage 2 extracted gave 1.0048 at tt (CLK stopped low),
1.0035 at slow_cold and 1.0071 at fast_hot (CLK stopped high), from 1.039,
1.031 and 1.145; what is left are plates 6 to 14 mV past their rails at the
last transition before EN falls and at PDLD, the mechanism of device_stress.

52 The header's kick cancellation moved a whole edge early
----------------------------------------------------------

XHMK was to take back the charge that HGATE's rise puts on VPUMP at
power-down, but it was driven from PDB, which falls first and makes HGATE
rise: with HGATE and PDB saved, pdclk at slow_cold showed PDB down from 2046
to 2058 ns while the header was fully on and returned the charge to VDD, and
HGATE rising from 2058 to 2080 ns while VPUMP rose by 52 mV. XHMK now hangs
from HGK, which an NMOS matched to XHUP pulls down as HGATE rises. With it,
the held stage 1 plate stayed at 1.6174 V at slow_cold (VDD 1.62 V), and
VPUMP fell 0.16 V below VDD at fast_hot, where the header stays on for more
of HGATE's rise; a VPUMP under VDD only lowers the held plate. A slower PDB
(0.42 by 2 um pull-down) was tried first and moved both edges together,
which left 42 mV.

53 Start-up NMOS switches from the boost nodes reverted their charge
--------------------------------------------------------------------

As a third attempt at the drains of note 45, each top plate got an NMOS of
4 um (2 um in stage 2) to its stage's output, gated by the opposite boost
node, which stands at VIN + 0.81 VDD while the plate delivers, so that the
device conducts at start-up, while V1 leads VIN by less than a threshold,
and is off in regulation. load20 at tt with both stages as schematics
(scratch copy) gave drain_forward_ua 369 uA against 647 uA and
top_plate_forward_mv 925 mV against 924 mV, but wake_stress 1.334, with a
bottom plate at -0.60 V: an NMOS conducts both ways, and while the lifted
plate is still rising after EQ the boost node is already high, so V1 ran
back into the plate. Not kept. A start-up switch must conduct one way only,
as the PMOS does, so the cure left is the PMOS gate boost of the reference
paper's Fig. 3.

54 A wider stage 1 bypass raised the plates' kick after READY
-------------------------------------------------------------

Scratch runs of the powerdown bench at fast_hot put stage 1's p-well at
97 to 102 uA at the restart, near its 100 uA limit, with a start-up replica
of 6 um. As a cure the stage 1 start-up bypass was widened from 40 to 80 um,
with the typed-in p-well scaled by the same area. load20 at fast_hot gave
stress_ratio 1.042 against 1.012, a bottom plate at -83 mV after READY, and
was not kept. With the replica at 2.4 um the .ci/run of 77f1776 gave
pwell_forward_ua 80.0 uA and wake_pwell_forward_ua 80.3 uA at fast_hot with
the 40 um bypass, 20% under the limit; the cause of the plate's kick with
the wider bypass was not traced.

55 A start-up PMOS with a boosted gate does not reach EQ's lift
----------------------------------------------------------------

The instant of top_plate_forward_mv, read on scratch runs of load20 with the
stage nodes saved (stage 2 extracted), is the EQ before a plate's rise. At
tt, 4.83 us after the start, VOUT stood at 2.21 V and V1 at 2.67 V: the
start-up bypass carries VOUT's charging current 0.46 V below V1, so the
low top plate, held at V1 by its NMOS, already stands over VOUT. EQ then
lifts it by about half of VPUMP while its NMOS is off and its PMOS, whose
gate is the falling opposite plate, has not yet turned on, and the plate
stood 0.92 V over VOUT with its drain junction conducting. At fast_hot the
peak, 0.79 V, came at the same phase, 4.78 us after the start, with VOUT
0.2 V under V1.

As the third attempt, each stage 2 plate got a second PMOS switch of 20 by
0.2 um to VOUT whose gate is boosted to about 0.7 VDD below VOUT, from its
own 98 fF capacitor and a cross-coupled PMOS pair, while the plate's pull-up
command is high and READY is low (the reference paper's Fig. 3, one side).
load20 at tt on a scratch copy with stage 2 as a schematic gave
top_plate_forward_mv 782 mV against 939 mV for the unchanged schematic,
READY 0.5 us sooner, but drain_forward_ua 998 uA against 711 uA and
wake_stress 1.273 against 1.115: the stronger stage drew V1 down 0.4 V
under a boosted NMOS gate (2.03 V across it). The boosted PMOS conducts
only while the pull-up command is high, and EQ's lift comes before that; a
gate boosted through EQ as well would conduct from VOUT back into the plate
once VOUT has passed V1. Not kept. The row needs VOUT to stay at or over
V1 through the start, a bypass of lower drop than the low-threshold diode,
which was not attempted. The unchanged schematic's wake_stress of 1.115
against the extraction's 1.018 was not traced.

56 Shorter EQ lines raised the p-well current at power-down
------------------------------------------------------------

eqsave meters every supply branch (benches/glodub_branches.spice). A
scratch run at tt with the first half shortened put the phase generator at
23.0 uA with equalisation and 16.5 uA without: the EQ and EQB drive costs
6.5 uA, each line about 96 fF of wire and gates switched at 20 MHz.

Tried on a scratch copy and committed as 01f3068, then reverted: the phase
generator between the stages, stage 2's equalising gates at the ends of
their driver groups facing it, the top-level lines at 21 and 14 fF (148 and
91 um of metal 4 at 0.13 fF/um, between Magic's extraction of a 0.3 um line
over field, 0.073 fF/um, and over solid metal 3, 0.19 fF/um), and line
drivers of half phase_drive. A scratch eqsave at tt gave eq_saving 16.18%
(62.52 against 74.58 uA, EQ drive 2.9 uA), and scratch load20 runs left the
stress and junction rows within 0.001 of the sign-off's. The .ci/run of
01f3068, read before it ended, gave pwell_forward_ua 103.2 uA at fast_hot
in the powerdown bench, over its 100 uA limit (80.0 uA before), and
device_stress 1.0215 at tt (1.0133 before); the scratch load20 at tt, which
carried an extra meter, had given 1.0128. The instant of the p-well current
was not found, so the change was reverted.

Also tried and not kept: (1) one EQ line with a two-inverter buffer beside
the gates in each stage; in the drawn stage 2 the buffer's local nets took
107 fF of wiring, because its NMOS and PMOS stand in different groups.
(2) Both stages' gates at half width: EQ drive 2.6 uA, but stress_ratio at
fast_hot 1.028 against 1.012.

57 The power-down block and the comparator went past VDD at every mode change
-----------------------------------------------------------------------------

The stress rows meter the stage devices only. benches/control_stress.spice,
which scripts/control_meter.py writes from the cells, now meters every
1.8 V MOSFET of glodub_powerdown and glodub_comparator, pair by pair of
terminals, and glodub.measure takes the largest voltage held for 1 ns and
the instantaneous peak. The hold keeps out spikes of under a nanosecond on
floating nodes under fast edges, such as SINK's 4.7 V as STOP rose in the
unchanged circuit.

Scratch runs of a 6 us deck (wake-up from 0 V, EN rising at 0.3 us and
falling at 5 us, stage 2 extracted, on top of 761b301) gave 1.157 at tt,
1.214 at slow_cold and 1.169 at fast_hot before any change, from five
nodes, each found with the node and its devices saved:

- HGK. XHKP took it to VDD early in the soft start, and VPUMP's rise lifted
  it 0.25 V over VDD through XHMK for about 4 us (XHKN, XHKP, 1.138 at tt).
- GAIN. Once PD fell, nothing drove it while PBIAS fell through XMS5's gate,
  so it went to -0.30 V (XMS5, XMGP, XMGN, XMC1, XMC3, 1.157 at tt).
- SINK. STOP's fall left the channel charge of the two 4 um sink devices on
  the node between them, -0.78 V at tt (XSK1, 1.214 at slow_cold).
- DET. At power-down, STOP's rise lifted the floating DET to 2.5 V through
  the sink before it conducted (XLN3, XSK1).
- NAND. PDB's fall took it below VSS while XMC2 held CMP at VDD (XMC3).

The fixes, committed as b15ca20 and 6944389 and not in the sources today:
HGK rose through XHKQ and XHKP until HON and was then tied to VPUMP by
XHKV, so it tracked VPUMP; the sink became one long device that is always
on, switched at its foot by a minimum device, and XDCL cleared DET from PD
ahead of STOP; GAIN was tied to PBIAS in power-down, so it moved with XMS5's
gate at both edges. Tied to VDD instead, GAIN stood 45 mV over VDD as PBIAS
rose at power-down, through XMS5's channel.

Each fix exposed smaller excursions of the same kind, found the same way
and fixed in those commits where the scratch runs showed a cure:

- HGATE went 70 to 90 mV below VSS at every pump transition once the
  header was fully on, because XHMC carries VPUMP's dips onto it (XHDR,
  XHUP, XHRP, 1.037 at tt, 1.052 at slow_cold). Three schemes were run,
  and none is kept. XHDN's source on a 0.15 V divider cut the mirror's
  current to about 20 nA, and the header never turned on. A low-threshold
  diode in series with XHDN left a floor of 0.25 to 0.46 V that weakened
  the header, and its foot stood 2.3 V from BIASN at EN. A follower from a
  diode reference held HGATE at about 0.15 V, and the lowest HGATE in the
  scratch deck was 0.10, 0.04 and 0.40 V at tt, slow_cold and fast_hot; in
  the sign-off run of b15ca20 the weaker header took plate_edge_ns at
  fast_hot to 15.02 ns (limit 15), efficiency to 57.64, 60.74 and 51.73%
  (from 58.82, 62.04 and 52.98%) and stage 1's p-well current in load20 at
  fast_hot to 123.6 uA at 3.48 us (limit 100). A scratch run of that
  wake-up without the follower gave 82.0 uA. HGATE's dips need a header
  gate held above VSS without the follower's standing current, or a
  header whose gate does not couple to VPUMP.
- LN3 and LM2, the inner nodes of the start latch's stacks, floated past
  the rails once both devices were off. XLN6 held LN3 from PD, with a
  dummy for the charge it leaves at EN (without one, LN3 went to -0.1 V),
  and XLP6 held LM2 once started. XLN6 first took STOP, which tied LN3
  to VSS until the start and so bypassed HON: after a short power-down DET
  is high at once, the pump restarted before the header conducted, and the
  sign-off run of b15ca20 gave pdshort_stress 1.111, 1.078 and 1.107 with
  READY 2.02 us after EN.
- LN1 floated over VDD when a short power-down ended before PDL, and LRCB
  went 74 mV below VSS as XLCL emptied LRC in 2 ns. XDP1 and XDP2 were
  swapped, XLCL made 4 um long, and dummies took back the clamps' charge.
- With the tail off, the comparator's sources took FOLD2 to 2.08 V at a
  short power-down, and XM7 then drew current from PBIAS through XMCG.
  FOLD2 and FOLD1 were held from PD; FOLD1 had drifted 40 mV below VSS in
  power-down.
- As PBIAS falls at EN, the sources' channels draw FOLD1 below VSS before
  they conduct: 1.037, 1.044 and 1.030 with PBIAS falling in about 0.15 us.
  XCPB slows that fall to about 1 us, which gave 1.012, 1.019 and 1.009.

The sign-off run of b15ca20 showed three faults of that revision. XLN6,
then gated by STOP, tied LN3 to VSS until the start and so bypassed HON in
the set stack: after a short power-down DET is high at once, the pump
restarted before the header conducted, and pdshort_stress rose to 1.111,
1.078 and 1.107 at tt, slow_cold and fast_hot (1.0176, 1.0192 and 1.0149
before). The follower under HGATE cost plate_edge_ns, the efficiency and
stage 1's p-well current at wake-up, as given above. 6944389 holds LN3
from PD instead, with a dummy, and drops the follower and HON's dummy. Its
sign-off run, stopped after its first benches, gave control_stress 1.0525
at fast_hot and wake_control_stress 1.0422 at tt and 1.0541 at fast_hot,
each set by the power-down block during regulation, where the scratch
runs put HGATE's dips (the comparator's share was 1.0122 and 1.0091).
load20 gave efficiency 58.80% at tt and 53.24% at fast_hot, plate_edge_ns
14.86 ns and wake_up 5.22 us at fast_hot (58.82%, 52.98%, 14.86 ns and
5.12 us in the run of 77f1776). The run's instantaneous peak at EN's fall
was 8.7 VDD for under 0.2 ns, on a node that was not identified. In the powerdown bench at fast_hot, however, pwell_forward_ua
rose to 103.97 uA, over its 100 uA limit (80.0 uA in the run of 77f1776).
A row once met must not be missed, so the circuit is back at 761b301's and
the five rows stand in signoff/pending with the scratch figures of the
unchanged circuit. The fixes are in 6944389 for the next attempt.

The instant was then read on scratch copies of the powerdown bench at
fast_hot, 761b301 against 6944389, with the junction currents, VPUMP, V1,
VOUT and STOP saved. Both peaks are stage 1's p-well at the first pump
transition after the re-enable's start: STOP fell at 27.090 and 27.085 us,
and the first transition drew V1 down 50 ns later in 761b301 (VPUMP 0.89 V,
V1 0.46 V, 57.6 uA at 27.135 us) but 100 ns later in 6944389, after VPUMP
had risen further (VPUMP 0.83 V, V1 0.35 V, 0.48 V forward, 104.0 uA at
27.184 us). The start came 4.4 ns earlier and the first transition a half
period later. The junction's margin at the start therefore rests on which
clock edge follows STOP, the start-up junction of the architecture's
Section 10.4, and a start that cannot land just before a clock edge, or a
start level that keeps V1 within a diode of VPUMP at the first
transition, is where the next attempt begins.

The comparator's fixes alone, on 0e77a97, were run through the sign-off as
far as load20, powerdown and pdshort before it was stopped. At fast_hot they
gave pwell_forward_ua 103.3 uA in the powerdown bench and 105.3 uA in
load20 (79.8 and 80.3 uA before) and device_stress 1.0318 (1.0123), with
the other load20 figures within 0.4% of before and control_stress still
1.135 to 1.214, set by the power-down block. A comparator whose output
settles at a different moment of the start moves the first transitions as
much as the latch did, so the start-up junction margin at fast_hot must be
mended before either block's fixes can land.

58 The control fixes with a wider bypass and a header-gate clamp
----------------------------------------------------------------

The fixes of note 57 were run again with three changes meant to let them
land; the circuit is in a3219a0 and not in the sources. Every figure in
this note before the sign-off paragraph comes from scratch runs of single
benches on the schematic with stage 2 extracted, most of them with one
meter a device and the blocks' nodes saved; those decks carried more
sources than the benches, which moves some figures by their spread
(plate_edge_ns by up to 0.3 ns).

Stage 1's p-well at the start. With the fixes, the powerdown bench at
fast_hot gave 104.0 uA on stage 1's p-well at the re-enable's first
transition, with V1 0.48 V under VPUMP. The bypass XBYP, an lvt diode of
40 um, carried V1's and stage 2's start-up charge at too large a drop; at
80 um the same run gave 41.9 uA there. The bench's figure, 78 to 79 uA, is
then stage 2's p-well 0.8 us later, as it was before the fixes.

HGATE below VSS in regulation. Four clamps were run:

- An inverter on PDB reading HGATE, driving a 3 um NMOS clamp. HGATE still
  went 37 mV below VSS under the 150 mV droops of the wake-up, and the
  clamp closed during the soft start, at VPUMP 1.52 V at tt, when a droop
  took HGATE to the inverter's trip. At slow_cold drain_forward_ua rose
  from 689 to 1094 uA.
- The same with a 12 um clamp and a lower trip: HGATE stayed within 10 mV
  of VSS, but at slow_cold, where the header's gate stands at 0.5 to
  0.67 V through the soft start, the clamp closed with VPUMP at 1.16 V
  (1156 uA), and at tt its half-switched gate was kicked 0.11 V below
  VSS.
- The inverter's PMOS on VPUMP: a droop moves VPUMP and HGATE together,
  and drain_forward_ua at slow_cold read 682 uA.
- A long PMOS on VPUMP against a 0.4 uA unit of the bias mirror, with two
  inverters to a 20 um clamp. In a DC run of the detector alone, with
  VPUMP at VDD, it trips at VPUMP - HGATE of 1.30, 1.37 and 1.39 V at
  fast_hot, tt and slow_cold. Without a dummy, the clear device's charge
  took the detector's node 52 mV below VSS at every EN (pdshort at tt
  1.0286); a dummy took it back (1.0211).

GAIN at power-down. When GAIN is low as EN falls (pdhold, and pdshort at
tt), XMCF took XM7's gate from 1.7 to 1.9 V to VSS in under 1 ns and drew
GAIN 0.13 to 0.16 V below VSS, where the 0.42/0.5 um XMCG, with 0.57 to
0.88 V on its source, held it for over 1 ns. XMGD on PD rather than on a
gate after PDB changed nothing by itself (pdhold 1.0244); XMCG at
1/0.35 um gave 1.0096. XMCF at 4 um length took pdshort from 1.0211 to
1.0149, but a sign-off run of that circuit, stopped after load20, gave
wake_control_stress 1.0205, 1.0202 and 1.0174 at tt, slow_cold and
fast_hot, 45 to 90 ns after EN rose, where the scratch runs with a minimum
XMCF had nothing over 1.005. A long clamp and its dummy each have about
14 fF of gate over the channel, whose charge they move onto FOLD2 a gate
apart; the instant was not read with the nodes saved, and a3219a0 has a
minimum XMCF.

FOLD1 at EN. A 2 pF XCPB, in place of 1 pF, cut FOLD1's dip as PBIAS falls
from 22 mV to 13 mV (load20 at tt, 1.0122 to 1.0071). The runs with it gave
pdshort_ready 3.32 us and pdshort_stress 1.037 to 1.039 at tt, against
2.22 us and 1.019 to 1.021 in the runs with 1 pF; those runs also differed
in the clamp, so the cause was not isolated, and 2 pF was not kept.

The sign-off run of a3219a0 (signoff run signoff/glodub.toml in the
developers' checkout) was stopped after 64 minutes, with load0 at tt and
fast_hot, pdhold, reenable and part of pdclk not finished. Its control
figures were 1.0121, 1.0218 and 1.0129 (powerdown bench, tt, slow_cold,
fast_hot), 1.0121, 1.0229 and 1.0090 (load20), 1.0198, 1.0114 and 1.0058
(pdshort), 1.0197 at tt and 1.0105 at slow_cold (pdclk), against 1.13 to
1.27 before; the comparator set most of them (FOLD1 at EN, and at
slow_cold in regulation, where a scratch run put GAINB 46 mV below VSS at
a slow fall of GAIN), and HGK 26 mV below VSS just after power-down set
fast_hot's. pwell_forward_ua read 4.52, 0.049 and 78.3 uA, and every row
of the specification that was met before and that the run finished was
met. But the stage stress rose:
device_stress 1.0351 at tt (1.0133 before), set by a bottom plate at
-63 mV at 26.12 us in regulation, where the scratch runs of the same
circuit with more meters had given 1.0136; pdshort_stress 1.0206, 1.0239
and 1.0301 (1.0176, 1.0192 and 1.0149). load20's ripple at tt read 88.3 mV
(67.0), efficiency 58.24, 61.75 and 52.74% (58.82, 62.04 and 52.98%),
plate_edge_ns 14.90 ns at fast_hot (14.86) and eq_saving 11.25% (11.38%).
load0 at tt and fast_hot had run 64 minutes without finishing; with
4f0259c's circuit they took 39 and 34 minutes in the .ci/run of 6f846e0,
and load0 at slow_cold took 22 and 25 minutes in the two runs. The cause
was not found.

The stage stress figures may not rise, so the circuit stays at 4f0259c's
and the control rows stay in signoff/pending with their earlier figures.
The decision rests on one sign-off run of the change against the .ci/runs
of the baseline, in the same benches with the same meters; neither was
run a second time, so the figures' own spread for this change is not
known. The scratch deck's 1.0136 against the sign-off deck's 1.0351 for
device_stress at tt, on the same circuit, is a spread of that size, so
that rise alone would not carry the decision; pdshort_stress at fast_hot
(1.0149 to 1.0301) has no second run of either circuit beside it.
The next attempt starts from a3219a0: the plate at -63 mV and the slow
load0 steps are to be read with the stage nodes saved. One cause that was
not tested: held by XHDN alone, HGATE followed VPUMP's droops, so the
header's drive rose in each droop, and the clamp removes that.

59 The comparator's clamps let go before its bias had settled
-------------------------------------------------------------

A stage stress row may rise by less than a tenth of its figure where the
worst device of the macro falls, so the circuit of a3219a0 (note 58) was
taken up again. Its slow load0 runs were read first, on scratch
copies of load0 at tt run for 25 us with VOUT, CMP, GAIN, PBIAS, VPUMP and
HGATE saved, beside 4f0259c's circuit in the same deck. In a3219a0 GAIN was
tied to PBIAS in power-down, and XCPB, 1 pF, slowed PBIAS's fall to about
1 V/us. GAIN therefore stood at VDD, and CMP ordered pumping, until the
comparator's bias had settled 1.7 us after EN; from 3.85 V at no load the
pump took VOUT to 4.58 V, where only the 0.3 uA divider drains it. VOUT
fell 1.7 mV/us from there, so the first burst would have ended about
300 us later. 4f0259c's comparator
decided 0.3 us after EN with VOUT at 3.87 V and ended the first burst at
4.05 V. pdshort starts in the same way, from 3.75 V: at tt a3219a0 took
VOUT to 4.26 V before EN fell, where the first version of the change below
peaked at 4.04 V, and so entered the short power-down with more charge on
the stages.

The comparator now holds GAIN and both folds at VSS through power-down,
so CMP orders no pumping until the comparator has decided, and lets them
go only once its bias has settled. XBRP, a PMOS on PBIAS of two fifths of
a source unit, outdraws XBRN, an NMOS on BIASN of a fifth of a mirror
unit, once PBIAS is within tens of mV of its level. BR then rises, and
three inverters after it give the clamps a sharp edge, BRC, and their
dummies an edge a gate later, BRD. XCPB is gone. The steps, each from a
3 us scratch run of load0 with the comparator's nodes saved, held minima
over 1 ns:

- Clamps driven from BRB, the first inverter after BR, whose edge follows
  BR's slow rise: GAIN -7.7 mV at slow_cold at the release; driven from
  BRC, -0.1 mV. A narrower clamp on BRB left BRB itself 5.2 mV below VSS,
  and no dummy left GAIN at -29.7 mV.
- XBRP and XBRN at 0.2 and 0.1 uA: BR -6.7 mV at slow_cold as PBIAS fell
  through XBRP's gate; at 0.4 and 0.2 uA, -1.6 mV.
- GAINB, a minimum inverter of GAIN for XMSB's gate, went 34 mV below VSS
  at its lowest at slow_cold as GAIN fell slowly through the trip (46 mV
  in load20 of a3219a0); XMSB now takes CMP, which is GAIN inverted while
  PDB is high and carries the wire to the controller, and CMP's held
  minimum was -2.3 mV.

With the change the comparator decided 0.29 to 0.34 us after EN at the
three corners, GAIN, FOLD1 and FOLD2 stayed within 0.2 mV of VSS, and the
first burst of load0 ended at 4.02, 4.03 and 4.12 V at tt, slow_cold and
fast_hot.

XHKP's channel charge, pushed onto HKM as PDBB rose, took HKM 0.72 V over
VDD, forward-biasing XHKQ's drain for about a nanosecond at every
power-down entry (pdshort at tt). XHKD, a dummy of XHKP on PDB, takes it
back; HKM now peaks 0.22 V over VDD for 0.2 ns at EN.

XHCL, the clamp that holds HON low in power-down, had no dummy, and its
channel charge held HON 20 mV below VSS for over 1 ns at EN at slow_cold,
across XHRP and XLP5. In the .ci/run of 2f024e2, load20 and the powerdown
bench gave 1.0120 and 1.0130 at slow_cold 0.5 ns after EN, the instant of
HON's dip in the scratch runs. XHCD, a minimum dummy on PDB, took HON's held
minimum to -0.2 mV in the 3 us scratch runs; HON rises 80 to 120 mV at EN,
far under XLN5's threshold.

load0 at tt in the .ci/run of 2f024e2 ran to its end in 54 minutes but gave
no value: with KLU the plain Newton iteration of its operating point
overflowed a res_xhigh_po's body expression in the phase generator and
printed an error, before gmin and source stepping converged. The same deck
on 5d36a34 converged at once, so whether it overflows follows the circuit.
load0 now starts its operating point from gmin stepping (option noopiter),
which reached the same operating point at tt in a 20 ns scratch run.

The .ci/run of 4a9d201 in a clean clone was green in 4697 s (78.3 minutes),
with eqsave taking about 58 minutes and load0 45 to 51 minutes. The five control_stress rows read
1.005 to 1.021 against 1.13 to 1.27 with 4f0259c's circuit, and still miss:
HGK below VSS 20 ns after EN falls at tt and fast_hot, VPUMP over VDD in
pdhold, and at slow_cold the comparator as BR lets its clamps go in pdshort
(1.0210). Every row of the specification that was met is still met,
pwell_forward_ua included (78.2 uA at fast_hot). The stage stress rows
moved by less than a tenth of their figures: wake_stress 1.0210, 1.0264 and
1.0159 (1.0177, 1.0199, 1.0229), powerdown_stress 1.0282 at slow_cold
(1.0217), pdshort_stress 1.0224 at slow_cold (1.0192); the instants of
those rises were not read. This is the third recorded attempt at these
rows, so they stand in signoff/pending with these figures.

60 Run time of the macro benches and the slow_cold wake-up kick
-----------------------------------------------------------------

The .ci/run of 4a9d201 took 78.3 minutes against the 45 minutes that the
run-time budget allows. Scratch runs of the first 25 us of load0 at tt, two
at a time on this machine, show that the circuit of design notes 59 is not
what slowed it: 277 s against 268 s for 218a6f7's circuit, with 17378 and
17306 accepted time points. Device evaluation takes three quarters of the
time. In the .ci/run the same bench ran at about half that speed beside
seven other runs, so the run is bound by the total simulated time of all
benches, not by one bench.

Two simulator settings were tried on the same 25 us, three runs at a time.
trtol=7 took 148 s with 7783 accepted points but moved VOUT at 25 us by
12 mV (4.007 V against 4.019 V), and it is the setting under which the kit
flops lose their state at 1 ns steps, so it was not taken. Gear integration
took 357 s with 25204 accepted points. Neither is in the sources. What is left is
to shorten the benches themselves (load20 a few cycles after READY, eqsave's
two modes as two runs), which has not been done.

The rise of wake_stress at slow_cold (1.0264 against 1.0199) was read in
scratch runs of load20 to 10 us on both circuits with the stage meters
saved. Both peaks are a stage 2 bottom plate below VSS as pumping starts,
the kick of design notes 25 and 32: 43 mV at 2.78 us after EN with this
circuit, 30 ns after STOP falls, and 32 mV at 2.88 us with 218a6f7's,
0.19 us after STOP falls. STOP falls 0.07 us later with this circuit (2.75
against 2.68 us after EN), so the larger kick comes at different driver
edges. The rises at tt and in the powerdown and pdshort benches were not
read.

61 The stage 2 driver stacks left their middle nodes floating in power-down
---------------------------------------------------------------------------

Each plate-driver gate of stage 2 (GPA, GNA, GPB, GNB) pulls down through two
nfet_01v8 in series, the upper one on the phase (XNPA, XNNA, XNPB, XNNB) and
the lower one on STOPB or STOPL (XNPA2, XNNA2, XNPB2, XNNB2). While STOP is
high the lower device is off and the pull-up on the same gate holds the
gate node at VDD. Where the phase was low as the clock stopped, the middle
node (MPA, MNA, MPB, MNB) then had no path to either rail, was coupled below
VSS and came back only through leakage, and the upper NMOS held VDD plus
that drop. No row saw it: the stage stress meter covers the switches,
boosters, resets, bypasses and plates, and the control meter the power-down
block and the comparator.

The driver rows now meter every 1.8 V MOSFET of the "Plate drivers" section
of both stages (benches/driver_stress.spice, one source a terminal pair)
in the powerdown bench and in pdclk, and hold each pair for 1 ns on its own.
A first cut held the largest pair sample by sample, as the control rows do,
and in the powerdown bench's first wake-up at fast_hot it read 1.0267:
sub-ns edges of GNA, GPB and DNA_N, one after another in regulation, while
no device held more than 1.0135. Scratch runs of each bench
(``signoff sim`` at one corner, schematic with stage 2 extracted), with
that first cut, on the circuit before the repair, tt, slow_cold and
fast_hot, worst of CLK stopped low and high in pdclk:

================================ ====================== ======================
Run                              powerdown              pdclk
================================ ====================== ======================
Before the repair                1.0765, 1.1121, 1.0411 1.0787, 1.1035, 1.0234
================================ ====================== ======================

In pdclk the figure came 3.1, 4.0 and 1.5 us after EN fell, on a middle
node that kept sinking until the run ended at slow_cold; in the powerdown
bench 3.2 us after EN fell at tt, and again in the re-enable.

Fix: a minimum pfet_01v8_hvt (XPPA3, XPNA3, XPPB3, XPNB3, 0.42 by 0.15 um)
from each middle node to VDD, gated like the lower device of its stack, so
that it holds the node at VDD exactly while that device is off, as the
stack's own pull-up holds the gate node. An NMOS to VSS on STOP, the other
cure at hand, would fight the held pull-up: the phase stays frozen for the
1.4 us before PDL, and with the phase high it would pull the gate node down
and turn the final PMOS on against the final NMOS. Stage 2's layout has the
four devices in the drivers' PMOS row, with zero DRC errors and an LVS
match. In the same scratch runs the rows read:

================================ ====================== ======================
Run                              powerdown              pdclk
================================ ====================== ======================
Keepers, first cut               1.0209, 1.0327, 1.0272 1.0165, 1.0283, 1.0126
Keepers, each pair held         1.0209, 1.0326, 1.0138 1.0164, 1.0284, 1.0127
================================ ====================== ======================

The last row is from the .ci/run of 065c311. In the powerdown bench the
first cut's figures came in the wake-ups, in regulation, where the meter
held sub-ns edges of several devices in turn.

No middle node leaves its rails now. The row is still missed, and what sets
it was read in scratch runs of pdclk to 3 us and of the powerdown bench to
6.5 us, with a meter a device and the driver nodes saved:

- At tt and fast_hot, 17 to 18 ns after EN falls, STOPL's slow fall turns
  XPNA2, XPNB2 and the keepers XPNA3 and XPNB3 on, and GNA, GNB, MNA and MNB
  rise from VSS to VDD over about 7 ns. Through 10 to 12 fF of coupling
  between the GN and GP tracks and 2.4 to 4.7 fF between the MN and MP
  tracks of the lower channel, they lift GPA, GPB, MPA and MPB, held at VDD
  by minimum PMOS, 19 to 30 mV over VDD: 1.0164 at tt on XNPB, MPB at
  1.830 V. Before the repair GN and MN rose in the same way where the phase
  was high.
- At slow_cold with CLK stopped low, GPB rises at STOPB's fall and lifts
  GNA, held at VDD by XPNA, to 1.679 V through the same coupling (1.028 on
  XNDA, XPNA and XNNA, 7.2 ns after EN falls). With CLK stopped high, STOP's
  rise lifts STOPB to 1.80 V and STOPL to 1.71 V for under a ns each,
  through 14 fF from STOP to STOPB, 23 fF from STOPB to STOPL and the
  channel of XSLN.
- 1.13 us after EN falls at tt, DNA_N's fall at PDLD takes STOPL, held low
  only by XSLN, 19 mV below VSS (1.009 to 1.012 at the three corners).
- Stage 1's bottom plates kicked past VSS at power-down entry give 1.0067
  at fast_hot on its final drivers, the mechanism of device_stress.

Two more attempts redrew the channels, in scratch copies; neither is in
the sources. Attempt 2 reordered the lower channel as TA TB VIN GPA VOUT
GPB VDD GNA VPUMP GNB BA BB VSS, with MPA MPB STOPB MNA MNB STOPL at its
end, and ran VIN, VOUT, VDD, VPUMP and VSS the whole length of the driver
tracks: GN to GP coupling fell from 10 to 12 fF to 1.4 to 1.6 fF, and pdclk
read 1.0176, 1.0283 and 1.0091 with the first cut's meter; at slow_cold
MPB, now beside STOPB, was pulled to -89 mV as STOPB fell. Attempt 3 ran
VSS and VDD between STOP, STOPB and STOPL in both channels (STOP to STOPB
2.1 fF, STOPB to STOPL 3.9 fF) and read 1.0154, 1.0283 and 1.0120: STOPB's
lift fell to 1.65 V at slow_cold, but STOPL still reached 1.68 V through
XSLN's channel, and the GN to GP coupling of the first bullet was left.
Neither moved the figures by more than their spread, which the two CLK
levels of one run put at up to 0.007 at slow_cold, so both were left out.
This is the third recorded attempt at the row, which stands in
signoff/pending with the figures of the keepers.

The deck with the driver meters moved control_stress at slow_cold from
1.0087 to 1.0362 with the circuit unchanged, and the keepers put it back at
1.0087: that figure's spread between decks is at least 0.028.
