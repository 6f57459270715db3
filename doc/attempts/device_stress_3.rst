.. ============================================================================
.. device_stress_3.rst  Slower turn-off of the PMOS plate drivers
.. ============================================================================

Slower turn-off of the PMOS plate drivers
=========================================

The pull-ups of the PMOS drivers' gates were cut in both stages, so that
the driver turns off more slowly and more of its channel charge leaves
through VPUMP instead of onto the plate (design notes 32). The change stood
in a scratch copy and was never committed. The lines below show XPPA as it
stood in 7f8a6b6 and as tried, with XPPB changed alike. The tried widths are
the note's, and their junction areas are typed by the cells' own rule
because the note does not give them. ::

   * glodub_stage2 as it stood, then as tried
   XPPA  GPA  UPA  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
   XPPA  GPA  UPA  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
   * glodub_stage1 as it stood, then as tried
   XPPA  GPA  UPA  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
   XPPA  GPA  UPA  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

The runs used the scratch deck of the first two attempts, from a regulated
start with stage 2 as a schematic, at tt and fast_hot. The commit under the
copy is not recorded. The note was committed in 6461fed, whose stage cells
are those of 7f8a6b6. The highest stage 1 bottom plate is listed below.

==========  ======  ===========  ===========
Corner      VDD     Unchanged    Slower
==========  ======  ===========  ===========
tt          1.80 V  1.8144 V     1.8068 V
fast_hot    1.98 V  1.9945 V     1.9872 V
==========  ======  ===========  ===========

The change was not kept, because the plates stayed over VDD. In every one
of these scratch runs VPUMP itself rose 1.8 to 2.4 mV over VDD, as the
plates return charge through the PMOS drivers that the header does not take
back. A plate held at VPUMP therefore stands over VDD even without a kick,
and the row needs the high plate level held below VDD by more than the kick.

Without any of the three changes, the row's best sign-off figures were
1.0155 at tt, 1.0120 at slow_cold and 1.0146 at fast_hot, from the .ci/run
recorded with e4bbb03. The .ci/run of 77f1776 gives 1.0133, 1.0108 and
1.0123.
