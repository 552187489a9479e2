* COUPE loop, four lanes
.include spice/coupe_dll.spice

.subckt coupe_lanes refin band0 band1 band2 en pre_hi pre_lo rst
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic
+ clk_lane0 clk_lane1 clk_lane2 clk_lane3 dcc_hi0 dcc_hi1 dcc_hi2 dcc_hi3
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp0 vdd_pi1 vdd_buf1 vdd_cmp1
+ vdd_pi2 vdd_buf2 vdd_cmp2 vdd_pi3 vdd_buf3 vdd_cmp3 vss

* receiver and line
xrx refin ck0 vdd_rx vss refrx
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line vss dline

* phase detector, pump, window
xpfd ck0 tap8 en up upb dn dnb q8e q8l vdd_pfd vss pfd
xpump up upb dn dnb pre_hi pre_lo vctrl vdd_pump vss cpump
xwin vctrl vc_lo vc_hi vdd_win vss vcwin

* pattern flops on the taps, clocked by tap 0
xff1 tap1 ck0 q1 vdd_flop vss fl_dff
xff2 tap2 ck0 q2 vdd_flop vss fl_dff
xff3 tap3 ck0 q3 vdd_flop vss fl_dff
xff4 tap4 ck0 q4 vdd_flop vss fl_dff
xff5 tap5 ck0 q5 vdd_flop vss fl_dff
xff6 tap6 ck0 q6 vdd_flop vss fl_dff
xff7 tap7 ck0 q7 vdd_flop vss fl_dff
xff8 tap8 ck0 q8 vdd_flop vss fl_dff

* logic clock
xdiv ck0 rst clk_logic vdd_div vss div8

* lane 0
xpi0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5
+ pi0_out pi0_outb vdd_pi0 vss pi
xbuf0 pi0_out pi0_outb trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 clk_lane0 vdd_buf0 vss dccbuf
xcmp0 clk_lane0 dcc_hi0 vdd_cmp0 vss dutycmp

* lane 1
xpi1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ pi1_out pi1_outb vdd_pi1 vss pi
xbuf1 pi1_out pi1_outb trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 clk_lane1 vdd_buf1 vss dccbuf
xcmp1 clk_lane1 dcc_hi1 vdd_cmp1 vss dutycmp

* lane 2
xpi2 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ pi2_out pi2_outb vdd_pi2 vss pi
xbuf2 pi2_out pi2_outb trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 clk_lane2 vdd_buf2 vss dccbuf
xcmp2 clk_lane2 dcc_hi2 vdd_cmp2 vss dutycmp

* lane 3
xpi3 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ pi3_out pi3_outb vdd_pi3 vss pi
xbuf3 pi3_out pi3_outb trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 clk_lane3 vdd_buf3 vss dccbuf
xcmp3 clk_lane3 dcc_hi3 vdd_cmp3 vss dutycmp

* tap trunks and reference wire
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss tap_trunks
xck0 ck0 vss ck0_wire

* The lane outputs run 100 um to their serialiser clocks.
cw_lane0 clk_lane0 vss 10f
cw_lane1 clk_lane1 vss 10f
cw_lane2 clk_lane2 vss 10f
cw_lane3 clk_lane3 vss 10f
.ends coupe_lanes
