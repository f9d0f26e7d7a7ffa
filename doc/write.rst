Write path of the gain-cell macro
=================================

1. Scope
--------

This datasheet describes the write path of the macro on SKY130 and SG13G2:
the row driver gc_rowdrv, the write slice gc_wslice, the reference write
slice gc_wref, the write stack gc_wstack, the write side of the reference
column gc_refcol, and the source of the write level VWR in gc_bias. It gives
their circuits, ports, sizes and areas, the underdrive of WWL for rows of 5,
11 and 19 cells (sections 2 to 4 keep the first driver, on rows of 3, 9 and
17 cells), the droop of VWR when a word of sixteen 1s is written, the
figures of the write bench on a full extracted row and the write slices of
a 16-column macro, the timing that WE must keep, the largest device
voltages, a run at low supply, and the cost of the benches. Every figure
comes from ``signoff run`` or ``signoff sim`` on the extracted cells, as
each table states, at 27 C and nominal supply unless it says otherwise, with
one ngspice thread and a gmin of 1e-15 S. Extraction gives capacitance
alone, without wire resistance.

2. Row driver
-------------

One gc_rowdrv drives the write word line WWL and the read word line RWL of
one row. SEL is the row's select from the decoder, WRITE and READ are the
write and read phases that the control gives to every row.

A write starts when WRITE rises with SEL high. Pass gates, held off and their
output held low by WRITE, give W, which is buffered into WS. WS turns the
pull-down N on through a pass gate, and N pulls WWL to 0 V. Four stages of
two fingers later the end of the delay chain lets N go, through a hold of two
fingers on its gate, and three stages after that PLATE falls. The boot
capacitor, an NMOS whose gate is PLATE and whose source and drain are WWL,
then gives its channel charge to WWL and takes it below ground. When WRITE
falls, PLATE rises first and returns WWL to about 0 V, and the pull-up turns
on only once PLATE has risen, so that WWL never rises above VDD on the
charge of the boot.

The pull-up is two PMOS in series. The upper has its source at VDD and its
gate on PG. The lower has its gate at VSS and its well on its own source,
MID, so that while WWL is below ground MID falls to about a threshold above
it, and neither device sees VDD plus the underdrive across drain and source
or across a junction. A single PMOS would hold its drain junction and its
drain-source voltage at VDD plus the depth, which the SKY130 range of 1.95 V
allows only up to 0.15 V of depth (Design review of the architecture,
section 3, finding 13).

A read starts when READ rises with SEL high. R follows SEL through a pass
gate, and two inverters and an output stage of four fingers pull RWL from
VDD to 0 V. The read path has its own fingers and tracks apart from the write
path, so that its still nodes take no edges of the write.

The cell is assembled from blocks of the project's primitives, each in its
own guard ring, side by side under a channel of second-metal tracks. The
tracks of gc_rowdrv stand three second-metal spaces apart, so that a node
that holds still takes less of its neighbours' edges (Geomat design review
table, section 6, finding 29).

3. Ports and sizes
------------------

The ports of gc_rowdrv are given in the next table. Every port leaves at the
top edge on the third metal.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - SEL
     - input
     - select of the row, high for the whole cycle
   * - WRITE
     - input
     - write phase, high while the selected WWL is to be low
   * - READ
     - input
     - read phase, high while the selected RWL is to be low
   * - WWL
     - output
     - write word line, VDD in hold, below ground in a write
   * - RWL
     - output
     - read word line, VDD in hold, 0 V in a read
   * - VDD
     - inout
     - supply, and the well of every PMOS but the lower pull-up
   * - VSS
     - inout
     - ground and substrate

The sizes are kit data under ``[periphery]`` and ``[boot]`` in
``geomat/kits/<kit>.toml``. The next table gives them as the width of one
finger over its length in um, with the number of fingers.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - SKY130
     - SG13G2
   * - Logic, pass gates and delay chain
     - 0.84/0.15, 1 or 2
     - 0.60/0.13, 1 or 2
   * - Pull-down N
     - 0.84/0.15, 2
     - 0.60/0.13, 2
   * - Upper and lower pull-up
     - 0.84/0.15, 4 each
     - 0.60/0.13, 4 each
   * - RWL stage, NMOS and PMOS
     - 0.84/0.15, 4 each
     - 0.60/0.13, 4 each
   * - Boot capacitor
     - 0.42 wide, 1
     - 0.30 wide, 1

The boot capacitor's gate area is a fixed part and a part per cell of the
row, 0.0708 um2 and 0.0156 um2 a cell on SKY130 and 0.095 um2 and 0.0078 um2
a cell on SG13G2, so that the ratio of its charge to the load of WWL is the
same for every width (section 4). Its length is that area over its width,
rounded to whole steps of two grid units so that its centred gate contact
stays on the grid. ``geomat.cells.rowdrv.boot_length`` refuses a width
outside 2 to 17 cells and a length below the kit's shortest gate. The next
table gives the lengths of the three drivers that the build draws.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Cell
     - Row (cells)
     - Boot length, SKY130 (um)
     - Boot length, SG13G2 (um)
   * - gc_rowdrv_3
     - 3
     - 0.28
     - 0.39
   * - gc_rowdrv_9
     - 9
     - 0.50
     - 0.55
   * - gc_rowdrv
     - 17
     - 0.80
     - 0.76

gc_rowdrv measures 91.4 by 34.6 um on SKY130 and 93.7 by 37.9 um on SG13G2,
from its LEF. The row pitch of the bitcell is 2.585 um and 2.470 um, so the
driver does not abut the array row by row. This stands on the pending list
as row_pitch (section 10).

4. Underdrive per row width
---------------------------

The charge that the boot capacitor gives WWL is its channel charge, about
Cox W L (VDD - VT), and the depth is that charge over the load of WWL at its
lowest. The load is the driver's own part, its diffusions and wiring, and a
part per cell, the gate of PW and the word line across the cell. The gate
area therefore follows the same line as the load, a fixed part and a part per
cell, and the depth stays the same for every width. The two parts are kit
data, fitted to the underdrive bench of rows of 3 and 17 cells.

The gate of PW takes about 0.67 fF when PW conducts, in a write of 1 with WBL
at the write level, and about 0.14 fF when it is off. The load of a row
therefore depends on its data, and no one line of gate area holds the depth
of every width for every pattern of data. The boot capacitor is sized for
rows whose cells all write a 1, the heaviest load, where a small row would
otherwise be the deepest and so the kindest to a write of 0 and the hardest
on the device range. With every cell writing a 0 over a 0, the lightest load,
a small row is then shallower than the 17-cell row.

