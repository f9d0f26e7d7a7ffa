Column read path of the gain-cell macro
=======================================

1. Scope
--------

This datasheet describes the read side of the periphery at the column pitch
on SKY130 and SG13G2: the read slice ``gc_rslice``, the read stack
``gc_rstack`` of one column group, the group ``gc_group`` of eight columns over
its stack, the reference column ``gc_refcol`` with its precharge ``gc_rref``,
and the sense timing of ``gc_timing``. It gives their floorplan, ports, device
counts and areas, the load of the bit lines against a hand calculation, and
the figures of the read bench on the extracted cells at tt, ss and ff and over
40 mismatch samples at tt, with 27 C, one ngspice thread and a gmin of
1e-15 S. Section 11 keeps the last figures of the cells that this issue
retired.

2. Floorplan of a group
-----------------------

A read slice is eight column pitches wide on both kits, 8.16 um on SKY130 and
10.00 um on SG13G2. The slices of the eight columns of a group stand in eight
tiers under the array, and column c reads into tier c counted from the array
down, so the RBL of column 7 passes over seven shallower tiers. Eight pitches
is the narrowest strip that holds the longest row of the slice, ten fingers,
beside the vertical connectors that join its rows. At four pitches (4.08 um
and 5.00 um) a row of ten fingers alone is longer than the strip.

Every column has three slots on the passing layer over the tiers (metal2 on
SKY130, metal3 on SG13G2), a sixth, a half and five sixths of a pitch from its
left edge. RBL takes the middle slot and runs the whole height of the stack,
past its own slice, so that every RBL carries the same wire. The last slot
holds a supply line, VSS for even columns and VDD for odd ones, so a supply
line stands between every two bit lines, and each supply line lands on every
tie rail of its net, which joins the rails of all tiers. The first slot holds
only the cuts of Q, which passes down under the deeper tiers one layer higher
(metal3 on SKY130, metal4 on SG13G2), away from the bit lines. On SKY130 the
cuts of Q sit 10 nm left of the slot to keep clear of RBL, and the supply line
of the column to the left opens around them. Each RBL leaves the array at the
bitcell's bit line position and jogs into its slot in the gap between the
array and the stack.

The control lines of a tier (PRECHARGE_B, SAES, DUMMY, SAED and RBLR) run
across the slices on the lower metal of the strips and over the tap gaps to
both edges, so that the groups of a macro join tier by tier. The group labels
them per tier, and the macro joins the tiers. The reference column stands to
the right of the last group, as tall as the group, and meets the RBLR line of
every tier at its left edge.

3. Strip placement
------------------

The slices are drawn by ``geomat.layout.strip``. Rows of fingers stack across
a strip of fixed width. Each row faces one tie rail with its diffusion tracks,
the first row the rail below it and the second the rail above it, so that two
rows share every rail and the two rows between rails face each other with
their gate tracks. Local nets run on horizontal tracks of the metal under the
passing layer (metal1 on SKY130, metal2 on SG13G2) and on vertical stubs and
connectors of the conductor under that (local interconnect on SKY130, metal1
on SG13G2). A connector stands right of every row it passes. A track of a
supply joins the nearest rail of its net. A row may give the order of its
tracks, with its supply as a shield between two nets that must not run side
by side. A strip part declares its width in column pitches, and the tiler
refuses a part whose width is not that number of pitches.

4. Cells
--------

The following table lists the cells of the read side.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Function
   * - ``gc_rslice``
     - Read slice of one column. The RBL precharge (two fingers), input
       switches of two fingers on RBL and RBLR with charge dummies of one
       finger, a StrongARM latch on an NMOS input pair drawn common centroid
       over two rows with dummies at both ends, its tail, the PMOS half of
       the latch between the resets of the pair's drains, an output latch of
       weak inverters set and cleared by single pull-downs, and an inverter
       that drives Q. Q holds until the next read, through write cycles too.
   * - ``gc_rstack``
     - Eight slices in eight tiers with the lines on the passing and output
       layers that pass over them.
   * - ``gc_group``
     - Eight columns of sixteen ``gc2t`` between two tap columns over
       ``gc_rstack``.
   * - ``gc_refcol``
     - One column of sixteen ``gc2t`` over a stack as tall as the group's,
       with RBLR the whole height and ``gc_rref`` in the shallowest tier.
   * - ``gc_rref``
     - The RBLR precharge of the reference column, two pitches wide.
   * - ``gc_timing``
     - Sense timing. It makes SAED, SAES and DUMMY for every slice, which
       ``gc_sa`` made for itself.
   * - ``gc_bias``
     - Bias, as before, with a decoupling capacitor of 64 um2 of gate on
       VMID, which holds VMID while the reference driver's pair switches on.

