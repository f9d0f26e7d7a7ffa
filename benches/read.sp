* read of words from two gc_group against gc_refcol, 16 read slices on RBLR
*-------------------------------------------------------------------
* typed out by benches/read_deck.py; edit the script, not this deck
*-------------------------------------------------------------------

*-------------------------------------------------------------------
* 16 columns in two groups over their tiers, the reference column, the
* write stacks of both groups, bias, timing and the row driver
*-------------------------------------------------------------------
xgroup0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rbl0 q0 rblr precharge_b saes dummy saed rbl1 q1 rblr precharge_b saes dummy saed rbl2 q2 rblr precharge_b saes dummy saed rbl3 q3 rblr precharge_b saes dummy saed rbl4 q4 rblr precharge_b saes dummy saed rbl5 q5 rblr precharge_b saes dummy saed rbl6 q6 rblr precharge_b saes dummy saed rbl7 q7 rblr precharge_b saes dummy saed gc_group
xgroup1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rbl8 q8 rblr precharge_b saes dummy saed rbl9 q9 rblr precharge_b saes dummy saed rbl10 q10 rblr precharge_b saes dummy saed rbl11 q11 rblr precharge_b saes dummy saed rbl12 q12 rblr precharge_b saes dummy saed rbl13 q13 rblr precharge_b saes dummy saed rbl14 q14 rblr precharge_b saes dummy saed rbl15 q15 rblr precharge_b saes dummy saed gc_group
xref    wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wblr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rblr vdd vss precharge_b vmid we vbn gc_refcol
xwrite0 wbl0 d0 we vbn vwr vdd vss wbl1 d1 we vbn vwr wbl2 d2 we vbn vwr wbl3 d3 we vbn vwr wbl4 d4 we vbn vwr wbl5 d5 we vbn vwr wbl6 d6 we vbn vwr wbl7 d7 we vbn vwr gc_wstack
xwrite1 wbl8 d8 we vbn vwr vdd vss wbl9 d9 we vbn vwr wbl10 d10 we vbn vwr wbl11 d11 we vbn vwr wbl12 d12 we vbn vwr wbl13 d13 we vbn vwr wbl14 d14 we vbn vwr wbl15 d15 we vbn vwr gc_wstack
xbias   vbn vmid vwr vdd vss gc_bias
xtiming clk we precharge_b read sae saes dummy saed vdd vss gc_timing
xrowtime write read keepb liftb boot readb vdd vss gc_rowtime
xrowpair vss wwl_idle rwl_idle select wwl15 rwl15 keepb liftb boot readb vdd vss gc_rowpair

*-------------------------------------------------------------------
* supplies; VWR, the write level, comes from gc_bias
*-------------------------------------------------------------------
vvdd  vdd  0  {vdd}
vvss  vss  0  0

