offset of the sense amplifier as the macro sees it
* rml when the critical latch starts in the search bench's full match of all 16
* entries, at tt with the core extracted; the core's configuration sets every
* corner's own level
.param vrml=0.674
* The flip is searched for by bisection over ml - rml at release, in a
* bracket of center +- span. The 16 latches' kick on rml sets the center,
* and the span holds five sigma of mismatch about the flip at tt, ss and ff.
.param center=0.1
.param span=0.128
.param steps=9
.param wire_load=1
.param rml_wire=1
* 1 leaves the other 15 entries' lines precharged, so that every entry matches;
* 0 discharges each through one compare stack pair, so that every other entry misses
.param others_match=0
* 1 takes ml into the latch through the rml route and rml through the ml route
.param swap=0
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
* The sae driver, kit devices of tcam_ctrl's sizes, from a trip edge of 80 ps
* through 500 ohm, into the 16 tails and the sae_n wire.
vtrip trip_s 0 pwl(0 0 {tsae} 0 {tsae+80p} {vdd})
rtrip trip_s trip_d 500
xsae_nn sae_n trip_d 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_np sae_n trip_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_sae_n sae_n 0 {10e-15*wire_load}

* CRITICAL ENTRY
* a stored word with every search line low, its wire and the core with its output latch
xword vdd 0 0 ml bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl
+ bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl
+ bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 bl bl bl bl 0 0 tcam_word
cwire_ml ml 0 {12e-15*wire_load}
* The input routes join their lines outside the core, as in the macro.
xcore vdd vddr 0 pre_n rsl sae_n ml ml rml rml outp outn trip tcam_sense
xlatch vdd 0 outp outn match tcam_outlat
cmatch match 0 10f
* the sae driver's gates on trip
xtrip_n 0 trip 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrip_p vdd trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA LINE
* its wire, scaled with the replica's wiring as in the slice
cwire_rml rml 0 {15e-15*wire_load*rml_wire}

* OTHER ENTRIES
* Each has its own sense amplifier on rml (with its input routes), precharge and
* line, and the input gates of its output latch on outp and outn. A missing
* entry's line is held low by one compare stack pair with the other 62 data
* drains off, so its input on ml is fully on; a matching entry's line is
* precharged until the release and then floats, as in a search.
.subckt other_entry vdd pre_n sae_n rml stack
xpre vdd pre_n line tcam_mlpre
xsa vdd 0 sae_n line rml outp outn tcam_sa
xlatch_noutp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutp vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_noutn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_poutn vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd line stack miss 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.063 pd=0.89 ps=0.21 m=2
xms miss stack 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.21 ps=1.78 m=2
xload line 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=62
cwire line 0 {12e-15*wire_load}
.ends other_entry

vstack stacks 0 {vdd*(1 - others_match)}
rstack stacks stack 1k
vpre_others pre_others_s 0 pwl(0 {vdd*(1 - others_match)} {trelease} {vdd*(1 - others_match)} {trelease+edge} {vdd})
rpre_others pre_others_s pre_others 1k
xother0 vdd pre_others sae_n rml stack other_entry
xother1 vdd pre_others sae_n rml stack other_entry
xother2 vdd pre_others sae_n rml stack other_entry
xother3 vdd pre_others sae_n rml stack other_entry
xother4 vdd pre_others sae_n rml stack other_entry
xother5 vdd pre_others sae_n rml stack other_entry
xother6 vdd pre_others sae_n rml stack other_entry
xother7 vdd pre_others sae_n rml stack other_entry
xother8 vdd pre_others sae_n rml stack other_entry
xother9 vdd pre_others sae_n rml stack other_entry
xother10 vdd pre_others sae_n rml stack other_entry
xother11 vdd pre_others sae_n rml stack other_entry
xother12 vdd pre_others sae_n rml stack other_entry
xother13 vdd pre_others sae_n rml stack other_entry
xother14 vdd pre_others sae_n rml stack other_entry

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
.csparam swap_cs={swap}

.control
set num_threads=1
* The critical latch's inner drains, by their names in the extracted core; its
* tail conducts once their sum is 50 mV above vss.
save v(ml) v(rml) v(outp) v(outn) v(xcore.xslice_dp) v(xcore.xslice_dn)
let tstop = tsae_cs + tread_cs + 20p
let tinput = tsae_cs
let tdecide = tsae_cs + tread_cs
let sign = 1 - 2 * swap_cs
let valid = 1
let unresolved = 0
let resolved = 0
let misses = 0
let matches = 0

* BISECTION
* Each step is one short transient from its own operating point. A measure
* that fails leaves its sentinel, which voids the run below. So does a search
* that never saw a decision of each sign, or never saw one resolved, because
* a latch that does not fire gives decisions of random sign near zero. With
* the routes swapped, outp high means that rml has won.
let low_delta = center_cs - span_cs
let high_delta = center_cs + span_cs
set low_delta = "$&low_delta"
set high_delta = "$&high_delta"
set low_input = 999
set high_input = -999
set low_start = 999
set high_start = -999
let k = 0
while k < steps_cs
  let delta = ($low_delta + $high_delta) / 2
  let level = vrml_cs + delta
  alter vml dc = $&level
  tran 50p $&tstop
  let lines = v(ml) - v(rml)
  let drains = v(xcore.xslice_dp) + v(xcore.xslice_dn)
  let input = 999
  let started = 999
  let at_start = 999
  let outp_now = 999
  let outn_now = 999
  meas tran input find lines at=$&tinput
  meas tran started when drains=0.05 rise=1 td=$&tinput
  meas tran at_start find lines at=$&started
  meas tran outp_now find v(outp) at=$&tdecide
  meas tran outn_now find v(outn) at=$&tdecide
  let decision = sign * (outp_now - outn_now)
  if abs(input) > 1 or abs(at_start) > 1 or abs(decision) > 10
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
    set high_start = "$&at_start"
  else
    let misses = misses + 1
    set low_delta = "$&delta"
    set low_input = "$&input"
    set low_start = "$&at_start"
  end
  let k = k + 1
end

* FIGURES
* The flip lies between the last miss and the last match: offset_mv is ml - rml
* there as the sae driver's input falls, threshold_mv the same when the latch
* starts, after sae_n has pulled both lines through their routes.
let offset = 1000 * ($low_input + $high_input) / 2
let bracket = 1000 * ($high_input - $low_input)
let threshold = 1000 * ($low_start + $high_start) / 2
let start_bracket = 1000 * ($high_start - $low_start)
if misses = 0 or matches = 0 or resolved = 0 or bracket < 0 or bracket > 2
  let valid = 0
end
if start_bracket < 0 or start_bracket > 4
  let valid = 0
end
if valid = 1
  echo "offset_mv = $&offset"
  echo "bracket_mv = $&bracket"
  echo "threshold_mv = $&threshold"
  echo "unresolved = $&unresolved"
else
  echo "no valid decision flip in the bracket"
end

* CPU TIME OF THE RUN
rusage time
.endc
.end
