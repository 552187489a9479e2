* Replica-biased charge pump

* Every multiplied kit device also sets mult, the unit count that the PDK's mismatch model
* divides by. With m alone a device of 68 units drew the mismatch of a single unit.
.subckt cpump up upb dn dnb pre_hi pre_lo vctrl vdd vss

* reference current
xrref vdd vbn vss sky130_fd_pr__res_xhigh_po w=0.69 l=27 $ 12 uA into the diode
xnref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four sink units, twice the gm of two on the heavy vbn load

* The source unit (w=4 l=2) and the sink unit (w=2 l=4) keep the W/L, and so the overdrive and
* headroom, of the w=2 l=1 and w=1 l=2 units before them, at four times the area for half the
* Pelgrom spread. Their gate load on vbn and vbp is four times larger too, so the reference
* diode carries 12 uA and a resistor in series with xcrep puts a zero near the vbp pole. Without
* them the servo took about 200 ns to settle after a 0.7 V step of vctrl.

* servo and buffer tail bias
* The buffer tail has its own diode, so the kick from its drain when the dump node swings does
* not reach the servo tail.
xntb vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one sink unit
xptb vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide for a low saturation voltage
xntbd vbtd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one sink unit
xptbd vbtd vbtd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xptb
xptail tail vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12.5 uA servo tail, sets the servo gain

* replica servo
* The pair compares the replica node with vctrl and sets half of the source bias, so the
* replica's up and down currents match with the replica node at vctrl. Its only high-impedance
* node is vrep, which xcrep makes the one dominant pole. xcrep returns to vctrl rather than
* ground, so vrep follows a step of vctrl at once and the servo only has to correct the change
* of the sources' output current instead of slewing vrep across the range.
xpin1 d1 vctrl tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ weak inversion keeps vsg low for vctrl up to vdd-0.45
xpin2 d2 vrep tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matches xpin1
xnd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vgs leaves the pair room at vctrl 0.35
xnd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xnd1
xnmir vbp d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 copy of the pair current, trim of 0 to 12.5 uA
xnfix vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two sink units, half of the source bias
xpbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four source units

* replica branch, 1/5.67 of the main path with three units of each switch always on
* Its ratio to the main path set most of the balance spread with the smaller units. At 12 units
* of four times the area it holds 48 of the former units against 16, for 37.5 uA instead of 50 uA.
xprep srep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=12 mult=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12 source units, 37.5 uA, as many as the power allows
xsprep vrep vss srep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3 mult=3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ three switch units, always on, 1/5.67 of xsup
xsnrep vrep vdd snrep vss sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 as=0.3683 ad=0.3683 ps=3.12 pd=3.12 $ always on, 1/5.67 of xsdn's width
xnrep snrep vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=12 mult=12 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 12 sink units, matches xprep
xrzero vrep vzero vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2 $ about 16k, zero near the vbp pole
xcrep vzero vctrl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, dominant pole

* dump buffer
* The off source dumps into vdump, held at vctrl so that sp and sn do not jump when a switch
* turns on. The buffer only supplies the up/down difference, which is small in lock. Its offset
* reaches vctrl as charge on sp and sn at every switch edge, so a current mismatch of the pump
* moves the balance by about twice what it would through the pulse width alone. The input pair
* is long, because the drain-induced offset of an l=0.5 pair held vdump below vctrl.
xbtail btail vbtd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=12 mult=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 37.5 uA buffer tail, the first size, to meet the power
xbin1 bd1 vctrl btail btail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 mult=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion, four times the area of the servo pair
xbin2 vdump vdump btail btail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 mult=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches xbin1
xbd1 bd1 bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror diode
xbd2 vdump bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror output
xcdump vdump vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds the dump node through the first long down pulses

* main sources
xpmain sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=68 mult=68 as=1.16 ad=0.58 ps=8.58 pd=4.29 $ 68 source units, 206 uA, drawn in pairs that share each drain, to halve the junction on sp
xnmain sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=68 mult=68 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ 68 sink units, 206 uA, drawn in pairs that share each drain, as xpmain

