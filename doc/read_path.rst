Column read path of the gain-cell macro
=======================================

1. Scope
--------

This datasheet describes the cells of the column read path, which every read
and write goes through, on SKY130 and SG13G2. It gives their circuits, ports,
sizes and areas, and the figures of the read bench on the extracted cells at
the tt, ss and ff corners and over 40 mismatch samples at tt. Every figure
comes from ``signoff run signoff/geomat_<kit>.toml`` or ``signoff sim``, as each
table states, at 27 C and nominal supply, with one ngspice thread and a gmin of
1e-15 S. The control and the macros are not built yet, so the bench drives
the data inputs itself (section 6). The figures of sections 7 to 9 were made
by the read bench as it stood before the row driver, with RWL of row 15 from
an ideal source, and the read bench on gc_rowdrv, described in section 6, is
reported in Write path of the gain-cell macro, section 8.

2. Cells
--------

Every cell is assembled by ``geomat.layout.assemble`` from blocks of the
project's primitives. Each block sits in its own guard ring, the blocks stand
side by side, and every net runs on one second-metal track of a channel above
them, joined to the blocks by third-metal stubs. Matched devices use the pair
and mirror primitives, whose finger counts come from the shape function and
the aspect-ratio window. The gates of the logic are one row of fingers per
block, with a finger held off by its gate where two neighbouring diffusions
belong to different nets.

The following table lists the cells.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Function
   * - ``gc_sa``
     - Sense amplifier. PMOS switches join RBL and RBLR to the inputs while SAE
       is low and open before the latch fires. A StrongARM latch on a
       common-centroid NMOS pair resolves four inverter stages after SAE. An
       output latch of two weak inverters, set and cleared by single pull-downs,
       holds the result from one read to the next, through write cycles too,
       and an inverter drives Q from it.
   * - ``gc_wdrv``
     - Write driver. D and its complement steer an NMOS pair with a PMOS mirror
       load. The tail's gate is switched between VBN and VSS by WE. An inverter
       supplied from VWR drives WBL to the write level for a 1, and to 0 V while
       WE is low, where the pair's output is held at VDD.
   * - ``gc_rdrv``
     - Reference write driver, part of ``gc_refcol``. The same pair and mirror
       as a follower drive WBLR to VMID while WE is high. Two NMOS hold WBLR at
       0 V while WE is low, and the second lets go only once the mirror has
       turned on.
   * - ``gc_col``
     - Column. 16 ``gc2t`` between two tap columns, with supply spines on the
       second metal, the RBL precharge PMOS, ``gc_sa`` and ``gc_wdrv``.
   * - ``gc_refcol``
     - Reference column. 16 ``gc2t`` on the same word lines, the RBLR
       precharge and ``gc_rdrv``. Its RBLR is the reference of every amplifier.
   * - ``gc_bias``
     - Bias. A long PMOS with its gate at VSS feeds an NMOS diode, which gives
       VBN and starts without help. A decoupling MOS holds VBN while the drivers
       switch their tails onto it. VMID is taken one diode below VWR in a
       string of three equal PMOS diodes, each in its own well, that ends on a
       replica of 16 write devices with their gates at VSS, which stands for
       the level where a written 0 stalls.
   * - ``gc_timing``
     - SAE timing of the control. CLK passes to the precharge only while WE is
       low, so the bit lines stay precharged through a write. PRECHARGE_B turns
       the precharge off, READ follows two stages later and SAE follows READ
       through a chain of inverters.

3. Ports
--------

