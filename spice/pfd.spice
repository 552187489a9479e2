* Phase-frequency detector with start latch and fine lock window
* The window's two flops are fl_dff cells (spice/fl_dff.spice).

* inverter
.subckt pfd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the logic nfet, the edge path's delay mismatch
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the nfet
.ends

* small inverter for the arming delays, off the edge path
.subckt pfd_smallinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends

* inverter of the gated edge
.subckt pfd_invg a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice pfd_inv, less threshold spread on the edge path
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ twice the nfet, drives the flop's clock inverter
.ends

* clock inverter of the detector flop
.subckt pfd_invc a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ four times pfd_inv, drives the enlarged master and load nors
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38 $ twice the nfet
.ends

* slow inverter for the arming delays
.subckt pfd_slowinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel sets the delay
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
.ends

* two-input nand
.subckt pfd_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ doubled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as the inverter pfet
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as the inverter pfet
.ends

* gate of a detector input
.subckt pfd_nand2g a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38 $ three times the logic nand, the gated edge's threshold spread
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38 $ as xna, in series on the edge path
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the logic nand, refgb rises off the edge path
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ as xpa
.ends

* two-input nor
.subckt pfd_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ twelve logic nfets, the flop's share of the lock-point spread
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ as xna
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.15 as=4.524 ad=4.524 ps=31.78 pd=31.78 $ doubled for the series stack
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.15 as=4.524 ad=4.524 ps=31.78 pd=31.78 $ doubled for the series stack
.ends

* small nor for the master latch, which only arms between edges
.subckt pfd_nor2s a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 $ three times, as the load nor it disarms
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 $ as xna
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ three times, so mb still blocks the load nor within the reset pulse
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ as xpa
.ends

* rising-edge flop with d tied high and asynchronous reset
* Two nor latches: the master arms while clk is low, the slave sets on the rising edge.
* A reset while clk is high also disarms the master, so q stays low until the next edge.
.subckt pfd_dff1 clk rst q vdd vss
xclkb clk clkb vdd vss pfd_invc
xmaster rst mb m vdd vss pfd_nor2s
xmasterb clkb m mb vdd vss pfd_nor2s
xload clkb mb load vdd vss pfd_nor2
xslave rst qb q vdd vss pfd_nor2
xslaveb load q qb vdd vss pfd_nor2
.ends

* reset driver for four nor inputs of the enlarged flops
.subckt pfd_nand2x2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ six times the logic nand, for three times the nor inputs
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ as xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ keeps the rst edge steep on the larger flops
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ as xpa
.ends

* input buffer
* Tap 0 and tap 8 each see one inverter of 1.3 and 2.6 um, and the detector's own inputs are
* driven alike. A minimum first inverter raised the balance sigma at tt from 8 to 10 ps. The first
* inverter keeps that size, because it loads the tuned nodes.
.subckt pfd_inbuf a y vdd vss
xfirst a mid vdd vss pfd_inv
xn y mid vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 $ 1.5 times the first inverter, a gentle taper from the fixed first stage
xp y mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38 $ twice the nfet
.ends

* output pair with matched edges
* The pump times its charge from the falling edges of out and outb, so the pass gate and the split
* inverter are sized for an outb fall as steep as the fall of out. With the first 0.42 um pass gate
* outb fell in 61 ps against 30 ps, and the pump's drivers took 4 to 7 ps off the source's pulse.
.subckt pfd_outpair q out outb vdd vss
xsn qn q vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ whole pair doubled for matching, edge ratios kept
xsp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 as=3.016 ad=3.016 ps=21.38 pd=21.38 $ twice the nfet
xon out qn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ four times the first size, for matching
xop out qn vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 as=1.856 ad=1.856 ps=13.38 pd=13.38 $ twice the nfet
xtn outb vdd qn vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ always-on pass gate, doubled with the pair
xtp outb vss qn vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ pfet half of the pass gate, doubled with the pair
.ends

.subckt pfd ref fb en up upb dn dnb early late vdd vss

