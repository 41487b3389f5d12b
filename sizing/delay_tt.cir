* Starved-stage delay bench circuit, corner tt, 27 C, vdd 1.8 V.
* Sourced by sizing/delay.sp, which sets the kit's compatibility mode first; not run alone.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27
.param vdd=1.8
.include delay_body.inc
.end
