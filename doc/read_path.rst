Column read path of the gain-cell macro
=======================================

1. Scope
--------

This datasheet describes the read side of the periphery at the column pitch
on SKY130 and SG13G2: the read slice ``gc_rslice``, the read stack
``gc_rstack`` of one column group, the group ``gc_group`` of eight columns over
its stack, the reference column ``gc_refcol`` with its three reference cells a
row and its precharge ``gc_rref``, and the sense timing of ``gc_timing``. It
gives their floorplan, ports, device counts and areas, the load of the bit
lines against a hand calculation, and the figures of the read bench on the
extracted cells at tt, ss and ff and over 40 mismatch samples at tt, with
27 C, one ngspice thread and a gmin of 1e-15 S. The bench reads words over
two groups, sixteen columns each on its own cells, bit line and read slice,
at the cycle of 20 ns with CLK high for 10 ns that the pattern tests are to
use. Section 11 keeps the last figures of the retired cells ``gc_sa`` and
``gc_col``.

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
every tier at its left edge. Each of its rows holds three reference cells side
by side (reference_cells in the kit data), whose read bit lines join RBLR in
the gap under the array and whose write bit lines join WBLR in the gap above
it. A row of the 16x16 macro therefore carries 19 cells, and the row drivers
are sized for it (Write path of the gain-cell macro, section 16).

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
     - Three columns of sixteen ``gc2t``, the reference cells, over a stack
       as tall as the group's, their read bit lines joined into RBLR, which
       runs the whole height with ``gc_rref`` in the shallowest tier, and
       their write bit lines into WBLR, driven by ``gc_wref`` above.
   * - ``gc_rref``
     - The RBLR precharge, two fingers for each reference cell, four pitches
       wide.
   * - ``gc_timing``
     - Sense timing. It makes PRECHARGE_B, READ, SAED, SAES and DUMMY for
       every slice, the sense enables after a chain of eight stages from READ
       on SKY130 and fourteen on SG13G2.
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

The latch decides as SAED fires the tails, on the difference of RBL and
RBLR at that moment. The kick of the tails that follows lands on the lines
before SAES opens the switches, and moves RBLR, which carries sixteen
slices, further than a bit line, but it comes after the decision, so the
bench judges the margin at the rise of SAED.

4.1 Reference and decision
~~~~~~~~~~~~~~~~~~~~~~~~~~

A read of 0 is decided by how far RBLR has fallen when SAED rises, less the
fall of the bit line of the 0. RBLR carries 2.6 times the load of a bit
line on SKY130 and 2.7 times on SG13G2 with one cell a row (section 7), so one
reference cell at VMID drew it down at the rate that a cell well below VMID
gives a bit line. The balance of the read then lay below the middle of a
kicked 1 and a kicked 0, RBLR fell about 55 mV a ns at SKY130 tt, and a 0
whose paired column read 1 lost about 50 mV to the 3.9 fF between the two bit
lines, which face each other in the mirrored columns of the array. A 0 beside
a 1 then reached the decision 26 mV above RBLR at SKY130 tt and 6 mV above it
on SG13G2, without mismatch, in the read bench of section 8.

Each row therefore holds three reference cells, about as many as the ratio of
the loads, so that RBLR falls as a bit line would under one cell at VMID and
the balance returns to about the middle. The chain from READ to the sense
enables is longer, eight stages on SKY130 and fourteen on SG13G2, so that
RBLR moves further from the bit line of a 0 before the decision. Its last
stage is a NAND of the chain with READ, so the enables fall two stages after
READ at the fall of CLK, and the latches reset, lifting RBLR, early in the
precharge and not as the next read begins. gc_rref has two fingers for each
reference cell, as a slice has for its bit line, so that the rise of
PRECHARGE_B lifts RBLR as far as it lifts a bit line and the kick of the
reset drains from RBLR well before the next read. CLK and WE run on the
lowest tracks of ``gc_timing`` between the supplies, since beside a chain
node the edge of CLK lifted it 0.5 V above VDD.

