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
