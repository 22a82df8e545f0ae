offset of the sense amplifier as the macro sees it
* rml at sae, full match after a miss, in the search bench at tt with the core
* extracted; the core's configuration sets every corner's own level
.param vrml=0.687
* The flip is searched for by bisection over ml - rml at release, in a
* bracket of center +- span. The 16 latches' kick on rml sets the center,
* and the span holds five sigma of mismatch about the flip at tt, ss and ff.
.param center=0.1
.param span=0.128
.param steps=9
.param wire_load=1
.param rml_wire=1
* Both lines float from the release until the decision is read. At 1.62 V
* and -40 C a decision 5 mV from the flip was still under half swing 1.2 ns
* after sae, so the read waits 2.4 ns at the low supply.
.param trelease=0.1n
.param tsae=0.3n
.param tread={vdd < 1.7 ? 2.4n : 1.2n}
.param edge=50p

.include ../spice/tcam_word.spice

* SUPPLY AND STATIC CONTROLS
* precharge off, replica stack off, so both lines hold what they were released at
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vpre pres 0 {vdd}
rpre pres pre_n 1k
vrsl rsls 0 0
rrsl rsls rsl 1k
vbl bl 0 {vdd}

* LINE DRIVERS AND RELEASE SWITCHES
* Both lines are driven through 200 ohm and one transmission gate each, and
* released together before sae. Minimum devices keep the charge that the
* gates inject small; the bench measures ml - rml after the release, so what
* is left of it is in the figure's input, not in the offset.
vml mls 0 {vrml}
rml mls ml_drive 200
vrml rmls 0 {vrml}
rrml rmls rml_drive 200
vrel rels 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rrel rels release 500
vrel_n rel_ns 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
rrel_n rel_ns release_n 500
xswn_ml ml_drive release ml 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp_ml ml_drive release_n ml vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn_rml rml_drive release rml 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp_rml rml_drive release_n rml vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE CLOCK
* The sae driver's last two stages, kit devices of tcam_ctrl's sizes, from a
* trip_n edge of 80 ps through 500 ohm, into the 16 tails and the sae_n wire.
vtrip trip_ns 0 pwl(0 {vdd} {tsae} {vdd} {tsae+80p} 0)
rtrip trip_ns trip_n 500
xsaen sae trip_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaep sae trip_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsae_nn sae_n sae 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_np sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_sae_n sae_n 0 {10e-15*wire_load}

* CRITICAL ENTRY
* a stored word with every search line low, its wire and the core with its output latch
xword vdd 0 0 ml bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl
+ bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl
+ bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 tcam_word
cwire_ml ml 0 {12e-15*wire_load}
xcore vdd vddr 0 pre_n rsl sae_n ml rml outp outn trip tcam_sense
xlatch vdd 0 outp outn match tcam_outlat
cmatch match 0 10f
* the sae driver's first stage on trip
xtrip_n 0 trip 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_p vdd trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA LINE
* its wire, scaled with the replica's wiring as in the slice
cwire_rml rml 0 {15e-15*wire_load*rml_wire}

* OTHER ENTRIES
* Each has its own sense amplifier on rml, precharge and line, and the input
* gates of its output latch on outp and outn.
* Every other entry misses in one bit, its line held low by one compare
* stack pair with the other 62 data drains off, so all 15 inputs on ml are
* fully on and the kick on rml is that of a search with 15 entries missing.
* The input routes are 2.22 fF each, from the extracted core.
xpre0 vdd pre_n ml0 tcam_mlpre
xsa0 vdd 0 sae_n ml0 rml outp0 outn0 tcam_sa
xlatch_noutp0 0 outp0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp0 vdd outp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn0 0 outn0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn0 vdd outn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd0 ml0 vdd miss0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms0 miss0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml0 ml0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml0 ml0 0 {12e-15*wire_load}
croute_ml0 ml0 0 2.22e-15
croute_rml0 rml 0 {2.22e-15*rml_wire}

