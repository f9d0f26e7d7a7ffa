* WWL underdrive of gc_rowdrv at three row widths
*-------------------------------------------------------------------
* each driver loaded with its row of cells, with WBL of every cell on
* one source
*-------------------------------------------------------------------
xdrv3   sel write vss wwl3 rwl3 vdd vss gc_rowdrv_3
xrow3   wwl3 wbl wbl wbl rwl3 vdd vdd vdd vdd vss gc_row_3

xdrv9   sel write vss wwl9 rwl9 vdd vss gc_rowdrv_9
xrow9   wwl9 wbl wbl wbl wbl wbl wbl wbl wbl wbl rwl9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_row_9

xdrv17  sel write vss wwl17 rwl17 vdd vss gc_rowdrv
xrow17  wwl17 wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl rwl17 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss gc_row_17

vvdd    vdd  0  {vdd}
vvss    vss  0  0
vsel    sel  0  {vdd}

*-------------------------------------------------------------------
* stimulus; three writes of 20 ns, 100 ps edges: a 0 that sets every
* cell, a 0 over the 0 (the lightest load) and a 1 over the 0 (the
* heaviest); WBL settles 2 ns before each write
*-------------------------------------------------------------------
vwrite  write  0  pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0
+                     35n 0 35.1n {vdd} 55n {vdd} 55.1n 0
+                     65n 0 65.1n {vdd} 85n {vdd} 85.1n 0 95n 0)
vwbl    wbl    0  pwl(0 0 63n 0 63.1n {wbl_one} 95n {wbl_one})

.control
set num_threads=1
tran 10p 95n 0 50p
write devices.raw

meas tran low_zero_3   min v(wwl3)  from=35n to=55n
meas tran low_zero_9   min v(wwl9)  from=35n to=55n
meas tran low_zero_17  min v(wwl17) from=35n to=55n
meas tran low_one_3    min v(wwl3)  from=65n to=85n
meas tran low_one_9    min v(wwl9)  from=65n to=85n
meas tran low_one_17   min v(wwl17) from=65n to=85n
meas tran end_zero_17  find v(wwl17) at=55n
meas tran high_17      max v(wwl17) from=55n to=65n
let depth_zero_3_v  = -low_zero_3
let depth_zero_9_v  = -low_zero_9
let depth_zero_17_v = -low_zero_17
let depth_one_3_v   = -low_one_3
let depth_one_9_v   = -low_one_9
let depth_one_17_v  = -low_one_17
let droop_17_mv     = (end_zero_17 - low_zero_17) * 1e3
let overshoot_17_mv = (high_17 - v(vdd)[0]) * 1e3
echo "depth_zero_3_v = $&depth_zero_3_v"
echo "depth_zero_9_v = $&depth_zero_9_v"
echo "depth_zero_17_v = $&depth_zero_17_v"
echo "depth_one_3_v = $&depth_one_3_v"
echo "depth_one_9_v = $&depth_one_9_v"
echo "depth_one_17_v = $&depth_one_17_v"
echo "droop_17_mv = $&droop_17_mv"
echo "overshoot_17_mv = $&overshoot_17_mv"
.endc
.end