*-------------------------------------------------------------------
* stimulus; 20 ns cycles, CLK rising at 5 ns + k x 20 ns and high
* for 10 ns
* cycle 0  write of 0xaaaa into every row
* cycle 1  read of 0xaaaa in row 15, rows 0 to 14 holding 0xaaaa
* cycle 2  write of 0x5555 into every row
* cycle 3  read of 0x5555 in row 15, rows 0 to 14 holding 0x5555
* cycle 4  write of 0x00a0 into row 15
* cycle 5  read of 0x00a0 in row 15, rows 0 to 14 holding 0x5555
* cycle 6  read of 0x00a0 in row 15, rows 0 to 14 holding 0x5555
* WE and D change 50 ps after each edge, as registers would; WRITE of
* gc_rowtime rises 2.5 ns after WE, stays high 5 ns, and WE falls
* 3 ns after it. Row 15 is selected in every cycle
* the word lines of rows 0 to 14 have edges of 400 ps, as gc_rowpair gives,
* and are released 200 ps apart, as single-row writes would, so that
* their kicks do not add on RBL or WBL
*-------------------------------------------------------------------
vclk   clk  0  pwl(0n 0 4.975n 0 5.075n {vdd} 14.975n {vdd} 15.075n 0 24.975n 0 25.075n {vdd} 34.975n {vdd} 35.075n 0 44.975n 0 45.075n {vdd} 54.975n {vdd} 55.075n 0 64.975n 0 65.075n {vdd} 74.975n {vdd} 75.075n 0 84.975n 0 85.075n {vdd} 94.975n {vdd} 95.075n 0 104.975n 0 105.075n {vdd} 114.975n {vdd} 115.075n 0 124.975n 0 125.075n {vdd} 134.975n {vdd} 135.075n 0 144.975n 0 145.075n {vdd} 154.975n {vdd} 155.075n 0)
vwe    we   0  pwl(0n 0 5.05n 0 5.15n {vdd} 15.55n {vdd} 15.65n 0 45.05n 0 45.15n {vdd} 55.55n {vdd} 55.65n 0 85.05n 0 85.15n {vdd} 95.55n {vdd} 95.65n 0)
vd0   d0   0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd1   d1   0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vd2   d2   0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd3   d3   0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vd4   d4   0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd5   d5   0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n {vdd})
vd6   d6   0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd7   d7   0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n {vdd})
vd8   d8   0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd9   d9   0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vd10  d10  0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd11  d11  0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vd12  d12  0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd13  d13  0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vd14  d14  0  pwl(0n 0 5.05n 0 5.15n 0 45.05n 0 45.15n {vdd} 85.05n {vdd} 85.15n 0)
vd15  d15  0  pwl(0n 0 5.05n 0 5.15n {vdd} 45.05n {vdd} 45.15n 0 85.05n 0 85.15n 0)
vwwl0  wwl0  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 12.55n 0 12.95n {vdd} 47.55n {vdd} 47.95n 0 52.55n 0 52.95n {vdd})
vwwl1  wwl1  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 12.75n 0 13.15n {vdd} 47.55n {vdd} 47.95n 0 52.75n 0 53.15n {vdd})
vwwl2  wwl2  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 12.95n 0 13.35n {vdd} 47.55n {vdd} 47.95n 0 52.95n 0 53.35n {vdd})
vwwl3  wwl3  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 13.15n 0 13.55n {vdd} 47.55n {vdd} 47.95n 0 53.15n 0 53.55n {vdd})
vwwl4  wwl4  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 13.35n 0 13.75n {vdd} 47.55n {vdd} 47.95n 0 53.35n 0 53.75n {vdd})
vwwl5  wwl5  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 13.55n 0 13.95n {vdd} 47.55n {vdd} 47.95n 0 53.55n 0 53.95n {vdd})
vwwl6  wwl6  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 13.75n 0 14.15n {vdd} 47.55n {vdd} 47.95n 0 53.75n 0 54.15n {vdd})
vwwl7  wwl7  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 13.95n 0 14.35n {vdd} 47.55n {vdd} 47.95n 0 53.95n 0 54.35n {vdd})
vwwl8  wwl8  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 14.15n 0 14.55n {vdd} 47.55n {vdd} 47.95n 0 54.15n 0 54.55n {vdd})
vwwl9  wwl9  0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 14.35n 0 14.75n {vdd} 47.55n {vdd} 47.95n 0 54.35n 0 54.75n {vdd})
vwwl10 wwl10 0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 14.55n 0 14.95n {vdd} 47.55n {vdd} 47.95n 0 54.55n 0 54.95n {vdd})
vwwl11 wwl11 0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 14.75n 0 15.15n {vdd} 47.55n {vdd} 47.95n 0 54.75n 0 55.15n {vdd})
vwwl12 wwl12 0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 14.95n 0 15.35n {vdd} 47.55n {vdd} 47.95n 0 54.95n 0 55.35n {vdd})
vwwl13 wwl13 0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 15.15n 0 15.55n {vdd} 47.55n {vdd} 47.95n 0 55.15n 0 55.55n {vdd})
vwwl14 wwl14 0  pwl(0n {vdd} 7.55n {vdd} 7.95n 0 15.35n 0 15.75n {vdd} 47.55n {vdd} 47.95n 0 55.35n 0 55.75n {vdd})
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
vwrite write 0  pwl(0n 0 7.55n 0 7.65n {vdd} 12.55n {vdd} 12.65n 0 47.55n 0 47.65n {vdd} 52.55n {vdd} 52.65n 0 87.55n 0 87.65n {vdd} 92.55n {vdd} 92.65n 0)
vselect select 0  {vdd}

* the error control sets the steps, at two sevenths of the default
* truncation tolerance, so that the quiet halves of the cycles pass in
* long steps
.option trtol=2

.control
set num_threads=1
tran 50p 145.2n 0 1n
meas tran supply find v(vdd) at=1n

