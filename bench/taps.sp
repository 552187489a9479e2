Tap spacing of the placed line at the loop's own lock point, 500 MHz
.include spice/coupe_dll.spice

.param period=2n band=0 vinit=0.8 enable=1u rh=1e12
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
xpfd ck0 tap8 en up upb dn dnb early late vdd 0 pfd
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

* vctrl starts from each run's estimate. The open-loop runs leave it floating (rh = 1 Tohm). The
* closed run holds it through 1 ohm while the pump's own bias settles, then lets it float on the
* pump (see the closed run below).
.ic v(vctrl)={vinit}
vhold hold 0 dc {vinit}
rhold hold vctrl {rh}

.options method=trap noinit klu

.control
save v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl) i(vhold)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let target_ps = period*1e12
let pre_lo_v = vsup*4/18
let pre_hi_v = vsup*13/18
* a delay of -2 is not measured yet, -1 is beyond the run
let delays = vector(8)*0 - 2
let delay_ps = 0
let lo = 0
let hi = 7
let chosen = 0
let try_band = 0
let try_vctrl = 0
let mid_v = (pre_lo_v + pre_hi_v)/2
let v_long = pre_lo_v
let d_long = -2
let v_short = 0
let d_short = -2
let aim = 0
let aims = 0
let settled = 0
let closing = 0
let v_start = 0
let line_gain = -700
let drift_ps = 0
let n = 0
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let lock_error = 0
let slope = 0
let offset = 0
let gain = 0
let settle_ps = 0
let open_runs = 0
let simulated_ns = 0
let edge = 0
let value = 0
let ok = 1
let ck_edge = 0
let tap_edge = 0
let from_edge = 0
let stage = 0

