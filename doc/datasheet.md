# MANDOP impulse-radar transmitter: datasheet

MANDOP is a transmitter IP on SKY130 for through-the-wall and localization radar. Each rising
edge of `trig` launches one differential doublet (+, -, + lobes) into a 100 ohm off-chip load. The
doublet is made by pulse combining: three lanes, each a shifter, pulse generators and current
pulsers, fire at taps spaced by about 0.6 ns and sum as currents in two on-chip 50 ohm
back-terminations. The outer lanes sink one unit lobe (4.0 mA) from `outn`, the middle lane two
units from `outp`, so the lobe charges cancel by device ratio. The shifters' 4-bit codes move each
lane by about 30 ps a step. The IP runs from one 1.62 to 1.98 V supply and a 20 uA reference.

Figures marked extracted come from the drawn shifters, pulse generators, pulsers and
termination extracted together in the whole transmitter (trig_rx, bias and decap schematic);
those marked model come from the model of the doublet (model/), whose parameters are block
simulations at the same corner. "The CI run" is `signoff run signoff/mandop.toml -j 8` in
`.ci/run` on a clean clone of commit a297b28; "the records" are `make records` on the same design.

## Block diagram

```
            +-------------------------------------------------- vdd
            |               term: 50R res_generic_po with 3.9 pF, vdd-outp and vdd-outn
 trig --> trig_rx --t1--> shifter1 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 (pad)       |     --t2--> shifter2 -+-> pgen --> pulser --+-----------> outp   (- lobe, 2 units)
             |                       +-> pgen --> pulser --+
             |     --t3--> shifter3 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 iref --> bias --> vbn vbp vdn vpg vpc vgl vgh
 c1[3:0] c2[3:0] c3[3:0] --> shifter codes (static pins, default 8 = 1000b)
 decap: 590 pF between vdd and vss behind 0.96 ohm
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| trig | input | trigger, CMOS levels; a rising edge launches one doublet, a falling edge none |
| iref | input | reference current, 20 uA sunk into the pin from a source referred to vdd |
| c1_0 to c1_3 | input | shifter 1 code (lane 1, first positive lobe), c1_0 the LSB; static |
| c2_0 to c2_3 | input | shifter 2 code (lane 2, the negative lobe); static |
| c3_0 to c3_3 | input | shifter 3 code (lane 3, second positive lobe); static |
| outp | output | positive output, 50 ohm with 3.9 pF to vdd on chip; sunk by lane 2 |
| outn | output | negative output, 50 ohm with 3.9 pF to vdd on chip; sunk by lanes 1 and 3 |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current iref | | 20 | | uA |
| trigger rate | | 10 | | MHz |
| trigger edge, 10-90% | | 1 | | ns |
| trigger high time in the benches | | 48.75 | | ns |
| load, differential, between the bond wires of outp and outn | | 100 | | ohm |
| code settling after a code change, to 0.1 LSB (15-LSB step) | | 0.85 | | us |

The corners of the specification are tt (1.8 V, 27 C), ss at 1.62 V and -40 C or 85 C with
resistance and capacitance high, and ff at 1.98 V and -40 C or 85 C with resistance and
capacitance low. The benches feed the trigger from 50 ohm through 1 nH onto a 0.5 pF pad, and
each supply and output through a 1 nH bond wire with a 0.5 pF pad.

## Electrical characteristics

Default codes (8 on every shifter). Min and max are over the five corners; typical is tt.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| doublet peak-to-peak at the 100 ohm load (row: at least 220) | 230.9 | 277.5 | 314.9 | mV | extracted, the CI run |
| spectral peak (row: 400 to 900) | 483 | 607 | 612 | MHz | extracted, the CI run |
| 50 MHz density under the peak (row: at least 12) | 29.9 | 33.1 | 33.1 | dB | extracted, the CI run |
| highest density from 1.5 to 3 GHz under the peak | 21.5 | 24.0 | 26.9 | dB | extracted, the CI run |
| spectral peak over 40 mismatch samples, ss_cold (row: 400 to 900) | 437 | | 538 | MHz | extracted, the CI run |
| peak-to-peak over 40 mismatch samples, ss_cold (row: at least 200) | 282.1 | | 337.5 | mV | extracted, the CI run |
| unit lobe peak current | 3.93 | 4.03 | 4.17 | mA | extracted, the CI run (lobe bench) |
| unit lobe width at half height | 0.622 | 0.684 | 0.805 | ns | extracted, the CI run (lobe bench) |
| unit lobe charge | 2.59 | 2.83 | 3.27 | pC | extracted, the CI run (lobe bench) |
| lobe current edges, 10-90% | 0.244 | 0.277 rise, 0.323 fall | 0.344 | ns | extracted, the CI run (lobe bench) |
| shifter mean step (row: 20 to 40, tt) | 29.9 | 29.9 to 30.3 | 30.3 | ps | extracted, the CI run |
| shifter DNL (row: at most 0.5 LSB, tt) | | 0.207 to 0.230 | 0.230 | LSB | extracted, the CI run |
| supply power at 10 MHz (row: at most 1.0, tt) | | 0.699 | | mW | extracted, the CI run |
| bias current, reference included | 108.5 | 111.2 | 112.3 | uA | schematic bias, the CI run |
| bias settling after power-up | 6.9 | 7.9 | 9.0 | us | schematic bias, the CI run |
| model's spectral peak against the transistors' (row: at most 5) | 0.21 | 0.49 | 0.68 | % | model, the CI run |
| trigger-to-pulse jitter, worst lane, rms (stretch: at most 1.5) | 3.83 | 4.21 | 5.58 | ps | model, estimate from .noise, the CI run |
| yield over 10,000 mismatch draws (project row: at least 99.9) | 95.33 | 99.99 | 100 | % | model, the CI run |

## Doublet and spectrum

![doublet and spectrum at the five corners](doublet.png)

The doublet of the last of five triggers and its spectrum (100 ns window, 1 MHz bins) at the five
corners, extracted, from the CI run's tx runs. The fast corners give the smallest doublet: the
termination is at its lowest and the taps are closest while the lobes are widest, so the lobes
overlap most.

## Shifter delay against code

![shifter delay against code](shifter.png)

Each shifter's delay from code 0 as its own code steps over 0 to 15, the other two at code 8,
at tt, extracted (the CI run's shifter bench). A code step moves a lane by about 30 ps and the
whole range is about 450 ps.

## Model

![model against transistors, mismatch draws and code space](model.png)

The plots are generated by doc/plots.py from the CI run's folders, the records, and (for the
waveforms of model and transistors) a model bench run at tt after the fix in the design notes.

The model (model/model.py) takes one lobe template, the current of a unit pulser simulated at the
corner (never an ideal Gaussian), and places a copy for each of the four unit pulsers at the
lane's simulated timing (trig_rx tap and shifter delay at the lane's code, from a run of the three
lanes) and the unit's simulated height and width. The load voltage is the sum of the units'
spectra through the output network (termination, pads, bond wires and load, from an AC run of
those cells), and the spectral figures are read from it exactly as the tx bench reads the
transistors'. Mismatch is drawn from 16 fixed-seed runs of each block deck: the part that the bias
sets is drawn once for all units together with the lane timing, and each unit's own part apart.
The jitter is an estimate from .noise of each starved ramp, inverter and bias node of a lane
(ngspice has no periodic noise analysis).

| corner | model peak (MHz) | transistors (MHz) | error (%) | model vpp (mV) | transistors (mV) | jitter (ps) | yield (%) |
|---|---|---|---|---|---|---|---|
| tt | 605 | 608 | 0.49 | 273.2 | 277.4 | 4.21 | 99.99 |
| ss_cold | 482 | 483 | 0.21 | 312.0 | 315.0 | 5.35 | 100 |
| ss_hot | 566 | 569 | 0.53 | 299.3 | 303.7 | 3.83 | 100 |
| ff_cold | 587 | 591 | 0.68 | 237.1 | 240.6 | 5.58 | 96.47 |
| ff_hot | 610 | 614 | 0.65 | 227.2 | 231.2 | 4.11 | 95.33 |

The transistors' figures in this table come from the model bench's own one-trigger run of the
transmitter. The model's spread agrees with the transistors' on the spectral peak and is wider on
the peak-to-peak. At ff_hot, ten mismatch samples of the transmitter
(tx bench, extracted, `signoff sim` with 10 samples) gave a peak sigma of 24.3 MHz and a vpp sigma
of 9.6 mV; the model's draws at that corner give 26.6 MHz and 15.4 mV (the CI run). At ss_cold the CI
run's 40 samples span 437 to 538 MHz and 282.1 to 337.5 mV; the model's 10,000 draws span 403 to
569 MHz and keep vpp above 266 mV (the CI run). The model is therefore pessimistic on the yield.

The yield row is missed at the fast corners, where the lobes overlap and vpp starts only 3 to 8%
over 200 mV; it is on the pending list. The jitter estimate is dominated by the white drain noise
of the starving devices in the shifter and trig_rx ramps.

The records (doc/model-records.md, model) give the spectral peak over all 4,096 code sets at each
corner: 343 to 621 MHz at ss_cold, 431 to 716 MHz at tt, 320 to 694 MHz at ff_cold. Every code set
keeps the peak inside 400 to 900 MHz at ss_hot, tt and ff_hot; at ss_cold and ff_cold the code
sets that spread the lanes furthest take it under 400 MHz, so a trim must stay near the default
spacing there. The records also give the yield with the reference current 20% low and high: at
16 uA the lobes shrink and the yield falls to 10.8 to 96.6% except at ss_hot, at 24 uA it is 99.73%
or more. The code-space and 24 uA runs were made before the timing deck was lengthened from 12 to
16 ns, the 16 uA run after; the CI run repeats the 20 uA figures within 0.02% of yield.

## Power

The supply power at a 10 MHz trigger rate is 0.699 mW at tt (tx bench, extracted, the CI run),
reference current included, against the specification's 1.0 mW. About 200 uA is drawn between
triggers: the bias block's 111 uA with the reference, the six pulse generators' local driver bias
(about 10 uA each, two of them the shifters' dummy loads), the four pulsers idling (about 5 uA
each) and the shifters' DAC branches (about 5 uA each). The lobes, four unit lobes of about 2.8 pC,
and the switching make up the rest.

## Drawn cells

| cell | size (um) | picture |
|---|---|---|
| shifter | 729 x 36 | ![shifter](layout_shifter.png) |
| pgen | 90 x 110 | ![pgen](layout_pgen.png) |
| pulser | 59 x 39 | ![pulser](layout_pulser.png) |
| term | 57 x 126 | ![term](layout_term.png) |

Each drawn cell passes the kit's KLayout DRC, Magic's DRC and LVS against its schematic in its
own configuration (signoff/CELL.toml, the CI run). The top level is not drawn: the wire loads
between the blocks are estimates in cells/mandop_tx.spice.

## Connecting the IP

The outputs sit at vdd when idle and sink current during a doublet, so the load connects directly
between the two bond wires: a 100 ohm differential antenna feed or a balun, with no DC path to
ground. Each output's 50 ohm on-chip termination back-terminates the line; keep the bond wires
of outp and outn equal (1 nH each in the benches), since their difference becomes common mode.
Give vdd and vss their own bond wires of about 1 nH; the on-chip decap (590 pF with 0.96 ohm of
damping) holds the supply through the doublet, and the lobes draw up to about 12 mA from vdd where the middle lane's 8 mA overlaps an outer lane's 4 mA.

The reference is 20 uA sunk into `iref` from a current source referred to vdd (a mirror of the
chip's bandgap current). Every delay and the lobe current scale with it, and the records show the
yield collapsing at 16 uA, so the reference should be held within a few percent of 20 uA. The bias settles within 10 us of vdd and iref; the first trigger should come
after that.

Drive `trig` with a CMOS edge of about 1 ns. The codes are static pins, tied or driven by the
chip's registers; after a code change, wait 0.85 us for the shifter's local bias before the next
trigger that needs the new delay.
