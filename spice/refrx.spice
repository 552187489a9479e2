* Reference receiver

.subckt refrx in out vdd vss

* input inverter
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 12 fF input load beside the 0.5 pF pad
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ threshold near vdd/2 keeps the duty

* output inverter
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ 20-80% fall under 60 ps into 120 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16 $ 20-80% rise under 60 ps into 120 fF
.ends refrx
