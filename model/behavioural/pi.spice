* Phase interpolator, behavioural

.subckt pi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 code0 code1 code2 code3 code4 code5 out outb vdd vss
* Phase p is tap p+1 against tap p+5. Each phase is slewed to a linear ramp longer than
* twice the 250 ps tap spacing, so the weighted sum of two adjacent phases crosses zero at
* the weighted time. code[5:3] picks the pair (p, p+1) and code[2:0] the weight of p+1 in
* eighths, so code 0 follows tap 1.
.param ramp=600p cramp=10f swing=0.05 rout=50

* load the inputs
Ctap1 tap1 vss 3f
Ctap2 tap2 vss 3f
Ctap3 tap3 vss 3f
Ctap4 tap4 vss 3f
Ctap5 tap5 vss 3f
Ctap6 tap6 vss 3f
Ctap7 tap7 vss 3f
Ctap8 tap8 vss 3f

* decode the code
Bcoarse coarse vss V = u(v(code3,vss) - 0.5*v(vdd,vss)) + 2*u(v(code4,vss) - 0.5*v(vdd,vss)) + 4*u(v(code5,vss) - 0.5*v(vdd,vss))
Bfine fine vss V = u(v(code0,vss) - 0.5*v(vdd,vss)) + 2*u(v(code1,vss) - 0.5*v(vdd,vss)) + 4*u(v(code2,vss) - 0.5*v(vdd,vss))

* weigh each phase
Bweight0 weight0 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 0)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 7))
Bweight1 weight1 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 1)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 0))
Bweight2 weight2 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 2)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 1))
Bweight3 weight3 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 3)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 2))
Bweight4 weight4 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 4)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 3))
Bweight5 weight5 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 5)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 4))
Bweight6 weight6 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 6)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 5))
Bweight7 weight7 vss V = (1 - v(fine,vss)/8) * u(0.5 - abs(v(coarse,vss) - 7)) + v(fine,vss)/8 * u(0.5 - abs(v(coarse,vss) - 6))

* Slew each phase to a ramp from -1 V to 1 V. The 1 Gohm leaks keep the ramp nodes from
* floating in the operating point, where the slew current saturates.
Bslew0 vss phase0 I = {2*cramp/ramp} * tanh((tanh(v(tap1,tap5) / 0.1) - v(phase0,vss)) / 0.05)
Cphase0 phase0 vss {cramp}
Rleak0 phase0 vss 1g
Bslew1 vss phase1 I = {2*cramp/ramp} * tanh((tanh(v(tap2,tap6) / 0.1) - v(phase1,vss)) / 0.05)
Cphase1 phase1 vss {cramp}
Rleak1 phase1 vss 1g
Bslew2 vss phase2 I = {2*cramp/ramp} * tanh((tanh(v(tap3,tap7) / 0.1) - v(phase2,vss)) / 0.05)
Cphase2 phase2 vss {cramp}
Rleak2 phase2 vss 1g
Bslew3 vss phase3 I = {2*cramp/ramp} * tanh((tanh(v(tap4,tap8) / 0.1) - v(phase3,vss)) / 0.05)
Cphase3 phase3 vss {cramp}
Rleak3 phase3 vss 1g
Bslew4 vss phase4 I = {2*cramp/ramp} * tanh((tanh(v(tap5,tap1) / 0.1) - v(phase4,vss)) / 0.05)
Cphase4 phase4 vss {cramp}
Rleak4 phase4 vss 1g
Bslew5 vss phase5 I = {2*cramp/ramp} * tanh((tanh(v(tap6,tap2) / 0.1) - v(phase5,vss)) / 0.05)
Cphase5 phase5 vss {cramp}
Rleak5 phase5 vss 1g
Bslew6 vss phase6 I = {2*cramp/ramp} * tanh((tanh(v(tap7,tap3) / 0.1) - v(phase6,vss)) / 0.05)
Cphase6 phase6 vss {cramp}
Rleak6 phase6 vss 1g
Bslew7 vss phase7 I = {2*cramp/ramp} * tanh((tanh(v(tap8,tap4) / 0.1) - v(phase7,vss)) / 0.05)
Cphase7 phase7 vss {cramp}
Rleak7 phase7 vss 1g

* mix and restore to full swing
Bmix mix vss V = v(weight0,vss)*v(phase0,vss) + v(weight1,vss)*v(phase1,vss) + v(weight2,vss)*v(phase2,vss) + v(weight3,vss)*v(phase3,vss) + v(weight4,vss)*v(phase4,vss) + v(weight5,vss)*v(phase5,vss) + v(weight6,vss)*v(phase6,vss) + v(weight7,vss)*v(phase7,vss)
Bout out_drive vss V = v(vdd,vss) * 0.5 * (1 + tanh(v(mix,vss) / {swing}))
Boutb outb_drive vss V = v(vdd,vss) * 0.5 * (1 - tanh(v(mix,vss) / {swing}))
Rout out_drive out {rout}
Routb outb_drive outb {rout}
.ends pi
