Phase-frequency detector at 500 MHz with the pump as load
.param s={vdd/1.8}

* supplies
vdrive vddd 0 {vdd}
vdet vddq 0 {vdd}
vrest vddr 0 {vdd}

* clock drivers
.subckt drvinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about the strength of a tap buffer
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet
.ends

* ref rises at 1 ns and every 2 ns after, fb leads it by 0 to 500 ps or lags it by 100 ps
vrefa refa 0 pulse({vdd} 0 1n 60p 60p 940p 2n)
vlead0 lead0a 0 pulse({vdd} 0 1000p 60p 60p 940p 2n)
vlead100 lead100a 0 pulse({vdd} 0 900p 60p 60p 940p 2n)
vlead200 lead200a 0 pulse({vdd} 0 800p 60p 60p 940p 2n)
vlead300 lead300a 0 pulse({vdd} 0 700p 60p 60p 940p 2n)
vlead400 lead400a 0 pulse({vdd} 0 600p 60p 60p 940p 2n)
vlead500 lead500a 0 pulse({vdd} 0 500p 60p 60p 940p 2n)
vlag laga 0 pulse({vdd} 0 1.1n 60p 60p 940p 2n)
xdref0 refa ref0 vddd 0 drvinv
xdref100 refa ref100 vddd 0 drvinv
xdref200 refa ref200 vddd 0 drvinv
xdref300 refa ref300 vddd 0 drvinv
xdref400 refa ref400 vddd 0 drvinv
xdref500 refa ref500 vddd 0 drvinv
xdreflag refa reflag vddd 0 drvinv
xdfb0 lead0a fb0 vddd 0 drvinv
xdfb100 lead100a fb100 vddd 0 drvinv
xdfb200 lead200a fb200 vddd 0 drvinv
xdfb300 lead300a fb300 vddd 0 drvinv
xdfb400 lead400a fb400 vddd 0 drvinv
xdfb500 lead500a fb500 vddd 0 drvinv
xdfblag laga fblag vddd 0 drvinv

* enable rises at 11.3 ns, 300 ps after a ref edge as the controller's retimed en does
vena ena 0 pwl(0 {vdd} 11.3n {vdd} 11.38n 0)
xden ena en vddd 0 drvinv

* detectors, each loaded by a pump
* The one at zero lead has its own supply, for the detector's power at equal phase.
xd0 ref0 fb0 en up0 upb0 dn0 dnb0 early0 late0 vddq 0 pfd
xd100 ref100 fb100 en up100 upb100 dn100 dnb100 early100 late100 vddr 0 pfd
xd200 ref200 fb200 en up200 upb200 dn200 dnb200 early200 late200 vddr 0 pfd
xd300 ref300 fb300 en up300 upb300 dn300 dnb300 early300 late300 vddr 0 pfd
xd400 ref400 fb400 en up400 upb400 dn400 dnb400 early400 late400 vddr 0 pfd
xd500 ref500 fb500 en up500 upb500 dn500 dnb500 early500 late500 vddr 0 pfd
xdlag reflag fblag en uplag upblag dnlag dnblag earlylag latelag vddr 0 pfd
xp0 up0 upb0 dn0 dnb0 0 0 vc0 vddr 0 cpump
xp100 up100 upb100 dn100 dnb100 0 0 vc100 vddr 0 cpump
xp200 up200 upb200 dn200 dnb200 0 0 vc200 vddr 0 cpump
xp300 up300 upb300 dn300 dnb300 0 0 vc300 vddr 0 cpump
xp400 up400 upb400 dn400 dnb400 0 0 vc400 vddr 0 cpump
xp500 up500 upb500 dn500 dnb500 0 0 vc500 vddr 0 cpump
xplag uplag upblag dnlag dnblag 0 0 vclag vddr 0 cpump
.ic v(vc0)={0.85*s} v(vc100)={0.85*s} v(vc200)={0.85*s} v(vc300)={0.85*s} v(vc400)={0.85*s} v(vc500)={0.85*s} v(vclag)={0.85*s}

.options method=trap
.control
set num_threads=1
* A step limit of 10 ps moves the pulse widths by at most 0.7 ps against 5 ps at tt and takes
* 103 s against 179 s.
tran 5p 40n 0 10p
let vsup = @vdet[dc]
let half = vsup/2

