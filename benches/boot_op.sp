* operating points of gc_rowdrv and its row, before and after the boost
*-------------------------------------------------------------------
* the capacitances of the hand calculation of the underdrive: WWL is
* held by a source at 0 V with the pull-up on and PLATE high, then at
* -0.2 V with the pull-up off and PLATE low. The timing lines are
* sources at the levels gc_rowtime gives
*-------------------------------------------------------------------
xdrv19  vdd wwl rwl keepb liftb boot vdd vdd vss gc_rowdrv
xrow19  wwl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+       rwl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+       vdd vss gc_row_19
vvdd    vdd    0  {vdd}
vvss    vss    0  0
vwbl    wbl    0  0
vkeepb  keepb  0  {vdd}
vliftb  liftb  0  {vdd}
vboot   boot   0  0
vwwl    wwl    0  0

.control
set num_threads=1

* before the boost
op
echo "state = before"
show all

* after the boost, WWL 0.2 V below ground
let high = v(vdd)
alter vliftb dc = 0
alter vboot dc = $&high
alter vwwl dc = -0.2
op
echo "state = after"
show all
.endc
.end
