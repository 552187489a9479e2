* Tuned delay line

* One stage: two inverters and the tuning loads on both of their outputs.
* The inverters use minimum length. At L = 0.3 um an inverter at fanout one
* already takes 73 ps at tt (218 ps at fanout four), more than the fast-end
* budget of 60 ps an inverter, and L = 0.18 um still gives 96 ps at fanout
* four. Flicker is lowered by the rail-to-rail switching alone.
.subckt dline_stage in mid out vctrl band0 band1 band2 vdd vss an=2.2 ap=5.3 bn=5 bp=11.5

* first inverter
xan mid in vss vss sky130_fd_pr__nfet_01v8 w={an} l=0.15 as={0.29*an} ad={0.29*an} ps={2*an+0.58} pd={2*an+0.58} $ small, so the tap sees little gate load
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w={ap} l=0.15 as={0.29*ap} ad={0.29*ap} ps={2*ap+0.58} pd={2*ap+0.58} $ p/n 2.4 sets equal rise and fall delay of the line

* second inverter, drives the tap
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w={bn} l=0.15 nf=2 as={0.29*bn} ad={0.145*bn} ps={2*bn+1.16} pd={bn+0.58} $ 45 fF tap load at the fast end
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w={bp} l=0.15 nf=2 as={0.29*bp} ad={0.145*bp} ps={2*bp+1.16} pd={bp+0.58} $ p/n 2.3 sets equal rise and fall delay of the line

* NMOS-capacitor tuning
* Each capacitor slows only the falling edge of its node. Sizing both in
* proportion to their drivers slows both edges of the line alike.
xcm vctrl mid vctrl vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 nf=2 as=2.204 ad=1.102 ps=16.36 pd=8.18 $ band span, scaled to the first inverter
xco vctrl out vctrl vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ band span, scaled to the second inverter

* capacitor bank on the first inverter output
xcm00 mid mid_b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit, band step of 70% of the band span
xcm10 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xcm11 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xcm20 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xcm21 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xcm22 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xcm23 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xsm0 mid_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 17 ps with its unit, small junction when off
xsm1 mid_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same time constant as bit 0
xsm2 mid_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same time constant as bit 0

* capacitor bank on the tap
* Equal units on both nodes put most of the band delay on the weaker first
* inverter, which costs less power than scaling the units to the drivers.
xco00 out out_b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit, band step of 70% of the band span
xco10 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xco11 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xco20 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xco21 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xco22 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xco23 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit
xso0 out_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 17 ps with its unit, small junction when off
xso1 out_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same time constant as bit 0
xso2 out_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same time constant as bit 0
.ends dline_stage

* Dummy stage, one fifth of a stage. Tap8 also drives the PFD input (8 fF,
* close to the 9 fF gate of a full first inverter), so a full-size dummy left
* stage 8 5 ps slow. Its own loads shrink with it so that its first output
* still switches in step with the line.
.subckt dline_dummy in mid out vctrl band0 band1 band2 vdd vss

* first inverter
xan mid in vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 as=0.1276 ad=0.1276 ps=1.46 pd=1.46 $ one fifth of the stage
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 as=0.3074 ad=0.3074 ps=2.7 pd=2.7 $ one fifth of the stage

* second inverter
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one fifth of the stage
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 as=0.667 ad=0.667 ps=5.18 pd=5.18 $ one fifth of the stage

* NMOS-capacitor tuning
xcm vctrl mid vctrl vss sky130_fd_pr__nfet_01v8 w=1.52 l=1 as=0.4408 ad=0.4408 ps=3.62 pd=3.62 $ one fifth of the stage
xco vctrl out vctrl vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ one fifth of the stage

* capacitor banks
xcm00 mid mid_b0 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ one fifth of a stage unit
xcm10 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xcm11 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xcm20 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xcm21 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xcm22 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xcm23 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xsm0 mid_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xsm1 mid_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xsm2 mid_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice bit 1
xco00 out out_b0 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ one fifth of a stage unit
xco10 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xco11 out out_b1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xco20 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xco21 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xco22 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xco23 out out_b2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ unit
xso0 out_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso1 out_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso2 out_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice bit 1
.ends dline_dummy

.subckt dline in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd vss

* eight stages
* The first inverter of stage 1 is smaller because ck0 arrives with edges
* about three times sharper than a tap's, which left stage 1 46 ps short at
* lock. The shortfall scales with the tuning and so does the extra delay of
* the smaller inverter, which keeps stage 1 within 6 ps of the others at the
* 500 MHz lock points of tt, ss and ff.
x1 in n1a tap1 vctrl band0 band1 band2 vdd vss dline_stage an=1.58 ap=4.25
x2 tap1 n2a tap2 vctrl band0 band1 band2 vdd vss dline_stage
x3 tap2 n3a tap3 vctrl band0 band1 band2 vdd vss dline_stage
x4 tap3 n4a tap4 vctrl band0 band1 band2 vdd vss dline_stage
x5 tap4 n5a tap5 vctrl band0 band1 band2 vdd vss dline_stage
x6 tap5 n6a tap6 vctrl band0 band1 band2 vdd vss dline_stage
x7 tap6 n7a tap7 vctrl band0 band1 band2 vdd vss dline_stage
x8 tap7 n8a tap8 vctrl band0 band1 band2 vdd vss dline_stage

* dummy stage, so tap8 with the PFD input sees the load of the other taps
x9 tap8 n9a tap9 vctrl band0 band1 band2 vdd vss dline_dummy
.ends dline
