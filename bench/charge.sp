Net pump charge a cycle in the placed loop, vctrl held in steps
.include spice/coupe_dll.spice

* reference and band of the slow approach (ff with passives high, 550 MHz)
.param period=1.818n band=2 first=0.505 rise=0.005 hold=24
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4)}
.csparam vsup={vdd} period={period} first={first} rise={rise} hold={hold}

* supplies
vsupply vdd 0 {vdd}
vsupply_line vdd_line 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* 50 ohm source with the pad and package
vsource source 0 pulse(0 {vdd} 0.1n 80p 80p {period/2-80p} {period})
rsource source refin 50
xpad refin 0 ref_pad
xrx refin ck0 vdd 0 refrx

* line, its placed loads and the flops on the taps
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line 0 dline
xloads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 line_loads
xflop1 tap1 ck0 q1 vdd 0 fl_dff
xflop2 tap2 ck0 q2 vdd 0 fl_dff
xflop3 tap3 ck0 q3 vdd 0 fl_dff
xflop4 tap4 ck0 q4 vdd 0 fl_dff
xflop5 tap5 ck0 q5 vdd 0 fl_dff
xflop6 tap6 ck0 q6 vdd 0 fl_dff
xflop7 tap7 ck0 q7 vdd 0 fl_dff
xflop8 tap8 ck0 q8 vdd 0 fl_dff
xdiv ck0 rst clk_logic vdd 0 div8
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* detector and pump as in the loop
xpfd ck0 tap8 en up upb dn dnb early late vdd 0 pfd
xpump up upb dn dnb pre_hi pre_lo vctrl vdd_pump 0 cpump
xwin vctrl vc_lo vc_hi vdd 0 vcwin
vpre_hi pre_hi 0 0
vpre_lo pre_lo 0 0

* band and enable
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
venable enable_b 0 pwl(0 {vdd} {4.3*period} {vdd} {4.3*period+50p} 0)
xenable_p en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenable_n en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* vctrl held through an ammeter, 13 levels of hold cycles each
vhold hold 0 pwl(0 {first} {hold*period} {first}
+ {hold*period+20p} {first+1*rise} {2*hold*period} {first+1*rise}
+ {2*hold*period+20p} {first+2*rise} {3*hold*period} {first+2*rise}
+ {3*hold*period+20p} {first+3*rise} {4*hold*period} {first+3*rise}
+ {4*hold*period+20p} {first+4*rise} {5*hold*period} {first+4*rise}
+ {5*hold*period+20p} {first+5*rise} {6*hold*period} {first+5*rise}
+ {6*hold*period+20p} {first+6*rise} {7*hold*period} {first+6*rise}
+ {7*hold*period+20p} {first+7*rise} {8*hold*period} {first+7*rise}
+ {8*hold*period+20p} {first+8*rise} {9*hold*period} {first+8*rise}
+ {9*hold*period+20p} {first+9*rise} {10*hold*period} {first+9*rise}
+ {10*hold*period+20p} {first+10*rise} {11*hold*period} {first+10*rise}
+ {11*hold*period+20p} {first+11*rise} {12*hold*period} {first+11*rise}
+ {12*hold*period+20p} {first+12*rise} {13*hold*period} {first+12*rise})
vammeter hold vctrl 0

.options method=trap noinit klu
.control
set num_threads=1
save v(ck0) v(tap8) i(vammeter)
let half = vsup/2
let tend = 13*hold*period

* run at the loop bench's step limit and at half of it
compose limits values 100 200
let pass = 0
while pass < 2
  let steps = limits[pass]
  let limit = period/steps
  echo "running 13 levels at a step limit of T/$&steps"
  tran 5p $&tend 0 $&limit
  let k = 0
  while k < 13
    * charge over the second half of each level, error on its last edge but two
    let ta = (k*hold + hold/2)*period
    let tb = (k+1)*hold*period
    meas tran inet avg i(vammeter) from=$&ta to=$&tb
    let tc = tb - 3*period
    meas tran tck when v(ck0)=$&half rise=1 td=$&tc
    let tt8 = tck - 0.6*period
    meas tran t8 when v(tap8)=$&half rise=1 td=$&tt8
    let error = (t8 - tck)*1e12
    let fc = inet*period*1e15
    let level = first + k*rise
    echo "steps $&steps vctrl_v $&level error_ps $&error charge_fc $&fc"
    let k = k + 1
  end
  setplot const
  destroy all
  let pass = pass + 1
end
.endc
.end
