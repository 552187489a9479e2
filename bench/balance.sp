Detector and pump balance point at 500 MHz
.include spice/coupe_dll.spice

* The hold level is the tt lock point at 500 MHz in the band that the search closes (band 2,
* 0.80 V in the datasheet), raised to 0.85 V, the middle of the vctrl range where the pump bench
* also holds it. Pass vc and band for another lock point.
.param period=2n vc=0.85 band=2 enable=5.1n lag=0
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4)}
.csparam vsup={vdd} period={period} lag={lag} cloop=0.8p

* supplies
vsupply vdd 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}
vsupply_line vdd_line 0 {vdd}

* ref and fb, each from its own 50 ohm source, pad and receiver
vref ref_source 0 pulse(0 {vdd} 0.1n 80p 80p {period/2-80p} {period})
rref ref_source ref_in 50
xpad_ref ref_in 0 ref_pad
xrx_ref ref_in ref vdd 0 refrx
vfb fb_source 0 pulse(0 {vdd} {0.1n+lag} 80p 80p {period/2-80p} {period})
rfb fb_source fb_in 50
xpad_fb fb_in 0 ref_pad
xrx_fb fb_in fb vdd 0 refrx

* the loop's own line on ref, tuned by vctrl
* Ref drives the line as ck0 does in the loop, so vctrl carries the kicks of its tuning capacitors
* at every edge. Fb carries a second line, whose input has a tap's loads, on a quiet copy of the
* hold level.
xline ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd_line 0 dline
cwire_ref ref 0 37f
xline_fb fb fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 vtune band0 band1 band2 vdd_line 0 dline
cwire_fb fb 0 37f
vtune vtune 0 {vc}

* detector and pump
xpfd ref fb en up upb dn dnb early late vdd_pfd 0 pfd
xpump up upb dn dnb 0 0 pump_out vdd_pump 0 cpump
* The meter misses the charge that stays on the pump's own loop capacitor (0.8 pF), so the search
* adds that capacitor's share of each cycle's change of vctrl back.
vpump pump_out vctrl 0

* vctrl held at the lock level through a resistor
* 5k against about 2.5 pF (12 ns) leaves the kicks and the pump's pulses on vctrl as in the loop.
* The mean level still follows each point's charge for a few cycles, so the pump settles for 40
* cycles first; after 10 the start's transient still moved the charge by 0.9 fC at ss.
vhold hold 0 {vc}
rhold hold vctrl 5k

* band
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}

* enable as in the loop, rising while fb is high in cycle 3
venable enable_b 0 pwl(0 {vdd} {enable} {vdd} {enable+50p} 0)
xenable_p en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenable_n en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Start from gmin stepping, because the plain solve of the initial point overflows at ss.
.options method=trap noopiter
.control
set num_threads=1
save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vpump) i(vsupply_pfd)

let half = vsup/2
let ok = 1
let settle = 40
let points_max = 20
let step_first = 10e-12
let step_max = 40e-12
let step_fine = 3e-12
let done_ps = 1
let delay = lag
let delay_next = 0
let q = 0
let q_fc = 0
let q_first = 0
let node_ps = 0
let node_first = 0
let t_ref = 0
let t_fb = 0
let slope = 0
let balance = 0
let estimate = 0
let estimate_last = 0
let point = 0
let searching = 1
let near = 0
let detector_mw = 0

* Every window starts 1.5 ns after a ref source edge, where both sources are flat and the pump is
* idle, so the fb delay can be changed there without a step in its waveform.
let window = 0.1n + settle*period + 1.5n
echo settling the pump for $&settle cycles at an fb delay of $&lag s
stop when time > $&window
tran 5p 150n 0 5p

