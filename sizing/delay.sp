* Starved-stage delay tables, corner tt, 27 C, vdd 1.8 V.
* Run from the project root: ngspice -b sizing/delay.sp (make tables does it)
* Writes build/sizing/delay_n.dat and build/sizing/delay_pgen.dat (format: see delay_body.inc).
* The circuit is sourced after the kit's compatibility mode is set (the kit's spinit:
* ngbehavior=hsa), as the sign-off runs have it; the measurements run from delay_body.inc.
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set out = build/sizing/delay_n.dat
set outg = build/sizing/delay_pgen.dat
source sizing/delay_tt.cir
.endc
.end
