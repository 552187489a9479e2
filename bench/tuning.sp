Delay line tuning range as placed, rising-edge delay at the preset levels
.include spice/coupe_dll.spice

* supplies
vsupply_rx vdd_rx 0 {vdd}
vsupply_line vdd_line 0 {vdd}
vsupply_loads vdd_loads 0 {vdd}

* 50 ohm source with the pad and package
* The sweep sets the period of each band's run.
vsource source 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
rsource source in 50
xpad in 0 ref_pad
xrx in ck0 vdd_rx 0 refrx

* line under test, vctrl and bands from the sweep
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line 0 dline
vvctrl vctrl 0 pwl(0 {vdd/2} 1u {vdd/2})
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* trunks, reference wire and four lane inputs
xloads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd_loads 0 line_loads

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
xpfd ck0 tap8 0 up upb dn dnb early late vdd_loads 0 pfd
xdiv ck0 vdd_loads clk_logic vdd_loads 0 div8

.options method=trap noinit klu

.control
set num_threads=1
save v(ck0) v(tap1) v(tap8) v(vdd_line) i(vsupply_line)

* declare results before the first run, so they outlive each run's plot
let supply = 0
let half = 0
let scale = 0
let lo_end = 0
let hi_end = 0
let span = 0
let pre_hi_v = 0
let pre_lo_v = 0
let levels = vector(4)
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let d_hi = vector(8)
let d_lo = vector(8)
let curve = vector(32)
let split_curve = vector(32)
let lock_curve = vector(4)
let split_max_ps = -1e6
let split_min_ps = 1e6
let duty_max_pct = 0
let duty_min_pct = 100
let period_ps = 2000
let lock_band = -1
let lock_vctrl_v = 0
let lock_delay_ps = 0
let lock_gain_ps_per_v = 0
let stage1_error_ps = 0
let line_power_mw = 0
let window_start = 0
let gain_step = 0.025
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
let ramp0 = 0
let ramp1 = 0
let ramp2 = 0
let attempt = 0
let valid = 0
let point = 0
let fall_edge = 0
let rise_edge = 0
let deadline = 0
let rise_ps = 0
let fall_ps = 0
let split_ps = 0
let duty_pct = 0
let upper = 0
let shared = 0
let width = 0
let width_next = 0
let share = 0
let overlap_pct = 0
let fmin_mhz = 0
let fmax_mhz = 0
let value = 0
let fraction = 0

* derive the preset levels from the supply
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
let levels[0] = pre_hi_v
let levels[1] = (2*pre_hi_v + pre_lo_v)/3
let levels[2] = (pre_hi_v + 2*pre_lo_v)/3
let levels[3] = pre_lo_v