The ports of the column are given in the next table. Word lines run on the
first metal from side to side, and the nets shared by all columns run on
second-metal tracks from side to side, so that columns abut. D and Q leave at
the bottom edge on the third metal.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port of gc_col
     - Direction
     - Function
   * - WWL0 to WWL15
     - input
     - write word lines, active low
   * - RWL0 to RWL15
     - input
     - read word lines, active low, idle at VDD
   * - D
     - input
     - data to write
   * - Q
     - output
     - data read, held until the next read
   * - WE
     - input
     - write enable; WBL idles at 0 V while it is low
   * - SAE
     - input
     - sense enable from gc_timing
   * - PRECHARGE_B
     - input
     - RBL precharged to VDD while low
   * - RBLR
     - inout
     - reference bit line of gc_refcol
   * - VBN
     - input
     - bias of the write driver's tail, from gc_bias
   * - VWR
     - power
     - level of a written 1
   * - RBL, WBL
     - inout
     - the column's bit lines, labelled for probing
   * - VDD, VSS
     - power
     - supplies

The following table gives the ports of the other cells in the same terms.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Ports, in the order of the subcircuit
   * - gc_sa
     - RBL, RBLR, SAE, Q, VDD, VSS
   * - gc_wdrv
     - D, WE, VBN, VWR, WBL, VDD, VSS
   * - gc_rdrv
     - VMID, WE, VBN, WBLR, VDD, VSS
   * - gc_refcol
     - WE, PRECHARGE_B, RBLR, VMID, VBN, VDD, VSS, WBLR, WWL0 to WWL15,
       RWL0 to RWL15
   * - gc_bias
     - VBN, VMID, VWR, VDD, VSS
   * - gc_timing
     - CLK, WE, PRECHARGE_B, READ, SAE, VDD, VSS

4. Sizes
--------

The sizes are kit data under ``[periphery]`` in ``geomat/kits/<kit>.toml``, and
the next table repeats them in um. The width of a pair or mirror is that of
one side, and the width of a logic block is that of one finger.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - SKY130 W/L
     - SG13G2 W/L
   * - gc_sa input pair, each side
     - 3.36/0.30
     - 2.00/0.13
   * - gc_sa PMOS latch pair, each side
     - 1.68/0.15
     - 2.40/0.13
   * - gc_sa output keepers
     - 0.42/0.30
     - 0.30/0.30
   * - logic fingers, NMOS and PMOS
     - 0.42/0.15
     - 0.60/0.13
   * - RBL and RBLR precharge
     - 0.84/0.15
     - 0.60/0.13
   * - gc_wdrv pair, each side, and mirror
     - 0.84/0.15, 0.84/0.50
     - 0.60/0.13, 0.60/0.50
   * - gc_wdrv tail
     - 6.72/0.50
     - 4.80/0.50
   * - gc_wdrv output inverter, NMOS and PMOS fingers
     - 0.84/0.15, 0.84/0.15
     - 0.60/0.13, 0.60/0.13
   * - gc_rdrv pair, mirror and tail
     - 1.68/0.30, 1.68/1.00, 6.72/0.50
     - 1.20/0.30, 1.20/1.00, 4.80/0.50
   * - gc_bias source, diode and decoupling
     - 0.42/1.00, 0.84/0.50, 16.00/4.00
     - 0.30/1.00, 0.60/0.50, 16.00/4.00
   * - gc_bias string diodes and replica
     - 6.72/0.18, 6.72/0.18
     - 2.40/0.30, 2.40/0.30
   * - gc_timing stages from READ to SAE
     - 4
     - 6 (2 before the row driver)

The tails of the drivers are eight times the width of the bias diode, so that
their output nodes, loaded by the wiring of the assembled layout, settle
within the write pulse. Their gates take so much charge from VBN as they
switch on that the decoupling of gc_bias is 64 um2 of gate, with which a
write of 1 at ss completes within its pulse. The replica of gc_bias is 16 write devices wide on
SKY130. On SG13G2 its fingers are 0.30 um wide, twice the width of PW, because
a finger with a contact is no narrower.

5. Areas
--------

