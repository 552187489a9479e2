Charge pump currents, presets, leakage and servo settling
.param s={vdd/1.8}

* supplies
vpump vddp 0 {vdd}
vdrive vddd 0 {vdd}

* switch drivers
.subckt drvinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about the pfd output stage
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet
.ends

* up on from 40 to 190 ns and down on from 230 to 380 ns of every 400 ns level
* A one-sided pulse this long drives the dump node to a rail, and the sink or source entering
* triode there kicks the shared bias for about 100 ns. Each current is averaged over the last 20 ns
* of its pulse only.
vupa upa1 0 pulse(0 {vdd} 40n 50p 50p 150n 400n 11)
vupn upn1 0 pulse({vdd} 0 40n 50p 50p 150n 400n 11)
vdna dna1 0 pulse(0 {vdd} 230n 50p 50p 150n 400n 11)
vdnn dnn1 0 pulse({vdd} 0 230n 50p 50p 150n 400n 11)

* up and down both on from 7.3 us, so the ammeter reads their difference through the steps, and
* off again from 8.4 us for the search level
vupa2 upa upa1 pwl(0 0 7300n 0 7300.05n {vdd} 8400n {vdd} 8400.05n 0)
vupn2 upn upn1 pwl(0 0 7300n 0 7300.05n {-vdd} 8400n {-vdd} 8400.05n 0)
vdna2 dna dna1 pwl(0 0 7300n 0 7300.05n {vdd} 8400n {vdd} 8400.05n 0)
vdnn2 dnn dnn1 pwl(0 0 7300n 0 7300.05n {-vdd} 8400n {-vdd} 8400.05n 0)
xdup upn up vddd 0 drvinv
xdupb upa upb vddd 0 drvinv
xddn dnn dn vddd 0 drvinv
xddnb dna dnb vddd 0 drvinv

* presets: low, high, low again, then both enables for the search level from the fast end
vphi phin 0 pwl(0 {vdd} 6500n {vdd} 6500.05n 0 6900n 0 6900.05n {vdd} 8400n {vdd} 8400.05n 0)
vplo plon 0 pwl(0 {vdd} 6100n {vdd} 6100.05n 0 6500n 0 6500.05n {vdd} 6900n {vdd} 6900.05n 0
+ 7300n 0 7300.05n {vdd} 8400n {vdd} 8400.05n 0)
xdhi phin pre_hi vddd 0 drvinv
xdlo plon pre_lo vddd 0 drvinv

* vctrl held level by level, then at mid range, released from 4.5 to 7.3 us, then stepped
* by 0.7 V from the fast-preset end down to 0.6 V and back
vhold hold 0 pwl(0 {(0.35+0*0.1)*s} 399.9n {(0.35+0*0.1)*s} 400n {(0.35+1*0.1)*s} 
+ 799.9n {(0.35+1*0.1)*s} 800n {(0.35+2*0.1)*s} 1199.9n {(0.35+2*0.1)*s} 1200n {(0.35+3*0.1)*s} 
+ 1599.9n {(0.35+3*0.1)*s} 1600n {(0.35+4*0.1)*s} 1999.9n {(0.35+4*0.1)*s} 2000n {(0.35+5*0.1)*s} 
+ 2399.9n {(0.35+5*0.1)*s} 2400n {(0.35+6*0.1)*s} 2799.9n {(0.35+6*0.1)*s} 2800n {(0.35+7*0.1)*s} 
+ 3199.9n {(0.35+7*0.1)*s} 3200n {(0.35+8*0.1)*s} 3599.9n {(0.35+8*0.1)*s} 3600n {(0.35+9*0.1)*s} 
+ 3999.9n {(0.35+9*0.1)*s} 4000n {(0.35+10*0.1)*s} 4399.9n {(0.35+10*0.1)*s} 4400n {0.85*s}
+ 7200n {0.85*s} 7201n {1.3*s} 7600n {1.3*s} 7601n {0.6*s} 8000n {0.6*s} 8001n {1.3*s})
vammeter hold held 0
vrelease release 0 pwl(0 1 4500n 1 4500.1n 0 7300n 0 7300.1n 1 8400n 1 8400.1n 0)
shold held vctrl release 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0 ron=1 roff=1e14)

