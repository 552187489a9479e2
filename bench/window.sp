Window comparator trip points from both flag states
.param s={vdd/1.8}

* Each run starts vctrl between the two taps of one flag, where the flag holds either state, and
* sets the start state by an initial condition on the flag, its complement and its selected
* reference. A nodeset alone did not hold the high state there at tt. The nodeset guesses the
* ladder and the references for the operating point from the false point below.
.param start_v={0.85*s} first=-1 lo_flag=0 hi_flag=0 lo_ref={0.37*s} hi_ref={1.33*s}
.param flag_lo_v={lo_flag*vdd} flag_hi_v={hi_flag*vdd}
.param guess_lo={0.37*s} guess_hi={1.33*s} guess_lo_ref={0.37*s} guess_hi_ref={1.33*s} guess_flag=0

* supplies
vwin vddw 0 {vdd}

* ramp at 20 mV/us, 25 mV one way from the start, then 25 mV the other way
vramp ramp 0 pwl(0 {start_v} 0.5u {start_v} 1.75u {start_v + first*25e-3} 4.25u {start_v - first*25e-3})
rsource ramp vctrl 100k
xcloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ the 0.8 pF loop capacitor

* flags drive synchroniser flops
xdut vctrl vc_lo vc_hi vddw 0 vcwin
xsynclo_n q1 vc_lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsynclo_p q1 vc_lo vddw vddw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate
xsynchi_n q2 vc_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ flop input gate
xsynchi_p q2 vc_hi vddw vddw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ flop input gate

* start state
.ic v(vc_lo)={flag_lo_v} v(xdut.vc_lob)={vdd - flag_lo_v} v(xdut.lrefsel)={lo_ref}
+ v(vc_hi)={flag_hi_v} v(xdut.vc_hib)={vdd - flag_hi_v} v(xdut.hrefsel)={hi_ref}
.nodeset v(xdut.lo0)={guess_lo} v(xdut.lo1)={guess_lo + 5e-3*s} v(xdut.hi1)={guess_hi - 5e-3*s}
+ v(xdut.hi0)={guess_hi} v(xdut.lrefsel)={guess_lo_ref} v(xdut.hrefsel)={guess_hi_ref}
+ v(vc_lo)={guess_flag*vdd} v(vc_hi)={guess_flag*vdd}

.options method=trap
.control
set num_threads=1
let vsup = @vwin[dc]
let half = vsup/2

* declare results before the first run, so they outlive each run's plot
let trip_v = vector(8)
let trip_t = vector(8)
let kick = 0
let iwin = 0
let starts_bad = 0
let chatter = 0
let lo0 = 0
let lo1 = 0
let hi1 = 0
let hi0 = 0
let lo_mid = 0
let hi_mid = 0
let lo_outer = 0.37*vsup/1.8
let hi_outer = 1.33*vsup/1.8
let run = 0
let spread = 0

* Start once from the false point of the design review (taps near +2e9 V and -230 V, selected
* references at 117.5 kV and -28.5 V, both flags high) at mid-window. The block must leave it.
echo "operating point from the false point"
alterparam guess_lo=2.17e9
alterparam guess_hi=-226
alterparam guess_lo_ref=117.5e3
alterparam guess_hi_ref=-28.5
alterparam guess_flag=1
reset
op
let false_lo = v(vc_lo)
let false_hi = v(vc_hi)
let false_lref = v(xdut.lrefsel) - v(xdut.lo0)
let false_href = v(xdut.hrefsel) - v(xdut.hi0)
echo "from the false point: vc_lo $&false_lo V, vc_hi $&false_hi V, lrefsel - lo0 $&false_lref V, hrefsel - hi0 $&false_href V"
if false_lo gt half or false_hi gt half or abs(false_lref) gt 1e-3 or abs(false_href) gt 1e-3
  echo error: the operating point at mid-window kept the false point
end
destroy $curplot

* taps at the ordinary start, flags low at mid-window
echo "operating point at mid-window"
alterparam guess_lo=$&lo_outer
alterparam guess_hi=$&hi_outer
alterparam guess_lo_ref=$&lo_outer
alterparam guess_hi_ref=$&hi_outer
alterparam guess_flag=0
reset
op
let lo0 = v(xdut.lo0)
let lo1 = v(xdut.lo1)
let hi1 = v(xdut.hi1)
let hi0 = v(xdut.hi0)
let mid_lo = v(vc_lo)
let mid_hi = v(vc_hi)
echo "taps $&lo0 $&lo1 $&hi1 $&hi0 V, flags $&mid_lo $&mid_hi V"
if mid_lo gt half or mid_hi gt half
  echo error: a flag is high at mid-window
end
if lo0 le 0 or lo1 le lo0 or hi1 le lo1 or hi0 le hi1 or hi0 ge vsup
  echo error: the reference taps are out of order
