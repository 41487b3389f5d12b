* Starved-stage delay bench, included by delay_tt.cir (tt, 27 C, 1.8 V) and delay_ss_cold.cir (ss,
* -40 C, 1.62 V), which load the model corner and set .temp and .param vdd. Those are sourced by
* the control decks delay.sp and delay_ss_cold.sp, which first set the kit's compatibility mode
* (ngbehavior=hsa, the kit's spinit: w is the total width of nf fingers) and the output file names
* out and outg. Without that mode ngspice bins multi-finger devices wrongly, and stops on some.
*
* The stage is the one in trig_rx and pgen (NMOS side: a falling output for a rising input).
* Output o; PMOS input switch 2/0.15 from o to t; 20 PMOS reset fingers of 1/0.5 on vbp from t to
* vdd; the input NMOS switch 4/0.15 (2 fingers) from o to q; N NMOS starving fingers of 0.5/0.5
* (drain q, gate vbn, source vss), so q idles at vss and every edge starts from the same state;
* a MIM load (cap_mim_m3_1, square of side s) on o; then the minimum squaring inverter 0.65/1.3.
* When the switch closes, o shares its charge with q (the fingers' drain and channel), which rises
* to about vdd less the switch's threshold; the delay is C V / I from there.
* Table stages: N = 10, 20, 40, 60, 80 fingers by s = 0 (no MIM), 1.5, 2.2, 3, 4.5 um, 25 in all
* (the MIM's capacitance is 2 fF/um^2 x (s + 0.15 um)^2 in the kit's nominal model).
* Each squaring inverter drives the rest of trig_rx's delay element: a second 0.65/1.3 inverter,
* a 2/4 inverter, and that one's loads in trig_rx (a tap buffer's first inverter 1/2 and the input
* of the next stage, here a whole stage at N = 20 without MIM).
* Pulse-generator stages: N = 20 by the same five sides, each followed by pgen's squaring pair
* (0.65/1.3, then 1/2), its NAND (2 um devices, the other input on the bench input, as the
* pulse generator's own input a is) and the NAND's load (the 1/2 buffer inverter).
*
* Bias, from ideal sources (a sizing bench): vbn is the gate of a diode of 5 starving fingers
* (nfet w=2.5 l=0.5 nf=5) fed 10 uA, so one finger copies 2 uA and N fingers N x 2 uA when
* saturated; vbp is the gate of a diode of 5 reset fingers (pfet w=5 l=0.5 nf=5) fed 10 uA (vbp
* only holds the reset off the measured edge). Both diodes are the ones the bias block carries.
* Input: linear ramp 0 to vdd in 50 ps starting at 0.2 ns.
* Figures, all between 50 % points (vdd/2):
*   delay_s  input rising to the stage output falling
*   inv3_s   stage output falling to the 2/4 inverter's output rising (trig_rx's three inverters)
*   pw_s     pulse generator: NAND output falling (after the input) to rising (after the delayed
*            edge), the width of the low pulse that becomes the gate pulse
* Junction areas: shared inner diffusions 0.29 um long, nf/2+1 strips (integer part) a side:
* ad = as = (nf/2+1) x wf x 0.29, pd = ps = (nf/2+1) x 2 x (wf + 0.29), as in the cells.

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 0.2n 0 0.25n {vdd})

* The diodes' gate voltages reach the stages through ideal unity-gain buffers (E), so vbn and vbp
* are held at their DC values while 30 stages switch: a perfectly decoupled bias. Without them the
* starving fingers' gate-drain capacitance, whose drains jump from 0 to about 0.9 V at the edge,
* would move the undecoupled diode node and the table would hold that movement.
Ibn vdd vbnd 10u
XBN vbnd vbnd 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74
Ebn vbn 0 vbnd 0 1
Ibp vbpd 0 10u
XBP vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
Ebp vbp 0 vbpd 0 1

* the stage with its squaring inverter (output sq); n fingers of 0.5 um, strips = floor(n/2)+1
.subckt stage in o sq vdd vbn vbp n=20
XPI o in t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38
XNI o in q 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XN0 q vbn 0 0 sky130_fd_pr__nfet_01v8 w={0.5*n} l=0.5 nf={n}
+ ad={(floor(n/2)+1)*0.145} as={(floor(n/2)+1)*0.145} pd={(floor(n/2)+1)*1.58} ps={(floor(n/2)+1)*1.58}
XQN sq o 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XQP sq o vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends stage

