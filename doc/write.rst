Write path of the gain-cell macro
=================================

1. Scope
--------

This datasheet describes the row driver gc_rowdrv and the write of a cell
through it and through the write driver gc_wdrv, on SKY130 and SG13G2. It
gives the circuit, ports and sizes of the driver, the underdrive of WWL for
rows of 3, 9 and 17 cells, the figures of the write bench on a full extracted
row, the largest device voltages, and the read bench rerun with its word
lines from the driver. Every figure comes from ``signoff run`` or
``signoff sim`` on the extracted cells, as each table states, at 27 C and
nominal supply, with one ngspice thread and a gmin of 1e-15 S. Extraction
gives capacitance alone, without wire resistance.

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

5. Write bench
--------------

``benches/write.sp`` is typed out by ``benches/write_deck.py``. The extracted
gc_rowdrv drives the extracted row gc_row_17, 17 cells between tap cells, as
a row of gc_macro_16x16 with its reference cell. SN is measured in the last
cell of the row, farthest from the driver. Its WBL comes from the extracted
gc_wdrv and carries the extracted column gc_column_15, the other 15 cells of
a 16-row column. The WBL of the other 16 cells of the row is a source that
writes the other data to the measured cell's, which is the heaviest load on
WWL in a write of 0 and the deepest underdrive in a write of 1. gc_bias gives
VBN, and VWR is an ideal source at the kit's write level, since no block
makes it yet. The amplifier and the read word line are idle.

The bench writes, in order, a 0 over SN held at VDD, a 1 over that 0, a 0
over the kicked 1, a 1, and a 0 over that 1 after it has been held 10 us with
WBL at its idle level, the three starts of the second review, case 4. Each
time is measured as the specification defines write_settle_ns, from the 50 %
edge of WWL to 90 % of the swing towards the level that SN holds 20 ns after
that edge, with WWL still low. ``benches/write.py`` takes the slowest of the
four writes as write_settle_ns and the slowest of the three writes of a 0 as
the project row write_zero_worst_ns. The sources have 100 ps edges.

WE rises 2.5 ns before WRITE and falls 3 ns after it, because gc_wdrv takes
up to 2 ns after WE to settle WBL, and WBL must hold while WWL is low and
until it has risen again (Geomat design review table, section 6, finding
31). WRITE is held 22.5 ns, and WWL falls about 0.9 ns after WRITE rises. This
is a rule of the control. gc_ctrl must raise WE at least 2.5 ns before the
WRITE of gc_rowdrv and hold it 3 ns after, and WWL must stay low for the write
time of section 6 after its edge.

6. Write figures
----------------

The next table gives the times of the four writes at each corner, from the
clean-clone run of ``.ci/run`` on commit 5c49cd3. The depth is that of WWL in
the write of a 0 over the kicked 1, with the other 16 cells writing 1. The
slowest write of each row is the write of a 0, over the kicked 1 on SKY130 at
tt and ss and from VDD or after the hold elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit, corner
     - 0 from VDD (ns)
     - 1 over 0 (ns)
     - 0 over kicked 1 (ns)
     - 0 after 10 us (ns)
     - Kicked 1 (V)
     - Depth (V)
   * - SKY130 tt
     - 1.369
     - 0.182
     - 1.484
     - 1.48
     - 1.729
     - 0.182
   * - SKY130 ss
     - 1.529
     - 0.201
     - 1.744
     - 1.74
     - 1.723
     - 0.178
   * - SKY130 ff
     - 1.129
     - 0.171
     - 1.171
     - 1.22
     - 1.779
     - 0.186
   * - SG13G2 tt
     - 1.419
     - 0.176
     - 1.329
     - 1.42
     - 1.258
     - 0.139
   * - SG13G2 ss
     - 1.759
     - 0.240
     - 1.529
     - 1.55
     - 1.302
     - 0.131
   * - SG13G2 ff
     - 1.162
     - 0.173
     - 1.084
     - 1.29
     - 1.264
     - 0.145

