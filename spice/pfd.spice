* Phase-frequency detector with start latch

* inverter
.subckt pfd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic nfet
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges
.ends

* two-input nand
.subckt pfd_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ doubled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as the inverter pfet
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as the inverter pfet
.ends

* two-input nor
.subckt pfd_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ as the inverter nfet
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ as the inverter nfet
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ doubled for the series stack
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ doubled for the series stack
.ends

* rising-edge flop with d tied high and asynchronous reset
* Two nor latches: the master arms while clk is low, the slave sets on the rising edge.
* A reset while clk is high also disarms the master, so q stays low until the next edge.
.subckt pfd_dff1 clk rst q vdd vss
xclkb clk clkb vdd vss pfd_inv
xmaster rst mb m vdd vss pfd_nor2
xmasterb clkb m mb vdd vss pfd_nor2
xload clkb mb load vdd vss pfd_nor2
xslave rst qb q vdd vss pfd_nor2
xslaveb load q qb vdd vss pfd_nor2
.ends

* reset driver for four nor inputs
.subckt pfd_nand2x2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the logic nand
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the logic nand
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the logic nand
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the logic nand
.ends

* output pair with matched edges
.subckt pfd_outpair q out outb vdd vss
xsplit q qn vdd vss pfd_inv
xon out qn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ drives the pump switch gates
xop out qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ twice the nfet
xtn outb vdd qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always-on pass gate, as slow as the inverter beside it
xtp outb vss qn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pfet half of the pass gate
.ends

.subckt pfd ref fb en up upb dn dnb vdd vss

xenb en enb vdd vss pfd_inv

* start flop on fb, and a copy on ref that only matches the load
xstartf fb enb startf vdd vss pfd_dff1
xstartr ref enb startr vdd vss pfd_dff1
xstartfb startf startfb vdd vss pfd_inv
xstartrb startr startrb vdd vss pfd_inv

* input latches, which open only while their own input is low
* The ref latch waits for the first fb edge after en rises, so the first pulse is always dn.
* The fb latch is the same circuit armed by en alone, so both inputs see equal loads and
* both paths have equal delay.
xarmr ref startfb armr vdd vss pfd_nor2
xlatchr enb openrb openr vdd vss pfd_nor2
xlatchrb armr openr openrb vdd vss pfd_nor2
xarmf fb enb armf vdd vss pfd_nor2
xlatchf enb openfb openf vdd vss pfd_nor2
xlatchfb armf openf openfb vdd vss pfd_nor2

* gated inputs
xgater ref openr refgb vdd vss pfd_nand2
xgatef fb openf fbgb vdd vss pfd_nand2
xrefg refgb refg vdd vss pfd_inv
xfbg fbgb fbg vdd vss pfd_inv

* detector flops
xflopup refg rst qup vdd vss pfd_dff1
xflopdn fbg rst qdn vdd vss pfd_dff1

* reset through the delay chain, or while en is low
xboth qup qdn both vdd vss pfd_nand2
xdn1 delay1 both vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic size, sets the reset delay
xdp1 delay1 both vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet
xdn2 bothd delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic size, sets the reset delay
xdp2 bothd delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet
xrst bothd en rst vdd vss pfd_nand2x2

* outputs
xoutup qup up upb vdd vss pfd_outpair
xoutdn qdn dn dnb vdd vss pfd_outpair
.ends
