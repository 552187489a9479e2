Four lane interpolators stepped through every code on the locked line, 500 MHz
.include spice/coupe_lanes.spice

.param period=2n
.csparam vsup={vdd} period={period}

* block supplies
vdd_rx vdd_rx 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_win vdd_win 0 {vdd}
vdd_flop vdd_flop 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_pi0 vdd_pi0 0 {vdd}
vdd_buf0 vdd_buf0 0 {vdd}
vdd_cmp0 vdd_cmp0 0 {vdd}
vdd_pi1 vdd_pi1 0 {vdd}
vdd_buf1 vdd_buf1 0 {vdd}
vdd_cmp1 vdd_cmp1 0 {vdd}
vdd_pi2 vdd_pi2 0 {vdd}
vdd_buf2 vdd_buf2 0 {vdd}
vdd_cmp2 vdd_cmp2 0 {vdd}
vdd_pi3 vdd_pi3 0 {vdd}
vdd_buf3 vdd_buf3 0 {vdd}
vdd_cmp3 vdd_cmp3 0 {vdd}
vdd_ctl vdd 0 {vdd}

* reference from a 50 ohm source with the pad and package
vref src 0 pulse(0 {vdd} {period/4} 80p 80p {period/2-80p} {period})
rsrc src refin 50
xpad refin 0 ref_pad

* band from the search below
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* divider reset
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* start request, retimed by the controller's output register on clk_logic
* The control code raises it in the closed run only. pre_hi is the complement of en.
vstart start 0 0
xen start clk_logic en vdd 0 fl_dff
.ic v(en)=0 v(xen.slave)=0
xpreh pre_hi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpren pre_hi en 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
vprelo pre_lo 0 0

* The open-loop search runs hold vctrl through 1 ohm. The closed run holds it at the lock estimate
* until en rises and then opens the hold (1 Tohm), so vctrl moves on the pump alone.
vhold hold 0 dc 0.8
rhold hold vctrl 1

* code registers
* Each code bit is driven by an inverter from a level that the control code below sets, so a
* code step reaches the interpolator with a register's edge. The levels are the complements of
* the codes 63, 15, 31 and 47, the last window's, which the loop locks with.
.subckt code_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends code_driver
vc00 nc00 0 0
vc01 nc01 0 0
vc02 nc02 0 0
vc03 nc03 0 0
vc04 nc04 0 0
vc05 nc05 0 0
vc10 nc10 0 0
vc11 nc11 0 0
vc12 nc12 0 0
vc13 nc13 0 0
vc14 nc14 0 {vdd}
vc15 nc15 0 {vdd}
vc20 nc20 0 0
vc21 nc21 0 0
vc22 nc22 0 0
vc23 nc23 0 0
vc24 nc24 0 0
vc25 nc25 0 {vdd}
vc30 nc30 0 0
vc31 nc31 0 0
vc32 nc32 0 0
vc33 nc33 0 0
vc34 nc34 0 {vdd}
vc35 nc35 0 0
xc00 nc00 c00 vdd 0 code_driver
xc01 nc01 c01 vdd 0 code_driver
xc02 nc02 c02 vdd 0 code_driver
xc03 nc03 c03 vdd 0 code_driver
xc04 nc04 c04 vdd 0 code_driver
xc05 nc05 c05 vdd 0 code_driver
xc10 nc10 c10 vdd 0 code_driver
xc11 nc11 c11 vdd 0 code_driver
xc12 nc12 c12 vdd 0 code_driver
xc13 nc13 c13 vdd 0 code_driver
xc14 nc14 c14 vdd 0 code_driver
xc15 nc15 c15 vdd 0 code_driver
xc20 nc20 c20 vdd 0 code_driver
xc21 nc21 c21 vdd 0 code_driver
xc22 nc22 c22 vdd 0 code_driver
xc23 nc23 c23 vdd 0 code_driver
xc24 nc24 c24 vdd 0 code_driver
xc25 nc25 c25 vdd 0 code_driver
xc30 nc30 c30 vdd 0 code_driver
xc31 nc31 c31 vdd 0 code_driver
xc32 nc32 c32 vdd 0 code_driver
xc33 nc33 c33 vdd 0 code_driver
xc34 nc34 c34 vdd 0 code_driver
xc35 nc35 c35 vdd 0 code_driver

* trims at mid code
vtrimlo trimlo 0 0
vtrimhi trimhi 0 {vdd}

