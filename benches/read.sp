* read of gc_col against gc_refcol, with sixteen amplifiers on RBLR
*-------------------------------------------------------------------
* typed out by benches/read_deck.py; edit the script, not this deck
*-------------------------------------------------------------------

*-------------------------------------------------------------------
* column under test, reference column, bias and SAE timing
*-------------------------------------------------------------------
xcol    d q we sae precharge_b rblr vbn vwr vdd vss rbl wbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_col
xref    we precharge_b rblr vmid vbn vdd vss wblr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_refcol
xbias   vbn vmid vwr vdd vss gc_bias
xtiming clk we precharge_b read sae vdd vss gc_timing

* the other fifteen amplifiers of a 16-column macro, each resolving
* the other way to the one measured
xsa1   rbl_other rblr sae q_other1 vdd vss gc_sa
xsa2   rbl_other rblr sae q_other2 vdd vss gc_sa
xsa3   rbl_other rblr sae q_other3 vdd vss gc_sa
xsa4   rbl_other rblr sae q_other4 vdd vss gc_sa
xsa5   rbl_other rblr sae q_other5 vdd vss gc_sa
xsa6   rbl_other rblr sae q_other6 vdd vss gc_sa
xsa7   rbl_other rblr sae q_other7 vdd vss gc_sa
xsa8   rbl_other rblr sae q_other8 vdd vss gc_sa
xsa9   rbl_other rblr sae q_other9 vdd vss gc_sa
xsa10  rbl_other rblr sae q_other10 vdd vss gc_sa
xsa11  rbl_other rblr sae q_other11 vdd vss gc_sa
xsa12  rbl_other rblr sae q_other12 vdd vss gc_sa
xsa13  rbl_other rblr sae q_other13 vdd vss gc_sa
xsa14  rbl_other rblr sae q_other14 vdd vss gc_sa
xsa15  rbl_other rblr sae q_other15 vdd vss gc_sa

*-------------------------------------------------------------------
* supplies; VWR stands for the write level, which no block makes yet
*-------------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvss  vss  0  0
vvwr  vwr  0  {wbl_one}