``benches/underdrive.sp`` drives gc_rowdrv_3, gc_rowdrv_9 and gc_rowdrv, each
loaded by its extracted row of cells, through a write of 0 that sets every
cell, a write of 0 over 0 and a write of 1 over 0, each 20 ns long.
``benches/underdrive.py`` prints the largest departure of the 3- and 9-cell
depths from the 17-cell depth for each pattern, and the project row
underdrive_spread_pct (max 10 %) judges the pattern of 1s. The depth is the
lowest level of WWL in the write. The next table gives the depths from the
clean-clone run of ``.ci/run`` on commit 5c49cd3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit, corner
     - 1s, 3 cells (V)
     - 1s, 9 cells (V)
     - 1s, 17 cells (V)
     - 0s, 3 cells (V)
     - 0s, 9 cells (V)
     - 0s, 17 cells (V)
   * - SKY130 tt
     - 0.180
     - 0.176
     - 0.174
     - 0.189
     - 0.199
     - 0.212
   * - SKY130 ss
     - 0.176
     - 0.173
     - 0.173
     - 0.185
     - 0.197
     - 0.211
   * - SKY130 ff
     - 0.182
     - 0.177
     - 0.174
     - 0.191
     - 0.201
     - 0.213
   * - SG13G2 tt
     - 0.138
     - 0.135
     - 0.131
     - 0.141
     - 0.145
     - 0.149
   * - SG13G2 ss
     - 0.138
     - 0.135
     - 0.130
     - 0.141
     - 0.144
     - 0.147
   * - SG13G2 ff
     - 0.138
     - 0.137
     - 0.132
     - 0.142
     - 0.147
     - 0.151

The spreads of the same run are given in the next table. The rows of 1s stay
within 10 % at every corner on both kits. The rows of 0s stay within 10 % on
SG13G2, and on SKY130 the 3-cell row is 10.6 to 12.4 % shallower than the
17-cell row, which stands on the pending list as underdrive_zero_rows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit, corner
     - Spread of 1s (%)
     - Spread of 0s (%)
     - WWL rise over 20 ns, 17 cells (mV)
     - WWL over VDD after the write, 17 cells (mV)
   * - SKY130 tt
     - 3.2
     - 11.3
     - 111
     - 40
   * - SKY130 ss
     - 2.0
     - 12.4
     - 102
     - 42
   * - SKY130 ff
     - 4.2
     - 10.6
     - 119
     - 37
   * - SG13G2 tt
     - 5.2
     - 5.0
     - 44
     - 28
   * - SG13G2 ss
     - 5.7
     - 3.9
     - 34
     - 30
   * - SG13G2 ff
     - 5.1
     - 6.0
     - 55
     - 25

WWL rises by the figure of the fourth column over the 20 ns of the write,
because the pull-down N, its gate at 0 V and its source at WWL, conducts
below threshold with about 0.2 V across its gate. On SKY130 about half of the
depth is lost by the end of a 20 ns write, and the settled level of a written
0 is read with this rise included. WWL rises above VDD by the figure of the
last column after the write, when the rising PLATE lifts it as the pull-up
turns on.

4.1 Hand calculation of the depth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The depth of the 17-cell row writing 0s on SKY130 at tt is calculated from
the extracted capacitances, with the capacitances of the devices taken from
the operating points of ``benches/boot_op.sp``, run by ``signoff sim
signoff/geomat_sky130.toml boot_op --corner tt --samples 0`` on the extracted
gc_rowdrv and gc_row_17. Before the boost the driver holds WWL at 0 V with
PLATE at VDD, and after it WWL is held at -0.2 V with PLATE at 0 V.

The charge that reaches WWL as PLATE falls from 1.8 V to 0 V is given in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part
     - Value
     - Charge (fC)
   * - Boot channel, gate capacitance less overlap, 2.568 less 0.207 fF, times
       VDD less VT of 0.587 V
     - 2.361 fF, 1.213 V
     - 2.864
   * - Boot overlap over the whole swing
     - 0.207 fF, 1.8 V
     - 0.372
   * - Wiring between PLATE and WWL in gc_rowdrv, over the whole swing
     - 1.690 fF, 1.8 V
     - 3.042
   * - Total
     -
     - 6.278

The load of WWL after the boost is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Part
     - Capacitance (fF)
   * - Wiring of WWL in gc_rowdrv, PLATE included
     - 17.069
   * - Wiring of WWL in gc_row_17
     - 5.585
   * - Gates of the 17 PW, off
     - 2.394
   * - Junctions and overlaps of N, the lower pull-up and the boot capacitor
     - 5.390
   * - Total
     - 30.438

The depth is 6.278 fC over 30.438 fF, 0.206 V. The underdrive bench gives
0.212 V at the same corner and pattern (section 4), 3 % deeper. The hand
calculation leaves out the charge that the falling gate of N and the edges
inside the driver couple into WWL. Nearly half of the charge comes from the
wiring between PLATE and WWL, which runs beside WWL in the channel, so a
change of the track order would change the depth.

5. Write slice
--------------

One gc_wslice drives the write bit line WBL of one column from above the
array. It is a strip of eight column pitches, and eight slices stand in eight
tiers in the write stack (section 6). D steers an NMOS pair against its
complement DN, and the PMOS mirror load of the pair sets the current that
pulls the output O. O drives an output inverter whose pull-up takes its
source from VWR, the write level of gc_bias, so that WBL rises to VWR for a
1 and falls to 0 V for a 0.

While WE is low a PMOS hold keeps O at VDD, so that WBL idles at 0 V. The
tail mirrors VBN, and its gate stays on VBN at all times. A foot switch
between the tail and VSS turns the tail on. The hold lets go and the foot
switch closes on WED, which follows WE through two inverter stages, so that
the hold still holds O while a D edge of the same clock couples into it
through the pair, and so that the foot switch opens at the end of a write
only while the hold pulls O back up. The foot switch has the tail's length
and stands at both ends of the tail row.

The tail gates stay on VBN because the first slice switched the gate of its
tail between VBN and VSS, and sixteen tail gates switched onto VBN at once
shared its charge from 0.87 V down to 0.34 V. No WBL then rose, and a write
of 1 left SN at 0.44 V on SKY130 at tt (Geomat design review table, section
8).

The slice has seven rows of fingers between five tie rails. The next table
gives them from the bottom rail up.

.. list-table::
   :header-rows: 1
   :widths: 8 10 82

   * - Row
     - Kind
     - Fingers
   * - 0
     - PMOS
     - mirror load, two fingers of M as a diode and two to O, a dummy at
       each end
   * - 1
     - NMOS
     - pair, two fingers of DN into M and two of D into O, a dummy at each
       end
   * - 2
     - NMOS
     - tail, four fingers on VBN between the two fingers of the foot
       switch on WED
   * - 3
     - NMOS
     - pull-down of the output inverter, gate O
   * - 4
     - NMOS
     - inverters of D and WE and the stage from WEB to WED
   * - 5
     - PMOS
     - the same in PMOS
   * - 6
     - PMOS
     - hold of O on WED and the pull-up of the output inverter from VWR

