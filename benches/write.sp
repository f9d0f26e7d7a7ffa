* write through the row drivers and the write slices of a 16-column macro
*-------------------------------------------------------------------
* typed out by benches/write_deck.py; edit the script, not this deck
*-------------------------------------------------------------------

*-------------------------------------------------------------------
* gc_rowtime and a pair of row drivers; the measured row is in the outer
* tier, whose word line crosses the inner driver, and the inner row idles
* with its select low. The measured row has its full 19 cells; the cell is column
* 15, in the deepest write tier and farthest of the data cells from the
* driver. Every WBL comes from its write slice through the bit line
* drawn over the tiers, and carries the other 15 cells of its column;
* WBLR comes from the reference write slice, and VWR, VMID and VBN
* from gc_bias
*-------------------------------------------------------------------
xtime    write vss keepb liftb boot readb vdd vss gc_rowtime
xpair    vdd wwl rwl vss wwl_idle rwl_idle keepb liftb boot readb vdd vss gc_rowpair
* 7 idle pairs load the timing lines as the other rows of a block do
xidle0   vss iw0o ir0o vss iw0i ir0i keepb liftb boot readb vdd vss gc_rowpair
xidle1   vss iw1o ir1o vss iw1i ir1i keepb liftb boot readb vdd vss gc_rowpair
xidle2   vss iw2o ir2o vss iw2i ir2i keepb liftb boot readb vdd vss gc_rowpair
xidle3   vss iw3o ir3o vss iw3i ir3i keepb liftb boot readb vdd vss gc_rowpair
xidle4   vss iw4o ir4o vss iw4i ir4i keepb liftb boot readb vdd vss gc_rowpair
xidle5   vss iw5o ir5o vss iw5i ir5i keepb liftb boot readb vdd vss gc_rowpair
xidle6   vss iw6o ir6o vss iw6i ir6i keepb liftb boot readb vdd vss gc_rowpair
xrow     wwl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr wblr wblr rwl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_row_19
xwrite0 wbl0 d_other we vbn vwr vdd vss wbl1 d_other we vbn vwr wbl2 d_other we vbn vwr wbl3 d_other we vbn vwr wbl4 d_other we vbn vwr wbl5 d_other we vbn vwr wbl6 d_other we vbn vwr wbl7 d_other we vbn vwr gc_wstack
xwrite1 wbl8 d_other we vbn vwr vdd vss wbl9 d_other we vbn vwr wbl10 d_other we vbn vwr wbl11 d_other we vbn vwr wbl12 d_other we vbn vwr wbl13 d_other we vbn vwr wbl14 d_other we vbn vwr wbl15 d we vbn vwr gc_wstack
xwref    wblr vmid we vbn vdd vss gc_wref
xcolumn0  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn1  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn2  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn3  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn4  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl4 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn5  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn6  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl6 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn7  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl7 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn8  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl8 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn9  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn10 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl10 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn11 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl11 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn12 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl12 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn13 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl13 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn14 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl14 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumn15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumnr0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wblr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumnr1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wblr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xcolumnr2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wblr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xbias    vbn vmid vwr vdd vss gc_bias

*-------------------------------------------------------------------
* supplies; VWR, the write level, comes from gc_bias
*-------------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvss  vss  0  0

