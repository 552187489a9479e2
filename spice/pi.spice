* Phase interpolator

.subckt pi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5 out outb vdd vss

* buffer the taps
XM1 tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM2 tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM3 tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM4 tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM5 tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM6 tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM7 tapb4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM8 tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM9 tapb5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM10 tapb5 tap5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM11 tapb6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM12 tapb6 tap6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM13 tapb7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM14 tapb7 tap7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum
XM15 tapb8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, about 1.3 fF on the tap
XM16 tapb8 tap8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum

* invert the code
XM17 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM18 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM19 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM20 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM21 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM22 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM23 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM24 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM25 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM26 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM27 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM28 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum

* decode the octant
XM29 selb0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM30 selb0 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM31 selb0 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM32 selb0 codeb3 dec0_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM33 dec0_1 codeb4 dec0_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM34 dec0_2 codeb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM35 selb1 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM36 selb1 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM37 selb1 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM38 selb1 code3 dec1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM39 dec1_1 codeb4 dec1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM40 dec1_2 codeb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM41 selb2 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM42 selb2 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM43 selb2 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM44 selb2 codeb3 dec2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM45 dec2_1 code4 dec2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM46 dec2_2 codeb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM47 selb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM48 selb3 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM49 selb3 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM50 selb3 code3 dec3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM51 dec3_1 code4 dec3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM52 dec3_2 codeb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM53 selb4 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM54 selb4 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM55 selb4 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM56 selb4 codeb3 dec4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM57 dec4_1 codeb4 dec4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM58 dec4_2 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM59 selb5 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM60 selb5 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM61 selb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM62 selb5 code3 dec5_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM63 dec5_1 codeb4 dec5_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM64 dec5_2 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM65 selb6 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM66 selb6 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM67 selb6 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM68 selb6 codeb3 dec6_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM69 dec6_1 code4 dec6_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM70 dec6_2 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM71 selb7 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM72 selb7 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM73 selb7 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM74 selb7 code3 dec7_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM75 dec7_1 code4 dec7_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM76 dec7_2 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum

* Octant k mixes taps k+1 and k+2. Odd taps always go to the odd pair and even
* taps to the even pair, each against the tap four places on, so at an octant
* boundary only the input at zero weight changes tap. The input carrying the weight
* keeps its tap, so its shaping network has nothing to settle.
* A tap that stays selected across an octant boundary can see its enable dip for
* 200 to 300 ps while the binary decode settles. The long-L inverter keeps such
* dips off the tri-state stages, which would otherwise miss a tap edge and upset
* the shaping network for several ns.
* enable the odd taps
XM77 enr1 selb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM78 enr1 selb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM79 enr1 selb7 ens1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM80 ens1 selb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM81 enb1 enr1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM82 enb1 enr1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM83 en1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM84 en1 enb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM85 enr3 selb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM86 enr3 selb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM87 enr3 selb1 ens3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM88 ens3 selb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM89 enb3 enr3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM90 enb3 enr3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM91 en3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM92 en3 enb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM93 enr5 selb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM94 enr5 selb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM95 enr5 selb3 ens5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM96 ens5 selb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM97 enb5 enr5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM98 enb5 enr5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM99 en5 enb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM100 en5 enb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM101 enr7 selb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM102 enr7 selb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM103 enr7 selb5 ens7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM104 ens7 selb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM105 enb7 enr7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM106 enb7 enr7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM107 en7 enb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM108 en7 enb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
* enable the even taps
XM109 enr2 selb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM110 enr2 selb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM111 enr2 selb0 ens2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM112 ens2 selb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM113 enb2 enr2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM114 enb2 enr2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM115 en2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM116 en2 enb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM117 enr4 selb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM118 enr4 selb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM119 enr4 selb2 ens4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM120 ens4 selb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM121 enb4 enr4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM122 enb4 enr4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM123 en4 enb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM124 en4 enb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM125 enr6 selb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM126 enr6 selb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM127 enr6 selb4 ens6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM128 ens6 selb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM129 enb6 enr6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM130 enb6 enr6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM131 en6 enb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM132 en6 enb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM133 enr8 selb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM134 enr8 selb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM135 enr8 selb6 ens8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM136 ens8 selb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM137 enb8 enr8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM138 enb8 enr8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ long L, filters decode glitches
XM139 en8 enb8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM140 en8 enb8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum

* The tri-state stages invert the buffered taps back to tap phase.
* select the odd + tap
XM141 mux_op_p1 tapb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM142 mux_op enb1 mux_op_p1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM143 mux_op en1 mux_op_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM144 mux_op_n1 tapb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM145 mux_op_p3 tapb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM146 mux_op enb3 mux_op_p3 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM147 mux_op en3 mux_op_n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM148 mux_op_n3 tapb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM149 mux_op_p5 tapb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM150 mux_op enb5 mux_op_p5 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM151 mux_op en5 mux_op_n5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM152 mux_op_n5 tapb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM153 mux_op_p7 tapb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM154 mux_op enb7 mux_op_p7 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM155 mux_op en7 mux_op_n7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM156 mux_op_n7 tapb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge

* select the odd - tap
XM157 mux_on_p1 tapb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM158 mux_on enb1 mux_on_p1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM159 mux_on en1 mux_on_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM160 mux_on_n1 tapb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM161 mux_on_p3 tapb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM162 mux_on enb3 mux_on_p3 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM163 mux_on en3 mux_on_n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM164 mux_on_n3 tapb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM165 mux_on_p5 tapb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM166 mux_on enb5 mux_on_p5 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM167 mux_on en5 mux_on_n5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM168 mux_on_n5 tapb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM169 mux_on_p7 tapb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM170 mux_on enb7 mux_on_p7 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM171 mux_on en7 mux_on_n7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM172 mux_on_n7 tapb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge

* select the even + tap
XM173 mux_ep_p2 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM174 mux_ep enb2 mux_ep_p2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM175 mux_ep en2 mux_ep_n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM176 mux_ep_n2 tapb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM177 mux_ep_p4 tapb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM178 mux_ep enb4 mux_ep_p4 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM179 mux_ep en4 mux_ep_n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM180 mux_ep_n4 tapb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM181 mux_ep_p6 tapb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM182 mux_ep enb6 mux_ep_p6 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM183 mux_ep en6 mux_ep_n6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM184 mux_ep_n6 tapb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM185 mux_ep_p8 tapb8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM186 mux_ep enb8 mux_ep_p8 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM187 mux_ep en8 mux_ep_n8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM188 mux_ep_n8 tapb8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge

* select the even - tap
XM189 mux_en_p2 tapb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM190 mux_en enb2 mux_en_p2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM191 mux_en en2 mux_en_n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM192 mux_en_n2 tapb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM193 mux_en_p4 tapb8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM194 mux_en enb4 mux_en_p4 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM195 mux_en en4 mux_en_n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM196 mux_en_n4 tapb8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM197 mux_en_p6 tapb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM198 mux_en enb6 mux_en_p6 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM199 mux_en en6 mux_en_n6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM200 mux_en_n6 tapb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge
XM201 mux_en_p8 tapb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ minimum, the shaping network sets the edge
XM202 mux_en enb8 mux_en_p8 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ enable, minimum
XM203 mux_en en8 mux_en_n8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ enable, minimum
XM204 mux_en_n8 tapb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the shaping network sets the edge

* Each mux output is low-passed into a near-triangular wave, so adjacent phases
* overlap for the whole tap spacing. The pull-up centers the wave near 0.75 vdd
* to leave the tail sources in saturation.
* shape slew_op
XR1 mux_op slew_op vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm series
XR2 vdd slew_op vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm pull-up, equal to the series arm
XC1 slew_op vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF, tau about 1 ns with both arms and the pair gates
* shape slew_on
XR3 mux_on slew_on vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm series
XR4 vdd slew_on vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm pull-up, equal to the series arm
XC2 slew_on vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF, tau about 1 ns with both arms and the pair gates
* shape slew_ep
XR5 mux_ep slew_ep vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm series
XR6 vdd slew_ep vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm pull-up, equal to the series arm
XC3 slew_ep vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF, tau about 1 ns with both arms and the pair gates
* shape slew_en
XR7 mux_en slew_en vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm series
XR8 vdd slew_en vss sky130_fd_pr__res_xhigh_po W=0.35 L=7 $ 51 kohm pull-up, equal to the series arm
XC4 slew_en vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF, tau about 1 ns with both arms and the pair gates

