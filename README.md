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

RESULTS_TABLE

## Use

    make run      # simulate the whole transmitter at typical and print its figures (schematic)
    make test     # measurement and sizing tests, then `signoff run` whole on each configuration

`make tables` writes the gm/ID and delay tables into build/sizing/ and `make sizes` prints the
sizes that the cells carry, from those tables.

`signoff` (the sign-off tool installed on the project's machines; `signoff help`) is a tool this
project needs: it runs the benches at the corners of the locked specification, with fixed-seed
mismatch, and holds every figure to it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means every failing item is listed in signoff/pending.

CI (`.ci/run`) installs what the project uses and runs `make test`. CI_TIME

## Layout of the repository

`cells/` blocks and the top; `benches/` ngspice decks, the measurement module
(`benches/measure.py`) and the generated code plan of the shifter bench; `sizing/` sweep decks and
the sizing script; `signoff/` the configuration, the locked limits copy and the pending list;
`tests/` unit tests; `docs/` design notes (each failure: cause and fix) and the review table.