Each row orders its tracks so that a node that a PMOS holds at VDD never
runs beside a line whose edge would push it above VDD, which would forward
bias the drain of that PMOS into its well. D and DN stand either side of a
VSS track in the pair row, WEB and WED either side of a supply track in the
logic rows, and the gate bands of rows 4 and 5 face each other on WE. With
the tracks in order of first use, DN rose to 1.926 V, WED to 1.915 V and M
of the reference slice to 1.935 V on SKY130 at tt, up to 35 mV past the
0.1 V that the kit allows a PMOS drain above its well.

The ports of gc_wslice are given in the next table. WBL and D are bars inside
the strip, where the bit line and the data line of the stack land. WE, VBN
and VWR run across the strip, so that the slices of one tier join.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - WBL
     - output
     - write bit line, 0 V while WE is low
   * - D
     - input
     - data to be written
   * - WE
     - input
     - write enable of the macro
   * - VBN
     - input
     - gate bias of the tail, from gc_bias
   * - VWR
     - inout
     - write level, from gc_bias
   * - VDD, VSS
     - inout
     - supply, on the tie rails

The sizes are the kit's ``[periphery]`` sizes of the write driver, given in
the next table as the total width and the length of each device.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Device
     - SKY130 W / L (um)
     - SG13G2 W / L (um)
   * - pair, each side
     - 0.84 / 0.15
     - 0.60 / 0.13
   * - mirror, each side
     - 0.84 / 0.50
     - 0.60 / 0.50
   * - tail
     - 6.72 / 0.50
     - 4.80 / 0.50
   * - foot switch
     - 3.36 / 0.50
     - 2.40 / 0.50
   * - output inverter, each device
     - 1.68 / 0.15
     - 1.20 / 0.13
   * - logic fingers
     - 0.42 / 0.15
     - 0.60 / 0.13

gc_wslice is 8.16 x 20.73 um = 169.1 um2 with 39 devices on SKY130 and
10.00 x 21.85 um = 218.5 um2 with 35 devices on SG13G2, against the 75 um2 of
the project row wslice_area_um2 (clean-clone run of ``.ci/run`` on commit
3614c9e). It misses the row on both kits. A strip track holds one net, and
the connectors stand beside the longest row they pass, so a slice of about
35 devices needs seven rows. The write stack of the 16x16 macro is this area
over one pitch, 166 um tall on SKY130 against the 75 um of Geomat
architecture, section 3.2, and its wire is most of the load of each WBL
(section 7).

6. Reference write slice and the write stack
--------------------------------------------

gc_wref drives WBLR, the write bit line of the reference column, to VMID
while WE is high and to 0 V while it is low, so that every write of a row
writes its reference cell half way between a 0 and a 1. It is the follower
of the first periphery, gc_rdrv, redrawn as a strip of eight column pitches
with the tail and foot switch of gc_wslice. An NMOS pair compares VMID with
WBLR, and its PMOS mirror drives WBLR. WBLR is held at 0 V by WEB, and by a
second hold that lets go only once M has fallen through an inverter's
threshold, because the fall of M couples WBLR below ground through the
mirror while nothing else holds it. M itself is held at VDD until WED rises,
so that the edge of WE cannot lift it above VDD. The mirror of 1 um length
does not fit eight pitches in one row, and stands in two rows. gc_wref is
8.16 x 21.46 um = 175.1 um2 with 35 devices on SKY130 and 10.00 x 21.75 um =
217.5 um2 with 35 devices on SG13G2.

gc_wstack stands eight write slices in eight tiers above the array, the
slice of column c in tier c counted from the bottom up, and is built by the
same tiler as the read stack. Each WBL runs the whole height of the stack on
the passing layer (metal2 on SKY130, metal3 on SG13G2), lands on the WBL bar
of its own tier, and passes over the shallower tiers beside a supply line
that joins the rails of every tier. D comes down from the top edge on the
output layer (metal3, metal4) over the deeper tiers to the D bar of its tier.
WE, VBN and VWR of each tier keep their own ports at both side edges, which
the macro joins. gc_wstack is 9.42 x 165.80 um on SKY130 and 11.96 x 174.80
um on SG13G2.

gc_refcol now carries both slices of the reference column. Above its 16
cells stands a write stack as tall as gc_wstack, with WBLR jogging from the
array into its slot and running the whole height of that stack, as every
WBL does, onto the bar of gc_wref in the shallowest tier, with a VDD line
beside it. gc_wref is as wide as a write slice, so the column is 8.16 um wide
on SKY130 and 10.00 um on SG13G2 over its write stack, against the 2.28 um
and 3.21 um of its cells. WE, VBN and VMID of gc_wref are ports at the left
edge of gc_refcol. gc_refcol is 8.16 x 464.40 um on SKY130 and 10.00 x 488.46
um on SG13G2.

The write slices, gc_wstack and gc_refcol pass drc, lvs, pex and lef on both
kits, and the project's latch-up script finds no fault in them (clean-clone
run of ``.ci/run`` on commit 3614c9e).

7. Write level VWR
------------------

gc_bias makes VWR, the level of a written 1, from VDD. Its level is the
kit's ``[levels] write_one`` as a fraction of the supply, 8/9 of 1.8 V on
SKY130 and the whole of 1.2 V on SG13G2. A 1 written at VDD on SKY130 is
kicked to about 2.04 V when WWL rises, past the range of the PMOS, while a 1
written at 1.6 V stays inside it. On SG13G2 a 1 at VDD stays in range, so
VWR is VDD through a PMOS pass whose gate is held at VSS, with 1.0 pF of
decoupling.

On SKY130 a string of nine equal PMOS diodes from VDD to VSS, each well on
its own source, gives VREF one diode below VDD, so that the division holds
at every corner. The string carries well under a nanoampere and loads
nothing but a gate and its decoupling. A loop holds VWR at VREF through a
pass from VDD. Its first stage is an NMOS pair with a PMOS mirror load of the
shortest length, whose low threshold keeps the pair in saturation at a
common mode of 1.6 V. A drive stage and an NMOS mirror of ratio four pull the
gate of the pass down, and the pass is a PMOS mirror of ratio six from a
diode on that gate, which pulls the gate back up once VWR recovers. The loop
has its own bias from a grounded-gate source, since VBN sags while the write
tails turn on, just as VWR takes its load. The decoupling of VWR carries a
word of 1s alone for the half nanosecond before the pass turns on, and sets
the droop.

The next table gives the devices of the SKY130 source of VWR.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Kit key
     - W / L (um)
   * - string, nine PMOS diodes
     - level_diode
     - 5.00 / 0.15 each
   * - decoupling of VREF
     - level_filter
     - 4.00 / 4.00
   * - pair, each side
     - level_pair
     - 12.00 / 0.50
   * - mirror load
     - level_mirror
     - 16.00 / 0.15
   * - drive stage
     - level_drive
     - 2.00 / 0.15
   * - sink mirror, output
     - level_sink
     - 3.36 / 0.15
   * - pass mirror, output
     - level_pass
     - 96.00 / 0.15
   * - loop bias row, fingers
     - level_tail
     - 0.42 / 0.50
   * - decoupling of VWR
     - level_decap
     - 180 / 8.00
   * - decoupling of VBN
     - bias_decap
     - 32 / 8.00

