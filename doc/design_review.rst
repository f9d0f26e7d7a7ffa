==========================
Geomat design review table
==========================

1. Scope
========

This table restates in the project's terms the twelve findings of Design
review of the architecture, section 1, the five findings of its review of the
periphery plan, section 3, and the five cases of a second review of the
design, and adds the findings of the read path work in section 5, of the
row driver and write path in section 6, and of the pitch-matched read side in
section 7. Each row gives the failing case, its
severity, the fix and the bench, check or fault entry that covers it. Section numbers in the Fix
column refer to Geomat architecture.

The parts built now are the kit data and its loader, the bitcell gc2t, the tie
cell gc_tap, the bare arrays gc_core_8x8 and gc_core_16x16 and the cells of
the column read path (gc_rslice, gc_rref, gc_rstack, gc_group, gc_refcol,
gc_wdrv, gc_rdrv, gc_bias and gc_timing), the row drivers gc_rowdrv, gc_rowdrv_9 and gc_rowdrv_3 and the
rows and column that load them in the benches, with their SPICE, GDS and LEF
views, listed for DRC, LVS and extraction in both sign-off configurations. A row whose cover is a bench or a part not built yet says so
and names the part or bench that will cover it. Such a case is carried as a
rule of that part and as a row of the pending list until it is covered.

The cases of the second review were found by reading the design, without
simulation. Each is checked by the shortest simulation that shows it once its
part exists. Case 4 needs only the bitcell, and was simulated on the extracted
gc2t (First numbers of the gc2t bitcell, section 5).

2. Findings of the first review
===============================

