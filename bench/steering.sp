Pump steering nodes against the held control level
.param vc=0.803

* supplies
vpump vddp 0 {vdd}
vdrive vddd 0 {vdd}

* switch drivers
.subckt drvinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about the pfd output stage
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet
.ends

* up and down together, main switches on from 0 to 6 ns of every 12 ns, dump switches after
* Both pumps steer at once, as in lock, so the dump buffer only carries their difference and
* holds vdump at vctrl. The operating point at 0 has both main switches on.
vupa upa 0 pulse({vdd} 0 6n 50p 50p 6n 12n)
vupn upn 0 pulse(0 {vdd} 6n 50p 50p 6n 12n)
vdna dna 0 pulse({vdd} 0 6n 50p 50p 6n 12n)
vdnn dnn 0 pulse(0 {vdd} 6n 50p 50p 6n 12n)
xdup upn up vddd 0 drvinv
xdupb upa upb vddd 0 drvinv
xddn dnn dn vddd 0 drvinv
xddnb dna dnb vddd 0 drvinv

* vctrl held at the level through an ammeter
vhold hold 0 {vc}
vammeter hold vctrl 0

xdut up upb dn dnb 0 0 vctrl vddp 0 cpump

* AC probes on the steering nodes
iprobe_sp 0 xdut.sp dc 0 ac 1
iprobe_sn 0 xdut.sn dc 0 ac 1

* Pelgrom coefficients of pfet_01v8 and nfet_01v8 (the kit's sw_mm_vth0, V um)
* The nfet model multiplies its mismatch term by its size factors, 1.88 at w=1.8 l=0.15, while
* the pfet model adds its term after them. The sizes are those of xsup and xsdn.
.csparam level={vc}
.csparam pelgrom_p=5.856e-3 pelgrom_n=3.356e-3 units_p=17 wsw_p=0.42 units_n=4 wsw_n=1.8 lsw=0.15
.csparam nsize={(0.008*8/0.15+0.992)*(0.035*7/1.8+0.965)*(0.001*56/(1.8*0.15)+0.999)}

.options method=trap noinit
.control
set num_threads=1
echo "vctrl held at $&level V"

* threshold spread of one main-dump pair, one sigma
let dvt_up = sqrt(2)*pelgrom_p/sqrt(wsw_p*lsw*units_p)
let dvt_down = sqrt(2)*pelgrom_n*nsize/sqrt(wsw_n*lsw*units_n)

* capacitance of sp and sn with both main switches on
* vctrl is an ideal source, so the admittance of each node is its switch's conductance and
* its capacitance alone.
echo "measuring the capacitance of sp and sn"
ac dec 1 100meg 1000meg
let ysp = 1/v(xdut.sp)
let ysn = 1/v(xdut.sn)
let csp = imag(ysp)/(2*pi*frequency)
let csn = imag(ysn)/(2*pi*frequency)
let c_sp_ff = real(csp[0])*1e15
let c_sn_ff = real(csn[0])*1e15
let c_sp_1g_ff = real(csp[1])*1e15
let c_sn_1g_ff = real(csn[1])*1e15

* parts of the capacitance on sp at the same point
let src_junction = @m.xdut.xpmain.msky130_fd_pr__pfet_01v8_lvt[capbd]*1e15
let src_overlap = @m.xdut.xpmain.msky130_fd_pr__pfet_01v8_lvt[cgdo]*1e15
let src_intrinsic = abs(@m.xdut.xpmain.msky130_fd_pr__pfet_01v8_lvt[cdd])*1e15
let main_junction = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[capbs]*1e15
let main_intrinsic = abs(@m.xdut.xsup.msky130_fd_pr__pfet_01v8[css])*1e15
let main_overlap = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[cgso]*1e15
let dump_junction = @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[capbs]*1e15
let dump_overlap = @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[cgso]*1e15
let parts = src_junction + src_overlap + src_intrinsic + main_junction + main_intrinsic + main_overlap + dump_junction + dump_overlap
echo "c_sp_source_junction_ff = $&src_junction"
echo "c_sp_source_overlap_ff = $&src_overlap"
echo "c_sp_source_intrinsic_ff = $&src_intrinsic"
echo "c_sp_main_junction_ff = $&main_junction"
echo "c_sp_main_intrinsic_ff = $&main_intrinsic"
echo "c_sp_main_overlap_ff = $&main_overlap"
echo "c_sp_dump_junction_ff = $&dump_junction"
echo "c_sp_dump_overlap_ff = $&dump_overlap"
echo "c_sp_parts_ff = $&parts"

set c_sp_ff = "$&c_sp_ff"
set c_sn_ff = "$&c_sn_ff"
echo "c_sp_ff = $&c_sp_ff"
echo "c_sn_ff = $&c_sn_ff"
echo "c_sp_1ghz_ff = $&c_sp_1g_ff"
echo "c_sn_1ghz_ff = $&c_sn_1g_ff"

* nominal steering cycles
echo "running 8 nominal steering cycles"
save v(vctrl) v(xdut.sp) v(xdut.sn) v(xdut.vdump) i(vammeter)
save @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vgs]
save @m.xdut.xsup.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gmbs]
save @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vgs]
save @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gm]
save @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gmbs]
save @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 96n 0 20p
let up_vds = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vds]
let up_vdsat = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vdsat]
let up_vth = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vth]
let up_vgs = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[vgs]
let up_id = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[id]
let up_gm = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gm]
let up_gds = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gds]
let up_gmbs = @m.xdut.xsup.msky130_fd_pr__pfet_01v8[gmbs]
let dn_vds = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vds]
let dn_vdsat = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vdsat]
let dn_vth = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vth]
let dn_vgs = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[vgs]
let dn_id = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[id]
let dn_gm = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gm]
let dn_gds = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gds]
let dn_gmbs = @m.xdut.xsdn.msky130_fd_pr__nfet_01v8[gmbs]
let upd_vds = @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[vds]
let upd_vdsat = @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[vdsat]
let dnd_vds = @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[vds]
let dnd_vdsat = @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[vdsat]