*-------------------------------------------------------------------
* stimulus; WE rises 2.5 ns before WRITE and falls 3 ns after it,
* so that WBL is settled while WWL is low, and WRITE is held 22.5 ns, beyond the
* 20 ns at which the settled level is read
* 2 ns  write of 0, zero_vdd, the other columns writing 1
* 34 ns  write of 1, one, the other columns writing 0
* 66 ns  write of 1, one_all, the other columns writing 1
* 98 ns  write of 0, zero_kicked, the other columns writing 1
* 130 ns  write of 1, one_aged, the other columns writing 0
* 10152.6 ns  write of 0, zero_aged, the other columns writing 1
* the other columns write the other data, the heaviest load on WWL for
* a 0 and the deepest underdrive for a 1, but in one_all, where every
* column writes 1, the heaviest load on VWR; the measured cell holds
* its 1 there, and the other 15 cells of the row are timed
*-------------------------------------------------------------------
vwe      we       0  pwl(0.000n 0 2.000n 0 2.100n {vdd} 30.000n {vdd} 30.100n 0 34.000n 0 34.100n {vdd} 62.000n {vdd} 62.100n 0 66.000n 0 66.100n {vdd} 94.000n {vdd} 94.100n 0 98.000n 0 98.100n {vdd} 126.000n {vdd} 126.100n 0 130.000n 0 130.100n {vdd} 158.000n {vdd} 158.100n 0 10152.600n 0 10152.700n {vdd} 10180.600n {vdd} 10180.700n 0)
vwrite   write    0  pwl(0.000n 0 4.500n 0 4.600n {vdd} 27.000n {vdd} 27.100n 0 36.500n 0 36.600n {vdd} 59.000n {vdd} 59.100n 0 68.500n 0 68.600n {vdd} 91.000n {vdd} 91.100n 0 100.500n 0 100.600n {vdd} 123.000n {vdd} 123.100n 0 132.500n 0 132.600n {vdd} 155.000n {vdd} 155.100n 0 10155.100n 0 10155.200n {vdd} 10177.600n {vdd} 10177.700n 0)
vd       d        0  pwl(0.000n 0 32.000n 0 32.100n {vdd} 64.000n {vdd} 64.100n {vdd} 96.000n {vdd} 96.100n 0 128.000n 0 128.100n {vdd} 10150.600n {vdd} 10150.700n 0)
vother   d_other  0  pwl(0.000n {vdd} 32.000n {vdd} 32.100n 0 64.000n 0 64.100n {vdd} 96.000n {vdd} 96.100n {vdd} 128.000n {vdd} 128.100n 0 10150.600n 0 10150.700n {vdd})
.ic v(xrow.xr0c15_sn)={vdd}

* the default truncation tolerance let the small nodes of the timing chain
* ring between steps, past the device range that no finer step reaches
.option trtol=1

.control
set num_threads=1
tran 10p 10184.6n 0 100n
meas tran supply find v(vdd) at=1n

* zero_vdd: write of 0 from 2 ns
meas tran edge_zero_vdd when v(wwl)={vdd/2} fall=1 td=4.5n
let settle_time_zero_vdd = edge_zero_vdd + 20n
meas tran low_zero_vdd min v(wwl) from=4.5n to=27n
let depth_zero_vdd_v = -low_zero_vdd
echo "depth_zero_vdd_v = $&depth_zero_vdd_v"
meas tran start_zero_vdd find v(xrow.xr0c15_sn) at=4.5n
meas tran settled_zero_vdd find v(xrow.xr0c15_sn) at=$&settle_time_zero_vdd
let target_zero_vdd = start_zero_vdd + 0.9 * (settled_zero_vdd - start_zero_vdd)
meas tran cross_zero_vdd when v(xrow.xr0c15_sn)=$&target_zero_vdd fall=1 td=4.5n
let t_zero_vdd_ns = (cross_zero_vdd - edge_zero_vdd) * 1e9
echo "t_zero_vdd_ns = $&t_zero_vdd_ns"
echo "start_zero_vdd = $&start_zero_vdd"
echo "settled_zero_vdd = $&settled_zero_vdd"