The following table gives the twelve findings of the first review, in its
order.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reference device with its gate held at VREF reads a fresh 1 as 0.
       The falling RWL pulls the selected SN down by 0.34 to 0.76 V through
       the gate of NR, so RBLR falls faster than the RBL of a fresh 1 at every
       corner on both kits.
     - Breaks pattern_errors and retention_us.
     - The reference column gc_refcol is made of ordinary bitcells on the same
       RWL, written to VMID on every write (section 4.1).
     - The read bench benches/read.sp reads a fresh 1 and a fresh 0 against
       the extracted gc_refcol at tt, ss and ff and over 40 samples, and the
       project rows read_correct and read_correct_mismatch judge every Q
       (Column read path of the gain-cell macro, section 7). The pattern
       rows will cover it in the macros.
   * - 2
     - Unselected cells holding a kicked 1 conduct from RWL at VDD into RBL
       once RBL falls. With 15 of them a read of 1 stalls near 1.04 to 1.16 V
       on SKY130 and 0.75 to 0.83 V on SG13G2.
     - Breaks pattern_errors if SAE is late.
     - SAE is timed against the reference cell, whose neighbours on RBLR hold
       VMID (section 4.1).
     - read_swing_ns and its mismatch row read a fresh 1 beside 15 cells
       holding 1, and read_correct reads a fresh 0 beside 15 cells holding 0
       and a fresh 1 beside 15 holding 0, with SAE from the extracted
       gc_timing.
   * - 3
     - A static pair with a mirror load has almost no gain at the read common
       mode, 0.04 at 1.8 V on SKY130 and 0.16 at 1.2 V on SG13G2, because the
       mirror holds the pair in triode.
     - Breaks pattern_errors.
     - The column sense amplifier is a clocked latch comparator with an NMOS
       input pair (section 4.2).
     - gc_sa is a StrongARM latch on an NMOS pair. read_correct and its
       mismatch row judge it at every corner and sample of the read bench.
   * - 4
     - A 0 written through PW with WWL at 0 V follows a subthreshold tail of
       about 80 mV a decade. From VDD with a 50 ps edge, PW of 0.42/0.20 on
       SKY130 settles in 2.3 to 2.6 ns.
     - Breaks write_settle_ns.
     - Starting PW of 0.42/0.18 on SKY130 and 0.15/0.30 on SG13G2, WBL settled
       before WWL falls, and a bootstrapped WWL underdrive as a sizing option
       (sections 2.2 and 5).
     - gc2t is drawn at the starting sizes on both kits, and gc_rowdrv takes
       WWL below ground. The write bench benches/write.sp runs write_settle_ns
       and its mismatch row through the extracted gc_rowdrv and gc_wdrv on a
       full row of 17 cells (Write path of the gain-cell macro, section 6).
   * - 5
     - The storage capacitance was taken as 1.2 fF on SKY130 and 0.8 fF on
       SG13G2. Since NR adds little in hold, SN is 0.44 to 0.62 fF and 0.49 to
       0.54 fF before wiring.
     - Degrades margin and puts the retention cross-check off by up to 2.7
       times.
     - The figures are corrected, and every capacitance is taken from the
       extracted netlist (section 2.2).
     - The bench benches/hold.sp, run with ``signoff sim``, prints the
       capacitance of SN in the extracted gc2t and is not a spec row. It gives
       0.80 to 0.95 fF with wiring and matches a hand calculation within 1 %
       (First numbers of the gc2t bitcell, section 3). The retention
       cross-check test, which will cover the row, is not built yet.
   * - 6
     - A stored 1 is held by the cut-off of PW, whose leakage falls about 180
       times within 0.1 V below VDD. On SKY130 at ff a one-point C dV / I
       predicts 140 us while SN stays above 1.58 V for 10 ms, and a gmin of
       1e-12 S alone holds SN at 1.69 V.
     - Breaks the retention cross-check and hides the real weaker level.
     - A gmin of 1e-15 S or lower, C(V)/I(V) integrated over the decay, a 1 ms
       retention window, WBL idling at 0 V and the row retention0_us (sections
       2.1, 2.2 and 6).
     - Both sign-off configurations set gmin=1e-15 for every run, and
       benches/hold.sp prints the leakage of PW at hold bias without a spec
       row. The cross-check test and retention0_us are not covered yet and
       will come with the retention bench.
   * - 7
     - PW at twice its width cannot break retention, since at SKY130 ff the
       wider device falls in another model bin and leaks 1.91 pA against
       4.26 pA. A layout-only patch fails LVS and voids any bench that probes
       SN.
     - Breaks the fault check as first planned.
     - Two fault entries, a layout-only patch that must fail lvs and a
       layout-and-netlist patch that must fail retention_us, which stays listed
       as a miss with its figures if not caught (section 11.3).
     - The ``[[fault]]`` entry pw_double_width_lvs in both sign-off
       configurations, with the patch tests/faults/pw_double_width_lvs.patch
       and ``fails = "lvs"``. It is caught as a width mismatch of XPW (0.84
       against 0.42 um on SKY130, 0.30 against 0.15 um on SG13G2). The
       layout-and-netlist entry waits for the retention bench.
   * - 8
     - A deleted guard ring passes every kit deck, since no deck requires a
       ring, LVS treats ties as wires and the tap columns keep every NMOS within
       about 13 to 16 um of a tie. A check that asks the generator for its
       rings also passes when the generator is patched.
     - Breaks the fault check.
     - The tiler writes each macro's ring list as data, the fault deletes ring
       shapes from the built GDS, and the guard-ring check reads the GDS
       against the list (sections 3 and 8.3).
     - Not covered yet. The guard-ring ``[[fault]]`` entry on the built
       gc_macro_16x16 and the guard-ring check in rules/ will cover it.
   * - 9
     - A spacing cut at one tile abutment can pass DRC, because wells,
       implants and continuous wordline and bitline metals overlap across the
       boundary.
     - Breaks the fault check.
     - The bitcell pitch is set by the tightest rule at its edges, and gc2t
       records the rule that binds in x and in y (section 2.3).
     - The ``[[fault]]`` entry abutment_cut in both sign-off configurations,
       with the patch tests/faults/abutment_cut.patch and ``fails = "drc"``.
   * - 10
     - The pattern rows do not fit CI. A 16x16 stand-in of 1,371 transistors
       runs at 0.38 s (SKY130) and 0.47 s (SG13G2) of one core per simulated
       ns, so 256 cycles of 10 ns take 17 to 20 minutes a run.
     - Breaks the CI limit of 60 minutes.
     - A plain and a mismatch row per figure, a short pattern of about 120
       cycles at 5 ns, the 40-sample pattern row on gc_macro_16x2 and the
       40-sample run of gc_macro_16x16 outside CI before each release
       (sections 6 and 13). CI on 2 cores still exceeds 60 minutes.
     - Not covered yet. The pattern time measured in the issue that builds the
       first macro and the CI time in every closing note will cover it.
   * - 11
     - ngspice runs two threads whatever OMP_NUM_THREADS says, because its
       shipped initialisation sets two.
     - Doubles the core budget.
     - ``set num_threads=1`` in the ngspice initialisation of every bench
       (section 11.2).
     - The ``[spice]`` init of both sign-off configurations sets
       ``num_threads=1`` for every run, and the CI time in every closing note
       covers it.
   * - 12
     - With WBL idling at VDD, a stored 0 on SG13G2 at ff reaches 0.85 V in
       24 us, so the 0 is the first level to fail.
     - Degrades the weaker level.
     - WBL idles at 0 V (section 5), and retention0_us measures the 0 with WBL
       held at VDD (section 6).
     - Not covered yet. retention0_us in the retention bench will cover it,
       timed to the limit for a 0 of case 2 in section 3.