* pulse widths in a settled cycle
echo "measuring pulse widths after 30.5 ns"
meas tran lead_up trig v(up100) val=$&half rise=1 td=30.5n targ v(up100) val=$&half fall=1 td=30.5n
meas tran lead_dn trig v(dn100) val=$&half rise=1 td=30.5n targ v(dn100) val=$&half fall=1 td=30.5n
meas tran lag_up trig v(uplag) val=$&half rise=1 td=30.5n targ v(uplag) val=$&half fall=1 td=30.5n
meas tran lag_dn trig v(dnlag) val=$&half rise=1 td=30.5n targ v(dnlag) val=$&half fall=1 td=30.5n
meas tran eq_up trig v(up0) val=$&half rise=1 td=30.5n targ v(up0) val=$&half fall=1 td=30.5n
meas tran eq_dn trig v(dn0) val=$&half rise=1 td=30.5n targ v(dn0) val=$&half fall=1 td=30.5n

* complementary outputs
meas tran skew_up trig v(up100) val=$&half rise=1 td=30.5n targ v(upb100) val=$&half fall=1 td=30.5n
meas tran skew_dn trig v(dn100) val=$&half rise=1 td=30.5n targ v(dnb100) val=$&half fall=1 td=30.5n

* quiet while en is low
echo "checking the start sequence"
let ok = 1
meas tran quiet_up0 max v(up0) from=0 to=11.3n
meas tran quiet_dn0 max v(dn0) from=0 to=11.3n
if quiet_up0 > half or quiet_dn0 > half
  let ok = 0
end
meas tran quiet_up100 max v(up100) from=0 to=11.3n
meas tran quiet_dn100 max v(dn100) from=0 to=11.3n
if quiet_up100 > half or quiet_dn100 > half
  let ok = 0
end
meas tran quiet_up200 max v(up200) from=0 to=11.3n
meas tran quiet_dn200 max v(dn200) from=0 to=11.3n
if quiet_up200 > half or quiet_dn200 > half
  let ok = 0
end
meas tran quiet_up300 max v(up300) from=0 to=11.3n
meas tran quiet_dn300 max v(dn300) from=0 to=11.3n
if quiet_up300 > half or quiet_dn300 > half
  let ok = 0
end
meas tran quiet_up400 max v(up400) from=0 to=11.3n
meas tran quiet_dn400 max v(dn400) from=0 to=11.3n
if quiet_up400 > half or quiet_dn400 > half
  let ok = 0
end
meas tran quiet_up500 max v(up500) from=0 to=11.3n
meas tran quiet_dn500 max v(dn500) from=0 to=11.3n
if quiet_up500 > half or quiet_dn500 > half
  let ok = 0
end
meas tran quiet_uplag max v(uplag) from=0 to=11.3n
meas tran quiet_dnlag max v(dnlag) from=0 to=11.3n
if quiet_uplag > half or quiet_dnlag > half
  let ok = 0
end

* first pulse after en is dn, and lasts the lead plus the reset delay
let reset = eq_up
if eq_dn < reset
  let reset = eq_dn
end
let excess = -1
meas tran first_up0 when v(up0)=$&half rise=1 td=11.3n
meas tran first_dn0 trig v(dn0) val=$&half rise=1 td=11.3n targ v(dn0) val=$&half fall=1 td=11.3n
meas tran first_dn_rise0 when v(dn0)=$&half rise=1 td=11.3n
if first_dn_rise0 > first_up0
  let ok = 0
end
let first_dn_ps_lead0 = first_dn0*1e12
let over = first_dn0 - 0e-12 - reset
if over > excess
  let excess = over
end
meas tran first_up100 when v(up100)=$&half rise=1 td=11.3n
meas tran first_dn100 trig v(dn100) val=$&half rise=1 td=11.3n targ v(dn100) val=$&half fall=1 td=11.3n
meas tran first_dn_rise100 when v(dn100)=$&half rise=1 td=11.3n
if first_dn_rise100 > first_up100
  let ok = 0