* one: write of 1 from 34 ns
meas tran edge_one when v(wwl)={vdd/2} fall=1 td=36.5n
let settle_time_one = edge_one + 20n
meas tran low_one min v(wwl) from=36.5n to=59n
let depth_one_v = -low_one
echo "depth_one_v = $&depth_one_v"
meas tran start_one find v(xrow.xr0c15_sn) at=36.5n
meas tran settled_one find v(xrow.xr0c15_sn) at=$&settle_time_one
let target_one = start_one + 0.9 * (settled_one - start_one)
meas tran cross_one when v(xrow.xr0c15_sn)=$&target_one rise=1 td=36.5n
let t_one_ns = (cross_one - edge_one) * 1e9
echo "t_one_ns = $&t_one_ns"
echo "start_one = $&start_one"
echo "settled_one = $&settled_one"
meas tran enable_one when v(we)={vdd/2} rise=1 td=33.9n
meas tran wbl_settled_one find v(wbl15) at=$&settle_time_one
meas tran wbl_cross_one when v(wbl15)=$&wbl_settled_one*0.9 rise=1 td=33.9n
let we_wbl_one_ns = (wbl_cross_one - enable_one) * 1e9
let wbl_lead_one_ns = (edge_one - wbl_cross_one) * 1e9
echo "we_wbl_one_ns = $&we_wbl_one_ns"
echo "wbl_lead_one_ns = $&wbl_lead_one_ns"