The sense sequence is the design's answer to sixteen latches on RBLR. SAED
fires the tails while the inputs still hold their lines, and SAES opens the
switches once SAED is high, so the first and largest kick of each latch, the
fall of its tail node through the gate capacitance of the pair, lands on the
lines, and the regeneration that follows does not. An input left floating
when its tail fires follows the tail by up to 0.7 V, and the side that
conducts more follows further, which reversed reads of 0 with 80 mV of
signal in the runs that led to this sequence. At the end of a read SAES falls
with SAE and SAED only once SAES is low, so the latches reset while the inputs
are joined to their lines again, and SAED falls through a pull-down of two
fingers so that the reset reaches RBLR slowly. DUMMY is low while SAE or SAES
is high. Each half of the input pair and of the PMOS half of the latch is two
fingers about one drain, so that XA and XB, and OUTA and OUTB, carry equal
junctions. The finger between RBLR and VDD in each slice is held off. As a
precharge finger, sixteen of them coupled the rise of PRECHARGE_B into RBLR
and started every read with RBLR 31 mV above RBL on SKY130, which took most
of the signal of a read of 0.

The kick of the tails on the lines depends on the number of slices on RBLR,
which is sixteen in the bench. It also gives most of the margin of a read of
0: in a run at tt of the committed circuits, made before the commit of
section 9, RBL stood 74 to 86 mV above RBLR when SAED rose on SKY130 (about
100 mV on SG13G2), against 255 to 262 mV at the rise of SAES. A macro with
fewer data columns moves RBLR less, and the row rblr_load_per_size of
``signoff/pending`` keeps this open.

5. Ports
--------

The next table gives the ports of ``gc_rslice``. Bars lie inside the slice,
for a line of the passing layer to land on, and the other ports run from side
to side.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port of gc_rslice
     - Direction
     - Function
   * - RBL
     - inout
     - bit line of the column, a bar
   * - RBLR
     - inout
     - reference bit line
   * - PRECHARGE_B
     - input
     - RBL and RBLR precharged to VDD while low
   * - SAES
     - input
     - input switches open while high
   * - DUMMY
     - input
     - charge dummies on while low
   * - SAED
     - input
     - tail on and latch released while high
   * - Q
     - output
     - data read, a bar
   * - VDD, VSS
     - power
     - tie rails

The next table gives the ports of ``gc_group`` and ``gc_refcol``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - WWL0 to WWL15, RWL0 to RWL15
     - input
     - word lines of both cells, first metal from side to side
   * - WBL0 to WBL7 (group), WBLR (reference)
     - input
     - write bit lines at the top edge
   * - RBL0 to RBL7
     - inout
     - bit lines, labelled on the passing layer
   * - Q0 to Q7
     - output
     - outputs at the bottom edge, on the output layer
   * - RBLR<t>, PRECHARGE_B<t>, SAES<t>, DUMMY<t>, SAED<t>
     - input
     - control lines of tier t, from side to side (group)
   * - RBLR, PRECHARGE_B
     - inout, input
     - RBLR of every tier and PRECHARGE_B of the shallowest, at the left edge
       (reference)
   * - VDD, VSS
     - power
     - straps of the array, tie rails of the tiers, supply lines

6. Devices, areas and stack height
----------------------------------