The next table gives the boundary of each cell as ``signoff run`` reports it
in the figure ``<cell>.area_um2``, from the run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Cell
     - SKY130 (um2)
     - SG13G2 (um2)
   * - gc_sa
     - 1550.3
     - 1588.9
   * - gc_wdrv
     - 694.0
     - 657.1
   * - gc_rdrv
     - 596.8
     - 536.5
   * - gc_bias
     - 972.0
     - 737.9
   * - gc_timing
     - 869.6
     - 746.3
   * - gc_col
     - 9304.7
     - 8690.3
   * - gc_refcol
     - 3160.2
     - 2766.9
   * - gc2t, for comparison
     - 2.6
     - 3.1

gc_col is 128.9 um wide on SKY130 and 122.9 um on SG13G2, by 72.2 um and
70.7 um, far wider than the bitcell, whose pitch is 1.02 um and 1.25 um, because every block of the periphery stands in its own
guard ring beside the others and the channel above them holds one track for
each net. Columns of gc_col therefore cannot abut at the array pitch, and the
row column_pitch of ``signoff/pending`` holds this for the macro tiler.

6. Read bench
-------------

``benches/read.sp`` is typed out by ``benches/read_deck.py``. It instantiates
the extracted gc_col, gc_refcol, gc_bias and gc_timing, and fifteen more
extracted gc_sa whose RBLR inputs and tracks join RBLR, as the other columns
of a 16-column macro would. Their RBL inputs are held at VDD while the
measured amplifier reads a 1 and at half of VDD while it reads a 0, so that
all fifteen resolve the other way. CLK has a period of 10 ns. WE and D change
50 ps after the rising edge, as the registers of gc_ctrl will. Row 15, the row
farthest from the amplifier, takes WWL and RWL from the extracted gc_rowdrv,
whose WRITE is high from 1.0 to 4.0 ns after the edge of a write and whose
READ is READ of gc_timing. The word lines of rows 0 to 14 are sources with
400 ps edges, low from 1.0 to 4.0 ns after the edge of a write of every row
and released 200 ps apart. VWR is an ideal source at the kit's write level
(1.6 V on SKY130, 1.2 V on SG13G2), since no block makes it yet.

The cycles are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cycle
     - Action
   * - 0
     - Write of 1 into every row, the bit lines precharged
   * - 1
     - Read of row 15, case a (a fresh 1 beside 15 cells holding 1)
   * - 2
     - Write of 0 into every row
   * - 3
     - Read of row 15, case b (a fresh 0 beside 15 cells holding 0)
   * - 4
     - Write of 1 into row 15
   * - 5
     - Read of row 15, case c (a fresh 1 beside 15 cells holding 0)
   * - 6
     - Write of 0 into row 15

Before the row driver the bench had nine cycles, with rows 0 to 14 loaded in
cycles of their own with CLK held low. Sections 7 to 9 give the figures of that
bench.

Each Q is sampled 0.1 ns before the rising edge of the next read, or of the
end of the run, so it must have held through a write cycle. ``benches/read.py``
takes Q above 80 % of VDD as 1 and below 20 % as 0, counts anything between as
wrong, and prints ``read_correct`` as 1 only when all three are right.

The bench prints read_swing_ns, the time from the RWL 50 % edge until RBL has
fallen 100 mV in case a, and for each case the margin at SAE, which is RBLR
less RBL for a read of 1 and RBL less RBLR for a read of 0, both taken when
SAE crosses half of VDD. It also prints how far RBLR moves in the 0.5 ns
before and after that instant, with the fifteen other amplifiers resolving,
the delay of SAE after the CLK edge, and VMID and VBN at the end of the run.
The device voltage check ``benches/devices.py`` reads the node voltages of the
whole run, resampled on a 50 ps step.

7. Results
----------

Every figure of this section comes from the extracted cells in the sign-off
run of section 9, that is ``signoff run signoff/geomat_<kit>.toml`` on a clean
clone, which simulates the read bench at tt, ss and ff and over 40 mismatch
samples at tt on each kit.

