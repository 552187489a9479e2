COUPE loop with behavioural blocks at 500 MHz

.include model/behavioural/refrx.spice
.include model/behavioural/dline.spice
.include model/behavioural/pfd.spice
.include model/behavioural/cpump.spice
.include model/behavioural/vcwin.spice
.include model/behavioural/fl_dff.spice
.include model/behavioural/div8.spice
.include model/behavioural/pi.spice
.include model/behavioural/dccbuf.spice
.include model/behavioural/dutycmp.spice
.include spice/coupe_dll.spice

.param vdd=1.8
.param fref=500e6
.param tref={1/fref}
.param tstart=150n
.param tstop=500n
.param band=3
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* block supplies
vdd_rx vdd_rx 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_win vdd_win 0 {vdd}
vdd_flop vdd_flop 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_pi0 vdd_pi0 0 {vdd}
vdd_buf0 vdd_buf0 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vdd_pi1 vdd_pi1 0 {vdd}
vdd_pi2 vdd_pi2 0 {vdd}
vdd_pi3 vdd_pi3 0 {vdd}
vdd_ctl vdd 0 {vdd}

* reference from a 50 ohm source
vref src 0 pulse(0 {vdd} {tref/4} 80p 80p {tref/2-80p} {tref})
rsrc src refin 50
cpad refin 0 0.4p

* band and lane codes
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vcode code0 0 0
vtrim trimlo 0 0
vtrimhi trim4 0 {vdd}
vprelo pre_lo 0 0

* divider reset
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* start request, retimed on clk_logic
vstart start 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
xen start clk_logic en vdd 0 fl_dff
* Drive pre_hi as the complement of en, so both change on the same clk_logic edge.
* The inverter is behavioural because this deck loads no device models.
bpre pre_drive 0 V = v(vdd) - v(en)
rpre pre_drive pre_hi 200

xdll refin band0 band1 band2 en pre_hi pre_lo rst
+ code0 code0 code0 code0 code0 code0 trimlo trimlo trimlo trimlo trim4
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 q8e q8l vc_lo vc_hi clk_logic clk_lane dcc_hi
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp vdd_pi1 vdd_pi2 vdd_pi3 0 coupe_dll

.options method=trap
* Hold the step to 10 ps, because the behavioural PFD times its edges to the time step.
.tran 2p {tstop} 0 10p

.control
set num_threads=1

* choose the band
alterparam band=3
reset

* run from the fast preset through the release
run

* write the record
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(vdd) v(ck0) v(tap8) v(vctrl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(vc_lo) v(vc_hi) v(en) v(up) v(dn) i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pi0) i(vdd_buf0) i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_cmp) i(vdd_pi1) i(vdd_pi2) i(vdd_pi3)
echo "loop.dat written"
.endc
.end
