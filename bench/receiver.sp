Reference receiver at 500 MHz from a 50 ohm source
.include spice/coupe_dll.spice

* supplies
vsupply_rx vdd_rx 0 {vdd}
vsupply_load vdd_load 0 {vdd}

* 50 ohm source with the pad and package
vsource source 0 pulse(0 {vdd} 0.5n 80p 80p 920p 2n)
rsource source in 50
xpad in 0 ref_pad

xrx in ck0 vdd_rx 0 refrx

* tap 0 loads
* The receiver drives the line's input node with its tuning loads and stage 1, the detector's
* input buffer, the flop clocks, the divider and the reference wire, as in the loop. vctrl sits at
* mid-range in band 2, where the tt loop locks at 500 MHz.
vvctrl vctrl 0 {0.85*vdd/1.8}
xline ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl 0 vdd_load 0 vdd_load 0 dline
xloads ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd_load 0 line_loads
xflop1 tap1 ck0 q1 vdd_load 0 fl_dff
xflop2 tap2 ck0 q2 vdd_load 0 fl_dff
xflop3 tap3 ck0 q3 vdd_load 0 fl_dff
xflop4 tap4 ck0 q4 vdd_load 0 fl_dff
xflop5 tap5 ck0 q5 vdd_load 0 fl_dff
xflop6 tap6 ck0 q6 vdd_load 0 fl_dff
xflop7 tap7 ck0 q7 vdd_load 0 fl_dff
xflop8 tap8 ck0 q8 vdd_load 0 fl_dff
xdiv ck0 rst clk_logic vdd_load 0 div8
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xpfd ck0 tap8 0 up upb dn dnb early late vdd_load 0 pfd

.options method=trap

.control
set num_threads=1
tran 2p 18.5n

let supply = v(vdd_rx)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* find the worst duty over six cycles
let duty_pct = 50
foreach k 3 4 5 6 7 8
  meas tran up when v(ck0)=$&half rise=$k
  meas tran down when v(ck0)=$&half fall=$k
  let next = $k + 1
  meas tran up_next when v(ck0)=$&half rise=$&next
  let duty = 100*(down - up)/(up_next - up)
  echo cycle $k duty $&duty
  if abs(duty - 50) > abs(duty_pct - 50)
    let duty_pct = duty
  end
end

* measure delay and edges on cycle 5
meas tran in_up when v(in)=$&half rise=5
meas tran out_up when v(ck0)=$&half rise=5
meas tran in_down when v(in)=$&half fall=5
meas tran out_down when v(ck0)=$&half fall=5
meas tran rise_low when v(ck0)=$&low rise=5
meas tran rise_high when v(ck0)=$&high rise=5
meas tran fall_high when v(ck0)=$&high fall=5
meas tran fall_low when v(ck0)=$&low fall=5
let delay_rise_ps = 1e12*(out_up - in_up)
let delay_fall_ps = 1e12*(out_down - in_down)
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
let rise_ps = 1e12*(rise_high - rise_low)
let fall_ps = 1e12*(fall_low - fall_high)

* average supply power over cycles 3 to 8
meas tran current avg i(vsupply_rx) from=4.5n to=16.5n
let power_mw = -1e3*current*supply

echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
.endc

.end
