Delay line tuning range as placed, every band at the preset levels

* supplies
vsupply_rx vdd_rx 0 {vdd}
vsupply_line vdd_line 0 {vdd}
vsupply_loads vdd_loads 0 {vdd}

* 50 ohm source with the pad and package
* The sweep sets the period of each band's run.
vsource source 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
rsource source in 50
cpad in 0 0.5p

xrx in ck0 vdd_rx 0 refrx
cw_ck0 ck0 0 30f $ 300 um trunk at 0.1 fF/um

* line under test, vctrl and bands from the bench
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line 0 dline

* vctrl steps through its levels, set by the sweep
vvctrl vctrl 0 pwl(0 {vdd/2} 1u {vdd/2})
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* tap trunks
cw_tap1 tap1 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap2 tap2 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap3 tap3 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap4 tap4 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap5 tap5 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap6 tap6 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap7 tap7 0 30f $ 300 um trunk at 0.1 fF/um
cw_tap8 tap8 0 30f $ 300 um trunk at 0.1 fF/um

* four lane interpolators, code 0
xpi1 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 pi1_out pi1_outb vdd_loads 0 pi
xpi2 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 pi2_out pi2_outb vdd_loads 0 pi
xpi3 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 pi3_out pi3_outb vdd_loads 0 pi
xpi4 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 pi4_out pi4_outb vdd_loads 0 pi

* false-lock flops on ck0
xflop1 tap1 ck0 q1 vdd_loads 0 fl_dff
xflop2 tap2 ck0 q2 vdd_loads 0 fl_dff
xflop3 tap3 ck0 q3 vdd_loads 0 fl_dff
xflop4 tap4 ck0 q4 vdd_loads 0 fl_dff
xflop5 tap5 ck0 q5 vdd_loads 0 fl_dff
xflop6 tap6 ck0 q6 vdd_loads 0 fl_dff
xflop7 tap7 ck0 q7 vdd_loads 0 fl_dff
xflop8 tap8 ck0 q8 vdd_loads 0 fl_dff

* PFD held off and divider held in reset, both still clocked by ck0
xpfd ck0 tap8 0 up upb dn dnb vdd_loads 0 pfd
xdiv ck0 vdd_loads clk_logic vdd_loads 0 div8

.options method=trap noinit

.control
set num_threads=1
save v(ck0) v(tap8) v(vctrl) v(vdd_line)

* declare results before the first run, so they outlive each run's plot
let supply = 0
let half = 0
let scale = 0
let lo_end = 0
let hi_end = 0
let span = 0
let pre_hi_v = 0
let pre_lo_v = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let level5 = 0
let level6 = 0
let level7 = 0
let d_hi = vector(8)
let d_lo = vector(8)
let curve = vector(48)
let edge_skew_ps = 0
let band = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let level = 0
let bound = 0
let low_time = 0
let slot = 0
let high_time = 0
let stop = 0
let step0 = 0
let step1 = 0
let step2 = 0
let step3 = 0
let step4 = 0
let step5 = 0
let step6 = 0
let ramp0 = 0
let ramp1 = 0
let ramp2 = 0
let ramp3 = 0
let ramp4 = 0
let ramp5 = 0
let ramp6 = 0
let attempt = 0
let valid = 0
let point = 0
let fall_edge = 0
let rise_edge = 0
let deadline = 0
let rise_ps = 0
let fall_ps = 0
let delay = 0
let upper = 0
let shared = 0
let width = 0
let width_next = 0
let share = 0
let overlap_pct = 0
let fmin_mhz = 0
let fmax_mhz = 0
let value = 0

* derive the levels from the supply
op
let supply = v(vdd_line)
destroy $curplot
let half = supply/2
let scale = supply/1.8
let lo_end = 0.35*scale
let hi_end = supply - 0.45*scale
let span = hi_end - lo_end
let pre_lo_v = lo_end + 0.05*span
let pre_hi_v = hi_end - 0.05*span
let level0 = 0.35*scale
let level1 = 0.55*scale
let level2 = 0.75*scale
let level3 = 0.95*scale
let level4 = 1.15*scale
let level5 = 1.35*scale
let level6 = pre_hi_v
let level7 = pre_lo_v

