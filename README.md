# MANDOP: impulse-radar transmitter IP on SKY130

MANDOP is a transmitter IP for a through-the-wall and localization radar chip on SKY130. Each
rising edge of its trigger gives one differential Gaussian-like doublet (+, -, + lobes) into a
100 ohm off-chip load: at least 220 mV peak-to-peak, spectral peak between 400 and 900 MHz,
50 MHz density at least 12 dB under the peak, at most 1.0 mW at a 10 MHz trigger rate, from a
1.62 to 1.98 V supply over -40 to 85 C. The doublet is made by pulse combining: three
time-shifted current pulsers (two positive lanes of one unit, one negative lane of two units)
sum as currents in shared back-terminated loads, so the lobe charges cancel by construction.

Every block is transistors (nfet_01v8, pfet_01v8, res_generic_po, cap_mim_m3_1). The whole
transmitter meets every locked row that has a figure at the five corners of the locked
specification and over its mismatch samples, on schematic transistors. Nothing is drawn yet, and
the model is not built (see signoff/pending).

## Block diagram

```
            +-------------------------------------------------- vdd
            |               term: 50R res_generic_po with 3.9 pF, vdd-outp and vdd-outn
 trig --> trig_rx --t1--> shifter1 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 (50R,       |     --t2--> shifter2 -+-> pgen --> pulser --+-----------> outp   (- lobe, 2 units)
  pad)       |                       +-> pgen --> pulser --+
             |     --t3--> shifter3 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 iref --> bias --> vbn vbp (quiet: delay stages)  vdn vpg (gate drivers)  vpg vpc (pulsers)
                   vgl vgh (replica levels of the pulser switch's gate)
 c1[3:0] c2[3:0] c3[3:0] --> shifter codes (static pins, default 8 = 1000b)
 decap: 590 pF between vdd and vss behind 0.96 ohm
```

| cell | what it is |
|---|---|
| trig_rx | squaring inverters and taps at 0, tau0 and 2 tau0 from two starved stages on vbn, each with its input switch on the starving fingers' drain |
| bias | cascoded mirror off the 20 uA reference: separate, decoupled outputs vbn, vbp, vdn, vpg, vpc, and the replica levels vgl and vgh |
| shifter | a DC-branch DAC of pfet units on vbp (x = 1/64) sets a local bias vbs; two starved stages with one fixed starving device each; long squaring inverters |
| pgen | a starved delay stage and an nmos-threshold trip set the pulse width; the gate driver swings the switch's gate from vgl up to a clamp at vgh at a slew from a local mirror fed from vpg |
| pulser | 4.0 mA mirror (gate at DC vpg), series switch, cascode at vpc |
| term | two 50 ohm res_generic_po to vdd, each with 3.9 pF of MIM across it (a 0.11 ns output pole) |
| decap | 470 pF of nfet gate and 120 pF of MIM behind a 0.96 ohm damping resistor |
| top | cells/mandop_tx.spice: instances and estimated wire loads only |