The next table gives the devices of the extracted netlists of ``signoff run``
and the areas of the cell boundaries that it reports, from the clean-clone
run of section 10.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130
     - SG13G2
   * - Devices of gc_rslice (gc_sa had 88)
     - 57
     - 57
   * - gc_rslice, width x height (um)
     - 8.16 x 31.89
     - 10.00 x 33.97
   * - gc_rslice area (um2), row rslice_area_um2, limit 150
     - 260.2
     - 339.7
   * - Stack of eight tiers, height (um)
     - 255.1
     - 271.7
   * - gc_group, width x height (um)
     - 9.42 x 297.54
     - 11.96 x 312.45
   * - gc_refcol, width x height (um)
     - 2.28 x 297.54
     - 3.21 x 312.45
   * - gc_timing area (um2)
     - 3021.8
     - 3708.5

The slice misses its area row by a factor of about 1.7 on SKY130 and 2.3 on
SG13G2. A track of the strip is one net of one band, so a row of ten
fingers with eight nets is about 3.5 um tall, and the connectors that join
rows stand beside the longest row they pass. The stack is therefore about
twice as tall as the 150 um of Geomat architecture, section 3.2, and the row
stands on ``signoff/pending`` with these figures.

7. Bit line load
----------------

Each RBL runs from the bottom of the stack to the top of the array. The next
table compares the capacitance that extraction gives the wires of RBL0 and
RBL7 (the shallowest and the deepest tier) and of RBLR in ``gc_refcol`` with a
hand calculation from the wire length. The hand calculation takes the area
and edge capacitance of each layer from the kit's technology LEF (SKY130 met2
16.9 aF/um2 and 37.8 aF/um an edge; SG13G2 Metal3 12.0 aF/um2 and 44.8 aF/um,
Metal2 18.1 aF/um2 and 44.7 aF/um) over the whole length, and adds the
coupling to the lines on either side over the stack as parallel plates of
the layer's thickness (0.35 um and 0.45 um from the same LEF) over the gap, in
an oxide of relative permittivity 3.9. The near gap is to the supply line
(0.20 um on SKY130, 0.22 um on SG13G2), the far one to the supply line of the
column to the left across the empty slot of Q (0.54 um and 0.64 um). The
extracted figure is the sum of the capacitors that touch the net in the
extracted group of the read run at tt, without the drains of the cells and
slices.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130
     - SG13G2
   * - Length of an RBL, stack and array (um)
     - 297.5 (255.1 and 42.4)
     - 312.5 (271.7 on Metal3, 40.7 on Metal2)
   * - Hand calculation, area and edges (fF)
     - 23.2
     - 28.8
   * - Hand calculation, with the lines beside it (fF)
     - 44.3
     - 55.1
   * - Extracted, RBL0 (fF)
     - 65.4
     - 92.9
   * - Extracted, RBL7 (fF)
     - 64.6
     - 96.8
   * - Extracted, RBLR in gc_refcol (fF)
     - 51.6
     - 86.0
   * - Extracted, the RBLR line of one tier in the group (fF)
     - 3.2
     - 5.5

RBL0 and RBL7 carry the same wire within 1.3 % on SKY130 and 4.2 % on
SG13G2, which covers finding 21 of Design review of the architecture,
section 4. The hand calculation comes to 0.68 (SKY130) and 0.59 (SG13G2) of
the extracted RBL0. It leaves out the crossings with the tracks and rails of
the eight tiers, some sixty a tier, and the lines of the array beside the bit
line, which is why it falls short, but it is within a factor of two. RBLR
carries its own stack wire, the tier lines of both stacks of a 16-column
macro (sixteen times 3.2 fF or 5.5 fF) and sixteen switch and dummy drains
with the input pairs behind the switches, about 2.5 times the load of a data
bit line.

8. Read bench
-------------

