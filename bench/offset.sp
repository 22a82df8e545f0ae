offset of the sense amplifier
* rml at sae in the search bench at tt, extracted core; other corners set it in their own params
.param vrml=0.59
.param window=0.06
.param cycles=60
.param tstart=2n
.param wire_load=1
* A decision near zero input resolves in about 1 ns at ss, -40 C, so each
* cycle gives the latch 1.3 ns before the read.
.param period=2n
.param tread=1.3n

* SUPPLY AND STATIC CONTROLS
* replica and match-line precharge off, replica stack off
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vpre pres 0 {vdd}
rpre pres pre_n 1k
vrsl rsls 0 0
rrsl rsls rsl 1k

* SENSE CLOCK
* sae_n low from each cycle's edge until 0.5 ns before the next
vsae saes 0 pulse({vdd} 0 {tstart} 60p 60p {period-0.56n} {period})
rsae saes sae_n 100

* INPUTS
* ml ramps across vrml +- window over the decisions, 2 mV a step. Both lines
* are driven through 200 ohm: through 1 kohm the latch's own kickback had not
* settled on the lighter ml by the decision, which read -2.9 mV at tt and
* -6.9 mV at ff on the schematic.
vml mls 0 pwl(0 {vrml-window} {tstart} {vrml-window} {tstart+cycles*period} {vrml+window})
rml mls ml 200
vrml rmls 0 {vrml}
rrml rmls rml 200

* LINE LOADS
* ml: the 64 data-device drains of its 16 cells and its wire
xload_ml ml 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 m=64
cwire_ml ml 0 {12e-15*wire_load}
* rml: the gates of the other 15 sense amplifiers' rml inputs, inverted as at
* a decision, and the route past them. Their kickback, common to all 16, is
* left to the search and discriminate benches, which hold them whole.
xload_in vdd rml vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
cwire_rml rml 0 {15e-15*wire_load}

* CORE AND NEXT STAGE
xcore vdd vddr 0 pre_n rsl sae_n ml rml outp outn trip tcam_sense
xlatch vdd 0 outp outn match tcam_outlat
cmatch match 0 10f

.csparam vdd_cs={vdd}
.csparam period_cs={period}
.csparam cycles_cs={cycles}
.csparam tstart_cs={tstart}
.csparam tread_cs={tread}

.control
set num_threads=1
save v(ml) v(rml) v(outp) v(outn)
let tstop = tstart_cs + cycles_cs * period_cs + period_cs
tran 20p $&tstop
let input = v(ml) - v(rml)
let output = v(outp) - v(outn)

* DECISIONS
* Each decision is read tread after sae_n starts to fall, and the input
* difference just before the edge. A measure that fails leaves the
* sentinel, which voids the run below.
let ncycle = cycles_cs + 1
let decision = vector(ncycle)
let difference = vector(ncycle)
let k = 0
while k < ncycle
  let tedge = tstart_cs + k * period_cs
  let tnow = tedge + tread_cs
  let dnow = 999
  let outnow = 999
  meas tran dnow find input at=$&tedge
  meas tran outnow find output at=$&tnow
  let difference[k] = dnow
  let decision[k] = outnow
  let k = k + 1
end

* FIRST MISS TO MATCH FLIP
let found = 0
let offset = 0
let valid = 1
let k = 0
while k < ncycle
  if abs(difference[k]) > 1 or abs(decision[k]) > 10
    let valid = 0
  end
  let k = k + 1
end
if decision[0] > -0.5 * vdd_cs or decision[ncycle - 1] < 0.5 * vdd_cs
  let valid = 0
end
let k = 1
while k < ncycle
  if found = 0 and decision[k - 1] < 0 and decision[k] > 0
    let share = decision[k - 1] / (decision[k - 1] - decision[k])
    let offset = 1000 * (difference[k - 1] + share * (difference[k] - difference[k - 1]))
    let found = 1
  end
  let k = k + 1
end
if valid = 1 and found = 1
  echo "offset_mv = $&offset"
else
  echo "no decision flip in the window"
end

* CPU TIME OF THE RUN
rusage time
.endc
.end
