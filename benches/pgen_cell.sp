MANDOP pgen cell bench: one pulse generator driving one pulser's switch gate
.option num_threads=1
.include cells/bias.spice
.include cells/pulser.spice
.param vdd=1.8
vsup vddi 0 {vdd}
iref vddi irefi 20u
xbias vddi 0 irefi vbn vbp vdn vpg vpc vgl vgh bias

* input: 1 ns edges through 50 ohm, then an inverter as the shifter's output stage
vtrig tsrc 0 pulse({vdd} 0 2n 1.25n 1.25n 6n 40n)
rtrig tsrc tin 50
ctrig tin 0 50f
xin in tin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip in tin vddi vddi sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_in in 0 10f

xdut vddi 0 in out vbn vbp vdn vgl vgh vpg pgen

* load: one pulser, its drain on a 50 ohm termination; the lobe is its current
cw_out out 0 5f
xp vddi 0 out d vpg vpc pulser
vlobe vddi dt 0
rterm dt d 50

.save v(out) v(vgl) v(vgh) v(in) i(vlobe)
.tran 2p 12n 0 2p
.control
set num_threads=1
run
meas tran vlo avg v(vgl) from=0.5n to=1.5n
meas tran vhi avg v(vgh) from=0.5n to=1.5n
let vmid = (vlo + vhi) / 2
meas tran t_on when v(out)=$&vmid rise=1
meas tran t_off when v(out)=$&vmid fall=1
meas tran t_in when v(in)=$&vmid rise=1
meas tran i_idle avg i(vlobe) from=0.5n to=1.5n
meas tran i_peak max i(vlobe) from=2n to=8n
let i_half = (i_idle + i_peak) / 2
meas tran t_up when i(vlobe)=$&i_half rise=1
meas tran t_down when i(vlobe)=$&i_half fall=1
let lobe_fwhm_ns = (t_down - t_up) * 1e9
let gate_width_ns = (t_off - t_on) * 1e9
let gate_delay_ns = (t_on - t_in) * 1e9
print lobe_fwhm_ns gate_width_ns gate_delay_ns
.endc
.end
