# MANDOP design notes

Each design failure met while building the circuit: what failed, its cause, its fix. Figures are
schematic simulations at the typical corner unless a note says otherwise; the run that made each
one is named.

## Pulser copied 6.4 to 7.3 mA instead of 4.0 mA
- Failed: a 300 um mirror (30 fingers of 10 um) under a 1.5 um replica at 20 uA gave 7.3 mA
  flat-top (dev pulser bench with an ideal reference, tt); with matched 1.5 um fingers but no
  decoupling on the mirror gate, still 6.4 mA.
- Cause: the kit shifts the threshold with the instance width (narrow-width term in the model's
  delvto), so a 1.5 um replica and 10 um fingers do not match; and the mirror's gate-drain overlap
  lifts the undecoupled gate by about 80 mV when its drain jumps at the start of a lobe.
- Fix: every pulser device is made of 1.5 um fingers, the replica's finger (ratio 200 on the
  mirror); the mirror gate vpg is decoupled in the bias block (4.0 to 4.3 mA at tt, ss and ff with
  a 20 pF ideal decoupling in the dev bench).

## Starving fingers of 0.42 um were refused by the models
- Failed: `w=2.1 nf=5` (0.42 um fingers) stopped ngspice with "could not find a valid modelname".
- Cause: w/nf falls a rounding error below the smallest model bin (0.42 um).
- Fix: the quiet starving finger is 0.5/2 um (2 uA at vbn).

## Long-L PMOS starving devices have no headroom at 1.62 V
- Failed (from the sizing tables, `make tables`): pfet_01v8 at L >= 0.5 um has |Vth| near 1.0 V
  at tt and 1.15 V at ss_cold, so a PMOS starving device at gm/ID 5 needs about 1.4 to 1.55 V of
  gate drive from a 1.62 V supply.
- Cause: the kit's PMOS threshold rises steeply with length.
- Fix: every timing edge (the rising-trigger path) is discharged by long-L NMOS fingers on vbn;
  PMOS fingers on vbp only reset the stages after the falling trigger edge, where timing does not
  matter.

## Small starved-stage loads did not give C V / I
- Failed: trig_rx's tau0 was 0.30 ns with 12.5 fF of MIM, 0.48 ns with 29 fF and 1.03 ns with
  54 fF (dev timing bench, tt): far from linear below about 30 fF.
- Cause: charge sharing between the stage's output and its starving node (which sits at vss before
  the edge) makes a fast first step; it is a fixed part of the delay that C V / I does not give.
- Fix: loads sized in the linear region (37 fF of MIM for tau0 = 0.61 ns); the shifter stages
  carry 85 fF each.

## Shifter DAC with drain-side bit switches: non-binary steps
- Failed: shifter bench at tt: steps of 80 ps for bit 0 against a mean of 37 to 40 ps, the 7 to 8
  step going the wrong way (+17 ps): monotonic 0, DNL 1.4 LSB on all three shifters.
- Cause: each bit's series switch added its junction to the starving node when on, the same for
  every bit whatever its weight, so the charge-sharing step above grew by one junction a bit.
- Fix: the bit fingers' drains stay on the starving node at every code, and the code switches
  their gates between vbn and vss (transmission gate and pull-down).

## Long starving fingers: triode channel charge and a drain kick from charge partition
- Failed: with the fingers (0.5/2 um) under the input switch, the stage output fell 0.3 ns after
  the edge and its starving node jumped to 0.7 V (dev single-shifter bench, tt): the fingers idle
  in triode with a full channel, and about 470 fF of their gate charge shares with the output.
  With the fingers moved between output and switch, the output first rose to 2.3 V: the model
  gives 40% of the channel that forms to the drain.
- Cause: gate area far larger than the 40 to 85 fF loads (L = 2 um for 2 uA a finger).
- Fix: 0.5/0.5 um fingers (16 times less channel charge for the same current), placed between the
  output and the input switch, so their sources float up when idle and no channel is held; the
  output bump is now about 0.1 V.

## The starving fingers kick the quiet bias vbn (R3 still open)
- Failed: lane offsets at the pulser gates came out 0.68 and 0.66 ns where trig_rx's taps were
  0.62 and 0.61 ns, and each shifter in turn was slower by about 60 ps (dev timing bench, tt, 20 pF
  ideal decoupling on vbn); the shifter bench gave mean steps of 18.6 to 27 ps and DNL up to 0.61
  LSB. With 300 pF of ideal decoupling the three shifters agreed within 20 ps and their DNL was
  0.22 to 0.28 LSB. In the bias bench on the whole transmitter (tt) vbn moves 6.5 mV per doublet
  with 60 pF of MOS decoupling.
- Cause: every stage that fires forms the channels of its fingers, drawing their charge (tens of fC)
  from vbn; the charge comes back at the reset, but within a doublet it is a step that later
  stages see, and its size follows the code.
- Tried: a compensating MOS on each stage's input (equal gate area, source and drain on the
  input, so its channel vanishes as the fingers' forms). It loaded each stage's input with about
  0.1 pF, moved the lane offsets apart (0.68 and 0.58 ns) and the shifter bench stopped on a time
  step too small; it was taken out.
- State: open, on the pending list; a compensation driven from its own small inverter, or a
  local decoupled copy of vbn per lane, is the next attempt.

## Bias movement read against ground was the rails' bounce
- Failed: the first whole-transmitter bias bench printed about 100 mV of movement on every bias
  output during a doublet (tt).
- Cause: 8 mA lobes with sub-100 ps edges through the 1 nH bond wires move the chip's vss and vdd
  by about that much; the bias nodes moved with their rails.
- Fix: each output is read against its own on-chip rail (vss for NMOS gates, vdd for PMOS gates).

## A swept-code shifter bench measured history, not the code
- Failed: with the codes changed between triggers 12 ns apart in one transient, the first code of
  each shifter's sweep came out up to 45 ps off (a step the wrong way: monotonic 0, DNL 2.4 LSB on
  shifter 2 in `signoff run`, tt), while the other steps followed the inverse law.
- Cause: a code change disturbs the slow bias nodes (vbn settles in microseconds), and the next
  triggers inherit it; the codes are static pins in use.
- Fix: each (shifter, code) is its own short transient from a fresh operating point, in a loop in
  the deck's control block; the deck writes `shifter code delay` lines for the measurement module.

## Shifter DNL above the inverse law's 0.34 LSB
- Failed: DNL 0.39, 0.39 and 0.51 LSB at tt, and up to 0.97 LSB over 10 mismatch samples
  (`signoff sim signoff/mandop.toml shifter --corner tt --samples 10`); steps 31.3 to 31.5 ps.
