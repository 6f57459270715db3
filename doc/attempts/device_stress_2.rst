.. ============================================================================
.. device_stress_2.rst  Cancelling devices on each driver's own gate
.. ============================================================================

Cancelling devices gated from each driver's own gate
====================================================

The half-size devices of the first attempt stayed on each stage 2 bottom
plate, but each was gated by its own driver's gate through an inverter, so
that its edge follows the driver's release rather than the command ahead of
it (design notes 32). This too was a scratch copy that was never committed.
The drivers are shown below as they stood in 7f8a6b6, followed by the
devices typed from the note. GPAI and GNAI stand for GPA and GNA inverted.
The inverters' sizes and supply, the device names and their junction areas
are not recorded. Plate BB had the same devices on GPB and GNB. ::

   XPDA  BA  GPA   VPUMP VPUMP sky130_fd_pr__pfet_01v8 w=12 l=0.2  ad=3.48 as=3.48 pd=24.58 ps=24.58
   XNDA  BA  GNA   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
   XKPA  BA  GPAI  BA    VPUMP sky130_fd_pr__pfet_01v8 w=6  l=0.2
   XKNA  BA  GNAI  BA    VSS   sky130_fd_pr__nfet_01v8 w=2  l=0.15

The runs used the scratch deck of the first attempt, a regulated start run
for 4 us at steps of at most 50 ps, at tt and fast_hot with stage 2 as a
schematic. The commit under the copy is not recorded. The note was
committed in 6461fed, whose stage cells are those of 7f8a6b6.

The highest stage 2 bottom plate is listed below. The schematic lacks the
drawn wiring capacitance and so takes larger kicks. Unchanged, the same deck
with stage 2 extracted gave 1.8307 and 2.0109 V, and load20 after READY
1.8279 and 2.009 V.

==========  ======  ===========  ============
Corner      VDD     Unchanged    With devices
==========  ======  ===========  ============
tt          1.80 V  1.881 V      1.858 V
fast_hot    1.98 V  2.057 V      2.015 V
==========  ======  ===========  ============

The change was not kept. Through the inverter the devices acted 0.1 to
0.2 ns after the kick had peaked. They then took the plate 67 mV below
VPUMP, which is more charge than the driver had left on it.
