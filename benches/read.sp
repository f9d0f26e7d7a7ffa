* read of gc_group against gc_refcol, with sixteen read slices on RBLR
*-------------------------------------------------------------------
* typed out by benches/read_deck.py; edit the script, not this deck
*-------------------------------------------------------------------

*-------------------------------------------------------------------
* column group of 8 columns over its 8 tiers, reference column,
* write slices, bias, timing and the row driver
*-------------------------------------------------------------------
xgroup  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl_other wbl_other wbl_other wbl_other wbl_other wbl_other wbl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rbl0 q0 rblr precharge_b saes dummy saed rbl1 q1 rblr precharge_b saes dummy saed rbl2 q2 rblr precharge_b saes dummy saed rbl3 q3 rblr precharge_b saes dummy saed rbl4 q4 rblr precharge_b saes dummy saed rbl5 q5 rblr precharge_b saes dummy saed rbl6 q6 rblr precharge_b saes dummy saed rbl7 q7 rblr precharge_b saes dummy saed gc_group
xref    wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wblr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rblr vdd vss precharge_b vmid we vbn gc_refcol
xwrite0 wbl0 d we vbn vwr vdd vss gc_wslice
xwrite7 wbl7 d we vbn vwr vdd vss gc_wslice
xwrite_other wbl_other d_other we vbn vwr vdd vss gc_wslice
xbias   vbn vmid vwr vdd vss gc_bias
xtiming clk we precharge_b read sae saes dummy saed vdd vss gc_timing
xrowtime write read keepb liftb boot readb vdd vss gc_rowtime
xrowpair vss wwl_idle rwl_idle select wwl15 rwl15 keepb liftb boot readb vdd vss gc_rowpair

* the read stack of the other 8 columns of a 16-column macro; with
* columns 1 to 6 of the group they resolve the other way to the two measured
xother  rbl_other q_other0 rblr precharge_b saes dummy saed vdd vss rbl_other q_other1 rblr precharge_b saes dummy saed rbl_other q_other2 rblr precharge_b saes dummy saed rbl_other q_other3 rblr precharge_b saes dummy saed rbl_other q_other4 rblr precharge_b saes dummy saed rbl_other q_other5 rblr precharge_b saes dummy saed rbl_other q_other6 rblr precharge_b saes dummy saed rbl_other q_other7 rblr precharge_b saes dummy saed gc_rstack

*-------------------------------------------------------------------
* supplies; VWR, the write level, comes from gc_bias
*-------------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvss  vss  0  0

