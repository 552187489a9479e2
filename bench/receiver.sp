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

* ck0 load, about 120 fF
xck0 ck0 0 ck0_wire
* Six kit inverters of 15 fF gate load each stand for the line input, the
* PFD, eight flop clocks and the divider.
xload_n1 load1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p1 load1 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_n2 load2 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p2 load2 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_n3 load3 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p3 load3 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_n4 load4 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p4 load4 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_n5 load5 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p5 load5 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xload_n6 load6 ck0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_p6 load6 ck0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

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
