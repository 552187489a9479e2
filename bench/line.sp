Drawn delay line alone at its 500 MHz lock point
.include spice/coupe_dll.spice
.include spice/refrx.spice
.include spice/fl_dff.spice
.include spice/pfd.spice
.include spice/div8.spice

.param period=2n band=0 vc=0.4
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

* line with the loads of its placement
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

* detector held off, its inputs on ck0 and tap 8
xpfd ck0 tap8 0 up upb dn dnb early late vdd 0 pfd

* band and vctrl from the search below
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vvctrl vctrl 0 {vc}

.options method=trap klu

.control
save v(ck0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* declare results before the first run, so they outlive each run's plot
let half = vsup/2
let target_ps = period*1e12
let pre_lo_v = vsup*4/18
let pre_hi_v = vsup*13/18
let lo = 0
let hi = 7
let try_band = 0
let try_v = 0
let v_long = pre_lo_v
let d_long = -1
let delays = vector(8)*0 - 1
let v_short = pre_hi_v
let d_short = -1
let aims = 0
let searching = 1
let ok = 1
let delay_ps = 0
let ck_edge = 0
let tap_edge = 0
let from_edge = 0
let stage = 0
let edges = vector(9)*0
let interval = 0
let worst = 0
let spacing = 0

* The delay is read from ck0 edge 3 to tap 8, following the edge tap by tap. The first rising
* edge through a stage is late, because the first fall of its node drives the floating bank
* plates of the off units below vss, where the switch junctions clamp them. At ss in band 0 the
* first pulse dies out before tap 7, so edge 2 is still the first edge there. The first band that
* is long at the slow preset is the controller's choice, found by bisection at that preset. Then
* vctrl moves by false position between the presets until the delay is within 0.2 ps of a
* period, and the last run gives the taps. A delay that runs past the end of a run reads as
* unknown (-1) but long.
while searching = 1
  if lo < hi
    let try_band = floor((lo + hi)/2)
    let try_v = pre_lo_v
  else
    let try_band = lo
    let try_v = pre_hi_v
    if d_short > 0
      let try_v = (v_long + v_short)/2
      if d_long > 0
        let try_v = v_short + (target_ps - d_short)*(v_long - v_short)/(d_long - d_short)
      end
    end
    let aims = aims + 1
  end

  alterparam band = $&try_band
  alterparam vc = $&try_v
  reset
  tran 4p 7.4n 0 10p
  meas tran ck_edge when v(ck0)=$&half rise=3
  let edges[0] = ck_edge
  let tap_edge = ck_edge
  let stage = 1
  while stage < 9
    let from_edge = tap_edge
    meas tran tap_edge when v(tap$&stage)=$&half rise=1 from=$&from_edge
    if tap_edge = from_edge
      let tap_edge = -1
      let stage = 9
    else
      let edges[stage] = tap_edge
    end
    let stage = stage + 1
  end
  let delay_ps = -1
  if tap_edge > 0
    let delay_ps = 1e12*(tap_edge - ck_edge)
  end
  destroy all
  echo band $&try_band at $&try_v V: delay $&delay_ps ps

  * narrow the band bisection
  if lo < hi
    if delay_ps > target_ps
      let hi = try_band
    else
      if delay_ps < 0
        let hi = try_band
      else
        let lo = try_band + 1
      end
    end
    let delays[try_band] = delay_ps
    if lo = hi
      let d_long = delays[lo]
    end
  else

    * or narrow the bracket of the lock point
    if delay_ps < 0
      let v_long = try_v
      let d_long = -1
    else
      if delay_ps > target_ps
        let v_long = try_v
        let d_long = delay_ps
      else
        let v_short = try_v
        let d_short = delay_ps
      end
      if abs(delay_ps - target_ps) < 0.2
        let searching = 0
      end
    end
    if try_v = pre_hi_v
      if delay_ps > target_ps
        echo error: band $&try_band is still long at the fast preset
        let ok = 0
        let searching = 0
      end
    end
    if aims > 8
      echo error: the delay is $&delay_ps ps after $&aims aims
      let ok = 0
      let searching = 0
    end
  end
end

* spacing around the circle of taps, tap 1 of the next cycle closing it
if ok = 1
  echo band = $&try_band
  echo vctrl_v = $&try_v
  echo delay_ps = $&delay_ps
  let stage = 1
  while stage < 9
    if stage < 8
      let interval = 1e12*(edges[stage + 1] - edges[stage])
    else
      let interval = 1e12*(edges[1] + period - edges[8])
    end
    let spacing = interval - target_ps/8
    if abs(spacing) > abs(worst)
      let worst = spacing
    end
    echo interval $&stage to next: $&interval ps, $&spacing ps from T/8
    let stage = stage + 1
  end
  let spacing = abs(worst)
  echo spacing_error_ps = $&spacing
else
  echo error: no lock point was found
end
quit
.endc
.end
