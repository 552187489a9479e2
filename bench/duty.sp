Lane duty after the trim search, 500 MHz
.include spice/coupe_dll.spice

.param period=2n edge=60p duty=0.47 trim=16 avg_t=0.9 avg_b=0.9
.param trim_bit0={trim - 2*floor(trim/2)}
.param trim_bit1={floor(trim/2) - 2*floor(trim/4)}
.param trim_bit2={floor(trim/4) - 2*floor(trim/8)}
.param trim_bit3={floor(trim/8) - 2*floor(trim/16)}
.param trim_bit4={floor(trim/16)}
.csparam vsup={vdd} period={period}

* feed each block from its own supply
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vbuf vdd_buf 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* drive a tap like a line stage
.subckt tapdrv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
.ends tapdrv

* load a tap like a pattern flop
.subckt flopinput in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
.ends flopinput

* The sources are inverted, so the drivers give tap k a rising edge at (k-1)*T/8 that stays
* high for duty*T, the receiver's limits being 47% and 53%.
vsrc1 src1 0 pulse({vdd} 0 {0*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc2 src2 0 pulse({vdd} 0 {1*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc3 src3 0 pulse({vdd} 0 {2*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc4 src4 0 pulse({vdd} 0 {3*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc5 src5 0 pulse({vdd} 0 {4*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc6 src6 0 pulse({vdd} 0 {5*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc7 src7 0 pulse({vdd} 0 {6*period/8} {edge} {edge} {duty*period-edge} {period})
vsrc8 src8 0 pulse({vdd} 0 {7*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv1 src1 tap1 vdd 0 tapdrv
xdrv2 src2 tap2 vdd 0 tapdrv
xdrv3 src3 tap3 vdd 0 tapdrv
xdrv4 src4 tap4 vdd 0 tapdrv
xdrv5 src5 tap5 vdd 0 tapdrv
xdrv6 src6 tap6 vdd 0 tapdrv
xdrv7 src7 tap7 vdd 0 tapdrv
xdrv8 src8 tap8 vdd 0 tapdrv

* placed tap loads: trunks, three more lanes and the flops
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 tap_trunks
xin1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 pi_input
xin2 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 pi_input
xin3 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 pi_input
xflop1 tap1 vdd 0 flopinput
xflop2 tap2 vdd 0 flopinput
xflop3 tap3 vdd 0 flopinput
xflop4 tap4 vdd 0 flopinput
xflop5 tap5 vdd 0 flopinput
xflop6 tap6 vdd 0 flopinput
xflop7 tap7 vdd 0 flopinput
xflop8 tap8 vdd 0 flopinput

* Code 20 is octant 2 at weight 4, so taps 3 and 4 each carry half of the mixer.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 0

* trim from the search below
vtrim0 trim0 0 {trim_bit0*vdd}
vtrim1 trim1 0 {trim_bit1*vdd}
vtrim2 trim2 0 {trim_bit2*vdd}
vtrim3 trim3 0 {trim_bit3*vdd}
vtrim4 trim4 0 {trim_bit4*vdd}

* the lane
xpi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5 mix mixb vdd_pi 0 pi
xbuf mix mixb trim0 trim1 trim2 trim3 trim4 clk_lane vdd_buf 0 dccbuf
cw_lane clk_lane 0 10f
xcmp clk_lane dcc_hi vdd_cmp 0 dutycmp

* Each decision presets the comparator's filter to the mean of its input over one cycle,
* measured directly, in place of the five time constants (2.6 us at ss) that the controller
* waits. The wait itself is covered by the logic bench with the model's filter.
.ic v(xcmp.avg_t)={avg_t} v(xcmp.avg_b)={avg_b}

.options method=trap noinit

.control
save v(vdd) v(clk_lane) v(dcc_hi) v(xcmp.clkt) v(xcmp.clkb)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let measure_ns = 12
let decide_ns = 4
let final_ns = 14
let code = 16
let bit = 4
let weight = 16
let decision = 0
let lane_duty = 0
let mean_t = 0
let mean_b = 0
let rise1 = 0
let fall1 = 0
let rise2 = 0
let dcc_mean = 0
let from_time = 0
let simulated_ns = 0
let stop = 0
let decisions = 0

* The search runs at the receiver's low duty limit (47%). Each decision takes two runs: one at
* the trial code that measures the lane duty and the mean of the comparator's true and
* complement inputs over a whole cycle that starts 4.2 ns before its end, and one started with
* the filter preset to those means, at whose end dcc_hi is read. The lane needs about five
* cycles from the operating point before its duty is within 0.05% of its final value.
alterparam duty = 0.47
while bit > -1
  alterparam trim = $&code
  alterparam avg_t = $&half
  alterparam avg_b = $&half
  reset
  let stop = measure_ns*1e-9
  tran 5p $&stop 0 20p
  let simulated_ns = simulated_ns + measure_ns
  let from_time = stop - 4.2e-9
  meas tran rise1 when v(clk_lane)=$&half rise=1 from=$&from_time
  meas tran fall1 when v(clk_lane)=$&half fall=1 from=$&rise1
  meas tran rise2 when v(clk_lane)=$&half rise=1 from=$&fall1
  let lane_duty = 100*(fall1 - rise1)/(rise2 - rise1)
  meas tran mean_t avg v(xcmp.clkt) from=$&rise1 to=$&rise2
  meas tran mean_b avg v(xcmp.clkb) from=$&rise1 to=$&rise2
  destroy all

  alterparam avg_t = $&mean_t
  alterparam avg_b = $&mean_b
  reset
  let stop = decide_ns*1e-9
  tran 5p $&stop 0 20p
  let simulated_ns = simulated_ns + decide_ns
  let decisions = decisions + 1
  let from_time = stop - period
  meas tran dcc_mean avg v(dcc_hi) from=$&from_time to=$&stop
  destroy all
  let decision = dcc_mean gt half
  echo trim $&code: lane duty $&lane_duty%, filter preset $&mean_t V and $&mean_b V, dcc_hi $&decision

  * clear the trial bit when the duty is above 50%, then try the next bit
  if decision = 1
    let code = code - weight
  end
  let bit = bit - 1
  if bit > -1
    let weight = weight/2
    let code = code + weight
  end
end
echo trim = $&code

* Measure the lane at the final code at both duty limits. The code found at 47% is kept at 53%,
* because the receiver's duty must not reach the lane clock.
set wr_singlescale
set wr_vecnames
alterparam trim = $&code
let stop = final_ns*1e-9
alterparam duty = 0.47
reset
tran 5p $&stop 0 20p
wrdata duty_d47.dat v(vdd) v(clk_lane)
destroy all
alterparam duty = 0.53
reset
tran 5p $&stop 0 20p
wrdata duty_d53.dat v(vdd) v(clk_lane)
destroy all
let simulated_ns = simulated_ns + 2*final_ns
echo decisions = $&decisions
echo simulated_ns = $&simulated_ns
.endc

.end
