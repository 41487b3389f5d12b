# MANDOP impulse-radar transmitter: datasheet

MANDOP is a transmitter IP on SKY130 for through-the-wall and localization radar. Each rising
edge of `trig` launches one differential doublet (+, -, + lobes) into a 100 ohm off-chip load. The
doublet is made by pulse combining: three lanes, each a shifter, pulse generators and current
pulsers, fire at taps spaced by about 0.6 ns and sum as currents in two on-chip 50 ohm
back-terminations. The outer lanes sink one unit lobe (4.0 mA) from `outn`, the middle lane two
units from `outp`, so the lobe charges cancel by device ratio. The shifters' 4-bit codes move each
lane by about 30 ps a step. The IP runs from one 1.62 to 1.98 V supply and a 20 uA reference.

Figures marked extracted come from the drawn shifters, pulse generators, pulsers and
termination extracted together in the whole transmitter (trig_rx, bias, decap and the dummy loads
schematic); those marked model come from the model of the doublet (model/), whose parameters are
block simulations at the same corner. "The CI run" is `signoff run signoff/mandop.toml -j 8` in
`.ci/run` on a clean clone of commit 76fcf1d; "the datasheet runs" are `make datasheet` on the
same design; "the records" are `make records` on an earlier design (see Model).

## Block diagram

