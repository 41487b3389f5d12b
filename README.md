# MANDOP: impulse-radar transmitter IP on SKY130

MANDOP is a transmitter IP for a through-the-wall and localization radar chip on SKY130. Each
rising edge of its trigger gives one differential Gaussian-like doublet (+, -, + lobes) into a
100 ohm off-chip load: at least 220 mV peak-to-peak, spectral peak between 400 and 900 MHz,
50 MHz density at least 12 dB under the peak, at most 1.0 mW at a 10 MHz trigger rate, from a
1.62 to 1.98 V supply over -40 to 85 C. The doublet is made by pulse combining: three
time-shifted current pulsers (two positive lanes of one unit, one negative lane of two units)
sum as currents in shared back-terminated loads, so the lobe charges cancel by construction.

Every block is transistors (nfet_01v8, pfet_01v8, res_generic_po, cap_mim_m3_1). The shifter,
pulse generator, pulser, termination and trig_rx are drawn (layout/) and pass DRC and LVS in their
own configurations. Every bench of signoff/mandop.toml simulates the first four extracted
together; trig_rx stays schematic there until its drawn taps meet their row, and bias and decap
stay schematic. A Python model of the doublet (model/) takes its
lobe, timing, output network, mismatch and jitter from block simulations at each corner and
predicts the spectrum and the yield; the datasheet is doc/datasheet.md.

## Block diagram

```
            +-------------------------------------------------- vdd
            |               term: res_generic_po with its heads, 3.9 pF, vdd-outp and vdd-outn
 trig --> trig_rx --t1--> shifter1 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 (50R,       |     --t2--> shifter2 -+-> pgen --> pulser --+-----------> outp   (- lobe, 2 units)
  pad)       |                       +-> pgen --> pulser --+
             |     --t3--> shifter3 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 iref --> bias --> vbn vbp (quiet: delay stages)  vdn vpg (gate drivers)  vpg vpc (pulsers)
                   vgl vgh (replica levels of the pulser switch's gate)
 c1[3:0] c2[3:0] c3[3:0] --> shifter codes (static pins, default 8 = 1000b)
 decap: 590 pF between vdd and vss behind 0.88 ohm
 xl1, xl3: a pulse generator's input stage on shifters 1 and 3 (dummy loads)
```

| cell | what it is |
|---|---|
| trig_rx | squaring inverters and taps at 0, tau0 and 2 tau0 from two starved stages on vbn, each with its input switch on the starving fingers' drain, a 43 fF MIM and pgen's nmos-threshold trip against a local 5 uA-a-finger load, so tau0 scales as the lobe width does |
| bias | cascoded mirror off the 20 uA reference: separate, decoupled outputs vbn, vbp, vdn, vpg, vpc, and the replica levels vgl and vgh |
| shifter | a DC-branch DAC of 1.1/8 um pfet units on vbp (x = 1/64) sets a local bias vbs; two starved stages with one fixed starving device each; long squaring inverters |
| pgen | a starved delay stage and an nmos-threshold trip set the pulse width; the gate driver swings the switch's gate from vgl up to a clamp at vgh at a slew from a local mirror fed from vpg |
| pulser | 4.0 mA mirror (gate at DC vpg), series switch, cascode at vpc |
| term | two res_generic_po of one square to vdd, 50 ohm of body and 35 contacts a head (58.3 ohm in all at tt), each with 3.9 pF of MIM across it (four 22 um units); vss is its substrate tap |
| decap | 470 pF of nfet gate and 120 pF of MIM behind a 0.88 ohm damping resistor (0.40 ohm of it the heads) |
| pgen_load | a pulse generator's input squaring pair, the dummy load of shifters 1 and 3 |
| top | cells/mandop_tx.spice: instances and the estimated wire loads between blocks (the top is not drawn) |

The shifters' codes are static pins. No settling time after a code change is given; see the
datasheet, "Connecting the IP".

## Status

