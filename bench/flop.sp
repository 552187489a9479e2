Tap flop timing and power

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* ck0 rises at 1 ns + k * 2 ns at the source, d changes at t1..t10
.param period=2n edge=80p
.param t1=2.4n t2=6.4n t3=14n t4=16n t5=18n t6=20n t7=22n t8=24n t9=26n t10=28n

* clock source and kit inverter driver
Vclk clk_src 0 PULSE({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Xclk_drv_n clk_net clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
Xclk_drv_p clk_net clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
Xclk_wire clk_net 0 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3
Vclk_sense clk_net clk 0

* data source, inverted by its kit inverter driver
Vd d_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd}
+ {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd}
+ {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd} {t9} {vdd} {t9+edge} 0 {t10} 0 {t10+edge} {vdd})
Xd_drv_n d_net d_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
Xd_drv_p d_net d_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
Xd_wire d_net 0 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3
Vd_sense d_net d 0

* flop under test
Xdut d clk q vdd_dut 0 fl_dff

* synchroniser input and route
Xsync_n sync q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
Xsync_p sync q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 AS=0.1856 AD=0.1856 PS=1.86 PD=1.86
Xq_wire q 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

.options method=trap
.control
set num_threads=1

* run once with wide margins, then toggle d at 250 MHz for power
reset
tran 1p 30n 0 5p
set base = $curplot
let half = v(vdd)[0] / 2
let vlow = v(vdd)[0] * 0.1
let vhigh = v(vdd)[0] * 0.9
set half = "$&half"
meas tran e1 when v(clk)=$half rise=2
meas tran e3 when v(clk)=$half rise=4
meas tran q_rise when v(q)=$half rise=1 td=2.5n
meas tran q_fall when v(q)=$half fall=1 td=6.5n
let nominal_rise = q_rise - e1
let nominal_fall = q_fall - e3
let clk_to_q = (nominal_rise + nominal_fall) / 2
meas tran d_rise when v(d)=$half rise=1 td=2n
meas tran d_fall when v(d)=$half fall=1 td=6n
let setup_rise = e1 - d_rise
let setup_fall = e3 - d_fall

meas tran d_r10 when v(d)=$&vlow rise=1 td=2n
meas tran d_r90 when v(d)=$&vhigh rise=1 td=2n
meas tran clk_r10 when v(clk)=$&vlow rise=2
meas tran clk_r90 when v(clk)=$&vhigh rise=2
let d_slew = d_r90 - d_r10
let clk_slew = clk_r90 - clk_r10

meas tran d_charge_rise integ i(Vd_sense) from=2.3n to=2.9n
meas tran d_charge_fall integ i(Vd_sense) from=6.3n to=6.9n
let d_cap = (abs(d_charge_rise) + abs(d_charge_fall)) / (2 * v(vdd)[0])
meas tran clk_charge integ i(Vclk_sense) from=12.8n to=13.4n
let clk_cap = abs(clk_charge) / v(vdd)[0]

meas tran dut_current avg i(Vdut) from=13.5n to=29.5n
let power = -dut_current * v(vdd)[0]

* bisect setup, d rising before e1 and falling before e3
* A missed capture is taken on the next edge, so q always crosses and every measure succeeds.
let pass_rise = 600p
let pass_fall = 600p
let fail_rise = -300p
let fail_fall = -300p
alterparam t3 = 40n
alterparam t4 = 41n
alterparam t5 = 42n
alterparam t6 = 43n
alterparam t7 = 44n
alterparam t8 = 45n
alterparam t9 = 46n
alterparam t10 = 47n
let step = 0
while step < 10
  let try_rise = (pass_rise + fail_rise) / 2
  let try_fall = (pass_fall + fail_fall) / 2
  let time_rise = 3n - try_rise
  let time_fall = 7n - try_fall
  alterparam t1 = $&time_rise
  alterparam t2 = $&time_fall
  reset
  tran 1p 12n 0 5p
  meas tran e1 when v(clk)=$half rise=2
  meas tran e3 when v(clk)=$half rise=4
  meas tran q_rise when v(q)=$half rise=1 td=2.5n
  meas tran q_fall when v(q)=$half fall=1 td=6.5n
  meas tran d_rise when v(d)=$half rise=1 td=2n
  meas tran d_fall when v(d)=$half fall=1 td=6n
  set run = $curplot
  setplot $base
  let delay_rise = {$run}.q_rise - {$run}.e1
  let delay_fall = {$run}.q_fall - {$run}.e3
  if delay_rise le 1.1 * nominal_rise
    let pass_rise = try_rise
    let setup_rise = {$run}.e1 - {$run}.d_rise
  else
    let fail_rise = try_rise
  end
  if delay_fall le 1.1 * nominal_fall
    let pass_fall = try_fall
    let setup_fall = {$run}.e3 - {$run}.d_fall
  else
    let fail_fall = try_fall
  end
  destroy $run
  echo "setup step $&step: rise $&setup_rise fall $&setup_fall"
  let step = step + 1
