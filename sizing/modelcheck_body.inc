* The shifter at code 15 with the BSIM4 parameter check on, included by the model-check deck that
* the Makefile writes for each corner (model corner, .temp, vdd, then cells/shifter.spice). It
* runs in a folder of its own, so the bsim4v5.out that the check writes there is this run's.
* vbp comes from a diode of five 1/0.5 fingers on 10 uA, as the bias block's.
vdd vdd 0 {vdd}
ib vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
vin in 0 0
vbn vbn 0 0
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
xs vdd 0 in out b0 b1 b2 b3 vbn vbp shifter
.control
set num_threads=1
op
print @m.xs.xdb.msky130_fd_pr__pfet_01v8[id]
.endc