3. Cases of the second review
=============================

The following table gives the five cases of the second review. Each waits on
a part or bench not built yet, and case 4 was shown on the bitcell alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RBLR carries one amplifier input per data column, 16 in gc_macro_16x16,
       2 in gc_macro_16x2 and 1 in the column benches, so at 10 fF per bitline
       and 2 fF per input it is 42, 14 or 12 fF against 12 fF on RBL. A cell
       then reads as 1 above 0.29, 0.86 or 1.0 of the reference current, and
       the column benches time SAE without gc_ctrl.
     - Hides a loss of data within 10 us in the macro behind passing
       retention and pattern rows.
     - The column benches and gc_macro_16x2 connect all sixteen amplifier
       inputs and their wiring to RBLR, and take SAE from gc_ctrl.
     - The read bench carries fifteen extracted gc_sa with their RBLR track
       beside the measured column and takes SAE from the extracted gc_timing.
       It remains a rule of gc_macro_16x2 and of the retention and qmc
       benches.
   * - 2
     - retention0_us times a stored 0 to the sense limit, whose worst case has
       the other 15 cells holding 1 and is therefore high. A 0 is misread at a
       lower level with the other 15 cells holding 0, so on SG13G2 at ff a gap
       of 0.1 V reports 10 us for a 0 misread at 7.5 us.
     - Breaks retention0_us while the row passes.
     - A separate limit for a 0, the highest SN level still read as 0 with the
       other 15 cells holding 0, and retention0_us timed to it.
     - Not covered yet. It is a rule of the retention bench, which will cover
       it with a trim search for each limit.
   * - 3
     - Nothing holds Q after SAE falls, and no bench states when Q is sampled.
       Q is lost in precharge or changes at the next rising CLK edge, and it is
       undefined in a write cycle.
     - Breaks pattern_errors in a synchronous system, while a bench that
       samples with SAE high counts no errors.
     - An output latch per column holds Q until the next read result, through
       write cycles too. The Verilog view models it, and the pattern benches
       sample Q at the next rising CLK edge.
     - gc_sa holds Q in its output latch, and gc_timing fires SAE in read
       cycles only. The read bench samples each Q just before the next read
       edge, after a write cycle, and read_correct judges it. It remains a
       rule of the Verilog writer and the pattern benches.
   * - 4
     - write_settle_ns does not fix the starting SN level of a 0 written over
       a 1. PW of 0.42/0.20 on SKY130 settles in 1.65 to 1.84 ns from a kicked
       1 and in 2.3 to 2.6 ns from VDD, and a held 1 sits below VDD in use.
     - Breaks write_settle_ns while the row passes.
     - The 0 is written from a kicked 1, from VDD and from a 1 aged to the
       10 us retention limit, and the slowest is reported.
     - Shown on the extracted gc2t by benches/write_zero.sp, where from VDD
       or after a 10 us hold the 0 took 2.09 to 2.48 ns on SKY130 and up to
       2.03 ns on SG13G2 with WWL at 0 V (First numbers of the gc2t bitcell,
       section 5). The write bench now writes the 0 from all three starts
       through gc_rowdrv, and the project's row write_zero_worst_ns (max 2 ns)
       takes the slowest of them in both sign-off configurations (Write path
       of the gain-cell macro, section 6).
   * - 5
     - The write bench loads the row driver with one cell, while in
       gc_macro_16x16 WWL drives 17 PW gates and the wire across the array.
       With a 5 fF boot capacitor, 3 fF of driver load, 1 fF per cell and a
       1.2 V step, the bootstrap step on WWL is 0.67 V in the bench and 0.24 V
       in the macro.
     - Breaks write_settle_ns in the macro while the bench row passes.
     - The row driver in the write bench drives a full extracted row of 17
       cells, and SN is measured in the cell farthest from the driver.
     - benches/write.sp loads the extracted gc_rowdrv with the extracted row
       gc_row_17 and measures SN in its last cell, whose WBL comes from the
       extracted gc_wdrv. Extraction gives capacitance alone, so the far cell
       differs from the near one only by the load it shares (Write path of
       the gain-cell macro, section 5).

