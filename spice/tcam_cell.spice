.subckt tcam_cell vdd vss wl bla blab blb blbb sl slb ml

* CELL A
* pull-up at minimum so the access device wins a write at sf
xpa1 qa qan vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2 qan qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down equal to access, the cell is never read through its bit lines
xna1 qa qan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2 qan qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access at minimum, still flips the cell in 85 ps at sf
xga1 bla wl qa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga2 blab wl qan vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL B
xpb1 qb qbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1 qb qbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 qbn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb2 blbb wl qbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARE STACKS
* Wc = 0.6 per finger: one finger pair discharges the 75 fF replica at about 1 V/ns at ss.
* Junctions are those of the strip vss-sl-na1-q-ml-q-na2-sl-vss: the two data fingers
* share one contacted ml drain, and each inner node is uncontacted diffusion between
* two gates, so the two stacks of a half have an inner node each.
xda1 ml qa na1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsa1 na1 sl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
xda2 ml qa na2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsa2 na2 sl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78

xdb1 ml qb nb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsb1 nb1 slb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
xdb2 ml qb nb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsb2 nb2 slb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78

.ends tcam_cell
