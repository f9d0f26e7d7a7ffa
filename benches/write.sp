* write through gc_rowdrv and gc_wdrv into the far cell of a row of 17
*-------------------------------------------------------------------
* typed out by benches/write_deck.py; edit the script, not this deck
*-------------------------------------------------------------------

*-------------------------------------------------------------------
* row driver and its full row of 17 cells; the measured cell is the
* last, farthest from the driver, and its WBL comes from the write
* driver and carries the other 15 cells of a 16-row column
*-------------------------------------------------------------------
xdrv    vdd write vss wwl rwl vdd vss gc_rowdrv
xrow    wwl wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl rwl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_row_17
xwdrv   d we vbn vwr wbl vdd vss gc_wdrv
xcolumn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_column_15
xbias   vbn vmid vwr vdd vss gc_bias

*-------------------------------------------------------------------
* supplies; VWR stands for the write level, which no block makes yet
*-------------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvss  vss  0  0
vvwr  vwr  0  {wbl_one}

*-------------------------------------------------------------------
* stimulus; WE rises 2.5 ns before WRITE and falls 3 ns after it,
* so that WBL is settled while WWL is low, and WRITE is held 22.5 ns, beyond the
* 20 ns at which the settled level is read
* 2 ns  write of 0, zero_vdd
* 34 ns  write of 1, one
* 66 ns  write of 0, zero_kicked
* 98 ns  write of 1, one_aged
* 10120.6 ns  write of 0, zero_aged
* the other cells of the row write the other data, the heaviest
* load on WWL for a 0 and the deepest underdrive for a 1
*-------------------------------------------------------------------
vwe     we         0  pwl(0.000n 0 2.000n 0 2.100n {vdd} 30.000n {vdd} 30.100n 0 34.000n 0 34.100n {vdd} 62.000n {vdd} 62.100n 0 66.000n 0 66.100n {vdd} 94.000n {vdd} 94.100n 0 98.000n 0 98.100n {vdd} 126.000n {vdd} 126.100n 0 10120.600n 0 10120.700n {vdd} 10148.600n {vdd} 10148.700n 0)
vwrite  write      0  pwl(0.000n 0 4.500n 0 4.600n {vdd} 27.000n {vdd} 27.100n 0 36.500n 0 36.600n {vdd} 59.000n {vdd} 59.100n 0 68.500n 0 68.600n {vdd} 91.000n {vdd} 91.100n 0 100.500n 0 100.600n {vdd} 123.000n {vdd} 123.100n 0 10123.100n 0 10123.200n {vdd} 10145.600n {vdd} 10145.700n 0)
vd      d          0  pwl(0.000n 0 0.000n 0 0.100n 0 32.000n 0 32.100n {vdd} 64.000n {vdd} 64.100n 0 96.000n 0 96.100n {vdd} 10118.600n {vdd} 10118.700n 0)
vother  wbl_other  0  pwl(0.000n 0 2.000n 0 2.100n {wbl_one} 30.000n {wbl_one} 30.100n 0 34.000n 0 34.100n 0 62.000n 0 62.100n 0 66.000n 0 66.100n {wbl_one} 94.000n {wbl_one} 94.100n 0 98.000n 0 98.100n 0 126.000n 0 126.100n 0 10120.600n 0 10120.700n {wbl_one} 10148.600n {wbl_one} 10148.700n 0)
.ic v(xrow.xr0c16_sn)={vdd}

.control
set num_threads=1
tran 10p 10152.6n 0 100n
meas tran supply find v(vdd) at=1n