The latch itself was measured apart, in scratch ngspice runs outside the
project on the extracted ``gc_rslice`` of the run of commit 395b123, with its
lines held by sources and then left floating on 75 fF and 190 fF through the
decision, with ideal sense enables. It reads a 0 until RBL falls 54 mV below
RBLR on SKY130 and 78 mV below on SG13G2 at tt, and the schematic gives 6
and 8 mV the other way, so the systematic part comes from the layout,
chiefly SAED coupling 2.0 fF to OUTB against 0.84 fF to OUTA on SKY130. Over
40 mismatch samples at tt the offset has a mean of -42 mV and a standard
deviation of 51 mV on SKY130, and -71 and 18 mV on SG13G2. Section 9 gives
the least margin of a 0 at the decision against these figures.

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
and the areas of the cell boundaries that it reports, from the run of
section 9.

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
   * - gc_refcol with both its stacks, width x height (um)
     - 8.16 x 464.40
     - 10.00 x 488.46
   * - Devices of gc_refcol, the 48 reference cells among them
     - 137
     - 137
   * - gc_rref, width x height (um)
     - 4.08 x 2.66
     - 5.00 x 3.28
   * - gc_timing area (um2), devices
     - 3858.4, 193
     - 5585.4, 211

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
   * - Extracted, RBLR in gc_refcol with its three reference cells (fF)
     - 70.0
     - 103.6
   * - Extracted, the RBLR line of one tier in the group (fF)
     - 3.2
     - 5.5
   * - Whole load of a bit line at the decision, from a current step (fF)
     - 77.5
     - 110.2
   * - Whole load of RBLR, one reference cell a row (fF)
     - 201.6
     - 302.2
   * - Whole load of RBLR, three reference cells a row (fF)
     - 220.6
     - 312.6

RBL0 and RBL7 carry the same wire within 1.3 % on SKY130 and 4.2 % on
SG13G2, which covers finding 21 of Design review of the architecture,
section 4. The hand calculation comes to 0.68 (SKY130) and 0.59 (SG13G2) of
the extracted RBL0. It leaves out the crossings with the tracks and rails of
the eight tiers, some sixty a tier, and the lines of the array beside the bit
line, which is why it falls short, but it is within a factor of two. RBLR
carries its own stack wire, the tier lines of both stacks of a 16-column
macro (sixteen times 3.2 fF or 5.5 fF) and sixteen switch and dummy drains
with the input pairs behind the switches.

The whole loads were measured on the extracted gc_group, a second gc_group
and gc_refcol of the read bench, with the precharge off, the switches
closed, every cell holding 0 and every word line at VDD, by a 10 uA step
into RBL0 and into RBLR and the fall of each over 1 ns at tt, in a scratch
ngspice run outside the project. With one reference cell a row RBLR
carries 2.60 times the load of a bit line on SKY130 and 2.74 times on
SG13G2, which sets the three reference cells of section 4.1. The two extra
columns of cells add 19.0 fF and 10.4 fF, so with them RBLR carries 2.85
and 2.84 times the load of a bit line. The extracted wiring accounts for
65.4 of the 77.5 fF of RBL0 on SKY130, the rest being the drains of its
sixteen cells and the inputs of its slice, and for 121.4 of the 220.6 fF of
RBLR, the rest being sixteen slices at about 6 fF each and the drains of the
reference cells.

8. Read bench
-------------

``benches/read.sp`` is typed out by ``benches/read_deck.py``. It instantiates
two extracted ``gc_group``, the sixteen columns of a 16-column macro each on
its own cells, bit line and read slice, the extracted ``gc_refcol`` with its
reference write slice, the two write stacks ``gc_wstack`` of the groups,
``gc_timing``, ``gc_bias``, and ``gc_rowpair`` with ``gc_rowtime`` for row
15. Every tier's control lines of both groups join the outputs of
``gc_timing``, and RBLR joins every tier of both groups and the reference
column. Each column has its own D and write slice, and VWR comes from
``gc_bias`` (Write path of the gain-cell macro, section 7). The word lines
of rows 0 to 14 come from sources, with the edges that ``gc_rowpair`` gives,
and are written only in writes of every row.