end
let first_dn_ps_lead100 = first_dn100*1e12
let over = first_dn100 - 100e-12 - reset
if over > excess
  let excess = over
end
meas tran first_up200 when v(up200)=$&half rise=1 td=11.3n
meas tran first_dn200 trig v(dn200) val=$&half rise=1 td=11.3n targ v(dn200) val=$&half fall=1 td=11.3n
meas tran first_dn_rise200 when v(dn200)=$&half rise=1 td=11.3n
if first_dn_rise200 > first_up200
  let ok = 0
end
let first_dn_ps_lead200 = first_dn200*1e12
let over = first_dn200 - 200e-12 - reset
if over > excess
  let excess = over
end
meas tran first_up300 when v(up300)=$&half rise=1 td=11.3n
meas tran first_dn300 trig v(dn300) val=$&half rise=1 td=11.3n targ v(dn300) val=$&half fall=1 td=11.3n
meas tran first_dn_rise300 when v(dn300)=$&half rise=1 td=11.3n
if first_dn_rise300 > first_up300
  let ok = 0
end
let first_dn_ps_lead300 = first_dn300*1e12
let over = first_dn300 - 300e-12 - reset
if over > excess
  let excess = over
end
meas tran first_up400 when v(up400)=$&half rise=1 td=11.3n
meas tran first_dn400 trig v(dn400) val=$&half rise=1 td=11.3n targ v(dn400) val=$&half fall=1 td=11.3n
meas tran first_dn_rise400 when v(dn400)=$&half rise=1 td=11.3n
if first_dn_rise400 > first_up400
  let ok = 0
end
let first_dn_ps_lead400 = first_dn400*1e12
let over = first_dn400 - 400e-12 - reset
if over > excess
  let excess = over
end
meas tran first_up500 when v(up500)=$&half rise=1 td=11.3n
meas tran first_dn500 trig v(dn500) val=$&half rise=1 td=11.3n targ v(dn500) val=$&half fall=1 td=11.3n
meas tran first_dn_rise500 when v(dn500)=$&half rise=1 td=11.3n
if first_dn_rise500 > first_up500
  let ok = 0
end
let first_dn_ps_lead500 = first_dn500*1e12
let over = first_dn500 - 500e-12 - reset
if over > excess
  let excess = over
end
meas tran first_uplag when v(uplag)=$&half rise=1 td=11.3n
meas tran first_dnlag when v(dnlag)=$&half rise=1 td=11.3n
if first_dnlag > first_uplag
  let ok = 0
end

* detector supply at equal phase
meas tran idet avg i(vdet) from=20n to=40n
let power = -idet*vsup*1e3

let lead_up_ps = lead_up*1e12
let lead_dn_ps = lead_dn*1e12
let lag_up_ps = lag_up*1e12
let lag_dn_ps = lag_dn*1e12
let equal_up_ps = eq_up*1e12
let equal_dn_ps = eq_dn*1e12
let reset_ps = reset*1e12
let excess_ps = excess*1e12
let skew_up_ps = skew_up*1e12
let skew_dn_ps = skew_dn*1e12
echo "lead_up_ps = $&lead_up_ps"
echo "lead_dn_ps = $&lead_dn_ps"
echo "lag_up_ps = $&lag_up_ps"
echo "lag_dn_ps = $&lag_dn_ps"
echo "equal_up_ps = $&equal_up_ps"
echo "equal_dn_ps = $&equal_dn_ps"
echo "reset_ps = $&reset_ps"
echo "first_dn_ps_lead0 = $&first_dn_ps_lead0"
echo "first_dn_ps_lead100 = $&first_dn_ps_lead100"
echo "first_dn_ps_lead200 = $&first_dn_ps_lead200"
echo "first_dn_ps_lead300 = $&first_dn_ps_lead300"
echo "first_dn_ps_lead400 = $&first_dn_ps_lead400"
echo "first_dn_ps_lead500 = $&first_dn_ps_lead500"
echo "first_dn_excess_ps = $&excess_ps"
echo "start_ok = $&ok"
echo "up_skew_ps = $&skew_up_ps"
echo "dn_skew_ps = $&skew_dn_ps"
echo "power_mw = $&power"
.endc
.end