xdut up upb dn dnb pre_hi pre_lo vctrl vddp 0 cpump

.options method=trap
.control
set num_threads=1
tran 20p 8800n 0 100p

* currents at each level
echo "measuring pump currents over 11 levels"
let k = 0
let iupmin = 1e9
let iupmax = 0
let idnmin = 1e9
let idnmax = 0
let worst = 0
while k < 11
  let t0 = k*400e-9
  let ua = t0 + 170e-9
  let ub = t0 + 190e-9
  let da = t0 + 360e-9
  let db = t0 + 380e-9
  meas tran iupk avg i(vammeter) from=$&ua to=$&ub
  meas tran idnk avg i(vammeter) from=$&da to=$&db
  let iu = -iupk*1e6
  let id = idnk*1e6
  let mis = 200*abs(iu-id)/(iu+id)
  if iu < iupmin
    let iupmin = iu
  end
  if iu > iupmax
    let iupmax = iu
  end
  if id < idnmin
    let idnmin = id
  end
  if id > idnmax
    let idnmax = id
  end
  if mis > worst
    let worst = mis
  end
  let k = k + 1
end

* leakage around mid range
meas tran vleak0 find v(vctrl) at=5000n
meas tran vleak1 find v(vctrl) at=6000n
let leak = abs(vleak1-vleak0)*1e3

* presets
meas tran vhi find v(vctrl) at=6890n
meas tran vlo find v(vctrl) at=7290n
let vhi5 = vhi - 5e-3
let vlo5 = vlo + 5e-3
meas tran thi when v(vctrl)=$&vhi5 rise=last from=6500n to=6890n
meas tran tlo when v(vctrl)=$&vlo5 fall=last from=6900n to=7290n
let settle_hi = (thi - 6500e-9)*1e9
let settle_lo = (tlo - 6900e-9)*1e9
let settle = settle_hi
if settle_lo > settle
  let settle = settle_lo
end
meas tran vsearch find v(vctrl) at=8790n
let vsearch5 = vsearch + 5e-3
meas tran tsearch when v(vctrl)=$&vsearch5 fall=last from=8400n to=8790n
let settle_search = (tsearch - 8400e-9)*1e9

* servo settling after each 0.7 V step, to 1% of the mean pump current
echo "measuring servo settling after 0.7 V steps of vctrl"
let inom = (iupmin+iupmax+idnmin+idnmax)/4
let tol = 0.01*inom
let inet = -i(vammeter)*1e6
meas tran infall avg inet from=7980n to=8000n
meas tran inrise avg inet from=8380n to=8400n
let errfall = abs(inet - infall) - tol
let errrise = abs(inet - inrise) - tol
meas tran tfall when errfall=0 cross=last from=7600n to=8000n
meas tran trise when errrise=0 cross=last from=8000n to=8400n
let settle_fall = (tfall - 7600e-9)*1e9
let settle_rise = (trise - 8000e-9)*1e9
let servo = settle_fall
if settle_rise > servo
  let servo = settle_rise
end

* supply power over the current levels
meas tran ipump avg i(vpump) from=0 to=4400n
let vsup = @vpump[dc]
let power = -ipump*vsup*1e3

echo "iup_ua_min = $&iupmin"
echo "iup_ua_max = $&iupmax"
echo "idn_ua_min = $&idnmin"
echo "idn_ua_max = $&idnmax"
echo "mismatch_pct = $&worst"
echo "pre_hi_v = $&vhi"
echo "pre_lo_v = $&vlo"
echo "preset_settle_ns = $&settle"
echo "pre_search_v = $&vsearch"
echo "search_settle_ns = $&settle_search"
echo "power_mw = $&power"
echo "leak_mv_per_us = $&leak"
echo "servo_settle_ns = $&servo"
.endc
.end
