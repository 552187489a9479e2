* Lane clock buffer with duty trim

.subckt dccbuf in inb trim0 trim1 trim2 trim3 trim4 out vdd vss

* bias the stages
XR1 vdd vbn vss sky130_fd_pr__res_xhigh_po W=0.35 L=20 $ 147 kohm, 7 uA reference
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ reference diode

* The preamplifier moves the common mode from about 1.55 V down to 1.25 V, where
* the comparator pair stays in saturation, and gives the trim a resistive node.
* amplify and shift down
XM2 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM3 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM4 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM5 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM6 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM7 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM8 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM9 pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM10 pre_m in pre_tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 AS=1.74 AD=1.74 PS=12.58 PD=12.58 $ wide for gain at 28 uA
XM11 pre_p inb pre_tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 AS=1.74 AD=1.74 PS=12.58 PD=12.58 $ wide for gain at 28 uA
XR2 vdd pre_cm vss sky130_fd_pr__res_high_po W=1 L=13 $ 4.6 kohm, common-mode drop
XR3 pre_cm pre_p vss sky130_fd_pr__res_high_po W=1 L=18 $ 6.2 kohm load
XR4 pre_cm pre_m vss sky130_fd_pr__res_high_po W=1 L=18 $ 6.2 kohm load

* Trim units sink current from pre_m when their bit is set and from pre_p
* otherwise. The fixed unit on pre_p balances code 16. A higher code raises the duty.
* trim the duty
XM12 pre_p vdd trim_fix vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ always on, matches the switches
XM13 trim_fix vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM14 pre_m trim0 trim_unit0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch, carries at most 9 uA
XM15 pre_p trimb0 trim_unit0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch
XM16 trim_unit0 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM17 pre_m trim1 trim_unit1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch, carries at most 9 uA
XM18 pre_p trimb1 trim_unit1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch
XM19 trim_unit1 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM20 trim_unit1 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM21 pre_m trim2 trim_unit2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch, carries at most 9 uA
XM22 pre_p trimb2 trim_unit2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch
XM23 trim_unit2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM24 trim_unit2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM25 trim_unit2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM26 trim_unit2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM27 pre_m trim3 trim_unit3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch, carries at most 9 uA
XM28 pre_p trimb3 trim_unit3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch
XM29 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM30 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM31 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM32 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM33 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM34 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM35 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM36 trim_unit3 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM37 pre_m trim4 trim_unit4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch, carries at most 9 uA
XM38 pre_p trimb4 trim_unit4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ switch
XM39 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM40 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM41 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM42 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM43 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM44 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM45 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM46 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM47 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM48 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM49 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM50 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM51 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM52 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM53 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM54 trim_unit4 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.76 L=5.5 AS=0.2204 AD=0.2204 PS=2.1 PD=2.1 $ unit, about 0.55 uA
XM55 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM56 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM57 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM58 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM59 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM60 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM61 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM62 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum
XM63 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.1595 AD=0.1595 PS=1.68 PD=1.68 $ static, minimum
XM64 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ static, minimum

* Symmetric comparator: both output devices are mirrors of the pair currents,
* so the output slews alike in both directions.
* compare
XM65 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM66 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM67 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM68 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM69 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM70 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM71 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM72 cmp_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58 $ tail, 8 x 7 uA
XM73 dio_p pre_p cmp_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58 $ pair
XM74 dio_m pre_m cmp_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58 $ pair
XM75 dio_p dio_p vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AS=0.87 AD=0.87 PS=6.58 PD=6.58 $ mirror, short L for speed
XM76 cmp_out dio_p vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AS=0.87 AD=0.87 PS=6.58 PD=6.58 $ mirror
XM77 dio_m dio_m vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AS=0.87 AD=0.87 PS=6.58 PD=6.58 $ mirror
XM78 mir_n dio_m vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AS=0.87 AD=0.87 PS=6.58 PD=6.58 $ mirror
XM79 mir_n mir_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AS=0.435 AD=0.435 PS=3.58 PD=3.58 $ mirror
XM80 cmp_out mir_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AS=0.435 AD=0.435 PS=3.58 PD=3.58 $ mirror

* drive the lane clock
XM81 cmp_outb cmp_out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 $ threshold near mid-supply
XM82 cmp_outb cmp_out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58 $ threshold near mid-supply
XM83 out cmp_outb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AS=0.87 AD=0.87 PS=6.58 PD=6.58 $ drives about 25 fF
XM84 out cmp_outb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AS=0.435 AD=0.435 PS=3.58 PD=3.58 $ drives about 25 fF

.ends dccbuf
