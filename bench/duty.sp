Lane duty after the trim search, 500 MHz
.include spice/coupe_dll.spice

* The tap duties bracket, with margin, the 49.4 to 54.4% that the taps bench measures on the line
.param duty_low=0.45 duty_high=0.55
.param period=2n edge=60p duty={duty_low} trim=16 avg_t=0.9 avg_b=0.9
.param trim_bit0={trim - 2*floor(trim/2)}
.param trim_bit1={floor(trim/2) - 2*floor(trim/4)}
.param trim_bit2={floor(trim/4) - 2*floor(trim/8)}
.param trim_bit3={floor(trim/8) - 2*floor(trim/16)}
.param trim_bit4={floor(trim/16)}
.csparam vsup={vdd} period={period} duty_low={duty_low} duty_high={duty_high}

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
* high for duty*T.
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
xin1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 pi_input lanes=3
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

* The comparator's threshold is found with its filter nodes held by .ic at the operating point.
* After the five time constants (2.6 us at ss) that the controller waits, the filter sits at the
* mean of its input with about 2 mV of ripple, so the decision is a DC one. The wait itself is
* covered by the logic bench with the model's filter.
.ic v(xcmp.avg_t)={avg_t} v(xcmp.avg_b)={avg_b}

* Go straight to gmin stepping for each operating point. With the filter nodes held by .ic, the
* first Newton pass overflowed in the kit's resistor model for 2 of 10 mismatch samples at tt,
* and ngspice reports that as an error, which voids the run.
.options method=trap noinit noopiter klu

.control
save v(vdd) v(clk_lane) v(dcc_hi) v(xcmp.clkt) v(xcmp.clkb)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let pct_low = floor(100*duty_low + 0.5)
let pct_high = floor(100*duty_high + 0.5)
* pause this long after an expected lane edge, which a trim change moves by tens of ps
let guard = 0.25e-9
let low = -0.032
let high = 0.032
let middle = 0
let preset_t = 0
let preset_b = 0
let dcc_level = 0
let step = 0
let threshold = 0
let threshold_mv = 0
let ok = 1
let code = 16
let bit = 4
let weight = 16
let level = 0
let index = 0
let decision = 0
let decisions = 0
let windows = 0
let window_duty = vector(8)
let window_diff = vector(8)
let window_code = vector(8)
let last_rise = 0
let rise1 = 0
let fall1 = 0
let rise2 = 0
let from_time = 0
let lane_duty = 0
let mean_t = 0
let mean_b = 0
let pause = 0
let count = 0
let sum_x = 0
let sum_y = 0
let sum_z = 0
let sum_xx = 0
let sum_xy = 0
let sum_zz = 0
let sum_zx = 0
let slope = 0
let offset = 0
let flip_pct = 0
let cmp_error = 0
let trim_step = 0
let untrimmed = 0
let simulated_ns = 0
let code_index = 0
let steps = 0

* find the comparator's threshold
* Bisection on avg_t - avg_b about mid-supply, to 2 mV (0.06% of duty). The range is about ten
* times the threshold's sigma, and a threshold at either end of it fails the sample.
while step < 5
  let middle = (low + high)/2
  let preset_t = half + middle/2
  let preset_b = half - middle/2
  alterparam avg_t = $&preset_t
  alterparam avg_b = $&preset_b
  reset
  tran 1p 2p
  meas tran dcc_level find v(dcc_hi) at=1p
  destroy all
  if dcc_level > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = (low + high)/2
let threshold_mv = 1000*threshold
echo comparator threshold $&threshold_mv mV
if high > 0.031
  echo error: comparator threshold above the bisection range
  let ok = 0
end
if low < -0.031
  echo error: comparator threshold below the bisection range
  let ok = 0
end

* run the lane from the operating point at the low tap duty and code 16
* The lane needs about five cycles from the operating point before its duty is within 0.05% of
* its final value. Later code changes settle within one cycle, so each decision then takes two
* cycles: the code changes just after a rising edge, and the whole cycle that follows the next
* rising edge is measured. The run's end leaves room for the 64 codes after the search.
alterparam duty = $&duty_low
alterparam trim = 16
alterparam avg_t = $&half
alterparam avg_b = $&half
reset
stop when time = 10n
tran 5p 320n 0 20p
meas tran last_rise when v(clk_lane)=$&half rise=last
let pause = last_rise + 2*period + guard
stop when time = $&pause
resume

