* Tuned delay line

* One stage: two inverters and the tuning loads on both of their outputs.
* The inverters use minimum length. At L = 0.3 um an inverter at fanout one
* already takes 73 ps at tt (218 ps at fanout four), more than the fast-end
* budget of 60 ps an inverter, and L = 0.18 um still gives 96 ps at fanout
* four. Flicker is lowered by the rail-to-rail switching alone.
* The stage is 1.1 times its first size, which lifted band 0 at ss from 614 to
* 628 MHz with the tap trunks and estimated inner wires, for 9% more line
* power. The drawn line carries more wire than the estimates, most of it on
* mid (12 fF extracted against 2.75 fF), and band 0 at ss fell to 573 MHz. The
* first inverter is therefore 1.2 times wider again, in two fingers, which gives
* 613 MHz on the drawn line for 9% more line power at ss.
.subckt dline_stage in mid out vctrl band0 band1 band2 vdd vss

* first inverter
* The NMOS sets the rise-minus-fall split of the line, which is largest at ss
* where the NMOS is weakest. At p/n 2.34 tap 8's duty on the drawn line lies
* within 47.0 and 54.1% over the bands at ss, tt and ff.
xan mid in vss vss sky130_fd_pr__nfet_01v8 w=2.99 l=0.15 nf=2 as={0.29*2.99} ad={0.145*2.99} ps={2*2.99+1.16} pd={2.99+0.58}
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 as={0.29*7} ad={0.145*7} ps={2*7+1.16} pd={7+0.58}

* second inverter, drives the tap
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 as={0.29*5.5} ad={0.145*5.5} ps={2*5.5+1.16} pd={5.5+0.58}
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12.65 l=0.15 nf=2 as={0.29*12.65} ad={0.145*12.65} ps={2*12.65+1.16} pd={12.65+0.58}

* NMOS-capacitor tuning
* Each capacitor slows only the falling edge of its node. Sizing both in
* proportion to their drivers slows both edges of the line alike.
xcm vctrl mid vctrl vss sky130_fd_pr__nfet_01v8 w=8.36 l=1 nf=2 as={0.29*8.36} ad={0.145*8.36} ps={2*8.36+1.16} pd={8.36+0.58} $ band span, scaled to the first inverter
xco vctrl out vctrl vss sky130_fd_pr__nfet_01v8 w=17.6 l=1 nf=4 as={0.2175*17.6} ad={0.145*17.6} ps={1.5*17.6+1.74} pd={17.6+1.16} $ band span, scaled to the second inverter

* capacitor bank on the first inverter output
* The top plate is on the stage node and the bottom plate on the switch, so the
* bottom-plate parasitic only adds in series while the switch is off.
xcm00 mid mid_b0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15 $ unit, band step of 70% of the band span
xcm10 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcm11 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcm20 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcm21 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcm22 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xcm23 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xsm0 mid_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as={0.29*1.1} ad={0.29*1.1} ps={2*1.1+0.58} pd={2*1.1+0.58} $ 17 ps with its unit, small junction when off
xsm1 mid_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 as={0.29*2.2} ad={0.29*2.2} ps={2*2.2+0.58} pd={2*2.2+0.58}
xsm2 mid_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 as={0.29*4.4} ad={0.29*4.4} ps={2*4.4+0.58} pd={2*4.4+0.58}

* capacitor bank on the tap
* Equal units on both nodes put most of the band delay on the weaker first
* inverter, which costs less power than scaling the units to the drivers.
xco00 out out_b0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco10 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco11 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco20 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco21 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco22 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xco23 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xso0 out_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as={0.29*1.1} ad={0.29*1.1} ps={2*1.1+0.58} pd={2*1.1+0.58}
xso1 out_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 as={0.29*2.2} ad={0.29*2.2} ps={2*2.2+0.58} pd={2*2.2+0.58}
xso2 out_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 as={0.29*4.4} ad={0.29*4.4} ps={2*4.4+0.58} pd={2*4.4+0.58}

.ends dline_stage

* Tuning loads of tap 0
* The receiver's output inverter is a copy of a stage's second inverter, and the line's input node
* carries the tuning loads of a tap, so tap 0 rises and falls like tap 8 at every vctrl and band
* and stage 1 is the same cell as the others.
.subckt dline_input in vctrl band0 band1 band2 vss
xci vctrl in vctrl vss sky130_fd_pr__nfet_01v8 w=17.6 l=1 nf=4 as={0.2175*17.6} ad={0.145*17.6} ps={1.5*17.6+1.74} pd={17.6+1.16} $ as a tap's capacitor
xci00 in in_b0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15 $ as a tap's bank
xci10 in in_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xci11 in in_b1 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xci20 in in_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xci21 in in_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xci22 in in_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xci23 in in_b2 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xsi0 in_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as={0.29*1.1} ad={0.29*1.1} ps={2*1.1+0.58} pd={2*1.1+0.58}
xsi1 in_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 as={0.29*2.2} ad={0.29*2.2} ps={2*2.2+0.58} pd={2*2.2+0.58}
xsi2 in_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 as={0.29*4.4} ad={0.29*4.4} ps={2*4.4+0.58} pd={2*4.4+0.58}
.ends dline_input

.subckt dline in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd vss

* tap 0 loads
xin in vctrl band0 band1 band2 vss dline_input

* eight stages
x1 in n1a tap1 vctrl band0 band1 band2 vdd vss dline_stage
x2 tap1 n2a tap2 vctrl band0 band1 band2 vdd vss dline_stage
x3 tap2 n3a tap3 vctrl band0 band1 band2 vdd vss dline_stage
x4 tap3 n4a tap4 vctrl band0 band1 band2 vdd vss dline_stage
x5 tap4 n5a tap5 vctrl band0 band1 band2 vdd vss dline_stage
x6 tap5 n6a tap6 vctrl band0 band1 band2 vdd vss dline_stage
x7 tap6 n7a tap7 vctrl band0 band1 band2 vdd vss dline_stage
x8 tap7 n8a tap8 vctrl band0 band1 band2 vdd vss dline_stage

* dummy stage
* Tap 8 sees the first inverter of a stage, as tap 0 sees stage 1. The bank and the second
* inverter are left out: they only shape the dummy's own inner edge.
xdn n9a tap8 vss vss sky130_fd_pr__nfet_01v8 w=2.99 l=0.15 nf=2 as={0.29*2.99} ad={0.145*2.99} ps={2*2.99+1.16} pd={2.99+0.58}
xdp n9a tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 as={0.29*7} ad={0.145*7} ps={2*7+1.16} pd={7+0.58}

* dummy capacitor, sized to pair the kicks on vctrl
* In lock, at each rising reference edge the gates of xci (tap 0), tap 8 and n5a rise, 17.6 + 17.6 +
* 8.36 um, while tap 4, n1a and n9a fall, 17.6 + 8.36 um + xdc. At tap 0's size xdc makes the two
* sums equal, 43.56 um each, and the falling edge mirrors it. With a stage's 8.36 um here, 9.24 um
* of gate was left over and kicked vctrl by 15 to 25 mV inside the detector's pulses.
xdc vctrl n9a vctrl vss sky130_fd_pr__nfet_01v8 w=17.6 l=1 nf=4 as={0.2175*17.6} ad={0.145*17.6} ps={1.5*17.6+1.74} pd={17.6+1.16} $ as xci
.ends dline
