First numbers of the gc2t bitcell
=================================

1. Scope
--------

This report gives the first simulated figures of the drawn bitcell ``gc2t`` on
both kits. Every figure comes from the netlist that ``signoff`` extracts from
the layout, at 27 C and nominal supply, with one ngspice thread and a gmin of
1e-15 S. None of these figures is a row of the specification yet. The benches
are ``benches/hold.sp``, ``benches/hold_decay.sp`` and ``benches/write_zero.sp``,
and each table names the command that made it. Section 7 holds the device
voltages of the bitcell against the ranges that the kits document, and the
operating levels chosen from them. Mismatch, 85 C and the column periphery
were not simulated.

2. Cell
-------

The bitcell is drawn by ``geomat.cells.bitcell`` at the starting sizes of the
architecture, section 2.2. The following table gives its boundary, as
``signoff run`` reports it in the figure ``gc2t.area_um2``, and the rule that
sets the pitch in each direction.

.. list-table::
   :header-rows: 1

   * - Kit
     - PW W/L (um)
     - NR W/L (um)
     - Width x height (um)
     - Area (um2)
     - Pitch set by, x and y
   * - SKY130
     - 0.42/0.18
     - 0.42/0.15
     - 1.020 x 2.585
     - 2.637
     - difftap.3, poly.2
   * - SG13G2
     - 0.15/0.30
     - 0.30/0.13
     - 1.250 x 2.470
     - 3.088
     - Act.b, Gat.b

Both are under the limit of 4.0 um2. The SG13G2 cell is 0.2 um2 larger than
the hand layout of the architecture, section 2.3, mainly because its write
device needs widened contact regions (Cnt.c) held off the gate (Gat.d).

3. Storage capacitance
----------------------

The bench holds SN with a voltage source at hold bias (WWL, RWL and RBL at
VDD) and reads the node's capacitance from the reactive current at 1 MHz.
V0 is taken as VDD/3, which is 0.6 V on SKY130 and 0.4 V on SG13G2 and lies
within 0.05 V of the settled 0 of section 5 at the typical corner. The next
table gives the capacitance from ``signoff sim signoff/geomat_<kit>.toml hold``.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - SN at VDD, WBL 0 V (fF)
     - SN at VDD, WBL at VDD (fF)
     - SN at V0, WBL 0 V (fF)
     - SN at V0, WBL at VDD (fF)
   * - SKY130 tt
     - 0.942
     - 0.951
     - 0.871
     - 0.871
   * - SKY130 ss
     - 0.953
     - 0.958
     - 0.880
     - 0.880
   * - SKY130 ff
     - 0.936
     - 0.923
     - 0.867
     - 0.867
   * - SG13G2 tt
     - 0.800
     - 0.800
     - 0.748
     - 0.748
   * - SG13G2 ss
     - 0.803
     - 0.803
     - 0.752
     - 0.752
   * - SG13G2 ff
     - 0.797
     - 0.797
     - 0.745
     - 0.745

Wiring adds 0.316 fF on SKY130 and 0.315 fF on SG13G2, which is twice the
0.15 fF that the architecture, section 2.2, assumed. The same bench on the
schematic netlist (``--schematic``, no wiring and no drawn junction areas)
gives 0.440 fF on SKY130 and 0.532 fF on SG13G2 at tt. These agree with the
0.44 to 0.62 fF and 0.49 to 0.54 fF of design review finding 5, and with the
0.45 to 0.6 fF of the architecture, section 2.1. The drawn cell therefore has
1.5 to 2.1 times the capacitance of the schematic, which lengthens retention
and slows the write of section 5.

3.1 Hand calculation
~~~~~~~~~~~~~~~~~~~~

The capacitance at SN with SN at VDD and WBL at 0 V was also added up by hand
from the model cards of each kit (BSIM4 on SKY130, PSP with JUNCAP2 on SG13G2)
and the extracted device geometry. The following table gives the parts.

.. list-table::
   :header-rows: 1

   * - Part
     - SKY130 (fF)
     - SG13G2 (fF)
   * - PW drain junction, area, sidewall and gate edge, at 0 V
     - 0.287
     - 0.129
   * - PW overlap and fringe to WWL
     - 0.031
     - 0.050
   * - PW channel, device off
     - 0.005
     - 0.000
   * - NR overlaps and fringe to RBL and RWL
     - 0.207
     - 0.290
   * - NR channel in depletion, Vgs = 0
     - 0.096
     - 0.010
   * - Wiring, from the extraction
     - 0.316
     - 0.315
   * - Total
     - 0.941
     - 0.795
   * - Simulated, section 3
     - 0.942
     - 0.800

