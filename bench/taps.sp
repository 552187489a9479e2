Tap spacing of the placed line at the loop's own lock point, 500 MHz
.include spice/coupe_dll.spice

.param period=2n band=0 vinit=0.8 enable=1u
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

* vctrl starts from each run's estimate, then floats on the pump
.ic v(vctrl)={vinit}

.options method=trap noinit

.control
save v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl)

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
let v_aim = 0
let settled = 0
let closing = 0
let v_start = 0
let line_gain = -700
let cycles = 12
let first_fit = 5
let samples_e = vector(28)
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
let closed_runs = 0
let open_runs = 0
let simulated_ns = 0
let stop = 0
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

* Close the loop and settle on its own lock point. en rises while fb is high in cycle 3, so the
* first compared pair is ck0 edge 4 and its fb edge. Raised a cycle earlier, en let the first
* down pulse last a whole period at ss. Raising en pulls vctrl down by about 25 mV and pushes the
* pump's dump node up by about 33 mV, whatever the dump node's initial level, and the lock point
* then creeps as the dump node recovers, with a time constant of some 15 cycles at tt and 25 at
* ss. The creep is smallest when vctrl starts at about the open-loop level for a delay of one
* period plus the lock error. A short first run (12 cycles) estimates that error, and the second
* run starts from that level, lasts 28 cycles and is judged on its last 6.
* The change of the tap 8 error per cycle is fitted against the error over its last 16 cycles,
* and the zero of that line is where the creep ends. The sample fails when that end lies more
* than 0.5 ps from the last cycle, or when the last 6 cycles moved by more than 0.5 ps.
* The closed loop needs a maximum step of 10 ps: at 20 ps the lock point moved by 2.4 ps and at
* 40 ps by 6 ps, against 0.5 ps between 10 ps and 5 ps.
let v_aim = v_start
let closing = ok
while closing = 1
  let stop = 0.25e-9 + cycles*period + 0.6e-9
  alterparam band = $&chosen
  alterparam vinit = $&v_start
  alterparam enable = 5.1n
  reset
  tran 1p $&stop 0 10p
  let simulated_ns = simulated_ns + stop*1e9
  let closed_runs = closed_runs + 1

  * read the tap 8 error on every cycle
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
    let value = samples_e[n]
    echo cycle $&n tap8 error $&value ps
    let n = n + 1
  end

  * fit the creep toward the lock point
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
    let settle_ps = 0
  end
  let value = cycles - 7
  let drift_ps = samples_e[cycles - 1] - samples_e[value]
  let value = samples_e[cycles - 1]
  echo closed loop $&closed_runs from $&v_start V: tap8 error $&value ps, lock point $&lock_error ps, creep $&gain a cycle

  * judge the run, or aim the next one
  if closed_runs > 1
    if abs(settle_ps) < 0.5
      if abs(drift_ps) < 0.5
        let settled = 1
      end
    end
  end
  if closed_runs = 2
    let closing = 0
  end
  if settled = 1
    let closing = 0
    set wr_singlescale
    set wr_vecnames
    if ok = 1
      wrdata taps.dat v(vdd) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(vctrl)
    end
  else
    let v_start = v_aim + lock_error/line_gain
    let cycles = 28
    let first_fit = 12
  end
  destroy all
end
if ok = 1
  if settled = 0
    echo error: the loop did not settle within 0.5 ps
  end
end

echo creep_per_cycle = $&gain
echo vctrl_start_v = $&v_start
echo settle_ps = $&settle_ps
echo drift_ps = $&drift_ps
echo open_runs = $&open_runs
echo closed_runs = $&closed_runs
echo settled = $&settled
echo simulated_ns = $&simulated_ns
echo search_ok = $&ok
.endc

.end