The next table gives the figures of each corner. The margin at SAE is in mV,
for case a (a fresh 1 beside 15 cells holding 1), case b (a fresh 0 beside 15
holding 0) and case c (a fresh 1 beside 15 holding 0). read_correct is 1 when
every Q was right.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit, corner
     - read_swing_ns
     - SAE after CLK (ns)
     - Margin a
     - Margin b
     - Margin c
     - read_correct
   * - SKY130 tt
     - 0.286
     - 3.00
     - 1062
     - 209
     - 1616
     - 1
   * - SKY130 ss
     - 0.381
     - 3.86
     - 1124
     - 190
     - 1600
     - 1
   * - SKY130 ff
     - 0.211
     - 2.37
     - 992
     - 233
     - 1579
     - 1
   * - SG13G2 tt
     - 0.235
     - 1.49
     - 306
     - 155
     - 378
     - 1
   * - SG13G2 ss
     - 0.299
     - 1.85
     - 304
     - 152
     - 376
     - 1
   * - SG13G2 ff
     - 0.192
     - 1.20
     - 285
     - 158
     - 356
     - 1

read_swing_ns holds with a wide margin, since a fresh 1 turns NR on hard and
RBL falls 100 mV within a few tenths of a ns of the RWL edge. The margin of a
read of 0 is the smallest, because a stored 0 stalls near the threshold of PW
and its NR still conducts.

The 40 mismatch samples at tt are summed up in the next table, with the worst
sample of each figure.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 12 12 12 16 12

   * - Kit
     - Samples
     - Worst read_swing_ns
     - Least margin a
     - Least margin b
     - Least margin c
     - SAE after CLK (ns)
     - Samples read right
   * - SKY130
     - 40
     - 0.344
     - 997
     - 103
     - 1348
     - 2.86 to 3.16
     - 40
   * - SG13G2
     - 40
     - 0.252
     - 277
     - 154
     - 348
     - 1.45 to 1.54
     - 40

The movement of RBLR while the sixteen amplifiers resolve is given in the next
table, in mV, as the rise of RBLR in the 0.5 ns before SAE crosses half of
VDD and its fall in the 0.5 ns after, for cases a and b. The fall after SAE
holds the discharge by the reference cell as well as what reaches RBLR from
the amplifiers. The table also gives the RBL level at the RWL edge, VMID, VBN
and the largest device excess of the run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 10 10 10 10 12

   * - Kit, corner
     - RBL at RWL edge (V)
     - RBLR rise before, a
     - RBLR fall after, a
     - RBLR rise before, b
     - RBLR fall after, b
     - VMID (V)
     - VBN (V)
     - Device excess (mV)
   * - SKY130 tt
     - 1.742
     - 7
     - 161
     - 4
     - 158
     - 1.132
     - 0.843
     - 111
   * - SKY130 ss
     - 1.744
     - -2
     - 172
     - -4
     - 169
     - 1.111
     - 0.849
     - 127
   * - SKY130 ff
     - 1.740
     - 26
     - 143
     - 21
     - 143
     - 1.156
     - 0.833
     - 118
   * - SG13G2 tt
     - 1.199
     - 1
     - 126
     - -2
     - 128
     - 0.870
     - 0.501
     - -283
   * - SG13G2 ss
     - 1.200
     - -3
     - 132
     - -5
     - 134
     - 0.847
     - 0.541
     - -266
   * - SG13G2 ff
     - 1.198
     - 4
     - 128
     - 1
     - 129
     - 0.907
     - 0.463
     - -301

RBLR moves by less than 30 mV in the 0.5 ns before SAE, so the isolation
keeps the kickback of the sixteen latches off the reference. A finding of the
first review measured 550 mV on a floating RBLR with unisolated latches
(Design review of the architecture, section 3, finding 14).