The hand totals lie within 1 % of the simulation on both kits. The junction
areas and perimeters are the extracted ones (0.1197 um2 and 1.41 um on
SKY130, 0.1005 um2 and 1.34 um on SG13G2), which the schematic lacks.

4. Leakage at SN
----------------

The bench reads the current that the source must supply to hold SN. A
positive figure flows out of SN and discharges it, and a negative figure
charges it. The next table gives the current from the same runs as section 3.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - SN at VDD, WBL 0 V (pA)
     - SN at VDD, WBL at VDD (pA)
     - SN at V0, WBL 0 V (pA)
     - SN at V0, WBL at VDD (pA)
   * - SKY130 tt
     - 1.81
     - 0.00
     - -0.011
     - -1.00
   * - SKY130 ss
     - 0.187
     - 0.00
     - -0.014
     - -0.132
   * - SKY130 ff
     - 15.6
     - 0.00
     - -0.009
     - -7.56
   * - SG13G2 tt
     - 1.75
     - 0.00
     - -0.132
     - -1.83
   * - SG13G2 ss
     - 0.147
     - 0.00
     - -0.034
     - -0.177
   * - SG13G2 ff
     - 24.5
     - 0.00
     - -0.526
     - -24.3

A stored 0 with WBL at VDD takes 7.56 pA at ff on SKY130 and 24.3 pA on
SG13G2. The architecture, section 2.2, gives 7.9 pA and 24 pA for the same
sizes, so the drawn cell matches the figures behind the starting sizes. At
that rate a 0 on SG13G2 rises by about 30 mV/us, which makes retention0_us the
first row to watch on that kit (design review finding 12). A stored 1 held at
VDD with WBL at 0 V leaks 15.6 pA and 24.5 pA at ff. This is the current at
the top of the decay only. Below VDD the source-gate voltage of PW turns
negative and the current falls by decades (design review finding 6), so no
retention figure is taken from it.

4.1 Second simulation
~~~~~~~~~~~~~~~~~~~~~

``benches/hold_decay.sp`` releases SN from VDD with WBL at 0 V and reports the
drop after 1 us, from ``signoff sim signoff/geomat_<kit>.toml hold_decay``. The drop that the held current and capacitance predict
is I t / C. The following table compares the two.

.. list-table::
   :header-rows: 1

   * - Kit
     - I t / C (mV)
     - Simulated drop (mV)
   * - SKY130
     - 1.92
     - 1.86
   * - SG13G2
     - 2.19
     - 2.10

The simulated drop is 3 to 4 % smaller, as expected from a current that falls
while SN falls, and it confirms the sign and scale of both figures.

4.2 Decay of a 1 over 10 ms
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run follows SN for 10 ms. The next table gives its level at three
times. The decay slows by decades as SN falls below VDD, so a stored 1 is
held by the cut-off of PW, as design review finding 6 found.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - 100 us (V)
     - 1 ms (V)
     - 10 ms (V)
   * - SKY130 tt
     - 1.741
     - 1.679
     - 1.619
   * - SKY130 ss
     - 1.785
     - 1.742
     - 1.685
   * - SKY130 ff
     - 1.678
     - 1.612
     - 1.552
   * - SG13G2 tt
     - 1.136
     - 1.072
     - 1.032
   * - SG13G2 ss
     - 1.186
     - 1.142
     - 1.081
   * - SG13G2 ff
     - 1.057
     - 1.002
     - 0.995

Finding 6 reports a 1 near 1.62 V and still at 1.585 V after 10 ms on SKY130
at ff. Here the drawn cell at the starting PW of 0.42/0.18 is at 1.612 V after
1 ms and 1.552 V after 10 ms. The retention of a 1 therefore rests on the
sense limit, which only the column can set.

5. Write of a 0 from three starting levels
------------------------------------------

