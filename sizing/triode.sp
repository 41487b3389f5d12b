* On-resistance of one pulser switch finger (nfet 1.5/0.15, single finger), corner tt, 27 C.
* Run from the project root: ngspice -b sizing/triode.sp (make tables does it)
* Writes build/sizing/triode_nfet.dat.
* The gate is at vdd = 1.8 V (the pulse generator drives the switch rail to rail), the bulk at 0;
* the source is swept from 0 to 0.6 V (it sits on the pulser mirror's drain) with the drain 50 mV
* above it, about the drop the switch is given at 4 mA. Columns: vs_v (source voltage), id_a
* (drain current of the finger), ron_ohm = 0.05 V / id_a.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27
Vg g 0 1.8
Vs s 0 0
Vds d s 0.05
XS d g s 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.control
set num_threads=1
save s vds#branch
dc vs 0 0.6 0.01
set wr_singlescale
set wr_vecnames
let vs_v = v(s)
let id_a = -i(vds)
let ron_ohm = 0.05/id_a
wrdata build/sizing/triode_nfet.dat vs_v id_a ron_ohm
echo "triode: wrote build/sizing/triode_nfet.dat"
.endc
.end
