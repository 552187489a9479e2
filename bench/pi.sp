Interpolator INL over 64 codes at 500 MHz
.include spice/coupe_dll.spice

* The tap duties bracket, with margin, the 49.4 to 54.4% that the taps bench measures on the line
.param duty_low=0.45 duty_high=0.55
.param period=2n edge=60p duty={duty_low}
.csparam period={period} vsup={vdd} duty_low={duty_low} duty_high={duty_high}

* feed each block from its own supply
vdd vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
vbuf vdd_buf 0 {vdd}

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

* Each tap carries its trunk, three more interpolators and a flop, and is high for duty*T.
vsrc1 src1 0 pulse({vdd} 0 {0*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv1 src1 tap1 vdd 0 tapdrv
xload1_1 tap1 vdd 0 tapinput
xload1_2 tap1 vdd 0 tapinput
xload1_3 tap1 vdd 0 tapinput
xload1_4 tap1 vdd 0 tapinput
vsrc2 src2 0 pulse({vdd} 0 {1*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv2 src2 tap2 vdd 0 tapdrv
xload2_1 tap2 vdd 0 tapinput
xload2_2 tap2 vdd 0 tapinput
xload2_3 tap2 vdd 0 tapinput
xload2_4 tap2 vdd 0 tapinput
vsrc3 src3 0 pulse({vdd} 0 {2*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv3 src3 tap3 vdd 0 tapdrv
xload3_1 tap3 vdd 0 tapinput
xload3_2 tap3 vdd 0 tapinput
xload3_3 tap3 vdd 0 tapinput
xload3_4 tap3 vdd 0 tapinput
vsrc4 src4 0 pulse({vdd} 0 {3*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv4 src4 tap4 vdd 0 tapdrv
xload4_1 tap4 vdd 0 tapinput
xload4_2 tap4 vdd 0 tapinput
xload4_3 tap4 vdd 0 tapinput
xload4_4 tap4 vdd 0 tapinput
vsrc5 src5 0 pulse({vdd} 0 {4*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv5 src5 tap5 vdd 0 tapdrv
xload5_1 tap5 vdd 0 tapinput
xload5_2 tap5 vdd 0 tapinput
xload5_3 tap5 vdd 0 tapinput
xload5_4 tap5 vdd 0 tapinput
vsrc6 src6 0 pulse({vdd} 0 {5*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv6 src6 tap6 vdd 0 tapdrv
xload6_1 tap6 vdd 0 tapinput
xload6_2 tap6 vdd 0 tapinput
xload6_3 tap6 vdd 0 tapinput
xload6_4 tap6 vdd 0 tapinput
vsrc7 src7 0 pulse({vdd} 0 {6*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv7 src7 tap7 vdd 0 tapdrv
xload7_1 tap7 vdd 0 tapinput
xload7_2 tap7 vdd 0 tapinput
xload7_3 tap7 vdd 0 tapinput
xload7_4 tap7 vdd 0 tapinput
vsrc8 src8 0 pulse({vdd} 0 {7*period/8} {edge} {edge} {duty*period-edge} {period})
xdrv8 src8 tap8 vdd 0 tapdrv
xload8_1 tap8 vdd 0 tapinput
xload8_2 tap8 vdd 0 tapinput
xload8_3 tap8 vdd 0 tapinput
xload8_4 tap8 vdd 0 tapinput
xtrunks tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 tap_trunks

* Count the code up by one each window. Codes on an octant boundary get 8 ns,
* because several code bits change there and the mux enables settle more slowly.
vcode0 code0 0 pwl(0 0 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0 33.95n 0 34.05n {vdd} 37.95n {vdd} 38.05n 0 41.95n 0 42.05n {vdd} 45.95n {vdd} 46.05n 0 53.95n 0 54.05n {vdd} 57.95n {vdd} 58.05n 0 61.95n 0 62.05n {vdd} 65.95n {vdd} 66.05n 0 69.95n 0 70.05n {vdd} 73.95n {vdd} 74.05n 0 77.95n 0 78.05n {vdd} 81.95n {vdd} 82.05n 0 89.95n 0 90.05n {vdd} 93.95n {vdd} 94.05n 0 97.95n 0 98.05n {vdd} 101.95n {vdd} 102.05n 0 105.95n 0 106.05n {vdd} 109.95n {vdd} 110.05n 0 113.95n 0 114.05n {vdd} 117.95n {vdd} 118.05n 0 125.95n 0 126.05n {vdd} 129.95n {vdd} 130.05n 0 133.95n 0 134.05n {vdd} 137.95n {vdd} 138.05n 0 141.95n 0 142.05n {vdd} 145.95n {vdd} 146.05n 0 149.95n 0 150.05n {vdd} 153.95n {vdd} 154.05n 0 161.95n 0 162.05n {vdd} 165.95n {vdd} 166.05n 0 169.95n 0 170.05n {vdd} 173.95n {vdd} 174.05n 0 177.95n 0 178.05n {vdd} 181.95n {vdd} 182.05n 0 185.95n 0 186.05n {vdd} 189.95n {vdd} 190.05n 0 197.95n 0 198.05n {vdd} 201.95n {vdd} 202.05n 0 205.95n 0 206.05n {vdd} 209.95n {vdd} 210.05n 0 213.95n 0 214.05n {vdd} 217.95n {vdd} 218.05n 0 221.95n 0 222.05n {vdd} 225.95n {vdd} 226.05n 0 233.95n 0 234.05n {vdd} 237.95n {vdd} 238.05n 0 241.95n 0 242.05n {vdd} 245.95n {vdd} 246.05n 0 249.95n 0 250.05n {vdd} 253.95n {vdd} 254.05n 0 257.95n 0 258.05n {vdd} 261.95n {vdd} 262.05n 0 269.95n 0 270.05n {vdd} 273.95n {vdd} 274.05n 0 277.95n 0 278.05n {vdd} 281.95n {vdd} 282.05n 0 285.95n 0 286.05n {vdd} 289.95n {vdd} 290.05n 0 293.95n 0 294.05n {vdd})
vcode1 code1 0 pwl(0 0 21.95n 0 22.05n {vdd} 29.95n {vdd} 30.05n 0 37.95n 0 38.05n {vdd} 45.95n {vdd} 46.05n 0 57.95n 0 58.05n {vdd} 65.95n {vdd} 66.05n 0 73.95n 0 74.05n {vdd} 81.95n {vdd} 82.05n 0 93.95n 0 94.05n {vdd} 101.95n {vdd} 102.05n 0 109.95n 0 110.05n {vdd} 117.95n {vdd} 118.05n 0 129.95n 0 130.05n {vdd} 137.95n {vdd} 138.05n 0 145.95n 0 146.05n {vdd} 153.95n {vdd} 154.05n 0 165.95n 0 166.05n {vdd} 173.95n {vdd} 174.05n 0 181.95n 0 182.05n {vdd} 189.95n {vdd} 190.05n 0 201.95n 0 202.05n {vdd} 209.95n {vdd} 210.05n 0 217.95n 0 218.05n {vdd} 225.95n {vdd} 226.05n 0 237.95n 0 238.05n {vdd} 245.95n {vdd} 246.05n 0 253.95n 0 254.05n {vdd} 261.95n {vdd} 262.05n 0 273.95n 0 274.05n {vdd} 281.95n {vdd} 282.05n 0 289.95n 0 290.05n {vdd})
vcode2 code2 0 pwl(0 0 29.95n 0 30.05n {vdd} 45.95n {vdd} 46.05n 0 65.95n 0 66.05n {vdd} 81.95n {vdd} 82.05n 0 101.95n 0 102.05n {vdd} 117.95n {vdd} 118.05n 0 137.95n 0 138.05n {vdd} 153.95n {vdd} 154.05n 0 173.95n 0 174.05n {vdd} 189.95n {vdd} 190.05n 0 209.95n 0 210.05n {vdd} 225.95n {vdd} 226.05n 0 245.95n 0 246.05n {vdd} 261.95n {vdd} 262.05n 0 281.95n 0 282.05n {vdd})
vcode3 code3 0 pwl(0 0 45.95n 0 46.05n {vdd} 81.95n {vdd} 82.05n 0 117.95n 0 118.05n {vdd} 153.95n {vdd} 154.05n 0 189.95n 0 190.05n {vdd} 225.95n {vdd} 226.05n 0 261.95n 0 262.05n {vdd})
vcode4 code4 0 pwl(0 0 81.95n 0 82.05n {vdd} 153.95n {vdd} 154.05n 0 225.95n 0 226.05n {vdd})
vcode5 code5 0 pwl(0 0 153.95n 0 154.05n {vdd})

* hold the trim at mid code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

* build the lane
xpi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5 mix mixb vdd_pi 0 pi
xbuf mix mixb trim0 trim1 trim2 trim3 trim4 clk_lane vdd_buf 0 dccbuf
cw_clk clk_lane 0 20f
xcmp clk_lane vdd 0 tapinput

.options method=trap klu

.control
let lsb = period/64
let half = vsup/2
let worst = 0
compose wends values 18 22 26 30 34 38 42 46 54 58 62 66 70 74 78 82 90 94 98 102 106 110 114 118 126 130 134 138 142 146 150 154 162 166 170 174 178 182 186 190 198 202 206 210 214 218 222 226 234 238 242 246 250 254 258 262 270 274 278 282 286 290 294 298
let wends = wends*1e-9
let duties = vector(2)
let duties[0] = duty_low
let duties[1] = duty_high
let m = 0
while m < 2
  let dd = duties[m]
  alterparam duty = $&dd
  reset
  tran 5p 298n 0 40p

* measure the phase of each code in the last cycle of its window
  let delays = vector(64)*0
  let k = 0
  while k < 64
    let wend = wends[k]
    let from_clk = wend - 2.2n
    let from_tap = wend - 4.4n
    meas tran tclk when v(clk_lane)=$&half rise=1 from=$&from_clk
    meas tran ttap when v(tap1)=$&half rise=1 from=$&from_tap
    let raw = tclk - ttap
    let raw = raw - period*floor(raw/period)
    if k > 0
      let expect = delays[k-1] + lsb
      let raw = raw + period*floor((expect - raw)/period + 0.5)
    end
    let delays[k] = raw
    let k = k + 1
  end

* compare with k*T/64 after removing the mean
  let ideal = vector(64)*lsb
  let deviation = delays - delays[0] - ideal
  let deviation = deviation - mean(deviation)
  let inl = vecmax(abs(deviation))*1e12
  let steps = (delays[1,63] - delays[0,62])*1e12
  let dnl_min = vecmin(steps)
  let dnl_max = vecmax(steps)
  let pct = floor(100*duties[m] + 0.5)
  echo inl_ps_d$&pct = $&inl
  echo step_ps_min_d$&pct = $&dnl_min
  echo step_ps_max_d$&pct = $&dnl_max
  if inl gt worst
    let worst = inl
  end
  let m = m + 1
end
echo inl_ps = $&worst
.endc

.end
