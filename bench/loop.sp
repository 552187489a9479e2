COUPE transistor loop under the controller's RTL
.include spice/coupe_dll.spice

* reference and band
* The loop bench sets the reference and the band in which the controller locks against the model.
* The band reaches the RTL as the parameter BAND of the controller image (loop_ctrl.vvp), compiled
* in the run folder, which fixes it through the BAND register. With the bench's --search the image
* writes no band, the controller searches from reset, and the report fails a record that ends in
* another band.
.param fref=500e6
.param band=1
.param steps=100
.param tref={1/fref}

* run length
* The run ends once the RTL's lock bit is high and vctrl, sampled on each falling edge of ck0, moved
* less than settled_mv over the last judged cycles. Half the 2 mV of the lock criterion keeps the
* judged window clear of the limit. The cap counts cycles from the rise of en (settle_cycles, sized
* by the bench from the model's loop gain at the lock point) after at most release_cycles for the
* RTL to close the loop: four preset settles and reads at 8 reference cycles a clk_logic cycle
* (about 610) and the register writes after reset.
.param judged=20
.param settled_mv=1
.param release_cycles=700
.param settle_cycles=490
.param tcap={(release_cycles+settle_cycles)*tref}
.csparam tref={tref}
.csparam judged={judged}
.csparam settled={settled_mv*1e-3}
.csparam settle_cycles={settle_cycles}
.csparam tcap={tcap}
.csparam half={vdd/2}

* block supplies
vdd_rx vdd_rx 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_win vdd_win 0 {vdd}
vdd_flop vdd_flop 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_pi0 vdd_pi0 0 {vdd}
vdd_buf0 vdd_buf0 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vdd_pi1 vdd_pi1 0 {vdd}
vdd_pi2 vdd_pi2 0 {vdd}
vdd_pi3 vdd_pi3 0 {vdd}
vdd_ctl vdd 0 {vdd}

* reference from a 50 ohm source
vref src 0 pulse(0 {vdd} {tref/4} 80p 80p {tref/2-80p} {tref})
rsrc src refin 50
* Pad and package estimate at the receiver input.
cpad refin 0 0.4p

* divider and controller resets
* The controller's reset is held over the first two clk_logic edges, because Icarus can miss an
* asynchronous reset that is already asserted at time 0.
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vrstctl rst_ctl 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* controller inputs
* The bridges switch at half the supply. An input edge reaches the RTL 1 ps after the time step in
* which it crosses, which adds at most the 20 ps step limit, against 2 ns periods.
actlin [clk_logic rst_ctl q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi dcc_hi]
+ [d_clk d_rst d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q8e d_q8l d_vc_lo d_vc_hi d_dcc_hi] ctl_in
.model ctl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* controller RTL in Icarus
* The outputs change 250 ps after clk_logic rises, the clock to output of a library flop at tt
* less the output buffer's own delay.
actl [d_clk d_rst d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q8e d_q8l d_vc_lo d_vc_hi d_dcc_hi]
+ [d_band0 d_band1 d_band2 d_en d_pre_hi d_pre_lo d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_lock d_range_high d_state0 d_state1 d_state2 d_state3] ctl
.model ctl d_cosim(simulation="ivlng" sim_args=["loop_ctrl.vvp"] delay=250p)

* controller outputs
* Each bridge ramps in 100 ps into a two-inverter output stage of kit devices, whose own edge
* drives the loop.
aout [d_band0 d_band1 d_band2 d_en d_pre_hi d_pre_lo d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_trim0 d_trim1 d_trim2 d_trim3 d_trim4]
+ [r_band0 r_band1 r_band2 r_en r_pre_hi r_pre_lo r_code0 r_code1 r_code2 r_code3 r_code4
+ r_code5 r_trim0 r_trim1 r_trim2 r_trim3 r_trim4] ctl_out
.model ctl_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xoband0 r_band0 band0 vdd 0 ctl_buffer
xoband1 r_band1 band1 vdd 0 ctl_buffer
xoband2 r_band2 band2 vdd 0 ctl_buffer
xoen r_en en vdd 0 ctl_buffer
xoprehi r_pre_hi pre_hi vdd 0 ctl_buffer
xoprelo r_pre_lo pre_lo vdd 0 ctl_buffer
xocode0 r_code0 code0 vdd 0 ctl_buffer
xocode1 r_code1 code1 vdd 0 ctl_buffer
xocode2 r_code2 code2 vdd 0 ctl_buffer
xocode3 r_code3 code3 vdd 0 ctl_buffer
xocode4 r_code4 code4 vdd 0 ctl_buffer
xocode5 r_code5 code5 vdd 0 ctl_buffer
xotrim0 r_trim0 trim0 vdd 0 ctl_buffer
xotrim1 r_trim1 trim1 vdd 0 ctl_buffer
xotrim2 r_trim2 trim2 vdd 0 ctl_buffer
xotrim3 r_trim3 trim3 vdd 0 ctl_buffer
xotrim4 r_trim4 trim4 vdd 0 ctl_buffer

* recorded controller bits
arec [d_lock d_range_high d_state0 d_state1 d_state2 d_state3]
+ [lock range_high state0 state1 state2 state3] ctl_out

xdll refin band0 band1 band2 en pre_hi pre_lo rst
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic clk_lane dcc_hi
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp vdd_pi1 vdd_pi2 vdd_pi3 0 coupe_dll

* Output stage of a library buffer
.subckt ctl_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
.ends ctl_buffer

.options method=trap klu noopiter
* noopiter: the plain Newton solve of the initial point fails at every corner and ngspice goes on to
* gmin stepping, which converges. At ff it failed through an overflow in a resistor model, which
* ngspice prints as an error line, and the bench refuses any run that prints one. Starting with gmin
* stepping gives the same initial point at tt, ss and ff, node for node, and no such line.
* Keep only what the report reads, since saving every node of the loop costs memory and time.
.save v(vdd) v(band0) v(band1) v(band2) v(ck0) v(tap8) v(vctrl)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(vc_lo) v(vc_hi) v(en) v(lock) v(range_high) v(state0) v(state1) v(state2) v(state3)
+ i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pi0) i(vdd_buf0)
+ i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_cmp) i(vdd_pi1) i(vdd_pi2) i(vdd_pi3)
* A step limit of T/100 reads the phase error 2.6 ps lower than T/200 at tt and takes about half
* the time. T/50 stalls the settling near lock. At T/100 the net pump charge a cycle near balance
* still carries up to 1.4 fC of integration error, in flat steps, so the crossing runs that judge the
* approach to lock take T/200 (steps).
.tran 2p {tcap} 0 {tref/steps}