xlanes refin band0 band1 band2 en pre_hi pre_lo rst
+ c00 c01 c02 c03 c04 c05 trimlo trimlo trimlo trimlo trimhi
+ c10 c11 c12 c13 c14 c15 trimlo trimlo trimlo trimlo trimhi
+ c20 c21 c22 c23 c24 c25 trimlo trimlo trimlo trimlo trimhi
+ c30 c31 c32 c33 c34 c35 trimlo trimlo trimlo trimlo trimhi
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic
+ clk_lane0 clk_lane1 clk_lane2 clk_lane3 dcc_hi0 dcc_hi1 dcc_hi2 dcc_hi3
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp0 vdd_pi1 vdd_buf1 vdd_cmp1
+ vdd_pi2 vdd_buf2 vdd_cmp2 vdd_pi3 vdd_buf3 vdd_cmp3 0 coupe_lanes

.options method=trap klu

.control
save v(vdd) v(band0) v(band1) v(band2) v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(tap7) v(tap8) v(vctrl)
+ v(en) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(vc_lo) v(vc_hi)
+ v(clk_lane0) v(clk_lane1) v(clk_lane2) v(clk_lane3)
+ i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div)
+ i(vdd_pi0) i(vdd_buf0) i(vdd_cmp0) i(vdd_pi1) i(vdd_buf1) i(vdd_cmp1)
+ i(vdd_pi2) i(vdd_buf2) i(vdd_cmp2) i(vdd_pi3) i(vdd_buf3) i(vdd_cmp3)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let target_ps = period*1e12
let pre_lo_v = vsup*4/18
let pre_hi_v = vsup*13/18
let search_v = vsup*5.5/18
let ok = 1
let next_band = 0
let try_band = 0
let try_v = 0
let delay_ps = 0
let ck_edge = 0
let tap_edge = 0
let from_edge = 0
let stage = 0
let mid_delays = vector(8)*0 - 2
let long_band = 8
let long_holds = 0
let short_holds = 0
let chosen = -1
let d_mid = 0
let lock_v = 0
let lock_v_long = 0
let lock_v_short = 0
let search_runs = 0
let level = 0
let reads_long = 0
let q_at = 0
let q_now = 0
let q_before = 0
let bit = 0

* Search the bands as the controller does, through the pattern flops. Band by band from band 0,
* the first band that reads long at the search level is taken if it reads short at the fast preset,
* else the band below. The bands are read in the controller's order, not bisected, because a slow
* band's pattern can alias to short past 1.5 T. A run reads long, as the controller does, when some q_k is 1
* and q_(k+1) is 0, half a period after ck0 edge 3, so the flops' setup time counts as it does in
* the controller. Each lock point is interpolated from the delays of its two runs, read from ck0
* edge 3 to tap 8, following the edge tap by tap. A delay that runs past the end of the run reads
* as unknown (-1).
let phase = 0
while phase < 3
  if phase = 0
    let try_band = next_band
    let try_v = search_v
  end
  if phase = 1
    let try_band = long_band
    let try_v = pre_hi_v
  end
  if phase = 2
    let try_band = long_band - 1
    let try_v = pre_lo_v
  end
  let skip = 0
  if try_band < 0
    let skip = 1
  end
  if try_band > 7
    let skip = 1
  end
  let delay_ps = -1
  if skip = 0
    let level = vsup*(try_band - 2*floor(try_band/2))
    alter vband0 dc = $&level
    let level = vsup*(floor(try_band/2) - 2*floor(try_band/4))
    alter vband1 dc = $&level
    let level = vsup*floor(try_band/4)
    alter vband2 dc = $&level
    alter vhold dc = $&try_v
    tran 4p 7.4n 0 40p
    let search_runs = search_runs + 1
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
      let delay_ps = 1e12*(tap_edge - ck_edge)
    end
    let reads_long = 0
    let q_at = ck_edge + period/2
    let bit = 1
    while bit < 9
      meas tran q_now find v(q$&bit) at=$&q_at
      if bit > 1
        if q_before > half
          if q_now < half
            let reads_long = 1
          end
        end
      end
      let q_before = q_now
      let bit = bit + 1
    end
    destroy all
    echo open loop band $&try_band at $&try_v V: delay $&delay_ps ps, reads long $&reads_long
  end

  * read the bands at the search level from band 0 up, as the controller's search does
  if phase = 0
    let mid_delays[try_band] = delay_ps
    let next_band = try_band + 1
    if reads_long = 1
      let long_band = try_band
      let phase = 1
    end
    if next_band > 7
      let phase = 1
    end
  else

    * interpolate the lock point of the long band toward the fast preset
    if phase = 1
      if skip = 0
        let d_mid = mid_delays[long_band]
        if delay_ps > 0
          if reads_long = 0
            let long_holds = 1
            let lock_v_long = pre_hi_v
            if d_mid > 0
              let lock_v_long = search_v + (d_mid - target_ps)/(d_mid - delay_ps)*(pre_hi_v - search_v)
            end
          end
        end
      end
      let phase = 2
    else

      * and that of the band below toward the slow preset
      if skip = 0
        let d_mid = mid_delays[long_band - 1]
        let short_holds = 1
        let lock_v_short = pre_lo_v
        if delay_ps > 0
          if delay_ps < target_ps
            let short_holds = 0
          else
            let lock_v_short = search_v - (target_ps - d_mid)/(delay_ps - d_mid)*(search_v - pre_lo_v)
          end
        end
      end
      let phase = 3
    end
  end
