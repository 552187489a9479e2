* Divide-by-eight, behavioural

.subckt div8 clk rst out vdd vss
.param tclk=60p tedge=60p rout=50

* load the inputs
Cclk clk vss 3f
Crst rst vss 2f

* sense the inputs at vdd/2
Bnorm_clk nclk vss V = v(clk,vss) / max(v(vdd,vss), 0.1)
Bnorm_rst nrst vss V = v(rst,vss) / max(v(vdd,vss), 0.1)
Asense [nclk nrst] [dclk drst] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* toggle three stages, each clocked by the one before
Astage1 q1_n dclk null drst q1 q1_n flop
Astage2 q2_n q1_n null drst q2 q2_n flop
Astage3 q3_n q2_n null drst q3 q3_n flop
* Give every delay, because XSPICE adds 1 ns for any that is left out.
.model flop d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1p fall_delay=1p ic=0)

* drive the output to full swing
Adrive [q3] [aout] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
Bout out_drive vss V = v(vdd,vss) * v(aout,vss)
Rout out_drive out {rout}
.ends div8