4. Findings of the periphery review
===================================

The following table gives the five findings of the review of the periphery
plan, numbered as in Design review of the architecture, section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A kicked 1 held with WBL at 0 V puts about 2.0 V across PW of SKY130,
       against the 1.95 V that the kit documents for pfet_01v8, and its drain
       sits about 0.2 V above the n-well. Any underdrive adds to the gate
       voltage of PW in a write of 1.
     - A device out of range before the periphery is sized.
     - The project's device voltage check, benches/devices.py, runs after
       every transient bench. On SKY130 a 1 is now written from WBL at 1.6 V,
       so that the kicked 1 stays near VDD, and WBL idles at 0 V. The
       deepest underdrive is then set by the gate of PW in a write of 1.
     - The project rows device_excess_mv and device_excess_hold_mv in both
       sign-off configurations, and First numbers of the gc2t bitcell,
       section 7. SKY130 passes with 36 mV of margin at ss.
   * - 14
     - Sixteen clocked latches on a floating RBLR pull it from 1.40 to
       0.85 V when SAE fires, and a read of 1 resolves as 0.
     - Breaks pattern_errors on gc_macro_16x16.
     - Each amplifier is isolated from RBLR and RBL before it resolves, and
       every read and retention bench carries sixteen clocked amplifiers on
       RBLR (section 4.2).
     - The read bench carries sixteen clocked amplifiers on RBLR, fifteen
       resolving the other way, and prints the movement of RBLR around SAE
       (Column read path of the gain-cell macro, section 7). It remains a rule
       of the retention bench and the 16x16 pattern row.
   * - 15
     - The CI budget of 100 core-minutes cannot hold the 40-sample pattern
       row.
     - Every issue would miss its budget line.
     - CI ends within 60 minutes on its machine and is held to 200
       core-minutes (section 13).
     - The CI time and core-minutes in every closing note.
   * - 16
     - A boot capacitor sized for 17 cells takes a 9-cell or 3-cell row
       deeper, beyond the device range.
     - A device out of range in the smaller macros, and a mismatch row that
       is too kind.
     - The compiler sizes the boot capacitor per row width for the same
       depth within 10 % (section 2.2).
     - gc_rowdrv takes its boot gate area from the row width, a fixed part
       and a part per cell. The underdrive bench drives rows of 3, 9 and 17
       cells, and the project row underdrive_spread_pct (max 10 %) judges the
       widths with every cell writing a 1, where a small row would otherwise
       be the deepest. The device check runs on that bench. The pattern
       benches of the macros will run it on every macro.
   * - 17
     - A retention figure read from SN is void under a layout fault, so the
       two entries for PW at twice its width could not give a figure.
     - Breaks both retention fault entries.
     - Retention is measured through Q, by reads spaced at least ten to a
       decade and refined by bisection (section 4.3).
     - The lvs entry pw_double_width_lvs is in place and caught. The
       retention entry and the measurement through Q wait for the
       retention bench.

5. Findings of the read path
============================

