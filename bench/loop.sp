COUPE transistor loop from the fast preset
.include spice/coupe_dll.spice

* reference and band
* The controller's search against the model sets both from outside. Band 1 is its choice at tt.
.param fref=500e6
.param band=1
.param tref={1/fref}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* record
* The start request follows the divider reset by 10 ns, and 140 cycles after it hold the lock
* at the slowest loop gain and the 20 judged cycles.
.param tstart=20n
.param cycles=140
.param tstop={tstart + cycles*tref}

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
* Pad and package estimate at the receiver input.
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

* start request, retimed by the controller's output register on clk_logic
vstart start 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
xen start clk_logic en vdd 0 fl_dff
* pre_hi is the complement of en, so both change on the same clk_logic edge.
* The register starts cleared, as the controller's reset leaves it, with its slave latch, which
* alone holds the state once the initial condition is released.
.ic v(en)=0 v(xen.slave)=0
xpreh pre_hi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpren pre_hi en 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

xdll refin band0 band1 band2 en pre_hi pre_lo rst
+ code0 code0 code0 code0 code0 code0 trimlo trimlo trimlo trimlo trim4
+ ck0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl up dn
+ q1 q2 q3 q4 q5 q6 q7 q8 vc_lo vc_hi clk_logic clk_lane dcc_hi
+ vdd_rx vdd_line vdd_pump vdd_pfd vdd_win vdd_flop vdd_div
+ vdd_pi0 vdd_buf0 vdd_cmp vdd_pi1 vdd_pi2 vdd_pi3 0 coupe_dll

.options method=trap klu
* Keep only what the report reads, since saving every node of the loop costs memory and time.
.save v(vdd) v(ck0) v(tap8) v(vctrl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(vc_lo) v(vc_hi) v(en) i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pi0) i(vdd_buf0)
+ i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_cmp) i(vdd_pi1) i(vdd_pi2) i(vdd_pi3)
* A step limit of T/100 reads the phase error 2.6 ps lower than T/200 at tt and takes about half
* the time. T/50 stalls the settling near lock.
.tran 2p {tstop} 0 {tref/100}

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(vdd) v(ck0) v(tap8) v(vctrl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(vc_lo) v(vc_hi) v(en) i(vdd_rx) i(vdd_line) i(vdd_pump) i(vdd_pi0) i(vdd_buf0) i(vdd_pfd) i(vdd_win) i(vdd_flop) i(vdd_div) i(vdd_cmp) i(vdd_pi1) i(vdd_pi2) i(vdd_pi3)
.endc
.end
