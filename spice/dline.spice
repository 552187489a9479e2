* Tuned delay line

* One stage: two inverters and the tuning loads on both of their outputs.
* The inverters use minimum length. At L = 0.3 um an inverter at fanout one
* already takes 73 ps at tt (218 ps at fanout four), more than the fast-end
* budget of 60 ps an inverter, and L = 0.18 um still gives 96 ps at fanout
* four. Flicker is lowered by the rail-to-rail switching alone.
* The stage is 1.1 times its first size, which lifts band 0 at ss from 614 to
* 628 MHz with the tap trunks and inner wires, for 9% more line power. size
* scales every device and wire of the stage, for the dummy.
.subckt dline_stage in mid out vctrl band0 band1 band2 vdd vss size=1 an=2.49 ap=5.83

* first inverter
* The NMOS sets the rise-minus-fall split of the line, which is largest at ss
* where the NMOS is weakest. At p/n 2.34 the tap duty stays within 47.8 and
* 52.5% at ss, tt and ff.
xan mid in vss vss sky130_fd_pr__nfet_01v8 w={size*an} l=0.15 as={0.29*size*an} ad={0.29*size*an} ps={2*size*an+0.58} pd={2*size*an+0.58}
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w={size*ap} l=0.15 as={0.29*size*ap} ad={0.29*size*ap} ps={2*size*ap+0.58} pd={2*size*ap+0.58}

* second inverter, drives the tap
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w={size*5.5} l=0.15 nf=2 as={0.29*size*5.5} ad={0.145*size*5.5} ps={2*size*5.5+1.16} pd={size*5.5+0.58}
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w={size*12.65} l=0.15 nf=2 as={0.29*size*12.65} ad={0.145*size*12.65} ps={2*size*12.65+1.16} pd={size*12.65+0.58}

* NMOS-capacitor tuning
* Each capacitor slows only the falling edge of its node. Sizing both in
* proportion to their drivers slows both edges of the line alike.
xcm vctrl mid vctrl vss sky130_fd_pr__nfet_01v8 w={size*8.36} l=1 nf=2 as={0.29*size*8.36} ad={0.145*size*8.36} ps={2*size*8.36+1.16} pd={size*8.36+0.58} $ band span, scaled to the first inverter
xco vctrl out vctrl vss sky130_fd_pr__nfet_01v8 w={size*17.6} l=1 nf=4 as={0.2175*size*17.6} ad={0.145*size*17.6} ps={1.5*size*17.6+1.74} pd={size*17.6+1.16} $ band span, scaled to the second inverter

* capacitor bank on the first inverter output
* The top plate is on the stage node and the bottom plate on the switch, so the
* bottom-plate parasitic only adds in series while the switch is off.
xcm00 mid mid_b0 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)} $ unit, band step of 70% of the band span
xcm10 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xcm11 mid mid_b1 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xcm20 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xcm21 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xcm22 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xcm23 mid mid_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xsm0 mid_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*1.1)} l=0.15 as={0.29*max(0.42, size*1.1)} ad={0.29*max(0.42, size*1.1)} ps={2*max(0.42, size*1.1)+0.58} pd={2*max(0.42, size*1.1)+0.58} $ 17 ps with its unit, small junction when off
xsm1 mid_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*2.2)} l=0.15 as={0.29*max(0.42, size*2.2)} ad={0.29*max(0.42, size*2.2)} ps={2*max(0.42, size*2.2)+0.58} pd={2*max(0.42, size*2.2)+0.58}
xsm2 mid_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*4.4)} l=0.15 as={0.29*max(0.42, size*4.4)} ad={0.29*max(0.42, size*4.4)} ps={2*max(0.42, size*4.4)+0.58} pd={2*max(0.42, size*4.4)+0.58}