* one_all: write of 1 from 66 ns
meas tran edge_one_all when v(wwl)={vdd/2} fall=1 td=68.5n
let settle_time_one_all = edge_one_all + 20n
meas tran low_one_all min v(wwl) from=68.5n to=91n
let depth_one_all_v = -low_one_all
echo "depth_one_all_v = $&depth_one_all_v"
meas tran enable_one_all when v(we)={vdd/2} rise=1 td=65.9n
meas tran wbl_settled_one_all find v(wbl15) at=$&settle_time_one_all
meas tran wbl_cross_one_all when v(wbl15)=$&wbl_settled_one_all*0.9 rise=1 td=65.9n
let we_wbl_one_all_ns = (wbl_cross_one_all - enable_one_all) * 1e9
let wbl_lead_one_all_ns = (edge_one_all - wbl_cross_one_all) * 1e9
echo "we_wbl_one_all_ns = $&we_wbl_one_all_ns"
echo "wbl_lead_one_all_ns = $&wbl_lead_one_all_ns"
meas tran start_one_all_c0 find v(xrow.xr0c0_sn) at=68.5n
meas tran settled_one_all_c0 find v(xrow.xr0c0_sn) at=$&settle_time_one_all
let target_one_all_c0 = start_one_all_c0 + 0.9 * (settled_one_all_c0 - start_one_all_c0)
meas tran cross_one_all_c0 when v(xrow.xr0c0_sn)=$&target_one_all_c0 rise=1 td=68.5n
let t_one_all_c0_ns = (cross_one_all_c0 - edge_one_all) * 1e9
echo "t_one_all_c0_ns = $&t_one_all_c0_ns"
echo "start_one_all_c0 = $&start_one_all_c0"
echo "settled_one_all_c0 = $&settled_one_all_c0"
meas tran start_one_all_c1 find v(xrow.xr0c1_sn) at=68.5n
meas tran settled_one_all_c1 find v(xrow.xr0c1_sn) at=$&settle_time_one_all
let target_one_all_c1 = start_one_all_c1 + 0.9 * (settled_one_all_c1 - start_one_all_c1)
meas tran cross_one_all_c1 when v(xrow.xr0c1_sn)=$&target_one_all_c1 rise=1 td=68.5n
let t_one_all_c1_ns = (cross_one_all_c1 - edge_one_all) * 1e9
echo "t_one_all_c1_ns = $&t_one_all_c1_ns"
echo "start_one_all_c1 = $&start_one_all_c1"
echo "settled_one_all_c1 = $&settled_one_all_c1"
meas tran start_one_all_c2 find v(xrow.xr0c2_sn) at=68.5n
meas tran settled_one_all_c2 find v(xrow.xr0c2_sn) at=$&settle_time_one_all
let target_one_all_c2 = start_one_all_c2 + 0.9 * (settled_one_all_c2 - start_one_all_c2)
meas tran cross_one_all_c2 when v(xrow.xr0c2_sn)=$&target_one_all_c2 rise=1 td=68.5n
let t_one_all_c2_ns = (cross_one_all_c2 - edge_one_all) * 1e9
echo "t_one_all_c2_ns = $&t_one_all_c2_ns"
echo "start_one_all_c2 = $&start_one_all_c2"
echo "settled_one_all_c2 = $&settled_one_all_c2"
meas tran start_one_all_c3 find v(xrow.xr0c3_sn) at=68.5n
meas tran settled_one_all_c3 find v(xrow.xr0c3_sn) at=$&settle_time_one_all
let target_one_all_c3 = start_one_all_c3 + 0.9 * (settled_one_all_c3 - start_one_all_c3)
meas tran cross_one_all_c3 when v(xrow.xr0c3_sn)=$&target_one_all_c3 rise=1 td=68.5n
let t_one_all_c3_ns = (cross_one_all_c3 - edge_one_all) * 1e9
echo "t_one_all_c3_ns = $&t_one_all_c3_ns"
echo "start_one_all_c3 = $&start_one_all_c3"
echo "settled_one_all_c3 = $&settled_one_all_c3"
meas tran start_one_all_c4 find v(xrow.xr0c4_sn) at=68.5n
meas tran settled_one_all_c4 find v(xrow.xr0c4_sn) at=$&settle_time_one_all
let target_one_all_c4 = start_one_all_c4 + 0.9 * (settled_one_all_c4 - start_one_all_c4)
meas tran cross_one_all_c4 when v(xrow.xr0c4_sn)=$&target_one_all_c4 rise=1 td=68.5n
let t_one_all_c4_ns = (cross_one_all_c4 - edge_one_all) * 1e9
echo "t_one_all_c4_ns = $&t_one_all_c4_ns"
echo "start_one_all_c4 = $&start_one_all_c4"
echo "settled_one_all_c4 = $&settled_one_all_c4"
meas tran start_one_all_c5 find v(xrow.xr0c5_sn) at=68.5n
meas tran settled_one_all_c5 find v(xrow.xr0c5_sn) at=$&settle_time_one_all
let target_one_all_c5 = start_one_all_c5 + 0.9 * (settled_one_all_c5 - start_one_all_c5)
meas tran cross_one_all_c5 when v(xrow.xr0c5_sn)=$&target_one_all_c5 rise=1 td=68.5n
let t_one_all_c5_ns = (cross_one_all_c5 - edge_one_all) * 1e9
echo "t_one_all_c5_ns = $&t_one_all_c5_ns"
echo "start_one_all_c5 = $&start_one_all_c5"
echo "settled_one_all_c5 = $&settled_one_all_c5"
meas tran start_one_all_c6 find v(xrow.xr0c6_sn) at=68.5n
meas tran settled_one_all_c6 find v(xrow.xr0c6_sn) at=$&settle_time_one_all
let target_one_all_c6 = start_one_all_c6 + 0.9 * (settled_one_all_c6 - start_one_all_c6)
meas tran cross_one_all_c6 when v(xrow.xr0c6_sn)=$&target_one_all_c6 rise=1 td=68.5n
let t_one_all_c6_ns = (cross_one_all_c6 - edge_one_all) * 1e9
echo "t_one_all_c6_ns = $&t_one_all_c6_ns"
echo "start_one_all_c6 = $&start_one_all_c6"
echo "settled_one_all_c6 = $&settled_one_all_c6"
meas tran start_one_all_c7 find v(xrow.xr0c7_sn) at=68.5n
meas tran settled_one_all_c7 find v(xrow.xr0c7_sn) at=$&settle_time_one_all
let target_one_all_c7 = start_one_all_c7 + 0.9 * (settled_one_all_c7 - start_one_all_c7)
meas tran cross_one_all_c7 when v(xrow.xr0c7_sn)=$&target_one_all_c7 rise=1 td=68.5n
let t_one_all_c7_ns = (cross_one_all_c7 - edge_one_all) * 1e9
echo "t_one_all_c7_ns = $&t_one_all_c7_ns"
echo "start_one_all_c7 = $&start_one_all_c7"
echo "settled_one_all_c7 = $&settled_one_all_c7"
meas tran start_one_all_c8 find v(xrow.xr0c8_sn) at=68.5n
meas tran settled_one_all_c8 find v(xrow.xr0c8_sn) at=$&settle_time_one_all
let target_one_all_c8 = start_one_all_c8 + 0.9 * (settled_one_all_c8 - start_one_all_c8)
meas tran cross_one_all_c8 when v(xrow.xr0c8_sn)=$&target_one_all_c8 rise=1 td=68.5n
let t_one_all_c8_ns = (cross_one_all_c8 - edge_one_all) * 1e9
echo "t_one_all_c8_ns = $&t_one_all_c8_ns"
echo "start_one_all_c8 = $&start_one_all_c8"
echo "settled_one_all_c8 = $&settled_one_all_c8"
meas tran start_one_all_c9 find v(xrow.xr0c9_sn) at=68.5n
meas tran settled_one_all_c9 find v(xrow.xr0c9_sn) at=$&settle_time_one_all
let target_one_all_c9 = start_one_all_c9 + 0.9 * (settled_one_all_c9 - start_one_all_c9)
meas tran cross_one_all_c9 when v(xrow.xr0c9_sn)=$&target_one_all_c9 rise=1 td=68.5n
let t_one_all_c9_ns = (cross_one_all_c9 - edge_one_all) * 1e9
echo "t_one_all_c9_ns = $&t_one_all_c9_ns"
echo "start_one_all_c9 = $&start_one_all_c9"
echo "settled_one_all_c9 = $&settled_one_all_c9"
meas tran start_one_all_c10 find v(xrow.xr0c10_sn) at=68.5n
meas tran settled_one_all_c10 find v(xrow.xr0c10_sn) at=$&settle_time_one_all
let target_one_all_c10 = start_one_all_c10 + 0.9 * (settled_one_all_c10 - start_one_all_c10)
meas tran cross_one_all_c10 when v(xrow.xr0c10_sn)=$&target_one_all_c10 rise=1 td=68.5n
let t_one_all_c10_ns = (cross_one_all_c10 - edge_one_all) * 1e9
echo "t_one_all_c10_ns = $&t_one_all_c10_ns"
echo "start_one_all_c10 = $&start_one_all_c10"
echo "settled_one_all_c10 = $&settled_one_all_c10"
meas tran start_one_all_c11 find v(xrow.xr0c11_sn) at=68.5n
meas tran settled_one_all_c11 find v(xrow.xr0c11_sn) at=$&settle_time_one_all
let target_one_all_c11 = start_one_all_c11 + 0.9 * (settled_one_all_c11 - start_one_all_c11)
meas tran cross_one_all_c11 when v(xrow.xr0c11_sn)=$&target_one_all_c11 rise=1 td=68.5n
let t_one_all_c11_ns = (cross_one_all_c11 - edge_one_all) * 1e9
echo "t_one_all_c11_ns = $&t_one_all_c11_ns"
echo "start_one_all_c11 = $&start_one_all_c11"
echo "settled_one_all_c11 = $&settled_one_all_c11"
meas tran start_one_all_c12 find v(xrow.xr0c12_sn) at=68.5n
meas tran settled_one_all_c12 find v(xrow.xr0c12_sn) at=$&settle_time_one_all
let target_one_all_c12 = start_one_all_c12 + 0.9 * (settled_one_all_c12 - start_one_all_c12)
meas tran cross_one_all_c12 when v(xrow.xr0c12_sn)=$&target_one_all_c12 rise=1 td=68.5n
let t_one_all_c12_ns = (cross_one_all_c12 - edge_one_all) * 1e9
echo "t_one_all_c12_ns = $&t_one_all_c12_ns"
echo "start_one_all_c12 = $&start_one_all_c12"
echo "settled_one_all_c12 = $&settled_one_all_c12"
meas tran start_one_all_c13 find v(xrow.xr0c13_sn) at=68.5n
meas tran settled_one_all_c13 find v(xrow.xr0c13_sn) at=$&settle_time_one_all
let target_one_all_c13 = start_one_all_c13 + 0.9 * (settled_one_all_c13 - start_one_all_c13)
meas tran cross_one_all_c13 when v(xrow.xr0c13_sn)=$&target_one_all_c13 rise=1 td=68.5n
let t_one_all_c13_ns = (cross_one_all_c13 - edge_one_all) * 1e9
echo "t_one_all_c13_ns = $&t_one_all_c13_ns"
echo "start_one_all_c13 = $&start_one_all_c13"
echo "settled_one_all_c13 = $&settled_one_all_c13"
meas tran start_one_all_c14 find v(xrow.xr0c14_sn) at=68.5n
meas tran settled_one_all_c14 find v(xrow.xr0c14_sn) at=$&settle_time_one_all
let target_one_all_c14 = start_one_all_c14 + 0.9 * (settled_one_all_c14 - start_one_all_c14)
meas tran cross_one_all_c14 when v(xrow.xr0c14_sn)=$&target_one_all_c14 rise=1 td=68.5n
let t_one_all_c14_ns = (cross_one_all_c14 - edge_one_all) * 1e9
echo "t_one_all_c14_ns = $&t_one_all_c14_ns"
echo "start_one_all_c14 = $&start_one_all_c14"
echo "settled_one_all_c14 = $&settled_one_all_c14"
meas tran vwr_before find v(vwr) at=66n
meas tran vwr_low min v(vwr) from=66n to=94n
let vwr_droop_mv = (vwr_before - vwr_low) * 1e3
echo "vwr_before = $&vwr_before"
echo "vwr_droop_mv = $&vwr_droop_mv"
meas tran vbn_before find v(vbn) at=66n
meas tran vbn_low min v(vbn) from=66n to=94n
let vbn_droop_mv = (vbn_before - vbn_low) * 1e3
echo "vbn_before = $&vbn_before"
echo "vbn_droop_mv = $&vbn_droop_mv"