gc_bias is 360.0 x 28.45 um = 10242 um2 on SKY130 and 73.63 x 18.49 um =
1361 um2 on SG13G2, against 1500 um2 in the project row bias_area_um2. The
limit is half of the upper left corner of the SKY130 box of Geomat
architecture, section 3.2, beside the write tiers, 40 x 75 um, the other
half being left to the registers of D. SG13G2 meets it. SKY130 misses it by
a factor of 6.8, and the decoupling of VWR alone is 1440 um2 of gate. At rest
gc_bias draws 143 uA at SKY130 tt, of which the loop of VWR takes about 130
uA, and 10 uA on SG13G2.

7.1 Droop with sixteen columns writing 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the write of one_all of the write bench (section 8) every column writes
a 1 at once, and each WBL rises from 0 V to VWR within about 1.5 ns. The next
table gives the droop of VWR and VBN from their level at the rise of WE to
their least before WE falls.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Kit, corner
     - VWR at rest (V)
     - Droop of VWR (mV)
     - Droop of VBN (mV)
   * - SKY130 tt
     - 1.598
     - 119.1
     - 50.7
   * - SKY130 ss
     - 1.597
     - 118.8
     - 48.4
   * - SKY130 ff
     - 1.599
     - 119.6
     - 53.4
   * - SG13G2 tt
     - 1.200
     - 107.5
     - 74.8
   * - SG13G2 ss
     - 1.200
     - 105.1
     - 69.6
   * - SG13G2 ff
     - 1.200
     - 109.8
     - 80.4

Over the 40 samples the droop of VWR is 115.9 to 121.1 mV on SKY130 and
103.3 to 111.9 mV on SG13G2 (clean-clone run of ``.ci/run`` on commit
3614c9e, as every figure of this table). On SG13G2 the droop is the drop
across the always-on pass, about 50 ohms, while it carries the charge of the
bit lines.

The droop follows from the load. Each WBL carries 42.3 fF of wire over the
write tiers (the mean of the eight bit lines of the extracted gc_wstack on
SKY130, 38.2 to 45.5 fF), 11.3 fF of its 15 other cells in gc_column_15,
0.8 fF in the row, and about 2.5 fF of drain junction of the output inverter
and of the 16 cells, 56.9 fF in all. Sixteen bit lines at 1.6 V take
16 x 56.9 fF x 1.6 V = 1.46 pC. The decoupling is 1440 um2 of NMOS gate at
about 7.9 fF/um2 at 1.6 V, 11.4 pF, so the droop with the decoupling alone
is 1.46 pC / 11.4 pF = 128 mV, against the 119 mV of the bench at tt. The
pass supplies the rest, about 7 % of the charge, within the rise. With the
first loop and 5.6 pF the bench gave 229 mV against a hand calculation of
263 mV.

The loop was also run in a bench of its own, with sixteen schematic write
slices on ideal 60 fF bit lines (``build/vwr2/run_benches.sh``, not part of
CI). VWR rests 2 to 3 mV below 1.6 V at tt, ss and ff and below 1.44 V at
VDD 10 % low, overshoots by at most 3.6 mV after a word of 1s, and is back
within 10 mV 5.3 to 7.3 ns after WE at 1.8 V and 7.6 to 11.3 ns at 1.62 V. A
step of 50 uA dips VWR by 12 to 17 mV with no more than 0.9 mV of bounce, and
a word of 0s moves it by less than 0.2 mV.

7.2 Start-up
~~~~~~~~~~~~

gc_bias makes VBN, VMID and VWR from VDD, and the first write must wait
until they have settled. 30 ns after a ramp of VDD they stand far below
their levels, VBN at 0.48 V against 0.87 V and VWR at 1.29 V against 1.60 V
at SKY130 tt in the runs below. The extracted
gc_bias of the run of ``signoff run`` on commit 395b123 was started from 0 V
on every node, without initial conditions, with VDD ramped to its level in
10 ns, in scratch ngspice runs of 100 us outside the project at tt, ss and
ff, which took 0.6 to 1.7 s of one core each. The next table gives the time
from the start of the ramp until each line stays within 1 % of its level at
100 us.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Kit, corner
     - VBN (us)
     - VMID (us)
     - VWR (us)
   * - SKY130 tt
     - 0.15
     - 14.4
     - 8.4
   * - SKY130 ss
     - 0.19
     - 39.4
     - 25.7
   * - SKY130 ff
     - 0.17
     - 5.1
     - 2.8
   * - SG13G2 tt
     - 0.05
     - 0.88
     - 0.01
   * - SG13G2 ss
     - 0.08
     - 3.4
     - 0.01
   * - SG13G2 ff
     - 0.06
     - 0.26
     - 0.01

The first write after power-up must therefore wait 40 us on SKY130 and
3.4 us on SG13G2 after VDD reaches its level, VMID being the last to settle
at ss on both kits. On SG13G2 VWR is VDD through a pass held on, so it follows
the ramp.

8. Write bench
--------------

``benches/write.sp`` is typed out by ``benches/write_deck.py``. The
extracted gc_rowdrv drives the extracted row gc_row_17, 16 data cells and
the reference cell between tap cells, as a row of gc_macro_16x16. Two
extracted gc_wstack drive the sixteen write bit lines, each through the bit
line drawn over its tiers, and each WBL carries the extracted column
gc_column_15, the other 15 cells of a 16-row column, held with WWL and RWL
at VDD. The extracted gc_wref drives WBLR, which carries its own
gc_column_15. gc_bias gives VWR, VMID and VBN, and no bench source stands on
any of them. SN is measured in column 15, whose slice sits in the deepest
tier and which is the data cell farthest from the driver.

The bench writes six words, given in the next table. The other 15 columns
write the other data to the measured cell's, the heaviest load on WWL in a
write of 0 and the deepest underdrive in a write of 1, except in one_all,
where every column writes 1 and the measured cell holds the 1 it has just
taken. The write of a 0 over a 1 held 10 us follows a hold with WE low, so
that every WBL idles at 0 V through it.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 38

   * - Write
     - Measured cell
     - Other columns
     - Measured
   * - zero_vdd
     - 0 over SN at VDD
     - 1
     - time of the measured cell
   * - one
     - 1 over that 0
     - 0
     - time, and WE to WBL of column 15
   * - one_all
     - holds its 1
     - 1 over 0
     - times of the other 15 cells, WE to WBL, droop of VWR and VBN
   * - zero_kicked
     - 0 over the kicked 1
     - 1
     - time of the measured cell
   * - one_aged
     - 1
     - 0
     - none, the 1 that is then held
   * - zero_aged
     - 0 over the 1 held 10 us
     - 1
     - time of the measured cell

