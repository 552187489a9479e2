* Reference divide-by-eight

* toggle flop with asynchronous reset (q low while rst is high)
.subckt div8_stage c rst rst_b q vdd vss

* local clock
Xcn_n c_n c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, one input load on ck0
Xcn_p c_n c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges
Xcp_n c_p c_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ drives two pass gates and two keepers only
Xcp_p c_p c_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges

* master pass gate, open while c is low
Xmpass_n slave c_n master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, drives one gate pair
Xmpass_p slave c_p master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, passes the high level

* master latch, a NAND that reset forces high
Xmnand_n1 master_b master mnand vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ double width for the two-high stack
Xmnand_n2 mnand rst_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ double width for the two-high stack
Xmnand_p1 master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ matches the stacked pull-down
Xmnand_p2 master_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ reset path only, timing free
Xmkeep_p1 mkeep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper, off while the master is open
Xmkeep_p2 master c_n mkeep_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xmkeep_n2 master c_p mkeep_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xmkeep_n1 mkeep_n master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper

* slave pass gate, open while c is high
Xspass_n master_b c_p slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, drives one gate pair
Xspass_p master_b c_n slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, passes the high level

* slave latch, a NOR that reset forces low
Xsnor_n1 q slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, q drives the next stage clock only
Xsnor_n2 q rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ reset path only, timing free
Xsnor_p2 snor rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94 $ double width for the two-high stack
Xsnor_p1 q slave snor vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94 $ double width for the two-high stack
Xskeep_p1 skeep_p q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper, off while the slave is open
Xskeep_p2 slave c_p skeep_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xskeep_n2 slave c_n skeep_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xskeep_n1 skeep_n q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper
.ends div8_stage

.subckt div8 clk rst out vdd vss

* reset buffer
Xrstb_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, drives three NAND inputs
Xrstb_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges

* ripple of three toggle stages, each clocked by the rising q of the one before
Xhalf clk rst rst_b q1 vdd vss div8_stage
Xquarter q1 rst rst_b q2 vdd vss div8_stage
Xeighth q2 rst rst_b q3 vdd vss div8_stage

* output buffer for the logic clock tree
Xbuf_n q3_b q3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, light load on the stage
Xbuf_p q3_b q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges
Xout_n out q3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 AS=0.3654 AD=0.3654 PS=3.1 PD=3.1 $ three times the first, about 100 ps edges into 20 fF
Xout_p out q3_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 AS=0.725 AD=0.725 PS=5.58 PD=5.58 $ twice the nfet for equal edges
.ends div8