* identical input buffers
xinr ref refi vdd vss pfd_inbuf
xinf fb fbi vdd vss pfd_inbuf

* arming delays
* The ref delay lets the ref latch accept a ref edge that arrives up to about 100 ps before the
* arming, so a lead near zero gives a short first dn instead of a whole period.
xrd1 refi refd1 vdd vss pfd_smallinv
xrd2 refd1 refd2 vdd vss pfd_slowinv
xrd3 refd2 refd3 vdd vss pfd_slowinv
xrd4 refd3 refd4 vdd vss pfd_slowinv
xrd5 refd4 refdb vdd vss pfd_smallinv
xfd1 fbi fbd1 vdd vss pfd_smallinv
xfd2 fbd1 fbd2 vdd vss pfd_slowinv
xfd3 fbd2 fbd3 vdd vss pfd_slowinv
xfd4 fbd3 fbd4 vdd vss pfd_slowinv
xfd5 fbd4 fbdb vdd vss pfd_smallinv

* fb latch, set by en while fb is low
xarmf en fbdb armfb vdd vss pfd_nand2
xlatchf armfb openfb openf vdd vss pfd_nand2
xlatchfb en openf openfb vdd vss pfd_nand2

* gated inputs
xgater refi openr refgb vdd vss pfd_nand2g
xgatef fbi openf fbgb vdd vss pfd_nand2g
xrefg refgb refg vdd vss pfd_invg
xfbg fbgb fbg vdd vss pfd_invg

* first gated fb edge
xseen fbgb seenb seen vdd vss pfd_nand2
xseenb en seen seenb vdd vss pfd_nand2

* ref latch, set once fb has been seen and ref is low
* A ref pulse already high when fb arrives is passed only from its next rising edge, so no
* shortened up pulse is made from it.
xarmr seen refdb armrb vdd vss pfd_nand2
xlatchr armrb openrb openr vdd vss pfd_nand2
xlatchrb en openr openrb vdd vss pfd_nand2

* dummy of the seen latch
* It gives refgb the load that the seen latch puts on fbgb.
xdseen refgb dseenb dseen vdd vss pfd_nand2
xdseenb en dseen dseenb vdd vss pfd_nand2

* detector flops
xflopup refg rst qup vdd vss pfd_dff1
xflopdn fbg rst qdn vdd vss pfd_dff1

* reset through the delay chain, or while en is low
xboth qup qdn both vdd vss pfd_nand2
xdn1 delay1 both vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic size, sets the reset delay
xdp1 delay1 both vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet
xdn2 bothd delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 $ three times, drives the enlarged reset nand
xdp2 bothd delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38 $ twice the nfet
xrst bothd en rst vdd vss pfd_nand2x2

* outputs
xoutup qup up upb vdd vss pfd_outpair
xoutdn qdn dn dnb vdd vss pfd_outpair

* fine lock window
* early samples fbi on refi, so it reads high when fb rose more than the flop's setup time before
* ref. late samples fbi on refi delayed by about twice that setup time, so it reads low when fb
* rose more than the delay less the setup after ref. fb sits inside the window while early is low
* and late is high, about -46 to +48 ps at tt, -71 to +49 ps at ss and -32 to +39 ps at ff (finewin
* bench on this schematic).
* Both are taken behind the input buffers, so the line's taps keep their loads.
xwdelay1 refi refw1 vdd vss pfd_smallinv
xwdelay2 refw1 refw vdd vss pfd_slowinv
xwearly fbi refi early vdd vss fl_dff
xwlate fbi refw late vdd vss fl_dff

* window loads matched on refi and fbi
* fbi feeds two flop inputs and refi one, so refi carries a dummy flop input, and fbi a dummy of
* the delay's first inverter.
xwdummyf fbi wdummyf vdd vss pfd_smallinv
xwdummyn wdummyr refi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as the flop's input nfet
xwdummyp wdummyr refi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the flop's input pfet
.ends