* read in cycle 1 of 0xaaaa; each margin is taken as SAED fires the
* tails, and each Q at the rising CLK edge of cycle 2 and 3
meas tran rwl_1 when v(rwl15)={vdd/2} fall=1 td=25n
meas tran saed_1 when v(saed)={vdd/2} rise=1 td=25n
let saed_delay_1_ns = (saed_1 - 25n) * 1e9
echo "saed_delay_1_ns = $&saed_delay_1_ns"
meas tran rblr_1 find v(rblr) at=$&saed_1
meas tran rbl_1_0 find v(rbl0) at=$&saed_1
let margin_1_0_mv = (rbl_1_0 - rblr_1) * 1e3
echo "margin_1_0_mv = $&margin_1_0_mv"
meas tran q_1_0_2 find v(q0) at=45n
echo "q_1_0_2_v = $&q_1_0_2"
meas tran q_1_0_3 find v(q0) at=65n
echo "q_1_0_3_v = $&q_1_0_3"
meas tran rbl_1_1 find v(rbl1) at=$&saed_1
let margin_1_1_mv = (rblr_1 - rbl_1_1) * 1e3
echo "margin_1_1_mv = $&margin_1_1_mv"
meas tran q_1_1_2 find v(q1) at=45n
echo "q_1_1_2_v = $&q_1_1_2"
meas tran q_1_1_3 find v(q1) at=65n
echo "q_1_1_3_v = $&q_1_1_3"
meas tran rbl_1_2 find v(rbl2) at=$&saed_1
let margin_1_2_mv = (rbl_1_2 - rblr_1) * 1e3
echo "margin_1_2_mv = $&margin_1_2_mv"
meas tran q_1_2_2 find v(q2) at=45n
echo "q_1_2_2_v = $&q_1_2_2"
meas tran q_1_2_3 find v(q2) at=65n
echo "q_1_2_3_v = $&q_1_2_3"
meas tran rbl_1_3 find v(rbl3) at=$&saed_1
let margin_1_3_mv = (rblr_1 - rbl_1_3) * 1e3
echo "margin_1_3_mv = $&margin_1_3_mv"
meas tran q_1_3_2 find v(q3) at=45n
echo "q_1_3_2_v = $&q_1_3_2"
meas tran q_1_3_3 find v(q3) at=65n
echo "q_1_3_3_v = $&q_1_3_3"
meas tran rbl_1_4 find v(rbl4) at=$&saed_1
let margin_1_4_mv = (rbl_1_4 - rblr_1) * 1e3
echo "margin_1_4_mv = $&margin_1_4_mv"
meas tran q_1_4_2 find v(q4) at=45n
echo "q_1_4_2_v = $&q_1_4_2"
meas tran q_1_4_3 find v(q4) at=65n
echo "q_1_4_3_v = $&q_1_4_3"
meas tran rbl_1_5 find v(rbl5) at=$&saed_1
let margin_1_5_mv = (rblr_1 - rbl_1_5) * 1e3
echo "margin_1_5_mv = $&margin_1_5_mv"
meas tran q_1_5_2 find v(q5) at=45n
echo "q_1_5_2_v = $&q_1_5_2"
meas tran q_1_5_3 find v(q5) at=65n
echo "q_1_5_3_v = $&q_1_5_3"
meas tran rbl_1_6 find v(rbl6) at=$&saed_1
let margin_1_6_mv = (rbl_1_6 - rblr_1) * 1e3
echo "margin_1_6_mv = $&margin_1_6_mv"
meas tran q_1_6_2 find v(q6) at=45n
echo "q_1_6_2_v = $&q_1_6_2"
meas tran q_1_6_3 find v(q6) at=65n
echo "q_1_6_3_v = $&q_1_6_3"
meas tran rbl_1_7 find v(rbl7) at=$&saed_1
let margin_1_7_mv = (rblr_1 - rbl_1_7) * 1e3
echo "margin_1_7_mv = $&margin_1_7_mv"
meas tran q_1_7_2 find v(q7) at=45n
echo "q_1_7_2_v = $&q_1_7_2"
meas tran q_1_7_3 find v(q7) at=65n
echo "q_1_7_3_v = $&q_1_7_3"
meas tran rbl_1_8 find v(rbl8) at=$&saed_1
let margin_1_8_mv = (rbl_1_8 - rblr_1) * 1e3
echo "margin_1_8_mv = $&margin_1_8_mv"
meas tran q_1_8_2 find v(q8) at=45n
echo "q_1_8_2_v = $&q_1_8_2"
meas tran q_1_8_3 find v(q8) at=65n
echo "q_1_8_3_v = $&q_1_8_3"
meas tran rbl_1_9 find v(rbl9) at=$&saed_1
let margin_1_9_mv = (rblr_1 - rbl_1_9) * 1e3
echo "margin_1_9_mv = $&margin_1_9_mv"
meas tran q_1_9_2 find v(q9) at=45n
echo "q_1_9_2_v = $&q_1_9_2"
meas tran q_1_9_3 find v(q9) at=65n
echo "q_1_9_3_v = $&q_1_9_3"
meas tran rbl_1_10 find v(rbl10) at=$&saed_1
let margin_1_10_mv = (rbl_1_10 - rblr_1) * 1e3
echo "margin_1_10_mv = $&margin_1_10_mv"
meas tran q_1_10_2 find v(q10) at=45n
echo "q_1_10_2_v = $&q_1_10_2"
meas tran q_1_10_3 find v(q10) at=65n
echo "q_1_10_3_v = $&q_1_10_3"
meas tran rbl_1_11 find v(rbl11) at=$&saed_1
let margin_1_11_mv = (rblr_1 - rbl_1_11) * 1e3
echo "margin_1_11_mv = $&margin_1_11_mv"
meas tran q_1_11_2 find v(q11) at=45n
echo "q_1_11_2_v = $&q_1_11_2"
meas tran q_1_11_3 find v(q11) at=65n
echo "q_1_11_3_v = $&q_1_11_3"
meas tran rbl_1_12 find v(rbl12) at=$&saed_1
let margin_1_12_mv = (rbl_1_12 - rblr_1) * 1e3
echo "margin_1_12_mv = $&margin_1_12_mv"
meas tran q_1_12_2 find v(q12) at=45n
echo "q_1_12_2_v = $&q_1_12_2"
meas tran q_1_12_3 find v(q12) at=65n
echo "q_1_12_3_v = $&q_1_12_3"
meas tran rbl_1_13 find v(rbl13) at=$&saed_1
let margin_1_13_mv = (rblr_1 - rbl_1_13) * 1e3
echo "margin_1_13_mv = $&margin_1_13_mv"
meas tran q_1_13_2 find v(q13) at=45n
echo "q_1_13_2_v = $&q_1_13_2"
meas tran q_1_13_3 find v(q13) at=65n
echo "q_1_13_3_v = $&q_1_13_3"
meas tran rbl_1_14 find v(rbl14) at=$&saed_1
let margin_1_14_mv = (rbl_1_14 - rblr_1) * 1e3
echo "margin_1_14_mv = $&margin_1_14_mv"
meas tran q_1_14_2 find v(q14) at=45n
echo "q_1_14_2_v = $&q_1_14_2"
meas tran q_1_14_3 find v(q14) at=65n
echo "q_1_14_3_v = $&q_1_14_3"
meas tran rbl_1_15 find v(rbl15) at=$&saed_1
let margin_1_15_mv = (rblr_1 - rbl_1_15) * 1e3
echo "margin_1_15_mv = $&margin_1_15_mv"
meas tran q_1_15_2 find v(q15) at=45n
echo "q_1_15_2_v = $&q_1_15_2"
meas tran q_1_15_3 find v(q15) at=65n
echo "q_1_15_3_v = $&q_1_15_3"