.control
* Keep trtol at 7, as in every loop run without the controller, in place of the 1 that XSPICE sets
* for its bridges. The 1 made a 120 ns trial at tt 1.7 times longer, and the T/100 step limit already
* bounds the bridges' timing.
set xtrtol=7

* close the loop
* The cap is fixed before the run, because a finished d_cosim run cannot restart its Icarus image.
stop when v(en) > $&half
run
let reached = time[length(time) - 1]
let settled_at = -1
let trial_end = -1
if reached < tcap - tref
  echo "loop: en rose at $&reached s"
  let until = reached + settle_cycles * tref
  if until > tcap - tref
    let until = tcap - tref
  end
  let cycles = 0

  * settle window by window
  * Each window runs judged cycles and samples vctrl at the falling edges of ck0 in its last judged
  * cycles. A time typed into meas through $& keeps six digits, about 10 ps late in a run, which
  * on the steep part of the in-cycle ripple read 1.3 mV of motion where there was 0.3 mV. Each
  * sample is therefore taken on a crossing, and the typed time only says where to start looking.
  while reached < until
    delete all
    let next = reached + judged * tref
    stop when time > $&next
    resume
    let reached = time[length(time) - 1]
    let cycles = cycles + judged
    meas tran last_edge when v(ck0)=$&half rise=last > /dev/null
    let lowest = 1e9
    let highest = -1e9
    let sample = 0
    while sample < judged
      let from = last_edge - (sample + 0.75) * tref
      meas tran level find v(vctrl) when v(ck0)=$&half fall=1 from=$&from > /dev/null
      if level < lowest
        let lowest = level
      end
      if level > highest
        let highest = level
      end
      let sample = sample + 1
    end
    let moved = highest - lowest
    let moved_mv = moved * 1e3
    echo "loop: $&cycles cycles after en, vctrl moved $&moved_mv mV over the last $&judged"

    * The lock bit must already be high where the report's judged window begins.
    let start = last_edge - judged * tref
    meas tran bit find v(lock) at=$&start > /dev/null
    if bit > half
      if moved < settled
        let settled_at = cycles
        break
      end
    end

    * A range trial ends with range_high, and the run with it.
    meas tran flag find v(range_high) at=$&last_edge > /dev/null
    if flag > half
      let trial_end = cycles
      break
    end
  end
  if settled_at > 0
    echo "loop: settled $&settled_at cycles after en, lock bit high"
  else
    if trial_end > 0
      echo "loop: range_high within $&trial_end cycles after en"
    else
      echo "loop: not settled within the cap of $&settle_cycles cycles after en"
    end
  end
else
  echo "loop: en did not rise within the cap"
end
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(vdd) v(band0) v(band1) v(band2) v(ck0) v(tap8) v(vctrl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(vc_lo) v(vc_hi) v(en) v(lock) v(range_high) v(state0) v(state1) v(state2) v(state3) i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pi0) i(vdd_buf0) i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_cmp) i(vdd_pi1) i(vdd_pi2) i(vdd_pi3)
.endc
.end
