Tap spacing of the placed line at the loop's own lock point, 500 MHz
.include spice/coupe_dll.spice

.param period=2n band=0 vinit=0.8 dump_init=0.8 enable=1u
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4)}
.csparam vsup={vdd} period={period}

* supplies
vsupply vdd 0 {vdd}
vsupply_line vdd_line 0 {vdd}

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

* detector, pump and window close the loop on vctrl
xpfd ck0 tap8 en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pre_hi pre_lo vctrl vdd 0 cpump
xwin vctrl vc_lo vc_hi vdd 0 vcwin
vpre_hi pre_hi 0 0
vpre_lo pre_lo 0 0

* band and enable from the search below
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
venable enable_b 0 pwl(0 {vdd} {enable} {vdd} {enable+50p} 0)
xenable_p en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenable_n en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* vctrl and the pump's dump node start from each run's estimate, then float on the pump
.ic v(vctrl)={vinit} v(xpump.vdump)={dump_init}

.options method=trap noinit

.control
save v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl) v(xpump.vdump)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let target_ps = period*1e12
let pre_lo_v = vsup*4/18
let pre_hi_v = vsup*13/18
* a delay of -2 is not measured yet, -1 is beyond the run
let delays = vector(8)*0 - 2
let delay_ps = 0
let try_band = 0
let try_vctrl = 0
let lo = 0
let hi = 7
let chosen = 0
let v_long = 0
let d_long = 0
let v_short = 0
let d_short = 0
let attempt = 0
let secant = 0
let v_prev = 0
let d_prev = 0
let step = 0
let v_start = 0
let v_run = 0
let dump_start = 0
let dump_init_used = 0
let cycles = 14
let first_fit = 6
let samples_e = vector(22)
let drift_ps = 0
let n = 0
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let lock_error = 0
let v_last = 0
let d_last = 0
let slope = 0
let offset = 0
let gain = 0
let line_gain = -1000
let settle_ps = 1000
let loop_runs = 0
let closed_runs = 0
let simulated_ns = 0
let stop = 0
let edge = 0
let sample_at = 0
let value = 0
let ok = 1
let ck_edge = 0
let tap_edge = 0
let from_edge = 0
let stage = 0
let v_sample = 0

* Each open-loop run holds en low and lets vctrl float from its initial condition. The delay is
* read on the third edge, because the NMOS capacitors move vctrl by tens of millivolts over the
* first two cycles as the line starts to switch. The edge is followed tap by tap, because at ss
* tap 8 can start high at the operating point, which shifts a count of its edges by one. A run
* ends 2.35 ns after ck0 edge 3, and a delay beyond it reads as unknown (-1) but long. These
* runs only aim the closed loop, so they take 50 steps a cycle, and the closed-loop runs 100.

* search the bands as the controller does, from the slow preset level
while lo < hi
  let try_band = floor((lo + hi)/2)
  alterparam band = $&try_band
  alterparam vinit = $&pre_lo_v
  alterparam enable = 1u
  reset
  tran 2p 6.6n 0 40p
  let simulated_ns = simulated_ns + 6.6
  let ck_edge = -1
  meas tran ck_edge when v(ck0)=$&half rise=3
  let tap_edge = ck_edge
  let stage = 1
  while stage < 9
    let from_edge = tap_edge
    meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
    if tap_edge = from_edge
      let tap_edge = -1
      let stage = 9
    end
    let stage = stage + 1
  end
  let delay_ps = -1
  if tap_edge > 0
    let delay_ps = 1e12*(tap_edge - ck_edge)
  end
  let delays[try_band] = delay_ps
  echo search band $&try_band at the slow preset: delay $&delay_ps ps
  destroy all
  if delay_ps > target_ps
    let hi = try_band
  else
    if delay_ps < 0
      let hi = try_band
    else
      let lo = try_band + 1
    end
  end
end
let chosen = lo
alterparam band = $&chosen
echo band = $&chosen