xpre1 vdd pre_n ml1 tcam_mlpre
xsa1 vdd 0 sae_n ml1 rml outp1 outn1 tcam_sa
xlatch_noutp1 0 outp1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp1 vdd outp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn1 0 outn1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn1 vdd outn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd1 ml1 vdd miss1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms1 miss1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml1 ml1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml1 ml1 0 {12e-15*wire_load}
croute_ml1 ml1 0 2.22e-15
croute_rml1 rml 0 {2.22e-15*rml_wire}

xpre2 vdd pre_n ml2 tcam_mlpre
xsa2 vdd 0 sae_n ml2 rml outp2 outn2 tcam_sa
xlatch_noutp2 0 outp2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp2 vdd outp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn2 0 outn2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn2 vdd outn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 ml2 vdd miss2 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms2 miss2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml2 ml2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml2 ml2 0 {12e-15*wire_load}
croute_ml2 ml2 0 2.22e-15
croute_rml2 rml 0 {2.22e-15*rml_wire}

xpre3 vdd pre_n ml3 tcam_mlpre
xsa3 vdd 0 sae_n ml3 rml outp3 outn3 tcam_sa
xlatch_noutp3 0 outp3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp3 vdd outp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn3 0 outn3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn3 vdd outn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd3 ml3 vdd miss3 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms3 miss3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml3 ml3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml3 ml3 0 {12e-15*wire_load}
croute_ml3 ml3 0 2.22e-15
croute_rml3 rml 0 {2.22e-15*rml_wire}

xpre4 vdd pre_n ml4 tcam_mlpre
xsa4 vdd 0 sae_n ml4 rml outp4 outn4 tcam_sa
xlatch_noutp4 0 outp4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp4 vdd outp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn4 0 outn4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn4 vdd outn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd4 ml4 vdd miss4 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms4 miss4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml4 ml4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml4 ml4 0 {12e-15*wire_load}
croute_ml4 ml4 0 2.22e-15
croute_rml4 rml 0 {2.22e-15*rml_wire}

xpre5 vdd pre_n ml5 tcam_mlpre
xsa5 vdd 0 sae_n ml5 rml outp5 outn5 tcam_sa
xlatch_noutp5 0 outp5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp5 vdd outp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn5 0 outn5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn5 vdd outn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd5 ml5 vdd miss5 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms5 miss5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml5 ml5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml5 ml5 0 {12e-15*wire_load}
croute_ml5 ml5 0 2.22e-15
croute_rml5 rml 0 {2.22e-15*rml_wire}

xpre6 vdd pre_n ml6 tcam_mlpre
xsa6 vdd 0 sae_n ml6 rml outp6 outn6 tcam_sa
xlatch_noutp6 0 outp6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp6 vdd outp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn6 0 outn6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn6 vdd outn6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd6 ml6 vdd miss6 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms6 miss6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml6 ml6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml6 ml6 0 {12e-15*wire_load}
croute_ml6 ml6 0 2.22e-15
croute_rml6 rml 0 {2.22e-15*rml_wire}

xpre7 vdd pre_n ml7 tcam_mlpre
xsa7 vdd 0 sae_n ml7 rml outp7 outn7 tcam_sa
xlatch_noutp7 0 outp7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp7 vdd outp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn7 0 outn7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn7 vdd outn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd7 ml7 vdd miss7 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms7 miss7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml7 ml7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml7 ml7 0 {12e-15*wire_load}
croute_ml7 ml7 0 2.22e-15
croute_rml7 rml 0 {2.22e-15*rml_wire}

xpre8 vdd pre_n ml8 tcam_mlpre
xsa8 vdd 0 sae_n ml8 rml outp8 outn8 tcam_sa
xlatch_noutp8 0 outp8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp8 vdd outp8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn8 0 outn8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn8 vdd outn8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd8 ml8 vdd miss8 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms8 miss8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml8 ml8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml8 ml8 0 {12e-15*wire_load}
croute_ml8 ml8 0 2.22e-15
croute_rml8 rml 0 {2.22e-15*rml_wire}

xpre9 vdd pre_n ml9 tcam_mlpre
xsa9 vdd 0 sae_n ml9 rml outp9 outn9 tcam_sa
xlatch_noutp9 0 outp9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp9 vdd outp9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn9 0 outn9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn9 vdd outn9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd9 ml9 vdd miss9 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms9 miss9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml9 ml9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml9 ml9 0 {12e-15*wire_load}
croute_ml9 ml9 0 2.22e-15
croute_rml9 rml 0 {2.22e-15*rml_wire}

