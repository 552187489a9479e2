* Tap sampling flop
.subckt fl_dff d clk q vdd vss

* local clock
Xclkn_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, ck0 fans out to eight flops
Xclkn_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges
Xclkp_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ drives two pass gates and two keepers only
Xclkp_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges

* input inverter
Xdb_n d_b d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, the tap is a tuned node
Xdb_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ keeps the d load near 2.5 fF with balanced edges

* master pass gate, open while clk is low
Xmpass_n d_b clk_n master vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, drives one small gate
Xmpass_p d_b clk_p master vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, passes the high level

* master latch
Xmaster_n master_b master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 AS=0.1856 AD=0.1856 PS=1.86 PD=1.86 $ drives the slave pass gate
Xmaster_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 AS=0.3712 AD=0.3712 PS=3.14 PD=3.14 $ twice the nfet for equal edges
Xmkeep_p1 mkeep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper, off while the master is open
Xmkeep_p2 master clk_n mkeep_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xmkeep_n2 master clk_p mkeep_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xmkeep_n1 mkeep_n master_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper

* slave pass gate, open while clk is high
Xspass_n master_b clk_p slave vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, drives one inverter
Xspass_p master_b clk_n slave vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum, passes the high level

* slave latch
Xslave_n slave_b slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ drives the output inverter and keeper
Xslave_p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 $ twice the nfet for equal edges
Xskeep_p1 skeep_p slave_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper, holds q between ck0 edges
Xskeep_p2 slave clk_p skeep_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xskeep_n2 slave clk_n skeep_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ clocked side next to the node
Xskeep_n1 skeep_n slave_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 $ minimum keeper

* output driver
Xq_n q slave_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 AS=0.1856 AD=0.1856 PS=1.86 PD=1.86 $ drives a synchroniser flop and its route
Xq_p q slave_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 AS=0.3712 AD=0.3712 PS=3.14 PD=3.14 $ twice the nfet for equal edges
.ends fl_dff