while searching = 1
  let delay_ps = delay*1e12
  let window_end = window + period
  delete all
  stop when time > $&window_end
  resume

  * net pump charge and the delay at the detector's inputs in this cycle
  let q = -1
  let v_start = -1
  let v_end = -1
  let t_ref = -1
  let t_fb = -1
  let e_cycle = -1
  meas tran q integ i(vpump) from=$&window to=$&window_end
  meas tran v_start find v(vctrl) at=$&window
  meas tran v_end find v(vctrl) at=$&window_end
  meas tran t_ref when v(ref)=$&half rise=1 from=$&window
  meas tran t_fb when v(fb)=$&half rise=1 from=$&window
  meas tran e_cycle integ i(vsupply_pfd) from=$&window to=$&window_end
  if t_ref < 0
    echo error: no ref edge after $&window s
    let ok = 0
  end
  if t_fb < 0
    echo error: no fb edge after $&window s
    let ok = 0
  end
  if q = -1
    echo error: no pump charge in the window from $&window s
    let ok = 0
  end
  if v_start = -1
    echo error: no vctrl level at the start of the window from $&window s
    let ok = 0
  end
  if v_end = -1
    echo error: no vctrl level at the end of the window from $&window s
    let ok = 0
  end
  if e_cycle = -1
    echo error: no detector supply charge in the window from $&window s
    let ok = 0
  end
  let q_fc = (q + cloop*(v_end - v_start))*1e15
  let node_ps = (t_fb - t_ref)*1e12
  echo point $&point source delay $&delay_ps ps, inputs $&node_ps ps: net charge $&q_fc fC
  if ok = 0
    let searching = 0
  end

  * step by Newton on the slope from the first point
  * The slope is taken between the first point and the latest one at least 5 ps from it, because
  * the charge of one cycle drifts by up to 0.05 fC while the dump node and the servo settle, and a
  * secant over two points a fraction of a ps apart can read no slope at all. The search goes on,
  * one cycle a point, until two points in a row lie within 1 ps of their zero, so the pump's slow
  * state has settled at the balance point and not at the first delay. The balance is the mean of
  * those two points' zeros. Steps under 3 ps are halved. Near the zero the charge of one cycle
  * jumps by up to 0.45 fC (1.6 ps) at ff between delays 0.2 ps apart, and full steps rang there.
  if searching = 1
    if point = 0
      let delay_next = delay + step_first
    else
      if abs(node_ps - node_first) > 5
        let slope = (q_fc - q_first)/(node_ps - node_first)
      end
      if slope < 0.02
        echo error: slope of $&slope fC/ps from the first point
        let ok = 0
        let searching = 0
      else
        let delay_next = delay - 1e-12*q_fc/slope
        if abs(delay_next - delay) < step_fine
          let delay_next = delay - 0.5e-12*q_fc/slope
        end
        if abs(delay_next - delay) > step_max
          let delay_next = delay + step_max*(delay_next - delay)/abs(delay_next - delay)
        end
        let estimate_last = estimate
        let estimate = node_ps - q_fc/slope
        let balance = (estimate + estimate_last)/2
        if abs(q_fc/slope) < done_ps
          let near = near + 1
        else
          let near = 0
        end
        if near = 2
          let searching = 0
        end
      end
    end
  end
  if point = points_max - 1
    if searching = 1
      echo error: the search did not end within $&points_max points
      let ok = 0
      let searching = 0
    end
  end

  * the next delay applies from the next window
  if point = 0
    let q_first = q_fc
    let node_first = node_ps
  end
  let delay = delay_next
  let window = window_end
  let point = point + 1
  let fb_td = 0.1n + delay
  let fb_pw = period/2 - 80p
  let fb_per = period
  alter @vfb[pulse] = [ 0 $&vsup $&fb_td 80p 80p $&fb_pw $&fb_per ]
end
let detector_mw = -e_cycle*vsup/period*1e3

* vctrl over the last point's cycle
let last_start = window - period
let vc_max = -1
let vc_min = -1
let vc_mean = -1
meas tran vc_max max v(vctrl) from=$&last_start to=$&window
meas tran vc_min min v(vctrl) from=$&last_start to=$&window
meas tran vc_mean avg v(vctrl) from=$&last_start to=$&window
let ripple_mv = (vc_max - vc_min)*1e3
if vc_max = -1
  echo error: no vctrl maximum in the last point's cycle
  let ok = 0
end
if vc_min = -1
  echo error: no vctrl minimum in the last point's cycle
  let ok = 0
end
if vc_mean = -1
  echo error: no vctrl mean in the last point's cycle
  let ok = 0
end

if ok = 1
  echo balance_ps = $&balance
  echo slope_fc_per_ps = $&slope
  echo detector_mw = $&detector_mw
  echo points = $&point
  echo vctrl_ripple_mv = $&ripple_mv
  echo vctrl_mean_v = $&vc_mean
else
  echo error: no balance point
end
.endc
.end