*-------------------------------------------------------------------
* stimulus; 10 ns cycles, CLK rising at 5 ns + k x 10 ns
* cycle 0  write of 1 into every row
* cycle 1  read of row 15, case a
* cycle 2  write of 0 into every row
* cycle 3  read of row 15, case b
* cycle 4  write of 1 into row 15
* cycle 5  read of row 15, case c
* cycle 6  write of 0 into row 15
* columns 0 and 7 take D through their write slices; the bit lines of
* columns 1 to 6 take the inverse of D from one write slice that drives
* the six together, since they take the same data
* WE and D change 50 ps after each edge, as registers would, and
* WRITE of gc_rowtime is high from 1 to 4 ns after the edge of a
* write, and row 15 is selected in every cycle
* each Q is sampled before the next read edge, so it must hold through
* the write cycles between
* the word lines of rows 0 to 14 have edges of 400 ps, as gc_rowpair gives
* the bit lines stay precharged in a write, and the word lines of rows
* 0 to 14 are released 200 ps apart, as fifteen single-row writes
* would, so that their kicks do not add on RBL or WBL
* case a  rows 0 to 14 hold 1, fresh 1
* case b  rows 0 to 14 hold 0, fresh 0
* case c  rows 0 to 14 hold 0, fresh 1
*-------------------------------------------------------------------
.param other_low = {0.5 * vdd}
vclk   clk  0  pwl(0n 0 4.975n 0 5.075n {vdd} 9.975n {vdd} 10.075n 0 14.975n 0 15.075n {vdd} 19.975n {vdd} 20.075n 0 24.975n 0 25.075n {vdd} 29.975n {vdd} 30.075n 0 34.975n 0 35.075n {vdd} 39.975n {vdd} 40.075n 0 44.975n 0 45.075n {vdd} 49.975n {vdd} 50.075n 0 54.975n 0 55.075n {vdd} 59.975n {vdd} 60.075n 0 64.975n 0 65.075n {vdd} 69.975n {vdd} 70.075n 0)
vwe    we   0  pwl(0n 0 5.05n 0 5.15n {vdd} 15.05n {vdd} 15.15n 0 25.05n 0 25.15n {vdd} 35.05n {vdd} 35.15n 0 45.05n 0 45.15n {vdd} 55.05n {vdd} 55.15n 0 65.05n 0 65.15n {vdd})
vd     d    0  pwl(0n 0 5.05n 0 5.15n {vdd} 25.05n {vdd} 25.15n 0 45.05n 0 45.15n {vdd} 65.05n {vdd} 65.15n 0)
vd_other d_other 0  pwl(0n 0 5.05n 0 5.15n 0 25.05n 0 25.15n {vdd} 45.05n {vdd} 45.15n 0 65.05n 0 65.15n {vdd})
vwwl0  wwl0  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 9n 0 9.4n {vdd} 26n {vdd} 26.4n 0 29n 0 29.4n {vdd})
vwwl1  wwl1  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 9.2n 0 9.6n {vdd} 26n {vdd} 26.4n 0 29.2n 0 29.6n {vdd})
vwwl2  wwl2  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 9.4n 0 9.8n {vdd} 26n {vdd} 26.4n 0 29.4n 0 29.8n {vdd})
vwwl3  wwl3  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 9.6n 0 10n {vdd} 26n {vdd} 26.4n 0 29.6n 0 30n {vdd})
vwwl4  wwl4  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 9.8n 0 10.2n {vdd} 26n {vdd} 26.4n 0 29.8n 0 30.2n {vdd})
vwwl5  wwl5  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 10n 0 10.4n {vdd} 26n {vdd} 26.4n 0 30n 0 30.4n {vdd})
vwwl6  wwl6  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 10.2n 0 10.6n {vdd} 26n {vdd} 26.4n 0 30.2n 0 30.6n {vdd})
vwwl7  wwl7  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 10.4n 0 10.8n {vdd} 26n {vdd} 26.4n 0 30.4n 0 30.8n {vdd})
vwwl8  wwl8  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 10.6n 0 11n {vdd} 26n {vdd} 26.4n 0 30.6n 0 31n {vdd})
vwwl9  wwl9  0  pwl(0n {vdd} 6n {vdd} 6.4n 0 10.8n 0 11.2n {vdd} 26n {vdd} 26.4n 0 30.8n 0 31.2n {vdd})
vwwl10 wwl10 0  pwl(0n {vdd} 6n {vdd} 6.4n 0 11n 0 11.4n {vdd} 26n {vdd} 26.4n 0 31n 0 31.4n {vdd})
vwwl11 wwl11 0  pwl(0n {vdd} 6n {vdd} 6.4n 0 11.2n 0 11.6n {vdd} 26n {vdd} 26.4n 0 31.2n 0 31.6n {vdd})
vwwl12 wwl12 0  pwl(0n {vdd} 6n {vdd} 6.4n 0 11.4n 0 11.8n {vdd} 26n {vdd} 26.4n 0 31.4n 0 31.8n {vdd})
vwwl13 wwl13 0  pwl(0n {vdd} 6n {vdd} 6.4n 0 11.6n 0 12n {vdd} 26n {vdd} 26.4n 0 31.6n 0 32n {vdd})
vwwl14 wwl14 0  pwl(0n {vdd} 6n {vdd} 6.4n 0 11.8n 0 12.2n {vdd} 26n {vdd} 26.4n 0 31.8n 0 32.2n {vdd})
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
vwrite write 0  pwl(0n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0 26n 0 26.1n {vdd} 29n {vdd} 29.1n 0 46n 0 46.1n {vdd} 49n {vdd} 49.1n 0 66n 0 66.1n {vdd} 69n {vdd} 69.1n 0)
vselect select 0  {vdd}
vother rbl_other 0  pwl(0n {vdd} 15.05n {vdd} 15.15n {vdd} 35.05n {vdd} 35.15n {other_low} 55.05n {other_low} 55.15n {vdd})

.control
set num_threads=1
tran 50p 75.2n 0 50p
meas tran supply find v(vdd) at=1n

* case a: read in cycle 1, Q sampled at 34.9 ns; each input
* is held from the rise of SAES, when the switches open
meas tran rwl_a when v(rwl15)={vdd/2} fall=1 td=15n
meas tran saes_a when v(saes)={vdd/2} rise=1 td=15n
meas tran rblr_saes_a find v(rblr) when v(saes)={vdd/2} rise=1 td=15n
let saes_delay_a_ns = (saes_a - 15n) * 1e9
echo "saes_delay_a_ns = $&saes_delay_a_ns"
meas tran rbl0_shallow_a find v(rbl0) when v(rwl15)={vdd/2} fall=1 td=15n
meas tran rbl_saes_shallow_a find v(rbl0) when v(saes)={vdd/2} rise=1 td=15n
meas tran q_shallow_a find v(q0) at=34.9n
let margin_shallow_a_mv = (rblr_saes_a - rbl_saes_shallow_a) * 1e3
let rbl_precharge_shallow_a_v = rbl0_shallow_a
echo "margin_shallow_a_mv = $&margin_shallow_a_mv"
echo "rbl_precharge_shallow_a_v = $&rbl_precharge_shallow_a_v"
echo "q_shallow_a_v = $&q_shallow_a"
meas tran swing_shallow when v(rbl0)={rbl0_shallow_a - 0.1} fall=1 td=$&rwl_a
let read_swing_shallow_ns = (swing_shallow - rwl_a) * 1e9
echo "read_swing_shallow_ns = $&read_swing_shallow_ns"
meas tran rbl0_deep_a find v(rbl7) when v(rwl15)={vdd/2} fall=1 td=15n
meas tran rbl_saes_deep_a find v(rbl7) when v(saes)={vdd/2} rise=1 td=15n
meas tran q_deep_a find v(q7) at=34.9n
let margin_deep_a_mv = (rblr_saes_a - rbl_saes_deep_a) * 1e3
let rbl_precharge_deep_a_v = rbl0_deep_a
echo "margin_deep_a_mv = $&margin_deep_a_mv"
echo "rbl_precharge_deep_a_v = $&rbl_precharge_deep_a_v"
echo "q_deep_a_v = $&q_deep_a"
meas tran swing_deep when v(rbl7)={rbl0_deep_a - 0.1} fall=1 td=$&rwl_a
let read_swing_deep_ns = (swing_deep - rwl_a) * 1e9
echo "read_swing_deep_ns = $&read_swing_deep_ns"