*-------------------------------------------------------------------
* stimulus; 10 ns cycles, CLK rising at 5 ns + k x 10 ns
* cycle 0  load of 1 into rows 0 to 14 with CLK held low
* cycle 1  write of 1 into row 15
* cycle 2  read of row 15, case a
* cycle 3  load of 0 into rows 0 to 14 with CLK held low
* cycle 4  write of 0 into row 15
* cycle 5  read of row 15, case b
* cycle 6  write of 1 into row 15
* cycle 7  read of row 15, case c
* cycle 8  write of 0 into row 15
* WE and D change 50 ps after each edge, as registers would, and
* WWL is low from 1.2 to 3.6 ns after the edge of a write
* each Q is sampled before the next read edge, so it must hold through
* the write cycles between
* a load cycle keeps RBL precharged and releases the word lines
* 200 ps apart, as fifteen single-row writes would, so that
* their kicks do not add on RBL or WBL
* case a  rows 0 to 14 hold 1, fresh 1
* case b  rows 0 to 14 hold 0, fresh 0
* case c  rows 0 to 14 hold 0, fresh 1
*-------------------------------------------------------------------
.param other_low = {0.5 * vdd}
vclk   clk  0  pwl(0n 0 14.975n 0 15.075n {vdd} 19.975n {vdd} 20.075n 0 24.975n 0 25.075n {vdd} 29.975n {vdd} 30.075n 0 44.975n 0 45.075n {vdd} 49.975n {vdd} 50.075n 0 54.975n 0 55.075n {vdd} 59.975n {vdd} 60.075n 0 64.975n 0 65.075n {vdd} 69.975n {vdd} 70.075n 0 74.975n 0 75.075n {vdd} 79.975n {vdd} 80.075n 0 84.975n 0 85.075n {vdd} 89.975n {vdd} 90.075n 0)
vwe    we   0  pwl(0n 0 5.05n 0 5.15n {vdd} 15.05n {vdd} 15.15n {vdd} 25.05n {vdd} 25.15n 0 35.05n 0 35.15n {vdd} 45.05n {vdd} 45.15n {vdd} 55.05n {vdd} 55.15n 0 65.05n 0 65.15n {vdd} 75.05n {vdd} 75.15n 0 85.05n 0 85.15n {vdd})
vd     d    0  pwl(0n 0 5.05n 0 5.15n {vdd} 15.05n {vdd} 15.15n {vdd} 35.05n {vdd} 35.15n 0 45.05n 0 45.15n 0 65.05n 0 65.15n {vdd} 85.05n {vdd} 85.15n 0)
vwwl0  wwl0  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 8.6n 0 8.7n {vdd} 36.2n {vdd} 36.3n 0 38.6n 0 38.7n {vdd})
vwwl1  wwl1  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 8.8n 0 8.9n {vdd} 36.2n {vdd} 36.3n 0 38.8n 0 38.9n {vdd})
vwwl2  wwl2  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 9n 0 9.1n {vdd} 36.2n {vdd} 36.3n 0 39n 0 39.1n {vdd})
vwwl3  wwl3  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 9.2n 0 9.3n {vdd} 36.2n {vdd} 36.3n 0 39.2n 0 39.3n {vdd})
vwwl4  wwl4  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 9.4n 0 9.5n {vdd} 36.2n {vdd} 36.3n 0 39.4n 0 39.5n {vdd})
vwwl5  wwl5  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 9.6n 0 9.7n {vdd} 36.2n {vdd} 36.3n 0 39.6n 0 39.7n {vdd})
vwwl6  wwl6  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 9.8n 0 9.9n {vdd} 36.2n {vdd} 36.3n 0 39.8n 0 39.9n {vdd})
vwwl7  wwl7  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 10n 0 10.1n {vdd} 36.2n {vdd} 36.3n 0 40n 0 40.1n {vdd})
vwwl8  wwl8  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 10.2n 0 10.3n {vdd} 36.2n {vdd} 36.3n 0 40.2n 0 40.3n {vdd})
vwwl9  wwl9  0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 10.4n 0 10.5n {vdd} 36.2n {vdd} 36.3n 0 40.4n 0 40.5n {vdd})
vwwl10 wwl10 0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 10.6n 0 10.7n {vdd} 36.2n {vdd} 36.3n 0 40.6n 0 40.7n {vdd})
vwwl11 wwl11 0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 10.8n 0 10.9n {vdd} 36.2n {vdd} 36.3n 0 40.8n 0 40.9n {vdd})
vwwl12 wwl12 0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 11n 0 11.1n {vdd} 36.2n {vdd} 36.3n 0 41n 0 41.1n {vdd})
vwwl13 wwl13 0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 11.2n 0 11.3n {vdd} 36.2n {vdd} 36.3n 0 41.2n 0 41.3n {vdd})
vwwl14 wwl14 0  pwl(0n {vdd} 6.2n {vdd} 6.3n 0 11.4n 0 11.5n {vdd} 36.2n {vdd} 36.3n 0 41.4n 0 41.5n {vdd})
vwwl15 wwl15 0  pwl(0n {vdd} 16.2n {vdd} 16.3n 0 18.6n 0 18.7n {vdd} 46.2n {vdd} 46.3n 0 48.6n 0 48.7n {vdd} 66.2n {vdd} 66.3n 0 68.6n 0 68.7n {vdd} 86.2n {vdd} 86.3n 0 88.6n 0 88.7n {vdd})
vrwl0  rwl0  0  {vdd}
vrwl1  rwl1  0  {vdd}
vrwl2  rwl2  0  {vdd}
vrwl3  rwl3  0  {vdd}
vrwl4  rwl4  0  {vdd}
vrwl5  rwl5  0  {vdd}
vrwl6  rwl6  0  {vdd}
vrwl7  rwl7  0  {vdd}
vrwl8  rwl8  0  {vdd}
vrwl9  rwl9  0  {vdd}
vrwl10 rwl10 0  {vdd}
vrwl11 rwl11 0  {vdd}
vrwl12 rwl12 0  {vdd}
vrwl13 rwl13 0  {vdd}
vrwl14 rwl14 0  {vdd}
* RWL of row 15 is READ inverted in the read cycles, as a row driver would give it
vselect select 0  pwl(0n 0 24n 0 24.1n 1 34n 1 34.1n 0 54n 0 54.1n 1 64n 1 64.1n 0 74n 0 74.1n 1 84n 1 84.1n 0)
brwl15 rwl15 0  v = {vdd} - v(read) * v(select)
vother rbl_other 0  pwl(0n {vdd} 25.05n {vdd} 25.15n {vdd} 55.05n {vdd} 55.15n {other_low} 75.05n {other_low} 75.15n {vdd})

.control
set num_threads=1
tran 50p 95.2n 0 50p
meas tran supply find v(vdd) at=1n

