* Charge pump and loop capacitor, behavioural

.subckt cpump up upb dn dnb pre_hi pre_lo vctrl vdd vss
* The presets sit 5% of the 0.35 V to vdd - 0.45 V span in from each end, scaled with vdd.
.param ipump=100u cloop=0.8p rpreset=20k vsat=0.15 swing=0.1

* load the inputs
Cup up vss 3f
Cupb upb vss 3f
Cdn dn vss 3f
Cdnb dnb vss 3f
Cpre_hi pre_hi vss 2f
Cpre_lo pre_lo vss 2f

* switch the currents, which fall off near the rails
Bsource vdd vctrl I = {ipump} * 0.5 * (1 + tanh(v(up,upb) / {swing})) * max(0, tanh(v(vdd,vctrl) / {vsat}))
Bsink vctrl vss I = {ipump} * 0.5 * (1 + tanh(v(dn,dnb) / {swing})) * max(0, tanh(v(vctrl,vss) / {vsat}))

* pull to the presets through the divider resistance
Bfast vss vctrl I = 0.5 * (1 + tanh((v(pre_hi,vss) - 0.5*v(vdd,vss)) / {swing})) * (1.30/1.8 * v(vdd,vss) - v(vctrl,vss)) / {rpreset}
Bslow vss vctrl I = 0.5 * (1 + tanh((v(pre_lo,vss) - 0.5*v(vdd,vss)) / {swing})) * (0.40/1.8 * v(vdd,vss) - v(vctrl,vss)) / {rpreset}

* hold the charge
Cloop vctrl vss {cloop}
.ends cpump
