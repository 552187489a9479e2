* Input receiver, behavioural

.subckt refrx in out vdd vss
* tau * ln2 sets the 100 ps delay and swing the 60 ps edges
.param tau=144p csense=100f swing=0.17 rout=50

* load the input
Cin in vss 10f

* delay the input
Bsense vss sense I = (v(in,vss) - v(sense,vss)) * {csense/tau}
Csense sense vss {csense}

* restore to full swing at vdd/2
Bout drive vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(sense,vss) - 0.5*v(vdd,vss)) / {swing}))
Rout drive out {rout}
.ends refrx
