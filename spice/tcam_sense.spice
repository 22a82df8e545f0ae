.subckt tcam_sense_slice vdd vss pre_n sae_n ml ml_in rml_in outp outn
* Every pair below, and the two precharges, are placed symmetric about one
* axis with the tail on it. The ml and rml routes into the input gates, and
* the outp and outn routes, are matched in layer, width, vias and length.
* Sizes are those of tcam_mlpre and tcam_sa, which serve the other 15 entries, and
* each device's junctions are the sums of its drawn fingers'.
* The input routes end in pins of their own (ml_in, rml_in), joined to ml and rml
* outside the core, so that an offset run can swap the two routes and nothing else.
* rml carries the input route of all 16 latches, so each route is drawn with vss
* between it and sae_n, the tail, dp and dn, and sae_n runs on met4 over the axis.

* MATCH-LINE PRECHARGE
* 2 x 1.3 um: an all-bit miss restores in 0.995 ns at ss, where 2 x 1.26 um took 1.008 ns
xpre1 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4
xpre2 ml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4

* TAIL
* 2 um, drawn as fingers on the axis: 4 um resolved 20 ps sooner at ss but its
* gate on sae_n in 16 latches cost 0.5 fJ/bit
xtail tail sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.675 as=0.55 pd=5.7 ps=4.2

* INPUT PAIR
* 2 um: offset sigma 15.4 mV on this extracted core, lines released before sae with
* 16 latches on rml (offset, 100 samples at tt, CI run of dcc4eb1)
* against 20 mV, while every extra um on 16 latches slowed rml by 45 ps at ss (schematic)
xin1 dp ml_in tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.8 as=0.55 pd=5.6 ps=3.1
xin2 dn rml_in tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.8 as=0.55 pd=5.6 ps=3.1

* CROSS-COUPLED PAIRS
* 1 um pfets: each output charges through one weak input device at ss, so keep it light
xlp1 outn outp dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlp2 outp outn dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xln1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1265 as=0.1265 pd=1.05 ps=1.05
xln2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1265 as=0.1265 pd=1.05 ps=1.05

* RESET TO VSS
* symmetric pair on the inner drains
xrp dp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.1265 pd=1.64 ps=1.05
xrn dn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.1265 pd=1.64 ps=1.05
* symmetric pair on the outputs
xrop outp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1265 as=0.1155 pd=1.05 ps=0.97
xron outn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1265 as=0.1155 pd=1.05 ps=0.97
.ends tcam_sense_slice

.subckt tcam_sense_dummy vss rml
* data gates off, search gates off, cell sizes and the junctions of the cell's strip
* vss-sl-na1-q-rml-q-na2-sl-vss: the data fingers share one rml drain, and each
* inner node is uncontacted diffusion between two gates
xda1 rml vss na1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsa1 na1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
xda2 rml vss na2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsa2 na2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
xdb1 rml vss nb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsb1 nb1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
xdb2 rml vss nb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21
xsb2 nb2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78
.ends tcam_sense_dummy

.subckt tcam_sense_replica vdd vddr vss pre_n rsl rml trip
* Every PMOS body is on vdd, so that the core needs one n-well; only the replica's
* PMOS sources are on vddr.

* REPLICA PRECHARGE
* about 2.5x the ml precharge for about twice a match line's capacitance, since an
* rml left low trips early: rml restores in 0.91 ns at ss, where 4 x 1.26 um took
* 1.03 ns once the stack was wider. xpre1 and xpre2 mirror the two ml precharge
* fingers about the core's axis; xpre3 and xpre4 sit in the replica row.
xpre1 rml pre_n vddr vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4
xpre2 rml pre_n vddr vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.3575 as=0.52 pd=1.85 ps=3.4
xpre3 rml pre_n vddr vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.44 as=0.64 pd=2.15 ps=4.0
xpre4 rml pre_n vddr vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.44 as=0.44 pd=2.15 ps=2.15

* REPLICA STACK
* The replica stack and the 16 dummy pairs are placed as one plain row.
* 0.95 um, 0.79 of a one-bit miss's two 0.6 um fingers, on about twice a match
* line's capacitance: rml falls at 0.39 of a one-bit miss's rate at ss, the fastest
* that kept 300 mV of one-bit-miss decision margin at ss and sf. 1.2 um (0.49 of the
* rate) left 250 mV of line difference at ss, 1.0 um 289 mV in 100 samples at ss.
xrd rml vddr rn vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xrs rn rsl vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* DUMMY PAIRS
xd0 vss rml tcam_sense_dummy
xd1 vss rml tcam_sense_dummy
xd2 vss rml tcam_sense_dummy
xd3 vss rml tcam_sense_dummy
xd4 vss rml tcam_sense_dummy
xd5 vss rml tcam_sense_dummy
xd6 vss rml tcam_sense_dummy
xd7 vss rml tcam_sense_dummy
xd8 vss rml tcam_sense_dummy
xd9 vss rml tcam_sense_dummy
xd10 vss rml tcam_sense_dummy
xd11 vss rml tcam_sense_dummy
xd12 vss rml tcam_sense_dummy
xd13 vss rml tcam_sense_dummy
xd14 vss rml tcam_sense_dummy
xd15 vss rml tcam_sense_dummy

* TRIP INVERTER
* At ss the pfet conducts only once rml is below about 0.56 V, and rml keeps
* falling while trip rises into the sae driver's 7 um of gate, so the pfet is wide:
* two 6.72 um fingers put the latch's start 0.15 V higher on a half-rate ramp at
* ss than two 1.68 um fingers (trip_path block deck), for about 15 fF on rml.
* The nfet's 0.5 um channel fights the pfet less as rml crosses the trip level.
xtn trip rml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.189 as=0.168 pd=1.74 ps=1.64
xtp trip rml vddr vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.696 as=4.3 pd=14.54 ps=16.47
.ends tcam_sense_replica

.subckt tcam_sense vdd vddr vss pre_n rsl sae_n ml ml_in rml rml_in outp outn trip
xslice vdd vss pre_n sae_n ml ml_in rml_in outp outn tcam_sense_slice
xreplica vdd vddr vss pre_n rsl rml trip tcam_sense_replica
.ends tcam_sense
