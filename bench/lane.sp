Lane interpolator, buffer and duty comparator at 500 MHz
.include spice/coupe_dll.spice

.param period=2n edge=60p
.csparam period={period} vsup={vdd} settle=10n window=8n

* feed each block from its own supply
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vbuf vdd_buf 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* drive a tap like a line stage
.subckt tapdrv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
.ends tapdrv

* load a tap like another interpolator or a flop
.subckt tapinput in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 AS=0.16 AD=0.16 PS=1.68 PD=1.68
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
.ends tapinput

* Each tap carries its trunk, three more interpolators and a flop.
* The sources are inverted, so the drivers give tap k a rising edge at (k-1)*T/8.
vsrc1 src1 0 pulse({vdd} 0 {0*period/8} {edge} {edge} {period/2-edge} {period})
xdrv1 src1 tap1 vdd 0 tapdrv
xload1_1 tap1 vdd 0 tapinput
xload1_2 tap1 vdd 0 tapinput
xload1_3 tap1 vdd 0 tapinput
xload1_4 tap1 vdd 0 tapinput
vsrc2 src2 0 pulse({vdd} 0 {1*period/8} {edge} {edge} {period/2-edge} {period})
xdrv2 src2 tap2 vdd 0 tapdrv
xload2_1 tap2 vdd 0 tapinput
xload2_2 tap2 vdd 0 tapinput
xload2_3 tap2 vdd 0 tapinput
xload2_4 tap2 vdd 0 tapinput
vsrc3 src3 0 pulse({vdd} 0 {2*period/8} {edge} {edge} {period/2-edge} {period})
xdrv3 src3 tap3 vdd 0 tapdrv
xload3_1 tap3 vdd 0 tapinput
xload3_2 tap3 vdd 0 tapinput
xload3_3 tap3 vdd 0 tapinput
xload3_4 tap3 vdd 0 tapinput
vsrc4 src4 0 pulse({vdd} 0 {3*period/8} {edge} {edge} {period/2-edge} {period})
xdrv4 src4 tap4 vdd 0 tapdrv
xload4_1 tap4 vdd 0 tapinput
xload4_2 tap4 vdd 0 tapinput
xload4_3 tap4 vdd 0 tapinput
xload4_4 tap4 vdd 0 tapinput
vsrc5 src5 0 pulse({vdd} 0 {4*period/8} {edge} {edge} {period/2-edge} {period})
xdrv5 src5 tap5 vdd 0 tapdrv
xload5_1 tap5 vdd 0 tapinput
xload5_2 tap5 vdd 0 tapinput
xload5_3 tap5 vdd 0 tapinput
xload5_4 tap5 vdd 0 tapinput
vsrc6 src6 0 pulse({vdd} 0 {5*period/8} {edge} {edge} {period/2-edge} {period})
xdrv6 src6 tap6 vdd 0 tapdrv
xload6_1 tap6 vdd 0 tapinput
xload6_2 tap6 vdd 0 tapinput
xload6_3 tap6 vdd 0 tapinput
xload6_4 tap6 vdd 0 tapinput
vsrc7 src7 0 pulse({vdd} 0 {6*period/8} {edge} {edge} {period/2-edge} {period})
xdrv7 src7 tap7 vdd 0 tapdrv
xload7_1 tap7 vdd 0 tapinput
xload7_2 tap7 vdd 0 tapinput
xload7_3 tap7 vdd 0 tapinput
xload7_4 tap7 vdd 0 tapinput
vsrc8 src8 0 pulse({vdd} 0 {7*period/8} {edge} {edge} {period/2-edge} {period})
xdrv8 src8 tap8 vdd 0 tapdrv
xload8_1 tap8 vdd 0 tapinput
xload8_2 tap8 vdd 0 tapinput
xload8_3 tap8 vdd 0 tapinput
xload8_4 tap8 vdd 0 tapinput
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 tap_trunks

* step the code and the trim every 8 ns
* windows: 0/16, 1/16, 2/16, 3/16, 4/16, 5/16, 6/16, 7/16, 8/16, 16/16, 24/16, 32/16, 40/16, 48/16, 56/16, 0/16, 0/0, 0/31 (code/trim)
vcode0 code0 0 pwl(0 0 17.95n 0 18.05n {vdd} 25.95n {vdd} 26.05n 0 33.95n 0 34.05n {vdd} 41.95n {vdd} 42.05n 0 49.95n 0 50.05n {vdd} 57.95n {vdd} 58.05n 0 65.95n 0 66.05n {vdd} 73.95n {vdd} 74.05n 0)
vcode1 code1 0 pwl(0 0 25.95n 0 26.05n {vdd} 41.95n {vdd} 42.05n 0 57.95n 0 58.05n {vdd} 73.95n {vdd} 74.05n 0)
vcode2 code2 0 pwl(0 0 41.95n 0 42.05n {vdd} 73.95n {vdd} 74.05n 0)
vcode3 code3 0 pwl(0 0 73.95n 0 74.05n {vdd} 81.95n {vdd} 82.05n 0 89.95n 0 90.05n {vdd} 97.95n {vdd} 98.05n 0 105.95n 0 106.05n {vdd} 113.95n {vdd} 114.05n 0 121.95n 0 122.05n {vdd} 129.95n {vdd} 130.05n 0)
vcode4 code4 0 pwl(0 0 81.95n 0 82.05n {vdd} 97.95n {vdd} 98.05n 0 113.95n 0 114.05n {vdd} 129.95n {vdd} 130.05n 0)
vcode5 code5 0 pwl(0 0 97.95n 0 98.05n {vdd} 129.95n {vdd} 130.05n 0)
vtrim0 trim0 0 pwl(0 0 145.95n 0 146.05n {vdd})
vtrim1 trim1 0 pwl(0 0 145.95n 0 146.05n {vdd})
vtrim2 trim2 0 pwl(0 0 145.95n 0 146.05n {vdd})
vtrim3 trim3 0 pwl(0 0 145.95n 0 146.05n {vdd})
vtrim4 trim4 0 pwl(0 {vdd} 137.95n {vdd} 138.05n 0 145.95n 0 146.05n {vdd})

