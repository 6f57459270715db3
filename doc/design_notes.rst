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