- Cause: the first step is about 1.9 times the last, where x = 1/40 gives 1.33: the delay holds a
  code-independent part that does not scale as 1 / I (the output's bump and the inverters), so the
  current-dependent part behaves as a larger x; mismatch of the 0.5/0.5 fingers (gm/ID about 14,
  so a threshold error weighs more than at gm/ID 5) adds the rest.
- State: open. Fewer percent per code (more base fingers) and fingers at a lower gm/ID are the
  next attempts; they move the step and the loads, so they go with the corners.

## Supply bounce through the bond wires moved the later lanes' delays
- Failed: with shifter 1 stepped over its 16 codes and shifters 2 and 3 at code 8, shifter 3's
  delay moved over 47.7 ps and shifter 2's over 19.6 ps (scratch crosstalk deck, tt, the first
  cut's cells); the on-chip supply swung from 1.726 to 1.932 V during a doublet.
- Cause: each lobe's current loop closed through the 1 nH vdd and vss bond wires, with no charge
  stored on chip, while the later lanes' starved stages were still ramping. With both wires cut to
  1 pH the ranges fell to 7.4 and 9.2 ps; that remainder is the vbn kick.
- Fix: the decap cell, 470 pF of MOS and 120 pF of MIM behind a 0.96 ohm poly resistor (Q about 2
  with the 2 nH loop). The supply now swings 1.784 to 1.811 V, and xtalk_lsb is 0.05 to 0.34 at tt
  (`signoff sim signoff/mandop.toml shifter --corner tt --samples 0`, before the lobe edges were
  slowed). A 250 pF bank gave 0.45 LSB, too little margin.

## An undamped MIM across the rails stopped a shifter run
- Failed: with the MIM of the decap straight across vdd and vss, run (shifter 2, code 1) of the
  shifter bench stopped at tt on "timestep too small, trouble with node vddi".
- Cause: a lossless LC between the bond wires and the MIM.
- Fix: the MIM sits behind the damping resistor with the MOS bank.

## The first doublet of a burst came 80 ps late
- Failed: the tx bench's five doublets peaked at 637, 665, 667, 671 and 672 MHz at tt
  (burst_drift_pct 4.3 to 5.2% at the five corners, `signoff sim signoff/mandop.toml tx --corner C
  --samples 0`).
- Cause: in each starved stage of trig_rx and of the pulse generator's delayed inverter, the node
  between the starving fingers and the input switch floats while the stage idles. At the operating
  point it has leaked up to 0.57 V; 100 ns into a burst it sits near 0.29 V, so the first edge
  shares a different charge. Starting those nodes at their in-burst level (.ic, scratch tx deck)
  took the burst drift to 0.00% at tt, 0.35% at ss_cold and 0.39% at ff_cold.
- Fix: the input switch goes on the drain side of the starving device, so the device's drain idles
  at vss before every edge (the shifter's stages first; trig_rx and the pulse generator follow).

## The bias block's current row counted the whole IP
- Failed: `ibias_ua` read 126 uA at ff_hot against the 120 uA row.
- Cause: it was the whole IP's static current, so every block's leakage counted.
- Fix: the bias bench meters a copy of the bias block on its own supply; the IP's idle current is
  printed beside it as `iidle_ua`.

## Gate-driver slew from the short-channel vdn and vdp mirrors moved by 40% over corners
- Failed: a 2/0.15 PMOS at vdp passed 16.7 uA at a 0.5 V drain and 7.0 uA at 1.25 V (tt), and 11 to
  25 uA at 0.5 V over the corners (scratch lobe runs).
- Cause: drain-induced threshold lowering dominates 0.15 um devices.
- Fix: the driver's pull-up and pull-down are long-channel mirrors of a local reference, fed from
  four pulser mirror fingers in series on vpg (vpg holds within 2% over the corners, and its gate
  draws no charge per pulse).

## A weak-inversion mirror node was kicked by the switched source
- Failed: the driver's slew came out 4.3 V/ns instead of 1.5 V/ns.
- Cause: MOS decoupling biased near its threshold has little capacitance, and the switched source's
  gate-drain capacitance kicked the mirror node.
- Fix: 5 pF of MOS decoupling biased into inversion; the switch stays on the drain side. Moving it
  to the source side took its gate drive into weak inversion (0.6 V/ns) and was reverted.

## The fall detector tripped 0.3 V late
- Failed: the pull-down ran the switch gate down to vss instead of stopping at vgl.
- Cause: a detector with a weak PMOS load.
- Fix: a switch finger against a 20 uA mirror load, a skewed second stage and a buffered keeper
  to vgl.

## Pulse width 26% wide at ss_cold
- Failed: FWHM 0.98 ns at ss_cold (lobe bench).
- Cause: the squaring inverter after the starved stage trips low at 1.62 V, since the PMOS
  threshold is near 1 V.
- Fix: a trip stage at an NMOS threshold against a mirror load that is on only while the input is
  high; FWHM 0.68 to 0.78 ns over the five corners.

## A gate bump at the end of the pulse
- Failed: a 60 mV bump on the switch gate at the end of the pulse added about 0.14 mA to the peak
  and moved the rise's 90% point onto the soft top.
- Cause: the edge of the driver's switch signal coupled into the gate through the switches.
- Fix: a small cancelling device driven by the opposite phase.

## Shifter DNL above the inverse law's 0.34 LSB: the DAC moved to a DC branch
- Failed: the DAC's 0.5/0.5 nfet fingers inside each stage gave DNL 0.39, 0.39 and 0.51 LSB at
  tt and up to 0.97 LSB over 10 mismatch samples, with x = 1/40.
- Cause: the inverse law at x = 1/40, the code-independent part of the delay acting as a larger
  x, and fingers at gm/ID about 14 with a current error near 14%.
- Fix: x = 1/64 as a finger ratio, with pfet units of 1/8 um on vbp (3.1% current error at the
  worst corner, from 8 um^2 of area because vbp sets their gm/ID near 13.5) summing into a local
  nfet diode, and one fixed starving device a stage. DNL 0.19 to 0.24 LSB at tt
  (`signoff sim signoff/mandop.toml shifter --corner tt --samples 0`, before the supply decap).

## nfet bit switches under the DAC stopped conducting at ss
- Failed: at ss_hot the shifter went non-monotonic (DNL 5.2 LSB, code 8 slower than code 7).
- Cause: at 1.62 V a switch whose source sits at vbs (0.8 to 0.9 V) has almost no overdrive once
  the body effect is counted, so bit 3's units were starved.
- Fix: pfet switches on the units' sources, driven through code inverters.

## Shifter bench runs stopped on a time step at ss_cold
- Failed: 25 of 48 runs ended with "timestep too small, trouble with node vddi" at the first time
  point (the old shifter cell too); later one tt mismatch run stopped at its last point.
- Cause: numerical, at the restart of each run from its operating point with the bond wires'
  inductance across the supply.
- Fix: `.option gminsteps=100 method=gear` and a 10 ps print step in the shifter bench.

## Mismatch DNL missed through supply coupling
- Failed: DNL up to 0.880 LSB over 10 samples at tt (shifter 3), with the DAC alone well inside.
- Cause: the earlier lanes' lobes bouncing the supply while shifter 3 ramps (R11): with the bond
  wires cut to 1 pH every sample gave at most 0.341 LSB (scratch copy of the shifter bench).
- Fix: the supply decap (above); the run with the decap is in the results.

## Delays collapsed with the input switch on the drain side
- Failed: with the input switch moved between the output and the starving fingers (to end the
  burst drift), trig_rx's and the pulse generator's delays fell so far that the tt spectral peak
  went to 2358 MHz (scratch tx deck).
- Cause: the switch acts as a cascode. Its source, the fingers' drain, jumps to vdd less the
  switch's threshold (0.87 V at tt, 0.64 V at ss_cold) and takes about 0.45 of the output's charge,
  so with the old loads the output started near its trip point.
- Fix: 20 fingers (40 uA) instead of 40, and loads re-sized (MIM sides 2.65 and 2.61 um in
  trig_rx, 2.55 um in pgen). The burst drift fell to 0.17 to 0.60% at the five corners.

## The drain-side stage tracks the corners less well
- Failed: a trig_rx element at ss_cold takes about 1.43 times its tt delay (the old stage about
  1.2), so the ss_cold spectral peak fell from 569 to 501 MHz (still inside 400 to 900).
- Cause: once the output falls below the cascode level the fingers' drain joins the load and the
  ramp slows; at ss_cold the squaring inverter switches only near 0.5 V, inside that slow part.
- Tried: a high-trip squaring inverter (0.42/3), ratio unchanged (1.46); an nmos-threshold trip
  against gated vbp fingers, which tracked (1.11) but took at least 0.76 ns an element. Not
  adopted then; later the element moved onto pgen's trip with a local load (below).

## Uneven lane spacing
- Failed: lane spacings of 0.588 and 0.573 ns at tt (0.53 and 0.67 ns at the pulser gates at
  ff_cold with the earlier cells).
- Cause: the last trig_rx node drove only its tap buffer while the others also drove a stage
  input, and the middle tap's buffer is 3 ps faster.
- Fix: a dummy stage input on the last node and the second element's MIM 0.04 um smaller; the
  two spacings agree within 1.4% at tt, ss_cold and ff_cold. The nmos-trip elements (below) keep
  the dummy and take 0.06 um.

## The lobe bench did not predict the doublet's high band
- Failed: the lobe bench gave a 0.267 ns rise at ss_cold, the transmitter's lobes rose in
  0.225 ns, and a doublet built from the lobe-bench current predicted 18.2 dB of hf_rej_db against
  the transmitter's 15.5 dB.
- Cause: the lobe bench had no on-chip supply decoupling, so the supply bounced about 90 mV during
  the 8 mA lobe and slowed the lobe.
- Fix: the lobe bench carries the decap block, as the transmitter does.

## vgl pulled down about 5 mV a doublet
- Failed: dv_vgl_mv 4.98 at tt.
- Cause: the pull-down undershot vgl by about 0.1 V before the detector tripped, and the keepers
  then drew the gates' charge out of vgl.
- Fix: the detector against 30 uA (it trips earlier) and 34 pF on vgl; 7 pF more on vgh.

## The slow corners' 1.5 to 3 GHz rejection
- Failed: hf_rej_db 15.5 dB at ss_cold and 18.2 dB at ss_hot against the 20 dB row, with every
  lobe row met (`signoff sim signoff/mandop.toml tx --corner C --samples 0`).
- Cause: at the ss corners the lane spacing is about the lobe's width, so the lobe's first
  spectral sidelobe and the doublet's second maximum both fall near 2 GHz; and the current's rise
  is fastest in the cold, where the switch's gate window is about 17% narrower and the gate slew
  about 14% higher than in the heat.
- Tried: a slower fall (ff_cold fall reached 0.353 ns), a wider pull-up switch (rise worse), vgh
  moved by 0.1 V either way (little effect), the width within its row (15.5 to 17.4 dB, reshaped
  lobe, offline).
- Fix: a pole of 0.11 ns at each output, 3.9 pF of MIM across each termination resistor:
  hf_rej_db 22.0 dB at ss_cold and 25.5 dB at ss_hot, vpp 232 mV at ff_hot (tx bench, each
  corner).

## The lobe's rise cannot sit inside 0.24 to 0.36 ns at every corner
- Failed: with the lobe bench's decap the rise runs from 0.228 ns (ss_cold) to 0.335 ns (ff_hot)
  at 38 pull-up fingers, and no finger count puts all five corners inside the row (lobe bench,
  each corner, pull-up of 34 to 38 fingers):

  | pull-up fingers | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|
  | 34 | 0.255 | 0.366 | 0.355 | 0.374 |
  | 35 | 0.248 | 0.356 | 0.359 | 0.363 |
  | 36 | 0.241 | 0.347 | 0.370 | 0.353 |
  | 37 | 0.234 | 0.337 | 0.385 | 0.344 |
  | 38 | 0.228 | 0.328 | 0.403 | 0.335 |

- Cause: at ff_cold the rise grows with the pull-up current: the gate overshoots the clamp and the
  current creeps up a soft top, so the 90% point comes late; everywhere else more current gives a
  faster rise.
- Fix: once vgh was fed 5 uA through a doubled replica (for its settling), the gate's top moved
  and ff_cold no longer creeps; 36 fingers of 0.986/0.5 give a rise of 0.244 ns (ss_cold) to
  0.354 ns (ff_hot), inside the row with 4 to 6 ps of margin at the two ends. A slew that tracks
  the switch's gate window (from the vgh - vgl replica difference) would widen that margin.

## Minimum squaring inverters spread the lanes apart
- Failed: the sigma of the difference between two shifters' code-8 delays was 27 to 40 ps over
  10 mismatch samples at tt (4 to 6% of the 0.62 ns lane offset), each shifter's own sigma 65 to
  81 ps (`signoff sim signoff/mandop.toml shifter --corner tt --samples 10`, and a scratch deck
  that reproduces its samples with all three shifters at code 8).
- Cause: a 0.65/0.15 nfet has a threshold sigma near 32 mV, and on ramps of about 0.5 mV/ps each
  squaring inverter moved by 25 to 36 ps. On a falling ramp the pfet sets the trip, and one sigma
  on the pfet moved the delay about ten times more than on the nfet (one-sigma gate offsets, one
  device at a time, in nominal runs).
- Tried: 2/0.5 and 4/0.5 inverters, which brought the difference only to 21 to 26 ps and moved
  the trip low.
- Fix: squaring inverters of a 1/0.5 nfet and a wide 8/0.5 pfet, the local diode at 8/16, the
  first output inverter doubled, MIM loads retuned to 3.2 um: differences 18 to 21 ps (2.9 to
  3.4% of tau0). About 67 ps of each shifter's sigma is common to the three and moves only the
  latency; the bias's small vbp diode is the likely source (estimate, not simulated).

## Ten mismatch samples could not judge one change
- Failed: the larger local diode alone showed no gain over 10 samples.
- Cause: a sigma from 10 samples is good to about 23%.
- Fix: devices were ranked by one-sigma gate offsets in nominal runs, then the result checked on
  the 10 fixed-seed samples.

## Shifter bench runs stopped at tt once the decap and the new stages were in
- Failed: in the whole `signoff run`, 19 of the 48 runs of the shifter bench at tt, and runs in 5
  of its 10 mismatch samples, stopped with "timestep too small, trouble with node vddi" at their
  first time points; the ss_cold and ss_hot runs and every tx, lobe and bias run finished.
- Cause: each code's run restarts from an operating point with the decap's capacitance between
  two lossless 1 nH bond wires; the old decap's 10/10 fingers failed the same way (scratch clone).
- Fix: the shifter bench gives each bond wire its own 50 mohm, far below the decap's 0.96 ohm
  damping resistor; DNL 0.23 LSB and xtalk 0.13 LSB at tt
  (`signoff sim signoff/mandop.toml shifter --corner tt --samples 0`).

## Termination layout: one resistor missing from the drawn cell
- Failed: `signoff extract signoff/term.toml term` found one res_generic_po of two; the GDS held
  only the first resistor's instance.
- Cause: Magic's device generator, called with the box over an instance that it had drawn,
  made no second instance and raised no error.
- Fix: the termination's script clears the selection and puts the box far from the cell before
  each generator call, and stops when the named instance is not there.

## Termination layout: the MIM is wider than its generator draws
- Failed: the 44 x 44 um MIM across each resistor is over the generator's 30 um limit, and a 2 x 2
  array left its second column's top plates unreached: the column between holds the bottom plates'
  via3 strip on metal4.
- Fix: four 22 um units in one column a side (the same 3.9 pF), their top plates joined by a
  metal4 strap down the column's free edge; the schematic carries the four units.

## tx bench time went to the 10 ps maximum step between doublets
- Failed: a tx run took 206 s at ff_cold and 224 s at tt (schematic, one run alone); the 45 tx
  runs were most of CI's 231 CPU-minutes.
- Cause: nine tenths of each 100 ns period is idle, and the 10 ps maximum forced 10 ps steps there.
- Tried: a 50 ps maximum with the default truncation tolerance: 83 s, but drift_pct read 1.52%
  against 0.002% (ff_cold): the edges were under-sampled.
- Fix: a 50 ps maximum with trtol 1, so the truncation error sets the step on the edges: 97 s at
  ff_cold, 70 s at tt, every figure within 1% of a run at a quarter of the step (the review
  table, R13).

## Pulser layout: finger pitch, doubled via cuts, via overlap
- Failed: the first LVS found 91 devices and 88 nets: the rows assumed a finger pitch of
  0.33 um + l, where the generator draws 0.79 um at l 0.5. Fix: each row gives its pitch (0.48 or
  0.79 um).
- Failed: 1,200 KLayout via.2 errors on the buses. Cause: where one large via1 area meets a
  generated device, Magic writes its cuts twice, half a pitch apart. Fix: single-cut vias on a
  0.6 um pitch, and buses that abut the side straps so that no two via grids overlap.
- Failed: Magic via.5a at 7,536 stripe vias and KLayout m2.5 at the gate vias: a 0.26 um via1 on
  the generator's 0.23 um metal1 stripe has no full metal1 overlap. Fix: a 0.26 x 1.0 um metal1
  pad around each stripe's vias, and single cuts at the gate bar.

## Extracted pulser: 15 fF on the switch gate slows the lobe's edges
- Failed: with the pulser extracted, the lobe bench (`signoff sim` on a scratch copy of
  mandop.toml, the pulser alone extracted) gave lobe_fall 0.366 to 0.393 ns at tt, ss_hot, ff_cold
  and ff_hot (row 0.36), lobe_rise 0.378 ns at ff_hot, and at ss_hot a width of 0.541 ns and
  2.21 pC (rows 0.576 ns, 2.3 pC); the schematic meets them all.
- Cause: about 15 fF of layout capacitance on g, most of it the generator's own switch fingers
  (about 5 fF of poly over field, and coupling to its contacts); deleting only g's capacitors
  from the extracted netlist gave back 2.76 pC and the schematic's edges. Moving the switch row's
  buses 0.5 um further out gained 2 fF.
- Fix: in the pulse generator's drive, which must slew the larger gate (see below).

## Pulse generator layout: opens, spacing and the first extracted width
- Failed: fingers open in LVS: each edge of a 0.26 um via box was rounded on its own, so at
  half-grid centres the box shrank to 0.255 um and Magic wrote no cut. Fix: the centre is snapped
  to the grid first.
- Failed: met1.2 and met2.2 at 0.12 um between the source and drain via pads of single 0.15 um
  fingers (0.44 um stripe pitch). Fix: 0.26 x 0.32 um pads, the straps ending 0.13 um past the
  stripe.
- Failed: capm.2b and capm.11: the via3 on the MIM's top-plate strap sat 0.8 um from the bottom
  plate. Fix: 1.6 um of clearance and a keep-out for other metal3.
- Failed: met3.6 minimum area on port spines that touch one track. Fix: spines at least 1 um long.
- Failed: the first extracted pulse was 3.1 ns wide at tt: every net ran to a spine column at the
  cell's right edge, 20 to 60 fF a net (37 fF on s). Fix: spines beside their straps, mirrored p
  rows, the delay stage and the detector in rows of mixed wells, shared tracks: 0.93 ns at tt
  (pgen_cell bench, extracted).
- Failed: the width still missed extracted (0.91 to 1.08 ns against 0.576 to 0.864 at tt,
  ss_cold and ff_hot, `signoff run signoff/pgen.toml`): added capacitance in the schematic moves
  it by 37 ps/fF on s1 (the trip node, pulled up by XP3P), 27 ps/fF on s, 26 ps/fF on det2
  (ss_cold, pulled up by the 0.42 um XT2P) and -22 ps/fF on sn; the layout leaves 6.2, 5.8 and
  5.9 fF on s1, s and det2. Fix: the circuit re-centred on its extracted netlist (below).

## Pulse generator re-centred on its extraction
- Failed: with the pulse generator, pulser and termination extracted, the lobe bench gave widths
  of 0.845 to 1.083 ns, rises of 0.356 to 0.533 ns and falls of 0.409 to 0.475 ns over the five
  corners (rows 0.576 to 0.864 and 0.24 to 0.36).
- Cause: the trip and buffer logic was weak for its drawn loads (about 20 fF of wiring on e1 and
  on e), det2 armed the pull-down late at ss_cold through the 0.42 um XT2P, and the driver's
  currents were sized for the schematic's gate load (the drawn pulser adds 15 fF on g, the
  generator's own output about 28 fF).
- Fix: a 2 um MIM (the generator draws none smaller) with 24 starving fingers (48 uA); the trip
  pull-up at 9 fingers, XP4N and the NAND's bd pfet doubled, the e1 and e buffers at 2/4 and
  6/12 um, XT2P at 1 um; pull-up 52 and pull-down 51 fingers (about 250 uA each), clamp tail 30
  fingers, detector pfet 9 fingers. Lobe bench, extracted: widths 0.631 to 0.808 ns, rises 0.244
  to 0.347, falls 0.307 to 0.344 (`signoff sim signoff/mandop.toml lobe --corner C`).
- The pulse generator's schematic alone now gives widths of 0.47 to 0.52 ns (pgen_cell bench,
  `--schematic`): it is centred on its drawn wiring and is simulated extracted.
- Failed on the way: hf_rej_db fell to 19.2 dB at ss_cold when the lobe was longest there
  (0.82 ns) with the fastest edges, a sidelobe near 1.7 GHz entering the 1.5 to 3 GHz band. Fix:
  the doubled trip logic shortened the ss_cold width; 21.4 dB.
- Failed on the way: removing the gate's undershoot made vgl worse (a 12-finger detector pfet gave
  1.79 mV a doublet): the keepers then sink the gate's overshoot into vgl. Fix: 9 fingers,
  1.05 mV at ff_hot.