The cycle is 20 ns with CLK high for 10 ns, the cycle that the pattern tests
are to use. In a write WE rises 50 ps after the edge, as a register would
set it, WRITE of ``gc_rowtime`` rises 2.5 ns later and stays high 5 ns, and
WE falls 3 ns after it. The next table gives the cycles, each read being of
row 15.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cycle
     - Operation
   * - 0
     - Write of 0xAAAA into every row
   * - 1
     - Read of 0xAAAA, every row holding 0xAAAA
   * - 2
     - Write of 0x5555 into every row
   * - 3
     - Read of 0x5555, every row holding 0x5555
   * - 4
     - Write of 0x00A0 into row 15, a 0 in column 6 between the 1s of
       columns 5 and 7 and the rest of the word 0
   * - 5
     - Read of 0x00A0, rows 0 to 14 holding 0x5555
   * - 6
     - Read of 0x00A0 again, the second of two reads in a row

The checkerboards read a 1 beside fifteen cells holding 1 in every column of
one parity, and a 0 beside fifteen holding 0 in the other. The word 0x00A0
reads a 1 beside cells holding 0 in columns 5 and 7 and a 0 beside cells
holding 1 in the even columns. Column 6 reads the 0 whose paired column, 7,
reads a 1 and whose bit line faces that of column 7 in the array, with the
fewest columns pulling RBLR down. Each Q is taken at the next rising CLK
edge, and where writes follow a read, again at the edge of the next read.

Reads back to back at a 10 ns period with CLK high for 5 ns, the cycle of
the earlier bench, fail. The sense enables of this design come 5.9 to
8.1 ns after the CLK edge at tt and ss (section 9), after the end of such a
read phase.
Two reads in a row at the 20 ns cycle are right at every corner and in
every sample. The least time from one read to the next is not measured
yet.

The post step ``benches/read.py`` judges every Q, 96 samples in a run, as 1
above 80 % of VDD and 0 below 20 %. read_word_correct is 1 when every one is
right, and read_correct when every one of a fresh 1 beside cells holding 1,
a fresh 0 beside cells holding 0 and a fresh 1 beside cells holding 0 is
right. It prints the least margin of a 0 and of a 1 over every read and
column at the rise of SAED, RBL less RBLR for a 0 and RBLR less RBL for a 1,
and the seconds of one core and the time points of the transient.
read_swing_ns is the larger of column 0 in the read of cycle 3 and column 7
in that of cycle 1, the shallowest and the deepest tier, each reading a fresh
1 beside fifteen cells holding 1.

The error control sets the steps, at a truncation tolerance of 2 and a
largest step of 1 ns. The deck was compared with the same deck run with a
largest step of 5 ps everywhere, and with a truncation tolerance of 1, in
scratch runs outside ``signoff`` on the extracted netlists of the run of
``signoff run`` on commit 395b123, with the start-up file of ``signoff``, at
SKY130 tt and ss and at SG13G2 tt. The next table gives how far each figure
of both tolerances lay from the 5 ps run, and the seconds of one core and
the accepted points of each transient.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 14 16

   * - Kit, corner, tolerance
     - Margins of a 0 (mV)
     - Margins of a 1 (mV)
     - read_swing_ns and SAED times (%)
     - Device excess (mV)
     - Transient (s, points)
   * - SKY130 tt, 2
     - -7.6 to +3.1
     - -6.8 to +4.9
     - +0.45 to +1.75
     - -11.0
     - 110.5, 1358
   * - SKY130 tt, 1
     - -2.6 to +2.3
     - -5.5 to +1.9
     - +0.18 to +0.88
     - -10.5
     - 131.4, 1716
   * - SKY130 ss, 2
     - +1.1 to +4.9
     - -5.8 to -2.4
     - +0.39 to +0.66
     - -20.5
     - 112.2, 1347
   * - SKY130 ss, 1
     - -0.4 to +4.3
     - -6.0 to -0.4
     - +0.18 to +1.28
     - -12.7
     - 131.5, 1741
   * - SG13G2 tt, 2
     - -8.8 to -0.9
     - +2.6 to +8.4
     - +0.46 to +0.63
     - -13.8
     - 126.5, 1388
   * - SG13G2 tt, 1
     - -0.6 to +0.3
     - -1.5 to +1.2
     - -0.03 to +0.38
     - -13.6
     - 149.3, 1787