* read in cycle 3 of 0x5555; each margin is taken as SAED fires the
* tails, and each Q at the rising CLK edge of cycle 4 and 5
meas tran rwl_3 when v(rwl15)={vdd/2} fall=1 td=65n
meas tran saed_3 when v(saed)={vdd/2} rise=1 td=65n
let saed_delay_3_ns = (saed_3 - 65n) * 1e9
echo "saed_delay_3_ns = $&saed_delay_3_ns"
meas tran rblr_3 find v(rblr) at=$&saed_3
meas tran rbl_3_0 find v(rbl0) at=$&saed_3
let margin_3_0_mv = (rblr_3 - rbl_3_0) * 1e3
echo "margin_3_0_mv = $&margin_3_0_mv"
meas tran q_3_0_4 find v(q0) at=85n
echo "q_3_0_4_v = $&q_3_0_4"
meas tran q_3_0_5 find v(q0) at=105n
echo "q_3_0_5_v = $&q_3_0_5"
meas tran rbl_3_1 find v(rbl1) at=$&saed_3
let margin_3_1_mv = (rbl_3_1 - rblr_3) * 1e3
echo "margin_3_1_mv = $&margin_3_1_mv"
meas tran q_3_1_4 find v(q1) at=85n
echo "q_3_1_4_v = $&q_3_1_4"
meas tran q_3_1_5 find v(q1) at=105n
echo "q_3_1_5_v = $&q_3_1_5"
meas tran rbl_3_2 find v(rbl2) at=$&saed_3
let margin_3_2_mv = (rblr_3 - rbl_3_2) * 1e3
echo "margin_3_2_mv = $&margin_3_2_mv"
meas tran q_3_2_4 find v(q2) at=85n
echo "q_3_2_4_v = $&q_3_2_4"
meas tran q_3_2_5 find v(q2) at=105n
echo "q_3_2_5_v = $&q_3_2_5"
meas tran rbl_3_3 find v(rbl3) at=$&saed_3
let margin_3_3_mv = (rbl_3_3 - rblr_3) * 1e3
echo "margin_3_3_mv = $&margin_3_3_mv"
meas tran q_3_3_4 find v(q3) at=85n
echo "q_3_3_4_v = $&q_3_3_4"
meas tran q_3_3_5 find v(q3) at=105n
echo "q_3_3_5_v = $&q_3_3_5"
meas tran rbl_3_4 find v(rbl4) at=$&saed_3
let margin_3_4_mv = (rblr_3 - rbl_3_4) * 1e3
echo "margin_3_4_mv = $&margin_3_4_mv"
meas tran q_3_4_4 find v(q4) at=85n
echo "q_3_4_4_v = $&q_3_4_4"
meas tran q_3_4_5 find v(q4) at=105n
echo "q_3_4_5_v = $&q_3_4_5"
meas tran rbl_3_5 find v(rbl5) at=$&saed_3
let margin_3_5_mv = (rbl_3_5 - rblr_3) * 1e3
echo "margin_3_5_mv = $&margin_3_5_mv"
meas tran q_3_5_4 find v(q5) at=85n
echo "q_3_5_4_v = $&q_3_5_4"
meas tran q_3_5_5 find v(q5) at=105n
echo "q_3_5_5_v = $&q_3_5_5"
meas tran rbl_3_6 find v(rbl6) at=$&saed_3
let margin_3_6_mv = (rblr_3 - rbl_3_6) * 1e3
echo "margin_3_6_mv = $&margin_3_6_mv"
meas tran q_3_6_4 find v(q6) at=85n
echo "q_3_6_4_v = $&q_3_6_4"
meas tran q_3_6_5 find v(q6) at=105n
echo "q_3_6_5_v = $&q_3_6_5"
meas tran rbl_3_7 find v(rbl7) at=$&saed_3
let margin_3_7_mv = (rbl_3_7 - rblr_3) * 1e3
echo "margin_3_7_mv = $&margin_3_7_mv"
meas tran q_3_7_4 find v(q7) at=85n
echo "q_3_7_4_v = $&q_3_7_4"
meas tran q_3_7_5 find v(q7) at=105n
echo "q_3_7_5_v = $&q_3_7_5"
meas tran rbl_3_8 find v(rbl8) at=$&saed_3
let margin_3_8_mv = (rblr_3 - rbl_3_8) * 1e3
echo "margin_3_8_mv = $&margin_3_8_mv"
meas tran q_3_8_4 find v(q8) at=85n
echo "q_3_8_4_v = $&q_3_8_4"
meas tran q_3_8_5 find v(q8) at=105n
echo "q_3_8_5_v = $&q_3_8_5"
meas tran rbl_3_9 find v(rbl9) at=$&saed_3
let margin_3_9_mv = (rbl_3_9 - rblr_3) * 1e3
echo "margin_3_9_mv = $&margin_3_9_mv"
meas tran q_3_9_4 find v(q9) at=85n
echo "q_3_9_4_v = $&q_3_9_4"
meas tran q_3_9_5 find v(q9) at=105n
echo "q_3_9_5_v = $&q_3_9_5"
meas tran rbl_3_10 find v(rbl10) at=$&saed_3
let margin_3_10_mv = (rblr_3 - rbl_3_10) * 1e3
echo "margin_3_10_mv = $&margin_3_10_mv"
meas tran q_3_10_4 find v(q10) at=85n
echo "q_3_10_4_v = $&q_3_10_4"
meas tran q_3_10_5 find v(q10) at=105n
echo "q_3_10_5_v = $&q_3_10_5"
meas tran rbl_3_11 find v(rbl11) at=$&saed_3
let margin_3_11_mv = (rbl_3_11 - rblr_3) * 1e3
echo "margin_3_11_mv = $&margin_3_11_mv"
meas tran q_3_11_4 find v(q11) at=85n
echo "q_3_11_4_v = $&q_3_11_4"
meas tran q_3_11_5 find v(q11) at=105n
echo "q_3_11_5_v = $&q_3_11_5"
meas tran rbl_3_12 find v(rbl12) at=$&saed_3
let margin_3_12_mv = (rblr_3 - rbl_3_12) * 1e3
echo "margin_3_12_mv = $&margin_3_12_mv"
meas tran q_3_12_4 find v(q12) at=85n
echo "q_3_12_4_v = $&q_3_12_4"
meas tran q_3_12_5 find v(q12) at=105n
echo "q_3_12_5_v = $&q_3_12_5"
meas tran rbl_3_13 find v(rbl13) at=$&saed_3
let margin_3_13_mv = (rbl_3_13 - rblr_3) * 1e3
echo "margin_3_13_mv = $&margin_3_13_mv"
meas tran q_3_13_4 find v(q13) at=85n
echo "q_3_13_4_v = $&q_3_13_4"
meas tran q_3_13_5 find v(q13) at=105n
echo "q_3_13_5_v = $&q_3_13_5"
meas tran rbl_3_14 find v(rbl14) at=$&saed_3
let margin_3_14_mv = (rblr_3 - rbl_3_14) * 1e3
echo "margin_3_14_mv = $&margin_3_14_mv"
meas tran q_3_14_4 find v(q14) at=85n
echo "q_3_14_4_v = $&q_3_14_4"
meas tran q_3_14_5 find v(q14) at=105n
echo "q_3_14_5_v = $&q_3_14_5"
meas tran rbl_3_15 find v(rbl15) at=$&saed_3
let margin_3_15_mv = (rbl_3_15 - rblr_3) * 1e3
echo "margin_3_15_mv = $&margin_3_15_mv"
meas tran q_3_15_4 find v(q15) at=85n
echo "q_3_15_4_v = $&q_3_15_4"
meas tran q_3_15_5 find v(q15) at=105n
echo "q_3_15_5_v = $&q_3_15_5"