The next table compares the level of the reference cell with those of the
data cells, each read from the node voltages of the run at tt, ss and ff: a
fresh 1 and a fresh 0 of row 15 after the kick of their write, and the
reference cell of row 15 after the same write. The reference sits about
0.2 V below the middle of the two levels on both kits. VMID itself lies one
diode below VWR, and gc_rdrv ends its write 140 mV (SKY130) and 240 mV
(SG13G2) below VMID at tt. This is why the read of 0 keeps the smaller
margin, and the row reference_level of ``signoff/pending`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit, corner
     - Kicked 1 (V)
     - Kicked 0 (V)
     - Middle (V)
     - Reference cell (V)
     - VMID (V)
     - WBLR at the end of the write (V)
   * - SKY130 tt
     - 1.839
     - 0.877
     - 1.358
     - 1.150
     - 1.104
     - 0.966
   * - SKY130 ss
     - 1.843
     - 0.931
     - 1.387
     - 1.158
     - 1.092
     - 0.984
   * - SKY130 ff
     - 1.835
     - 0.816
     - 1.326
     - 1.149
     - 1.128
     - 0.952
   * - SG13G2 tt
     - 1.381
     - 0.603
     - 0.992
     - 0.831
     - 0.891
     - 0.653
   * - SG13G2 ss
     - 1.386
     - 0.659
     - 1.023
     - 0.857
     - 0.846
     - 0.685
   * - SG13G2 ff
     - 1.351
     - 0.535
     - 0.943
     - 0.807
     - 0.924
     - 0.620

VBN is there from the start of every run at every corner, since the source
of gc_bias is a PMOS whose gate is held at VSS and needs no start-up.

On SG13G2 the device check passes with margin. On SKY130 it does not: at the
end of each read, when SAE falls, the charge dummies of the sixteen amplifiers
give their charge back to RBLR at once, and RBLR and the amplifier inputs rise
to about 2.0 V, above the 1.95 V of pfet_01v8, while the drains of the input
switches are forward biased by up to 0.25 V against a bound of 0.1 V. The row
device_excess_read_mv stands on the pending list with these figures.

8. Checks of the figures
------------------------

read_swing_ns and the SAE margins were read a second time from the node
voltages of the run of section 9 at SKY130 tt, by a short numpy script that
finds the RWL and SAE crossings and the RBL and RBLR levels itself, on the
50 ps step of the resampled waveform. It gave 0.284 ns against the printed
0.286 ns, and margins of 1061.3, 209.0 and 1615.9 mV against the printed
1061.7, 208.7 and 1616.3 mV. The script is not part of the project. The judge
of Q, ``benches/read.py``, has 41 unit cases in ``tests/test_read.py``.

9. Cost
-------

The cost of the cells and the read rows in CI is given in the next table, from
the clean-clone run of ``.ci/run`` that made the figures of section 7.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Wall time
     - Core-minutes
   * - .ci/run, both kits, of which the read bench is the most
     - 19 min 51 s
     - 143.8
   * - spec group of SKY130, 43 read runs among its 49 runs
     - 18 min 25 s
     - not measured apart
   * - spec group of SG13G2, 43 read runs among its 49 runs
     - 15 min 26 s
     - not measured apart

The two kits ran side by side on 8 cores. In an earlier run of the read bench
alone on SKY130 (``signoff sim signoff/geomat_sky130.toml read``, before the
last two changes of the layout), its 43 runs took 8 min 8 s of wall time and
57.5 core-minutes on 8 cores, about 80 s of one core a run. The whole of CI before
the read path took 6.2 core-minutes, so the read path adds about 137
core-minutes and stays within the 200 core-minutes and 60 minutes of
Geomat architecture, section 13.

10. Open items
--------------

The following items stand on ``signoff/pending``. VWR is an ideal source in
the bench (write_level_source), the column is far wider than the bitcell
pitch (column_pitch), the reference cell is written about 0.2 V below the
middle of a 1 and a 0 (reference_level), and on SKY130 the device check of
the read bench fails by the figure of section 7 (device_excess_read_mv). The read bench runs at the
RBLR load of a 16-column macro only (rblr_load_per_size), and with the
reference cells written in the same run (reference_state).
