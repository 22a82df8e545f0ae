.subckt tcam_mlpre vdd pre_n ml
* 2 x 1.2 um: an all-bit miss leaves 16 inner nodes at 0 V behind on data
* devices, and 1.2 um alone takes 1.65 ns to restore that line at ss
xm1 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends tcam_mlpre