* case a: read in cycle 2, Q sampled at 54.9 ns
meas tran rwl_a when v(rwl15)={vdd/2} fall=1 td=25n
meas tran rbl0_a find v(rbl) when v(rwl15)={vdd/2} fall=1 td=25n
meas tran sae_a when v(sae)={vdd/2} rise=1 td=25n
meas tran rbl_sae_a find v(rbl) when v(sae)={vdd/2} rise=1 td=25n
meas tran rblr_sae_a find v(rblr) when v(sae)={vdd/2} rise=1 td=25n
let rblr_late_time_a = sae_a + 0.5n
meas tran rblr_late_a find v(rblr) at=$&rblr_late_time_a
let rblr_early_time_a = sae_a - 0.5n
meas tran rblr_early_a find v(rblr) at=$&rblr_early_time_a
meas tran q_a find v(q) at=54.9n
let margin_a_mv = (rblr_sae_a - rbl_sae_a) * 1e3
let rblr_before_a_mv = (rblr_early_a - rblr_sae_a) * 1e3
let rblr_after_a_mv = (rblr_sae_a - rblr_late_a) * 1e3
let sae_delay_a_ns = (sae_a - 25n) * 1e9
let rbl_precharge_a_v = rbl0_a
echo "margin_a_mv = $&margin_a_mv"
echo "rblr_before_a_mv = $&rblr_before_a_mv"
echo "rblr_after_a_mv = $&rblr_after_a_mv"
echo "sae_delay_a_ns = $&sae_delay_a_ns"
echo "rbl_precharge_a_v = $&rbl_precharge_a_v"
echo "q_a_v = $&q_a"
meas tran swing_a when v(rbl)={rbl0_a - 0.1} fall=1 td=$&rwl_a
let read_swing_ns = (swing_a - rwl_a) * 1e9
echo "read_swing_ns = $&read_swing_ns"

* case b: read in cycle 5, Q sampled at 74.9 ns
meas tran rwl_b when v(rwl15)={vdd/2} fall=1 td=55n
meas tran rbl0_b find v(rbl) when v(rwl15)={vdd/2} fall=1 td=55n
meas tran sae_b when v(sae)={vdd/2} rise=1 td=55n
meas tran rbl_sae_b find v(rbl) when v(sae)={vdd/2} rise=1 td=55n
meas tran rblr_sae_b find v(rblr) when v(sae)={vdd/2} rise=1 td=55n
let rblr_late_time_b = sae_b + 0.5n
meas tran rblr_late_b find v(rblr) at=$&rblr_late_time_b
let rblr_early_time_b = sae_b - 0.5n
meas tran rblr_early_b find v(rblr) at=$&rblr_early_time_b
meas tran q_b find v(q) at=74.9n
let margin_b_mv = (rbl_sae_b - rblr_sae_b) * 1e3
let rblr_before_b_mv = (rblr_early_b - rblr_sae_b) * 1e3
let rblr_after_b_mv = (rblr_sae_b - rblr_late_b) * 1e3
let sae_delay_b_ns = (sae_b - 55n) * 1e9
let rbl_precharge_b_v = rbl0_b
echo "margin_b_mv = $&margin_b_mv"
echo "rblr_before_b_mv = $&rblr_before_b_mv"
echo "rblr_after_b_mv = $&rblr_after_b_mv"
echo "sae_delay_b_ns = $&sae_delay_b_ns"
echo "rbl_precharge_b_v = $&rbl_precharge_b_v"
echo "q_b_v = $&q_b"

* case c: read in cycle 7, Q sampled at 94.9 ns
meas tran rwl_c when v(rwl15)={vdd/2} fall=1 td=75n
meas tran rbl0_c find v(rbl) when v(rwl15)={vdd/2} fall=1 td=75n
meas tran sae_c when v(sae)={vdd/2} rise=1 td=75n
meas tran rbl_sae_c find v(rbl) when v(sae)={vdd/2} rise=1 td=75n
meas tran rblr_sae_c find v(rblr) when v(sae)={vdd/2} rise=1 td=75n
let rblr_late_time_c = sae_c + 0.5n
meas tran rblr_late_c find v(rblr) at=$&rblr_late_time_c
let rblr_early_time_c = sae_c - 0.5n
meas tran rblr_early_c find v(rblr) at=$&rblr_early_time_c
meas tran q_c find v(q) at=94.9n
let margin_c_mv = (rblr_sae_c - rbl_sae_c) * 1e3
let rblr_before_c_mv = (rblr_early_c - rblr_sae_c) * 1e3
let rblr_after_c_mv = (rblr_sae_c - rblr_late_c) * 1e3
let sae_delay_c_ns = (sae_c - 75n) * 1e9
let rbl_precharge_c_v = rbl0_c
echo "margin_c_mv = $&margin_c_mv"
echo "rblr_before_c_mv = $&rblr_before_c_mv"
echo "rblr_after_c_mv = $&rblr_after_c_mv"
echo "sae_delay_c_ns = $&sae_delay_c_ns"
echo "rbl_precharge_c_v = $&rbl_precharge_c_v"
echo "q_c_v = $&q_c"

* bias levels at the end of the run
meas tran vmid_v find v(vmid) at=95.1n
meas tran vbn_v find v(vbn) at=95.1n
echo "supply_v = $&supply"

* node voltages on the print step, for the device check
linearize
write devices.raw
.endc
.end