Each time is measured as the specification defines write_settle_ns, from
the 50 % edge of WWL to 90 % of the swing towards the level that SN holds 20
ns after that edge, with WWL still low. ``benches/write.py`` takes the
slowest of every time as write_settle_ns, the slowest of the three writes of
a 0 as the project row write_zero_worst_ns, and prints the slowest cell of
the row in one_all, the slower time from WE to WBL of column 15 and the
least lead of WBL on the WWL edge. The sources have 100 ps edges. WE rises
2.5 ns before WRITE and falls 3 ns after it, and WRITE is held 22.5 ns.

The bench integrates with ngspice's default trapezoidal rule and step
control. A run of the first three writes with steps of at most 5 ps, made
once outside CI at SKY130 tt on commit 888ba94 (224 s of one core), gave
1.147 ns for the 0 from VDD and 0.133 ns for the 1 over it, against 1.271
and 0.186 ns from the default steps of the same run folder. The times of the
bench are therefore up to 0.12 ns slower than the finer ones, on the slow
side of the limit.

9. Write figures
----------------

Every figure of this section comes from the clean-clone run of ``.ci/run``
on commit 3614c9e, which simulates the write bench on the extracted cells
at tt, ss and ff and over 40 mismatch samples at tt on each kit. The next
table gives the times of the writes of the measured cell, the slowest of
the other 15 cells in one_all, and the depth of WWL in the write of a 0 over
the kicked 1.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 14 10 12

   * - Kit, corner
     - 0 from VDD (ns)
     - 1 over 0 (ns)
     - 0 over kicked 1 (ns)
     - 0 after 10 us (ns)
     - Slowest of the row in one_all (ns)
     - Kicked 1 (V)
     - Depth (V)
   * - SKY130 tt
     - 1.271
     - 0.186
     - 1.423
     - 1.39
     - 0.212
     - 1.706
     - 0.195
   * - SKY130 ss
     - 1.431
     - 0.207
     - 1.564
     - 1.58
     - 0.298
     - 1.736
     - 0.175
   * - SKY130 ff
     - 1.112
     - 0.174
     - 1.133
     - 1.16
     - 0.190
     - 1.760
     - 0.198
   * - SG13G2 tt
     - 1.448
     - 0.181
     - 1.334
     - 1.44
     - 0.180
     - 1.267
     - 0.140
   * - SG13G2 ss
     - 1.800
     - 0.247
     - 1.571
     - 1.62
     - 0.246
     - 1.297
     - 0.125
   * - SG13G2 ff
     - 1.202
     - 0.180
     - 1.093
     - 1.33
     - 0.179
     - 1.273
     - 0.142

The slowest cell of the row in one_all is column 14 at every corner, the
next to the measured one, whose WWL edge comes last. The rows of the same
run are given in the next table. write_settle_ns and write_zero_worst_ns
hold at every corner, with 0.42 ns of margin at SKY130 ss and 0.20 ns at
SG13G2 ss, where the write of a 0 over SN at VDD is the slowest, and the
mismatch row holds in all 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - SKY130
     - SG13G2
   * - write_settle_ns, tt / ss / ff (ns)
     - 1.423 / 1.580 / 1.160
     - 1.448 / 1.800 / 1.330
   * - write_settle_ns_mismatch, worst of 40 (ns)
     - 1.522 (sample 1)
     - 1.495 (sample 19)
   * - write_zero_worst_ns, tt / ss / ff (ns)
     - 1.423 / 1.580 / 1.160
     - 1.448 / 1.800 / 1.330

Against the first write bench, which measured column 16 and drove the other
16 bit lines of the row from a source and VWR from an ideal source (commit
5c49cd3), the writes of a 0 on SKY130 are 0.02 to 0.18 ns faster and those
on SG13G2 up to 0.07 ns slower, and the writes of a 1 are within 0.01 ns.

10. Timing of WE
----------------

WBL must settle before WWL falls, so that the write time is set by PW and
the WWL edge and not by the write slice. The bench measures WBL of column 15,
in the deepest tier, from the 50 % rise of WE to 90 % of its level 20 ns
after the WWL edge, in the write of one 1 and in one_all, and its lead on
the WWL edge. The next table gives them from the run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Kit, corner
     - WE to WBL, one 1 (ns)
     - WE to WBL, sixteen 1s (ns)
     - Least lead on WWL (ns)
   * - SKY130 tt
     - 1.613
     - 1.754
     - 1.633
   * - SKY130 ss
     - 1.939
     - 2.142
     - 1.437
   * - SKY130 ff
     - 1.341
     - 1.453
     - 1.777
   * - SG13G2 tt
     - 1.271
     - 1.449
     - 2.019
   * - SG13G2 ss
     - 1.532
     - 1.760
     - 2.001
   * - SG13G2 ff
     - 1.086
     - 1.233
     - 2.023

Over the 40 samples WE to WBL is at most 1.838 ns on SKY130 and 1.520 ns on
SG13G2, and the lead at least 1.543 and 1.945 ns. WWL falls about 0.9 ns
after WRITE rises. gc_ctrl must therefore raise WE at least 2.5 ns before
the WRITE of gc_rowdrv, which leaves 1.44 ns of lead at SKY130 ss with
sixteen 1s, and hold it 3 ns after WRITE falls, so that WBL holds while WWL
rises again. This is written into the pending row of gc_ctrl. The write of a
word of 1s takes 0.2 ns longer from WE than that of one 1 on both kits, from
the droop of VWR and VBN.

11. Device voltages
-------------------

``benches/devices.py`` runs after every write and underdrive run. The next
table gives the largest voltage of each kind over all devices of the write
bench and the three corners of the run of section 9, against the kit's
range, where the gate takes the larger of its gate-source and gate-drain
voltages. SG13G2 documents the gate voltage alone.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kind
     - SKY130
     - SG13G2
   * - NMOS gate (V)
     - 1.904 / 1.95
     - 1.315 / 1.65
   * - PMOS gate (V)
     - 1.917 / 1.95
     - 1.359 / 1.65
   * - NMOS drain-source (V)
     - 1.904 / 1.95
     - 1.315
   * - PMOS drain-source (V)
     - 1.917 / 1.95
     - 1.315
   * - NMOS forward junction (V)
     - 0.247 / 0.30
     - 0.159
   * - PMOS forward junction (V)
     - 0.084 / 0.10
     - 0.154
   * - Excess over the range, tt / ss / ff (mV)
     - -29.3 / -15.7 / -32.2
     - -291.9 / -309.8 / -291.0
   * - Excess, worst of 40 samples (mV)
     - -8.6
     - -284.9

On SKY130 the closest bound is the forward bias of a PMOS drain, 16 mV inside
its 0.1 V at ss, and over the samples 9 mV inside. The held nodes of the
write slices stay below 1.90 V since their tracks stand apart from the edges
that would push them (section 5). A run with a seventh of the default
truncation tolerance (trtol=1), made once outside CI at SKY130 tt on the
bench of commit e98e020 with the first loop of VWR, gave -5.0 mV against
-29.3 mV from the default steps, with a PMOS drain of the row driver
forward-biased by 0.095 V against 0.071 V. The margins of the device check
at default steps are therefore less than they print by up to about 24 mV,
and the SKY130 samples keep 9 mV (Geomat design review table, section 8,
row 50).

