* Duty-trimmed lane buffer, behavioural

.subckt dccbuf in inb trim0 trim1 trim2 trim3 trim4 out vdd vss
* The input difference is slewed to a 300 ps ramp from -1 V to 1 V and compared with an
* offset of trim-16 steps, which moves the two edges in opposite directions. One step
* of 1/60 V is 2.5 ps an edge, 0.25% duty at 500 MHz.
.param ramp=300p cramp=10f unit={1/60} swing=0.01 rout=50

* load the inputs
Cin in vss 5f
Cinb inb vss 5f

* decode the trim
Btrim trim vss V = u(v(trim0,vss) - 0.5*v(vdd,vss)) + 2*u(v(trim1,vss) - 0.5*v(vdd,vss)) + 4*u(v(trim2,vss) - 0.5*v(vdd,vss)) + 8*u(v(trim3,vss) - 0.5*v(vdd,vss)) + 16*u(v(trim4,vss) - 0.5*v(vdd,vss))

* Slew the input difference. The 1 Gohm leak keeps the ramp node from floating in the
* operating point, where the slew current saturates.
Bslew vss slewed I = {2*cramp/ramp} * tanh((tanh(v(in,inb) / 0.1) - v(slewed,vss)) / 0.05)
Cslew slewed vss {cramp}
Rleak slewed vss 1g

* compare with the trimmed offset
Bout out_drive vss V = v(vdd,vss) * 0.5 * (1 + tanh((v(slewed,vss) + {unit} * (v(trim,vss) - 16)) / {swing}))
Rout out_drive out {rout}
.ends dccbuf
