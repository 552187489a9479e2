* Tap sampling flop, behavioural

.subckt fl_dff d clk q vdd vss
.param tclk=60p tedge=40p rout=50

* load the inputs
Cd d vss 2f
Cclk clk vss 2f

* sense the inputs at vdd/2
Bnorm_d nd vss V = v(d,vss) / max(v(vdd,vss), 0.1)
Bnorm_clk nclk vss V = v(clk,vss) / max(v(vdd,vss), 0.1)
Asense [nd nclk] [dd dclk] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* sample on the rising clock edge
Aflop dd dclk null null dq dq_n flop
* Give every delay, because XSPICE adds 1 ns for any that is left out.
.model flop d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1p fall_delay=1p ic=0)

* drive the output to full swing
Adrive [dq] [aq] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
Bq q_drive vss V = v(vdd,vss) * v(aq,vss)
Rq q_drive q {rout}
.ends fl_dff