* read in cycle 5 of 0x00a0; each margin is taken as SAED fires the
* tails, and each Q at the rising CLK edge of cycle 6
meas tran rwl_5 when v(rwl15)={vdd/2} fall=1 td=105n
meas tran saed_5 when v(saed)={vdd/2} rise=1 td=105n
let saed_delay_5_ns = (saed_5 - 105n) * 1e9
echo "saed_delay_5_ns = $&saed_delay_5_ns"
meas tran rblr_5 find v(rblr) at=$&saed_5
meas tran rbl_5_0 find v(rbl0) at=$&saed_5
let margin_5_0_mv = (rbl_5_0 - rblr_5) * 1e3
echo "margin_5_0_mv = $&margin_5_0_mv"
meas tran q_5_0_6 find v(q0) at=125n
echo "q_5_0_6_v = $&q_5_0_6"
meas tran rbl_5_1 find v(rbl1) at=$&saed_5
let margin_5_1_mv = (rbl_5_1 - rblr_5) * 1e3
echo "margin_5_1_mv = $&margin_5_1_mv"
meas tran q_5_1_6 find v(q1) at=125n
echo "q_5_1_6_v = $&q_5_1_6"
meas tran rbl_5_2 find v(rbl2) at=$&saed_5
let margin_5_2_mv = (rbl_5_2 - rblr_5) * 1e3
echo "margin_5_2_mv = $&margin_5_2_mv"
meas tran q_5_2_6 find v(q2) at=125n
echo "q_5_2_6_v = $&q_5_2_6"
meas tran rbl_5_3 find v(rbl3) at=$&saed_5
let margin_5_3_mv = (rbl_5_3 - rblr_5) * 1e3
echo "margin_5_3_mv = $&margin_5_3_mv"
meas tran q_5_3_6 find v(q3) at=125n
echo "q_5_3_6_v = $&q_5_3_6"
meas tran rbl_5_4 find v(rbl4) at=$&saed_5
let margin_5_4_mv = (rbl_5_4 - rblr_5) * 1e3
echo "margin_5_4_mv = $&margin_5_4_mv"
meas tran q_5_4_6 find v(q4) at=125n
echo "q_5_4_6_v = $&q_5_4_6"
meas tran rbl_5_5 find v(rbl5) at=$&saed_5
let margin_5_5_mv = (rblr_5 - rbl_5_5) * 1e3
echo "margin_5_5_mv = $&margin_5_5_mv"
meas tran q_5_5_6 find v(q5) at=125n
echo "q_5_5_6_v = $&q_5_5_6"
meas tran rbl_5_6 find v(rbl6) at=$&saed_5
let margin_5_6_mv = (rbl_5_6 - rblr_5) * 1e3
echo "margin_5_6_mv = $&margin_5_6_mv"
meas tran q_5_6_6 find v(q6) at=125n
echo "q_5_6_6_v = $&q_5_6_6"
meas tran rbl_5_7 find v(rbl7) at=$&saed_5
let margin_5_7_mv = (rblr_5 - rbl_5_7) * 1e3
echo "margin_5_7_mv = $&margin_5_7_mv"
meas tran q_5_7_6 find v(q7) at=125n
echo "q_5_7_6_v = $&q_5_7_6"
meas tran rbl_5_8 find v(rbl8) at=$&saed_5
let margin_5_8_mv = (rbl_5_8 - rblr_5) * 1e3
echo "margin_5_8_mv = $&margin_5_8_mv"
meas tran q_5_8_6 find v(q8) at=125n
echo "q_5_8_6_v = $&q_5_8_6"
meas tran rbl_5_9 find v(rbl9) at=$&saed_5
let margin_5_9_mv = (rbl_5_9 - rblr_5) * 1e3
echo "margin_5_9_mv = $&margin_5_9_mv"
meas tran q_5_9_6 find v(q9) at=125n
echo "q_5_9_6_v = $&q_5_9_6"
meas tran rbl_5_10 find v(rbl10) at=$&saed_5
let margin_5_10_mv = (rbl_5_10 - rblr_5) * 1e3
echo "margin_5_10_mv = $&margin_5_10_mv"
meas tran q_5_10_6 find v(q10) at=125n
echo "q_5_10_6_v = $&q_5_10_6"
meas tran rbl_5_11 find v(rbl11) at=$&saed_5
let margin_5_11_mv = (rbl_5_11 - rblr_5) * 1e3
echo "margin_5_11_mv = $&margin_5_11_mv"
meas tran q_5_11_6 find v(q11) at=125n
echo "q_5_11_6_v = $&q_5_11_6"
meas tran rbl_5_12 find v(rbl12) at=$&saed_5
let margin_5_12_mv = (rbl_5_12 - rblr_5) * 1e3
echo "margin_5_12_mv = $&margin_5_12_mv"
meas tran q_5_12_6 find v(q12) at=125n
echo "q_5_12_6_v = $&q_5_12_6"
meas tran rbl_5_13 find v(rbl13) at=$&saed_5
let margin_5_13_mv = (rbl_5_13 - rblr_5) * 1e3
echo "margin_5_13_mv = $&margin_5_13_mv"
meas tran q_5_13_6 find v(q13) at=125n
echo "q_5_13_6_v = $&q_5_13_6"
meas tran rbl_5_14 find v(rbl14) at=$&saed_5
let margin_5_14_mv = (rbl_5_14 - rblr_5) * 1e3
echo "margin_5_14_mv = $&margin_5_14_mv"
meas tran q_5_14_6 find v(q14) at=125n
echo "q_5_14_6_v = $&q_5_14_6"
meas tran rbl_5_15 find v(rbl15) at=$&saed_5
let margin_5_15_mv = (rbl_5_15 - rblr_5) * 1e3
echo "margin_5_15_mv = $&margin_5_15_mv"
meas tran q_5_15_6 find v(q15) at=125n
echo "q_5_15_6_v = $&q_5_15_6"