The rows of the same run are given in the next table. write_settle_ns and
write_zero_worst_ns hold at every corner with 0.26 ns of margin at SKY130 ss
and 0.24 ns at SG13G2 ss, and the mismatch row holds in all 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - SKY130
     - SG13G2
   * - write_settle_ns, tt / ss / ff (ns)
     - 1.484 / 1.744 / 1.22
     - 1.42 / 1.759 / 1.29
   * - write_settle_ns_mismatch, worst of 40 (ns)
     - 1.617 (sample 20)
     - 1.475 (sample 31)
   * - write_zero_worst_ns, tt / ss / ff (ns)
     - 1.484 / 1.744 / 1.22
     - 1.42 / 1.759 / 1.29

With WWL at 0 V and an ideal edge the same cell took 2.32 to 2.48 ns on
SKY130 and up to 2.03 ns on SG13G2 (First numbers of the gc2t bitcell,
section 5). The times of the write bench were read a second time from its
waveform at SKY130 tt with a throwaway numpy script, which interpolates the
WWL edge, the level before the write, the level 20 ns after the edge and the
90 % crossing. It gives 1.3694, 0.1824 and 1.4844 ns against the printed
1.36944, 0.18239 and 1.48442 ns. The script is not part of the project.

7. Device voltages
------------------

``benches/devices.py`` runs after every write and underdrive run. The next
table gives the largest voltage of each kind over all devices and the three
corners of the run of section 6, against the kit's range, where the gate
takes the larger of its gate-source and gate-drain voltages (First numbers of
the gc2t bitcell, section 7.1). SG13G2 documents the gate voltage alone.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Kind
     - SKY130 write
     - SKY130 underdrive
     - SG13G2 write
     - SG13G2 underdrive
   * - NMOS gate (V)
     - 1.927 / 1.95
     - 1.892 / 1.95
     - 1.355 / 1.65
     - 1.307 / 1.65
   * - PMOS gate (V)
     - 1.900 / 1.95
     - 1.925 / 1.95
     - 1.361 / 1.65
     - 1.338 / 1.65
   * - NMOS drain-source (V)
     - 1.927 / 1.95
     - 1.923 / 1.95
     - 1.355
     - 1.307
   * - PMOS drain-source (V)
     - 1.913 / 1.95
     - 1.925 / 1.95
     - 1.313
     - 1.313
   * - NMOS forward junction (V)
     - 0.251 / 0.30
     - 0.221 / 0.30
     - 0.160
     - 0.162
   * - PMOS forward junction (V)
     - 0.088 / 0.10
     - 0.092 / 0.10
     - 0.225
     - 0.135
   * - Excess over the range (mV)
     - -11.6 / -12.3 / -14.2
     - -13.4 / -8.2 / -20.0
     - -290 / -308 / -289
     - -312 / -312 / -312

The last line gives tt, ss and ff. On SKY130 the closest bounds are the
forward bias of a PMOS drain, 8 mV inside its 0.1 V at ss in the underdrive
bench, and the forward bias of the drains of N and the boot capacitor, which
WWL takes 0.251 V below ground in a write of 1 at ff, 49 mV inside the 0.3 V
of the kit. The gate of PW in that write sees the write level of 1.6 V plus
the depth, 1.85 V. The write of 1 with the other 16 cells writing 0 is the
deepest case of the bench.

8. Read bench on the row driver
-------------------------------

