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

* ref rises at 1 ns and every 2 ns after, fb 100 ps early, 100 ps late or on time
vrefa refa 0 pulse({vdd} 0 1n 60p 60p 940p 2n)
vlead leada 0 pulse({vdd} 0 0.9n 60p 60p 940p 2n)
vlag laga 0 pulse({vdd} 0 1.1n 60p 60p 940p 2n)
vequal equala 0 pulse({vdd} 0 1n 60p 60p 940p 2n)
xdref1 refa ref1 vddd 0 drvinv
xdref2 refa ref2 vddd 0 drvinv
xdref3 refa ref3 vddd 0 drvinv
xdlead leada fblead vddd 0 drvinv
xdlag laga fblag vddd 0 drvinv
xdequal equala fbequal vddd 0 drvinv

* enable rises at 11.3 ns, while ref and fb are high
vena ena 0 pwl(0 {vdd} 11.3n {vdd} 11.38n 0)
xden ena en vddd 0 drvinv

* detectors, each loaded by a pump
xlead ref1 fblead en uplead upblead dnlead dnblead vddr 0 pfd
xlag ref2 fblag en uplag upblag dnlag dnblag vddr 0 pfd
xequal ref3 fbequal en upeq upbeq dneq dnbeq vddq 0 pfd
xplead uplead upblead dnlead dnblead 0 0 vclead vddr 0 cpump
xplag uplag upblag dnlag dnblag 0 0 vclag vddr 0 cpump
xpeq upeq upbeq dneq dnbeq 0 0 vceq vddr 0 cpump
.ic v(vclead)={0.85*s} v(vclag)={0.85*s} v(vceq)={0.85*s}

.options method=trap
.control
set num_threads=1
tran 5p 40n 0 10p
let vsup = @vdet[dc]
let half = vsup/2

* pulse widths in a settled cycle
echo "measuring pulse widths after 30.5 ns"
meas tran lead_up trig v(uplead) val=$&half rise=1 td=30.5n targ v(uplead) val=$&half fall=1 td=30.5n
meas tran lead_dn trig v(dnlead) val=$&half rise=1 td=30.5n targ v(dnlead) val=$&half fall=1 td=30.5n
meas tran lag_up trig v(uplag) val=$&half rise=1 td=30.5n targ v(uplag) val=$&half fall=1 td=30.5n
meas tran lag_dn trig v(dnlag) val=$&half rise=1 td=30.5n targ v(dnlag) val=$&half fall=1 td=30.5n
meas tran eq_up trig v(upeq) val=$&half rise=1 td=30.5n targ v(upeq) val=$&half fall=1 td=30.5n
meas tran eq_dn trig v(dneq) val=$&half rise=1 td=30.5n targ v(dneq) val=$&half fall=1 td=30.5n

* complementary outputs
meas tran skew_up trig v(uplead) val=$&half rise=1 td=30.5n targ v(upblead) val=$&half fall=1 td=30.5n
meas tran skew_dn trig v(dnlead) val=$&half rise=1 td=30.5n targ v(dnblead) val=$&half fall=1 td=30.5n

* start: quiet while en is low, then a down pulse first
echo "checking the start sequence"
let ok = 1
meas tran quiet_up1 max v(uplead) from=0 to=11.3n
meas tran quiet_dn1 max v(dnlead) from=0 to=11.3n
meas tran quiet_up2 max v(uplag) from=0 to=11.3n
meas tran quiet_dn2 max v(dnlag) from=0 to=11.3n
meas tran quiet_up3 max v(upeq) from=0 to=11.3n
meas tran quiet_dn3 max v(dneq) from=0 to=11.3n
if quiet_up1 > half or quiet_dn1 > half or quiet_up2 > half
  let ok = 0
end
if quiet_dn2 > half or quiet_up3 > half or quiet_dn3 > half
  let ok = 0
end
meas tran first_up1 when v(uplead)=$&half rise=1 td=11.3n
meas tran first_dn1 when v(dnlead)=$&half rise=1 td=11.3n
meas tran first_up2 when v(uplag)=$&half rise=1 td=11.3n
meas tran first_dn2 when v(dnlag)=$&half rise=1 td=11.3n
meas tran first_up3 when v(upeq)=$&half rise=1 td=11.3n
meas tran first_dn3 when v(dneq)=$&half rise=1 td=11.3n
if first_dn1 > first_up1
  let ok = 0
end
if first_dn2 > first_up2
  let ok = 0
end
if first_dn3 > first_up3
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
let reset_ps = equal_up_ps
if equal_dn_ps < reset_ps
  let reset_ps = equal_dn_ps
end
let skew_up_ps = skew_up*1e12
let skew_dn_ps = skew_dn*1e12
echo "lead_up_ps = $&lead_up_ps"
echo "lead_dn_ps = $&lead_dn_ps"
echo "lag_up_ps = $&lag_up_ps"
echo "lag_dn_ps = $&lag_dn_ps"
echo "equal_up_ps = $&equal_up_ps"
echo "equal_dn_ps = $&equal_dn_ps"
echo "reset_ps = $&reset_ps"
echo "start_ok = $&ok"
echo "up_skew_ps = $&skew_up_ps"
echo "dn_skew_ps = $&skew_dn_ps"
echo "power_mw = $&power"
.endc
.end