The 5 ps runs took 1643 s over 29303 points at SKY130 tt and 1741 s at
SG13G2 tt. A tolerance of 2 costs 14 to 16 % less than a tolerance of 1 and
moves the margins by at most 8.8 mV from the 5 ps run, against 6.0 mV. On
SG13G2 it reads the margins of a 0 up to 8.8 mV low and those of a 1 up to
8.4 mV high. Both tolerances read the device peak 10 to 21 mV low, since it
falls between steps, and the row it decides fails on SKY130 by some 220 mV
either way. The tolerance of 2 keeps the two sign-off runs of CI within its
hour (section 10). Gear integration was also tried at SKY130 tt, at the
default tolerance and at 2, and moved the margins by up to 22 mV.

9. Results
----------

Every figure of this section comes from the clean-clone run of ``.ci/run``
on commit accdd5d, whose ``signoff run -j 4`` of both configurations
simulates the read bench on the extracted cells at tt, ss and ff and over 40
mismatch samples at tt on each kit, unless a paragraph names another run.
Commit f71d765 refitted the trim of the short SKY130 rows alone, which
leaves the read bench, whose row 15 stands on a 19-cell pair without a trim,
unchanged.
The next table gives the figures of each corner. The margins are the least
over every read and column, in mV, with the read and column that give them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 22 20 10 10

   * - Kit, corner
     - read_swing_ns
     - SAED after CLK (ns)
     - Least margin of a 0 (read, column)
     - Least margin of a 1 (read, column)
     - read_word_correct
     - Device excess (mV)
   * - SKY130 tt
     - 0.172
     - 6.14
     - 252.9 (cycle 3, 15)
     - 769.8 (cycle 1, 1)
     - 1
     - 225.0
   * - SKY130 ss
     - 0.214
     - 8.07
     - 213.7 (cycle 3, 15)
     - 862.4 (cycle 1, 9)
     - 1
     - 226.0
   * - SKY130 ff
     - 0.137
     - 4.74
     - 316.1 (cycle 3, 15)
     - 660.5 (cycle 1, 1)
     - 1
     - 216.4
   * - SG13G2 tt
     - 0.307
     - 5.87
     - 134.8 (cycle 6, 6)
     - 473.2 (cycle 1, 13)
     - 1
     - -230.3
   * - SG13G2 ss
     - 0.383
     - 7.45
     - 103.5 (cycle 5, 6)
     - 522.4 (cycle 1, 13)
     - 1
     - -225.6
   * - SG13G2 ff
     - 0.261
     - 4.58
     - 159.4 (cycle 3, 11)
     - 412.6 (cycle 1, 13)
     - 1
     - -218.7

read_correct is 1 at every corner on both kits. The 40 mismatch samples at
tt are summed up in the next table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 16 14 14 12

   * - Kit
     - Samples read right
     - Margin of a 0, least, mean and deviation (mV)
     - Least margin of a 1 (mV)
     - Worst read_swing_ns
     - SAED after CLK (ns)
     - Worst device excess (mV)
   * - SKY130
     - 40 of 40
     - 166.5, 267.2, 54.6
     - 564.9
     - 0.238
     - 5.86 to 6.46
     - 235.4
   * - SG13G2
     - 40 of 40
     - 101.1, 137.5, 17.0
     - 417.7
     - 0.342
     - 5.79 to 5.95
     - -211.5

