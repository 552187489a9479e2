* Duty comparator, behavioural

.subckt dutycmp clk dcc_hi vdd vss
.param tau=400n cfilter=1p swing=1m rout=50

* load the input
Cclk clk vss 3f

* low-pass the clock and its complement
Bhigh vss high I = (v(clk,vss) - v(high,vss)) * {cfilter/tau}
Chigh high vss {cfilter}
Blow vss low I = (v(vdd,clk) - v(low,vss)) * {cfilter/tau}
Clow low vss {cfilter}

* flag a duty above 50%
Bflag flag_drive vss V = v(vdd,vss) * 0.5 * (1 + tanh(v(high,low) / {swing}))
Rflag flag_drive dcc_hi {rout}
.ends dutycmp
