* gm/ID tables of sky130_fd_pr__nfet_01v8 and __pfet_01v8, corner ff, 85 C.
* Run from the project root: ngspice -b sizing/gmid_ff_hot.sp
* Writes build/sizing/gmid_nfet_ff_hot.dat and build/sizing/gmid_pfet_ff_hot.dat (format: see gmid_body.inc).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.option num_threads=1
.temp 85
.control
set outn = build/sizing/gmid_nfet_ff_hot.dat
set outp = build/sizing/gmid_pfet_ff_hot.dat
.endc
.include gmid_body.inc
.end