The latch reads a 0 until RBL falls below RBLR by its offset, whose mean and
deviation over 40 samples are -42 and 51 mV on SKY130 and -71 and 18 mV on
SG13G2 (section 4.1). A 0 with margin m is misread only where the offset of
its latch lies above m, so the least margin of a 0 stands (m + 42) / 51
deviations from the mean offset on SKY130 and (m + 71) / 18 on SG13G2. The
next table gives that distance, and the same for a 1, which is misread only
where the offset lies below -m.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Least margin, in deviations of the latch offset
     - SKY130
     - SG13G2
   * - A 0, tt, ss and ff without mismatch
     - 5.8, 5.0, 7.0
     - 11.4, 9.7, 12.8
   * - A 0, least of the 40 samples
     - 4.1
     - 9.6
   * - A 1, least of the 40 samples
     - 10.3
     - 19.3

Before the change of section 4.1 the same bench, on the cells of commit
65dec5d, gave a least margin of a 0 of 18.4 mV at SKY130 tt, in column 6 of
the second read of 0x00A0, and about 6 mV on SG13G2, without mismatch, and
the reads were still right (scratch runs of the deck on the extracted
cells).

The sense enables now come 8.07 ns after the CLK edge at SKY130 ss and
7.45 ns at SG13G2 ss, so the read phase, CLK high, must last at least that
and the latching of Q after it, and they fall two stages after the fall of
READ. The margin of a 0 in the second of two reads in a row is within 1.3 mV
of the first at every corner on both kits. On the cells of commit 65dec5d
it fell by 34.9 mV at SKY130 ss, to -27.2 mV in column 6, since the latches
reset through the whole chain after the fall of CLK and lifted RBLR as the
next read began.

The margins were read a second time from the node voltages of the tt runs of
commit 395b123, at a tolerance of 1, by a numpy script that finds the rise
of SAED and takes RBL and RBLR there itself. Over the 64 margins of each run
it agreed with the printed ones within 3.5 mV on SKY130 and 1.3 mV on
SG13G2, the print step of 50 ps set against the solver's own points. The
script is not part of the project.

On SG13G2 the device check passes with margin. On SKY130 it does not, and
the row device_excess_read_mv stays on ``signoff/pending``. Its worst device
is the same PMOS of the read slice at every corner. The words of the bench
switch the outputs of neighbouring columns in opposite ways. In the node
voltages of the run of commit 395b123, as Q0 and Q2 rise while Q1 falls, Q1
is lifted to 2.13 V at tt under the deeper tiers, where the Q lines pass
side by side, and the drain of the off PMOS beside it is 0.33 V
forward-biased into its well. The same bench on the cells of commit 65dec5d
gave 227.2 mV at tt from the same node, so the excess comes with the words
and not with the change of section 4.1. The node S5 of the sense chain of
``gc_timing`` reaches 2.10 V at the edge of WE in a write, 204 mV past the
junction bound, which the earlier bench did not show either. RBLR itself
reaches 1.953 to 1.967 V at the reset of the latches, just above the 1.95 V
of pfet_01v8.

The next table compares the levels of the three reference cells of row 15
with those of the data cells of row 15 after the kick of their writes, read
from the node voltages of the runs of commit 395b123 at tt, ss and ff, at a
tolerance of 1, 0.5 ns before the reads
of cycles 3 and 5. The data cells are those of columns 0 and 1 for cycle 3
and 5 and 4 for cycle 5. The reference cells carry no names in the extracted
netlist, since three alike cells on the same nets cannot be told apart by
the match, and are found by the positions that name their nets.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 14

   * - Kit, corner
     - Kicked 1 (V)
     - Kicked 0 (V)
     - Middle (V)
     - Reference cells, cycle 3 and cycle 5 (V)
     - VMID (V)
   * - SKY130 tt
     - 1.803, 1.801
     - 0.754, 0.739
     - 1.279, 1.270
     - 1.259 to 1.265, 1.226 to 1.232
     - 1.251
   * - SKY130 ss
     - 1.800, 1.799
     - 0.809, 0.796
     - 1.305, 1.298
     - 1.265 to 1.271, 1.231 to 1.236
     - 1.252
   * - SKY130 ff
     - 1.798, 1.804
     - 0.684, 0.669
     - 1.241, 1.236
     - 1.260 to 1.266, 1.228 to 1.234
     - 1.246
   * - SG13G2 tt
     - 1.343, 1.342
     - 0.438, 0.432
     - 0.890, 0.887
     - 0.933 to 0.941, 0.913 to 0.922
     - 0.928
   * - SG13G2 ss
     - 1.338, 1.341
     - 0.512, 0.505
     - 0.925, 0.923
     - 0.947 to 0.955, 0.928 to 0.936
     - 0.927
   * - SG13G2 ff
     - 1.318, 1.319
     - 0.353, 0.344
     - 0.836, 0.832
     - 0.927 to 0.936, 0.906 to 0.915
     - 0.928