* zero_kicked: write of 0 from 98 ns
meas tran edge_zero_kicked when v(wwl)={vdd/2} fall=1 td=100.5n
let settle_time_zero_kicked = edge_zero_kicked + 20n
meas tran low_zero_kicked min v(wwl) from=100.5n to=123n
let depth_zero_kicked_v = -low_zero_kicked
echo "depth_zero_kicked_v = $&depth_zero_kicked_v"
meas tran start_zero_kicked find v(xrow.xr0c15_sn) at=100.5n
meas tran settled_zero_kicked find v(xrow.xr0c15_sn) at=$&settle_time_zero_kicked
let target_zero_kicked = start_zero_kicked + 0.9 * (settled_zero_kicked - start_zero_kicked)
meas tran cross_zero_kicked when v(xrow.xr0c15_sn)=$&target_zero_kicked fall=1 td=100.5n
let t_zero_kicked_ns = (cross_zero_kicked - edge_zero_kicked) * 1e9
echo "t_zero_kicked_ns = $&t_zero_kicked_ns"
echo "start_zero_kicked = $&start_zero_kicked"
echo "settled_zero_kicked = $&settled_zero_kicked"

* zero_aged: write of 0 from 10152.6 ns
meas tran edge_zero_aged when v(wwl)={vdd/2} fall=1 td=10155.1n
let settle_time_zero_aged = edge_zero_aged + 20n
meas tran low_zero_aged min v(wwl) from=10155.1n to=10177.6n
let depth_zero_aged_v = -low_zero_aged
echo "depth_zero_aged_v = $&depth_zero_aged_v"
meas tran start_zero_aged find v(xrow.xr0c15_sn) at=10155.1n
meas tran settled_zero_aged find v(xrow.xr0c15_sn) at=$&settle_time_zero_aged
let target_zero_aged = start_zero_aged + 0.9 * (settled_zero_aged - start_zero_aged)
meas tran cross_zero_aged when v(xrow.xr0c15_sn)=$&target_zero_aged fall=1 td=10155.1n
let t_zero_aged_ns = (cross_zero_aged - edge_zero_aged) * 1e9
echo "t_zero_aged_ns = $&t_zero_aged_ns"
echo "start_zero_aged = $&start_zero_aged"
echo "settled_zero_aged = $&settled_zero_aged"

echo "supply_v = $&supply"

* node voltages, for the device check
write devices.raw
.endc
.end
