Design review
=============

Every finding of the reviews of the MANDOP plan and of its first circuit, with its severity, the
fix or the reason for none, the test or run that covers it and what that run showed. R1 to R18
are the findings of the design review of the architecture, of the review of the first circuit and
of the review of the revised plan; cases 1 and 2 come from the second review of the plan; A1 to A11
come from the review of the changes made while the corners were closed; R19 to R30 come from the
review of the drawn transmitter, R31 to R35 from the review of the plan after it; their figures
come from "the CI run of 76fcf1d" (the same run with the contact heads, the input-stage dummies
and trig_rx on the nmos trip) unless a row names another run. "The signoff run" is the
``signoff run signoff/mandop.toml -j 8`` that ``.ci/run`` made on a clean clone of commit f890bb9,
before any block was drawn (schematic; five corners, 40 fixed-seed samples at ss_cold for the tx
rows, 10 at tt for the shifter rows). "The extracted run" is the same run on a clean clone of
commit b88cf23, with the drawn shifters, pulse generators, pulsers and termination extracted in
every bench. Other figures are schematic unless a row says otherwise; "the CI run of a297b28"
is the same run again, with the model bench.

.. list-table::
   :header-rows: 1
   :widths: 14 7 30 20 29

   * - finding
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - R1 switching the pulser at its mirror gate drains vpg
     - serious
     - The mirror gate stays at DC vpg; a series switch on the mirror's drain side is driven.
     - tx bench, five triggers, ``drift_pct`` (row drift, every corner)
     - 0.002 to 0.010% at the five corners (the signoff run).
   * - R2 lobe set by Vth rather than by the mirror
     - serious
     - The switch gate swings between replica levels vgl and vgh, so the lobe is mirror-limited
       and near-trapezoidal; the lobe bench prints charge, peak, FWHM, edges and headroom.
     - lobe bench, rows lobe_*, every corner; trapezoid known-answer tests of the measurement;
       the model bench (row model_peak), whose lobe template is the unit pulser's simulated
       current at the corner, never an ideal Gaussian
     - FWHM 0.589 to 0.793 ns, charge 2.45 to 3.21 pC, peak 3.90 to 4.18 mA, rise 0.245 to 0.354 ns, fall 0.295 to 0.339 ns at the five corners, every lobe row met (the signoff run). The model's spectral peak is within 0.21 to 0.68% of the transistors' at the five corners and its vpp within 0.9 to 1.7% (model, the CI run of a297b28).
   * - R3 gate drivers and delay stages share a bias
     - serious
     - Separate bias branches (vbn/vbp, vdn, vpg/vpc, vgl/vgh), each decoupled; the shifters get
       their own local bias; the starved stages' fingers sit under the input switch, so no channel
       charge is left on vbn.
     - bias bench, ``dv_*_mv`` (rows bias_quiet_*), every corner
     - vbn, vbp and vdn under 0.22 mV at every corner; vpg 1.03 to 1.68 mV and vpc 1.95 to 3.00 mV still over 1 mV after the attempts listed in the pending list (the signoff run).
   * - R4 cascoded starving devices lack headroom at 1.62 V
     - serious
     - One long-L starving device a stage, no cascode.
     - shifter bench at ss_cold and ss_hot (rows shifter_monotonic_slow, shifter_dnl_slow)
     - monotonic, DNL 0.20 to 0.23 LSB at ss_cold and ss_hot; steps 44 ps at ss_cold and 24 ps at ss_hot (the signoff run).
   * - R5 the termination's temperature coefficient
     - serious
     - The kit's res_generic_po model with its own coefficients; headroom judged at ss_hot.
     - lobe bench ``headroom_v`` (row pulser_headroom), every corner
     - lowest pulser drain 1.31 V (ss_cold), 1.32 V at ss_hot (the signoff run).
   * - R6 mismatch rows pass a broken doublet
     - serious
     - Project rows mc_doublet and mc_lf_rejection over the same 40 samples.
     - tx bench, 40 samples at ss_cold; the model bench's yield row, every corner, which counts a
       malformed doublet as a failing draw
     - doublet_ok 1 in all 40 samples, lf_rej_db 19.8 dB or more (the signoff run). The model's
       10,000 draws give a yield of 99.99 to 100% at tt and the slow corners and 95.33 to 96.47%
       at the fast corners, where most failing draws fall under 200 mV and a few at ff_cold are
       malformed (model, the CI run of a297b28; pending).
   * - R7 shape window stated a little wide
     - minor
     - No circuit change: the window of -32%/+53% is the one used.
     - none needed
     - not applicable
   * - R8 the doublet was three rectangles
     - serious
     - Replica-clamped, slew-limited gate drive (lobe rows lobe_rise and lobe_fall 0.24 to
       0.36 ns) and a 0.11 ns pole at each output (3.9 pF across each termination resistor);
       ``hf_rej_db`` with known-answer tests on trapezoid doublets of 0.05 and 0.40 ns ramps.
     - tx bench ``hf_rej_db`` (row hf_rejection), lobe bench, every corner
     - hf_rej_db 22.2 dB (ss_cold) to 29.1 dB at the five corners (the signoff run); 21.5 (ss_cold) to 26.9 dB (the extracted run); the trapezoid tests give about 12 and 27 dB for 0.05 and 0.40 ns ramps, as the closed form.
   * - R9 the shifter missed its DNL row
     - serious
     - DAC in a DC branch: x = 1/64 as a finger ratio, pfet units of 8 um^2 (3.1% current error),
       one fixed starving device a stage; long squaring inverters for lane matching.
     - shifter bench at tt, nominal and 10 samples (rows shifter_dnl, shifter_dnl_nominal,
       mc_shifter_dnl)
     - DNL 0.233 to 0.234 LSB nominal, 0.209 to 0.335 LSB over the 10 samples, monotonic in every sample, steps 30.2 to 30.6 ps (the signoff run); with the shifters drawn and their load MIMs at 2.6 um, DNL 0.207 to 0.230 LSB nominal, 0.211 to 0.325 LSB over the samples, steps 29.9 to 30.3 ps (the extracted run).
   * - R10 the bias current figure measured the whole IP
     - minor
     - The bias bench meters a copy of the bias block on its own supply; the IP's idle current is
       printed beside it as ``iidle_ua``.
     - bias bench ``ibias_ua`` (row bias_current), every corner
     - the bias block alone draws 108.5 to 112.3 uA; the IP idles near 210 uA at tt (the signoff run).
   * - R11 one lane's lobes moved the other lanes' delays
     - serious
     - The path was the lobe current's loop through the two bond wires (scratch runs with the
       wires cut to 1 pH); a damped on-chip decap block (590 pF behind 0.96 ohm) carries the lobe
       charge, and the slower lobe edges cut the bounce. The top's ports are unchanged.
     - shifter bench ``xtalk_lsb`` (row xtalk), tt
     - xtalk_lsb 0.025 to 0.130 LSB at tt (the signoff run); 0.010 to 0.112 LSB (the extracted run).
   * - R12 the doublet was still settling after five edges
     - serious
     - The slow state was the floating node between the starving fingers and a source-side input
       switch (shown with .ic at the in-burst level); the input switch now sits on the fingers'
       drain in trig_rx, the shifters and the pulse generator.
     - tx bench ``burst_drift_pct`` (row burst_drift), every corner
     - burst_drift_pct 0.17 to 0.34% at the five corners (the signoff run), against 3.4 to 6.0% before; 0 to 0.33% (the extracted run; a 1 MHz bin is 0.16 to 0.21%).
   * - R13 tx figures depended on the time step at ff_cold
     - serious
     - The spike went with the slower edges. The tx bench now lets the truncation error set
       the step on the edges (trtol 1) with a 50 ps maximum between doublets.
     - tx bench at ff_cold (schematic, scratch configuration of the final circuit): a 50 ps
       maximum against 12.5 ps and 6.25 ps, all with trtol 1; and the earlier 10 ps against
       2.5 ps
     - 50 ps against 12.5 ps: vpp 240.45 against 241.10 mV (0.27%), peak 595 MHz both,
       lf_rej_db 32.39 against 32.52 (0.39%), hf_rej_db 28.11 against 28.36 (0.89%), power
       0.7510 against 0.7504 mW (0.08%), burst_drift_pct 0.336% both, drift_pct 0.034 against
       0.012% (0.02 points of a 1% row); 6.25 ps gave the 12.5 ps figures within 0.4%. The run
       takes 97 s against 206 s at the old 10 ps. With the default trtol and a 50 ps maximum,
       drift_pct read 1.52%: the maximum alone does not hold the edges. Again with the four drawn
       blocks extracted (ff_cold, 50 against 12.5 ps, scratch configuration of commit 86ce513):
       vpp 240.22 against 240.48 mV (0.11%), peak 590 MHz both, lf_rej_db 31.50 against 31.49,
       hf_rej_db 26.88 against 26.78 (0.38%), power 0.8077 against 0.8074 mW, burst_drift_pct
       0.169% both, drift_pct 0.015 against 0.006%; 78 s against 168 s.
   * - R14 a rail-to-rail slew-limited gate makes the width a difference of two times
     - serious
     - The gate idles at vgl and is clamped near vgh, so the width is the generator's pulse.
     - lobe bench ``fwhm_ns`` (row lobe_fwhm), every corner
     - FWHM 0.589 to 0.793 ns at the five corners (the signoff run).
   * - R15 the edge rows admit edges that miss the 1.5 to 3 GHz row
     - minor
     - ``hf_rej_db`` judges the doublet directly; the output pole adds about 4 dB.
     - tx bench ``hf_rej_db``, every corner
     - see R8
   * - R16 DAC units inside each stage would kick vbn six times harder
     - serious
     - The DAC is a DC branch setting each shifter's own decoupled bias vbs; the stage devices
       are fixed.
     - bias bench ``dv_vbn_mv``, every corner
     - see R3 (vbn)
   * - R17 the burst row passed its own failing case, and the settling band was loose
     - serious
     - ``burst_drift_pct`` compares the first doublet with the last; vbn, vbp and the shifters'
       vbs settle to 0.1%, the other outputs (vdn, vpg, vpc, vgl, vgh and a pulse generator's
       mirror nodes) to 1%.
     - tx bench (row burst_drift); bias bench ``settle_us`` (row bias_settle), every corner
     - settle_us 6.9 to 9.0 us at the five corners with the tighter bands (the signoff run).
   * - R18 finger-by-finger extraction does not fit in CI
     - serious
     - ``make layout`` extracts each drawn cell with Magic and folds each group of parallel
       fingers into one device of summed width with nf (layout/fold.py); signoff is given that
       netlist by the ``extracted`` key of each drawn cell in mandop.toml.
     - one tx run at tt timed with the pulse generators, pulsers and termination extracted and
       folded, before the shifter was in (``signoff sim signoff/mandop.toml tx --corner tt``, one
       run alone); the lobe bench with its two pulsers extracted finger by finger (the pulser's
       drawer, scratch configuration); the extracted run
     - 106 s for the folded tx run against 70 s on the schematic; finger by finger, the lobe bench
       took 20.5 to 22.7 s and 1.14 GB against 1.5 s and 240 MB (456 MOS lines a pulser, folded
       into 4 devices). The folded netlists keep the transmitter at its schematic's device count;
       the whole extracted run took 27.1 minutes on 8 cores (163 CPU-minutes).
   * - case 1: no configuration judges all drawn blocks extracted together
     - serious
     - Each drawn leaf has its layout and extracted keys in mandop.toml itself, so every bench
       there runs with all four drawn blocks extracted together.
     - every bench of mandop.toml at every corner and sample (the extracted run)
     - every locked row with a figure met with the four drawn blocks extracted (see the README's
       results); the pulse generator had first to be re-centred on its drawn loads (design notes).
   * - case 2: shifter DNL never simulated with mismatch
     - serious
     - Project rows mc_shifter_monotonic and mc_shifter_dnl over 10 fixed-seed samples at tt.
     - shifter bench, 10 samples at tt
     - see R9
   * - A1 the lobe's rise spread was wider than its row
     - serious
     - At ff_cold the rise grew with the pull-up current (the gate crept up a soft top). With vgh
       fed 5 uA through a doubled replica, 36 pull-up fingers of 0.986/0.5 put every corner
       inside; a slew that tracks the gate window would add margin.
     - lobe bench ``rise_ns``, every corner, pull-up of 34 to 38 fingers (design notes)
     - rise 0.245 (ss_cold) to 0.354 ns (ff_hot), met at every corner (the signoff run).
   * - A2 the vgh replica leaves saturation at ss_cold, and the clamp does not act at the slow
       corners
     - minor
     - No change yet: the width stays inside its row, which the lobe bench judges at every corner;
       a replica standing at the mirror drain's real level is the fix to try.
     - lobe bench ``fwhm_ns``, every corner
     - open; see R14
   * - A3 the vdp branch fed nothing
     - minor
     - vdp removed from the bias and the pulse generator (10 uA, 600 pfet fingers and 24 pF).
     - bias bench ``ibias_ua``, every corner
     - see R10
   * - A4 vgl and vgh could not hold 1 mV a doublet and settle in 10 us on 2.5 uA
     - serious
     - vgl and vgh fed 5 uA each through twice the replica (the same levels), 50 pF on vgl and
       17 pF on vgh; the pulse generator's detector trips earlier, so the keepers draw less.
     - bias bench ``dv_vgl_mv``, ``dv_vgh_mv``, ``settle_us``, every corner
     - vgl 0.56 to 1.25 mV and vgh 0.67 to 1.10 mV: met except at ff_hot, where both stay pending with their attempts; settling met (the signoff run).
   * - A5 the settling figure left out new nodes
     - minor
     - Bands added for the three shifters' vbs (0.1%) and a pulse generator's pm and nm (1%). The
       final values are still taken 0.1 us before the first trigger.
     - bias bench ``settle_us``, every corner
     - see R17
   * - A6 the DAC unit (pfet 1/8) sits in a model bin that fails its own check at ss
     - minor
     - Units of 1.1/8 um: the bin's Pclm stays above zero at every corner (0.0133 at ss, where
       1 um gave -0.0088); the current moves by 1% and the row keeps its pitch (design notes).
     - the shifter's runs with the check on at the five corners (``make tables``, read by
       ``make sizes``); shifter bench, drawn blocks extracted, at tt, ss_cold, ss_hot and 4
       samples at tt
     - No check message on the base or bits at any corner; DNL 0.214 to 0.227 LSB at tt, 0.220 to
       0.298 LSB over the samples, 0.207 to 0.218 at the slow corners, monotonic everywhere
       (runs on the branch, not yet a CI run).
   * - A7 the decap's 10 um channels add series resistance that no run shows
     - minor
     - The decap's MOS bank is 3000 fingers of 10/2 (the same area).
     - shifter bench ``xtalk_lsb`` at tt
     - see R11
   * - A8 the power table was stale
     - minor
     - The README's power table is restated from the tx bench's ``power_mw`` and the bias bench's
       ``iidle_ua``; the dummy pulse generators are kept whole, so every shifter sees the same
       load.
     - tx bench ``power_mw`` (row power), tt
     - 0.652 mW at tt (the signoff run).
   * - A9 the 10 ps step adds CPU time
     - minor
     - The README gives the time of a whole clean-clone CI run on 8 cores and the estimate for 2.
     - ``.ci/run`` on a clean clone
     - see the README
   * - A10 a code change settles in about 0.85 us, not 0.2 us
     - minor
     - Stated in the datasheet, "Connecting the IP"; nothing in the IP changes codes per pulse.
     - code step bench at tt, run by hand to 6.1 us (one drawn shifter, every bit stepped 0 to 15
       and back, its delay at a trigger every 50 ns); the whole transmitter at tt, ss_cold and
       ss_hot with shifter 1 stepped 15 to 0, by hand. Neither was rerun for this table.
     - After a 15-to-0 code step the delay is not within 0.1 LSB of its final value 1.4 us
       later, and no settling time is given.
   * - A11 the drain-side stages cost spectral-peak margin at ss_cold
     - minor
     - Watched in the 40-sample run.
     - tx bench, 40 samples at ss_cold (row mc_peak)
     - 432 to 527 MHz over the 40 samples, 493 MHz nominal (the signoff run).
   * - R19 the block that sets the lane spacing is simulated without its wiring
     - serious
     - trig_rx's elements moved onto the pulse generator's nmos trip with a 43 fF ramp MIM, four
       to eight times a drawn stage's wiring; trig_rx drawn.
     - tx bench with 5 fF more on each ramp node (tt); trig_rx configuration (tau0, schematic
       and extracted)
     - 5 fF moves the tt peak from 604 to 587 MHz (607 to 547 before). Drawn, tau0 is 931 ps
       at tt against 606 ps on the schematic: the trip nodes' wiring weighs on the 45 uA trip
       load, so the drawn taps miss their row and mandop.toml keeps trig_rx's schematic
       (pending ``trig_rx:spec:tau0``).
   * - R20 the termination's figure leaves out its contact heads
     - serious
     - Heads on each resistor's ``r`` (2 rcp1 / 35), carried onto the extraction by the folding;
       the damping resistor's 734-contact heads likewise, its body re-sized.
     - term configuration at five corners (term bench prints body, heads and total); LVS of the
       termination
     - LVS matches. 58.3 ohm at tt, 66.1 at ss_cold, 73.9 at ss_hot, 44.5 at ff_cold, 49.7 at
       ff_hot, heads 3.3 to 12.9 ohm (extracted); see R32.
   * - R21 the shaping capacitor removes the back-termination in band
     - serious
     - Project row ``return_loss`` (port bench, .ac of each output through its bond wire); the
       capacitor stays until the lobe edge tracks the switch's window (R33).
     - port bench, every corner
     - 3.53 to 6.30 dB against 10 with the 3.9 pF; 22.2 dB at tt and 14.3 dB at ss_hot without
       it (schematic). Pending.
   * - R22 the fast corners sit 5% over the vpp row with a 4% spread
     - serious
     - One kind of timing element for width and spacing (trig_rx on the nmos trip); project row
       ``vpp_3sigma`` from the model.
     - tx bench and model bench, every corner
     - vpp 254.7 mV at ff_cold and 262.6 mV at ff_hot (230.9 at ff_hot before); yield 98.53% at
       ff_cold, 99.99% at ff_hot; vpp_3sigma 190.9 and 217.7 mV there, pending with the yield.
       40 transistor samples at ff_hot: vpp sigma 12.7 mV against the model's 13.7 mV.
   * - R23 the crossings line of the pending list is untrue
     - minor
     - The line lists every miss, the locked shifter step at ss -40 C 1.98 V included.
     - signoff/pending
     - ``make crossings`` was not rerun on this circuit; the line says so.
   * - R24 the pulse generator's schematic no longer predicts its width
     - serious
     - The cell table gives each drawn cell's own row on its schematic beside its extraction.
     - each drawn cell's configuration with and without ``--schematic`` at tt, ss_cold, ff_hot
     - pulser within 6%, termination equal; the pulse generator's schematic is 31 to 40% short,
       the shifter's 18 to 19%, trig_rx's 31 to 39% (pending ``views``).
   * - R25 the dummy pulse generators are whole generators
     - minor
     - A dummy is the pulse generator's input squaring pair (cells/pgen_load.spice).
     - bias bench and tx bench ``power_mw``
     - power at tt 0.699 to 0.633 mW (tx bench by hand, before trig_rx changed; 0.655 mW in the
       CI run of 76fcf1d with the new trig_rx); vgh 0.55 to 0.77 mV at the five corners (met; 0.76
       to 1.23 before), vgl 0.61 to 1.57 mV (1.06 to 2.69 before).
   * - R26 the bias movement figures rest on an unconverged step
     - minor
     - The largest step is a deck parameter; the movements rerun at a quarter of it.
     - bias bench at tt with ``--at tmax=0.125e-9``
     - every movement within 2% of the 0.5 ns figures (design notes).
   * - R27 sink-only outputs carry a common-mode pulse
     - minor
     - The tx bench writes the common mode; the datasheet gives its spectrum.
     - tx bench waveforms, doc/plots.py
     - see the datasheet.
   * - R28 CI's Python installs fail on an externally managed interpreter
     - minor
     - ``.ci/run`` makes a virtual environment under build/ and installs into it.
     - a virtual environment made by the distribution's python3 (3.13, externally managed)
       installing numpy and pytest; ``.ci/run`` on a clean clone
     - both installs succeed.
   * - R29 the documents disagree with each other and with their runs
     - minor
     - Each figure restated once from the run it names.
     - README, datasheet, pending list, this table
     - restated from the CI run named in the README.
   * - R30 the lobe width is set by wiring, not by its capacitor
     - serious
     - Not fixed in the pulse generator yet; trig_rx's ramp capacitor does dominate its node.
     - the width fault (tests/faults/pgen_width_cap.patch) in the CI run
     - caught at ss_hot only (pending ``views``).
   * - R31 ideal elements in netlists that LVS reads
     - serious
     - Heads ride on ``r``; no cell carries ideal loads; the top keeps its ``cw_`` loads for the
       benches only.
     - LVS of every drawn cell in its own configuration
     - every drawn cell matches.
   * - R32 the termination's window cannot absorb its heads
     - serious
     - The row keeps 41 to 61 ohm and is judged at all five corners; the analysis and attempts
       are in the pending list and the design notes.
     - term configuration, five corners; term bench on re-sized bodies (schematic)
     - missed at ss_cold and ss_hot; every re-sized body moves the miss (37.8 to 64.0, 39.5 to
       62.3, 40.8 to 68.5 ohm). Pending.
   * - R33 return loss, the high-band rejection and the edge rows collide at ss_cold
     - serious
     - Not attempted yet: the edge that tracks the switch's window comes first.
     - port and tx benches
     - see R21.
   * - R34 one timing element must also hold the absolute scale
     - serious
     - The candidates measured at the locked corners and the supply crossings (make elements);
       trig_rx takes the nmos trip, whose delay runs 0.97 to 1.11 of tt over the locked corners.
     - element bench, tx bench at ss_cold with mismatch
     - ss_cold peak 557 MHz nominal (483 before); 40 samples 493 to 614 MHz (432 to 527 before).
   * - R35 CI's budget cannot take the macro as planned
     - serious
     - CI's time is measured; no waste has been cut yet.
     - ``time .ci/run`` on a clean clone of 76fcf1d
     - 182 CPU-minutes against 160 (pending ``ci_time``); the macro's work has not started.