end

* take the long band if it holds, else the band below, as the controller's close does
if long_holds = 1
  let chosen = long_band
  let lock_v = lock_v_long
else
  if short_holds = 1
    let chosen = long_band - 1
    let lock_v = lock_v_short
  end
end
if chosen < 0
  echo error: no band holds 500 MHz between the presets
  let ok = 0
end
echo band = $&chosen
echo search_lock_estimate_v = $&lock_v

* Refine the lock estimate in the chosen band by the secant through the two nearest runs, so that
* the loop closes near its lock point instead of at the fast preset. The straight line between the
* search level and a preset read 0.94 V at tt where the loop locks at 0.76 V.
let refine_runs = 3
let v_a = search_v
let d_a = mid_delays[chosen]
let v_b = lock_v
let d_b = 0
let refine = 0
let v_next = 0
let level = 0
if chosen >= 0
  let level = vsup*(chosen - 2*floor(chosen/2))
  alter vband0 dc = $&level
  let level = vsup*(floor(chosen/2) - 2*floor(chosen/4))
  alter vband1 dc = $&level
  let level = vsup*floor(chosen/4)
  alter vband2 dc = $&level
end
while refine < refine_runs
  if chosen < 0
    break
  end
  alter vhold dc = $&v_b
  tran 4p 7.4n 0 40p
  let search_runs = search_runs + 1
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
  destroy all
  if tap_edge < 0
    echo error: no tap 8 edge in band $&chosen at $&v_b V
    let ok = 0
    break
  end
  let d_b = 1e12*(tap_edge - ck_edge)
  echo open loop band $&chosen at $&v_b V: delay $&d_b ps
  if abs(d_b - d_a) < 0.01
    break
  end
  let v_next = v_b + (target_ps - d_b)*(v_b - v_a)/(d_b - d_a)
  let v_a = v_b
  let d_a = d_b
  let v_b = v_next
  let refine = refine + 1
end
let lock_v = v_b
echo lock_estimate_v = $&lock_v
echo search_runs = $&search_runs

* Close the loop from the lock estimate: vctrl is held there until the start request, raised at
* 20 ns, brings en up on the next clk_logic edge; pre_hi falls with en, and the hold is released
* on the same step. Locking from the fast preset is the loop bench's row, not this one's. Lock is
* taken as the loop bench defines it, from the last 20 cycles, checked every 10, but at half its
* limits (below). Every pause comes half a period after a ck0 rise, where vctrl is sampled, and
* the lanes step there. Each code holds for 3 cycles, and coupe.lanes measures its last edge and
* how far that edge moved over the last cycle. The windows
* in which every lane crosses an octant hold for 6 cycles, because the mux enables switch
* there and the edge still moved 3.2 ps (tt) and 5.3 ps (ss) in the third cycle.
let window_cycles = 3
let boundary_cycles = 6
let windows = 64
let lock_cycles_max = 250
let judged = 20
let pause = 0
let tc = 0
let tfirst = 0
let locked = 0
let lock_ns = 0
let vctrl_drift_mv = 0
let tap8_spread_ps = 0
let samples_v = vector(20)
let samples_t8 = vector(20)
let n = 0
let at = 0
let steps_from = 0
let k = 0
let lane = 0
let bit = 0
let weight = 0
let code = 0
let cycles_now = 0
let vsample = 0
let t8 = 0
let missing = 0
let closing = ok
if closing = 1
  let level = vsup*(chosen - 2*floor(chosen/2))
  alter vband0 dc = $&level
  let level = vsup*(floor(chosen/2) - 2*floor(chosen/4))
  alter vband1 dc = $&level
  let level = vsup*floor(chosen/4)
  alter vband2 dc = $&level
  alter vhold dc = $&lock_v
  delete all
  stop when time > 20n
  tran 2p 2u 0 20p
  alter vstart dc = $&vsup
  delete all
  stop when v(en) > $&half
  resume
  alter rhold = 1e12
  delete all
  stop when time > 60n
  resume
  meas tran tc when v(ck0)=$&half rise=last
  let tfirst = tc
  let pause = tc + period/2