| cell | schematic | drawn | DRC | LVS | extracted |
|---|---|---|---|---|---|
| bias, decap | yes | not planned | - | - | - |
| trig_rx | yes | layout/trig_rx.tcl, 91 x 93 um | clean | match | its own configuration only; its tau0 row is missed (931 ps at tt), and with it extracted the spectral peak at ss_cold falls below the specification's 400 MHz, so mandop.toml simulates its schematic and the drawn trig_rx is not to be used until its tau0 row holds |
| shifter | yes | layout/shifter.tcl, 729 x 36 um | clean | match | in every bench |
| pgen | yes | layout/pgen.tcl, 90 x 110 um | clean | match | in every bench |
| pulser | yes | layout/pulser.tcl, 59 x 39 um | clean | match | in every bench |
| term | yes | layout/term.tcl, 57 x 126 um | clean | match | in every bench |
| model | model/, the `model` bench: block runs at each corner, 10,000 draws | | | | drawn blocks extracted in its block runs |
| datasheet | doc/datasheet.md, plots by doc/plots.py | | | | |

DRC is the kit's KLayout deck and Magic's full rules, LVS is netgen against cells/CELL.spice, both
from `signoff run signoff/CELL.toml` in the CI run named under Results. Each drawn cell's
configuration also holds one row on the block alone, extracted, at tt, ss_cold and ff_hot: the
shifter's delay at code 8, the pulse generator's lobe width into its pulser, the pulser's lobe
charge into the termination, the termination's resistance (at all five corners, with its heads)
and trig_rx's tap interval tau0. Planted layout faults (a missing contact row in the
termination's script, tests/faults/term_missing_contact.patch, and a cut strap in trig_rx's,
tests/faults/trig_rx_cut_strap.patch) must fail those cells' LVS. Pictures of the drawn cells are doc/layout_CELL.png, generated by
layout/png.py (`make png`) from the built GDS.

`make layout` runs each cell's script in Magic (build/gds/CELL.gds, never committed; every script
sources layout/shapes.tcl, the shared procedures on_grid, area, rect, pad, via, cut_array, pin,
node_label and place_device; pgen.tcl and trig_rx.tcl also share their row-and-channel placement,
layout/rows.tcl and rows_finish.tcl), extracts it with Magic (layout/extract.tcl, every capacitor kept) and
folds each group of parallel fingers back into one device of summed width with nf (layout/fold.py,
never m=), which gives build/folded/CELL.spice: that netlist is the `extracted` key of each drawn
cell in signoff/mandop.toml, which signoff holds to the schematic and to Magic's capacitance.
Folding keeps the transmitter at its schematic's device count (the pulser alone is 456 fingers as
Magic extracts it). The probed internal nodes (the shifters' vbs, the pulse generators' pm and nm,
the pulsers' y) are labelled in the layouts so that the benches find them by name.

## Results

Every figure below is extracted: the benches of signoff/mandop.toml simulate the drawn shifters,
pulse generators, pulsers and termination from their folded extractions, with trig_rx, bias,
decap and the dummy loads schematic. They come from the `signoff run signoff/mandop.toml -j 8`
that `.ci/run` made on a clean clone of commit 76fcf1d ("the CI run": five corners of the locked
specification, 40 fixed-seed mismatch samples at ss_cold for the tx rows, 10 at tt for the
shifter rows; the specification judges its mismatch row on schematic transistors, and this run
holds it with the drawn blocks extracted). Ranges are over the corners named.

| row | limit | figure | where | state |
|---|---|---|---|---|
| doublet_tt, doublet | 1 | 1 | every corner | met |
| 1. vpp | >= 220 mV | 254.7 (ff_cold) to 332.4 mV, 296.6 at tt | every corner | met |
| 2. spectral peak | 400 to 900 MHz | 557 (ss_cold) to 600 MHz | every corner | met |
| 3. 50 MHz rejection | >= 12 dB | 31.2 dB worst (ss_cold) | every corner | met |
| 4. mismatch, peak | 400 to 900 MHz | 493 to 614 MHz | 40 samples, ss_cold | met |
| 4. mismatch, vpp | >= 200 mV | 297.1 to 363.1 mV | 40 samples, ss_cold | met |
| 5. shifter step | 20 to 40 ps | 29.5 to 29.8 ps (three shifters) | tt | met |
| 5. shifter DNL | <= 0.5 LSB | 0.208 to 0.231 LSB | tt | met |
| 5. shifter monotonic | 1 | 1 on all three | tt | met |
| 6. power at 10 MHz | <= 1.0 mW | 0.655 mW | tt | met |
| 7. model's peak agreement | <= 5% | 0.18 to 0.52% | every corner | met (model against the model bench's own transmitter run) |
| S. jitter (stretch) | <= 1.5 ps rms | 3.09 to 5.12 ps, worst lane (model, estimate from .noise) | every corner | missed, gates nothing |
| yield (R6), model | >= 99.9% | 100% at tt and the slow corners, 99.99% at ff_hot, 98.53% at ff_cold | every corner, 10,000 draws | pending |
| vpp_3sigma (R22), model | >= 220 mV | 247.8 (tt) to 280.1 mV; 217.7 (ff_hot), 190.9 mV (ff_cold) | every corner, 10,000 draws | pending |
| return_loss (R21) | >= 10 dB | 3.53 (ss_hot) to 6.30 dB | every corner | pending |
| hf_rejection (R8) | >= 20 dB | 22.4 (ss_cold) to 25.4 dB | every corner | met |
| burst_drift (R12) | <= 1% | 0 to 0.36% | every corner | met |
| drift (R1) | <= 1% | 0.002 to 0.073% | every corner | met |
| mismatch doublet_ok, lf_rej_db (R6) | 1, >= 12 dB | 1; 16.4 dB worst | 40 samples, ss_cold | met |
| shifter DNL, nominal | <= 0.35 LSB | 0.208 to 0.231 LSB | tt | met |
| shifter DNL, mismatch | <= 0.5 LSB | 0.207 to 0.304 LSB, monotonic in every sample | 10 samples, tt | met |
| shifter monotonic and DNL, slow | 1, <= 0.5 LSB | 1; 0.200 to 0.222 LSB | ss_cold, ss_hot | met |
| xtalk (R11) | <= 0.5 LSB | 0.009 to 0.121 LSB | tt | met |
| lobe FWHM, charge, peak | budgets | 0.623 to 0.804 ns, 2.59 to 3.26 pC, 3.92 to 4.17 mA | every corner | met |
| lobe rise, fall | 0.24 to 0.36 ns | 0.245 to 0.344 ns, 0.308 to 0.344 ns | every corner | met |
| pulser headroom | >= 0.8 V | 1.28 V worst (ss_cold) | every corner | met |
| bias settling, current | <= 10 us, <= 120 uA | 6.9 to 9.0 us, 108.5 to 112.3 uA | every corner | met |
| bias movement a doublet | <= 1 mV each | vbn, vdn under 0.24 mV, vbp under 0.54 mV, vgh 0.55 to 0.77 mV; vpg 1.28 to 1.88, vpc 3.16 to 3.90, vgl 0.61 to 1.57 mV | every corner | vpg, vpc, vgl pending |

