.subckt tcam_mlpre vdd pre_n ml
* 1.2 um: 40 fF back within 20 mV of vdd in 1 ns at fs, where a 1.0 um device has no margin
xm1 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tcam_mlpre