The shifters' codes are static pins. A code change settles with the local bias node, a time
constant of about 0.17 us (5.8 pF over the diode's 34 uS), so about 0.85 us to within 0.1 LSB
after a 15-LSB step; a later per-pulse code sequencer must allow for it.

## Status

| cell | schematic | drawn | DRC | LVS | extracted |
|---|---|---|---|---|---|
| trig_rx, bias, decap | yes | not planned | - | - | - |
| shifter, pgen, pulser, term | yes | not yet | not yet | not yet | not yet |
| model | not built | | | | |
| datasheet | not written | | | | |

## Results

Every figure is schematic, from the `signoff run signoff/mandop.toml -j 8` that `.ci/run` made on
a clean clone of commit f890bb9 (five corners of the locked specification, 40 fixed-seed mismatch
samples at ss_cold for the tx rows, 10 at tt for the shifter rows). "Worst" is over the corners
named.

| row | limit | figure | where | state |
|---|---|---|---|---|
| doublet_tt, doublet | 1 | 1 | every corner | met |
| 1. vpp | >= 220 mV | 234 (ff_hot) to 314 mV | every corner | met |
| 2. spectral peak | 400 to 900 MHz | 493 (ss_cold) to 630 MHz | every corner | met |
| 3. 50 MHz rejection | >= 12 dB | 30.4 dB worst (ss_cold) | every corner | met |
| 4. mismatch, peak | 400 to 900 MHz | 432 to 527 MHz | 40 samples, ss_cold | met |
| 4. mismatch, vpp | >= 200 mV | 283 to 340 mV | 40 samples, ss_cold | met |
| 5. shifter step | 20 to 40 ps | 30.2 to 30.6 ps (three shifters) | tt | met |
| 5. shifter DNL | <= 0.5 LSB | 0.233 to 0.234 LSB | tt | met |
| 5. shifter monotonic | 1 | 1 on all three | tt | met |
| 6. power at 10 MHz | <= 1.0 mW | 0.652 mW | tt | met |
| 7. model's peak agreement | <= 5% | not built | every corner | pending |
| S. jitter (stretch) | <= 1.5 ps rms | not built | model | pending |
| hf_rejection (R8) | >= 20 dB | 22.2 (ss_cold) to 29.1 dB | every corner | met |
| burst_drift (R12) | <= 1% | 0.17 to 0.34% | every corner | met |
| drift (R1) | <= 1% | 0.002 to 0.010% | every corner | met |
| mismatch doublet_ok, lf_rej_db (R6) | 1, >= 12 dB | 1; 19.8 dB worst | 40 samples, ss_cold | met |
| shifter DNL, nominal | <= 0.35 LSB | 0.233 to 0.234 LSB | tt | met |
| shifter DNL, mismatch | <= 0.5 LSB | 0.209 to 0.335 LSB, monotonic in every sample | 10 samples, tt | met |
| shifter monotonic and DNL, slow | 1, <= 0.5 LSB | 1; 0.20 to 0.23 LSB | ss_cold, ss_hot | met |
| xtalk (R11) | <= 0.5 LSB | 0.025 to 0.130 LSB | tt | met |
| lobe FWHM, charge, peak | budgets | 0.589 to 0.793 ns, 2.45 to 3.21 pC, 3.90 to 4.18 mA | every corner | met |
| lobe rise, fall | 0.24 to 0.36 ns | 0.245 to 0.354 ns, 0.295 to 0.339 ns | every corner | met |
| pulser headroom | >= 0.8 V | 1.31 V worst (ss_cold) | every corner | met |
| bias settling, current | <= 10 us, <= 120 uA | 6.9 to 9.0 us, 108.5 to 112.3 uA | every corner | met |
| bias movement a doublet | <= 1 mV each | vbn, vbp, vdn under 0.22 mV; vpg 1.03 to 1.68, vpc 1.95 to 3.00, vgl 0.56 to 1.25, vgh 0.67 to 1.10 mV | every corner | vpg, vpc pending; vgl, vgh pending at ff_hot |

Every unmet row, with its reason and attempts, and every part not built yet is in
signoff/pending. The crossings outside the locked corners are in doc/crossings.md, the design
notes (each failure, its cause and its fix) in doc/design-notes.md, and the review findings with
the run that covers each in doc/design_review.rst.

Power at 10 MHz, tt (tx bench, schematic): 0.652 mW in all. The IP's idle current is about
210 uA (bias bench `iidle_ua`, tt): the bias block's 111 uA with the reference, the six pulse
generators' local driver bias (about 10 uA each, two of them the shifters' dummy loads), the four
pulsers idling at vgl (about 5 uA each) and the shifters' DAC branches (about 5 uA each); the
lobes and the switching make up the rest.

## Use

    make run        # simulate the whole transmitter at typical and print its figures (schematic)
    make test       # measurement and sizing tests, then `signoff run` whole on each configuration
    make crossings  # each block's benches at the crossings outside the locked corners

`make tables` writes the gm/ID and delay tables into build/sizing/ and `make sizes` prints the
sizes that the cells carry, from those tables.

`signoff` (the sign-off tool installed on the project's machines; `signoff help`) is a tool this
project needs: it runs the benches at the corners of the locked specification, with fixed-seed
mismatch, and holds every figure to it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failing item is listed in signoff/pending.

CI (`.ci/run`) installs what the project uses and runs `make test`. The last whole `.ci/run`, on a
clean clone of commit f890bb9 with an empty HOME, took 35.7 minutes on 8 cores (231 CPU-minutes,
most of them the 45 tx runs), with `make crossings` running beside it at low priority; it ended
SIGNOFF OPEN with every failing item on the pending list, and the planted shifter fault caught. On
a machine of 2 cores the same run would take about two hours, at CI's 120-minute limit, against
an aim of 30 minutes on 8 cores: cutting the tx bench's CPU time is listed as pending.

## Layout of the repository

`cells/` blocks and the top; `benches/` ngspice decks and the measurement module
(`benches/measure.py`); `sizing/` sweep decks and the sizing script; `signoff/` the configuration,
the locked limits copy, the pending list and the crossings configuration; `tests/` unit tests and
the planted faults (`tests/faults/`); `doc/` design notes, the review table and the crossings.