end

* wait for lock, checking the last 20 cycles every 10
while closing = 1
  let pause = pause + 10*period
  delete all
  stop when time > $&pause
  resume
  let n = 0
  let missing = 0
  while n < judged
    let at = pause - n*period
    meas tran vsample find v(vctrl) at=$&at
    let samples_v[n] = vsample
    let from_edge = at - period
    let t8 = -1
    meas tran t8 when v(tap8)=$&half rise=1 from=$&from_edge to=$&at
    if t8 < from_edge
      let missing = missing + 1
    end
    let samples_t8[n] = t8 - from_edge
    let n = n + 1
  end
  let vctrl_drift_mv = 1e3*(vecmax(samples_v) - vecmin(samples_v))
  let tap8_spread_ps = 1e12*(vecmax(samples_t8) - vecmin(samples_t8))
  let lock_ns = 1e9*(pause - tfirst)
  echo at $&lock_ns ns: vctrl $&vsample V, drift $&vctrl_drift_mv mV, tap8 spread $&tap8_spread_ps ps
  * The deck waits for half the report's limits (2 mV and 10 ps), since the report samples the
  * same cycles at ck0 + T/2 from the written record, where ck0's fall kicks vctrl by up to 0.5 mV
  * at ff: at ff the deck read 1.77 mV where the report read 2.08 mV.
  if vctrl_drift_mv < 1
    if tap8_spread_ps < 5
      if missing = 0
        let locked = 1
        let closing = 0
      end
    end
  end
  if pause - tfirst > lock_cycles_max*period
    echo error: the loop did not lock within $&lock_cycles_max cycles
    let ok = 0
    let closing = 0
  end
end

* step every lane once a window, lane j at code k + 16 j
if locked = 1
  let steps_from = pause
  let k = 0
  while k < windows
    let lane = 0
    while lane < 4
      let code = k + 16*lane
      let code = code - 64*floor(code/64)
      let bit = 0
      let weight = 1
      while bit < 6
        let level = vsup*(1 - floor(code/weight) + 2*floor(code/(2*weight)))
        alter vc$&lane$&bit dc = $&level
        let weight = 2*weight
        let bit = bit + 1
      end
      let lane = lane + 1
    end
    let cycles_now = window_cycles
    if k - 8*floor(k/8) = 0
      let cycles_now = boundary_cycles
    end
    let pause = pause + cycles_now*period
    delete all
    stop when time > $&pause
    resume
    let k = k + 1
  end
  set wr_singlescale
  set wr_vecnames
  wrdata lanes.dat v(vdd) v(ck0) v(tap8) v(vctrl) v(en) v(band0) v(band1) v(band2) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(vc_lo) v(vc_hi) v(clk_lane0) v(clk_lane1) v(clk_lane2) v(clk_lane3) i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_pi0) i(vdd_buf0) i(vdd_cmp0) i(vdd_pi1) i(vdd_buf1) i(vdd_cmp1) i(vdd_pi2) i(vdd_buf2) i(vdd_cmp2) i(vdd_pi3) i(vdd_buf3) i(vdd_cmp3)
end

echo lock_ns = $&lock_ns
echo vctrl_drift_mv = $&vctrl_drift_mv
echo tap8_spread_ps = $&tap8_spread_ps
echo locked = $&locked
let steps_from_ns = 1e9*steps_from
echo steps_from_ns = $&steps_from_ns
echo window_cycles = $&window_cycles
echo boundary_cycles = $&boundary_cycles
echo windows = $&windows
.endc

.end