12. Low supply
--------------

The write bench was run once outside CI at ss with VDD 10 % below nominal on
both kits, with VWR from gc_bias (``signoff sim signoff/geomat_<kit>.toml
write --corner ss --at vdd=1.62`` and ``--at vdd=1.08``, ``--samples 0``, on
commit 888ba94). The next table gives its figures. Both writes of a 1, the
device check and the lead of WBL on the WWL edge hold, and the writes of a
0 miss write_settle_ns on both kits, on the pending list as
write_low_supply.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130, 1.62 V
     - SG13G2, 1.08 V
   * - 0 from VDD / 1 over 0 / 0 over kicked 1 / 0 after 10 us (ns)
     - 1.862 / 0.240 / 2.079 / 2.05
     - 2.316 / 0.281 / 2.188 / 2.16
   * - slowest of the row in one_all (ns)
     - 1.866 (column 9)
     - 0.278 (column 14)
   * - write_settle_ns (ns)
     - 2.079
     - 2.316
   * - VWR at rest (V) and its droop (mV)
     - 1.437, 107.5
     - 1.080, 87.2
   * - WE to WBL, one 1 and sixteen 1s (ns)
     - 2.548, 2.853
     - 1.912, 2.216
   * - least lead of WBL on WWL (ns)
     - 1.041
     - 1.937
   * - device excess (mV)
     - -13.8
     - -437.8

VWR follows VDD on both kits, 8/9 of it on SKY130, so a 1 is written lower
and the cells of one_all on SKY130 take up to 1.87 ns where they take 0.29 ns
at nominal supply. The writes of a 0 are slower because the underdrive and
the drive of PW shrink with VDD.

13. Read bench
--------------

The read bench of Column read path of the gain-cell macro, section 8, writes
every column of a 16-column macro through the two write stacks gc_wstack,
and the three reference cells of each row through the gc_wref of gc_refcol,
all from VWR of gc_bias, in writes of 20 ns cycles. Its figures, and the
levels at which gc_wref writes the reference cells, are given in that
datasheet, section 9.

14. Cost
--------

The next table gives the user time of one run of each bench at tt, timed
with ``/usr/bin/time`` around ``signoff sim <config> <bench> --corner tt
--samples 0`` with two runs side by side on an otherwise idle machine, on
the cells of commit 3614c9e, and the runs that CI makes of each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - SKY130 (s)
     - SG13G2 (s)
     - Runs in CI, each kit
   * - write, six writes on sixteen write slices
     - 38.3
     - 33.3
     - 43
   * - read, seven cycles
     - 69.0
     - 69.9
     - 43

The benches solve with KLU since commit 888ba94. On the run folders of the
clean-clone run of commit 9a268a7, ngspice alone gave the same figures to
the printed digit with KLU and took 17 % off a read run at SKY130 tt (110.9 s
against 91.5 s) and 12 % off a write run, with two or three runs side by
side. A write run on gc_wdrv with one column took 6.2 s on SKY130. The write
bench now carries the sixteen write slices, their 256 bit line cells and
gc_bias, and the idle cells of the 16 columns take about half of a run (22.9
s against 43.6 s without them, at SKY130 tt before KLU). The 40-sample row
runs on the same deck, since each of its writes decides write_settle_ns.

The clean-clone run of ``.ci/run`` on commit 9a268a7, before KLU, took 32 min
52 s and 240.7 core-minutes (14188 s of user and 256 s of system time), over
the 200 core-minutes of Geomat architecture, section 13. The clean-clone run
on commit 3614c9e, with KLU and the decoupling in longer fingers, took 23 min
24 s of wall time and 163.1 core-minutes (9543 s of user and 243 s of system
time) on 8 cores, within the 60 minutes and 200 core-minutes. Before the
write slices, the clean-clone run on commit 70ca088 took 19 min 45 s and
141.7 core-minutes.

15. Open items
--------------

The following items of this part stand on ``signoff/pending``. gc_wslice
misses its area row on both kits (wslice_area_um2), and gc_bias misses its
own on SKY130 (bias_area_um2). The writes of a 0 miss write_settle_ns at ss
with VDD 10 % low on both kits (write_low_supply). gc_rowdrv is far taller
than the row pitch of the bitcell and does not abut the array (row_pitch).
Rows of 3 cells writing 0s stay 10.6 to 12.4 % shallower than rows of 17 on
SKY130 (underdrive_zero_rows). gc_ctrl, which is to give SEL, WRITE and READ
and to hold WE around WRITE as section 10 requires, is not built (gc_ctrl).
The underdrive bench and the bench of one bitcell still drive WBL from a
source at the write level, since they are benches of the row driver and of
the cell. The write bench has no wire resistance, so the far cell of the row
differs from the near one by the load alone, and the loss of depth over a
20 ns write on SKY130 (section 4) is measured but not reduced. The write
stack stands above the array in gc_refcol alone, and the WBL of a data
column enters its stack in the macro of a later issue.

16. Row driver at the row pitch
-------------------------------

This section describes the row driver that replaces the one of sections 3
and 4. gc_rowdrv is a strip turned to run along the row, two row pitches tall
(5.17 um on SKY130 and 4.94 um on SG13G2), whose rows of fingers stand side by
side along the word line. The timing that only times the boot moved into
gc_rowtime, one chain shared by every row, which makes KEEPB, LIFTB, BOOT and
READB from WRITE and READ. Each driver keeps the inverter of SEL, the NORs
that drive the gate NG of the pull-down and the gate PG of the pull-up, the
NAND that drives PLATE, the read NOR and the RWL stage, a pull-down of one
finger, the two-PMOS pull-up with the lower device in a well of its own on
MID, and the boot capacitor. The cascode is as long as its well and the
connectors beside it allow, six fingers on SKY130 and four on SG13G2, since its
junctions and gates are a fixed load of WWL that keeps a short row from
booting deeper than a long one. In each series pair of the logic, the device
on the row's own select stands at the supply. The node between the two
devices floats while the other device is off, and the fall of SEL at the end
of a selected cycle kicks it past the device range on SKY130 (section
16.3).

A write runs as follows. KEEPB and LIFTB fall together, so that the pull-up
of the selected row lets go as the pull-down takes WWL to 0 V. KEEPB rises
after the release stage of the chain, through four buffer stages, and BOOT
after the boot stage, through two. On SKY130 at tt the two edges reach the
drivers together, so that the gate of the pull-down falls with PLATE and adds
its own charge to the boot (section 16.7). At the end of the write KEEPB
falls again and the pull-down takes WWL back to 0 V, LIFTB and KEEPB then rise
together and the pull-up lifts WWL to VDD, and BOOT falls last through one
finger, so that PLATE rises slowly while WWL is already at VDD. The stage
counts of the chain are kit data (row_release_stages and row_boot_stages, 6
and 14 on SKY130, 6 and 12 on SG13G2), and so is the load that each chain node
drives beside its next stage (row_chain_load, three fingers a side on SKY130
and none on SG13G2). Without that load the edge of a stage lifted the node
before it past the junction bound of SKY130 through the gate of the stage.