``benches/read.sp`` is typed out by ``benches/read_deck.py``. It instantiates
the extracted ``gc_group``, ``gc_refcol`` with its reference write slice
``gc_wref``, ``gc_timing``, ``gc_bias``, ``gc_rowdrv`` for row 15, a
``gc_wslice`` for each of columns 0 and 7, and a second extracted
``gc_rstack`` for the other eight columns of a 16-column macro, whose bit
lines are held at VDD while the measured columns read a 1 and at half of VDD
while they read a 0. Column 0 (the shallowest tier) and column 7 (the
deepest) are measured, each for a 1 and a 0. Columns 1 to 6 take the inverse
of the data from one more ``gc_wslice``, which drives their six write bit
lines together, so that with the second stack fourteen slices resolve the
other way to the two measured. Every tier's control lines join the outputs
of ``gc_timing``. VWR comes from ``gc_bias`` (Write path of the gain-cell
macro, section 7).

The cycles are those of the earlier bench: a write of 1 into every row, a
read of row 15 (case a, a fresh 1 beside 15 cells holding 1), a write of 0
into every row, a read (case b, a fresh 0 beside 15 holding 0), a write of 1
into row 15, a read (case c, a fresh 1 beside 15 holding 0) and a write of 0
into row 15. CLK has a period of 10 ns. Each Q is sampled 0.1 ns before the
next read edge, so it must hold through a write cycle. Every cycle decides
read_correct, so the 40-sample rows run the same seven cycles as the plain
rows. The bench prints read_swing_ns as the larger of the two columns, and
for each case and column the margin at the rise of SAES, which is RBLR less
RBL for a read of 1 and RBL less RBLR for a read of 0.

9. Results
----------

Every figure of this section comes from the clean-clone run of ``.ci/run``
on commit 3614c9e, which simulates the read bench on the extracted cells at
tt, ss and ff and over 40 mismatch samples at tt on each kit, with the write
slices and VWR of Write path of the gain-cell macro, sections 5 to 7. The
next table gives the figures of each corner, with the margins in mV of the
shallow and the deep column and the largest device excess of the run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 14 10 12

   * - Kit, corner
     - read_swing_ns
     - SAES after CLK (ns)
     - Margin a, shallow and deep
     - Margin b, shallow and deep
     - Margin c, shallow and deep
     - read_correct
     - Device excess (mV)
   * - SKY130 tt
     - 0.134
     - 4.82
     - 747, 745
     - 247, 254
     - 1084, 1079
     - 1
     - 133.7
   * - SKY130 ss
     - 0.169
     - 6.27
     - 783, 783
     - 244, 249
     - 1074, 1070
     - 1
     - 143.7
   * - SKY130 ff
     - 0.105
     - 3.76
     - 677, 674
     - 262, 270
     - 1029, 1023
     - 1
     - 132.8
   * - SG13G2 tt
     - 0.255
     - 3.50
     - 391, 376
     - 140, 146
     - 427, 408
     - 1
     - -231.3
   * - SG13G2 ss
     - 0.322
     - 4.40
     - 393, 376
     - 136, 143
     - 417, 399
     - 1
     - -204.4
   * - SG13G2 ff
     - 0.206
     - 2.75
     - 369, 356
     - 143, 150
     - 413, 395
     - 1
     - -250.5

The 40 mismatch samples at tt are summed up in the next table, with the worst
sample of each figure.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 14 14 14 10

   * - Kit
     - Samples
     - Worst read_swing_ns
     - Least margin a
     - Least margin b
     - Least margin c
     - SAES after CLK (ns)
     - Samples read right
   * - SKY130
     - 40
     - 0.178
     - 635
     - 228
     - 702
     - 4.57 to 5.03
     - 40
   * - SG13G2
     - 40
     - 0.278
     - 333
     - 134
     - 359
     - 3.43 to 3.55
     - 40

At SKY130 ss the sense enables come 6.3 ns after the CLK edge, after the
fall of CLK at 5 ns in the bench. The reads are still right, and the control
of a later issue must hold its read phase past SAES (gc_ctrl on
``signoff/pending``).

