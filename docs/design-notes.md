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