* read in cycle 6 of 0x00a0; each margin is taken as SAED fires the
* tails, and each Q at the rising CLK edge of cycle 7
meas tran rwl_6 when v(rwl15)={vdd/2} fall=1 td=125n
meas tran saed_6 when v(saed)={vdd/2} rise=1 td=125n
let saed_delay_6_ns = (saed_6 - 125n) * 1e9
echo "saed_delay_6_ns = $&saed_delay_6_ns"
meas tran rblr_6 find v(rblr) at=$&saed_6
meas tran rbl_6_0 find v(rbl0) at=$&saed_6
let margin_6_0_mv = (rbl_6_0 - rblr_6) * 1e3
echo "margin_6_0_mv = $&margin_6_0_mv"
meas tran q_6_0_7 find v(q0) at=145n
echo "q_6_0_7_v = $&q_6_0_7"
meas tran rbl_6_1 find v(rbl1) at=$&saed_6
let margin_6_1_mv = (rbl_6_1 - rblr_6) * 1e3
echo "margin_6_1_mv = $&margin_6_1_mv"
meas tran q_6_1_7 find v(q1) at=145n
echo "q_6_1_7_v = $&q_6_1_7"
meas tran rbl_6_2 find v(rbl2) at=$&saed_6
let margin_6_2_mv = (rbl_6_2 - rblr_6) * 1e3
echo "margin_6_2_mv = $&margin_6_2_mv"
meas tran q_6_2_7 find v(q2) at=145n
echo "q_6_2_7_v = $&q_6_2_7"
meas tran rbl_6_3 find v(rbl3) at=$&saed_6
let margin_6_3_mv = (rbl_6_3 - rblr_6) * 1e3
echo "margin_6_3_mv = $&margin_6_3_mv"
meas tran q_6_3_7 find v(q3) at=145n
echo "q_6_3_7_v = $&q_6_3_7"
meas tran rbl_6_4 find v(rbl4) at=$&saed_6
let margin_6_4_mv = (rbl_6_4 - rblr_6) * 1e3
echo "margin_6_4_mv = $&margin_6_4_mv"
meas tran q_6_4_7 find v(q4) at=145n
echo "q_6_4_7_v = $&q_6_4_7"
meas tran rbl_6_5 find v(rbl5) at=$&saed_6
let margin_6_5_mv = (rblr_6 - rbl_6_5) * 1e3
echo "margin_6_5_mv = $&margin_6_5_mv"
meas tran q_6_5_7 find v(q5) at=145n
echo "q_6_5_7_v = $&q_6_5_7"
meas tran rbl_6_6 find v(rbl6) at=$&saed_6
let margin_6_6_mv = (rbl_6_6 - rblr_6) * 1e3
echo "margin_6_6_mv = $&margin_6_6_mv"
meas tran q_6_6_7 find v(q6) at=145n
echo "q_6_6_7_v = $&q_6_6_7"
meas tran rbl_6_7 find v(rbl7) at=$&saed_6
let margin_6_7_mv = (rblr_6 - rbl_6_7) * 1e3
echo "margin_6_7_mv = $&margin_6_7_mv"
meas tran q_6_7_7 find v(q7) at=145n
echo "q_6_7_7_v = $&q_6_7_7"
meas tran rbl_6_8 find v(rbl8) at=$&saed_6
let margin_6_8_mv = (rbl_6_8 - rblr_6) * 1e3
echo "margin_6_8_mv = $&margin_6_8_mv"
meas tran q_6_8_7 find v(q8) at=145n
echo "q_6_8_7_v = $&q_6_8_7"
meas tran rbl_6_9 find v(rbl9) at=$&saed_6
let margin_6_9_mv = (rbl_6_9 - rblr_6) * 1e3
echo "margin_6_9_mv = $&margin_6_9_mv"
meas tran q_6_9_7 find v(q9) at=145n
echo "q_6_9_7_v = $&q_6_9_7"
meas tran rbl_6_10 find v(rbl10) at=$&saed_6
let margin_6_10_mv = (rbl_6_10 - rblr_6) * 1e3
echo "margin_6_10_mv = $&margin_6_10_mv"
meas tran q_6_10_7 find v(q10) at=145n
echo "q_6_10_7_v = $&q_6_10_7"
meas tran rbl_6_11 find v(rbl11) at=$&saed_6
let margin_6_11_mv = (rbl_6_11 - rblr_6) * 1e3
echo "margin_6_11_mv = $&margin_6_11_mv"
meas tran q_6_11_7 find v(q11) at=145n
echo "q_6_11_7_v = $&q_6_11_7"
meas tran rbl_6_12 find v(rbl12) at=$&saed_6
let margin_6_12_mv = (rbl_6_12 - rblr_6) * 1e3
echo "margin_6_12_mv = $&margin_6_12_mv"
meas tran q_6_12_7 find v(q12) at=145n
echo "q_6_12_7_v = $&q_6_12_7"
meas tran rbl_6_13 find v(rbl13) at=$&saed_6
let margin_6_13_mv = (rbl_6_13 - rblr_6) * 1e3
echo "margin_6_13_mv = $&margin_6_13_mv"
meas tran q_6_13_7 find v(q13) at=145n
echo "q_6_13_7_v = $&q_6_13_7"
meas tran rbl_6_14 find v(rbl14) at=$&saed_6
let margin_6_14_mv = (rbl_6_14 - rblr_6) * 1e3
echo "margin_6_14_mv = $&margin_6_14_mv"
meas tran q_6_14_7 find v(q14) at=145n
echo "q_6_14_7_v = $&q_6_14_7"
meas tran rbl_6_15 find v(rbl15) at=$&saed_6
let margin_6_15_mv = (rbl_6_15 - rblr_6) * 1e3
echo "margin_6_15_mv = $&margin_6_15_mv"
meas tran q_6_15_7 find v(q15) at=145n
echo "q_6_15_7_v = $&q_6_15_7"