* the rest of trig_rx's delay element after the squaring inverter, with its loads
.subckt trxtail sq d3 vdd vbn vbp
XD2N d2 sq 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XD2P d2 sq vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XD3N d3 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3P d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap buffer's first inverter
XTN tn d3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP tn d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* next stage (its input is the load)
XL d3 lo lsq vdd vbn vbp stage n=20
.ends trxtail

* the rest of pgen's pulse path after the squaring inverter: 1/2 inverter, NAND, buffer inverter
.subckt pgtail a sq nd vdd
XP4N bd sq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4P bd sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 nd a nn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 nn bd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP1 nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 nd bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5N e1 nd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5P e1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pgtail

* ---- table stages: node o<N>_<j>, side index j = 0..4 for 0, 1.5, 2.2, 3, 4.5 um
XS10_0 in o10_0 sq10_0 vdd vbn vbp stage n=10
XS10_1 in o10_1 sq10_1 vdd vbn vbp stage n=10
XS10_2 in o10_2 sq10_2 vdd vbn vbp stage n=10
XS10_3 in o10_3 sq10_3 vdd vbn vbp stage n=10
XS10_4 in o10_4 sq10_4 vdd vbn vbp stage n=10
XS20_0 in o20_0 sq20_0 vdd vbn vbp stage n=20
XS20_1 in o20_1 sq20_1 vdd vbn vbp stage n=20
XS20_2 in o20_2 sq20_2 vdd vbn vbp stage n=20
XS20_3 in o20_3 sq20_3 vdd vbn vbp stage n=20
XS20_4 in o20_4 sq20_4 vdd vbn vbp stage n=20
XS40_0 in o40_0 sq40_0 vdd vbn vbp stage n=40
XS40_1 in o40_1 sq40_1 vdd vbn vbp stage n=40
XS40_2 in o40_2 sq40_2 vdd vbn vbp stage n=40
XS40_3 in o40_3 sq40_3 vdd vbn vbp stage n=40
XS40_4 in o40_4 sq40_4 vdd vbn vbp stage n=40
XS60_0 in o60_0 sq60_0 vdd vbn vbp stage n=60
XS60_1 in o60_1 sq60_1 vdd vbn vbp stage n=60
XS60_2 in o60_2 sq60_2 vdd vbn vbp stage n=60
XS60_3 in o60_3 sq60_3 vdd vbn vbp stage n=60
XS60_4 in o60_4 sq60_4 vdd vbn vbp stage n=60
XS80_0 in o80_0 sq80_0 vdd vbn vbp stage n=80
XS80_1 in o80_1 sq80_1 vdd vbn vbp stage n=80
XS80_2 in o80_2 sq80_2 vdd vbn vbp stage n=80
XS80_3 in o80_3 sq80_3 vdd vbn vbp stage n=80
XS80_4 in o80_4 sq80_4 vdd vbn vbp stage n=80
XT10_0 sq10_0 d10_0 vdd vbn vbp trxtail
XT10_1 sq10_1 d10_1 vdd vbn vbp trxtail
XT10_2 sq10_2 d10_2 vdd vbn vbp trxtail
XT10_3 sq10_3 d10_3 vdd vbn vbp trxtail
XT10_4 sq10_4 d10_4 vdd vbn vbp trxtail
XT20_0 sq20_0 d20_0 vdd vbn vbp trxtail
XT20_1 sq20_1 d20_1 vdd vbn vbp trxtail
XT20_2 sq20_2 d20_2 vdd vbn vbp trxtail
XT20_3 sq20_3 d20_3 vdd vbn vbp trxtail
XT20_4 sq20_4 d20_4 vdd vbn vbp trxtail
XT40_0 sq40_0 d40_0 vdd vbn vbp trxtail
XT40_1 sq40_1 d40_1 vdd vbn vbp trxtail
XT40_2 sq40_2 d40_2 vdd vbn vbp trxtail
XT40_3 sq40_3 d40_3 vdd vbn vbp trxtail
XT40_4 sq40_4 d40_4 vdd vbn vbp trxtail
XT60_0 sq60_0 d60_0 vdd vbn vbp trxtail
XT60_1 sq60_1 d60_1 vdd vbn vbp trxtail
XT60_2 sq60_2 d60_2 vdd vbn vbp trxtail
XT60_3 sq60_3 d60_3 vdd vbn vbp trxtail
XT60_4 sq60_4 d60_4 vdd vbn vbp trxtail
XT80_0 sq80_0 d80_0 vdd vbn vbp trxtail
XT80_1 sq80_1 d80_1 vdd vbn vbp trxtail
XT80_2 sq80_2 d80_2 vdd vbn vbp trxtail
XT80_3 sq80_3 d80_3 vdd vbn vbp trxtail
XT80_4 sq80_4 d80_4 vdd vbn vbp trxtail
* MIM loads (side 0: none)
XC10_1 o10_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC10_2 o10_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC10_3 o10_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC10_4 o10_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC20_1 o20_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC20_2 o20_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC20_3 o20_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC20_4 o20_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC40_1 o40_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC40_2 o40_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC40_3 o40_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC40_4 o40_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC60_1 o60_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC60_2 o60_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC60_3 o60_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC60_4 o60_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC80_1 o80_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC80_2 o80_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC80_3 o80_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC80_4 o80_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ---- pulse-generator stages: N = 20, node g_<j>, NAND output nd_<j>
XG0 in g_0 gsq_0 vdd vbn vbp stage n=20
XG1 in g_1 gsq_1 vdd vbn vbp stage n=20
XG2 in g_2 gsq_2 vdd vbn vbp stage n=20
XG3 in g_3 gsq_3 vdd vbn vbp stage n=20
XG4 in g_4 gsq_4 vdd vbn vbp stage n=20
XGT0 in gsq_0 nd_0 vdd pgtail
XGT1 in gsq_1 nd_1 vdd pgtail
XGT2 in gsq_2 nd_2 vdd pgtail
XGT3 in gsq_3 nd_3 vdd pgtail
XGT4 in gsq_4 nd_4 vdd pgtail
XGC1 g_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XGC2 g_2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XGC3 g_3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XGC4 g_4 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.control
set num_threads=1
save in vbn
+ o10_0 o10_1 o10_2 o10_3 o10_4 o20_0 o20_1 o20_2 o20_3 o20_4 o40_0 o40_1 o40_2 o40_3 o40_4
+ o60_0 o60_1 o60_2 o60_3 o60_4 o80_0 o80_1 o80_2 o80_3 o80_4
+ d10_0 d10_1 d10_2 d10_3 d10_4 d20_0 d20_1 d20_2 d20_3 d20_4 d40_0 d40_1 d40_2 d40_3 d40_4
+ d60_0 d60_1 d60_2 d60_3 d60_4 d80_0 d80_1 d80_2 d80_3 d80_4
+ g_0 g_1 g_2 g_3 g_4 nd_0 nd_1 nd_2 nd_3 nd_4
tran 1p 6n 0 5p
let half = v(in)[length(v(in))-1]/2
compose sides values 0 1.5 2.2 3 4.5
echo "fingers mim_side_um delay_s inv3_s" > $out
echo "mim_side_um delay_s pw_s" > $outg
* -1 stays in a table where a measure finds no crossing; tables.py refuses it. Each measure is
* reset before it runs, since a failed meas keeps the old value.
foreach n 10 20 40 60 80
  let j = 0
  while j < 5
    set jj = "$&j"
    let t_in = -1
    let t_o = -1
    let t_d = -1
    meas tran t_in when v(in)=$&half rise=1
    meas tran t_o when v(o{$n}_{$jj})=$&half fall=1
    meas tran t_d when v(d{$n}_{$jj})=$&half rise=1
    let dly = t_o - t_in
    let inv3 = t_d - t_o
    if t_in < 0 | t_o < 0 | t_d < 0
      let dly = -1
      let inv3 = -1
    end
    let s = sides[j]
    echo "$n $&s $&dly $&inv3" >> $out
    let j = j + 1
  end
end
let j = 0
while j < 5
  set jj = "$&j"
  let t_in = -1
  let t_o = -1
  let t_f = -1
  let t_r = -1
  meas tran t_in when v(in)=$&half rise=1
  meas tran t_o when v(g_{$jj})=$&half fall=1
  meas tran t_f when v(nd_{$jj})=$&half fall=1
  meas tran t_r when v(nd_{$jj})=$&half rise=1
  let dly = t_o - t_in
  let pw = t_r - t_f
  if t_in < 0 | t_o < 0 | t_f < 0 | t_r < 0
    let dly = -1
    let pw = -1
  end
  let s = sides[j]
  echo "$&s $&dly $&pw" >> $outg
  let j = j + 1
end
let vbn0 = v(vbn)[0]
echo "delay: vbn = $&vbn0 V at t = 0; wrote $out and $outg"
.endc