The reference level of Geomat architecture, section 4.1, is the middle of a
kicked 1 and a kicked 0. On SKY130 the reference cells sit up to 67 mV below
it (ss, cycle 5) and up to 25 mV above it (ff), and on SG13G2 5 to 100 mV
above it, most at ff, where the kicked 0 is lowest. The row reference_level
stays on ``signoff/pending`` with its attempts. With the longer write of this
bench WBLR settles closer to VMID than in the 10 ns cycles of the earlier
bench, where the cell sat 39 to 105 mV below the middle on SKY130.

The bench was run once outside CI at ss with VDD 10 % below nominal on both
kits (``signoff sim signoff/geomat_<kit>.toml read --corner ss --samples 0
--at vdd=1.62`` and ``--at vdd=1.08``, on the cells of commit f71d765, which
the later commits leave as they are, with the steps of section 8). The next
table gives its figures. Both kits read every word right, but the sense
enables rise 10.2 ns (SKY130) and 9.9 ns (SG13G2) after the CLK edge, as CLK
falls and READ with it, so the enables of these reads were cut short by the
fall of READ two stages later, and a read phase of 10 ns leaves no margin at
low supply.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 20 20 10 12

   * - Kit, VDD
     - read_swing_ns
     - SAED after CLK (ns)
     - Least margin of a 0 (mV)
     - Least margin of a 1 (mV)
     - read_word_correct
     - Device excess (mV)
   * - SKY130 ss, 1.62 V
     - 0.296
     - 10.24
     - 99.2
     - 933.1
     - 1
     - 228.8
   * - SG13G2 ss, 1.08 V
     - 0.571
     - 9.89
     - 68.3
     - 516.8
     - 1
     - -348.3

10. Cost
--------

The bench prints the seconds of one core and the accepted time points of its
transient, from the run's own usage lines. In the run of section 9 a read
took 106.7 s over 1358 points at SKY130 tt and 115.0 s over 1388 points at
SG13G2 tt, for 2961 extracted devices over 145 ns, and the 40 samples took
126.2 and 133.3 s on average. The printed seconds leave out the reading of
the models and the netlist, about 20 s a run. The bench of the earlier 10 ns
cycles took 69.0 and 69.9 s for 2116 devices over 75 ns. From the times of
their files, the 43 read runs of a kit took 105.7 core-minutes on SKY130 and
108.2 on SG13G2, and the row read_run_cost stays on ``signoff/pending``. A
SKY130 run holds about 3.3 GB of memory, against 2.1 GB for the earlier
bench, so CI runs the two configurations side by side with four cores each.
Each run also writes about 230 MB of node voltages, which the device check
removes once it has read them.

The clean-clone run of ``.ci/run`` on commit accdd5d, with an empty HOME,
took 50 min 29 s of wall time and 384.2 core-minutes (22772 s of user and
280 s of system time) on 8 cores. That is within the hour of CI and 184.2
core-minutes over the 200 of Geomat architecture, section 13, and the row
ci_budget stays on ``signoff/pending``. The same run on commit 11fcf79, at a
tolerance of 1, took 53 min 53 s and 412.3 core-minutes, of which the read
runs took 121.0 core-minutes on SKY130 and 127.8 on SG13G2.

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
reference level (reference_level), the number of reference cells and the
RBLR load of the smaller macros (rblr_load_per_size) and the state of the
reference cells (reference_state). The control must hold the read phase
past the sense enables, 8.07 ns after the CLK edge at SKY130 ss and about
10 ns at low supply (gc_ctrl).
