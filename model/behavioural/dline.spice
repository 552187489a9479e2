* Delay line, behavioural

.subckt dline in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl band0 band1 band2 vdd vss
* Each inverter takes d = d0 * step^band * (1 + kv * (vfast - vctrl)), with vfast = 1.30 V
* scaled with vdd. Band 0 at the fast preset gives d0 = 60 ps. Band 7 at the slow preset
* gives 4.67 times that (280 ps), and adjacent bands overlap by 30%.
.param d0=60p step=1.2005 kv=0.3315
.param cnode=50f swing=0.05 rout=50

* load the input
Cin in vss 5f

* set the stage rate ln2/d in 1/ns
Bband band vss V = u(v(band0,vss) - 0.5*v(vdd,vss)) + 2*u(v(band1,vss) - 0.5*v(vdd,vss)) + 4*u(v(band2,vss) - 0.5*v(vdd,vss))
Bdelay delay vss V = {d0*1e9} * exp(v(band,vss) * {ln(step)}) * max(0.2, 1 + {kv} * (1.3/1.8 * v(vdd,vss) - v(vctrl,vss)))
Brate rate vss V = 0.6931 / max(v(delay,vss), 1m)

* Run 16 inverting stages, with a tap after every second one. The rate is held above zero
* to keep the first operating-point iteration from leaving the stage nodes floating.
Bcharge1 vss r1 I = (v(vdd,vss) - v(in,vss) - v(r1,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode1 r1 vss {cnode}
Bstage1 s1 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r1,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge2 vss r2 I = (v(vdd,vss) - v(s1,vss) - v(r2,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode2 r2 vss {cnode}
Bstage2 s2 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r2,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap1 s2 tap1 {rout}

Bcharge3 vss r3 I = (v(vdd,vss) - v(s2,vss) - v(r3,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode3 r3 vss {cnode}
Bstage3 s3 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r3,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge4 vss r4 I = (v(vdd,vss) - v(s3,vss) - v(r4,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode4 r4 vss {cnode}
Bstage4 s4 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r4,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap2 s4 tap2 {rout}

Bcharge5 vss r5 I = (v(vdd,vss) - v(s4,vss) - v(r5,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode5 r5 vss {cnode}
Bstage5 s5 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r5,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge6 vss r6 I = (v(vdd,vss) - v(s5,vss) - v(r6,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode6 r6 vss {cnode}
Bstage6 s6 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r6,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap3 s6 tap3 {rout}

Bcharge7 vss r7 I = (v(vdd,vss) - v(s6,vss) - v(r7,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode7 r7 vss {cnode}
Bstage7 s7 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r7,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge8 vss r8 I = (v(vdd,vss) - v(s7,vss) - v(r8,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode8 r8 vss {cnode}
Bstage8 s8 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r8,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap4 s8 tap4 {rout}

Bcharge9 vss r9 I = (v(vdd,vss) - v(s8,vss) - v(r9,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode9 r9 vss {cnode}
Bstage9 s9 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r9,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge10 vss r10 I = (v(vdd,vss) - v(s9,vss) - v(r10,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode10 r10 vss {cnode}
Bstage10 s10 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r10,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap5 s10 tap5 {rout}

Bcharge11 vss r11 I = (v(vdd,vss) - v(s10,vss) - v(r11,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode11 r11 vss {cnode}
Bstage11 s11 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r11,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge12 vss r12 I = (v(vdd,vss) - v(s11,vss) - v(r12,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode12 r12 vss {cnode}
Bstage12 s12 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r12,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap6 s12 tap6 {rout}

Bcharge13 vss r13 I = (v(vdd,vss) - v(s12,vss) - v(r13,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode13 r13 vss {cnode}
Bstage13 s13 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r13,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge14 vss r14 I = (v(vdd,vss) - v(s13,vss) - v(r14,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode14 r14 vss {cnode}
Bstage14 s14 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r14,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap7 s14 tap7 {rout}

Bcharge15 vss r15 I = (v(vdd,vss) - v(s14,vss) - v(r15,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode15 r15 vss {cnode}
Bstage15 s15 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r15,vss) - 0.5*v(vdd,vss)) / {swing}))

Bcharge16 vss r16 I = (v(vdd,vss) - v(s15,vss) - v(r16,vss)) * max(v(rate,vss), 0.01) * {cnode*1e9}
Cnode16 r16 vss {cnode}
Bstage16 s16 vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(r16,vss) - 0.5*v(vdd,vss)) / {swing}))
Rtap8 s16 tap8 {rout}
.ends dline
