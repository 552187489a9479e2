Divide-by-eight timing and power

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

.param period=2n edge=75p release=4n

* ck0 source and kit inverter driver
Vclk clk_src 0 PULSE({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Xclk_drv_n clk clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
Xclk_drv_p clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
Xclk_wire clk 0 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3

* reset pulse at start, through a kit inverter
Vrst rst_src 0 PWL(0 0 {release} 0 {release+edge} {vdd})
Xrst_drv_n rst rst_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
Xrst_drv_p rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26

* divider under test and the logic clock tree input
Xdut clk rst out vdd_dut 0 div8
Xclk_tree out 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

.options method=trap
.control
set num_threads=1

* run at 500 MHz
reset
tran 1p 75n 0 5p
set base = $curplot
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran released when v(rst)=$half fall=1
meas tran in_first when v(clk)=$half rise=5 td=$&released
meas tran in_last when v(clk)=$half rise=21 td=$&released
meas tran edge_nine when v(clk)=$half rise=9 td=$&released
meas tran out_rise when v(out)=$half rise=2 td=$&released
meas tran out_fall when v(out)=$half fall=2 td=$&released
meas tran out_next when v(out)=$half rise=4 td=$&released
meas tran reset_level max v(out) from=1n to=$&released
meas tran out_high max v(out) from=$&out_rise to=$&out_next
meas tran out_low min v(out) from=$&out_rise to=$&out_next
meas tran dut_current avg i(Vdut) from=$&out_rise to=$&out_next
let in_period = (in_last - in_first) / 16
let out_period = (out_next - out_rise) / 2
let ratio = out_period / in_period
let duty_pct = 100 * (out_fall - out_rise) / out_period
let clk_to_out_ps = (out_rise - edge_nine) * 1e12
let power_mw = -dut_current * v(vdd)[0] * 1e3
let swing_pct = 100 * (out_high - out_low) / v(vdd)[0]

* step the input up from 750 MHz until the count breaks
let fmax = 0
let broken = 0
let step = 0
while step < 20
  if broken eq 0
    let freq = 750e6 + 250e6 * step
    let try_period = 1 / freq
    let try_edge = try_period / 10
    if try_edge gt 75p
      let try_edge = 75p
    end
    let try_release = 2 * try_period
    let try_stop = try_release + 30 * try_period + 2n
    let try_max = try_period / 50
    let try_grid = try_period / 20
    alterparam period = $&try_period
    alterparam edge = $&try_edge
    alterparam release = $&try_release
    reset
    tran $&try_max $&try_stop 0 $&try_max
    set run = $curplot
    linearize v(out) v(clk)
    set grid = $curplot

    * find the rising crossings of out after release
    * A loop over the waveform stands in for meas here, so a broken count can't fail a measure.
    let vo = v(out)
    let tm = time
    let threshold = {$base}.half
    let start = {$base}.try_release
    let points = length(tm)
    let crossing = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    let i = 1
    while i < points
      if vo[i - 1] lt threshold
        if vo[i] ge threshold
          if tm[i] gt start
            let crossing = crossing + 1
            let t_cross = tm[i - 1] + (tm[i] - tm[i - 1]) * (threshold - vo[i - 1]) / (vo[i] - vo[i - 1])
            if crossing eq 2
              let t2 = t_cross
            end
            if crossing eq 3
              let t3 = t_cross
            end
            if crossing eq 4
              let t4 = t_cross
            end
          end
        end
      end
      let i = i + 1
    end
    let period_a = (t3 - t2) / {$base}.try_period
    let period_b = (t4 - t3) / {$base}.try_period
    setplot $base
    let period_a = {$grid}.period_a
    let period_b = {$grid}.period_b
    if abs(period_a - 8) lt 0.08
      if abs(period_b - 8) lt 0.08
        let fmax = freq
      else
        let broken = 1
      end
    else
      let broken = 1
    end
    destroy $grid
    destroy $run
    echo "sweep $&freq Hz: out periods $&period_a and $&period_b input periods"
  end
  let step = step + 1
end
let fmax_mhz = fmax / 1e6

* report
echo "ratio = $&ratio"
echo "duty_pct = $&duty_pct"
echo "clk_to_out_ps = $&clk_to_out_ps"
echo "power_mw = $&power_mw"
echo "fmax_mhz = $&fmax_mhz"
echo "swing_pct = $&swing_pct"
echo "reset_level_v = $&reset_level"
.endc

.end