* The open-loop runs only aim the closed loop, so they take 25 steps a cycle. A run holds en low
* and lets vctrl float from its initial condition. The delay is read on the third ck0 edge,
* because the NMOS capacitors move vctrl over the first two cycles (at ss the second edge read
* 2005 ps at a level 260 mV away from the third edge's). The edge is followed tap by tap, because
* at ss tap 8 can start high at the operating point. A run ends 2.35 ns after ck0 edge 3, and a
* delay beyond it reads as unknown (-1) but long.

* search the bands from the slow preset, bisecting, then aim within the chosen band
* In the band, the long end starts at the slow preset and the short end is unknown (-2) until a
* run reads short. The aim tries mid-range, then the fast preset while no short point is known,
* and false position once both ends have a delay. It stops within 20 ps of one period.
let aim = 1
while aim = 1
  if lo < hi
    let try_band = floor((lo + hi)/2)
    let try_vctrl = pre_lo_v
  else
    let try_band = chosen
    if d_long = -2
      let try_vctrl = pre_lo_v
    else
      if d_short = -2
        let try_vctrl = mid_v
        if v_long = mid_v
          let try_vctrl = pre_hi_v
        end
      else
        let try_vctrl = (v_long + v_short)/2
        if d_long > 0
          let try_vctrl = v_short + (target_ps - d_short)*(v_long - v_short)/(d_long - d_short)
        end
      end
    end
    let aims = aims + 1
  end

  alterparam band = $&try_band
  alterparam vinit = $&try_vctrl
  alterparam enable = 1u
  reset
  tran 4p 6.6n 0 80p
  let simulated_ns = simulated_ns + 6.6
  let open_runs = open_runs + 1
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
  echo open loop band $&try_band at $&try_vctrl V: delay $&delay_ps ps

  * narrow the band bisection
  if lo < hi
    let delays[try_band] = delay_ps
    if delay_ps > target_ps
      let hi = try_band
    else
      if delay_ps < 0
        let hi = try_band
      else
        let lo = try_band + 1
      end
    end
    if lo = hi
      let chosen = lo
      let d_long = delays[chosen]
    end
  else

    * or narrow the bracket of the lock point
    if delay_ps < 0
      let v_long = try_vctrl
      let d_long = -1
    else
      if delay_ps > target_ps
        let v_long = try_vctrl
        let d_long = delay_ps
      else
        let v_short = try_vctrl
        let d_short = delay_ps
        if try_vctrl = pre_lo_v
          echo error: band $&chosen is still short at the slow preset, so 500 MHz is below every band
          let ok = 0
          let aim = 0
        end
      end
      if abs(delay_ps - target_ps) < 20
        let aim = 0
      end
    end
    if try_vctrl = pre_hi_v
      if d_short = -2
        echo error: band $&chosen is still long at the fast preset
        let ok = 0
        let aim = 0
      end
    end
    if aims > 4
      let aim = 0
    end
  end
end
echo band = $&chosen

* start the closed loop from the end nearer to one period
let v_start = v_long
if d_short > 0
  let v_start = v_short
  if d_long > 0
    if d_long - target_ps < target_ps - d_short
      let v_start = v_long
    end
    let line_gain = (d_long - d_short)/(v_long - v_short)
  end
end
echo open-loop line gain $&line_gain ps/V

* Close the loop on its own lock point, in one run of two phases.
* 1. Held: vctrl is held through 1 ohm from the open-loop estimate, and en rises while fb is high
*    in cycle 3, so that the first compared pair is ck0 edge 4 and its fb edge. The source takes
*    the first pulses after en, which pull a floating vctrl down by about 25 mV, and the pump's
*    own bias (dump buffer and replica servo) settles in some 8 cycles meanwhile. The pump's net
*    charge over a whole cycle, read from the source, steers a Newton step of the held level
*    every other cycle, so that no measured cycle has a step in it. The first slope is the
*    open-loop line gain times 0.21 fC/ps, about the pump current at tt. Later slopes are the
*    secant of the last two steps, from half to three times the first, and a step is at most
*    25 mV. The steps go on until the net charge is under 0.15 fC a cycle, after at least 6 of
*    them, because the pump's bias still moves the charge over the first 8 cycles, and after at
*    most 9. Without mismatch four steps bring the charge within about 0.1 fC; with it, lock
*    points lie up to 45 ps from the open-loop aim, and four steps of at most 25 mV left the loop
*    too far out to settle in 24 free cycles (7 of 20 samples at tt).
* 2. Free: the hold opens after the last step's cycle, the line's kickback and the pump's pulses
*    ride on vctrl, and the loop runs on the pump alone. Opening the hold keeps the charge on
*    vctrl, so the free mean level is the held level plus the free ripple's mean less its value
*    at the moment of opening. The free ripple dips by about 27 mV for some 100 ps at the fall
*    of ck0 and otherwise saws by -6 to +13 mV with the line's kicks every eighth of a period.
*    Where it crosses its mean, midway between two kicks 1.55 ns after a ck0 rise, it lay within
*    2.5 mV of its mean in eleven records of the CI run of 25 December at tt, ss and ff, and the
*    tap 8 error moved by -2.2 to +1.2 ps on release over 60 samples. An opening inside the dip,
*    1.0625 ns after the rise, lay 23 to 25 mV below the mean, moved the error by about -22 ps
*    and left samples creeping back for up to 40 cycles. The change of the tap 8 error per cycle
*    is fitted against the error over the free cycles from the fourth, after the release has
*    passed, and the zero of that line is the lock point, where the creep ends. The run ends
*    when the lock point lies within 2 ps of the mean error of the last 6 cycles, the ones
*    coupe.taps judges (or, where the fit finds no creep of at least 0.02 a cycle, when the last
*    6 cycles moved by less than 0.5 ps), from 8 to 40 free cycles. If it has not ended after 10
*    free cycles, the level is held again for two cycles where its error plus the first jump
*    lands on the fitted lock point, and the loop is released once more. At tt the free lock
*    point lies some 3 to 5 ps above the held level's error, so most samples take the second
*    release there.
*    coupe.taps moves the measured taps to the lock point: a residual d of the tap 8 error
*    stretches every stage alike, so each inner interval gains d/8 and the wrap interval loses
*    7d/8.
* Every pause comes 1.55 ns after a ck0 rise, midway between two of the line's kicks, away from
* the detector's pulses and the dip at the fall of ck0. The closed loop needs a maximum step of
* 10 ps: at 20 ps the lock point moved by 2.4 ps and at 40 ps by 6 ps, against 0.5 ps between
* 10 ps and 5 ps.
let held_min = 6
let held_max = 9
let q_done_fc = 0.15
let free_min = 8
let free_max = 40
let free_first = 10
let release_max = 2
let fit_from = 3
let judged = 6
let judged_ps = 0
let offset_pause = 1.55n
let pump_fc_per_ps = 0.21
let slope_fc = pump_fc_per_ps*line_gain
let slope_min = slope_fc/2
let slope_max = 3*slope_fc
let q_fc = 0
let q_last = 0
let v_last = 0
let v_step = 0
let v_hold = v_start
let e_held = 0
let e_now = 0
let samples_e = vector(40)
let free_n = 0
let held_n = 0
let pause = 0
let window_start = 0
let step_at = 0
let tc = 0
let t8 = 0
let slope_new = 0
let closing = ok
if closing = 1
  alterparam band = $&chosen
  alterparam vinit = $&v_start
  alterparam rh = 1
  alterparam enable = 5.1n
  reset
  delete all
  stop when time > 7n
  tran 1p 200n 0 10p
  meas tran tc when v(ck0)=$&half rise=last
  let window_start = tc + offset_pause
  if window_start < 7.01n
    let window_start = window_start + period
  end
end

* 1. held
while closing = 1
  let pause = window_start + period
  delete all
  stop when time > $&pause
  resume
  meas tran q integ i(vhold) from=$&window_start to=$&pause
  meas tran tc when v(ck0)=$&half rise=1 from=$&window_start
  let from_edge = tc - period/2
  meas tran t8 when v(tap8)=$&half rise=1 from=$&from_edge
  let q_fc = 1e15*q
  let e_now = 1e12*(t8 - tc)
  if step_at > 0
    if abs(v_hold - v_last) > 0.003
      let slope_new = (q_fc - q_last)/(v_hold - v_last)
      let slope_fc = slope_new
      if slope_new > slope_min
        let slope_fc = slope_min
      end
      if slope_new < slope_max
        let slope_fc = slope_max
      end
    end
  end
  echo held $&held_n at $&v_hold V: pump charge $&q_fc fC a cycle, tap8 error $&e_now ps, slope $&slope_fc fC/V
  let e_held = e_now
  let held_n = held_n + 1
  let q_last = q_fc
  let v_last = v_hold
  let v_step = -q_fc/slope_fc
  if abs(v_step) > 0.025
    let v_step = 0.025*v_step/abs(v_step)
  end
  let v_hold = v_hold + v_step
  alter vhold dc = $&v_hold
  let step_at = pause
  let window_start = pause + period
  if held_n > held_min - 1
    if abs(q_fc) < q_done_fc
      let closing = 0
    end
  end
  if held_n = held_max
    let closing = 0
  end
end

* 2. free, from the end of the last step's cycle
let releasing = ok
let releases = 0
let jump = 0
while releasing = 1
  let pause = step_at + period
  delete all
  stop when time > $&pause
  resume
  alter rhold = 1e12
  let releases = releases + 1
  let free_n = 0
  let closing = 1
  while closing = 1
    let pause = pause + period
    delete all
    stop when time > $&pause
    resume
    let from_edge = pause - period
    meas tran tc when v(ck0)=$&half rise=1 from=$&from_edge
    let from_edge = tc - period/2
    meas tran t8 when v(tap8)=$&half rise=1 from=$&from_edge
    let e_now = 1e12*(t8 - tc)
    let samples_e[free_n] = e_now
    echo free $&free_n tap8 error $&e_now ps
    let free_n = free_n + 1
    if free_n = 3
      if releases = 1
        let jump = e_now - e_held
      end
      echo release $&releases moved the tap8 error from $&e_held ps to $&e_now ps
    end
    if free_n > free_min - 1
      * fit over the free cycles from fit_from, after the release
      let count = 0
      let sum_x = 0
      let sum_y = 0
      let sum_xx = 0
      let sum_xy = 0
      let n = fit_from
      while n < free_n - 1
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
      * coupe.taps judges the last 6 cycles, so their mean is what must lie near the lock point
      let judged_ps = 0
      let n = free_n - judged
      while n < free_n
        let judged_ps = judged_ps + samples_e[n]/judged
        let n = n + 1
      end
      let settle_ps = lock_error - judged_ps
      let value = free_n - 7
      let drift_ps = samples_e[free_n - 1] - samples_e[value]
      if gain < 0.02
        let lock_error = samples_e[free_n - 1]
        let settle_ps = 0
        if abs(drift_ps) < 0.5
          let settled = 1
          let closing = 0
          let releasing = 0
        end
      else
        if abs(settle_ps) < 2
          let settled = 1
          let closing = 0
          let releasing = 0
        end
      end
      if closing = 1
        if free_n = free_first
          if releases < release_max
            if gain > 0.02
              * hold again for two cycles and judge the second
              let v_hold = v_hold + (lock_error - jump - e_held)/line_gain
              alter rhold = 1
              alter vhold dc = $&v_hold
              echo hold again at $&v_hold V for a lock point of $&lock_error ps
              let pause = pause + 2*period
              delete all
              stop when time > $&pause
              resume
              let from_edge = pause - period
              meas tran tc when v(ck0)=$&half rise=1 from=$&from_edge
              let from_edge = tc - period/2
              meas tran t8 when v(tap8)=$&half rise=1 from=$&from_edge
              let e_held = 1e12*(t8 - tc)
              echo held again: tap8 error $&e_held ps
              let step_at = pause - period
              let closing = 0
            end
          end
        end
      end
      if free_n = free_max
        let closing = 0
        let releasing = 0
      end
    end
  end
end
let simulated_ns = simulated_ns + 1e9*pause
if ok = 1
  let value = samples_e[free_n - 1]
  echo closed loop: tap8 error $&value ps after $&free_n free cycles, lock point $&lock_error ps, creep $&gain a cycle
  if settled = 1
    set wr_singlescale
    set wr_vecnames
    wrdata taps.dat v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl)
  else
    echo error: the loop did not come within 2 ps of its lock point
  end
end

echo creep_per_cycle = $&gain
echo vctrl_start_v = $&v_start
echo vctrl_held_v = $&v_hold
echo lock_point_ps = $&lock_error
echo settle_ps = $&settle_ps
echo drift_ps = $&drift_ps
echo held_cycles = $&held_n
echo free_cycles = $&free_n
echo releases = $&releases
echo open_runs = $&open_runs
echo settled = $&settled
echo simulated_ns = $&simulated_ns
echo search_ok = $&ok
.endc

.end
