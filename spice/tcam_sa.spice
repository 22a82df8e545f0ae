.subckt tcam_sa vdd vss sae_n ml rml outp outn
* Each device has the junctions of its fingers in the drawn core, summed.

* TAIL
* 2 um: 4 um resolved 20 ps sooner at ss, but its gate on sae_n cost 0.5 fJ/bit
xtail tail sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.675 as=0.55 pd=5.7 ps=4.2

* INPUT PAIR
* 2 um by 0.15 um: offset sigma 15.4 mV on the extracted core, lines released before sae with
* 16 latches on rml (offset, 100 samples at tt, CI run of dcc4eb1) against 20 mV.
* 3 um gave 10.5 mV (the earlier bench with both lines held, schematic) but loaded every
* ml and rml enough to put energy over its limit. Every extra um on all 16 latches slowed
* rml by 45 ps at ss (schematic, before the routes), and a longer channel
* raises |Vt| near the 1 V of gate drive left at ss
xin1 dp ml tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.8 as=0.55 pd=5.6 ps=3.1
xin2 dn rml tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.8 as=0.55 pd=5.6 ps=3.1

* CROSS-COUPLED PAIRS
* 1 um: the output node charges from one weak input device at ss, so keep it light
xlp1 outn outp dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlp2 outp outn dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
xln1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1265 as=0.1265 pd=1.05 ps=1.05
xln2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1265 as=0.1265 pd=1.05 ps=1.05

* RESET TO VSS
xrp dp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.1265 pd=1.64 ps=1.05
xrn dn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.1265 pd=1.64 ps=1.05
xrop outp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1265 as=0.1155 pd=1.05 ps=0.97
xron outn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1265 as=0.1155 pd=1.05 ps=0.97
* WIRING, TYPED FROM THE DRAWN CORE
* Each value is taken from the C-only extraction of tcam_sense (signoff extract
* signoff/tcam_sense.toml tcam_sense), until the sense column is drawn. Without the
* latch's own wiring the 15 latches decided before the drawn one and kicked rml
* ahead of it.
* latch nodes: the net's capacitors less the input routes' couplings below
cw_outp outp vss 2.08f
cw_outn outn vss 2.09f
cw_dp dp vss 2.32f
cw_dn dn vss 2.32f
cw_tail tail vss 1.42f
* input routes (the core's ml_in and rml_in): the couplings that the latch kicks
* through, and the rest to vss. Sixteen rml routes put 16 sae_n couplings on rml.
cr_ml_sae ml sae_n 0.066f
cr_ml_rml ml rml 0.187f
cr_ml_tail ml tail 0.116f
cr_ml_dp ml dp 0.026f
cr_ml_dn ml dn 0.010f
cr_ml ml vss 2.12f
cr_rml_sae rml sae_n 0.066f
cr_rml_tail rml tail 0.125f
cr_rml_dn rml dn 0.027f
cr_rml_dp rml dp 0.009f
cr_rml rml vss 2.19f
.ends tcam_sa
