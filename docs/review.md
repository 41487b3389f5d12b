# Review table

One row for each finding of the MANDOP design review of the architecture (title "MANDOP design
review of the architecture", findings R1 to R7), and for each case of the second review of the
plan, with the test or run that shows it handled and its state. Figures are schematic
simulations; the run is named in each row.

## Design review of the architecture

| finding | what is built | test or run | what it showed | state |
|---|---|---|---|---|
| R1 pulser bias drained by gate switching | pulser: mirror gate at DC vpg, series switch on the drain side | `tx` bench, five triggers, `drift_pct` (row `drift`, every corner) | 0.01 to 0.26% at tt, ss_cold, ss_hot and ff_hot; 1.66% at ff_cold (run: `signoff run signoff/mandop.toml`, schematic) | partly met: ff_cold on the pending list |
| R2 lobe set by mirror, not by Vth | pulser switch driven rail to rail by pgen's starved driver; lobe bench | `lobe` bench (rows `lobe_*`, every corner); measurement tests with a trapezoid doublet | FWHM 0.58 to 0.77 ns and charge 2.33 to 3.21 pC at the five corners (within budget); current edges 0.13 to 0.57 ns and peak 4.33 to 4.52 mA miss their budgets (same run); the trapezoid test passes | partly met: edges and peak on the pending list |
| R3 gate drivers and delay stages share a bias | bias: separate branches vbn/vbp, vdn/vdp, vpg/vpc, each decoupled | `bias` bench on the whole transmitter: `dv_*_mv` during a doublet, `settle_us` (rows `bias_*`) | vbp, vdn, vdp under 1 mV at every corner; vbn 5.7 to 7.3 mV, vpg 1.2 to 1.9 mV, vpc 3.8 to 5.5 mV; settling 6.4 to 8.2 us (same run) | open: vbn, vpg, vpc on the pending list |
| R4 cascoded starving devices lack headroom | single starving fingers (0.5/0.5 um NMOS), no cascode, in trig_rx, shifter and pgen | `shifter` bench at tt (locked rows); the ss_cold and ss_hot shifter runs are not made yet | see the shifter rows of the results table in the project overview | partly shown: tt only |
| R5 termination's temperature coefficient | term: res_generic_po, the kit's own model (tc1 8.916e-4, tc2 8.44e-7 in the kit's parameters) | `lobe` bench `headroom_v` at every corner (row `pulser_headroom`) | lowest pulser drain 1.16 V at ss_hot, 1.27 V or more elsewhere (same run) | met |
| R6 mismatch rows pass a broken doublet | project rows `mc_doublet`, `mc_lf_rejection` (40 samples, ss_cold) | `tx` bench in `signoff run`, 40 samples at ss_cold | doublet_ok 1 in all 40 samples; lf_rej_db 21.4 dB or more (same run) | met |
| R7 shape window a little wide | no circuit: the window -32%/+53% is used where the plan states it | none needed | not applicable | no action |

## Second review of the plan (cases read from the plan and the specification)

| case | what held for the plan | what is built | state |
|---|---|---|---|
| 1. No configuration judges the transmitter with all drawn blocks extracted together | Per-block analog configurations each extract one block; losses of a few percent in each of pgen, pulser and term add up in the whole transmitter (270 mV x 0.92^3 = 210 mV at ff_cold) and no listed configuration holds that combined netlist to rows 1 to 3 and 6. | Nothing is drawn yet. The rule is written into the pending list (key `extracted_tx`): once the shifter, pgen, pulser and term are drawn, one configuration runs `tx` with all four extracted at once and judges vpp, peak, lf_rejection and doublet at every locked corner and power at tt. | not built yet (listed) |
| 2. Shifter DNL never simulated with mismatch | The inverse law alone takes 0.34 of the 0.5 LSB, and the DAC fingers' mismatch is what the other 0.16 LSB must hold; untrimmed parts could miss row 5 while nominal runs pass. | Project rows `mc_shifter_monotonic` and `mc_shifter_dnl`: the `shifter` bench (all three shifters, schematic transistors) over 10 fixed-seed mismatch samples at tt. Run `signoff sim signoff/mandop.toml shifter --corner tt --samples 10`: monotonic in every sample, DNL up to 0.97 LSB (0.51 LSB nominal). The case held. | fixed as a check; the DNL is still open (listed) |