``benches/write_zero.sp`` writes a 0 into three copies of the cell, with ideal
100 ps word-line edges, WBL settled 2 ns before WWL falls, and WWL at 0 V. The
first copy holds a 1 written and kicked by the rising WWL. The second holds
SN at VDD. The third holds the kicked 1 for 10 us with WBL at its idle level
before the write. The 1 is written from WBL at the kit's level ``write_one``,
which section 7 sets to 1.6 V on SKY130 and leaves at VDD on SG13G2, and WBL
idles at 0 V on both kits. Each time is measured as write_settle_ns is
defined in the specification, from the WWL 50 % edge to 90 % of the swing
towards the level 20 ns later. The next table gives the figures from
``signoff sim signoff/geomat_<kit>.toml write_zero --at wwl_low=0,-0.1,-0.2,-0.3,-0.35``
on SKY130 and ``--at wwl_low=0,-0.1,-0.2,-0.3,-0.45`` on SG13G2, at 0 V.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - Kicked 1 (V)
     - 1 after 10 us (V)
     - Settled 0, V0 (V)
     - From kicked 1 (ns)
     - From VDD (ns)
     - From 10 us hold (ns)
   * - SKY130 tt
     - 1.809
     - 1.790
     - 0.619
     - 2.26
     - 2.30
     - 2.34
   * - SKY130 ss
     - 1.814
     - 1.811
     - 0.678
     - 2.42
     - 2.48
     - 2.44
   * - SKY130 ff
     - 1.801
     - 1.742
     - 0.556
     - 2.09
     - 2.09
     - 2.32
   * - SG13G2 tt
     - 1.345
     - 1.209
     - 0.374
     - 1.36
     - 1.88
     - 1.84
   * - SG13G2 ss
     - 1.350
     - 1.278
     - 0.435
     - 1.42
     - 2.03
     - 1.68
   * - SG13G2 ff
     - 1.330
     - 1.129
     - 0.301
     - 1.29
     - 1.71
     - 2.01

On SG13G2 the times from a kicked 1 agree with the architecture, section 2.2
(1.30, 1.37 and 1.20 ns), and are 0.06 to 0.09 ns slower because the drawn
wiring is twice the 0.15 fF assumed there. For the same reason the kicked 1
lies below the 1.38 to 1.50 V of section 2.1. V0 lies within the ranges of
section 2.1 on both kits. On SKY130 a 1 written from VDD was kicked to 1.975
to 1.996 V and written over in 1.54 to 1.74 ns. Written from 1.6 V it is
kicked to 1.80 to 1.81 V, and the smaller swing slows the write of a 0 from
it to 2.09 to 2.42 ns, close to the time from VDD.

From VDD and after a 10 us hold, the write of a 0 exceeds 2 ns at every corner
on SKY130. On SG13G2 it exceeds 2 ns from VDD at ss and after the hold at ff.
This confirms case 4 of the second review. The smaller swing puts the 90 %
point closer to V0, where PW is nearly off. With WWL at 0 V the starting sizes
cannot meet write_settle_ns for a 1 that has aged. The fix belongs to the row
driver, through the bootstrapped underdrive of the architecture, section 2.2,
and the write bench will report the slowest of the three starts. Until then
the project's own row write_zero_worst_ns (max 2 ns) in both sign-off
configurations runs this bench at every corner, with ``benches/worst.py``
taking the slowest of the three starts, and stays on the pending list.

6. Underdrive of WWL
--------------------

The same bench takes the level to which WWL falls as the parameter
``wwl_low``, which is 0 V in the project's row. WWL falls to the same level
for the write of the 1 that the first and third copies hold, so a deeper
underdrive also kicks that 1 further when WWL rises. The next table gives the
slowest of the three starts from the runs of section 5. The last column is
the deepest underdrive that the device range allows, 0.35 V on SKY130 and
0.45 V on SG13G2 (section 7.4).

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - 0 V (ns)
     - -0.1 V (ns)
     - -0.2 V (ns)
     - -0.3 V (ns)
     - Deepest (ns)
   * - SKY130 tt
     - 2.34
     - 1.97
     - 1.66
     - 1.39
     - 1.28
   * - SKY130 ss
     - 2.48
     - 2.10
     - 1.77
     - 1.49
     - 1.37
   * - SKY130 ff
     - 2.32
     - 1.96
     - 1.66
     - 1.40
     - 1.28
   * - SG13G2 tt
     - 1.88
     - 1.54
     - 1.28
     - 1.07
     - 0.59
   * - SG13G2 ss
     - 2.03
     - 1.64
     - 1.35
     - 1.13
     - 0.84
   * - SG13G2 ff
     - 2.01
     - 1.65
     - 1.37
     - 1.08
     - 0.31