* bracket the lock point inside the band
* The short end is tried at mid-range first, where the delay curve is straighter than at the
* fast preset, and at the fast preset only if mid-range still reads long.
let v_long = pre_lo_v
let d_long = delays[chosen]
if d_long = -2
  alterparam vinit = $&pre_lo_v
  reset
  tran 2p 6.6n 0 40p
  let simulated_ns = simulated_ns + 6.6
  let ck_edge = -1
  meas tran ck_edge when v(ck0)=$&half rise=3
  let tap_edge = ck_edge
  let stage = 1
  while stage < 9
    let from_edge = tap_edge
    meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
    if tap_edge = from_edge
      let tap_edge = -1
      let stage = 9
    end
    let stage = stage + 1
  end
  let d_long = -1
  if tap_edge > 0
    let d_long = 1e12*(tap_edge - ck_edge)
  end
  destroy all
end
if d_long > 0
  if d_long < target_ps
    echo error: band $&chosen is still short at the slow preset, so 500 MHz is below every band
    let ok = 0
  end
end
let v_short = (pre_lo_v + pre_hi_v)/2
let attempt = 0
while attempt < 2
  let d_short = -1
  alterparam vinit = $&v_short
  reset
  tran 2p 6.6n 0 40p
  let simulated_ns = simulated_ns + 6.6
  let ck_edge = -1
  meas tran ck_edge when v(ck0)=$&half rise=3
  let tap_edge = ck_edge
  let stage = 1
  while stage < 9
    let from_edge = tap_edge
    meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
    if tap_edge = from_edge
      let tap_edge = -1
      let stage = 9
    end
    let stage = stage + 1
  end
  if tap_edge > 0
    let d_short = 1e12*(tap_edge - ck_edge)
  end
  destroy all
  echo bracket $&v_long V $&d_long ps, $&v_short V $&d_short ps
  let attempt = attempt + 1
  if d_short > 0
    if d_short < target_ps
      let attempt = 2
    end
  end
  if attempt < 2
    let v_long = v_short
    let d_long = d_short
    let v_short = pre_hi_v
  end
end
if d_short > target_ps
  echo error: band $&chosen is still long at the fast preset
  let ok = 0
end
if d_short < 0
  echo error: band $&chosen is still long at the fast preset
  let ok = 0
end

* find vctrl for a delay of one period
* A secant through the last two points, kept inside the bracket, or false position on the
* bracket when it falls outside, or bisection while the long end is unknown.
let step = 0
let delay_ps = d_short
let v_start = v_short
let v_prev = v_long
let d_prev = d_long
let v_last = v_short
let d_last = d_short
if d_long > 0
  let line_gain = (d_long - d_short)/(v_long - v_short)
end
while step < 5
  if abs(delay_ps - target_ps) > 5
    let try_vctrl = (v_long + v_short)/2
    if d_long > 0
      let try_vctrl = v_short + (target_ps - d_short)*(v_long - v_short)/(d_long - d_short)
      if d_prev > 0
        let secant = v_last + (target_ps - d_last)*(v_last - v_prev)/(d_last - d_prev)
        if secant > v_long
          if secant < v_short
            let try_vctrl = secant
          end
        end
      end
    end
    alterparam vinit = $&try_vctrl
    reset
    tran 2p 6.6n 0 40p
    let simulated_ns = simulated_ns + 6.6
    let ck_edge = -1
    meas tran ck_edge when v(ck0)=$&half rise=3
    let tap_edge = ck_edge
    let stage = 1
    while stage < 9
      let from_edge = tap_edge
      meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
      if tap_edge = from_edge
        let tap_edge = -1
        let stage = 9
      end
      let stage = stage + 1
    end
    let delay_ps = -1
    if tap_edge > 0
      let delay_ps = 1e12*(tap_edge - ck_edge)
    end
    destroy all
    echo open loop $&try_vctrl V: delay $&delay_ps ps
    let v_start = try_vctrl
    if delay_ps < 0
      let v_long = try_vctrl
      let d_long = -1
      let delay_ps = 1e6
    else
      let line_gain = (delay_ps - d_last)/(try_vctrl - v_last)
      let v_prev = v_last
      let d_prev = d_last
      let v_last = try_vctrl
      let d_last = delay_ps
      if delay_ps > target_ps
        let v_long = try_vctrl
        let d_long = delay_ps
      else
        let v_short = try_vctrl
        let d_short = delay_ps
      end
    end
  end
  let step = step + 1
end

echo open-loop line gain $&line_gain ps/V
let dump_start = v_start

