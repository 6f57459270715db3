.. ============================================================================
.. device_stress_1.rst  Cancelling devices on the other plate's commands
.. ============================================================================

Cancelling devices gated by the other plate's commands
======================================================

device_stress is load20's stress ratio after READY, held to the
specification's limit of 1.0. It is set by a stage 2 bottom plate kicked
past its rail in the 1 ns between its driver letting go and EQ. The plate is
then held only by about 0.3 pF of parasitics, against 3.6 fF of gate overlap
in the 12 um PMOS driver (design notes 25).

Each stage 2 bottom plate was given half-size devices with both diffusions
on the plate, to take back the charge of the driver that lets go. They were
gated by the other plate's driver commands, which move the other way
(design notes 32). The change stood in a scratch copy and was never
committed. The lines below are typed from the note, which gives no names,
widths or gate nets. Half size is read as half of XPDA (12 by 0.2 um) and of
XNDA (4 by 0.15 um). KP and KN stand for plate B's commands UPB and DNB_N,
and which of them gated which device is not recorded. Plate BB had the same
pair on plate A's commands. ::

   XKPA  BA  KP  BA  VPUMP  sky130_fd_pr__pfet_01v8  w=6  l=0.2
   XKNA  BA  KN  BA  VSS    sky130_fd_pr__nfet_01v8  w=2  l=0.15

The run was a scratch deck from a regulated start, 4 us long with steps of at
most 50 ps and read from 1.5 us, at tt with stage 2 as a schematic. The
commit under the scratch copy is not recorded. The note was committed in
6461fed, whose stage cells are those of 7f8a6b6. The plate levels are listed
below.

=====================  ==========  ============
Stage 2 plate at tt    Unchanged   With devices
=====================  ==========  ============
Highest                1.881 V     1.869 V
Lowest                 -63.5 mV    -35.0 mV
=====================  ==========  ============

The change was not kept. Plate B's commands move about 0.5 ns before the
PMOS driver lets go, while the plate is still held, so the highest plate
stayed 69 mV over VDD.