* switch drivers
* Each switch pair breaks before it makes, so each pump delivers its current from the moment its
* dump switch turns off to the moment its main switch turns off. Both moments lie on falling edges
* of the detector's outputs: upb then up for the source, dnb then dn for the sink. The sink's
* switches therefore take two inverters, so that both pumps time their charge from the same kind
* of edge. With one inverter the sink timed from dn rising and dnb rising, and the pass gate's
* slower rise gave the sink 9 ps more than the source at tt and 27 ps at ss.
xgupn gup up vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice a logic nfet for the 17-unit switch
xgupp gup up vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the nfet
xgupdn gupd upb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice a logic nfet for the 17-unit switch
xgupdp gupd upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the nfet
xbdnn dnx dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as xgupn, so dn sees the load of up
xbdnp dnx dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ as xgupp
xbdnbn dnbx dnb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as xgupdn
xbdnbp dnbx dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ as xgupdp
xgdnn gdn dnx vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice a logic nfet for the 17-unit switch
xgdnp gdn dnx vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the nfet
xgdndn gdnd dnbx vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice a logic nfet for the 17-unit switch
xgdndp gdnd dnbx vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ twice the nfet

* steering switches
xsup vctrl gup sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=17 mult=17 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 17 switch units; 34 units and drivers twice as wide cost 0.16 mW in the loop at tt
xsupd vdump gupd sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=17 mult=17 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches xsup
xsdn vctrl gdn sn vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=4 mult=4 as=0.522 ad=0.522 ps=4.18 pd=4.18 $ four wide fingers, as wide as xsup; the kit's nfet threshold spread grows for narrow fingers, so 17 fingers of 0.42 um spread 2.2 times more
xsdnd vdump gdnd sn vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=4 mult=4 as=0.522 ad=0.522 ps=4.18 pd=4.18 $ matches xsdn

* loop capacitor
xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF

* preset ladder, 72k, levels at 13/18, 5.5/18 and 4/18 of vdd
xrl1 vdd lad1 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit 4k, five units above the high level
xrl2 lad1 lad2 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl3 lad2 lad3 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl4 lad3 lad4 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl5 lad4 vhi vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl6 vhi lad6 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, nine units between the levels
xrl7 lad6 lad7 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl8 lad7 lad8 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl9 lad8 lad9 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl10 lad9 lad10 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl11 lad10 lad11 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl12 lad11 lad12 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
* One unit is split into two halves of two units in parallel, so the search tap keeps the
* ladder's unit ratio.
xrl13a lad12 vsearch vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, paired in parallel for a 2k half
xrl13b lad12 vsearch vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, paired in parallel for a 2k half
xrl13c vsearch lad13 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, paired in parallel for a 2k half
xrl13d vsearch lad13 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, paired in parallel for a 2k half
xrl14 lad13 vlo vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl15 vlo lad15 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit, four units below the low level
xrl16 lad15 lad16 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl17 lad16 lad17 vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit
xrl18 lad17 vss vss sky130_fd_pr__res_high_po w=1.41 l=16.1 $ unit

* preset enables
* pre_hi alone selects the high level, pre_lo alone the low one and both together the search
* level. The decode is static, so at most one gate delay of overlap can join two taps.
xihn phb pre_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xihp phb pre_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
xiln plb pre_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xilp plb pre_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet

* high level: pre_hi and not pre_lo
xahn1 ehb pre_hi nh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the decode is static
xahn2 nh plb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xahn1
xahp1 ehb pre_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
xahp2 ehb plb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xahp1
xehn eh ehb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xehp eh ehb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet

* low level: pre_lo and not pre_hi
xaln1 elb pre_lo nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the decode is static
xaln2 nl phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xaln1
xalp1 elb pre_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
xalp2 elb phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xalp1
xeln el elb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xelp el elb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet

* search level: pre_hi and pre_lo
xasn1 esb pre_hi ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the decode is static
xasn2 ns pre_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xasn1
xasp1 esb pre_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet
xasp2 esb pre_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xasp1
xesn es esb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xesp es esb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet

* preset switches
xthn vctrl eh vhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 2k with the pfet, small beside the ladder
xthp vctrl ehb vhi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ carries the high level
xtln vctrl el vlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ carries the low level
xtlp vctrl elb vlo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xthp
* The search closes the first band that reads long at the search level, so its lock lies above
* it by at most one band step. The tap gives the largest worst drift margin over tt, ss and ff and
* 400 to 600 MHz in the model, taken over two characterisations of the drawn line: 4.7% and 4.1%
* at 5.5/18 of vdd, against 3.4% and 4.5% at 6/18 and 2.6% and 2.0% at 5/18.
xtsn vctrl es vsearch vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xtln, both halves conduct at mid range
xtsp vctrl esb vsearch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xthp
.ends
