* gm/ID characterisation body, included by gmid.sp (tt 27 C), gmid_ss_cold.sp (ss -40 C) and
* gmid_ff_hot.sp (ff 85 C). The top deck loads the model corner, sets .temp and, in a .control
* block that runs before this one, the output file names outn and outp.
*
* Six NMOS and six PMOS, one per channel length, all W = 5 um single finger with junction areas
* ad = as = 5*0.29 um^2 and pd = ps = 2*(5+0.29) um. One DC sweep of the common gate source
* drives all twelve; each drain has its own 0.9 V source so each drain current is read apart.
*   NMOS: source = bulk = 0, VDS = 0.9 V, VGS = v(g).
*   PMOS: source = bulk = vdd = 1.8 V, drain at 0.9 V (|VDS| = 0.9 V), gate at 1.8 - v(g),
*         so v(g) is |VGS| = VSG.

Vdd vdd 0 1.8
Vg  g   0 0
* PMOS gate = vdd - v(g)
Egp gp 0 vdd g 1

XN1 dn1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 dn2 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
XN3 dn3 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4 dn4 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XN5 dn5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
XN6 dn6 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
Vdn1 dn1 0 0.9
Vdn2 dn2 0 0.9
Vdn3 dn3 0 0.9
Vdn4 dn4 0 0.9
Vdn5 dn5 0 0.9
Vdn6 dn6 0 0.9

XP1 dp1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2 dp2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3 dp3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XP4 dp4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XP5 dp5 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
XP6 dp6 gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
Vdp1 dp1 0 0.9
Vdp2 dp2 0 0.9
Vdp3 dp3 0 0.9
Vdp4 dp4 0 0.9
Vdp5 dp5 0 0.9
Vdp6 dp6 0 0.9

.control
set num_threads=1
* Save only the gate node, the drain currents and the model's own gm, gds and vth of each device.
save g
foreach k 1 2 3 4 5 6
  save vdn{$k}#branch @m.xn{$k}.msky130_fd_pr__nfet_01v8[gm] @m.xn{$k}.msky130_fd_pr__nfet_01v8[gds] @m.xn{$k}.msky130_fd_pr__nfet_01v8[vth]
  save vdp{$k}#branch @m.xp{$k}.msky130_fd_pr__pfet_01v8[gm] @m.xp{$k}.msky130_fd_pr__pfet_01v8[gds] @m.xp{$k}.msky130_fd_pr__pfet_01v8[vth]
end
dc vg 0 1.8 0.01

* One block of rows per L, appended to one file per device type. Columns (after the sweep
* column that wrdata writes first): l_um [um], vgs [V] (|VGS| for the PMOS), id_per_w [A/um],
* gm [S] and gds [S] of the 5 um device, gm_over_id [1/V], vth [V] (the model's own vth, |vth|
* for the PMOS). gm and gds are the model's small-signal values at the bias point.
set wr_singlescale
set wr_vecnames
unset appendwrite
let idx = 0
foreach lv 0.15 0.5 1 2 4 8
  let idx = idx + 1
  set k = "$&idx"
  let l_um = 0*v(g) + {$lv}
  let vgs = v(g)
  let id_per_w = -i(vdn{$k})/5
  let gm = @m.xn{$k}.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.xn{$k}.msky130_fd_pr__nfet_01v8[gds]
  let gm_over_id = gm/(id_per_w*5)
  let vth = @m.xn{$k}.msky130_fd_pr__nfet_01v8[vth]
  wrdata $outn l_um vgs id_per_w gm gds gm_over_id vth
  let id_per_w = i(vdp{$k})/5
  let gm = @m.xp{$k}.msky130_fd_pr__pfet_01v8[gm]
  let gds = @m.xp{$k}.msky130_fd_pr__pfet_01v8[gds]
  let gm_over_id = gm/(id_per_w*5)
  let vth = abs(@m.xp{$k}.msky130_fd_pr__pfet_01v8[vth])
  wrdata $outp l_um vgs id_per_w gm gds gm_over_id vth
  set appendwrite
  unset wr_vecnames
end
echo "gmid: wrote $outn and $outp"
.endc
