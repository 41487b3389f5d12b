* gm/ID tables of sky130_fd_pr__nfet_01v8 and __pfet_01v8, corner ss, -40 C.
* Run from the project root: ngspice -b sizing/gmid_ss_cold.sp
* Writes build/sizing/gmid_nfet_ss_cold.dat and build/sizing/gmid_pfet_ss_cold.dat (format: see gmid_body.inc).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option num_threads=1
.temp -40
.control
set outn = build/sizing/gmid_nfet_ss_cold.dat
set outp = build/sizing/gmid_pfet_ss_cold.dat
.endc
.include gmid_body.inc
.end
