# Review table

One row for each finding of the MANDOP design review of the architecture (title "MANDOP design
review of the architecture", findings R1 to R7), and for each case of the second review of the
plan, with the test or run that shows it handled and its state. Figures are schematic
simulations; the run is named in each row.

## Design review of the architecture

| finding | what is built | test or run | what it showed | state |
|---|---|---|---|---|
| R1 pulser bias drained by gate switching | pulser: mirror gate at DC vpg, series switch on the drain side | `tx` bench, five triggers, `drift_pct` (row `drift`, every corner) | FILL | FILL |
| R2 lobe set by mirror, not by Vth | pulser switch driven rail to rail by pgen's starved driver; lobe bench | `lobe` bench (rows `lobe_*`, every corner); measurement tests with a trapezoid doublet | FILL | FILL |
| R3 gate drivers and delay stages share a bias | bias: separate branches vbn/vbp, vdn/vdp, vpg/vpc, each decoupled | `bias` bench: `dv_*_mv` during a doublet, `settle_us` (rows `bias_*`) | FILL | FILL |
| R4 cascoded starving devices lack headroom | single starving fingers (0.5/0.5 um NMOS), no cascode, in trig_rx, shifter and pgen | `shifter` bench at tt (locked rows); ss_cold and ss_hot runs of the shifter are the next issue's | FILL | FILL |
| R5 termination's temperature coefficient | term: res_generic_po, the kit's own model (tc1 8.916e-4, tc2 8.44e-7 in the kit's parameters) | `lobe` bench `headroom_v` at every corner (row `pulser_headroom`, judged hardest at ss_hot) | FILL | FILL |
| R6 mismatch rows pass a broken doublet | project rows `mc_doublet`, `mc_lf_rejection` (40 samples, ss_cold) | `tx` bench in `signoff run` | FILL | FILL |
| R7 shape window a little wide | no circuit: the window -32%/+53% is used where the plan states it | none needed | not applicable | no action |