end

* bisect hold, d falling after e1 and rising after e3
* A missed zero at e3 leaves q high until d falls again before e5.
let pass_rise = 600p
let pass_fall = 600p
let fail_rise = -300p
let fail_fall = -300p
let try_rise = 600p
let try_fall = 600p
let step = -1
while step < 10
  if step ge 0
    let try_rise = (pass_rise + fail_rise) / 2
    let try_fall = (pass_fall + fail_fall) / 2
  end
  let time_2 = 3n + try_rise
  let time_5 = 7n + try_fall
  alterparam t1 = 2n
  alterparam t2 = $&time_2
  alterparam t3 = 4n
  alterparam t4 = 6n
  alterparam t5 = $&time_5
  alterparam t6 = 10n
  reset
  tran 1p 12.5n 0 5p
  meas tran e1 when v(clk)=$half rise=2
  meas tran e3 when v(clk)=$half rise=4
  meas tran q_rise when v(q)=$half rise=1 td=2.5n
  meas tran q_fall when v(q)=$half fall=1 td=6.5n
  meas tran d_fall when v(d)=$half fall=1 td=2.5n
  meas tran d_rise when v(d)=$half rise=1 td=6.5n
  set run = $curplot
  setplot $base
  let delay_rise = {$run}.q_rise - {$run}.e1
  let delay_fall = {$run}.q_fall - {$run}.e3

  * take this pattern's own clk-to-q from the first pass, at 600 ps of hold
  if step lt 0
    let hold_nominal_rise = delay_rise
    let hold_nominal_fall = delay_fall
    let hold_rise = {$run}.d_fall - {$run}.e1
    let hold_fall = {$run}.d_rise - {$run}.e3
  else
    if delay_rise le 1.1 * hold_nominal_rise
      let pass_rise = try_rise
      let hold_rise = {$run}.d_fall - {$run}.e1
    else
      let fail_rise = try_rise
    end
    if delay_fall le 1.1 * hold_nominal_fall
      let pass_fall = try_fall
      let hold_fall = {$run}.d_rise - {$run}.e3
    else
      let fail_fall = try_fall
    end
    echo "hold step $&step: rise $&hold_rise fall $&hold_fall"
  end
  destroy $run
  let step = step + 1
end

* report
let clk_to_q_ps = clk_to_q * 1e12
let setup_ps = setup_rise * 1e12
if setup_fall gt setup_rise
  let setup_ps = setup_fall * 1e12
end
let hold_ps = hold_rise * 1e12
if hold_fall gt hold_rise
  let hold_ps = hold_fall * 1e12
end
let d_cap_ff = d_cap * 1e15
let clk_cap_ff = clk_cap * 1e15
let d_slew_ps = d_slew * 1e12
let clk_slew_ps = clk_slew * 1e12
let power_mw = power * 1e3
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "d_cap_ff = $&d_cap_ff"
echo "clk_cap_ff = $&clk_cap_ff"
echo "d_slew_ps = $&d_slew_ps"
echo "clk_slew_ps = $&clk_slew_ps"
echo "power_mw = $&power_mw"
.endc

.end