* case b: read in cycle 3, Q sampled at 54.9 ns; each input
* is held from the rise of SAES, when the switches open
meas tran rwl_b when v(rwl15)={vdd/2} fall=1 td=35n
meas tran saes_b when v(saes)={vdd/2} rise=1 td=35n
meas tran rblr_saes_b find v(rblr) when v(saes)={vdd/2} rise=1 td=35n
let saes_delay_b_ns = (saes_b - 35n) * 1e9
echo "saes_delay_b_ns = $&saes_delay_b_ns"
meas tran rbl0_shallow_b find v(rbl0) when v(rwl15)={vdd/2} fall=1 td=35n
meas tran rbl_saes_shallow_b find v(rbl0) when v(saes)={vdd/2} rise=1 td=35n
meas tran q_shallow_b find v(q0) at=54.9n
let margin_shallow_b_mv = (rbl_saes_shallow_b - rblr_saes_b) * 1e3
let rbl_precharge_shallow_b_v = rbl0_shallow_b
echo "margin_shallow_b_mv = $&margin_shallow_b_mv"
echo "rbl_precharge_shallow_b_v = $&rbl_precharge_shallow_b_v"
echo "q_shallow_b_v = $&q_shallow_b"
meas tran rbl0_deep_b find v(rbl7) when v(rwl15)={vdd/2} fall=1 td=35n
meas tran rbl_saes_deep_b find v(rbl7) when v(saes)={vdd/2} rise=1 td=35n
meas tran q_deep_b find v(q7) at=54.9n
let margin_deep_b_mv = (rbl_saes_deep_b - rblr_saes_b) * 1e3
let rbl_precharge_deep_b_v = rbl0_deep_b
echo "margin_deep_b_mv = $&margin_deep_b_mv"
echo "rbl_precharge_deep_b_v = $&rbl_precharge_deep_b_v"
echo "q_deep_b_v = $&q_deep_b"

* case c: read in cycle 5, Q sampled at 74.9 ns; each input
* is held from the rise of SAES, when the switches open
meas tran rwl_c when v(rwl15)={vdd/2} fall=1 td=55n
meas tran saes_c when v(saes)={vdd/2} rise=1 td=55n
meas tran rblr_saes_c find v(rblr) when v(saes)={vdd/2} rise=1 td=55n
let saes_delay_c_ns = (saes_c - 55n) * 1e9
echo "saes_delay_c_ns = $&saes_delay_c_ns"
meas tran rbl0_shallow_c find v(rbl0) when v(rwl15)={vdd/2} fall=1 td=55n
meas tran rbl_saes_shallow_c find v(rbl0) when v(saes)={vdd/2} rise=1 td=55n
meas tran q_shallow_c find v(q0) at=74.9n
let margin_shallow_c_mv = (rblr_saes_c - rbl_saes_shallow_c) * 1e3
let rbl_precharge_shallow_c_v = rbl0_shallow_c
echo "margin_shallow_c_mv = $&margin_shallow_c_mv"
echo "rbl_precharge_shallow_c_v = $&rbl_precharge_shallow_c_v"
echo "q_shallow_c_v = $&q_shallow_c"
meas tran rbl0_deep_c find v(rbl7) when v(rwl15)={vdd/2} fall=1 td=55n
meas tran rbl_saes_deep_c find v(rbl7) when v(saes)={vdd/2} rise=1 td=55n
meas tran q_deep_c find v(q7) at=74.9n
let margin_deep_c_mv = (rblr_saes_c - rbl_saes_deep_c) * 1e3
let rbl_precharge_deep_c_v = rbl0_deep_c
echo "margin_deep_c_mv = $&margin_deep_c_mv"
echo "rbl_precharge_deep_c_v = $&rbl_precharge_deep_c_v"
echo "q_deep_c_v = $&q_deep_c"

* the slower of the two measured columns
let read_swing_ns = read_swing_shallow_ns
if read_swing_deep_ns > read_swing_shallow_ns
  let read_swing_ns = read_swing_deep_ns
end
echo "read_swing_ns = $&read_swing_ns"

* bias levels at the end of the run
meas tran vmid_v find v(vmid) at=75.1n
meas tran vbn_v find v(vbn) at=75.1n
echo "supply_v = $&supply"

* node voltages on the print step, for the device check
linearize
write devices.raw
.endc
.end