* swing of column 0, the shallow tier, in the read of cycle 3
meas tran rbl_start_shallow find v(rbl0) at=$&rwl_3
let swing_level_shallow = rbl_start_shallow - 0.1
meas tran swing_shallow when v(rbl0)=$&swing_level_shallow fall=1 td=$&rwl_3
let read_swing_shallow_ns = (swing_shallow - rwl_3) * 1e9
echo "read_swing_shallow_ns = $&read_swing_shallow_ns"

* swing of column 7, the deep tier, in the read of cycle 1
meas tran rbl_start_deep find v(rbl7) at=$&rwl_1
let swing_level_deep = rbl_start_deep - 0.1
meas tran swing_deep when v(rbl7)=$&swing_level_deep fall=1 td=$&rwl_1
let read_swing_deep_ns = (swing_deep - rwl_1) * 1e9
echo "read_swing_deep_ns = $&read_swing_deep_ns"

* the slower of the two timed columns
let read_swing_ns = read_swing_shallow_ns
if read_swing_deep_ns > read_swing_shallow_ns
  let read_swing_ns = read_swing_deep_ns
end
echo "read_swing_ns = $&read_swing_ns"
echo "supply_v = $&supply"

* cost of the run, for the post step
rusage trantime accept

* node voltages on the print step, for the device check
linearize
write devices.raw
.endc
.end