The following table gives the cases that the read bench showed while the
column read path was built, in the order they were found. Each was found by
a run of benches/read.sp with ``signoff sim``, on the schematic first and on
the extracted cells after. The figures of each row are those of the run that
showed it, before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A latch whose input pair works in parallel with its cross-coupled
       NMOS pair let both outputs fall together with both inputs near VDD,
       so that Q and QB both went high.
     - Breaks every read.
     - gc_sa is a StrongARM latch, the input pair in series with the
       cross-coupled pair.
     - read_correct at every corner and sample.
   * - 19
     - RBLR carries the input switches of all sixteen amplifiers and RBL one.
       The charge that the switches give back while SAE rises lifted RBLR by
       about 180 mV against 12 mV on RBL on the SKY130 schematic at tt, and a
       read of 0 kept 14 mV of margin.
     - Breaks reads of 0.
     - A dummy of the switch's size on the line side of each switch, whose
       gate is the NOR of SAE and the switch gate, takes that charge before
       the switch opens and gives it back after it closes.
     - read_correct and its mismatch row, and the printed movement of RBLR
       before SAE.
   * - 20
     - SAE fired in every cycle, so a write cycle overwrote the Q of the last
       read. With the enable gate fixed, a WE that fell at the falling CLK
       edge made a 1 ns SAE pulse and flipped Q.
     - Breaks Q held through writes (second review, case 3).
     - gc_timing passes CLK to the read path only while WE is low, and the
       bench changes WE and D 50 ps after the rising edge, as the registers of
       gc_ctrl will.
     - read_correct, whose Q is sampled before the next read edge, after a
       write cycle.
   * - 21
     - Floating nodes went beyond the rails. The stacked nodes of NAND and NOR
       gates reached -0.38 V and VDD + 0.36 V, a tail switch in series
       coupled the pair's output to -0.45 V, and the reference follower's
       output fell to -0.36 V while its mirror turned on.
     - Devices out of range.
     - The output latch is set and cleared by single pull-downs against weak
       keepers, gc_timing gates with pass gates, the drivers switch the
       gate of the tail, and the reference output is held until the mirror
       conducts.
     - device_excess_read_mv.
   * - 22
     - On the extracted cells the stages of the SAE chain, the inputs of the
       amplifier and its outputs were coupled to their neighbours by 15 to
       30 fF, mostly where the connectors of neighbouring nets ran side by
       side, and the write driver's output node took 7 ns to fall at 10 uA.
       SAE came 4 to 8 ns after CLK and reads of 1 and 0 failed.
     - Breaks every read after extraction.
     - Logic blocks are one row of fingers with each connector over its own
       net's vias, channel tracks of nets used one after the other are
       interleaved, supply tracks run between the amplifier's inputs and
       beside the bit lines, VBN and Q of the column, the drivers' tails
       carry eight times the bias current on a VBN decoupled by 64 um2 of
       gate, and SAE and PRECHARGE_B have drivers of 16 and 8 fingers.
     - The read rows on the extracted cells.
   * - 23
     - The bench wrote the fifteen neighbour rows at once, so fifteen kicks
       added on a floating RBL and on WBL and lifted them to 2.3 V, which no
       single-row write does.
     - A bench that fails devices for a case that cannot occur.
     - Neighbours are loaded with CLK held low, so RBL stays precharged, and
       their word lines are released 200 ps apart.
     - device_excess_read_mv.
   * - 24
     - gc_col is about a hundred times wider than the bitcell, because every
       block of the periphery sits in its own guard ring beside the others.
     - Columns cannot abut at the array pitch.
     - Not fixed. The row column_pitch of signoff/pending holds it for the
       macro tiler.
     - None yet.
   * - 25
     - The reference cell is written about 0.2 V below the middle of a
       kicked 1 and a kicked 0 on both kits, since VMID lies one diode below
       VWR and gc_rdrv ends its write 140 mV (SKY130) and 240 mV (SG13G2)
       below VMID.
     - A read of 0 keeps 103 mV (SKY130) and 152 mV (SG13G2) of margin at
       worst, against about 1 V and 0.3 V for a read of 1.
     - Not fixed. The row reference_level of signoff/pending holds it.
     - read_correct and its mismatch row, which pass.

6. Findings of the write path
=============================