* run each band once through its eight vctrl levels
* The first rising edge is skipped because the floating bottom plates of the
* switched-off bank settle on it. Level k then takes falling edge k + 1 and
* rising edge k + 2, and vctrl steps once both have left tap8. The bound on
* the line delay is 1.3 times the slowest delay of the band below plus 0.3 ns
* (3 ns for band 0), and a band whose delay overruns it runs again with a
* 10 ns bound. The low time grows with the bound because a shorter one lets
* the rising edge catch the unsettled tail of the falling edge (47 ps early
* with 1 ns at band 7, tt).
foreach b 0 1 2 3 4 5 6 7
  let band = $b
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  let level = bit0*supply
  alter vband0 dc = $&level
  let level = bit1*supply
  alter vband1 dc = $&level
  let level = bit2*supply
  alter vband2 dc = $&level

  let bound = 3e-9
  if band > 0
    let bound = 1.3e-12*curve[6*band - 6] + 0.3e-9
  end
  let attempt = 0
  let valid = 0
  while attempt < 2
    if valid = 0
      let low_time = 0.5*bound + 0.5e-9
      let slot = low_time + bound + 1.2e-9
      let high_time = slot - low_time - 80e-12
      alter vsource pulse = [ 0 $&supply 1n 80p 80p $&high_time $&slot ]
      let step0 = 1.2e-9 + slot + bound
      let step1 = step0 + slot
      let step2 = step1 + slot
      let step3 = step2 + slot
      let step4 = step3 + slot
      let step5 = step4 + slot
      let step6 = step5 + slot
      let ramp0 = step0 + 0.1e-9
      let ramp1 = step1 + 0.1e-9
      let ramp2 = step2 + 0.1e-9
      let ramp3 = step3 + 0.1e-9
      let ramp4 = step4 + 0.1e-9
      let ramp5 = step5 + 0.1e-9
      let ramp6 = step6 + 0.1e-9
      alter vvctrl pwl = [ 0 $&level0 $&step0 $&level0 $&ramp0 $&level1 $&step1 $&level1 $&ramp1 $&level2 $&step2 $&level2 $&ramp2 $&level3 $&step3 $&level3 $&ramp3 $&level4 $&step4 $&level4 $&ramp4 $&level5 $&step5 $&level5 $&ramp5 $&level6 $&step6 $&level6 $&ramp6 $&level7 ]
      let stop = step6 + slot + 0.1e-9
      tran 5p $&stop

      let valid = 1
      let point = 0
      while point < 8
        let fall_edge = point + 1
        let rise_edge = point + 2
        let deadline = step0 + point*slot
        meas tran ck_fall when v(ck0)=$&half fall=$&fall_edge
        meas tran tap_fall when v(tap8)=$&half fall=$&fall_edge
        meas tran ck_rise when v(ck0)=$&half rise=$&rise_edge
        meas tran tap_rise when v(tap8)=$&half rise=$&rise_edge
        if tap_rise > deadline
          let valid = 0
        end
        if tap_fall > deadline
          let valid = 0
        end
        let rise_ps = 1e12*(tap_rise - ck_rise)
        let fall_ps = 1e12*(tap_fall - ck_fall)
        let delay = (rise_ps + fall_ps)/2
        echo band $b level $&point rise $&rise_ps fall $&fall_ps
        if abs(rise_ps - fall_ps) > edge_skew_ps
          let edge_skew_ps = abs(rise_ps - fall_ps)
        end
        if point < 6
          let curve[6*band + point] = delay
        end
        if point = 6
          let d_hi[band] = delay
        end
        if point = 7
          let d_lo[band] = delay
        end
        let point = point + 1
      end
      destroy $curplot
      if valid = 0
        echo band $b overran its delay bound, running again
        let bound = 10e-9
      end
    end
    let attempt = attempt + 1
  end
end

* band overlap, as a share of the narrower band
let overlap_pct = 1000
let band = 0
while band < 7
  let upper = band + 1
  let shared = d_lo[band] - d_hi[upper]
  let width = d_lo[band] - d_hi[band]
  let width_next = d_lo[upper] - d_hi[upper]
  if width_next < width
    let width = width_next
  end
  let share = 100*shared/width
  if share < overlap_pct
    let overlap_pct = share
  end
  let band = band + 1
end

let fmin_mhz = 1e6/d_lo[7]
let fmax_mhz = 1e6/d_hi[0]
echo "pre_hi_v = $&pre_hi_v"
echo "pre_lo_v = $&pre_lo_v"
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap_pct"
echo "edge_skew_ps = $&edge_skew_ps"
foreach b 0 1 2 3 4 5 6 7
  let band = $b
  let value = d_hi[band]
  echo "d_b{$b}_hi_ps = $&value"
  let value = d_lo[band]
  echo "d_b{$b}_lo_ps = $&value"
  foreach k 0 1 2 3 4 5
    let value = curve[6*band + $k]
    echo "curve_b{$b}_v{$k}_ps = $&value"
  end
end
.endc

.end