With ideal edges, an underdrive of 0.2 V on SKY130 and 0.1 V on SG13G2 brings
every start within 2 ns at every corner, with at least 0.23 ns of margin on
SKY130 and 0.35 ns on SG13G2. The underdrive also lowers the settled 0, on
SKY130 at tt from 0.62 V at 0 V to 0.45 V at -0.2 V, and on SG13G2 at the
deepest underdrive to below 0.05 V, where PW no longer cuts off. These levels
set the depth that gc_rowdrv must reach with the full load of a row.

7. Device voltages
------------------

7.1 Ranges
~~~~~~~~~~

Sign-off does not judge the voltages across devices, so the project checks
them with ``benches/devices.py``. It runs after every run of
``benches/write_zero.sp`` and ``benches/hold_decay.sp``, reads the netlist and
the transient that ngspice wrote, and takes for every device the largest
gate-source, gate-drain and drain-source voltage and the largest forward and
reverse bias of its source and drain junctions. The gate-drain voltage is held
to the gate-source bound, since PW passes data both ways and its drain and
source swap roles. The check prints the largest excess over the bounds as
``device_excess_mv``, which is the project row device_excess_mv (write_zero)
and device_excess_hold_mv (hold_decay) in both sign-off configurations, with a
limit of 0 mV. The bounds are kit data, each with its source, in
``geomat/kits/<kit>.toml``. The following table gives them.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate (V)
     - Drain-source (V)
     - Forward junction (V)
     - Reverse junction (V)
     - Source
   * - pfet_01v8 (SKY130)
     - 1.95
     - 1.95
     - 0.10
     - 1.95
     - SKY130 PDK documentation, Device Details, 1.8V PMOS FET
   * - nfet_01v8 (SKY130)
     - 1.95
     - 1.95
     - 0.30
     - 1.95
     - SKY130 PDK documentation, Device Details, 1.8V NMOS FET
   * - sg13_lv_pmos (SG13G2)
     - 1.65
     - none given
     - none given
     - none given
     - SG13G2 Process Specification, section 2.2
   * - sg13_lv_nmos (SG13G2)
     - 1.65
     - none given
     - none given
     - none given
     - SG13G2 Process Specification, section 2.1

The SKY130 bounds are the operating voltages where the kit's models are valid,
read as magnitudes. The SG13G2 document gives a gate-source limit only. For
drain and source it lists the breakdown voltages BVDSSN013 (2.0 V at least)
and BVDSSP013 (2.2 V at least) and the junction breakdowns of 12 V, which are
not operating limits and are not used as bounds. On SG13G2 the check therefore
judges the gate only, and prints the other four figures unjudged.

7.2 Levels with a 1 written at VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 written from WBL at VDD, the check failed on SKY130 at every corner,
from ``signoff sim signoff/geomat_sky130.toml write_zero`` before the level
change. The rising WWL kicked SN to 2.04 to 2.05 V for a moment and left it at
1.975 to 1.996 V. The next table gives the largest voltages of PW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drain-source (V)
     - Forward junction (V)
     - Excess (mV)
   * - tt
     - 1.988
     - 0.243
     - 143
   * - ss
     - 1.996
     - 0.250
     - 150
   * - ff
     - 1.977
     - 0.235
     - 135

The forward bias of the drain of PW to its n-well set the excess, ahead of
the drain-source voltage. Raising the idle level of WBL would shorten the
drain-source voltage only, and would raise the leakage into a stored 0,
which is the weaker level (architecture, section 2.1). The cause of both is
the kicked level of the 1, so the 1 is written lower instead.

7.3 Levels chosen
~~~~~~~~~~~~~~~~~