The following table gives the cases that the underdrive, write and read
benches showed while gc_rowdrv was built, in the order they were found. Each
was found by ``signoff sim`` on the extracted cells, and the figures of each
row are those of the run that showed it, before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A WWL pull-up of one PMOS holds VDD on its drain while WWL is below
       ground, so it sees VDD plus the underdrive across drain and source and
       across its drain junction, 1.95 V at 0.15 V of depth on SKY130.
     - A device out of range at any useful depth.
     - The pull-up is two PMOS in series. The lower has its gate at VSS and
       its well on its own source MID, which falls to about a threshold while
       WWL is low.
     - device_excess_write_mv and device_excess_underdrive_mv.
   * - 27
     - The boot charge went to ground through the pull-down N while N was
       still on. With PLATE one stage after N let go, the depth at SKY130 tt
       was 0.07 V against 0.17 V.
     - The write of a 0 gets little underdrive.
     - N lets go through a hold of two fingers, and PLATE falls three stages
       after.
     - The depth printed by the write bench.
   * - 28
     - With logic of single minimum fingers on the channel tracks, WWL fell
       1.7 ns after WRITE and the boost came 1.1 ns after the WWL edge. A 0
       over a kicked 1 then took 2.05 ns at tt and 2.30 ns at ss on SKY130.
     - Breaks write_settle_ns.
     - The chain and the late stages are of two fingers, and N is held on
       for four stages.
     - write_settle_ns and its mismatch row.
   * - 29
     - Nodes of the row driver that hold still were carried 0.15 to 0.26 V
       beyond the rails by their neighbours' edges, and an edge of SEL lifted
       RB to 2.0 V. The device check failed by 53 to 122 mV on SKY130.
     - Devices out of range.
     - The read path has its own fingers and its leading tracks, the channel
       tracks stand three spaces apart, and W drives a stage of two fingers.
     - device_excess_underdrive_mv and device_excess_write_mv.
   * - 30
     - The fall of WEB carried WED of gc_wdrv 0.17 V below ground, 22 mV
       beyond the drain-source range of its PMOS at SKY130 ss.
     - A device out of range in the write driver.
     - The WED stage and the hold of O it drives each have two fingers.
     - device_excess_write_mv.
   * - 31
     - gc_wdrv takes up to 2 ns after WE to settle WBL. With WE 1 ns ahead of
       WRITE, WBL was still rising when WWL fell, and with WE falling 1 ns
       after WRITE, WBL fell before WWL rose and took the written 1 to 0.95 V.
     - A written 1 is lost.
     - WE rises 2.5 ns before WRITE and falls 3 ns after it. This is a rule of
       gc_ctrl, kept in its pending row.
     - The write bench, whose starts of a 0 read the level of the 1.
   * - 32
     - RWL from gc_rowdrv falls about 0.6 ns after READ. On SG13G2 SAE then
       fired before RWL fell, and a read of 1 resolved as 0 with -13 mV of
       margin.
     - Breaks every read of 1 on SG13G2.
     - gc_timing has six stages from READ to SAE on SG13G2, against two.
     - read_correct and its mismatch row.
   * - 33
     - The neighbour word lines of the read bench, driven by ideal sources
       with 100 ps edges, lifted WWL of row 15 to 2.13 V through the word
       lines that gc_col and gc_refcol carry across their 182 um.
     - A bench that fails devices for an edge no row driver gives.
     - The neighbour word lines have 400 ps edges, as gc_rowdrv gives. The
       length of the carried lines remains with the row column_pitch of the
       pending list.
     - device_excess_read_mv.
   * - 34
     - The gate of PW adds about 0.67 fF to WWL when PW conducts and 0.14 fF
       when it is off, so the same boot takes a row writing 0 deeper than a
       row writing 1. Sized for rows writing 1, a 3-cell row writing 0 is
       10.6 to 12.4 % shallower than a 17-cell row on SKY130.
     - Small rows writing 0 get less underdrive, on the safe side of the
       device range.
     - Not fixed. The row underdrive_zero_rows of the pending list holds it.
     - The zero-pattern spread printed by the underdrive bench.

7. Findings of the pitch-matched read side
==========================================