* build the lane
xpi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5 mix mixb vdd_pi 0 pi
xbuf mix mixb trim0 trim1 trim2 trim3 trim4 clk_lane vdd_buf 0 dccbuf
cw_clk clk_lane 0 20f
xcmp clk_lane dcc_lane vdd_cmp 0 dutycmp

* feed two more comparators at 46% and 54% duty
vlow slow 0 pulse({vdd} 0 0 {edge} {edge} {0.46*period-edge} {period})
vhigh shigh 0 pulse({vdd} 0 0 {edge} {edge} {0.54*period-edge} {period})
xdrvlow slow clow vdd 0 tapdrv
xdrvhigh shigh chigh vdd 0 tapdrv
xcmplow clow dcc_low vdd_cmp 0 dutycmp
xcmphigh chigh dcc_high vdd_cmp 0 dutycmp

* Start every filter at mid-supply. From there a 4% duty error moves the inputs
* apart by about 45 mV in 150 ns, so the decision is read well before the
* filter (300 to 520 ns) settles.
.ic v(xcmp.avg_t)={vdd/2} v(xcmp.avg_b)={vdd/2} v(xcmplow.avg_t)={vdd/2} v(xcmplow.avg_b)={vdd/2} v(xcmphigh.avg_t)={vdd/2} v(xcmphigh.avg_b)={vdd/2}

.options method=trap

.control
tran 5p 154n 0 20p
let half = vsup/2
let lsb = period/64

* measure the phase of each code window in its last cycle
compose codes values 0 1 2 3 4 5 6 7 8 16 24 32 40 48 56
let ncodes = length(codes)
let delays = codes*0
let k = 0
while k < ncodes
  let cc = codes[k]
  let wend = settle + (k+1)*window
  let from_clk = wend - 2.2n
  let from_tap = wend - 4.4n
  meas tran tclk when v(clk_lane)=$&half rise=1 from=$&from_clk
  meas tran ttap when v(tap1)=$&half rise=1 from=$&from_tap
  let raw = tclk - ttap
  let raw = raw - period*floor(raw/period)
  if k > 0
    let expect = delays[0] + cc*lsb
    let raw = raw + period*floor((expect - raw)/period + 0.5)
  end
  let delays[k] = raw
  let dps = raw*1e12
  echo out_delay_ps_c$&cc = $&dps
  let k = k + 1
end

* find the step per code between neighbouring windows
let steps = vector(ncodes - 1)
let k = 0
while k < ncodes - 1
  let steps[k] = (delays[k+1] - delays[k])/(codes[k+1] - codes[k])*1e12
  let k = k + 1
end
let smin = vecmin(steps)
let smax = vecmax(steps)
echo step_ps_min = $&smin
echo step_ps_max = $&smax

* measure the lane clock duty at trims 16, 0 and 31
let j = 0
while j < 3
  let wend = settle + (15+j+1)*window
  let from_clk = wend - 4.2n
  meas tran rise1 when v(clk_lane)=$&half rise=1 from=$&from_clk
  meas tran fall1 when v(clk_lane)=$&half fall=1 from=$&rise1
  meas tran rise2 when v(clk_lane)=$&half rise=1 from=$&fall1
  let duty = 100*(fall1 - rise1)/(rise2 - rise1)
  if j = 0
    echo duty_pct = $&duty
    let from_pwr = rise1 - period
    let to_pwr = rise1 + period
    meas tran ipi avg i(vpi) from=$&from_pwr to=$&to_pwr
    meas tran ibuf avg i(vbuf) from=$&from_pwr to=$&to_pwr
    let ppi = -ipi*vsup*1000
    let pbuf = -ibuf*vsup*1000
    echo pi_power_mw = $&ppi
    echo buf_power_mw = $&pbuf
  end
  if j = 1
    echo duty_pct_t0 = $&duty
  end
  if j = 2
    echo duty_pct_t31 = $&duty
  end
  let j = j + 1
end

* read the comparator decisions at the end
meas tran vlow find v(dcc_low) at=153.5n
meas tran vhigh find v(dcc_high) at=153.5n
let dlow = vlow gt half
let dhigh = vhigh gt half
echo dcc_hi_d46 = $&dlow
echo dcc_hi_d54 = $&dhigh
.endc

.end
