* Phase-frequency detector, behavioural

.subckt pfd ref fb en up upb dn dnb early late vdd vss
.param treset=200p tclk=20p tedge=30p rout=50 twin=50p

* load the inputs
Cref ref vss 3f
Cfb fb vss 3f

* Sense the inputs at vdd/2. A bridge reports an edge at the first time point past the
* threshold, so the time step bounds the timing error of every compared edge.
Bnorm_ref nref vss V = v(ref,vss) / max(v(vdd,vss), 0.1)
Bnorm_fb nfb vss V = v(fb,vss) / max(v(vdd,vss), 0.1)
Bnorm_en nen vss V = v(en,vss) / max(v(vdd,vss), 0.1)
Asense [nref nfb nen] [dref dfb den] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* hold both flops reset while en is low
Aen_n den den_n inverter
.model inverter d_inverter(rise_delay=5p fall_delay=5p)

* Latch the first fb edge after en rises, and let ref set up only after it, so the
* first compared edge is a fb edge.
Astart den dfb null den_n start start_n flop
Aup start dref null clear dup dup_n flop
Adn den dfb null clear ddn ddn_n flop
* Give every delay, because XSPICE adds 1 ns for any that is left out.
.model flop d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk} rise_delay=1p fall_delay=1p ic=0)

* reset both through a delay once both are high
Aboth [dup ddn] both and_reset
.model and_reset d_and(rise_delay={treset} fall_delay=5p)
Aclear [both den_n] clear or_clear
.model or_clear d_or(rise_delay=5p fall_delay=5p)

* drive the outputs and their complements to full swing
Adrive [dup ddn] [aup adn] drive
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})
Bup up_drive vss V = v(vdd,vss) * v(aup,vss)
Bupb upb_drive vss V = v(vdd,vss) * (1 - v(aup,vss))
Bdn dn_drive vss V = v(vdd,vss) * v(adn,vss)
Bdnb dnb_drive vss V = v(vdd,vss) * (1 - v(adn,vss))
Rup up_drive up {rout}
Rupb upb_drive upb {rout}
Rdn dn_drive dn {rout}
Rdnb dnb_drive dnb {rout}

* fine lock window: fb sampled twin before and twin after each ref edge
Awdelay [dref dfb] [dref_w dfb_w] window_delay
.model window_delay d_buffer(rise_delay={twin} fall_delay={twin})
Awearly dfb_w dref null null dearly dearly_n flop
Awlate dfb dref_w null null dlate dlate_n flop
Awdrive [dearly dlate] [aearly alate] drive
Bearly early_drive vss V = v(vdd,vss) * v(aearly,vss)
Blate late_drive vss V = v(vdd,vss) * v(alate,vss)
Rearly early_drive early {rout}
Rlate late_drive late {rout}
.ends pfd