xpre10 vdd pre_n ml10 tcam_mlpre
xsa10 vdd 0 sae_n ml10 rml outp10 outn10 tcam_sa
xlatch_noutp10 0 outp10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp10 vdd outp10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn10 0 outn10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn10 vdd outn10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd10 ml10 vdd miss10 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms10 miss10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml10 ml10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml10 ml10 0 {12e-15*wire_load}
croute_ml10 ml10 0 2.22e-15
croute_rml10 rml 0 {2.22e-15*rml_wire}

xpre11 vdd pre_n ml11 tcam_mlpre
xsa11 vdd 0 sae_n ml11 rml outp11 outn11 tcam_sa
xlatch_noutp11 0 outp11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp11 vdd outp11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn11 0 outn11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn11 vdd outn11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd11 ml11 vdd miss11 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms11 miss11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml11 ml11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml11 ml11 0 {12e-15*wire_load}
croute_ml11 ml11 0 2.22e-15
croute_rml11 rml 0 {2.22e-15*rml_wire}

xpre12 vdd pre_n ml12 tcam_mlpre
xsa12 vdd 0 sae_n ml12 rml outp12 outn12 tcam_sa
xlatch_noutp12 0 outp12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp12 vdd outp12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn12 0 outn12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn12 vdd outn12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd12 ml12 vdd miss12 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms12 miss12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml12 ml12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml12 ml12 0 {12e-15*wire_load}
croute_ml12 ml12 0 2.22e-15
croute_rml12 rml 0 {2.22e-15*rml_wire}

xpre13 vdd pre_n ml13 tcam_mlpre
xsa13 vdd 0 sae_n ml13 rml outp13 outn13 tcam_sa
xlatch_noutp13 0 outp13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp13 vdd outp13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn13 0 outn13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn13 vdd outn13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd13 ml13 vdd miss13 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms13 miss13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml13 ml13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml13 ml13 0 {12e-15*wire_load}
croute_ml13 ml13 0 2.22e-15
croute_rml13 rml 0 {2.22e-15*rml_wire}

xpre14 vdd pre_n ml14 tcam_mlpre
xsa14 vdd 0 sae_n ml14 rml outp14 outn14 tcam_sa
xlatch_noutp14 0 outp14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp14 vdd outp14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn14 0 outn14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn14 vdd outn14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd14 ml14 vdd miss14 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms14 miss14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload_ml14 ml14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire_ml14 ml14 0 {12e-15*wire_load}
croute_ml14 ml14 0 2.22e-15
croute_rml14 rml 0 {2.22e-15*rml_wire}
* STORED WORD
.ic v(xword.xcell0.qa)=0 v(xword.xcell0.qan)={vdd} v(xword.xcell0.qb)={vdd} v(xword.xcell0.qbn)=0
+ v(xword.xcell1.qa)={vdd} v(xword.xcell1.qan)=0 v(xword.xcell1.qb)=0 v(xword.xcell1.qbn)={vdd}
+ v(xword.xcell2.qa)=0 v(xword.xcell2.qan)={vdd} v(xword.xcell2.qb)={vdd} v(xword.xcell2.qbn)=0
+ v(xword.xcell3.qa)=0 v(xword.xcell3.qan)={vdd} v(xword.xcell3.qb)={vdd} v(xword.xcell3.qbn)=0
+ v(xword.xcell4.qa)={vdd} v(xword.xcell4.qan)=0 v(xword.xcell4.qb)=0 v(xword.xcell4.qbn)={vdd}
+ v(xword.xcell5.qa)={vdd} v(xword.xcell5.qan)=0 v(xword.xcell5.qb)=0 v(xword.xcell5.qbn)={vdd}
+ v(xword.xcell6.qa)={vdd} v(xword.xcell6.qan)=0 v(xword.xcell6.qb)=0 v(xword.xcell6.qbn)={vdd}
+ v(xword.xcell7.qa)=0 v(xword.xcell7.qan)={vdd} v(xword.xcell7.qb)={vdd} v(xword.xcell7.qbn)=0
+ v(xword.xcell8.qa)=0 v(xword.xcell8.qan)={vdd} v(xword.xcell8.qb)={vdd} v(xword.xcell8.qbn)=0
+ v(xword.xcell9.qa)=0 v(xword.xcell9.qan)={vdd} v(xword.xcell9.qb)={vdd} v(xword.xcell9.qbn)=0
+ v(xword.xcell10.qa)={vdd} v(xword.xcell10.qan)=0 v(xword.xcell10.qb)=0 v(xword.xcell10.qbn)={vdd}
+ v(xword.xcell11.qa)={vdd} v(xword.xcell11.qan)=0 v(xword.xcell11.qb)=0 v(xword.xcell11.qbn)={vdd}
+ v(xword.xcell12.qa)=0 v(xword.xcell12.qan)={vdd} v(xword.xcell12.qb)={vdd} v(xword.xcell12.qbn)=0
+ v(xword.xcell13.qa)=0 v(xword.xcell13.qan)={vdd} v(xword.xcell13.qb)={vdd} v(xword.xcell13.qbn)=0
+ v(xword.xcell14.qa)={vdd} v(xword.xcell14.qan)=0 v(xword.xcell14.qb)=0 v(xword.xcell14.qbn)={vdd}
+ v(xword.xcell15.qa)=0 v(xword.xcell15.qan)={vdd} v(xword.xcell15.qb)={vdd} v(xword.xcell15.qbn)=0

