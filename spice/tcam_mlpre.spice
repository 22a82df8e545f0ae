.subckt tcam_mlpre vdd pre_n ml
* 2 x 1.3 um: an all-bit miss leaves 16 inner nodes at 0 V behind on data
* devices, and 2 x 1.26 um restored that line in 1.008 ns at ss against 1.0 ns
* once the sense path was short
xm1 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4
xm2 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4
* drain pad and strap of the drawn core's ml precharge, to vdd and pre_n in its
* extraction (signoff extract signoff/tcam_sense.toml tcam_sense)
cw_ml ml vdd 0.35f
.ends tcam_mlpre
