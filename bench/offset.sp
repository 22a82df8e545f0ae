offset of the sense amplifier
* rml at sae at tt, from the search bench
.param vrml=0.57
.param window=0.06
.param period=1n
.param cycles=60
.param tstart=2n

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vpre pres 0 {vdd}
rpre pres pre_n 1k
vrsl rsls 0 0
rrsl rsls rsl 1k

* SENSE CLOCK
* sae_n low for 0.65 ns of every 1 ns cycle, first decision at tstart
vsae saes 0 pulse({vdd} 0 {tstart} 60p 60p 0.59n {period})
rsae saes sae_n 100

* INPUTS
* ml ramps across vrml +- window over the decisions, so each step is 2 mV
vml mls 0 pwl(0 {vrml-window} {tstart} {vrml-window} {tstart+cycles*period} {vrml+window})
rml mls ml 1k
vrml rmls 0 {vrml}
rrml rmls rml 1k
* line loads
cml ml 0 30f
crml rml 0 15f

* CORE AND NEXT STAGE
xcore vdd 0 pre_n rsl sae_n ml rml outp outn trip tcam_sense
xlatch vdd 0 outp outn match tcam_outlat
cmatch match 0 10f

.csparam vdd_cs={vdd}
.csparam period_cs={period}
.csparam cycles_cs={cycles}
.csparam tstart_cs={tstart}

.control
set num_threads=1
save v(ml) v(rml) v(outp) v(outn)
let tstop = tstart_cs + cycles_cs * period_cs + 0.8n
tran 5p $&tstop
let input = v(ml) - v(rml)
let output = v(outp) - v(outn)

* DECISIONS
* Each decision is read 0.6 ns after sae_n starts to fall, and the input
* difference just before the edge. A measure that fails leaves the
* sentinel, which voids the run below.
let ncycle = cycles_cs + 1
let decision = vector(ncycle)
let difference = vector(ncycle)
let k = 0
while k < ncycle
  let tedge = tstart_cs + k * period_cs
  let tread = tedge + 0.6n
  let dnow = 999
  let outnow = 999
  meas tran dnow find input at=$&tedge
  meas tran outnow find output at=$&tread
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
.endc
.end