The drawn cells' own rows, from `signoff run signoff/CELL.toml` in the same CI run (the cell
extracted by signoff, the termination and trig_rx from the folded extraction), beside the same
bench on the cell's schematic (`signoff sim signoff/CELL.toml BENCH --schematic`, run by hand on
the same commit's cells):

| cell | row | limit | extracted | schematic | state |
|---|---|---|---|---|---|
| shifter | delay at code 8 | 1545 to 3480 ps | 2270 (tt), 3207 (ss_cold), 1927 ps (ff_hot) | 1842, 2618, 1566 ps | met; views 18 to 19% apart |
| pgen | lobe width into its pulser | 0.576 to 0.864 ns | 0.695 (tt), 0.780 (ss_cold), 0.708 ns (ff_hot) | 0.478, 0.470, 0.521 ns | met; views 31 to 40% apart |
| pulser | lobe charge into the termination | 2.3 to 3.5 pC | 2.79 (tt), 2.88 (ss_cold), 3.18 pC (ff_hot) | 2.85, 3.06, 3.13 pC | met; views within 6% |
| term | each resistor at 4 mA, heads included | 41 to 61 ohm | 58.3 (tt), 66.1 (ss_cold), 73.9 (ss_hot), 44.5 (ff_cold), 49.7 ohm (ff_hot) | equal | pending |
| trig_rx | tau0 | 410 to 920 ps | 930.7 (tt), 1105.0 (ss_cold), 875.1 ps (ff_hot) | 605.7, 674.3, 602.4 ps | pending; views 31 to 39% apart |

The views must agree within 10%; the pulse generator, the shifter and trig_rx do not yet
(signoff/pending, `views`).

Every unmet row, with its reason and attempts, and every part not built yet is in
signoff/pending. The crossings outside the locked corners are in doc/crossings.md, the design
notes (each failure, its cause and its fix) in doc/design-notes.md, and the review findings with
the run that covers each in doc/design_review.rst.

