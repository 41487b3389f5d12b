MANDOP shifter bench: each shifter through codes 0 to 15 in place
* The whole transmitter, so the three shifters are fed by trig_rx from the trigger source and
* loaded as in the transmitter (pulse generators, pulsers, bias kicks). Supply, trigger and output
* network as in the tx bench, but the trigger runs at 12 ns a period: trigger 0 settles, triggers
* 1-16 sweep shifter 1, 17-32 shifter 2, 33-48 shifter 3, the others at the default code 8
* (benches/shifter_codes.inc, generated). Each delay runs from the shifter's tap (t1, t2, t3) to its
* output (s1, s2, s3), 50% to 50% of the rising edge; benches/measure.py prints monotonic,
* step_ps and dnl_lsb once a shifter.
.include cells/mandop_tx.spice
.include benches/shifter_codes.inc
.option num_threads=1
.param vdd=1.8
vsup sup 0 {vdd}
lvdd sup vddi 1n
lvss vssi 0 1n
iref sup irefi 20u
vtrig tsrc 0 pulse(0 {vdd} 4.375n 1.25n 1.25n 4.75n 12n)
rtrig tsrc tp 50
ltrig tp trigi 1n
ctrig trigi vssi 0.5p
xdut vddi vssi trigi irefi c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 c3_0 c3_1 c3_2 c3_3 outp outn mandop_tx
cpadp outp vssi 0.5p
cpadn outn vssi 0.5p
lbp outp lp 1n
lbn outn ln 1n
rload lp ln 100
.save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.s1) v(xdut.s2) v(xdut.s3)
.tran 2p 587n 0 20p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
let tap1 = v(xdut.t1)
let tap2 = v(xdut.t2)
let tap3 = v(xdut.t3)
let sh1 = v(xdut.s1)
let sh2 = v(xdut.s2)
let sh3 = v(xdut.s3)
wrdata shifter.dat tap1 tap2 tap3 sh1 sh2 sh3
.endc
.end
