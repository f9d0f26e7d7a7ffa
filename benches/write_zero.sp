* write of 0 into gc2t from three starting levels
*-------------------------------------------------------------------
* three cells: a kicked 1, a 1 held at VDD, a 1 aged for 10 us
*-------------------------------------------------------------------
xkick  wwl_kick  wbl_kick  vdd  vdd  vdd  vss  gc2t
xfull  wwl_full  vss       vdd  vdd  vdd  vss  gc2t
xaged  wwl_aged  wbl_aged  vdd  vdd  vdd  vss  gc2t
vvdd   vdd  0  {vdd}
vvss   vss  0  0

*-------------------------------------------------------------------
* stimulus; ideal 100 ps edges, WBL settled 2 ns before WWL falls
* to wwl_low, which a row driver with underdrive takes below 0 V;
* a 1 is written from WBL at wbl_one, which then idles at wbl_idle,
* both operating levels of the kit
*-------------------------------------------------------------------
.param wwl_low = 0
vwwl_kick  wwl_kick  0  pwl(0 {wwl_low} 3n {wwl_low} 3.1n {vdd} 6n {vdd} 6.1n {wwl_low})
vwbl_kick  wbl_kick  0  pwl(0 {wbl_one} 4n {wbl_one} 4.1n 0)
vwwl_full  wwl_full  0  pwl(0 {vdd} 6n {vdd} 6.1n {wwl_low})
vwwl_aged  wwl_aged  0  pwl(0 {wwl_low} 3n {wwl_low} 3.1n {vdd} 10.006u {vdd} 10.0061u {wwl_low})
vwbl_aged  wbl_aged  0  pwl(0 {wbl_one} 4n {wbl_one} 4.1n {wbl_idle} 10.004u {wbl_idle} 10.0041u 0)
.ic v(xfull.sn)={vdd}

.control
set num_threads=1
tran 10p 10.03u 0 20p
write devices.raw

* kicked 1
meas tran v_kick_v find v(xkick.sn) at=5.9n
meas tran kick_settled find v(xkick.sn) at=26.05n
let kick_target = v_kick_v - 0.9 * (v_kick_v - kick_settled)
meas tran kick_90 when v(xkick.sn)=$&kick_target fall=1 td=6n
let t_zero_kicked_ns = (kick_90 - 6.05n) * 1e9
echo "v_kick_v = $&v_kick_v"
echo "v_zero_settled_v = $&kick_settled"
echo "t_zero_kicked_ns = $&t_zero_kicked_ns"

* 1 at VDD
meas tran full_start find v(xfull.sn) at=5.9n
meas tran full_settled find v(xfull.sn) at=26.05n
let full_target = full_start - 0.9 * (full_start - full_settled)
meas tran full_90 when v(xfull.sn)=$&full_target fall=1 td=6n
let t_zero_vdd_ns = (full_90 - 6.05n) * 1e9
echo "t_zero_vdd_ns = $&t_zero_vdd_ns"

* 1 aged for 10 us with WBL at its idle level
meas tran v_aged_v find v(xaged.sn) at=10.0059u
meas tran aged_settled find v(xaged.sn) at=10.02605u
let aged_target = v_aged_v - 0.9 * (v_aged_v - aged_settled)
meas tran aged_90 when v(xaged.sn)=$&aged_target fall=1 td=10.006u
let t_zero_aged_ns = (aged_90 - 10.00605u) * 1e9
echo "v_aged_v = $&v_aged_v"
echo "t_zero_aged_ns = $&t_zero_aged_ns"

* kick of SN over the n-well, read by ngspice beside the device check
meas tran supply find v(vdd) at=1n
meas tran kick_peak max v(xkick.sn) from=3n to=6n
meas tran aged_peak max v(xaged.sn) from=3n to=10u
let kick_over = kick_peak - supply
let aged_over = aged_peak - supply
echo "sn_over_well_kick_v = $&kick_over"
echo "sn_over_well_aged_v = $&aged_over"
.endc
.end