* The weight w = code[2:0] goes to tap k+2, which is on the even pair in even
* octants and on the odd pair in odd ones. lag_i = code_i xor code3 is high when
* the slices of bit i belong on the even pair.
* route bit 0
XM205 lag0 codeb3 code0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM206 lag0 code3 code0 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM207 lag0 code3 codeb0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM208 lag0 codeb3 codeb0 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM209 lagb0 codeb3 codeb0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM210 lagb0 code3 codeb0 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM211 lagb0 code3 code0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM212 lagb0 codeb3 code0 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
* route bit 1
XM213 lag1 codeb3 code1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM214 lag1 code3 code1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM215 lag1 code3 codeb1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM216 lag1 codeb3 codeb1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM217 lagb1 codeb3 codeb1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM218 lagb1 code3 codeb1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM219 lagb1 code3 code1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM220 lagb1 codeb3 code1 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
* route bit 2
XM221 lag2 codeb3 code2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM222 lag2 code3 code2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM223 lag2 code3 codeb2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM224 lag2 codeb3 codeb2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM225 lagb2 codeb3 codeb2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM226 lagb2 code3 codeb2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum
XM227 lagb2 code3 code2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static pass gate, minimum
XM228 lagb2 codeb3 code2 vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static pass gate, minimum

* Mixer of eight equal slices, 8-w on the pair of tap k+1 and w on the pair of
* tap k+2. Each slice has its own pair devices, so the current density, and with it
* the shape of each pair's transfer, stays the same at every weight.
* steer the lead slice
XM229 outb slew_op tail_o_lead vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM230 out slew_on tail_o_lead vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM231 outb slew_ep tail_e_lead vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM232 out slew_en tail_e_lead vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM233 tail_o_lead codeb3 unit_lead vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM234 tail_e_lead code3 unit_lead vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM235 unit_lead vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
* steer 1 slice of bit 0
XM236 outb slew_op tail_o_w0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM237 out slew_on tail_o_w0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM238 outb slew_ep tail_e_w0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM239 out slew_en tail_e_w0 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM240 tail_o_w0 lagb0 unit_w0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM241 tail_e_w0 lag0 unit_w0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM242 unit_w0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
* steer 2 slices of bit 1
XM243 outb slew_op tail_o_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM244 out slew_on tail_o_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM245 outb slew_ep tail_e_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM246 out slew_en tail_e_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM247 tail_o_w1 lagb1 unit_w1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM248 tail_e_w1 lag1 unit_w1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM249 unit_w1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
XM250 outb slew_op tail_o_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM251 out slew_on tail_o_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM252 outb slew_ep tail_e_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM253 out slew_en tail_e_w1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM254 tail_o_w1 lagb1 unit_w1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM255 tail_e_w1 lag1 unit_w1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM256 unit_w1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
* steer 4 slices of bit 2
XM257 outb slew_op tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM258 out slew_on tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM259 outb slew_ep tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM260 out slew_en tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM261 tail_o_w2 lagb2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM262 tail_e_w2 lag2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM263 unit_w2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
XM264 outb slew_op tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM265 out slew_on tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM266 outb slew_ep tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM267 out slew_en tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM268 tail_o_w2 lagb2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM269 tail_e_w2 lag2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM270 unit_w2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
XM271 outb slew_op tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM272 out slew_on tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM273 outb slew_ep tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM274 out slew_en tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM275 tail_o_w2 lagb2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM276 tail_e_w2 lag2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM277 unit_w2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA
XM278 outb slew_op tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair, low gm/I keeps it linear at ff
XM279 out slew_on tail_o_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM280 outb slew_ep tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM281 out slew_en tail_e_w2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ unit pair
XM282 tail_o_w2 lagb2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch, about 50 mV drop
XM283 tail_e_w2 lag2 unit_w2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ steering switch
XM284 unit_w2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ unit source, 23 uA

* load the outputs
XR9 vdd out vss sky130_fd_pr__res_high_po W=1 L=7 $ 2.7 kohm, 0.33 V differential peak at tt
XR10 vdd outb vss sky130_fd_pr__res_high_po W=1 L=7 $ 2.7 kohm

* bias the sources
XR11 vdd vbn vss sky130_fd_pr__res_xhigh_po W=0.35 L=12 $ 88 kohm, 11 uA reference
XM285 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ half a unit source, 1:2 mirror

.ends pi
