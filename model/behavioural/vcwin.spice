* Control window comparator, behavioural

.subckt vcwin vctrl vc_lo vc_hi vdd vss
* The flags trip 2% of the 0.35 V to vdd - 0.45 V span in from each end, scaled with vdd.
.param swing=2m rout=50

* load the input
Cin vctrl vss 5f

* compare with both window edges
Blo lo_drive vss V = v(vdd,vss) * 0.5 * (1 + tanh((0.37/1.8 * v(vdd,vss) - v(vctrl,vss)) / {swing}))
Bhi hi_drive vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(vctrl,vss) - 1.33/1.8 * v(vdd,vss)) / {swing}))
Rlo lo_drive vc_lo {rout}
Rhi hi_drive vc_hi {rout}
.ends vcwin
