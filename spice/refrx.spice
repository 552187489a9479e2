* Reference receiver

.subckt refrx in out vdd vss

* input inverter
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 12 fF input load beside the 0.5 pF pad
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ threshold near vdd/2 keeps the duty

* output inverter
* A copy of a line stage's second inverter, driving tap 0 with the tuning loads of a tap, so the
* line input and tap 8 reach the detector with the same edge.
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 as={0.29*5.5} ad={0.145*5.5} ps={2*5.5+1.16} pd={5.5+0.58} $ as the stage's
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12.65 l=0.15 nf=2 as={0.29*12.65} ad={0.145*12.65} ps={2*12.65+1.16} pd={12.65+0.58} $ as the stage's
.ends refrx