A row of the 16x16 macro carries 19 cells, its 16 data cells and the three
reference cells of gc_refcol (Column read path of the gain-cell macro,
section 4.1), so the drivers are built for rows of 19, 11 and 5 cells, those
of macros of 16, 8 and 2 data columns. gc_rowdrv serves the 19-cell row,
gc_rowdrv_11 and gc_rowdrv_5 the others.

gc_rowpair holds the drivers of an even and an odd row in two tiers. The
inner driver is mirrored, and the word lines of the outer driver pass over it
on the passing layer, 43.3 um on SKY130 and 47.3 um on SG13G2 longer than the
inner ones. The boot of the outer driver grows by line_um2 of gate for each
um of that wire, so the boot is sized per row width and per tier.
gc_rowblock stacks eight pairs at the pitch of a 16-row array. The selects
enter on the left edge and the word lines leave on the right edge, six lines
a pair spread evenly over it, and the macro jogs each word line onto its row
beside the array. The tiler refuses a driver whose height is not its
declared number of row pitches.

16.1 Sizes
~~~~~~~~~~

The sizes of the parts are given in the next table, from the build of
commit f71d765.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - SKY130
     - SG13G2
   * - gc_rowdrv, 19 cells
     - 25.07 x 5.17 um = 129.6 um2, 38 devices
     - 27.05 x 4.94 um = 133.7 um2, 36 devices
   * - gc_rowdrv_11 and gc_rowdrv_5
     - 27.50 x 5.17 um = 142.2 um2, with the trim
     - 27.05 x 4.94 um = 133.7 um2
   * - gc_rowpair
     - 50.15 x 5.17 um
     - 54.11 x 4.94 um
   * - gc_rowblock, 16 rows
     - 50.15 x 41.36 um = 2074 um2
     - 54.11 x 39.52 um = 2138 um2
   * - gc_rowtime
     - 76.75 x 10.34 um = 794 um2
     - 67.14 x 9.88 um = 663 um2

The driver misses the 100 um2 of the project row rowdrv_area_um2 on both
kits, which stands on the pending list with its attempts. The driver column
of a 16x16 macro is 50.2 um wide on SKY130 against the 40 um of Geomat
architecture, section 3.2.

16.2 Boot per row width and tier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The boot is one NMOS finger of the kit's boot width, whose gate area is
fixed_um2 plus cell_um2 for each cell of the row, at least the shortest
finger, plus line_um2 for each um of word line of the outer tier. On SKY130
the least boot still takes a 5- or 11-cell row deeper than a 19-cell row, so a
row of fewer than trim_cells cells carries a trim, an NMOS with its gate on
WWL, of trim_um2 of gate for each cell it lacks. The kit data are given in
the next table, fitted to the underdrive bench at tt. The trim of SKY130 was
refitted for the rows with three reference cells, since with the trim of the
17-cell rows (0.235 um2 a cell below 9.5 cells) the 11-cell rows carried none
and booted 20 % deeper than the 19-cell rows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Key
     - SKY130
     - SG13G2
   * - width (um)
     - 0.42
     - 0.30
   * - fixed_um2
     - 0.109
     - 0.0
   * - cell_um2
     - 0.00595
     - 0.0152
   * - line_um2
     - 0.0015
     - 0.0017
   * - trim_width (um), trim_um2, trim_cells
     - 0.84, 0.180, 12.0
     - 0.60, 0.0, 0.0

16.3 Depths and spread
~~~~~~~~~~~~~~~~~~~~~~

The underdrive bench drives a pair of each width and five idle pairs from
one extracted gc_rowtime, sixteen drivers as in a block, each driver loaded
with its row of cells, through a write of 0 that sets every cell, a write of
0 over 0, a write of 1 over 0 and a write of 0 over the kicked 1, each 20 ns
long. The next table gives the range of depths over the three widths and both
tiers, and their spread from the inner 19-cell row, from ``signoff sim`` of
the underdrive bench on the cells of commit f71d765 for SKY130 and from the
run of ``signoff run`` on commit 395b123 for SG13G2, whose rows that commit
left as they are. The gated row underdrive_spread_pct judges the writes of
1s.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Kit, corner
     - 1s over 0s (V), spread
     - 0s over 0s (V), spread
     - 0s over kicked 1s (V), spread
   * - SKY130 tt
     - 0.143 to 0.152, 4.2 %
     - 0.161 to 0.205, 21.6 %
     - 0.162 to 0.218, 25.8 %
   * - SKY130 ss
     - 0.152 to 0.161, 5.3 %
     - 0.172 to 0.218, 21.1 %
     - 0.173 to 0.235, 26.3 %
   * - SKY130 ff
     - 0.156 to 0.171, 6.8 %
     - 0.188 to 0.230, 18.4 %
     - 0.188 to 0.243, 22.5 %
   * - SG13G2 tt
     - 0.219 to 0.225, 2.5 %
     - 0.236 to 0.290, 18.5 %
     - 0.246 to 0.321, 23.3 %
   * - SG13G2 ss
     - 0.221 to 0.242, 5.8 %
     - 0.249 to 0.296, 16.0 %
     - 0.261 to 0.330, 21.0 %
   * - SG13G2 ff
     - 0.227 to 0.242, 3.6 %
     - 0.252 to 0.306, 17.8 %
     - 0.259 to 0.330, 21.6 %

Rows of 0s over kicked 1s boot deepest, as finding 18 of the design review
expected. The underdrive bench holds SEL of every driver at VDD through the
whole run, and with SEL held high the rows stay inside the device range:
device_excess_underdrive_mv is
-2.4, -17.2 and -17.1 mV at SKY130 tt, ss and ff, where the drain of the
pull-down on WWL comes nearest its junction bound, and -207.6 to -225.5 mV on
SG13G2. No bench of the project lets SEL fall, so the end of a selected
cycle is not simulated. When SEL falls through an ordinary buffer at the end
of a write on SKY130, the node between the two PMOS of the read NOR, the
device on READB and the device on the inverted select, floats while READB
is high, and the rise of the inverted select lifts it above VDD past the
forward bound of pfet_01v8. The node between the NMOS on SEL and the NMOS on
BOOT of the PLATE NAND is pushed below ground by the fall of SEL while PLATE
is at VDD, so that the device on BOOT passes the drain-source range of
nfet_01v8. The fall of SEL at the end of a selected cycle therefore fails
the device check in the row driver, and the case stands on the pending list
as sel_fall_devices.

16.4 Depth at the end of the pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