* zero_vdd: write of 0 from 2 ns
meas tran edge_zero_vdd when v(wwl)={vdd/2} fall=1 td=4.5n
meas tran start_zero_vdd find v(xrow.xr0c16_sn) at=4.5n
let settle_time_zero_vdd = edge_zero_vdd + 20n
meas tran settled_zero_vdd find v(xrow.xr0c16_sn) at=$&settle_time_zero_vdd
meas tran low_zero_vdd min v(wwl) from=4.5n to=27n
let target_zero_vdd = start_zero_vdd + 0.9 * (settled_zero_vdd - start_zero_vdd)
meas tran cross_zero_vdd when v(xrow.xr0c16_sn)=$&target_zero_vdd fall=1 td=4.5n
let t_zero_vdd_ns = (cross_zero_vdd - edge_zero_vdd) * 1e9
let depth_zero_vdd_v = -low_zero_vdd
echo "t_zero_vdd_ns = $&t_zero_vdd_ns"
echo "start_zero_vdd = $&start_zero_vdd"
echo "settled_zero_vdd = $&settled_zero_vdd"
echo "depth_zero_vdd_v = $&depth_zero_vdd_v"

* one: write of 1 from 34 ns
meas tran edge_one when v(wwl)={vdd/2} fall=1 td=36.5n
meas tran start_one find v(xrow.xr0c16_sn) at=36.5n
let settle_time_one = edge_one + 20n
meas tran settled_one find v(xrow.xr0c16_sn) at=$&settle_time_one
meas tran low_one min v(wwl) from=36.5n to=59n
let target_one = start_one + 0.9 * (settled_one - start_one)
meas tran cross_one when v(xrow.xr0c16_sn)=$&target_one rise=1 td=36.5n
let t_one_ns = (cross_one - edge_one) * 1e9
let depth_one_v = -low_one
echo "t_one_ns = $&t_one_ns"
echo "start_one = $&start_one"
echo "settled_one = $&settled_one"
echo "depth_one_v = $&depth_one_v"

* zero_kicked: write of 0 from 66 ns
meas tran edge_zero_kicked when v(wwl)={vdd/2} fall=1 td=68.5n
meas tran start_zero_kicked find v(xrow.xr0c16_sn) at=68.5n
let settle_time_zero_kicked = edge_zero_kicked + 20n
meas tran settled_zero_kicked find v(xrow.xr0c16_sn) at=$&settle_time_zero_kicked
meas tran low_zero_kicked min v(wwl) from=68.5n to=91n
let target_zero_kicked = start_zero_kicked + 0.9 * (settled_zero_kicked - start_zero_kicked)
meas tran cross_zero_kicked when v(xrow.xr0c16_sn)=$&target_zero_kicked fall=1 td=68.5n
let t_zero_kicked_ns = (cross_zero_kicked - edge_zero_kicked) * 1e9
let depth_zero_kicked_v = -low_zero_kicked
echo "t_zero_kicked_ns = $&t_zero_kicked_ns"
echo "start_zero_kicked = $&start_zero_kicked"
echo "settled_zero_kicked = $&settled_zero_kicked"
echo "depth_zero_kicked_v = $&depth_zero_kicked_v"

* zero_aged: write of 0 from 10120.6 ns
meas tran edge_zero_aged when v(wwl)={vdd/2} fall=1 td=10123.1n
meas tran start_zero_aged find v(xrow.xr0c16_sn) at=10123.1n
let settle_time_zero_aged = edge_zero_aged + 20n
meas tran settled_zero_aged find v(xrow.xr0c16_sn) at=$&settle_time_zero_aged
meas tran low_zero_aged min v(wwl) from=10123.1n to=10145.6n
let target_zero_aged = start_zero_aged + 0.9 * (settled_zero_aged - start_zero_aged)
meas tran cross_zero_aged when v(xrow.xr0c16_sn)=$&target_zero_aged fall=1 td=10123.1n
let t_zero_aged_ns = (cross_zero_aged - edge_zero_aged) * 1e9
let depth_zero_aged_v = -low_zero_aged
echo "t_zero_aged_ns = $&t_zero_aged_ns"
echo "start_zero_aged = $&start_zero_aged"
echo "settled_zero_aged = $&settled_zero_aged"
echo "depth_zero_aged_v = $&depth_zero_aged_v"

echo "supply_v = $&supply"

* node voltages, for the device check
write devices.raw
.endc
.end