The following table gives findings 20 and 21 of Design review of the
architecture, section 4, and what the work on the read slices found. The
runs named are those of the clean-clone CI of this change, and ``signoff sim``
of the read bench on its extracted cells where a row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Finding 20. At part limits of 300, 150 and 500 um2 the SKY130 macro
       box came to about 212 x 483 um against 25,000 um2.
     - The macro area row could not be met by parts that met their own.
     - The part limits follow from the box. The read slice has the project
       row rslice_area_um2, max 150, on both kits. It is 8.16 x 31.9 um on
       SKY130 and 10.0 x 34.0 um on SG13G2 and misses, on the pending list.
     - rslice_area_um2 in both configurations.
   * - 36
     - Finding 21. A bit line whose slice sits in a deeper tier runs over
       the shallower tiers, so the ratio of RBL to RBLR differs by column.
     - Figures of one column do not hold for the others.
     - Every RBL and RBLR runs the whole height of its stack. The bench
       measures column 0 (shallowest tier) and column 7 (deepest). The
       extracted wire of RBL0 and RBL7 differs by 1.3 % on SKY130 and 4.2 % on SG13G2.
     - read_swing_ns, read_correct and their mismatch rows, which print
       both columns (Column read path of the gain-cell macro, sections 7
       and 9).
   * - 37
     - In a slice of minimum size the floating inputs of the latch followed
       its tail down by up to 0.7 V when the tail fired after the switches
       had opened, and the side that conducts more followed further. A read
       of 0 with 80 mV of signal resolved as 1 on SKY130 at tt.
     - Breaks every read of 0.
     - The tails fire while the inputs hold their lines, and the switches
       open once SAED is high (gc_timing).
     - read_correct and its mismatch row.
   * - 38
     - With the dummies of the input pair beside XA and those of the PMOS
       latch beside OUTA, XA and OUTA carried more junction than XB and
       OUTB, and every latch resolved toward OUTB whatever its input.
     - Breaks every read of one value.
     - Each half of both pairs is two fingers about one drain. The dummies
       of the input pair stand beside the tail, and the PMOS half ends on
       the resets of XA and XB.
     - read_correct and its mismatch row.
   * - 39
     - A strip track of PRECHARGE_B beside the gate track of INN lifted
       RBLR by 70 mV when the precharge let go, and RBL ran beside RBLR in
       the switch row.
     - The reference moves with a control edge.
     - A row may order its tracks with its supply as a shield. RBL and RBLR
       stand either side of a VDD track, and the facing gate bands end on
       VSS and VDD.
     - read_correct and the margins the read bench prints.
   * - 40
     - Q beside RBL on the passing layer lifted RBL to 2.07 V when Q rose
       after a read.
     - A device out of range, and a bit line disturbed by the data.
     - Q passes under the deeper tiers one layer higher, on the kit's output
       layer (metal3 on SKY130, metal4 on SG13G2).
     - device_excess_read_mv.
   * - 41
     - The latches reset while their inputs floated lifted the inputs to
       2.41 V, and when the switches closed RBLR rose to 2.05 V on SKY130.
     - A device out of range.
     - SAES falls before SAED at the end of a read, and SAED falls softly.
       The inputs still reach about 2.03 V and the row stays open.
     - device_excess_read_mv, on the pending list for SKY130.
   * - 42
     - The write drivers of eight columns on one VBN took 6.5 ns to settle
       WBL, past the end of the write.
     - Writes fail in a bench of a whole group.
     - gc_wslice, which replaces gc_wdrv, keeps its tail gates on VBN
       (row 46). The read bench drives the bit lines of columns 1 to 6 from
       one write slice with the inverse data.
     - The reads of the read bench, which need the writes.
   * - 43
     - An RBLR precharge finger in every slice coupled the rise of
       PRECHARGE_B into RBLR, which started each read 31 mV above RBL, and
       11 of 40 mismatch samples misread a 0 on SKY130.
     - Breaks read_correct_mismatch.
     - The finger between RBLR and VDD of each slice is held off.
     - read_correct_mismatch, 40 of 40 on both kits.
   * - 44
     - VMID sagged by about 0.2 V on SKY130 while the reference driver's
       pair switched on, so the reference cell was written 80 to 103 mV
       below the middle of a kicked 1 and a kicked 0.
     - The reference sits near a 0, and a read of 0 keeps a small margin.
     - gc_bias decouples VMID with 64 um2 of gate. The gap is 40 to 45 mV on
       SKY130 and 51 to 59 mV on SG13G2 at tt.
     - The reference table of Column read path of the gain-cell macro,
       section 9, and reference_level on the pending list.


8. Findings of the pitch-matched write side
===========================================