* Close the loop and settle on its own lock point. en rises while fb is high in cycle 3, so the
* first compared pair is ck0 edge 4 and its fb edge. Raised a cycle earlier, en let the first
* down pulse last a whole period at ss. The change of the tap 8 error per cycle is
* fitted against the error, and the zero of that line is the lock point, where the pump's net
* charge a cycle is zero. The first pump pulses move the line by about 15 ps over the first
* cycles, so a short aiming run finds the lock point, and each later run shifts its start by
* the distance from its cycle 4 to the lock point, through the open-loop line gain. The pump's
* dump node takes about 20 cycles to follow vctrl and moves the lock point by about 2 ps on the
* way, so each run starts it where the previous run left it, moved by the same gain to the
* lock point. The later runs last 22 cycles and their fit takes the last 12. They repeat, two
* at most, until the lock point is within 0.5 ps of the last cycle and the tap 8 error moved
* less than 0.5 ps over the last 6 cycles. At ss a slow swing of about 1 ps with a period of
* some 20 cycles remains, which is why neither bound is tighter.
if ok = 0
  let loop_runs = 3
end
while loop_runs < 3
  if abs(settle_ps) > 0.5
    let stop = 0.25e-9 + cycles*period + 0.6e-9
    let v_run = v_start
    alterparam vinit = $&v_start
    alterparam dump_init = $&dump_start
    let dump_init_used = dump_start
    alterparam enable = 5.1n
    reset
    tran 2p $&stop 0 20p
    let simulated_ns = simulated_ns + stop*1e9
    let loop_runs = loop_runs + 1
    let closed_runs = closed_runs + 1

    let n = 0
    while n < cycles
      let edge = n + 1
      let ck_edge = -1
      meas tran ck_edge when v(ck0)=$&half rise=$&edge
      let tap_edge = ck_edge
      let stage = 1
      while stage < 9
        let from_edge = tap_edge
        meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
        if tap_edge = from_edge
          let tap_edge = -1
          let stage = 9
        end
        let stage = stage + 1
      end
      let samples_e[n] = 1e12*(tap_edge - ck_edge) - target_ps
      if tap_edge < 0
        let ok = 0
      end
      let n = n + 1
    end
    let sample_at = ck_edge + period/2
    meas tran v_sample find v(xpump.vdump) at=$&sample_at
    let dump_start = v_sample

    let count = 0
    let sum_x = 0
    let sum_y = 0
    let sum_xx = 0
    let sum_xy = 0
    let n = first_fit
    while n < cycles - 1
      let count = count + 1
      let sum_x = sum_x + samples_e[n]
      let sum_y = sum_y + samples_e[n+1] - samples_e[n]
      let sum_xx = sum_xx + samples_e[n]*samples_e[n]
      let sum_xy = sum_xy + samples_e[n]*(samples_e[n+1] - samples_e[n])
      let n = n + 1
    end
    let slope = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x*sum_x)
    let offset = (sum_y - slope*sum_x)/count
    let gain = -slope
    let lock_error = -offset/slope
    let value = samples_e[cycles - 1]
    let settle_ps = lock_error - value
    if gain < 0.01
      let lock_error = value
      let settle_ps = 1000
    end
    echo closed loop $&closed_runs from $&v_start V, dump node $&dump_init_used V: tap8 error $&value ps, lock point $&lock_error ps, gain $&gain a cycle
    let n = 0
    while n < cycles
      let value = samples_e[n]
      echo cycle $&n tap8 error $&value ps
      let n = n + 1
    end
    let value = samples_e[4]
    let v_start = v_start + (lock_error - value)/line_gain
    let value = samples_e[cycles - 1]
    let dump_start = dump_start + (lock_error - value)/line_gain
    let value = cycles - 7
    let value = samples_e[cycles - 1] - samples_e[value]
    let drift_ps = value
    if abs(drift_ps) > 0.5
      let settle_ps = 1000
    end
    if closed_runs = 1
      let settle_ps = 1000
    end
    let cycles = 22
    let first_fit = cycles - 12

    set wr_singlescale
    set wr_vecnames
    wrdata taps.dat v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl)
    destroy all
  else
    let loop_runs = 3
  end
end

echo loop_gain = $&gain
echo vctrl_start_v = $&v_run
echo settle_ps = $&settle_ps
echo drift_ps = $&drift_ps
echo closed_runs = $&closed_runs
echo simulated_ns = $&simulated_ns
echo search_ok = $&ok
.endc

.end