The levels are kit data under ``[levels]``, written by ``make`` into
``build/<kit>/levels.spice``, which both sign-off configurations include. On
SKY130 a 1 is written from WBL at 1.6 V, and the kick leaves it at 1.80 to
1.81 V, near VDD. WBL idles at 0 V on both kits. SG13G2 keeps its 1 at VDD,
since its gate voltage stays inside the range and no other bound is given.
The next table gives the worst voltage of each device per corner over both
benches at these levels, from the runs of section 5 at 0 V and from
``signoff sim signoff/geomat_<kit>.toml hold_decay``.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - PW gate (V)
     - PW drain-source (V)
     - PW forward (V)
     - PW reverse (V)
     - NR gate (V)
     - NR reverse (V)
     - Excess (mV)
   * - SKY130 tt
     - 1.800
     - 1.809
     - 0.060
     - 1.800
     - 1.474
     - 1.800
     - -40.5
   * - SKY130 ss
     - 1.800
     - 1.814
     - 0.064
     - 1.800
     - 1.413
     - 1.800
     - -36.4
   * - SKY130 ff
     - 1.800
     - 1.801
     - 0.053
     - 1.800
     - 1.539
     - 1.800
     - -47.1
   * - SG13G2 tt
     - 1.200
     - 1.346
     - 0.183
     - 1.200
     - 1.013
     - 1.200
     - -450
   * - SG13G2 ss
     - 1.200
     - 1.351
     - 0.187
     - 1.200
     - 0.946
     - 1.200
     - -450
   * - SG13G2 ff
     - 1.200
     - 1.334
     - 0.177
     - 1.200
     - 1.087
     - 1.200
     - -450

NR is never forward biased, and its drain-source voltage is 0 V because RBL
and RWL both sit at VDD in these benches. The worst item on SKY130 is the
forward bias of PW after the kick, 36 mV inside its bound at ss. On SG13G2
the drain of PW still sits 0.18 V above its n-well, which the kit gives no
bound for. The hold bench, which drives SN from a source and writes nothing,
and the decay bench were rerun after the change with ``signoff sim
signoff/geomat_<kit>.toml hold`` and ``hold_decay``, and give the figures of
sections 3 and 4 unchanged.

A lower 1 costs little signal. A 1 above VDD leaks through the forward biased
junction and through PW until it nears VDD, so after the 10 us hold the 1 on
SKY130 stands at 1.790, 1.811 and 1.742 V at tt, ss and ff, against 1.815,
1.880 and 1.748 V when written from VDD (section 5 and the run of section
7.2). The write slice gc_wslice drives WBL to VWR, 1.6 V for a 1 on SKY130,
which gc_bias makes from VDD (Write path of the gain-cell macro, section 7),
and the settled level of a written 1 for write_settle_ns is then near 1.6 V.

7.4 Deepest underdrive
~~~~~~~~~~~~~~~~~~~~~~

With these levels the write of a 1 puts the level of the 1 plus the
underdrive across the gate of PW, and the simulations of section 6 show it to
be the first bound reached on both kits. The deepest underdrive is therefore
1.95 - 1.6 = 0.35 V on SKY130 and 1.65 - 1.2 = 0.45 V on SG13G2, where the
check gives an excess of exactly 0 mV. At that depth the kick leaves the 1 at
1.83 to 1.84 V on SKY130, with a forward bias of at most 0.086 V, inside its
bound. The next table gives the write of a 0 at that depth with ideal edges,
from the runs of section 5.

.. list-table::
   :header-rows: 1

   * - Kit
     - Underdrive (V)
     - write_zero_worst_ns, tt / ss / ff (ns)
   * - SKY130
     - 0.35
     - 1.28 / 1.37 / 1.28
   * - SG13G2
     - 0.45
     - 0.59 / 0.84 / 0.31

Both meet 2 ns with at least 0.63 ns of margin. The depth leaves no margin on
the gate for the overshoot of a real row driver, so gc_rowdrv aims below it.
On SKY130 0.2 V already meets 2 ns with 0.23 ns of margin (section 6).

7.5 Second reading
~~~~~~~~~~~~~~~~~~

``benches/write_zero.sp`` also measures the peak of SN over VDD in the first
and third copies with ngspice's own ``meas``, beside the check. On SKY130 at
tt with WWL at 0 V it reads 0.059521 V in both copies, and the check reports
a forward bias of 0.0595 V for PW and an excess of -40.479 mV, which is that
peak less the 0.1 V bound. At the deepest underdrive the check reports a gate
voltage of 1.950 V, the hand sum of 1.6 and 0.35 V.