* last cycle: main switches on from 84 to 90 ns, dump switches from 90 to 96 ns
meas tran sp_main avg v(xdut.sp) from=89n to=89.9n
meas tran sp_dump avg v(xdut.sp) from=95n to=95.9n
meas tran sn_main avg v(xdut.sn) from=89n to=89.9n
meas tran sn_dump avg v(xdut.sn) from=95n to=95.9n
meas tran vd_main avg v(xdut.vdump) from=89n to=89.9n
meas tran vd_dump avg v(xdut.vdump) from=95n to=95.9n
meas tran q_cycle integ i(vammeter) from=84n to=96n
meas tran a_vds find up_vds at=89.5n
meas tran a_vdsat find up_vdsat at=89.5n
meas tran a_vth find up_vth at=89.5n
meas tran a_vgs find up_vgs at=89.5n
meas tran a_id find up_id at=89.5n
meas tran a_gm find up_gm at=89.5n
meas tran a_gds find up_gds at=89.5n
meas tran a_gmbs find up_gmbs at=89.5n
meas tran b_vds find dn_vds at=89.5n
meas tran b_vdsat find dn_vdsat at=89.5n
meas tran b_vth find dn_vth at=89.5n
meas tran b_vgs find dn_vgs at=89.5n
meas tran b_id find dn_id at=89.5n
meas tran b_gm find dn_gm at=89.5n
meas tran b_gds find dn_gds at=89.5n
meas tran b_gmbs find dn_gmbs at=89.5n
meas tran c_vds find upd_vds at=95.5n
meas tran c_vdsat find upd_vdsat at=95.5n
meas tran d_vds find dnd_vds at=95.5n
meas tran d_vdsat find dnd_vdsat at=95.5n

* drops and saturation margins, positive where the switch saturates
let drop_up = sp_main - level
let drop_up_dump = sp_dump - vd_dump
let drop_dn = level - sn_main
let drop_dn_dump = vd_dump - sn_dump
let sat_up = abs(a_vds) - abs(a_vdsat)
let sat_up_dump = abs(c_vds) - abs(c_vdsat)
let sat_dn = abs(b_vds) - abs(b_vdsat)
let sat_dn_dump = abs(d_vds) - abs(d_vdsat)
let iup = abs(a_id)
let idn = abs(b_id)
let iup_ua = iup*1e6
let idn_ua = idn*1e6
let up_gm = a_gm*1e6
let up_gds = a_gds*1e6
let up_gmbs = a_gmbs*1e6
let dn_gm = b_gm*1e6
let dn_gds = b_gds*1e6
let dn_gmbs = b_gmbs*1e6
let dvt_up_mv = dvt_up*1e3
let dvt_down_mv = dvt_down*1e3

* hand estimate: sp follows a threshold step of the on switch by gm/(gm+gds+gmbs)
let follow_up = a_gm/(a_gm + a_gds + a_gmbs)
let follow_dn = b_gm/(b_gm + b_gds + b_gmbs)
let est_up_ps = $c_sp_ff*1e-15*follow_up*dvt_up/iup*1e12
let est_dn_ps = $c_sn_ff*1e-15*follow_dn*dvt_down/idn*1e12
let q_fc = q_cycle*1e15