- Failed on the way: XDP moved to the vdd side of XDSP halved the pull-up current; the cause was
  not found and the change was dropped.
- Watch: the lobe's current creeps up in its last 7% (the pulser's mirror), so the rise at ff_cold
  depends on the width: about 0.245 ns below 0.78 ns of width, about 0.27 ns above.

## Shifter layout: channel wiring slowed the delay by 46%
- Failed: the first cut gave 3310 ps at code 8 at tt extracted against 2274 ps on the schematic
  (shifter_cell bench).
- Cause: 10 to 17 fF of wiring on na, nc, nb and no1: 10 um stubs down to a channel under the
  10.6 um decoupling device, metal3 jumpers, and parallel stubs (4 fF from na to am).
- Fix: the stage nets on metal2 strips through the contacts, each MIM over its starving device,
  stage b mirrored under stage a, the decoupling device out of the stage row: 5.0 to 6.6 fF on
  those nodes.

## Shifter layout: the extracted code-8 delay over its row at ss_cold
- Failed: 3946.6 ps against 3480 ps at ss_cold (`signoff run signoff/shifter.toml`); in the
  transmitter's shifter bench at tt the step became 36.1 to 36.7 ps against 30.2 to 30.6 on the
  schematic.
- Cause: about 24 fF that the schematic lacks on the starved nodes and the squaring inverters'
  outputs, at 25 to 30 ps/fF; half of it does not depend on the wiring (1.47 fF from each MIM's
  top plate to its bottom plate, and the devices' own couplings).
- Fix: load MIMs of 2.6 um in place of 3.2 um: 2293, 3322 and 1923 ps at tt, ss_cold and ff_hot
  extracted; the transmitter's shifter bench with the shifters extracted at tt gave steps of 29.8
  to 30.2 ps and DNL 0.23 LSB (the drawer's scratch configuration).

## Shifter layout: latch-up tap distance, and a cell bench that measured nothing
- Failed: Magic's full rules flagged LU.2 on the 92 um decoupling device and LU.3 on the bit
  switches. Cause: taps only at the ends of long rows. Fix: a p-tap strip along the device and
  n-taps between the switch groups.
- Failed: the first cell-bench runs printed `delay8_ps = nan`: three inverters in the input
  buffer made `in` fall. Fix: two.

## The drawn termination left its substrate and dummy strips floating
- Failed: with the termination extracted, every operating point of the shifter bench met a
  singular matrix at the termination's substrate node; gmin and source stepping failed and
  ngspice fell back to a transient operating point (the lobe and tx benches the same).
- Cause: a cell with no MOS has no substrate tap, so Magic's substrate node and the floating poly
  dummy strips were joined to the rest by capacitors only.
- Fix: the termination gains a vss port on a substrate tap strip, and its dummy strips are
  res_generic_po with both ends on vdd (LVS drops them as shorted).

## Shifter delays moved 3.5 ps with the operating point's path
- Failed: the same shifter bench at tt gave 7.8016 and 7.8051 ns for shifter 1 at code 1 with two
  operating-point methods (fixed gmin stepping then source stepping, against dynamic gmin
  stepping), a tenth of an LSB; codes 0 and 2 agreed within 0.05 ps (scratch runs of the bench's
  deck with all four drawn cells extracted).
- Cause: the local bias vbs sits on 34 uS, and the default reltol of 1e-3 accepts a solution
  0.8 mV off; one path stopped 0.19 mV away.
- Fix: the shifter bench runs at reltol 1e-4: both paths then agree within 0.15 ps, and with
  dynamic gmin stepping (the default) it costs no more time than before.

## The planted DAC fault stopped being a fault once the shifter was drawn
- Failed: in the first clean-clone CI run with the drawn blocks, the shifter_dac_swap fault gave
  no value: its patch changed cells/shifter.spice alone, and signoff refused the unchanged
  extracted shifter as no extraction of the patched schematic.
- Fix: the patch makes the same slip in the layout script (the bit 1 and bit 2 switches' gates
  trade tracks, so LVS still matches) and the fault rebuilds the drawn shifter; a scratch run of
  the shifter bench at tt with it applied gave monotonic 0 and DNL 4.3 LSB.

## The same layout gave different figures from one build to the next
- Failed: two clean-clone CI runs of the same design (commits 75bb759 and 8634e5b, which differ
  only in documents and the fault) gave vpp 230.91 against 231.01 mV at ff_hot, shifter DNL
  0.2334 against 0.2307 LSB at tt and burst_drift_pct 0.207 against 0.176%; a row near its limit
  (the lobe's rise at ss_cold, 0.244 against 0.24 ns) could have flipped.
- Cause: Magic writes the extracted lines in a different order on each build; the folded
  netlists held the same devices and capacitor values, and ngspice's results follow the order of
  its matrix.
- Fix: layout/fold.py sorts Magic's lines and fixes each folded device's orientation by its nets'
  names: two full rebuilds now give byte-equal netlists (and a unit test shuffles its input).

## Model: lobe spreads drawn apart from the lane timing
- Failed: the first cut of the model drew each unit pulser's height, width and timing from the
  whole spread of its seeded lane runs, apart from the lane timing and from the other units. At
  ff_hot its 10,000 draws gave a vpp sigma of 18.8 mV and a yield of 90.7% (model bench run by
  hand, 12 seeds), where ten mismatch samples of the transmitter gave 9.6 mV (tx bench, ff_hot,
  extracted, `signoff sim ... --samples 10`).
- Cause: the bias is common to every lane. A bias draw that raises vbn shortens the taps and the
  shifters' delays and also the pulse generators' widths, so the lobes' overlap holds; drawn
  apart, these parts added.
- Fix: the bias is the first instance of the lane and timing decks, so one seed gives both runs
  the same bias draw (an operating-point check gave equal vbn, vpg and vgl in two decks of the
  same seed). Each lane run carries two units on the same bias, whose difference gives a unit's
  own spread; the rest is drawn jointly with the lane times. On the same runs the ff_hot vpp
  sigma became 15.4 mV and the yield 94.5%.

## Jitter over its stretch target
- Failed: the jitter estimate from .noise is 4.2 ps rms at tt for the worst lane at default
  codes (model bench by hand), against the stretch row's 1.5 ps.
- Cause: the white drain noise of the starving devices integrated over their ramps. Each shifter
  ramp (about 36 uA for 1.2 ns) gives 2.2 to 2.7 ps and each trig_rx element 1.6 to 1.7 ps; the
  shared bias nodes add 1.4 to 2.9 ps and the inverters under 0.7 ps (estimate at code 0).
- Not fixed: the ramp's jitter falls as the square root of its current for the same delay, so
  1.5 ps needs roughly eight times the starving current and capacitance in every ramp. The row
  is a stretch row and gates nothing.

## Jitter by stage
- Where the missed jitter row comes from (model, estimate from .noise): each stage's rms jitter
  and its share of its lane's variance, for lane 3, the worst lane at both corners, at the
  default codes. Run: `make jitter` (the model bench through `signoff sim` at tt and ff_cold,
  drawn blocks extracted; `python3 model/jitter.py table` reads its model.json). Outputs inside
  the drawn cells carry Magic's net names. The shared bias nodes add coherently over the lane's
  ramps and stay one row.

| block | stage | output | tt, lane 3: rms (ps) | share (%) | ff_cold, lane 3: rms (ps) | share (%) |
|---|---|---|---|---|---|---|
| xrx (trig_rx) | inverter 1 | xrx.r1 | 0.074 | 0.0 | 0.077 | 0.0 |
| xrx (trig_rx) | inverter 2 | xrx.a | 0.014 | 0.0 | 0.009 | 0.0 |
| xrx (trig_rx) | ramp 1 | xrx.e1a | 1.695 | 16.2 | 1.613 | 8.3 |
| xrx (trig_rx) | inverter 3 | xrx.e1d | 0.191 | 0.2 | 0.462 | 0.7 |
| xrx (trig_rx) | inverter 4 | xrx.e1e | 0.022 | 0.0 | 0.014 | 0.0 |
| xrx (trig_rx) | inverter 5 | xrx.b | 0.009 | 0.0 | 0.005 | 0.0 |
| xrx (trig_rx) | ramp 2 | xrx.e2a | 1.684 | 16.0 | 1.606 | 8.3 |
| xrx (trig_rx) | inverter 6 | xrx.e2d | 0.187 | 0.2 | 0.448 | 0.6 |
| xrx (trig_rx) | inverter 7 | xrx.e2e | 0.022 | 0.0 | 0.014 | 0.0 |
| xrx (trig_rx) | inverter 8 | xrx.c | 0.010 | 0.0 | 0.006 | 0.0 |
| xrx (trig_rx) | inverter 9 | xrx.t3n | 0.008 | 0.0 | 0.004 | 0.0 |
| xrx (trig_rx) | inverter 10 | t3 | 0.011 | 0.0 | 0.007 | 0.0 |
| xs3 (shifter) | ramp 1 | xs3.a_1862_3518_ | 2.145 | 25.9 | 3.059 | 30.0 |
| xs3 (shifter) | inverter 1 | xs3.a_2936_3718_ | 0.083 | 0.0 | 0.071 | 0.0 |
| xs3 (shifter) | ramp 2 | xs3.a_3882_1264_ | 2.070 | 24.2 | 2.944 | 27.8 |
| xs3 (shifter) | inverter 2 | xs3.a_4956_1264_ | 0.085 | 0.0 | 0.078 | 0.0 |
| xs3 (shifter) | inverter 3 | xs3.a_5892_1264_ | 0.021 | 0.0 | 0.019 | 0.0 |
| xs3 (shifter) | inverter 4 | s3 | 0.013 | 0.0 | 0.008 | 0.0 |
| xg3 (pgen) | inverter 1 | xg3.a_540_15824_ | 0.030 | 0.0 | 0.014 | 0.0 |
| xg3 (pgen) | inverter 2 | xg3.a_588_15912_ | 0.036 | 0.0 | 0.023 | 0.0 |
| bias | shared nodes |  | 1.744 | 17.1 | 2.744 | 24.2 |
| lane | total | | 4.211 | 100 | 5.583 | 100 |

- Reading: the four starved ramps give 82% of the variance at tt and 74% at ff_cold, the shared
  bias nodes 17 and 24%, the 16 inverters under 1.5%. The shifter's two ramps are the largest
  shares at both corners, and grow from 2.1 to 3.0 ps each at ff_cold while trig_rx's stay at
  1.6 to 1.7 ps.

## Model records: the timing run ended before lane 3 at a low reference
- Failed: `make records` at iref 16 uA stopped at ss_cold with "no crossing after the trigger":
  lane 3's shifter output switches 5.4 ns after the trigger at 20 uA and about a quarter later at
  16 uA, past the end of the 12 ns timing run.
- Fix: the timing deck runs to 16 ns, as the lane deck does.

## The width-capacitor fault is caught at one corner only
- Failed: the planted circuit fault (tests/faults/pgen_width_cap.patch, the pulse generator's
  width capacitor at half its area in the schematic and the layout script) shortens the lobe by
  7 to 15% over the corners, inside the lobe_fwhm row's +-20% window everywhere but ss_hot, where
  it gives 0.5726 ns against the 0.576 ns floor (lobe bench, extracted pgen, scratch copy with the
  patch). lobe_charge never catches it (2.389 pC against 2.3 at ss_hot).
- Cause: the width is C V / I with the layout's 6 fF beside the 8 fF MIM, so halving the MIM
  takes 29% of the capacitance and less of the width, which also holds the edges.
- Kept as it is: the fault is caught, and its margin (3.4 ps at ss_hot) is the reason to rerun it
  on every landing. It moves the model's figures: model peak 605 MHz without it and 629 MHz with
  it at tt (the transmitter 608 and 631 MHz), 566 and 578 MHz at ss_hot (569 and 580 MHz), from
  the model bench run by hand on the scratch copy.

## Model doublet file: its time axis was shifted by the trigger's time
- Failed: the first datasheet plot of the model against the transistors showed the model's
  doublet flat at zero over the window; doublet_model.dat of the CI run of a297b28 had its time
  axis shifted by about 10 ns.
- Cause: the model's times are already measured from the trigger's 50% crossing, and the bench
  subtracted the transmitter run's trigger time from them again. The figures were not touched:
  they come from the spectra and the waveform itself, not from this file.
- Fix: the file keeps the model's own times; the datasheet's waveform panel comes from a model
  bench run at tt after the fix.

## The termination's figure left out its contact heads
- Failed: the termination read 50.0 ohm at tt and 54.6 at ss_cold, the body alone. The kit's
  res_generic_po model is rp1 l / w plus its `r` parameter, and Magic extracts the body between
  the contact rows, so neither view held the 35 poly contacts at each end (rcp1 each: 145.28 ohm
  at tt, 61.28 with res low, 213.88 with res high).
- Fix: each resistor carries `r={2*rcp1/35}`, which the corner's r+c file evaluates, and
  layout/fold.py copies the schematic's `r` onto the extracted resistor of the same nets and
  size (a resistor left without one stops the folding). LVS passes with it, since resistor
  values are not compared. The damping resistor of the decap carries its 734 contacts a head the
  same way, with its body cut from 5 to 2.5 um (sizing script) for 0.88 ohm in all at tt,
  against 0.92 for a Q of 2 (0.96 before, body alone). Note that the kit's model applies the
  body's temperature coefficient to `r` as well.
- Still missed: the term bench (extracted, five corners) gives 58.3 ohm at tt, 66.1 at ss_cold,
  73.9 at ss_hot, 44.5 at ff_cold and 49.7 at ff_hot against 41 to 61. The body runs 0.824 to
  1.216 times its tt value from ff_cold to ss_hot, which fills the window to within 1%, and the
  heads add four times more at ss than at ff, so no body holds both ends unless each head has
  about 564 contacts (a resistor near 190 um wide). Re-sized bodies only move the miss (term
  bench, schematic): 12 x 10.4 um gives 37.8 to 64.0 ohm, 24 x 22.8 um 39.5 to 62.3 ohm, 12 x
  11.3 um 40.8 to 68.5 ohm. A 50 ohm total at tt (12 x 10.4 um) would also take vpp at ff_hot from
  238.7 mV to about 219 mV, so the one square stays until the lane timing gives the fast corners
  their margin.

## The shaping capacitor removed the back-termination in band
- Failed: the port bench (an .ac run of each output through its bond wire, transmitter idle,
  drawn blocks extracted) gives 3.53 dB (ss_hot) to 6.30 dB (ff_cold) of return loss against
  50 ohm from 400 to 900 MHz, 4.79 dB at tt, against the 10 dB row.
- Cause: the 3.9 pF across each resistor, with the pad and the two idle pulser drains, is
  about 40 ohm of reactance at 900 MHz.
- Not fixed yet: without the capacitor the port gives 22.2 dB at tt and 14.3 dB at ss_hot, and
  with 1.35 pF 12.1 dB at tt and 9.4 dB at ss_hot (port bench, schematic). The capacitor gives
  the slow corners about 6.5 dB of their 1.5 to 3 GHz rejection (hf_rejection, 20 dB), so it can
  shrink only once the lobe edge tracks the switch's window over the corners.

## Whole pulse generators as dummy loads kicked the bias
- Failed: the two dummy pulse generators on shifters 1 and 3 fired into 5 fF on every trigger,
  drawing about 20 uA and adding two sets of kicks on vgl, vgh, vdn and vpg.
- Fix: a dummy is the pulse generator's input squaring pair (cells/pgen_load.spice), the load
  that the shifter sees. Power at tt fell from 0.699 to 0.633 mW (tx bench, extracted), and vgh
  moves 0.52 to 0.80 mV a doublet at the five corners (it missed at three), vgl 0.52 to 1.09 mV
  (1.06 to 2.69 before; bias bench, extracted).

## Bias movements at a quarter of the bench's step
- Checked: the bias bench's movement figures rest on a 0.5 ns largest step and the default
  trtol. At tt with the step at 0.125 ns (`signoff sim signoff/mandop.toml bias --corner tt --at
  tmax=0.125e-9`, drawn blocks extracted) they read vbn 0.1535, vbp 0.397, vdn 0.1761, vpg
  1.5386, vpc 3.475, vgl 0.6295 and vgh 0.696 mV, against 0.1567, 0.398, 0.1766, 1.5255, 3.476,
  0.6269 and 0.696 mV at 0.5 ns: within 2%, so the step stays.

## vpg kicked by the mirrors entering saturation
- Failed: vpg moves 1.16 to 1.97 mV a doublet (bias bench, extracted). A waveform of the bias
  bench at tt (schematic) shows vpg rising by 0.58 mV during lane 1's lobe and 1.16 mV during
  lane 2's, then returning to its level once the switches are off: each mirror leaves triode
  (its drain y idles at vss) for saturation while its lobe flows, so its channel gives back about
  a third of its gate charge, and y's 0.25 V rise couples through the gate-drain overlap.
- Tried: a MIM from vpg to the pulse generator's e (which falls for the pulse), to take the same
  charge back as the lobe starts. At tt (bias bench, schematic; 1.18 mV without it) 53 fF gave
  1.23 mV and 100 fF 2.42 mV: e falls about 0.2 ns before the current rises and rises before it
  falls, so the two charges miss each other in time and the sum swings both ways.
- Open: a cancelling charge must follow the lobe current itself, such as a dummy mirror of the
  same gate area that enters triode as the real one leaves it; it stays listed with its figures.

## Lane spacing and lobe width from unlike timing elements (R22, R34)
- Failed: at the fast corners the lobes grew while trig_rx's taps drew together (taps 523 to
  571 ps apart, lobes 0.75 to 0.81 ns wide), so vpp sat 5% over its row at ff_hot (230.9 mV).
- Cause: the lobe width is a ramp from vdd to an nmos threshold against a current load (pgen); the
  tap interval was a ramp to an inverter's midpoint, which follows the pmos threshold. Delays from
  `make elements` (sizing/element.sp through sizing/element.toml: the locked corners and the
  supply crossings, drawn blocks extracted, each tap on 10 fF and a shifter's input), in ps and as
  a ratio to tt:

  | corner | (a) midpoint | (b) gate pulse | (b) lobe FWHM | (c) trip, vbp load | (d) trip, local load |
  |---|---|---|---|---|---|
  | tt | 596, 1.000 | 709, 1.000 | 677, 1.000 | 1209, 1.000 | 605, 1.000 |
  | ss_cold | 851, 1.429 | 677, 0.955 | 718, 1.061 | 1275, 1.054 | 674, 1.114 |
  | ss_hot | 677, 1.136 | 710, 1.000 | 614, 0.907 | 1221, 1.010 | 644, 1.064 |
  | ff_cold | 561, 0.942 | 760, 1.071 | 800, 1.182 | 1216, 1.005 | 588, 0.972 |
  | ff_hot | 521, 0.875 | 885, 1.248 | 745, 1.101 | 1247, 1.032 | 601, 0.995 |
  | ff, 85 C, 1.62 V | 473, 0.795 | 651, 0.917 | 530, 0.783 | 1032, 0.853 | 530, 0.876 |
  | ss, -40 C, 1.98 V | 748, 1.256 | 777, 1.095 | 830, 1.227 | 1407, 1.163 | 694, 1.147 |

  (a) trig_rx's former tap interval (sizing/element_mid.inc); (b) the pulse generator's gate pulse
  at the middle of vgl and vgh, and the FWHM of its pulser's current into 50 ohm; (c) pgen's trip
  against 20 gated vbp fingers, 40 uA into 20 fF (sizing/element_vbp.inc); (d) trig_rx now.
- Fix: each trig_rx element ends in pgen's trip (a 2/0.15 nfet against 9 gated pull-up fingers of
  1/0.5) on a local pm at pgen's 5 uA a finger; the ramp node carries 43 fF of MIM and 76 starving
  fingers (152 uA). tx bench, drawn blocks extracted, before and after (vpp mV, peak MHz, lf_rej
  and hf_rej dB, drift and burst_drift %, power mW):

  | corner | before | after |
  |---|---|---|
  | tt | 277.5, 607, 33.1, 24.0, 0.017, 0.16, 0.699 | 278.4, 604, 33.1, 23.8, 0.016, 0.17, 0.720 |
  | ss_cold | 314.9, 483, 29.9, 21.5, 0.067, 0, 0.619 | 308.1, 562, 32.1, 21.9, 0.007, 0.53, 0.636 |
  | ss_hot | 304.4, 568, 32.3, 24.4, 0.005, 0.18, 0.611 | 299.8, 587, 32.7, 24.8, 0.014, 0.34, 0.630 |
  | ff_cold | 240.2, 590, 31.5, 26.9, 0.015, 0.17, 0.808 | 245.9, 580, 31.4, 24.9, 0.033, 0, 0.831 |
  | ff_hot | 230.9, 612, 32.2, 24.9, 0.055, 0.33, 0.844 | 253.7, 580, 32.0, 24.9, 0.022, 0.17, 0.867 |
  | ff, 85 C, 1.62 V | 233.9, 736, 37.9, 19.5 (doc/crossings.md) | 246.7, 699, 36.9, 24.9, 0.064, 0.14, 0.605 |
  | ss, -40 C, 1.98 V | 316.0, 501, 30.0, 19.97 (doc/crossings.md) | 310.0, 523, 30.2, 22.0, 0.004, 0.19, 0.863 |

  Eight fixed-seed samples at ss_cold: peak 505 to 611 MHz, vpp 278.7 to 312.7 mV. 5 fF more on
  each ramp node moves the tt peak from 604 to 587 MHz (607 to 547 before, R19). The shifters at
  tt: steps 29.9 to 30.2 ps, DNL 0.216 to 0.230 LSB, xtalk 0.010 to 0.110 LSB.
  The model bench (10,000 draws): yield 99.94% at ff_hot (95.33% before) and 97.35% at ff_cold
  (96.47%), jitter 3.61 and 5.24 ps; the other corners were not rerun.
- Left: the lobe is 8 to 17% wider cold than hot at one process (the switch's gate window, not
  the generator's pulse), which no element here follows, so ff_cold keeps the largest width over
  spacing. The ramp's MIM moves with the cap corner (11.5%), while the wiring that dominates pgen's
  width node is a fixed figure in its extracted netlist (R30).

## An nmos trip against vbp fingers took 1.2 ns an element
- Failed: (c) above, 1.21 ns at tt; 0.82 ns with 160 uA into 34 fF.
- Cause: a 1/0.5 pfet at vbp passes 2 uA and its own drain loads the trip node, so the node rose at
  about 2.5 V/ns whatever the finger count: the trip and its inverters took 0.4 to 0.5 ns.
- Tried: a 1/0.15 pull-up on vbp, fast (0.44 ns an element) but following the short channel's
  threshold rather than vbp's diode: 1.20 times its tt delay at ss_hot and 0.88 at ff_cold. A
  vss-gated pmos cascode under the pull-up: its source leaked to 0 V between edges and recharged at
  the pull-up's rate. The gate switch as that cascode: the pull-up's drain idled at vdd and its
  charge tripped the stage early.
- Fix: a local pm, 10 uA from five vbn fingers into two pull-up fingers behind a vss-gated
  cascode, as pgen's pm is built, with 3.4 pF of nfet gate; the trip node now rises in about 0.1 ns.

## The element bench loaded one tap with the pulse generator
- Failed: two equal elements gave tap intervals 7 ps apart.
- Cause: the pulse generator's input hung on tap 1 of the trig_rx under test.
- Fix: the pulse generator has its own trig_rx and a shifter-like inverter pair.

## The second nmos-trip element ran 1.3% slower
- Failed: taps 601.1 and 608.7 ps apart at tt in the tx bench (pulser gates 605.1 and 617.5 ps;
  the former cell 598.6 and 604.8 ps) with equal MIMs.
- Cause: in part the first element's pull-up lowering pm for the second: 14, 9.3 and 7.1 ps of
  difference with 1.7, 3.4 and 6.8 pF on pm (element bench); the rest is not separated.
- Fix: element 2's MIM 4.44 um instead of 4.5: taps 601.0 and 601.7 ps, pulser gates 604.6 and
  610.3 ps; t3 - 2 t2 + t1 within 0.6 to 3.7 ps at the seven corners of `make elements`.

## The jitter estimate found no path through the nmos trip
- Failed: the model bench stopped at ff_hot and ff_cold: "no path of inverters and ramps from in
  to t2".
- Cause: the estimate walks trig_rx's netlist by inverters and starved ramps, and the element now
  ends in an nfet against a gated current load.
- Fix: a trip step (model/jitter.py), taken as an inverter whose input is held at its trip, with
  the load's gate switch held on; two known-answer tests in tests/test_jitter.py.

## The drawn trig_rx ran half as slow again as its schematic
- Failed: tau0 1350 ps at tt extracted, against 606 ps from the schematic, with the ramp and trip
  devices placed after the 76 starving fingers in the n row and after the 20 pull-up fingers in the
  p row.
- Cause: the trip nodes e1s and e2s ran 45 um between the rows (14.6 fF each, 3.2 fF of it to the
  ramp node); the 45 uA trip load charges them, so their wiring weighs as much as the MIM does.
- Fix, in part: the ramp and trip devices stacked at the left of both rows: 931 ps at tt. Moving
  the starving fingers beside the input switch as well (e1q short) gave 978 ps, so that is not the
  rest; still open, the tau0 row is missed (875 to 1105 ps over tt, ss_cold and ff_hot). With it
  extracted the tx bench at tt peaks at 465 MHz instead of 601 and its burst drift is 1.08%,
  over the 1% row.

## The model's vpp sigma against 40 transistor samples at ff_hot
- Checked: `signoff sim signoff/mandop.toml tx --corner ff_hot --samples 40` (drawn blocks
  extracted, trig_rx schematic on the nmos trip, fixed seeds) gives vpp 236.1 to 294.2 mV, mean
  261.1 mV and sigma 12.7 mV (a 95% interval of about 10.4 to 16.3 mV for 40 samples), peak 527
  to 628 MHz with a sigma of 24.3 MHz, a well-formed doublet and at least 17.9 dB of 50 MHz
  rejection in every sample. The model bench at ff_hot on the same circuit (10,000 draws, run by
  hand before the CI run) gives a mean of 259.2 mV and a sigma of 13.7 mV, so its vpp_3sigma of
  218.0 mV sits 5 mV under the samples' 223.0 mV: the model is a little pessimistic there, and
  within the samples' interval.

## The DAC unit's model bin failed the model's own check at ss
- Failed: with the BSIM4 parameter check on (signoff runs it off), the shifter's operating point
  stopped at ss_cold and ss_hot on "Fatal: Pclm = -0.00876203 is not positive" for the 1/8 um
  units (bin 25 of the kit's pfet_01v8, w 1 to 3 um, l 8 to 20.2 um); the ss figures rested on
  that bin.
- Cause: the bin's Pclm is 0.2212 - 2.163e-7 / Weff (Weff in metres), zero at Weff = 0.978 um.
  The ss corner's active-area offset leaves 0.940 um of a 1 um finger (0.985 um at tt, where Pclm
  is 0.0017). Bin 33 (w 0.55 to 1 um) does not help: a 1 um unit is always in bin 25.
- Fix: units of 1.1/8 um (Pclm 0.0220 at tt, 0.0133 at ss, 0.0299 at ff), the narrowest width on
  a 0.1 um grid that keeps Pclm above zero at every corner. The shifter's check runs at the five
  locked corners (`make tables`, build/sizing/modelcheck/) give no message for the base or the
  bits, and neither does the folded extraction; the one message left is a warning at ff on the
  code inverters' 0.65/0.15 nfet (bin 40, Eta0 = -0.033), which stops nothing. A unit alone at
  0.9 V of drain carries 68.1 nA against 67.4 at tt (the kit's narrow-width terms make the current
  nearly independent of w from 1 to 1.4 um; the 54 nA of the sizing script is the W = 5 um
  table's density); its current error falls from 3.1 to 3.0% (8.8 um^2); L stays 8 um, so the
  row keeps its 9 um pitch.
- Figures, before and after (shifter bench, drawn blocks extracted; ranges over the three
  shifters): at tt, step 29.87-30.25 and 29.54-29.89 ps, DNL 0.218-0.229 and 0.214-0.227 LSB,
  xtalk 0.004-0.121 and 0.012-0.126 LSB; over 4 samples at tt, DNL 0.223-0.292 and 0.220-0.298
  LSB, monotonic in every sample; DNL 0.201-0.213 and 0.207-0.218 LSB at ss_cold, 0.210-0.213 and
  0.210-0.217 LSB at ss_hot, monotonic at both. The mean step at ss_cold went from 42.5-42.8 to
  40.7-40.9 ps and the delay at code 8 there from 3322 to 3207 ps (`signoff run
  signoff/shifter.toml`; 2293 and 2270 ps at tt, 1923 and 1927 ps at ff_hot): a unit alone
  carries 3.8% more at ss_cold with the wider finger (65.9 to 68.4 nA), 1.0% at tt and 0.1% at
  ss_hot.

## Bias kicks cancelled where they start: found on the schematic, not drawn yet
- Failed: vpg, vpc and vgl move 1.28 to 1.88, 3.16 to 3.90 and 0.61 to 1.57 mV a doublet (bias
  bench, extracted, the CI run of 76fcf1d) against 1 mV, and more decoupling in the bias block
  cannot settle within 10 us.
- Tried in the pulser and the pulse generator, all at tt on the schematic (`signoff sim
  signoff/mandop.toml bias --corner tt --samples 0 --schematic`); vpg, vpc, vgl, vgh, vbn in mV,
  against 1.188, 2.062, 0.622, 0.531 and 0.123 without a change:

  | attempt | vpg | vpc | vgl | vgh | vbn |
  |---|---|---|---|---|---|
  | MIM from vpg to each pulser's x 150 fF, and from vpc to its y 260 fF | 0.821 | 1.457 | 0.586 | 0.530 | 0.116 |
  | MIM from vpg to each pulser's drain d, 150 fF | 0.842 | 2.029 | 0.639 | 0.535 | 0.119 |
  | two keep-alive fingers on x (40 uA a pulser) | 1.184 | 1.784 | 0.456 | 0.547 | 0.121 |
  | mirror, replica and driver feed at L = 0.25 | 0.593 | 2.106 | 0.534 | 0.546 | 0.135 |
  | inverter on the switch gate into 45 fF to vpg | 0.999 | 2.066 | 0.868 | 0.535 | 0.134 |
  | switch copy (3 fingers) into 2 kohm, 50 fF from its drain to vpg, in the pulser | 0.441 | 2.080 | 0.698 | 0.549 | 0.132 |
  | the same in the pulse generator, 4 fingers, 1.6 kohm, a 4 um pfet on e1 | 0.182 | 2.070 | 0.648 | 0.538 | 0.127 |
  | cascode gate on a local 4 pF behind 5 kohm | 1.176 | 0.104 | 0.542 | 0.556 | 0.131 |

  Capacitors to fixed nodes lead or lag the kick (x falls before y rises, e leads by 0.2 ns, d
  trails through the output network). A long-channel dummy mirror was not built: at L near 25 um
  its channel needs about L^2 / (mu Vov), some 70 ns, to refill, far longer than the lobe.
- Found, on the schematic only: in the pulse generator a copy of the lobe current (three switch
  fingers on out into 3 kohm from vdd, 60 fF from their drain to vpg, a 4 um pfet on e1 that lifts
  that drain as the pulse ends) takes the mirror's charge back as it is given, with the driver at
  55 fingers a side for the extra gate load; each pulser holds its cascode's gate on a local 4 pF
  behind 5 kohm from vpc (the bias block's 16 pF on vpc then goes, or its settling reaches
  10.03 us at ss_hot); each keeper holds out at a local level, 1 pF behind 20 kohm from vgl, so
  the switch gate's idle level moves about 10 mV after its own pulse and is back within 100 ns.
  Bias bench, five corners, schematic: vpg 0.31 to 0.69, vpc 0.11 to 0.18, vgl 0.01 to 0.15, vgh
  0.48 to 0.73 mV, settling 6.9 to 8.8 us; power at tt 0.545 to 0.579 mW and vpp 2% lower (304.5
  to 300.5 mV at tt). The drawn pulser and pulse generator must be re-drawn with these devices
  and the 60 fF tuned again on their extraction (the schematic lacks the drawn pulser's 50.7 fF
  between y and vpg), so the cells in this landing keep their present circuits.