underdrive_end_pct prints the least depth at the end of a 20 ns write, the
longest pulse the control is to give, against the deepest point of the same
write, with a limit of 50 %. SG13G2 keeps 86.3, 95.1 and 68.6 % at tt, ss and
ff. SKY130 keeps 40.7, 50.5 and 42.5 %, the short rows least. The loss comes from the upper device of the pull-up, off with
its gate at VDD, whose leakage lifts MID, which reaches WWL through the
cascode. A pull-down of MID while the pull-up is off stopped it, and every
row kept 88 to 90 %, but SN then followed the held depth through the whole
20 ns, and a write of 0 completed 90 % of its swing to the level at 20 ns only
after 2.17 to 2.23 ns at SKY130 tt. That pull-down is therefore not drawn, and
the row stands on the pending list for SKY130. The writes of the write bench
hold WWL for more than 20 ns, so write_settle_ns includes the loss.

16.5 Write figures
~~~~~~~~~~~~~~~~~~

The write bench drives its measured row from the outer tier of a gc_rowpair,
with seven idle pairs on the same gc_rowtime, its row of 19 cells written as
a word and SEL held at VDD through the whole run, so that its device figures
cover a row whose select stays high (section 16.3). The next table gives its figures from the run of ``signoff run`` on
commit 395b123, whose 19-cell pair commit f71d765 left as it is.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit, corner
     - write_settle_ns
     - Depth, 0 from VDD (V)
     - WE to settled WBL (ns)
     - device_excess_write_mv
   * - SKY130 tt
     - 1.501
     - 0.143
     - 1.741
     - -10.4
   * - SKY130 ss
     - 1.651
     - 0.142
     - 2.138
     - -9.1
   * - SKY130 ff
     - 1.400
     - 0.146
     - 1.458
     - -7.5
   * - SG13G2 tt
     - 1.689
     - 0.219
     - 1.450
     - -171
   * - SG13G2 ss
     - 1.863
     - 0.211
     - 1.720
     - -170
   * - SG13G2 ff
     - 1.520
     - 0.224
     - 1.204
     - -166

Over the 40 samples at tt write_settle_ns reached 1.651 ns on SKY130 and
1.740 ns on SG13G2, and the largest device excess was -6.1 and -164.6 mV. The
droop of VWR in the write of sixteen 1s is 118.6 to 119.5 mV on SKY130 and
105.3 to 109.4 mV on SG13G2.

The write deck sets a truncation tolerance of 1. With the default of 7 the
small nodes of the timing chain rang between steps of about 0.15 ns and put
device voltages 57 mV past the bound at SKY130 tt, which a run with the finer
tolerance and one with Gear integration both showed absent, and the run took
about as long (116 s against 128 s of one core at SKY130 tt). The finer run
also moved write_settle_ns from 1.80 to 1.45 ns on the same design, so the
figures of this section and those of sections 9 to 12 come from different
step control.

16.6 Low supply
~~~~~~~~~~~~~~~

The write and underdrive benches were run once outside CI at ss with VDD
10 % below nominal (``signoff sim ... --corner ss --at vdd=1.62`` and
``--at vdd=1.08``) on the cells of commit f71d765. The next table gives
their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - SKY130, 1.62 V
     - SG13G2, 1.08 V
   * - write_settle_ns
     - 2.173
     - 2.460
   * - device_excess_write_mv
     - +8.2
     - -322
   * - underdrive_spread_pct
     - 6.3
     - 7.1
   * - underdrive_end_pct
     - 48.7
     - 94.6

The writes miss 2 ns on both kits, and the miss stands on the pending list
as write_low_supply. The write bench puts a device of SKY130 8.2 mV past its
range, and the underdrive bench puts the cells of SKY130 84 mV past
their junction bound, because its WBL source stays at the 1.6 V of a written
1 while VDD falls to 1.62 V, where gc_bias lowers VWR with VDD in the write
bench.

16.7 Hand calculation of the depth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This calculation was made on the inner 17-cell row, before each row carried
three reference cells, and is kept as it was. The depth of the inner 17-cell
row writing 0s over 0s on SKY130 at tt was calculated again on the new
layout, with the splitting of section 4.1, from
``signoff sim signoff/geomat_sky130.toml boot_op --corner tt --samples 0`` on
the extracted gc_rowdrv (boot W 0.42 um, L 0.50 um) and gc_row_17. The printed
cgg of the BSIM4 models holds only the intrinsic gate capacitance, so the
overlaps are added to it here, where section 4.1 subtracted them from it and
left out the overlaps of PW. The charge that reaches WWL as PLATE falls from
1.8 V to 0 V is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part
     - Value
     - Charge (fC)
   * - Boot channel, intrinsic gate capacitance times VDD less VT of 0.564 V
     - 1.579 fF, 1.236 V
     - 1.952
   * - Boot overlap over the whole swing
     - 0.207 fF, 1.8 V
     - 0.372
   * - Wiring between PLATE and WWL in gc_rowdrv
     - 0.304 fF, 1.8 V
     - 0.548
   * - Total
     -
     - 2.872

The load of WWL after the boost is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Part
     - Capacitance (fF)
   * - Wiring of WWL in gc_rowdrv, PLATE included
     - 3.245
   * - Wiring of WWL in gc_row_17
     - 5.585
   * - Gates of the 17 PW, off, with their overlaps
     - 3.446
   * - Junctions and overlaps of the pull-down, the six cascode fingers and
       the boot capacitor
     - 4.026
   * - Total
     - 16.30

The depth is 2.872 fC over 16.30 fF, 0.176 V. A small-signal run of WWL in
the same bias gave 16.05 fF, 1.5 % below the table. The underdrive bench gives
0.209 V for the same row, 15.6 % deeper. Scratch transients that replay the
bench's timing lines split the difference. The fall of PLATE alone moves WWL
by 0.173 V, within 1.6 % of the hand figure. The gate of the pull-down, which
falls with PLATE, adds about 0.07 V, the stored 0 of the cells near 0.6 V
takes 0.008 V back, and the inner tier of gc_rowpair, whose WWL carries
4.19 fF of wiring against 3.25 fF in gc_rowdrv alone, about 0.017 V more. The
bench also reads 4.8 % shallow with its largest step of 50 ps, since the same
deck with 10 ps gives 0.219 V. The wiring of WWL inside the driver fell from
17.07 fF in the first driver to 3.25 fF.

16.8 Cost
~~~~~~~~~

The clean-clone run of ``.ci/run`` on commit accdd5d took 50 min 29 s of
wall time and 384.2 core-minutes (22772 s of user and 280 s of system time)
on 8 cores. That is within the 60 minutes of Geomat architecture, section 13,
and 184.2 core-minutes over its 200. The spec groups took 2852 s on SKY130
and 2833 s on SG13G2, side by side. A write run takes about 2 minutes of one
core, since the bench carries gc_rowtime and eight pairs of extracted
drivers, and from the times of their files the 43 write runs took 78.4
core-minutes on SKY130 and 74.3 on SG13G2. The read runs take the larger
part (Column read path of the gain-cell macro, section 10). The write row
with 40 samples reached 1.651 ns on SKY130 and 1.740 ns on SG13G2 in the
same run.