The following table gives finding 19 of Design review of the architecture,
section 4, and what the work on the write slices found. The figures of rows
45 and 49 come from the clean-clone run of ``.ci/run`` on commit 3614c9e,
and those of the other rows from ``signoff sim`` of the write bench on its
extracted cells at SKY130 tt while the slices were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - Finding 19. A 1 on SKY130 is written at VWR, and sixteen write
       slices writing 1 at once draw their charge from VWR, which an ideal
       source made in every bench.
     - A write figure too kind, and a gc_bias that droops in the macro.
     - gc_bias makes VWR from VDD with a regulator and its own decoupling
       (VDD through an always-on pass on SG13G2). The write bench carries
       the write slices of a 16-column macro and writes sixteen 1s at
       once, and no read or write bench has an ideal VWR. A word of
       sixteen 1s droops VWR by 119 mV on SKY130 at tt, against a hand
       calculation of 128 mV, and the deepest WBL settles 1.44 ns before
       the WWL edge at ss.
     - write_settle_ns and its mismatch row on that bench, and the droop of
       VWR in Write path of the gain-cell macro, section 7.
   * - 46
     - Sixteen write slices switching the gates of their tails onto VBN at
       once shared its charge from 0.87 V down to 0.34 V, and no WBL rose.
       A write of 1 left SN at 0.44 V.
     - Breaks every write of a word.
     - The tail gates stay on VBN, and a foot switch under each tail turns
       it on.
     - write_settle_ns in the write of sixteen 1s.
   * - 47
     - In the strip of the write slice DN ran beside D, and WED beside WEB.
       The edges of D and WEB lifted DN to 1.926 V and WED to 1.915 V, and
       in the reference slice the edge of WE lifted M to 1.935 V.
     - A PMOS drain forward-biased 0.115 to 0.135 V into its well, past the
       0.1 V of the kit.
     - The rows order their tracks so that no held node runs beside a line
       whose edge would push it past its rail, with a supply track between
       the pairs that cannot be parted.
     - device_excess_write_mv.
   * - 48
     - The foot switch opening on WE at the end of a write pushed the tail
       and O down to -0.157 V while WED stood at 1.82 V, 1.968 V across the
       hold of O.
     - A device out of range.
     - The foot switch follows WED, so that it opens only as the hold
       pulls O back up.
     - device_excess_write_mv.
   * - 49
     - The write slice is 169 um2 on SKY130, so the write stack is 166 um
       tall and each WBL carries about 43 fF of wire over the tiers, 57 fF
       in all against the 20 fF of finding 19.
     - VWR droops more and WBL settles later in the write of a word.
     - Not reduced in this change. The decoupling of VWR is doubled to
       11.4 pF so that the droop stays near 0.1 V and WBL settles within
       the lead of WE, and gc_bias misses its own area row on SKY130.
     - wslice_area_um2 and bias_area_um2 on the pending list, and we_wbl_ns
       of the write bench.
   * - 50
     - With the default step control of ngspice the write bench of seven
       writes put a single point of 1.945 V on MH of gc_wref, between
       1.197 V and 1.748 V, in a step of 0.35 ns 1.7 ns after the fall of
       WE. A run with a seventh of the truncation tolerance (trtol=1)
       showed no such point, but found peaks up to 24 mV higher in the row
       driver.
     - The device check can fail on a point that no circuit makes, and can
       pass by less than its printed margin.
     - The write deck now sets trtol=1, since with the row drivers at the
       pitch the default steps let the timing chain ring past the device
       range, and the finer run costs no more time than the default one.
     - device_excess_write_mv, whose margins Write path of the gain-cell
       macro, section 11, gives beside the finer run.
   * - 51
     - Finding 18. A row writing 0s over kicked 1s boots deepest, and the
       outer tier of drivers carries its word line over the inner one.
     - A device out of range in the pattern test, and a shallower depth on
       half of the rows.
     - The underdrive bench writes 0 over a kicked 1 on every cell of rows
       of 3, 9 and 17 cells in both tiers, with the device check. The boot
       of the outer tier grows by line_um2 for each um of word line over the
       inner tier, and short rows on SKY130 carry a trim on WWL. At the end
       of a write WWL returns to 0 V and to VDD before PLATE rises.
     - underdrive_spread_pct and device_excess_underdrive_mv at every
       corner (Write path of the gain-cell macro, section 16.3).
   * - 52
     - Finding 20. The row driver must fit a column about 40 um wide on
       SKY130, 100 um2 for a 17-cell driver.
     - The macro area row cannot be met by drivers beside the array.
     - gc_rowdrv is a turned strip two row pitches tall, in two tiers of
       gc_rowblock, at 129.6 um2 (SKY130) and 133.7 um2 (SG13G2), which
       miss the 100 um2 and stand on the pending list.
     - rowdrv_area_um2 in both configurations.
   * - 53
     - WWL rose back over a 20 ns write on SKY130, the 3-cell rows keeping
       about a third of their depth, through the leakage of the upper
       pull-up device into MID and the cascode.
     - The written 0 ends higher on short rows, and underdrive_end_pct
       misses 50 % on SKY130.
     - Not fixed. A pull-down of MID kept 88 to 90 % but slowed the write
       of a 0 past 2 ns, since SN follows the held depth through the 20 ns
       at which its settled level is read.
     - underdrive_end_pct (Write path of the gain-cell macro, section 16.4).
   * - 54
     - A 0 beside columns reading 1 reached the decision 12 to 30 mV above
       RBLR and misread under mismatch.
     - Breaks read_word_correct and pattern_errors.
     - Three reference cells a row, and later sense enables that fall early.
     - read_word_correct and its mismatch row.
   * - 55
     - Each sign-off run kept the node voltages of every transient for the
       device check, about 230 MB a read run and 26 GB in one clean-clone run
       of ``.ci/run``.
     - CI stops when its disk fills.
     - The device check removes the node voltages of its run once read.
     - test_waveforms_are_removed_once_read, and the clean-clone run of
       commit accdd5d (259 MB under build/signoff).
