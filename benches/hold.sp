* hold bias of gc2t: storage capacitance and leakage at SN
*-------------------------------------------------------------------
* cell under test, at hold bias
*-------------------------------------------------------------------
xdut wwl wbl rwl rbl vdd vss gc2t
vvdd  vdd  0  {vdd}
vvss  vss  0  0
vwwl  wwl  0  {vdd}
vrwl  rwl  0  {vdd}
vrbl  rbl  0  {vdd}
vwbl  wbl  0  0

*-------------------------------------------------------------------
* storage node held by a source; its current is the node's leakage
* and its reactive current at 1 MHz gives the node's capacitance
*-------------------------------------------------------------------
vsn   xdut.sn  0  dc {vdd} ac 1

.control
set num_threads=1

* levels from the supply; V0 is taken as a third of VDD
op
let supply = v(vdd)
let degraded = supply / 3
set vsupply = "$&supply"
set vzero = "$&degraded"
echo "v_sn_zero_v = $&degraded"

* SN at VDD, WBL at 0 V
alter vwbl dc = 0
alter vsn dc = $vsupply
op
let leak = -i(vsn) * 1e12
echo "i_sn_one_wbl_low_pa = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vsn)) / (2 * pi * 1e6) * 1e15
echo "c_sn_one_wbl_low_ff = $&cap"

* SN at VDD, WBL at VDD
alter vwbl dc = $vsupply
alter vsn dc = $vsupply
op
let leak = -i(vsn) * 1e12
echo "i_sn_one_wbl_high_pa = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vsn)) / (2 * pi * 1e6) * 1e15
echo "c_sn_one_wbl_high_ff = $&cap"

* SN at V0, WBL at 0 V
alter vwbl dc = 0
alter vsn dc = $vzero
op
let leak = -i(vsn) * 1e12
echo "i_sn_zero_wbl_low_pa = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vsn)) / (2 * pi * 1e6) * 1e15
echo "c_sn_zero_wbl_low_ff = $&cap"

* SN at V0, WBL at VDD
alter vwbl dc = $vsupply
alter vsn dc = $vzero
op
let leak = -i(vsn) * 1e12
echo "i_sn_zero_wbl_high_pa = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vsn)) / (2 * pi * 1e6) * 1e15
echo "c_sn_zero_wbl_high_ff = $&cap"
.endc
.end
