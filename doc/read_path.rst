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
1e-15 S. The row driver, the control and the macros are not built yet, so the
bench drives the word lines and the data inputs itself (section 6).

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
       holds Q from one read to the next, through write cycles too.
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
     - 0.42/1.00, 0.84/0.50, 8.00/2.00
     - 0.30/1.00, 0.60/0.50, 8.00/2.00
   * - gc_bias string diodes and replica
     - 6.72/0.18, 6.72/0.18
     - 2.40/0.30, 2.40/0.30
   * - gc_timing stages from READ to SAE
     - 4
     - 2

The tails of the drivers are eight times the width of the bias diode, so that
their output nodes, loaded by the wiring of the assembled layout, settle
within the write pulse. The replica of gc_bias is 16 write devices wide on
SKY130. On SG13G2 its fingers are 0.30 um wide, twice the width of PW, because
a finger with a contact is no narrower.

5. Areas
--------

The next table gives the boundary of each cell as ``signoff run`` reports it
in the figure ``<cell>.area_um2``, from the run of section 9.

AREAS_TABLE

gc_col is far wider than the bitcell, whose pitch is 1.02 um on SKY130 and
1.25 um on SG13G2, because every block of the periphery stands in its own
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
50 ps after the rising edge, as the registers of gc_ctrl will. A written row's
WWL is low from 1.2 to 3.6 ns after the edge. RWL of row 15, the row farthest
from the amplifier, is READ of gc_timing inverted by an ideal source in the
read cycles, until gc_rowdrv exists. VWR is an ideal source at the kit's write
level (1.6 V on SKY130, 1.2 V on SG13G2), since no block makes it yet.

The cycles are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cycle
     - Action
   * - 0
     - Rows 0 to 14 loaded with 1, CLK held low so that RBL stays precharged,
       their word lines released 200 ps apart
   * - 1
     - Write of 1 into row 15
   * - 2
     - Read of row 15, case a (a fresh 1 beside 15 cells holding 1)
   * - 3
     - Rows 0 to 14 loaded with 0 as in cycle 0
   * - 4
     - Write of 0 into row 15
   * - 5
     - Read of row 15, case b (a fresh 0 beside 15 cells holding 0)
   * - 6
     - Write of 1 into row 15
   * - 7
     - Read of row 15, case c (a fresh 1 beside 15 cells holding 0)
   * - 8
     - Write of 0 into row 15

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
