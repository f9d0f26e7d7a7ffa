* decay of a stored 1 in gc2t, from VDD over 10 ms
*-------------------------------------------------------------------
* cell under test, at hold bias, SN released from VDD and WBL at
* its idle level
*-------------------------------------------------------------------
xdut wwl wbl rwl rbl vdd vss gc2t
vvdd  vdd  0  {vdd}
vvss  vss  0  0
vwwl  wwl  0  {vdd}
vrwl  rwl  0  {vdd}
vrbl  rbl  0  {vdd}
vwbl  wbl  0  {wbl_idle}
.ic v(xdut.sn)={vdd}

.control
set num_threads=1

* the drop is a few mV, so the tolerances are tightened
option reltol=1e-6 abstol=1e-15 vntol=1e-8
tran 1n 10m 0 100u
write devices.raw
meas tran start find v(xdut.sn) at=0
meas tran finish find v(xdut.sn) at=1u
let drop = (start - finish) * 1e3
echo "dv_sn_1us_mv = $&drop"
meas tran v_sn_100us_v find v(xdut.sn) at=100u
meas tran v_sn_1ms_v find v(xdut.sn) at=1m
meas tran v_sn_10ms_v find v(xdut.sn) at=10m
.endc
.end