echo "sp_main_v = $&sp_main"
echo "sp_dump_v = $&sp_dump"
echo "sn_main_v = $&sn_main"
echo "sn_dump_v = $&sn_dump"
echo "vdump_main_v = $&vd_main"
echo "vdump_dump_v = $&vd_dump"
echo "drop_up_v = $&drop_up"
echo "drop_up_dump_v = $&drop_up_dump"
echo "drop_dn_v = $&drop_dn"
echo "drop_dn_dump_v = $&drop_dn_dump"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "up_vsg_v = $&a_vgs"
echo "up_vsd_v = $&a_vds"
echo "up_vth_v = $&a_vth"
echo "up_vdsat_v = $&a_vdsat"
echo "up_sat_margin_v = $&sat_up"
echo "up_dump_sat_margin_v = $&sat_up_dump"
echo "dn_vgs_v = $&b_vgs"
echo "dn_vds_v = $&b_vds"
echo "dn_vth_v = $&b_vth"
echo "dn_vdsat_v = $&b_vdsat"
echo "dn_sat_margin_v = $&sat_dn"
echo "dn_dump_sat_margin_v = $&sat_dn_dump"
echo "up_gm_us = $&up_gm"
echo "up_gds_us = $&up_gds"
echo "up_gmbs_us = $&up_gmbs"
echo "dn_gm_us = $&dn_gm"
echo "dn_gds_us = $&dn_gds"
echo "dn_gmbs_us = $&dn_gmbs"
echo "up_follow = $&follow_up"
echo "dn_follow = $&follow_dn"
echo "dvt_up_pair_mv = $&dvt_up_mv"
echo "dvt_down_pair_mv = $&dvt_down_mv"
echo "estimate_up_ps = $&est_up_ps"
echo "estimate_down_ps = $&est_dn_ps"
echo "q_cycle_fc = $&q_fc"
set sp_dump_nominal = "$&sp_dump"
set sn_dump_nominal = "$&sn_dump"
set q_nominal = "$&q_cycle"
set iup = "$&iup"
set idn = "$&idn"

* up dump switch one pair sigma weaker
* The dump switch stands for the pair. A shifted main switch moves the edge charge by the same
* amount, but it also changes the source current through the whole 6 ns half by the array's
* output conductance (0.55 fC more at tt), which a half a reset pulse long does not see.
let delvto_upd = @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[delvto]
set delvto_upd = "$&delvto_upd"
let shifted = delvto_upd - dvt_up
alter @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
echo "running with the up dump switch's threshold raised by one pair sigma"
save v(xdut.sp) v(xdut.sn) i(vammeter)
tran 5p 96n 0 20p
meas tran sp_dump avg v(xdut.sp) from=95n to=95.9n
meas tran q_cycle integ i(vammeter) from=84n to=96n
let dsp = (sp_dump - $sp_dump_nominal)*1e3
let dq = (q_cycle - $q_nominal)*1e15
let dt_up = abs(dq*1e-15/$iup)*1e12
echo "sp_dump_shift_mv = $&dsp"
echo "q_shift_up_fc = $&dq"
echo "offset_up_ps = $&dt_up"
alter @m.xdut.xsupd.msky130_fd_pr__pfet_01v8[delvto] = $delvto_upd

* down dump switch one pair sigma weaker
let delvto_dnd = @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[delvto]
let shifted = delvto_dnd + dvt_down
alter @m.xdut.xsdnd.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
echo "running with the down dump switch's threshold raised by one pair sigma"
save v(xdut.sp) v(xdut.sn) i(vammeter)
tran 5p 96n 0 20p
meas tran sn_dump avg v(xdut.sn) from=95n to=95.9n
meas tran sp_back avg v(xdut.sp) from=95n to=95.9n
meas tran q_cycle integ i(vammeter) from=84n to=96n
let restored = (sp_back - $sp_dump_nominal)*1e3
echo "sp_dump_restored_mv = $&restored"
let dsn = (sn_dump - $sn_dump_nominal)*1e3
let dq = (q_cycle - $q_nominal)*1e15
let dt_dn = abs(dq*1e-15/$idn)*1e12
echo "sn_dump_shift_mv = $&dsn"
echo "q_shift_down_fc = $&dq"
echo "offset_down_ps = $&dt_dn"
.endc
.end
