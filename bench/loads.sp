Gate loads of the controller's analog outputs at tt
* Run from the repository root: ngspice -b bench/loads.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dline.spice
.include spice/pfd.spice
.include spice/fl_dff.spice
.include spice/cpump.spice
.include spice/pi.spice
.include spice/dccbuf.spice

.temp 27
.param vdd=1.8
.param slot=10n edge=200p
.csparam vsup={vdd} slot={slot}

* supplies and held nodes
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vtap_high tap_high 0 {vdd}

* line with tap 0 held low
* The schematic line gives 24, 49 and 97 fF on band, about three quarters of the gate load that
* the drawn line's extraction finds, so the SDC takes the extracted figures.
xline 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd 0 dline

* detector and pump with both detector inputs low
xpfd 0 0 en up upb dn dnb early late vdd 0 pfd
xpump up upb dn dnb pre_hi pre_lo vctrl vdd 0 cpump

* one lane with taps 1 to 4 high and 5 to 8 low
xpi tap_high tap_high tap_high tap_high 0 0 0 0 code0 code1 code2 code3 code4 code5
+ pi_out pi_outb vdd 0 pi
xbuf pi_out pi_outb trim0 trim1 trim2 trim3 trim4 clk_lane vdd 0 dccbuf
cw_lane clk_lane 0 10f

* Each pin rises at the start of its own slot and falls halfway through it, so every other
* pin is low while one is measured.
vband0 band0 0 pulse(0 {vdd} {1*slot} {edge} {edge} {slot/2} {100*slot})
vband1 band1 0 pulse(0 {vdd} {2*slot} {edge} {edge} {slot/2} {100*slot})
vband2 band2 0 pulse(0 {vdd} {3*slot} {edge} {edge} {slot/2} {100*slot})
ven en 0 pulse(0 {vdd} {4*slot} {edge} {edge} {slot/2} {100*slot})
vpre_hi pre_hi 0 pulse(0 {vdd} {5*slot} {edge} {edge} {slot/2} {100*slot})
vpre_lo pre_lo 0 pulse(0 {vdd} {6*slot} {edge} {edge} {slot/2} {100*slot})
vcode0 code0 0 pulse(0 {vdd} {7*slot} {edge} {edge} {slot/2} {100*slot})
vcode1 code1 0 pulse(0 {vdd} {8*slot} {edge} {edge} {slot/2} {100*slot})
vcode2 code2 0 pulse(0 {vdd} {9*slot} {edge} {edge} {slot/2} {100*slot})
vcode3 code3 0 pulse(0 {vdd} {10*slot} {edge} {edge} {slot/2} {100*slot})
vcode4 code4 0 pulse(0 {vdd} {11*slot} {edge} {edge} {slot/2} {100*slot})
vcode5 code5 0 pulse(0 {vdd} {12*slot} {edge} {edge} {slot/2} {100*slot})
vtrim0 trim0 0 pulse(0 {vdd} {13*slot} {edge} {edge} {slot/2} {100*slot})
vtrim1 trim1 0 pulse(0 {vdd} {14*slot} {edge} {edge} {slot/2} {100*slot})
vtrim2 trim2 0 pulse(0 {vdd} {15*slot} {edge} {edge} {slot/2} {100*slot})
vtrim3 trim3 0 pulse(0 {vdd} {16*slot} {edge} {edge} {slot/2} {100*slot})
vtrim4 trim4 0 pulse(0 {vdd} {17*slot} {edge} {edge} {slot/2} {100*slot})

* Wire estimate for flow/coupe_ctrl.sdc
* Every output reaches one pin of one block: band to the line, pfd_en to the detector's en,
* pre_hi and pre_lo to the pump, codeN[5:0] to lane N's interpolator and trimN[4:0] to its buffer.
* The band nets take their wire from the drawn line's extraction. The others run on metal 2 at
* the 0.46 um routing pitch with a neighbour on each side, which magic extracts with the kit's
* tech file at 0.169 fF/um (2.35 fF to ground and 24.2 fF to each neighbour over 300 um). The
* detector and pump controls are taken as 200 um (33.8 fF), the length of the reference wire,
* and the lane controls as 300 um (50.7 fF), the length of the tap trunks past the four lanes.

.control
set num_threads=1
echo "loads: transient over 17 slots"
tran 5p 180n 0 50p

* integrate each rising edge's charge up to the fall
let index = 1
foreach pin band0 band1 band2 en pre_hi pre_lo code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4
  let start = index * slot
  let stop = start + slot / 2
  meas tran charge integ i(v$pin) from=$&start to=$&stop
  let load_ff = -charge / vsup * 1e15
  echo "loads: $pin $&load_ff fF"
  let index = index + 1
end
.endc

.end
