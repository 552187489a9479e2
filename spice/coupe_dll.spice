* COUPE loop, one full lane
.subckt coupe_dll refin band0 band1 band2 en pre_hi pre_lo rst
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic clk_lane dcc_hi
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp vdd_pi1 vdd_pi2 vdd_pi3 vss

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
xpi0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5
+ pi0_out pi0_outb vdd_pi0 vss pi
xbuf0 pi0_out pi0_outb trim0 trim1 trim2 trim3 trim4 clk_lane vdd_buf0 vss dccbuf
xcmp0 clk_lane dcc_hi vdd_cmp vss dutycmp

* lanes 1 to 3, interpolator inputs only, as one set of stages three times wide on vdd_pi1
* (vdd_pi2 and vdd_pi3 stay ports for the four-lane level)
xin1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd_pi1 vss pi_input lanes=3

* tap trunks and reference wire
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss tap_trunks
xck0 ck0 vss ck0_wire

* The lane outputs run 100 um to their serialiser clocks.
cw_lane0 clk_lane vss 10f
.ends coupe_dll

* Input stage of a lane interpolator
* The tap buffers of pi, each loaded by the gates of the two tri-state mux stages
* it drives. A tap sees exactly the load of a full pi, while the loop deck avoids
* three copies of the mixer. Keep the sizes equal to those in pi.spice.
* lanes = N stands for N lanes' stages on the same taps: each device has m = N, which gives N
* times the load and current, and mult = N, with which the kit's mismatch model gives the spread
* of the sum of N independent stages (sigma over sqrt(N)). The benches then simulate one set of
* stages in place of four, about a fifth of the devices of the line's loaded deck.
.subckt pi_input tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss lanes=1
xbuf1 tap1 tapb1 vdd vss pi_input_tap lanes={lanes}
xbuf2 tap2 tapb2 vdd vss pi_input_tap lanes={lanes}
xbuf3 tap3 tapb3 vdd vss pi_input_tap lanes={lanes}
xbuf4 tap4 tapb4 vdd vss pi_input_tap lanes={lanes}
xbuf5 tap5 tapb5 vdd vss pi_input_tap lanes={lanes}
xbuf6 tap6 tapb6 vdd vss pi_input_tap lanes={lanes}
xbuf7 tap7 tapb7 vdd vss pi_input_tap lanes={lanes}
xbuf8 tap8 tapb8 vdd vss pi_input_tap lanes={lanes}
.ends pi_input

.subckt pi_input_tap tap tapb vdd vss lanes=1
xp tapb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m={lanes} mult={lanes} as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={lanes} mult={lanes} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* gates of the two mux stages
xgp1 vdd tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m={lanes} mult={lanes} as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xgn1 vss tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={lanes} mult={lanes} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp2 vdd tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m={lanes} mult={lanes} as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xgn2 vss tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={lanes} mult={lanes} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends pi_input_tap

* Tap trunks
* Each tap runs 300 um past the four lanes on metal 2, 0.3 um wide at 3 um space, in tap order
* between two vss shields, so every tap has two neighbours and the same load. The figures were
* extracted by magic with the PDK's tech file from a drawn 10-wire bus of that shape
* (spice/trunk_bus.tcl). Its fringe shielding gives 13.3 fF to ground, where the plain area and fringe rules (17.5 aF/um2, 37.76
* aF/um an edge) give 24.2 fF. At minimum width and space the same bus extracts 1.5 fF to ground
* and 34.1 fF to each neighbour, 70 fF a tap in all. The trunk's 125 ohm adds about 3 ps at the
* far lane, equal on every tap, and is left out.
.subckt tap_trunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss

* to ground
* 13.3 fF of trunk and 60 um of metal 1 drops to the lanes and the flop (0.14 um wide, 84.7
* aF/um, 5.1 fF)
cg1 tap1 vss 18.4f
cg2 tap2 vss 18.4f
cg3 tap3 vss 18.4f
cg4 tap4 vss 18.4f
cg5 tap5 vss 18.4f
cg6 tap6 vss 18.4f
cg7 tap7 vss 18.4f
cg8 tap8 vss 18.4f

* to neighbours, sidewall 50 aF/um / (3 um + 0.3 um) over 300 um
cc12 tap1 tap2 4.55f
cc23 tap2 tap3 4.55f
cc34 tap3 tap4 4.55f
cc45 tap4 tap5 4.55f
cc56 tap5 tap6 4.55f
cc67 tap6 tap7 4.55f
cc78 tap7 tap8 4.55f
cs1 tap1 vss 4.55f $ shield
cs8 tap8 vss 4.55f $ shield
.ends tap_trunks

* Reference wire
* ck0 runs 200 um along the flop row from the receiver to the line, the detector and the divider,
* on the trunks' metal 2 between shields at 3 um: 200 um x (44.3 + 2 x 15.2) aF/um = 14.9 fF from
* the same extraction, with ten 5 um metal 1 drops (4.2 fF).
.subckt ck0_wire ck0 vss
cw ck0 vss 19.1f
.ends ck0_wire

* Reference pad
* Pad, ESD diodes and package at the receiver input, in series with the 50 ohm source.
.subckt ref_pad pad vss
cpad pad vss 0.4p
.ends ref_pad

* Placed line loads without a working lane
* The trunks, the reference wire and four interpolator input stages. Benches add the flops,
* the detector and the divider, whose outputs they use or hold.
.subckt line_loads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vss tap_trunks
xck0 ck0 vss ck0_wire
xin tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss pi_input lanes=4
.ends line_loads
