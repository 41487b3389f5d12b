# MANDOP: impulse-radar transmitter IP on SKY130

MANDOP is a transmitter IP for a through-the-wall and localization radar chip on SKY130. Each
rising edge of its trigger gives one differential Gaussian-like doublet (+, -, + lobes) into a
100 ohm off-chip load: at least 220 mV peak-to-peak, spectral peak between 400 and 900 MHz,
50 MHz density at least 12 dB under the peak, at most 1.0 mW at a 10 MHz trigger rate, from a
1.62 to 1.98 V supply over -40 to 85 C. The doublet is made by pulse combining: three
time-shifted current pulsers (two positive lanes of one unit, one negative lane of two units)
sum as currents in shared back-terminated loads, so the lobe charges cancel by construction.

This is the first cut: every block is transistors (nfet_01v8, pfet_01v8, res_generic_po,
cap_mim_m3_1) and the whole transmitter does its job at the typical corner. Corners and mismatch
are run and printed but not yet closed; nothing is drawn yet (see signoff/pending).

## Block diagram

```
            +-------------------------------------------------- vdd
            |                          term: 50R res_generic_po, vdd-outp and vdd-outn
 trig --> trig_rx --t1--> shifter1 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 (50R,       |     --t2--> shifter2 -+-> pgen --> pulser --+-----------> outp   (- lobe, 2 units)
  pad)       |                       +-> pgen --> pulser --+
             |     --t3--> shifter3 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 iref --> bias --> vbn vbp (quiet: delay stages)  vdn vdp (gate drivers)  vpg vpc (pulsers)
 c1[3:0] c2[3:0] c3[3:0] --> shifter codes (static pins, default 8 = 1000b)
```

| cell | file | what it is |
|---|---|---|
| trig_rx | cells/trig_rx.spice | squaring inverters and three taps 0, tau0, 2 tau0 from starved stages on vbn |
| bias | cells/bias.spice | cascoded mirror off the 20 uA reference; separate decoupled branches vbn/vbp, vdn/vdp, vpg/vpc |
| shifter | cells/shifter.spice | current-starved inverter pair, 4-bit binary DAC of 0.5/0.5 um NMOS fingers |
| pgen | cells/pgen.spice | starved delayed inverter, NAND, starved gate driver (rising edges only) |
| pulser | cells/pulser.spice | 4.0 mA mirror (gate at DC vpg), series switch, cascode (vpc) |
| term | cells/term.spice | two 50 ohm res_generic_po to vdd |
| top | cells/mandop_tx.spice | instances and estimated wire loads only |

## Results

All figures are schematic transistors (no layout is extracted yet), from `signoff run
signoff/mandop.toml` (corners of the locked specification; 40 fixed-seed mismatch samples at
ss_cold) unless a row says otherwise. "Worst" is the worst value over the corners named.

| row | limit | figure | where | state |
|---|---|---|---|---|
| doublet_tt: one well-formed doublet per rising edge | 1 | 1 | tt | met |
| doublet | 1 | 1 at every corner | tt, ss_cold, ss_hot, ff_cold, ff_hot | met |
| 1. vpp | >= 220 mV | 282 (ff_cold) to 349 mV (ss_hot); 309 mV at tt | five corners | met |
| 2. spectral peak | 400 to 900 MHz | 571 (ss_hot) to 767 MHz (ff_cold); 673 MHz at tt | five corners | met |
| 3. 50 MHz rejection | >= 12 dB | 35.4 dB worst (ss_cold); 51.7 dB at tt | five corners | met |
| 4. mismatch, peak | 400 to 900 MHz | 527 to 624 MHz | 40 samples, ss_cold | met |
| 4. mismatch, vpp | >= 200 mV | 294 to 360 mV | 40 samples, ss_cold | met |
| 5. shifter step (a) | 20 to 40 ps | 31.3 to 31.5 ps | tt | met |
| 5. shifter DNL (a) | <= 0.5 LSB | 0.39, 0.39, 0.51 LSB | tt | pending |
| 5. shifter monotonic (a) | 1 | 1 for all three | tt | met |
| 6. power at 10 MHz | <= 1.0 mW | 0.485 mW | tt | met |
| 7. model's peak agreement | <= 5% | not built | every corner | pending |
| S. jitter (stretch) | 1.5 ps rms | not built | model | pending |
| drift (R1) | <= 1% | 0.01 to 0.26%; 1.66% at ff_cold | five corners | ff_cold pending |
| mismatch doublet_ok (R6) | 1 | 1 in all 40 | ss_cold | met |
| mismatch lf_rej_db (R6) | >= 12 dB | 21.4 dB worst | ss_cold | met |
| mismatch shifter DNL / monotonic (a) | <= 0.5 LSB / 1 | up to 0.97 LSB / 1 in all | 10 samples, tt | DNL pending |
| lobe FWHM, charge, headroom | 0.72 ns +-20%, 2.9 pC +-20%, >= 0.8 V | 0.58 to 0.77 ns, 2.33 to 3.21 pC, 1.16 V worst (ss_hot) | five corners | met |
| lobe edges, peak | 0.24 to 0.36 ns, 3.6 to 4.4 mA | 0.13 to 0.57 ns, 4.33 to 4.52 mA | five corners | pending |
| bias settling, static current | <= 10 us, <= 120 uA | 6.4 to 8.2 us; 110 to 112 uA, 126 uA at ff_hot | five corners | ff_hot current pending |
| bias movement per doublet (R3) | <= 1 mV each | vbp, vdn, vdp under 1 mV; vbn 5.7 to 7.3, vpg 1.2 to 1.9, vpc 3.8 to 5.5 mV | five corners | vbn, vpg, vpc pending |

(a) from `signoff sim signoff/mandop.toml shifter --corner tt --samples 10`, the shifter bench as
committed (one settled run a code); the whole `signoff run` of CI reruns the same bench.

Every unmet row, with its reason, and every part not built yet is in signoff/pending.

## Use

    make run      # simulate the whole transmitter at typical and print its figures (schematic)
    make test     # measurement and sizing tests, then `signoff run` whole on each configuration

`make tables` writes the gm/ID and delay tables into build/sizing/ and `make sizes` prints the
sizes that the cells carry, from those tables.

`signoff` (the sign-off tool installed on the project's machines; `signoff help`) is a tool this
project needs: it runs the benches at the corners of the locked specification, with fixed-seed
mismatch, and holds every figure to it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failing item is listed in signoff/pending.

CI (`.ci/run`) installs what the project uses and runs `make test`. A whole `.ci/run` took 30 minutes on 8 cores on a clean clone (the 40 mismatch samples of the tx bench are most of it); CI's limit is 120 minutes and its aim 30.

## Layout of the repository

`cells/` blocks and the top; `benches/` ngspice decks, the measurement module
(`benches/measure.py`) and the generated code plan of the shifter bench; `sizing/` sweep decks and
the sizing script; `signoff/` the configuration, the locked limits copy and the pending list;
`tests/` unit tests; `docs/` design notes (each failure: cause and fix) and the review table.
