.subckt tcam_sa vdd vss sae_n ml rml outp outn

* TAIL
* 2 um: 4 um resolved 20 ps sooner at ss, but its gate on sae_n cost 0.5 fJ/bit
xtail tail sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* 2 um by 0.15 um: offset sigma 13.9 mV on the extracted core, lines released before sae with
* 16 latches on rml (offset, 100 samples at tt, CI run of dc7cf72) against 20 mV.
* 3 um gave 10.5 mV (the earlier bench with both lines held, schematic) but loaded every
* ml and rml enough to put energy over its limit. Every extra um on all 16 latches slowed
* rml by 45 ps at ss (schematic, before the routes), and a longer channel
* raises |Vt| near the 1 V of gate drive left at ss
xin1 dp ml tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 dn rml tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSS-COUPLED PAIRS
* 1 um: the output node charges from one weak input device at ss, so keep it light
xlp1 outn outp dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 outp outn dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xln2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET TO VSS
xrp dp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn dn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrop outp sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron outn sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* WIRING, TYPED FROM THE DRAWN CORE
* Each value is taken from the C-only extraction of tcam_sense (signoff extract
* signoff/tcam_sense.toml tcam_sense), until the sense column is drawn. Without the
* latch's own wiring the 15 latches decided before the drawn one and kicked rml
* ahead of it.
* latch nodes: the net's capacitors less the input routes' couplings below
cw_outp outp vss 2.094f
cw_outn outn vss 2.096f
cw_dp dp vss 2.319f
cw_dn dn vss 2.317f
cw_tail tail vss 1.276f
* input routes (the core's ml_in and rml_in): the couplings that the latch kicks
* through, and the rest to vss. Sixteen rml routes put 16 sae_n couplings on rml.
cr_ml_sae ml sae_n 0.020f
cr_ml_rml ml rml 0.096f
cr_ml_tail ml tail 0.112f
cr_ml_dp ml dp 0.026f
cr_ml_dn ml dn 0.010f
cr_ml ml vss 1.716f
cr_rml_sae rml sae_n 0.020f
cr_rml_tail rml tail 0.121f
cr_rml_dn rml dn 0.027f
cr_rml_dp rml dp 0.009f
cr_rml rml vss 1.798f
.ends tcam_sa