end
let lo_mid = (lo0 + lo1)/2
let hi_mid = (hi1 + hi0)/2
destroy $curplot

* runs: vc_lo from low and from high, then vc_hi from low and from high
* Trip index: 0 to 3 are vc_lo on and off from low, then on and off from high, 4 to 7 the same
* for vc_hi. A flag turns on as vctrl leaves the window, so the first move is outward from low
* and inward from high.
let run = 0
while run lt 4
  if run eq 0
    alterparam start_v=$&lo_mid
    alterparam first=-1
    alterparam lo_flag=0
    alterparam hi_flag=0
    alterparam lo_ref=$&lo0
    alterparam hi_ref=$&hi0
  end
  if run eq 1
    alterparam first=1
    alterparam lo_flag=1
    alterparam lo_ref=$&lo1
  end
  if run eq 2
    alterparam start_v=$&hi_mid
    alterparam first=1
    alterparam lo_flag=0
    alterparam hi_flag=0
    alterparam lo_ref=$&lo0
    alterparam hi_ref=$&hi0
  end
  if run eq 3
    alterparam first=-1
    alterparam hi_flag=1
    alterparam hi_ref=$&hi1
  end
  reset
  tran 0.2n 4.25u 0 0.5n

  * flag under test and the state it must hold until the ramp moves
  if run lt 2
    let flag = v(vc_lo)
    let other = v(vc_hi)
    let from_high = run
  else
    let flag = v(vc_hi)
    let other = v(vc_lo)
    let from_high = run - 2
  end
  meas tran held find flag at=0.45u
  meas tran quiet max other from=0 to=4.25u
  if (from_high eq 1 and held lt half) or (from_high eq 0 and held gt half) or quiet gt half
    let starts_bad = starts_bad + 1
    echo "run $&run did not hold its start state: flag $&held V, other flag up to $&quiet V"
  end

  * count the flag's flips
  let above = flag gt half
  let last = length(above) - 1
  let before_last = last - 1
  let flips = mean(abs(above[1,$&last] - above[0,$&before_last]))*last
  if flips gt 2
    let chatter = chatter + flips - 2
  end

  * the flip times, on then off
  echo "measuring run $&run"
  meas tran t_on when flag=$&half rise=1
  meas tran t_off when flag=$&half fall=1
  meas tran v_on find v(vctrl) when flag=$&half rise=1
  meas tran v_off find v(vctrl) when flag=$&half fall=1
  if (from_high eq 0 and t_on gt t_off) or (from_high eq 1 and t_off gt t_on)
    echo error: run $&run flipped in the wrong order
  end
  let base = 2*run
  let trip_v[base] = v_on
  let trip_v[base + 1] = v_off
  let trip_t[base] = t_on
  let trip_t[base + 1] = t_off

  * kick on vctrl at each flip, against the ramp extrapolated from before it
  let k = 0
  while k lt 2
    let tx = trip_t[base + k]
    let ta = tx - 12e-9
    let tb = tx - 2e-9
    let tc = tx + 5e-9
    meas tran va find v(vctrl) at=$&ta
    meas tran vb find v(vctrl) at=$&tb
    meas tran vc find v(vctrl) at=$&tc
    let dev = abs(vc - vb - (vb - va)*0.7)*1e3
    if dev gt kick
      let kick = dev
    end
    let k = k + 1
  end

  * comparator supply
  meas tran irun avg i(vwin) from=0 to=4.25u
  let iwin = iwin + irun/4

  destroy $curplot
  let run = run + 1
end

if starts_bad gt 0
  echo error: $&starts_bad runs lost their start state
end
if chatter gt 0
  echo error: the flags flipped $&chatter times more than once each way
end

* trip points from the runs started low, the narrowest hysteresis, and the spread between starts
let lo_on = trip_v[0]
let lo_off = trip_v[1]
let hi_on = trip_v[4]
let hi_off = trip_v[5]
let widths = vector(4)
let widths[0] = trip_v[1] - trip_v[0]
let widths[1] = trip_v[3] - trip_v[2]
let widths[2] = trip_v[4] - trip_v[5]
let widths[3] = trip_v[6] - trip_v[7]
let hyst = vecmin(widths)*1e3
foreach k 0 1 4 5
  let diff = abs(trip_v[$k] - trip_v[$k + 2])*1e3
  if diff gt spread
    let spread = diff
  end
end
let power = -iwin*vsup*1e3

echo "vc_lo_trip_v = $&lo_on"
echo "vc_lo_release_v = $&lo_off"
echo "vc_hi_trip_v = $&hi_on"
echo "vc_hi_release_v = $&hi_off"
echo "hysteresis_mv = $&hyst"
echo "start_spread_mv = $&spread"
echo "kick_mv = $&kick"
echo "power_mw = $&power"
.endc
.end
