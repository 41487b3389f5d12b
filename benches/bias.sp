bias: power-up settling, each bias output's movement during a doublet, static current
* The bias block in place in the whole transmitter, so every load and kick on its outputs is the
* real one. Supply and 20 uA reference ramp from 0 in 100 ns; five triggers from 12 us, 100 ns apart.
* Outputs are read against the on-chip rail that they are decoupled to.
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
* largest step
.param tmax=0.5n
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
* a copy of the bias block on its own metered supply, for the block's own current
vsupb supb 0 pwl(0 0 100n {vdd})
irefb supb irefb pwl(0 0 100n 20u)
xbref supb 0 irefb bn bp dn pg pc gl gh bias
* Vdsat probe: one pulser mirror finger at vpg with its drain copied from pulser 1's mirror drain
xprb yprb xdut.vpg vssi vssi sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
eprb yprb vssi xdut.xp1.y vssi 1
* coarse steps through power-up; the trigger's breakpoints refine the doublets
.tran 0.05n 12.41u 0 {tmax}
.control
set num_threads=1
* every measure below is used by a later line: one that finds no crossing leaves its name
* undefined, that line fails, and the run is void (never a zero)
save i(vsupb) v(xdut.vbn) v(xdut.vbp) v(xdut.vdn) v(xdut.vpg) v(xdut.vpc) v(xdut.vgl) v(xdut.vgh) v(xdut.xs1.vbs) v(xdut.xs2.vbs) v(xdut.xs3.vbs) v(xdut.xg1.pm) v(xdut.xg1.nm) v(vssi) v(vddi) i(vsup) v(xdut.xp1.y) v(xdut.g1) @m.xprb.msky130_fd_pr__nfet_01v8[vdsat]
run
* settling bands: alias, node, rail, band. The quiet delay bias takes the band that moves a delay
* by 1% (0.1% of the node), the other outputs 1%. A node is one line here.
set band = ( vbn xdut.vbn vssi 0.001 )
set band = ( $band vbp xdut.vbp vddi 0.001 )
set band = ( $band vdn xdut.vdn vssi 0.01 )
set band = ( $band vpg xdut.vpg vssi 0.01 )
set band = ( $band vpc xdut.vpc vssi 0.01 )
set band = ( $band vgl xdut.vgl vssi 0.01 )
set band = ( $band vgh xdut.vgh vssi 0.01 )
set band = ( $band vbs1 xdut.xs1.vbs vssi 0.001 )
set band = ( $band vbs2 xdut.xs2.vbs vssi 0.001 )
set band = ( $band vbs3 xdut.xs3.vbs vssi 0.001 )
set band = ( $band pm xdut.xg1.pm vddi 0.01 )
set band = ( $band nm xdut.xg1.nm vssi 0.01 )
* last exit from each band around the value just before the first trigger. A failed measure keeps
* the -1 set before it, and settle_us is then left undefined, so the run gives no figure.
let settle_us = 0
let void = 0
let k = 0
foreach w $band
  if k = 0
    set alias = $w
  end
  if k = 1
    set node = $w
  end
  if k = 2
    let r_$alias = abs(v($node) - v($w))
  end
  if k = 3
    let f_$alias = -1
    let s_$alias = -1
    meas tran f_$alias find r_$alias at=11.9u
    let e = abs(r_$alias / abs(f_$alias) - 1) / $w
    meas tran s_$alias when e=1 cross=last from=0 to=11.9u
    let void = void + (f_$alias le 0) + (s_$alias le 0)
    let settle_us = settle_us + (s_$alias * 1e6 gt settle_us) * (s_$alias * 1e6 - settle_us)
  end
  let k = k + 1 - 4 * (k = 3)
end
if void > 0
  unlet settle_us
end
* peak-to-peak movement during the last doublet: the last trigger is at 12.4 us; window to 8 ns
* after it (the last lobe ends about 5 ns after the trigger at tt)
meas tran hi_vbn max r_vbn from=12.4u to=12.408u
meas tran lo_vbn min r_vbn from=12.4u to=12.408u
meas tran hi_vbp max r_vbp from=12.4u to=12.408u
meas tran lo_vbp min r_vbp from=12.4u to=12.408u
meas tran hi_vdn max r_vdn from=12.4u to=12.408u
meas tran lo_vdn min r_vdn from=12.4u to=12.408u
meas tran hi_vpg max r_vpg from=12.4u to=12.408u
meas tran lo_vpg min r_vpg from=12.4u to=12.408u
meas tran hi_vpc max r_vpc from=12.4u to=12.408u
meas tran lo_vpc min r_vpc from=12.4u to=12.408u
meas tran hi_vgl max r_vgl from=12.4u to=12.408u
meas tran lo_vgl min r_vgl from=12.4u to=12.408u
meas tran hi_vgh max r_vgh from=12.4u to=12.408u
meas tran lo_vgh min r_vgh from=12.4u to=12.408u
let dv_vbn_mv = (hi_vbn - lo_vbn) * 1000
let dv_vbp_mv = (hi_vbp - lo_vbp) * 1000
let dv_vdn_mv = (hi_vdn - lo_vdn) * 1000
let dv_vpg_mv = (hi_vpg - lo_vpg) * 1000
let dv_vpc_mv = (hi_vpc - lo_vpc) * 1000
let dv_vgl_mv = (hi_vgl - lo_vgl) * 1000
let dv_vgh_mv = (hi_vgh - lo_vgh) * 1000
* the bias block's own static current, reference included, from its metered copy; beside it the
* whole IP's idle current before the first trigger, reference included
meas tran i_bias avg i(vsupb) from=11.5u to=11.9u
let ibias_ua = -i_bias * 1e6
meas tran i_idle avg i(vsup) from=11.5u to=11.9u
let iidle_ua = -i_idle * 1e6
* pulser 1's mirror drain and the probe's Vdsat, 0.4 ns after pulser 1's gate rises (last doublet)
meas tran t_g1 when v(xdut.g1)=0.9 rise=5
let t_y = t_g1 + 0.4n
let r_y = v(xdut.xp1.y) - v(vssi)
meas tran v_y find r_y at=$&t_y
meas tran v_dsat find @m.xprb.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_y
let vy_mv = v_y * 1000
let y_margin_mv = (v_y - v_dsat) * 1000
print settle_us ibias_ua iidle_ua dv_vbn_mv dv_vbp_mv dv_vdn_mv dv_vpg_mv dv_vpc_mv dv_vgl_mv dv_vgh_mv vy_mv y_margin_mv
.endc
.end
