* gm/ID tables of sky130_fd_pr__nfet_01v8 and __pfet_01v8, corner tt, 27 C.
* Run from the project root: ngspice -b sizing/gmid.sp
* Writes build/sizing/gmid_nfet.dat and build/sizing/gmid_pfet.dat (format: see gmid_body.inc).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27
.control
set outn = build/sizing/gmid_nfet.dat
set outp = build/sizing/gmid_pfet.dat
.endc
.include gmid_body.inc
.end
