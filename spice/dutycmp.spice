* Lane duty comparator

.subckt dutycmp clk dcc_hi vdd vss

* clkt is clk through two inverters and clkb through one. The dummy inverter gives
* clkt the same load that clkb sees. Because clkb enters the difference of the means twice as
* much as the second inverter's skew does, the first inverter has the wider pull-up (p/n 3 against
* 2). With both at 2 the comparator flipped at 49.4% duty at tt, and with this ratio at 50.0%
* (tt), 50.5% (ss) and 50.0% (ff).
* make true and complement
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AS=0.7308 AD=0.7308 PS=5.62 PD=5.62 $ p/n 3, see above
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the minimum, for matching
XM3 clkt clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94 $ p/n 2
XM4 clkt clkb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ as the first inverter
XM5 clkd clkt vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94 $ dummy load
XM6 clkd clkt vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ dummy load

* average both phases
XR1 clkt avg_t vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 $ 1 Mohm
XC1 avg_t vss sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 $ 380 fF, tau 300 to 520 ns over the corners
XR2 clkb avg_b vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 $ 1 Mohm, matched
XC2 avg_b vss sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 $ 380 fF, matched

* bias the comparator
XR3 vdd vbn vss sky130_fd_pr__res_xhigh_po W=0.35 L=100 $ 740 kohm, 1.5 uA reference
XM7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ reference diode

* amplify the difference
XM8 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ tail, 2 x 1.5 uA
XM9 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ tail
XM10 mirror avg_t tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 AS=2.32 AD=2.32 PS=16.58 PD=16.58 $ large area for offset, low Vt for the 0.45 vdd input
XM11 amp avg_b tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 AS=2.32 AD=2.32 PS=16.58 PD=16.58 $ large area for offset
XM12 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ mirror, long L for offset
XM13 amp mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ mirror

* add gain
XM14 gain amp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58 $ twice the mirror, so it balances the 2-unit load
XM15 gain vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ load, 2 x 1.5 uA
XM16 gain vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ load

* drive dcc_hi
XM17 dcc_hi gain vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ minimum
XM18 dcc_hi gain vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum

.ends dutycmp