.csparam vdd_cs={vdd}
.csparam vrml_cs={vrml}
.csparam center_cs={center}
.csparam span_cs={span}
.csparam steps_cs={steps}
.csparam tsae_cs={tsae}
.csparam tread_cs={tread}

.control
set num_threads=1
save v(ml) v(rml) v(outp) v(outn)
let tstop = tsae_cs + tread_cs + 20p
let tinput = tsae_cs
let tdecide = tsae_cs + tread_cs
let valid = 1
let unresolved = 0
let resolved = 0
let misses = 0
let matches = 0

* BISECTION
* Each step is one short transient from its own operating point. A measure
* that fails leaves its sentinel, which voids the run below. So does a search
* that never saw a decision of each sign, or never saw one resolved, because
* a latch that does not fire gives decisions of random sign near zero.
let low_delta = center_cs - span_cs
let high_delta = center_cs + span_cs
set low_delta = "$&low_delta"
set high_delta = "$&high_delta"
set low_input = 999
set high_input = -999
let k = 0
while k < steps_cs
  let delta = ($low_delta + $high_delta) / 2
  let level = vrml_cs + delta
  alter vml dc = $&level
  tran 50p $&tstop
  let lines = v(ml) - v(rml)
  let input = 999
  let outp_now = 999
  let outn_now = 999
  meas tran input find lines at=$&tinput
  meas tran outp_now find v(outp) at=$&tdecide
  meas tran outn_now find v(outn) at=$&tdecide
  let decision = outp_now - outn_now
  if abs(input) > 1 or abs(decision) > 10
    let valid = 0
  end
  if abs(decision) < 0.5 * vdd_cs
    let unresolved = unresolved + 1
  else
    let resolved = resolved + 1
  end
  if decision > 0
    let matches = matches + 1
    set high_delta = "$&delta"
    set high_input = "$&input"
  else
    let misses = misses + 1
    set low_delta = "$&delta"
    set low_input = "$&input"
  end
  let k = k + 1
end

* FIGURE
* the flip lies between the last miss and the last match, taken at release
let offset = 1000 * ($low_input + $high_input) / 2
let bracket = 1000 * ($high_input - $low_input)
if misses = 0 or matches = 0 or resolved = 0 or bracket < 0 or bracket > 2
  let valid = 0
end
if valid = 1
  echo "offset_mv = $&offset"
  echo "bracket_mv = $&bracket"
  echo "unresolved = $&unresolved"
else
  echo "no valid decision flip in the bracket"
end

* CPU TIME OF THE RUN
rusage time
.endc
.end