On SG13G2 the device check passes with margin. On SKY130 it does not, and the
row device_excess_read_mv stays on ``signoff/pending`` with three recorded
attempts, each made on the extracted bench at tt. With the tails firing
before the switches open and one RBLR precharge finger in every slice, the
reset of the latches lifted the inputs to 2.05 V and the excess was 155 mV.
With switches of two fingers and charge dummies of one, RBLR peaked at
1.93 V and the excess was 144 mV, now at a node of the chain of
``gc_timing``. With SAED falling softly and the tracks of ``gc_timing`` two
spaces apart, the excess was 116 mV, at the same chain node (2.02 V), 99 mV
at the off finger between OUTA and Q of a slice and 96 mV in ``gc_rdrv``.
In the design as committed, with the RBLR finger of each slice held off, the
excess is 132.8 to 143.7 mV. It is set by the input switch of a slice whose
input rises to about 2.03 V when the latches reset at the end of a read of 0
(tt and ff), and by the chain node s1 of ``gc_timing`` at 2.04 V (ss). Before
the read slices the excess was 113.6 to 125.7 mV with RBLR itself at 2.00 to
2.04 V, and RBLR now stays below 1.95 V.

The next table compares the level of the reference cell of row 15 with those
of the data cell of row 15 after the kick of their writes, read from the node
voltages of the runs at tt, ss and ff of commit 3614c9e, 0.5 ns before the
next read. gc_wref writes the reference cell through WBLR, and a decoupling
capacitor on VMID, 64 um2 of gate in ``gc_bias``, holds VMID while its pair
switches on.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - Kit, corner
     - Kicked 1 (V)
     - Kicked 0 (V)
     - Middle (V)
     - Reference cell after a write of 1 and of 0 (V)
     - VMID idle and in a write (V)
   * - SKY130 tt
     - 1.812
     - 0.763
     - 1.288
     - 1.224, 1.208
     - 1.252, 1.250
   * - SKY130 ss
     - 1.814
     - 0.821
     - 1.317
     - 1.235, 1.212
     - 1.253, 1.251
   * - SKY130 ff
     - 1.814
     - 0.699
     - 1.257
     - 1.218, 1.204
     - 1.247, 1.244
   * - SG13G2 tt
     - 1.334
     - 0.503
     - 0.919
     - 0.886, 0.879
     - 0.928, 0.928
   * - SG13G2 ss
     - 1.337
     - 0.558
     - 0.948
     - 0.911, 0.905
     - 0.928, 0.927
   * - SG13G2 ff
     - 1.327
     - 0.435
     - 0.881
     - 0.865, 0.858
     - 0.928, 0.928

The reference level of Geomat architecture, section 4.1, is the middle of a
kicked 1 and a kicked 0.

On SG13G2 the reference cell sits 33 to 40 mV below the middle at tt, 37 to
43 mV at ss and 16 to 23 mV at ff, within the 50 mV asked for. On SKY130 it
sits 64 to 80 mV below at tt, 82 to 105 mV at ss and 39 to 53 mV at ff, since
the follower of gc_wref stops short of VMID. Its mirror, 1.68 um wide and
1 um long on each side, cannot carry half of the tail current in
saturation, so M falls to about 0.21 V, the pair leaves saturation, and WBLR
settles near 1.03 V against a VMID of 1.25 V. Before the write slices,
gc_rdrv wrote the reference 40 to 45 mV below the middle at SKY130 tt. The
row reference_level stays on ``signoff/pending`` with its attempts. A
decoupling of VMID in ``gc_bias`` took the tt gap of gc_rdrv from 80 to
103 mV (SKY130) and 56 to 65 mV (SG13G2) to 40 to 45 and 51 to 59 mV. A PMOS
diode of four times the width at the top of the string of ``gc_bias``,
tried at SKY130 tt, left VMID and the read figures where they were. Writing
the reference cell from VWR through gc_rdrv, tried at both kits' tt, stopped
at 1.07 V, where the follower runs out of headroom. On gc_wref at SKY130 tt,
once outside CI on commit 888ba94, a tail of a quarter of the width left
WBLR at 0.33 V 4.9 ns into the write, a mirror twice as wide put the
reference 58 to 73 mV above the middle, and a tail of half the width put it
30 to 35 mV above, with WBLR still rising when WWL rose.