* capacitor bank on the tap
* Equal units on both nodes put most of the band delay on the weaker first
* inverter, which costs less power than scaling the units to the drivers.
xco00 out out_b0 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco10 out out_b1 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco11 out out_b1 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco20 out out_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco21 out out_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco22 out out_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xco23 out out_b2 sky130_fd_pr__cap_mim_m3_1 w={3.147*sqrt(size)} l={3.147*sqrt(size)}
xso0 out_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*1.1)} l=0.15 as={0.29*max(0.42, size*1.1)} ad={0.29*max(0.42, size*1.1)} ps={2*max(0.42, size*1.1)+0.58} pd={2*max(0.42, size*1.1)+0.58}
xso1 out_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*2.2)} l=0.15 as={0.29*max(0.42, size*2.2)} ad={0.29*max(0.42, size*2.2)} ps={2*max(0.42, size*2.2)+0.58} pd={2*max(0.42, size*2.2)+0.58}
xso2 out_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42, size*4.4)} l=0.15 as={0.29*max(0.42, size*4.4)} ad={0.29*max(0.42, size*4.4)} ps={2*max(0.42, size*4.4)+0.58} pd={2*max(0.42, size*4.4)+0.58}

* wire estimates from the stage floorplan
* The stage is 21 um along the line and about 42 um high: the NMOS row with the
* bank switches, the PMOS row, the NMOS capacitors, then the mid bank and the
* out bank of 4 + 3 units each. mid and out rise on opposite sides with a vss
* strap between them, because the two nodes switch in opposite directions and
* coupling between them would count twice.
cw_mid mid vss {size*2.75e-15} $ 15 um metal 1 at 84.7 aF/um, 18 um metal 2 riser to the bank at 80.8 aF/um
cw_out out vss {size*4.3e-15} $ 25 um metal 1 to the next stage and the trunk, 27 um metal 2 riser

* Each bank net has 8 um of metal 2 from its switch (0.65 fF) and the metal 3
* bottom plates of its units, which the MIM model leaves out: 0.74 fF a unit for
* a 3.55 um plate at 12.37 aF/um2 and 40.99 aF/um of fringe.
cw_mid_b0 mid_b0 vss {size*1.39e-15}
cw_mid_b1 mid_b1 vss {size*2.13e-15}
cw_mid_b2 mid_b2 vss {size*3.61e-15}
cw_out_b0 out_b0 vss {size*1.39e-15}
cw_out_b1 out_b1 vss {size*2.13e-15}
cw_out_b2 out_b2 vss {size*3.61e-15}
.ends dline_stage

.subckt dline in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd vss

* eight stages
* The first inverter of stage 1 is smaller because ck0 arrives with edges
* about three times sharper than a tap's, which left stage 1 46 ps short at
* lock. The shortfall scales with the tuning and so does the extra delay of
* the smaller inverter, which keeps stage 1 within 7 ps of the others at the
* 500 MHz lock points of tt, ss and ff.
x1 in n1a tap1 vctrl band0 band1 band2 vdd vss dline_stage an=1.79 ap=4.67
x2 tap1 n2a tap2 vctrl band0 band1 band2 vdd vss dline_stage
x3 tap2 n3a tap3 vctrl band0 band1 band2 vdd vss dline_stage
x4 tap3 n4a tap4 vctrl band0 band1 band2 vdd vss dline_stage
x5 tap4 n5a tap5 vctrl band0 band1 band2 vdd vss dline_stage
x6 tap5 n6a tap6 vctrl band0 band1 band2 vdd vss dline_stage
x7 tap6 n7a tap7 vctrl band0 band1 band2 vdd vss dline_stage
x8 tap7 n8a tap8 vctrl band0 band1 band2 vdd vss dline_stage

* dummy stage
* Tap 8 also drives the 8 fF PFD input, so the dummy supplies only the rest of
* a first inverter gate (9.9 fF). Every device and wire shrinks with it, so
* that its first output still switches in step with the line.
x9 tap8 n9a tap9 vctrl band0 band1 band2 vdd vss dline_stage size=0.19
.ends dline
