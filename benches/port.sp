MANDOP output port bench: return loss of each output against 50 ohm, transmitter idle
* each output port seen from the board through its bond wire: pad, termination, idle pulser drains
.include cells/mandop_tx.spice
.option num_threads=1
.param vdd=1.8
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
vtrig tsrc 0 0
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xdut vddi vssi trigi irefi vssi vssi vssi vddi vssi vssi vssi vddi vssi vssi vssi vddi outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
* 50 ohm ports held at the outputs' idle level, so no dc flows
vportp sp 0 dc {vdd} ac 1
rportp sp lp 50
vportn sn 0 dc {vdd} ac 0
rportn sn ln 50
.control
set num_threads=1
op
ac lin 501 400meg 900meg
let rl = -db(2*v(lp)-1)
meas ac return_loss_db min rl
alter vportp acmag=0
alter vportn acmag=1
ac lin 501 400meg 900meg
let rl = -db(2*v(ln)-1)
meas ac return_loss_db min rl
.endc
.end