The bench was run once outside CI at ss with VDD 10 % below nominal on both
kits (``signoff sim signoff/geomat_<kit>.toml read --corner ss --at
vdd=1.62`` and ``--at vdd=1.08``, ``--samples 0``, on commit a9fafda), with
VWR still at its nominal level from the bench source. The next table gives
its figures. Both kits read right. The sense enables then come 8.1 ns
(SKY130) and 5.8 ns (SG13G2) after the edge, long after the fall of CLK, and
the device excess of SKY130 is on the pending list already.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 18 18 18 10 12

   * - Kit, VDD
     - read_swing_ns
     - SAES after CLK (ns)
     - Margin a, shallow and deep
     - Margin b, shallow and deep
     - Margin c, shallow and deep
     - read_correct
     - Device excess (mV)
   * - SKY130 ss, 1.62 V
     - 0.184
     - 8.07
     - 471, 397
     - 156, 163
     - 443, 435
     - 1
     - 118.8
   * - SG13G2 ss, 1.08 V
     - 0.367
     - 5.77
     - 407, 402
     - 118, 123
     - 508, 489
     - 1
     - -310.8

read_swing_ns and the margins of the SKY130 tt run were read a second time
from its node voltages by a numpy script that finds the RWL and SAES
crossings and the bit line levels itself. It gave read_swing_ns of 0.135 ns for both
columns against the printed 0.134 and 0.133 ns, and margins within 0.3 mV of
the printed ones in all six cases (742.0 against 741.7 mV for case a of the
shallow column, 255.0 against 255.1 mV for case b). The script is not
part of the project.

10. Cost
--------

One read run at tt, timed with ``/usr/bin/time`` around ``signoff sim
signoff/geomat_<kit>.toml read --corner tt --samples 0`` beside one other
run on an idle machine, took 69.0 s of one core on SKY130 and 69.9 s on
SG13G2 with the cells of commit 3614c9e, which solve with KLU. On commit
a9fafda, before KLU, a run took 80.6 s and 72.7 s. The bench of ``gc_sa``
took 66 s and 71 s (Geomat architecture, section 13), so the run is not
halved. The slice has 57 devices against 88, but the bench now carries a
group of 128 cells, two stacks with the wiring of sixteen tiers and all the
lines that pass over them, three write slices and the source of VWR, and the
row read_run_cost stays on ``signoff/pending`` with its attempts (a largest
step of 100 ps against 50 ps took 52 s in a loaded run, but read_swing_ns
moved by 10 %). The 43 read runs of a kit come to about 50 core-minutes.

The clean-clone run of ``.ci/run`` on commit 3614c9e took 23 min 24 s of
wall time and 163.1 core-minutes (9543 s of user and 243 s of system time)
on 8 cores, within the 60 minutes and 200 core-minutes of Geomat
architecture, section 13, and its read rows gave the figures of section 9.

11. Retired cells
-----------------

``gc_sa`` and ``gc_col`` leave the build and the configurations, since no
macro will use a column 129 um wide. Their last figures are kept in the next
table. The areas and the SKY130 device excess come from the clean-clone run
of ``.ci/run`` on commit 5c49cd3, with row 15 on ``gc_rowdrv``. The other read
figures come from the clean-clone run on commit 418513f, before the row
driver, which the earlier edition of this datasheet quoted. The run times are
those of Geomat architecture, section 13.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130
     - SG13G2
   * - gc_sa area (um2), devices
     - 1550.3, 88
     - 1588.9, 88
   * - gc_col area (um2), width (um)
     - 9304.7, 128.9
     - 8690.3, 122.9
   * - read_swing_ns at tt
     - 0.286
     - 0.235
   * - Margins a, b, c at tt (mV)
     - 1062, 209, 1616
     - 306, 155, 378
   * - Device excess of the read bench (mV)
     - 113.6 to 125.7
     - -266 to -301
   * - Read run at tt, one core (s)
     - 66
     - 71

12. Open items
--------------

The following items of the read side stand on ``signoff/pending``: the area
of the slice (rslice_area_um2), the device check on SKY130
(device_excess_read_mv), the cost of a read run (read_run_cost), the
reference level (reference_level), the RBLR load of the smaller macros
(rblr_load_per_size) and the state of the reference cells (reference_state).