* search the trim as the controller does
while windows < 6
  meas tran rise2 when v(clk_lane)=$&half rise=last
  if rise2 < pause - period/2
    echo error: lane clock edge missing before $&pause s
    let ok = 0
  end
  let from_time = rise2 - 1.5*period
  meas tran rise1 when v(clk_lane)=$&half rise=1 from=$&from_time
  meas tran fall1 when v(clk_lane)=$&half fall=1 from=$&rise1
  meas tran mean_t avg v(xcmp.clkt) from=$&rise1 to=$&rise2
  meas tran mean_b avg v(xcmp.clkb) from=$&rise1 to=$&rise2
  let lane_duty = 100*(fall1 - rise1)/(rise2 - rise1)
  let window_duty[windows] = lane_duty
  let window_diff[windows] = mean_t - mean_b
  let window_code[windows] = code
  let windows = windows + 1

  * decide as the comparator would with its filter at these means
  let decision = (mean_t - mean_b) gt threshold

  * clear the trial bit when the duty reads above 50%, then try the next bit
  if bit > -1
    echo trim $&code: lane duty $&lane_duty%, filter inputs $&mean_t V and $&mean_b V, dcc_hi $&decision
    let decisions = decisions + 1
    if decision = 1
      let code = code - weight
    end
    let bit = bit - 1
    if bit > -1
      let weight = weight/2
      let code = code + weight
    end
    let index = 0
    while index < 5
      let level = vsup*(floor(code/2^index) - 2*floor(code/2^(index + 1)))
      alter vtrim$&index dc = $&level
      let index = index + 1
    end
    let pause = rise2 + 2*period + guard
    if bit < 0
      let pause = rise2 + 3*period + guard
    end
    stop when time = $&pause
    resume
  else
    echo trim $&code: lane duty $&lane_duty% at $&pct_low% in
  end
end
echo trim = $&code

* keep the last two cycles at the low tap duty
set wr_singlescale
set wr_vecnames
if ok = 1
  wrdata duty_d{$&pct_low}.dat v(vdd) v(clk_lane)
end

* step the code through all 64 values with the trim held, from 21 up, past 63 to 0 and on to 20
* Each step moves the lane clock by one LSB, 63 to 0 included, so the edges stay clear of the guard
* and the shaping network has only one LSB to follow. The code changes just after a rising edge,
* and the whole cycle after the next rising edge is measured. The search's last window left rise2
* at the last rising edge before the pause.
while steps < 64
  let code_index = 21 + steps - 64*floor((21 + steps)/64)
  let index = 0
  while index < 6
    let level = vsup*(floor(code_index/2^index) - 2*floor(code_index/2^(index + 1)))
    alter vcode$&index dc = $&level
    let index = index + 1
  end
  let pause = rise2 + 2*period + guard
  stop when time = $&pause
  resume
  meas tran rise2 when v(clk_lane)=$&half rise=last
  if rise2 < pause - period/2
    echo error: lane clock edge missing before $&pause s
    let ok = 0
  end
  let from_time = rise2 - 1.5*period
  meas tran rise1 when v(clk_lane)=$&half rise=1 from=$&from_time
  meas tran fall1 when v(clk_lane)=$&half fall=1 from=$&rise1
  let lane_duty = 100*(fall1 - rise1)/(rise2 - rise1)
  echo code $&code_index at trim $&code: lane duty $&lane_duty%
  echo duty_code_pct = $&lane_duty
  let steps = steps + 1
end
let simulated_ns = 1e9*pause

* run the lane again from the operating point at the high tap duty
* The interpolator takes about five cycles to follow a change of the tap duty, as it does from
* the operating point, so a fresh run costs no more than moving the taps in the run above. The
* code found at the low duty is kept, because the taps' duty must not reach the lane clock.
delete all
destroy all
alterparam duty = $&duty_high
alterparam trim = $&code
reset
tran 5p 14n 0 20p
let simulated_ns = simulated_ns + 14
if ok = 1
  wrdata duty_d{$&pct_high}.dat v(vdd) v(clk_lane)
end
destroy all

* fit the comparator's flip point and the trim step over the windows
let count = windows
let index = 0
while index < count
  let sum_x = sum_x + window_duty[index]
  let sum_y = sum_y + window_diff[index]
  let sum_z = sum_z + window_code[index]
  let sum_xx = sum_xx + window_duty[index]^2
  let sum_xy = sum_xy + window_duty[index]*window_diff[index]
  let sum_zz = sum_zz + window_code[index]^2
  let sum_zx = sum_zx + window_code[index]*window_duty[index]
  let index = index + 1
end
let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x^2)
let offset = (sum_y - slope*sum_x)/count
let flip_pct = (threshold - offset)/slope
let cmp_error = flip_pct - 50
let trim_step = (count*sum_zx - sum_z*sum_x)/(count*sum_zz - sum_z^2)
let untrimmed = window_duty[0]
echo duty_untrimmed_pct = $&untrimmed
echo trim_step_pct = $&trim_step
echo cmp_threshold_mv = $&threshold_mv
echo cmp_error_pct = $&cmp_error
echo decisions = $&decisions
echo simulated_ns = $&simulated_ns
echo search_ok = $&ok
.endc

.end