* run each band once from the fast to the slow preset, then the lock band around its lock point
* The first rising edge is skipped because the floating bottom plates of the switched-off bank
* settle on it. Level k then takes falling edge k + 1 and rising edge k + 2, and vctrl steps
* once both have left tap8. The low time is about half the line delay, as in lock, because a
* shorter one lets the rising edge catch the unsettled tail of the falling edge. The bound on
* the delay is 1.3 times the slow end of the band below plus 0.3 ns, and a band that overruns
* it runs again with a 10 ns bound.
foreach b 0 1 2 3 4 5 6 7 8
  let band = $b
  if band = 8
    let band = lock_band
  end
  if band >= 0
    let bit2 = floor(band/4)
    let bit1 = floor((band - 4*bit2)/2)
    let bit0 = band - 4*bit2 - 2*bit1
    let level = bit0*supply
    alter vband0 dc = $&level
    let level = bit1*supply
    alter vband1 dc = $&level
    let level = bit2*supply
    alter vband2 dc = $&level

    let level0 = levels[0]
    let level1 = levels[1]
    let level2 = levels[2]
    let level3 = levels[3]
    let bound = 3e-9
    if $b = 8
      let level0 = lock_vctrl_v + gain_step
      let level1 = lock_vctrl_v
      let level2 = lock_vctrl_v - gain_step
      let level3 = lock_vctrl_v - 2*gain_step
      let bound = 1.3e-12*d_lo[band] + 0.3e-9
    else
      if band > 0
        let bound = 1.3e-12*d_lo[band - 1] + 0.3e-9
      end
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
        let ramp0 = step0 + 0.1e-9
        let ramp1 = step1 + 0.1e-9
        let ramp2 = step2 + 0.1e-9
        alter vvctrl pwl = [ 0 $&level0 $&step0 $&level0 $&ramp0 $&level1 $&step1 $&level1 $&ramp1 $&level2 $&step2 $&level2 $&ramp2 $&level3 ]
        let stop = step2 + slot + 0.1e-9
        tran 20p $&stop

        let valid = 1
        let point = 0
        while point < 4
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
          let split_ps = rise_ps - fall_ps
          let duty_pct = 50 - 100*split_ps/rise_ps
          echo run $b band $&band level $&point rise $&rise_ps fall $&fall_ps split $&split_ps
          if $b < 8
            let curve[4*band + point] = rise_ps
            let split_curve[4*band + point] = split_ps
            if split_ps > split_max_ps
              let split_max_ps = split_ps
            end
            if split_ps < split_min_ps
              let split_min_ps = split_ps
            end
            if duty_pct > duty_max_pct
              let duty_max_pct = duty_pct
            end
            if duty_pct < duty_min_pct
              let duty_min_pct = duty_pct
            end
            if point = 0
              let d_hi[band] = rise_ps
            end
            if point = 3
              let d_lo[band] = rise_ps
            end
          else
            let lock_curve[point] = rise_ps
            if point = 1
              meas tran tap1_rise when v(tap1)=$&half rise=$&rise_edge
              let stage1_error_ps = 1e12*((tap1_rise - ck_rise) - (tap_rise - tap1_rise)/7)

              * charge of one rising and one falling edge through the line, as a 500 MHz power
              let window_start = step0 + 0.1e-9
              meas tran line_charge integ i(vsupply_line) from=$&window_start to=$&deadline
              let line_power_mw = -1e3*supply*line_charge*1e12/period_ps
            end
          end
          let point = point + 1
        end
        destroy $curplot
        if valid = 0
          echo run $b overran its delay bound, running again
          let bound = 10e-9
        end
      end
      let attempt = attempt + 1
    end
  end

  * after band 7, find the band the search chooses for 500 MHz and its lock point
  * The search takes the first band whose slow preset reads long.
  if $b = 7
    let band = 7
    while band >= 0
      if d_lo[band] > period_ps
        let lock_band = band
      end
      let band = band - 1
    end
    if lock_band >= 0
      let lock_vctrl_v = levels[0]
      let point = 0
      while point < 3
        let value = curve[4*lock_band + point]
        let upper = curve[4*lock_band + point + 1]
        if value <= period_ps
          if upper > period_ps
            let fraction = (period_ps - value)/(upper - value)
            let lock_vctrl_v = levels[point] + fraction*(levels[point + 1] - levels[point])
          end
        end
        let point = point + 1
      end
    end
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

* delay gain at the 500 MHz lock point, central difference over 2 x 25 mV
let lock_delay_ps = lock_curve[1]
let lock_gain_ps_per_v = (lock_curve[0] - lock_curve[2])/(2*gain_step)

let fmin_mhz = 1e6/d_lo[7]
let fmax_mhz = 1e6/d_hi[0]
echo "pre_hi_v = $&pre_hi_v"
echo "pre_lo_v = $&pre_lo_v"
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap_pct"
echo "split_max_ps = $&split_max_ps"
echo "split_min_ps = $&split_min_ps"
echo "tap8_duty_min_pct = $&duty_min_pct"
echo "tap8_duty_max_pct = $&duty_max_pct"
echo "lock_band = $&lock_band"
echo "lock_vctrl_v = $&lock_vctrl_v"
echo "lock_delay_ps = $&lock_delay_ps"
echo "lock_gain_ps_per_v = $&lock_gain_ps_per_v"
echo "stage1_error_ps = $&stage1_error_ps"
echo "line_power_mw = $&line_power_mw"
foreach k 0 1 2 3
  let value = levels[$k]
  echo "curve_v{$k}_v = $&value"
end
foreach b 0 1 2 3 4 5 6 7
  let band = $b
  let value = d_hi[band]
  echo "d_b{$b}_hi_ps = $&value"
  let value = d_lo[band]
  echo "d_b{$b}_lo_ps = $&value"
  foreach k 0 1 2 3
    let value = curve[4*band + $k]
    echo "curve_b{$b}_v{$k}_ps = $&value"
  end

  * tap 8's rise less fall in this band, at each level and as their mean
  let value = 0
  foreach k 0 1 2 3
    let split_ps = split_curve[4*band + $k]
    echo "split_b{$b}_v{$k}_ps = $&split_ps"
    let value = value + split_ps/4
  end
  echo "split_b{$b}_ps = $&value"
end
.endc

.end
