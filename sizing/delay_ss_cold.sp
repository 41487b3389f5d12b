* Starved-stage delay tables, corner ss, -40 C, vdd 1.62 V (MIM at the kit's nominal value).
* Run from the project root: ngspice -b sizing/delay_ss_cold.sp (make tables does it)
* Writes build/sizing/delay_n_ss_cold.dat and build/sizing/delay_pgen_ss_cold.dat.
* The circuit is sourced after the kit's compatibility mode is set (the kit's spinit:
* ngbehavior=hsa), as the sign-off runs have it; the measurements run from delay_body.inc.
.control
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set out = build/sizing/delay_n_ss_cold.dat
set outg = build/sizing/delay_pgen_ss_cold.dat
source sizing/delay_ss_cold.cir
.endc
.end
