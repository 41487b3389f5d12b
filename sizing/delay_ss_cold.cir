* Starved-stage delay bench circuit, corner ss, -40 C, vdd 1.62 V (the project's ss_cold, but with the kit's nominal MIM capacitance: the ss library carries the nominal cap parameters).
* Sourced by sizing/delay_ss_cold.sp, which sets the kit's compatibility mode first; not run alone.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option num_threads=1
.temp -40
.param vdd=1.62
.include delay_body.inc
.end
