bias: power-up settling, each bias output's movement during a doublet, static current
* The bias block in place: the whole transmitter (cells/mandop_tx.spice), so every load and every
* kick that the bias sees is the real one (starved stages on vbn/vbp, gate drivers on vdn/vdp,
* pulsers on vpg/vpc). Supply, reference, trigger and output network as in the tx bench, but
* power-up first: the supply and the 20 uA reference ramp from 0 in 100 ns at t = 0; the
* trigger's first rising 50% point is at 12 us, then every 100 ns, five in all.
* Each output is taken against its on-chip rail (vss for vbn, vdn, vpg, vpc; vdd for vbp, vdp).
* Figures: settle_us (latest last exit of the six outputs from a 1% band around their values
* just before the first trigger), dv_vbn_mv ... dv_vpc_mv (peak-to-peak movement over the last
* doublet, from the last rising trigger edge to 8 ns after it), ibias_ua (the IP's static supply
* current before the first trigger, reference included: the bias's current plus all leakage),
* vy_mv and y_margin_mv (pulser 1's mirror drain, and its margin over a probe finger's Vdsat,
* 0.4 ns after its gate rises in the last doublet).
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
vsup sup 0 pwl(0 0 100n {vdd})
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi pwl(0 0 100n 20u)
vtrig tsrc 0 pulse(0 {vdd} 11.999375u 1.25n 1.25n 48.75n 100n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xdut vddi vssi trigi irefi vssi vssi vssi vddi vssi vssi vssi vddi vssi vssi vssi vddi outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
* Vdsat probe: one pulser mirror finger at vpg with its drain copied from pulser 1's mirror drain
xprb yprb xdut.vpg vssi vssi sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
eprb yprb vssi xdut.xp1.y vssi 1
* coarse steps through power-up; the trigger's breakpoints refine the doublets
.tran 0.05n 12.41u 0 0.5n
.control
set num_threads=1
* every measure below is used by a later line: one that finds no crossing leaves its name
* undefined, that line fails, and the run is void (never a zero)
save v(xdut.vbn) v(xdut.vbp) v(xdut.vdn) v(xdut.vdp) v(xdut.vpg) v(xdut.vpc) v(vssi) v(vddi) i(vsup) v(xdut.xp1.y) v(xdut.g1) @m.xprb.msky130_fd_pr__nfet_01v8[vdsat]
run
* each output against the rail that it is referred to on chip (the bond wires bounce both rails)
let r_vbn = v(xdut.vbn) - v(vssi)
let r_vdn = v(xdut.vdn) - v(vssi)
let r_vpg = v(xdut.vpg) - v(vssi)
let r_vpc = v(xdut.vpc) - v(vssi)
let r_vbp = v(vddi) - v(xdut.vbp)
let r_vdp = v(vddi) - v(xdut.vdp)
* final values, just before the first trigger
meas tran f_vbn find r_vbn at=11.9u
meas tran f_vbp find r_vbp at=11.9u
meas tran f_vdn find r_vdn at=11.9u
meas tran f_vdp find r_vdp at=11.9u
meas tran f_vpg find r_vpg at=11.9u
meas tran f_vpc find r_vpc at=11.9u
* last exit from the 1% band around each final value
let e_vbn = abs(r_vbn / f_vbn - 1)
let e_vbp = abs(r_vbp / f_vbp - 1)
let e_vdn = abs(r_vdn / f_vdn - 1)
let e_vdp = abs(r_vdp / f_vdp - 1)
let e_vpg = abs(r_vpg / f_vpg - 1)
let e_vpc = abs(r_vpc / f_vpc - 1)
meas tran s_vbn when e_vbn=0.01 cross=last from=0 to=11.9u
meas tran s_vbp when e_vbp=0.01 cross=last from=0 to=11.9u
meas tran s_vdn when e_vdn=0.01 cross=last from=0 to=11.9u
meas tran s_vdp when e_vdp=0.01 cross=last from=0 to=11.9u
meas tran s_vpg when e_vpg=0.01 cross=last from=0 to=11.9u
meas tran s_vpc when e_vpc=0.01 cross=last from=0 to=11.9u
let s_all = vector(6)
let s_all[0] = s_vbn
let s_all[1] = s_vbp
let s_all[2] = s_vdn
let s_all[3] = s_vdp
let s_all[4] = s_vpg
let s_all[5] = s_vpc
let settle_us = vecmax(s_all) * 1e6
* peak-to-peak movement during the last doublet: the last trigger is at 12.4 us; window to 8 ns
* after it (the last lobe ends about 5 ns after the trigger at tt)
meas tran hi_vbn max r_vbn from=12.4u to=12.408u
meas tran lo_vbn min r_vbn from=12.4u to=12.408u
meas tran hi_vbp max r_vbp from=12.4u to=12.408u
meas tran lo_vbp min r_vbp from=12.4u to=12.408u
meas tran hi_vdn max r_vdn from=12.4u to=12.408u
meas tran lo_vdn min r_vdn from=12.4u to=12.408u
meas tran hi_vdp max r_vdp from=12.4u to=12.408u
meas tran lo_vdp min r_vdp from=12.4u to=12.408u
meas tran hi_vpg max r_vpg from=12.4u to=12.408u
meas tran lo_vpg min r_vpg from=12.4u to=12.408u
meas tran hi_vpc max r_vpc from=12.4u to=12.408u
meas tran lo_vpc min r_vpc from=12.4u to=12.408u
let dv_vbn_mv = (hi_vbn - lo_vbn) * 1000
let dv_vbp_mv = (hi_vbp - lo_vbp) * 1000
let dv_vdn_mv = (hi_vdn - lo_vdn) * 1000
let dv_vdp_mv = (hi_vdp - lo_vdp) * 1000
let dv_vpg_mv = (hi_vpg - lo_vpg) * 1000
let dv_vpc_mv = (hi_vpc - lo_vpc) * 1000
* static supply current of the bias, reference included, before the first trigger
meas tran i_stat avg i(vsup) from=11.5u to=11.9u
let ibias_ua = -i_stat * 1e6
* pulser 1's mirror drain and the probe's Vdsat, 0.4 ns after pulser 1's gate rises (last doublet)
meas tran t_g1 when v(xdut.g1)=0.9 rise=5
let t_y = t_g1 + 0.4n
let r_y = v(xdut.xp1.y) - v(vssi)
meas tran v_y find r_y at=$&t_y
meas tran v_dsat find @m.xprb.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_y
let vy_mv = v_y * 1000
let y_margin_mv = (v_y - v_dsat) * 1000
print settle_us dv_vbn_mv dv_vbp_mv dv_vdn_mv dv_vdp_mv dv_vpg_mv dv_vpc_mv ibias_ua vy_mv y_margin_mv
.endc
.end
