* Control voltage window comparator

* inverter
.subckt vcwin_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, output goes to a synchroniser
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
.ends

.subckt vcwin vctrl vc_lo vc_hi vdd vss

* bias current, about 2 uA
xrbias vdd vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=71 $ 520k from vdd to the diode
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink unit, long for matching
xnpb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink unit feeding the pfet bias
xpbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit

* reference ladder, 2 uA, taps at 2% of the range in from each end
* The inner taps sit 5 mV further in and are selected while a flag is asserted, for hysteresis.
* Every segment is high_po. The kit's xhigh_po turns to negative resistance past a few hundred
* volts, and a ladder of it had a second solution with the taps near +2e9 V and -230 V, which
* ngspice found at ss with the passives low. high_po is linear, so the ladder has one solution.
xra vss lo0 vss sky130_fd_pr__res_high_po w=0.35 l=185.0 $ 185k, lo0 = 0.37 V at 1.8 V
xrb lo0 lo1 vss sky130_fd_pr__res_high_po w=0.69 l=4.18 $ 2.5k, lo1 = 0.375 V
xrc lo1 hi1 vss sky130_fd_pr__res_high_po w=0.35 l=476.4 $ 475k, hi1 = 1.325 V
xrd hi1 hi0 vss sky130_fd_pr__res_high_po w=0.69 l=4.18 $ 2.5k, hi0 = 1.33 V
xre hi0 vdd vss sky130_fd_pr__res_high_po w=0.35 l=235.2 $ 235k

* high comparator, nfet input
xhtail htail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink unit
xhin1 hdiode vctrl htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ vctrl on the diode side keeps the kick small
xhin2 hout hrefsel htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xhin1
xhld1 hdiode hdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low vsg keeps xhin1 saturated at 1.33 V
xhld2 hout hdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xhld1
xhgain hgain hout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice xhld1 at twice the current, so it trips at the balance point
xhload hgain vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink unit
xhinv hgain vc_hi vdd vss vcwin_inv
xhinvb vc_hi vc_hib vdd vss vcwin_inv

* low comparator, pfet input
xltail ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit
xlin1 ldiode vctrl ltail ltail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ vctrl on the diode side keeps the kick small
xlin2 lout lrefsel ltail ltail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xlin1
xlld1 ldiode ldiode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low vgs keeps xlin1 saturated at 0.37 V
xlld2 lout ldiode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xlld1
xlgain lgain lout vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice xlld1 at twice the current, so it trips at the balance point
xlload lgain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit
xlinv lgain vc_lob vdd vss vcwin_inv
xlinvb vc_lob vc_lo vdd vss vcwin_inv

* hysteresis tap select
xhsel0 hrefsel vc_hi hi0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ outer tap while vc_hi is low
xhsel1 hrefsel vc_hib hi1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ inner tap while vc_hi is high
xlsel0 lrefsel vc_lob lo0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ outer tap while vc_lo is low
xlsel1 lrefsel vc_lo lo1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ inner tap while vc_lo is high

* reference keepers
* Each selected reference is tied to its outer tap through a long channel that is always on, so it
* has a DC path whatever the switches do. Each keeper is at least 50 times its switch's resistance,
* so it takes about 0.1 mV from the 5 mV hysteresis step.
xlkeep lrefsel vdd lo0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 200k against 3k for xlsel1
xhkeep hrefsel vss hi0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 800k against 15k for xhsel1

* reference hold
* Without these the input pair's kick moved the selected reference by up to 40 mV at ss and
* -40 C, and each flag chattered for a few nanoseconds at its trip point.
xcrefl lrefsel vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, about 20 ns with the ladder
xcrefh hrefsel vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, matches xcrefl
.ends