The read bench of Column read path of the gain-cell macro, section 6, now
takes WWL and RWL of row 15 from the extracted gc_rowdrv, and its cycles were
cut from nine to seven by writing rows 0 to 14 beside row 15 in the same
cycles. RWL falls about 0.6 ns after READ, through the pass gate and three
stages of the driver, so SG13G2 needs six stages from READ to SAE in
gc_timing, where two had served with an ideal RWL (Geomat design review
table, section 6, finding 32). The next table gives the figures of the
clean-clone run of ``.ci/run`` on commit 5c49cd3, with the margins at SAE as
defined in the read path datasheet, section 6.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit, corner
     - read_swing_ns
     - Margin a (mV)
     - Margin b (mV)
     - Margin c (mV)
     - SAE after CLK (ns)
     - Device excess (mV)
   * - SKY130 tt
     - 0.112
     - 954
     - 212
     - 1027
     - 3.50
     - 113.6
   * - SKY130 ss
     - 0.142
     - 1005
     - 193
     - 1071
     - 4.53
     - 125.7
   * - SKY130 ff
     - 0.090
     - 883
     - 229
     - 969
     - 2.74
     - 117.9
   * - SG13G2 tt
     - 0.197
     - 366
     - 154
     - 431
     - 2.75
     - -283.8
   * - SG13G2 ss
     - 0.250
     - 365
     - 150
     - 421
     - 3.45
     - -270.4
   * - SG13G2 ff
     - 0.159
     - 359
     - 157
     - 424
     - 2.17
     - -299.7

read_correct is 1 at every corner and in all 40 samples on both kits. Over
the 40 samples the slowest read_swing_ns is 0.131 ns on SKY130 (sample 12)
and 0.221 ns on SG13G2 (sample 6), and the least margins are 735, 195 and
805 mV on SKY130 and 304, 152 and 368 mV on SG13G2 for cases a, b and c. The
read swing is shorter than with the ideal RWL, since RWL from the driver
falls with a sharper edge and the cell of a 1 already conducts before RWL
crosses half of VDD. On SKY130, SAE comes 4.53 ns after CLK at ss, 0.47 ns
before CLK falls and the precharge returns. The device check of the read
bench still fails on SKY130 by the figure of the last column, as before the
row driver, from the charge dummies of the sixteen amplifiers lifting RBLR
(device_excess_read_mv on the pending list).

9. Cost
-------

The next table gives the time of one run on an idle machine, with
``signoff sim <config> <bench> --corner tt --samples 0``, user and system time
together, and the runs that CI makes of each bench.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - SKY130 (s)
     - SG13G2 (s)
     - Runs in CI, each kit
     - Core-minutes, both kits
   * - write
     - 6.2
     - 6.6
     - 43
     - 9.2
   * - underdrive
     - 9.2
     - 11.9
     - 3
     - 1.1
   * - read, seven cycles on gc_rowdrv
     - 66.2
     - 71.4
     - 43
     - 98.6

The read bench of nine cycles with an ideal RWL took about 97 s on SKY130 and
86 s on SG13G2 a run, measured with one or two other runs beside it, so the
shorter read bench gives back more than the write and underdrive benches
take. In CI sixteen runs share eight cores and slow each other, so the
idle times above add up to less than CI measures, and the figure held to the
limit is that of CI.

The clean-clone run of ``.ci/run`` on commit 5c49cd3 took 28 min 15 s and
183.2 core-minutes (10754 s user and 239 s system), within the 60 minutes
and 200 core-minutes of Geomat architecture, section 13, with 17
core-minutes to spare. The last run before the row driver took 24 min 49 s
and 174.4 core-minutes, and runs of the same design have differed by up to
31 core-minutes, so the change that this issue brings is within the spread of
the machine.

10. Open items
--------------

The following items of this part stand on ``signoff/pending``. gc_rowdrv is
far taller than the row pitch of the bitcell and does not abut the array
(row_pitch). Rows of 3 cells writing 0s stay 10.6 to 12.4 % shallower than
rows of 17 on SKY130 (underdrive_zero_rows). VWR is an ideal source in the
write bench as in the read bench (write_level_source). gc_ctrl, which is to
give SEL, WRITE and READ and to hold WE around WRITE as section 5 requires,
is not built (gc_ctrl), and the device check of the read bench fails on
SKY130 (device_excess_read_mv). The write bench has no wire resistance, so
the far cell of the row differs from the near one by the load alone, and the
loss of depth over a 20 ns write on SKY130 (section 4) is measured but not
reduced.