Power at 10 MHz, tt (tx bench, extracted, the CI run): 0.655 mW in all. The IP's idle current is
193 uA at tt (bias bench `iidle_ua`, the CI run): the bias block's 111 uA with the reference,
trig_rx's 10 uA trip reference, the four pulse generators' local driver bias (about 10 uA each),
the four pulsers idling at vgl (about 5 uA each) and the shifters' DAC branches (about 5 uA each);
the lobes and the switching make up the rest.

## Use

    make run        # simulate the whole transmitter at typical and print its figures (drawn blocks extracted)
    make test       # measurement and sizing tests, then `signoff run` whole on each configuration
    make crossings  # each block's benches at the crossings outside the locked corners
    make elements   # the timing elements' delays at the corners and crossings, as ratios to tt
    make layout     # the drawn cells' GDS and folded extracted netlists (build/)
    make png        # the drawn cells' pictures in doc/
    make records    # the model's records too long for CI (doc/model-records.md)
    make jitter     # the model bench at tt and ff_cold, then each stage's share of the jitter estimate
    make datasheet  # the runs behind datasheet figures that no row judges (latency, fast shifters)

`make tables` writes the gm/ID and delay tables into build/sizing/, with the shifter's runs at the
five corners with the models' parameter check on (build/sizing/modelcheck/), and `make sizes`
prints the sizes that the cells carry, from those tables.

`signoff` (the sign-off tool installed on the project's machines; `signoff help`) is a tool this
project needs: it runs the benches at the corners of the locked specification, with fixed-seed
mismatch, and holds every figure to it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failing item is listed in signoff/pending.

CI (`.ci/run`) makes a Python virtual environment under build/, installs what the project uses
into it, and runs `make test`: the unit tests, `make layout`, then `signoff run` whole on
signoff/mandop.toml and on each drawn cell's configuration. A whole `.ci/run` on a clean clone
of commit 76fcf1d with an empty HOME took 32.5 minutes on 8 cores and 182 CPU-minutes
(user plus system from `time .ci/run`), against the 160 that leave room for the macro (pending,
`ci_time`); for about six of those minutes two more simulations ran beside it. mandop.toml ended
SIGNOFF OPEN with every failing item on the pending list and both its planted circuit faults
caught (the shifter's swapped DAC bits and the pulse generator's halved width capacitor); the
shifter's, pulse generator's and pulser's configurations ended SIGNOFF PASS, the termination's and
trig_rx's SIGNOFF OPEN on their pending rows, with both layout faults caught. On a machine of 2
cores the same run would take about 95 minutes (an estimate from the CPU time), inside CI's 120.
A second whole `.ci/run` on a clean clone of e333705 (the same cells, the layout scripts' shared
row placement moved into layout/rows.tcl) took 30.7 minutes and 183 CPU-minutes and wrote the same
figures to the digit, with the same verdicts. The figures of two builds agree exactly since the
folding sorts Magic's lines (design notes). The last whole `.ci/run`, on a clean clone of 69b07dd
(against 2184eb8, only documents and comments changed), exited 0 with the same verdicts, its mandop failing
figures equal to the pending list's, but took 73.4 minutes on 8 cores and 465 CPU-minutes; the
cause of the longer time was not looked into. By the same estimate, 465 CPU-minutes would take
about 230 minutes on 2 cores, over CI's 120.

## Layout of the repository

`cells/` blocks and the top; `benches/` ngspice decks and the measurement module
(`benches/measure.py`, which also holds the ngspice runner, the wrdata reader and the crossing
finder that the model uses); `model/` the doublet's model, its block decks, the model bench, the
jitter estimate and the records script; `sizing/` sweep decks and the sizing script; `layout/` one
Magic script per drawn cell, the shape procedures they share (shapes.tcl), the row-and-channel
placement of pgen and trig_rx (rows.tcl, rows_finish.tcl), the extraction script,
the finger folding and the picture script; `signoff/` the configuration, one configuration per
drawn cell, the locked limits copy, the pending list, the crossings configuration and the
datasheet runs' configuration; `tests/` unit tests and the planted faults (`tests/faults/`);
`doc/` the datasheet and its plot script, design notes, the review table, the crossings, the
model's records and the plots.
