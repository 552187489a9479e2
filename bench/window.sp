Window comparator trip points on a slow control-voltage ramp
.param s={vdd/1.8}

* supplies
vwin vddw 0 {vdd}

* ramp at 20 mV/us through each trip point and back
vramp ramp 0 pwl(0 {0.85*s} 1u {0.40*s} 4u {0.34*s} 7u {0.40*s} 8.5u {1.30*s} 11.5u {1.36*s} 14.5u {1.30*s} 15.5u {0.85*s})
rsource ramp vctrl 100k
xcloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ the 0.8 pF loop capacitor

* flags drive synchroniser flops
xdut vctrl vc_lo vc_hi vddw 0 vcwin
xsynclo_n q1 vc_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsynclo_p q1 vc_lo vddw vddw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate
xsynchi_n q2 vc_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsynchi_p q2 vc_hi vddw vddw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate

.options method=trap
.control
set num_threads=1
tran 0.2n 15.5u 0 0.5n
let vsup = @vwin[dc]
let half = vsup/2

* trip points in both directions
echo "measuring trip points"
meas tran t_lo_on when v(vc_lo)=$&half rise=1
meas tran t_lo_off when v(vc_lo)=$&half fall=1
meas tran t_hi_on when v(vc_hi)=$&half rise=1
meas tran t_hi_off when v(vc_hi)=$&half fall=1
meas tran v_lo_on find v(vctrl) when v(vc_lo)=$&half rise=1
meas tran v_lo_off find v(vctrl) when v(vc_lo)=$&half fall=1
meas tran v_hi_on find v(vctrl) when v(vc_hi)=$&half rise=1
meas tran v_hi_off find v(vctrl) when v(vc_hi)=$&half fall=1
let hyst_lo = (v_lo_off - v_lo_on)*1e3
let hyst_hi = (v_hi_on - v_hi_off)*1e3
let hyst = hyst_lo
if hyst_hi < hyst
  let hyst = hyst_hi
end

* kick on vctrl at each flip, against the ramp extrapolated from before it
echo "measuring kickback"
let kick = 0
let k = 1
while k <= 4
  if k = 1
    let tx = t_lo_on
  end
  if k = 2
    let tx = t_lo_off
  end
  if k = 3
    let tx = t_hi_on
  end
  if k = 4
    let tx = t_hi_off
  end
  let ta = tx - 12e-9
  let tb = tx - 2e-9
  let tc = tx + 5e-9
  meas tran va find v(vctrl) at=$&ta
  meas tran vb find v(vctrl) at=$&tb
  meas tran vc find v(vctrl) at=$&tc
  let dev = abs(vc - vb - (vb - va)*0.7)*1e3
  if dev > kick
    let kick = dev
  end
  let k = k + 1
end

* comparator supply
meas tran iwin avg i(vwin) from=0 to=15.5u
let power = -iwin*vsup*1e3

echo "vc_lo_trip_v = $&v_lo_on"
echo "vc_hi_trip_v = $&v_hi_on"
echo "hysteresis_mv = $&hyst"
echo "kick_mv = $&kick"
echo "power_mw = $&power"
.endc
.end