```
            +-------------------------------------------------- vdd
            |               term: 58R res_generic_po (heads included) with 3.9 pF, vdd-outp and vdd-outn
 trig --> trig_rx --t1--> shifter1 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 (pad)       |     --t2--> shifter2 -+-> pgen --> pulser --+-----------> outp   (- lobe, 2 units)
             |                       +-> pgen --> pulser --+
             |     --t3--> shifter3 --> pgen --> pulser ----------------> outn   (+ lobe, unit)
 iref --> bias --> vbn vbp vdn vpg vpc vgl vgh
 c1[3:0] c2[3:0] c3[3:0] --> shifter codes (static pins, default 8 = 1000b)
 decap: 590 pF between vdd and vss behind 0.88 ohm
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
| outp | output | positive output, 58 ohm at tt with 3.9 pF to vdd on chip; sunk by lane 2 |
| outn | output | negative output, 58 ohm at tt with 3.9 pF to vdd on chip; sunk by lanes 1 and 3 |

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

The corners of the specification are tt (1.8 V, 27 C), ss at 1.62 V and -40 C or 85 C with
resistance and capacitance high, and ff at 1.98 V and -40 C or 85 C with resistance and
capacitance low. The benches feed the trigger from 50 ohm through 1 nH onto a 0.5 pF pad, and
each supply and output through a 1 nH bond wire with a 0.5 pF pad.

## Electrical characteristics

Default codes (8 on every shifter). Min and max are over the five corners; typical is tt.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| doublet peak-to-peak at the 100 ohm load (row: at least 220) | 254.7 | 296.6 | 332.4 | mV | extracted, the CI run |
| spectral peak (row: 400 to 900) | 557 | 600 | 600 | MHz | extracted, the CI run |
| 50 MHz density under the peak (row: at least 12) | 31.2 | 33.0 | 33.0 | dB | extracted, the CI run |
| highest density from 1.5 to 3 GHz under the peak | 22.4 | 24.3 | 25.4 | dB | extracted, the CI run |
| spectral peak over 40 mismatch samples, ss_cold (row: 400 to 900) | 493 | | 614 | MHz | extracted, the CI run |
| peak-to-peak over 40 mismatch samples, ss_cold (row: at least 200) | 297.1 | | 363.1 | mV | extracted, the CI run |
| peak-to-peak over 40 mismatch samples, ff_hot (mean 261.1, sigma 12.7) | 236.1 | | 294.2 | mV | extracted, a tx run with 40 samples (design notes) |
| trigger to the middle lobe's centre, at the pad | 3.94 | 4.41 | 5.79 | ns | extracted, the CI run |
| latency against the supply, tt | | -1.08 | | ps/mV | extracted, the datasheet runs (1.75 and 1.85 V) |
| return loss of each output against 50 ohm, 400 to 900 MHz | 3.53 | 4.79 | 6.30 | dB | extracted, the CI run (port bench) |
| common mode at 50 MHz over the differential peak | +6.5 | +6.7 | +7.5 | dB | extracted, the CI run's tx waveforms |
| unit lobe peak current | 3.92 | 4.02 | 4.17 | mA | extracted, the CI run (lobe bench) |
| unit lobe width at half height | 0.623 | 0.684 | 0.804 | ns | extracted, the CI run (lobe bench) |
| unit lobe charge | 2.59 | 2.83 | 3.26 | pC | extracted, the CI run (lobe bench) |
| lobe current edges, 10-90% | 0.245 | 0.278 rise, 0.326 fall | 0.344 | ns | extracted, the CI run (lobe bench) |
| termination, each resistor, heads included (row: 41 to 61) | 44.5 | 58.3 | 73.9 | ohm | extracted, the CI run (term configuration) |
| shifter mean step (row: 20 to 40, tt) | 23.2 | 29.5 to 29.8 | 43.8 | ps | extracted: tt, ss_cold and ss_hot from the CI run, ff_cold and ff_hot from the datasheet runs |
| shifter DNL (row: at most 0.5 LSB, tt) | 0.200 | 0.208 to 0.231 | 0.268 | LSB | extracted, the same runs |
| supply power at 10 MHz (row: at most 1.0, tt) | | 0.655 | | mW | extracted, the CI run |
| bias current, reference included | 108.5 | 111.2 | 112.3 | uA | schematic bias, the CI run |
| bias settling after power-up | 6.9 | 7.9 | 9.0 | us | schematic bias, the CI run |
| model's spectral peak against the transistors' (row: at most 5) | 0.18 | 0.50 | 0.52 | % | model, the CI run |
| trigger-to-pulse jitter, worst lane, rms (stretch: at most 1.5) | 3.09 | 3.66 | 5.12 | ps | model, estimate from .noise, the CI run |
| yield over 10,000 mismatch draws (project row: at least 99.9) | 98.53 | 100 | 100 | % | model, the CI run |
| vpp mean less three sigma over the draws (project row: at least 220) | 190.9 | 247.8 | 280.1 | mV | model, the CI run |

The shifter's step is judged at tt only; over the corners it runs from 23.2 to 23.5 ps at ss_hot
and 40.5 to 41.2 ps at ss_cold (the CI run) to 27.0 to 27.2 ps at ff_hot and 43.2 to 43.8 ps at
ff_cold (the datasheet runs), with DNL up to 0.27 LSB, so a code
calibrated at tt does not hold the same delay at the other corners. The return loss and the
termination's value at ss_cold and ss_hot miss their project rows (signoff/pending): the 3.9 pF
across each resistor shunts the port in band, and the contact heads add up to 12.9 ohm at ss_hot.

## Doublet and spectrum

![doublet and spectrum at the five corners](doublet.png)

The doublet of the last of five triggers, its spectrum (100 ns window, 1 MHz bins) and the
spectrum of its common mode, (v(outp) + v(outn)) / 2 at the load, at the five corners, extracted,
from the CI run's tx runs. The fast corners give the smallest doublet: the termination is at its
lowest and the lobes are widest. trig_rx's taps and the lobe width come from the same kind of
element (a starved ramp to an nmos threshold), so the taps no longer close in at the fast corners.

The outputs only sink current, so the pair carries a common-mode pulse of about 25 ohm times the
sum of the lobe currents. Its density at 50 MHz is 6.5 to 7.5 dB above the differential peak, so
a balun or antenna feed needs about 20 dB of common-mode rejection at 50 MHz to keep the 50 MHz
density 12 dB under the peak.

## Shifter delay against code

![shifter delay against code](shifter.png)

Each shifter's delay from code 0 as its own code steps over 0 to 15, the other two at code 8,
at tt, extracted (the CI run's shifter bench). A code step moves a lane by about 30 ps and the
whole range is about 445 ps.

## Model

![model against transistors, mismatch draws and code space](model.png)

This plot was generated by doc/plots.py from the CI run of commit a297b28, the records and a
model bench run at tt of that design, before trig_rx moved onto the nmos trip and before the
contact heads; it has not been regenerated, since the records were not rerun (see below).

The model (model/model.py) takes one lobe template, the current of a unit pulser simulated at the
corner (never an ideal Gaussian), and places a copy for each of the four unit pulsers at the
lane's simulated timing (trig_rx tap and shifter delay at the lane's code, from a run of the three
lanes) and the unit's simulated height and width. The load voltage is the sum of the units'
spectra through the output network (termination, pads, bond wires and load, from an AC run of
those cells), and the spectral figures are read from it exactly as the tx bench reads the
transistors'. Mismatch is drawn from 16 fixed-seed runs of each block deck: the part that the bias
sets is drawn once for all units together with the lane timing, and each unit's own part apart.
The jitter is an estimate from .noise of each starved ramp, trip, inverter and bias node of a
lane (ngspice has no periodic noise analysis). The limits that the yield applies are read from
the locked limits file.

| corner | model peak (MHz) | transistors (MHz) | error (%) | model vpp (mV) | transistors (mV) | jitter (ps) | yield (%) | vpp less 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 598 | 601 | 0.50 | 291.9 | 297.1 | 3.66 | 100 | 247.8 |
| ss_cold | 554 | 555 | 0.18 | 327.3 | 333.0 | 4.45 | 100 | 277.2 |
| ss_hot | 579 | 581 | 0.34 | 314.9 | 321.3 | 3.09 | 100 | 280.1 |
| ff_cold | 576 | 579 | 0.52 | 252.0 | 255.5 | 5.12 | 98.53 | 190.9 |
| ff_hot | 575 | 578 | 0.52 | 259.2 | 263.3 | 3.62 | 99.99 | 217.7 |

The transistors' figures in this table come from the model bench's own one-trigger run of the
transmitter (model, the CI run). At ff_hot, 40 mismatch samples of the transmitter (tx bench,
extracted) give a vpp mean of 261.1 mV and a sigma of 12.7 mV, and a mean less three sigma of
223.0 mV; the model's draws there give 259.2 mV, 13.7 mV and 217.7 mV, so the model reads a little
low, inside the 40 samples' interval for the sigma (about 10.4 to 16.3 mV). At ss_cold the CI
run's 40 samples span 493 to 614 MHz and 297.1 to 363.1 mV; the model's draws span 460 to 674 MHz
and keep vpp above 229 mV.

The yield and vpp_3sigma rows are missed at ff_cold, and vpp_3sigma at ff_hot, where the lobe is
widest against the lane spacing: the switch's gate window makes the lobe 8 to 17% wider cold than
hot, which the taps do not follow. Both rows are on the pending list. The jitter estimate is
dominated by the shifter's and trig_rx's ramps (design notes, "Jitter by stage").

The records (doc/model-records.md, model) were made on the design before trig_rx moved onto the
nmos trip: the spectral peak over all 4,096 code sets and the yield with the reference current
20% low and high. They have not been rerun, so this datasheet gives no iref range over which
every row holds; on that earlier design the yield fell to 10.8 to 96.6% at 16 uA except at ss_hot
and stayed at 99.73% or more at 24 uA.

## Power

The supply power at a 10 MHz trigger rate is 0.655 mW at tt (tx bench, extracted, the CI run),
reference current included, against the specification's 1.0 mW. 193 uA is drawn between
triggers at tt (bias bench, the CI run): the bias block's 111 uA with the reference, trig_rx's
10 uA trip reference, the four pulse generators' local driver bias (about 10 uA each), the four
pulsers idling (about 5 uA each) and the shifters' DAC branches (about 5 uA each). The dummy loads
of shifters 1 and 3 are input stages and draw no static current. The lobes, four unit lobes of about 2.8 pC,
and the switching make up the rest.

## Drawn cells

| cell | size (um) | picture |
|---|---|---|
| shifter | 729 x 36 | ![shifter](layout_shifter.png) |
| pgen | 90 x 110 | ![pgen](layout_pgen.png) |
| pulser | 59 x 39 | ![pulser](layout_pulser.png) |
| term | 57 x 126 | ![term](layout_term.png) |
| trig_rx | 91 x 93 | ![trig_rx](layout_trig_rx.png) |

Each drawn cell passes the kit's KLayout DRC, Magic's DRC and LVS against its schematic in its
own configuration (signoff/CELL.toml, the CI run). The drawn trig_rx runs slower than its
schematic (tau0 931 ps at tt against 606 ps), so the transmitter's figures above use trig_rx's
schematic. With the drawn trig_rx extracted, the spectral peak at ss_cold falls below the
specification's 400 MHz: the drawn trig_rx is not to be used until its tau0 row holds. The top
level is not drawn: the wire loads between the blocks are estimates in cells/mandop_tx.spice.

## Connecting the IP

The outputs sit at vdd when idle and sink current during a doublet, so the load connects directly
between the two bond wires: a 100 ohm differential antenna feed or a balun, with no DC path to
ground. Each output's on-chip termination (58 ohm at tt, its contact heads included) sets the
source impedance, but the 3.9 pF across it leaves only 3.5 to 6.3 dB of return loss from 400 to
900 MHz, so a reflection from the load returns nearly whole; keep the bond wires
of outp and outn equal (1 nH each in the benches), since their difference becomes common mode.
Give vdd and vss their own bond wires of about 1 nH; the on-chip decap (590 pF with 0.88 ohm of
damping) holds the supply through the doublet, and the lobes draw up to about 12 mA from vdd where
the middle lane's 8 mA overlaps an outer lane's 4 mA. The latency from the trigger to the
doublet's centre moves by -1.08 ps/mV of supply at tt, so supply noise becomes timing jitter.

The reference is 20 uA sunk into `iref` from a current source referred to vdd (a mirror of the
chip's bandgap current). Every delay and the lobe current scale with it; the range of iref over
which every row holds has not been run on this design (see Model), so the reference should be
held within a few percent of 20 uA. The bias settles within 10 us of vdd and iref; the first
trigger should come after that.

Drive `trig` with a CMOS edge of about 1 ns. The codes are static pins, tied or driven by the
chip's registers. After a 15-to-0 code step the delay is not within 0.1 LSB of its final value
1.4 us later, and no settling time is given (Design review, A10).
