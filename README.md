# smithy-tcam

A 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns cycle. Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line that discharges at half a one-bit miss's current. The replica also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line.

Every block is on transistors, and the sense core of the critical entry (`tcam_sense`: its StrongARM latch, its `ml` precharge and the whole replica) is drawn. Every bench that holds the core simulates its C-only extraction; the other blocks are simulated from their hand-written schematics. A real-number SystemVerilog model of the whole array (`model/tcam16x16.sv`) takes its timing from block simulations at each corner, and a synthesisable march self-test (`rtl/tcam_march.sv`) runs on it and goes through the PDK's stock OpenROAD flow. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

## Block diagram

```
 clk se we addr key wdata wcare
        |
  +-----v------------------------------------------+
  | tcam_ctrl: input latches (closed from the edge |
  | to the end of the cycle's work), phase latch,  |
  | write pulse, sae driver                        |
  +--+--------+-----------+-----------+--------+---+
     | eval   | pre_n     | wpulse    | wen    ^ trip      sae_n
     v        |           v           v        |             |
  tcam_sldrv x16 (+1 for rsl)   tcam_wldrv x16  tcam_wrdrv x16
     | sl/slb  |           | wl         | bla blab blb blbb
     v         v           v            v
  +---------------------------------------------+   ml0..ml14   +-----------------+
  | 16 x 16 tcam_cell (two 6T cells + NOR       |-------------->| tcam_mlpre      |
  | compare stacks ml-q-sl-vss)                 |               | tcam_sa   x15   |--+
  +---------------------------------------------+               +-----------------+  |
                     | ml15                                             ^ rml     |
                     v                                                  |         |
  +----------------------------------------------------------------+   |         |
  | tcam_sense (drawn core)                                        |---+         |
  |  on vdd:  StrongARM latch + ml precharge of entry 15           |             |
  |  on vddr: replica match line rml, its precharge, half-current  |             |
  |           stack, 16 dummy pairs, trip inverter                 |             |
  +----------------------------------------------------------------+             |
                     | outp/outn                                                  |
                     v                                                            v
               tcam_outlat x16 ----------------------------------------------> match[15:0]
```

In the macro `vdd` and `vddr` are the same supply; they are separate pins of the core so that the energy bench can split the replica from the sense slice. Every PMOS body of the core is on `vdd`; only the replica's PMOS sources are on `vddr`.

## Results

All figures below come from one run: `.ci/run` on a fresh clone of commit e1c3eb7 (empty HOME, 8 cores, nothing beside the clone), which ran `signoff run signoff/tcam.toml` and `signoff run signoff/tcam_sense.toml`. The slice's figures are read from that run's `build/signoff/tcam/spec/values.csv` and the search bench's `post.log`; the core's from `build/signoff/tcam_sense/spec/values.csv`.

Where they come from: the simulated slice holds the critical word (entry 15) and the critical column (bit 0) on transistors and the rest as kit-device loads. In every bench of that run, `tcam_sense` is the netlist that Magic extracted from the drawn core, with its wiring capacitance and no wire resistance (each run folder's `cells.spice` says "tcam_sense, extracted by Magic" above it). The other blocks are the schematic, with junction areas and estimated wire loads. signoff's own table labels these rows "met on the schematic", as most of the slice is schematic. The core's systematic offset is on the extracted core alone (signoff labels it "layout"). The model's figures come from the real-number model in Icarus, with its parameters from block simulations with the core extracted; the self-test's from its RTL on the model and from its routed layout.

| row | limit | tt | ss | ff | sf | fs | bench |
|---|---|---|---|---|---|---|---|
| function_typical, function: wrong outputs writing and searching a pattern | 0 | 0 | 0 | 0 | 0 | 0 | `function` |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | 0 | 0 | 0 | 0 | 0 | 0 | `pattern` |
| search_time: clock edge to `match`, slower of full match and one-bit miss | 3.0 ns | 1.450 | 2.265 | 1.068 | 1.880 | 1.845 | `search` |
| search_time_typical (stretch, gates nothing) | 2.0 ns | 1.450 | | | | | `search` |
| no_false_miss: full-match and all don't-care entry after misses and writes | 0 | | | 0 | | | `leakage` |
| energy: fJ per bit per search, 16 words with 15 missing | 40 | 38.98 | | | | | `energy` |
| told_apart: wrong decisions in each mismatch sample | 0 | | 0 in 100 samples (smallest margin at `sae`: one-bit miss 279 mV, full match 1251 mV) | | | | `discriminate` |
| offset_sigma: sense-amplifier offset, no trim | 20 mV | 14.04 (100 samples, mean -0.51) | | | | | `offset` |
| systematic_offset (the core's own row, `signoff/tcam_sense.toml`, no mismatch) | ±5 mV | -1.01 | -0.55 | -1.01 | | | `offset` |
| model_agreement: the model's search time against the slice's | 10 % | 4.90 (1.379 against 1.450 ns) | | | | | `model` |
| model_search_time (the project's own): the model's search time | 3.0 ns | 1.379 | 2.148 | 1.028 | 1.804 | 1.765 | `model` |
| model_function (the project's own): wrong or unknown outputs of the model's search testbench | 0 | 0 | 0 | 0 | 0 | 0 | `model` |
| march: wrong reports of the self-test on the model, clean and with 16 planted defects | 0 | 0 | | | | | `march` |
| march_reset: unknown outputs of the self-test after reset | 0 | 0 (1634 samples) | | | | | `march` |
| flow_violations: routing and antenna violations of the self-test's flow | 0 | 0 | | | | | `flow` |
| flow_slack_slow, flow_slack_fast: worst setup or hold slack, 5 % derate | 0 ns at least | slow 0.107, fast 0.057 | | | | | `flow` |

Corners are those of `signoff/tcam.limits.toml`: tt 1.80 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V -40 C, fs 1.62 V 85 C.

The search bench's other figures in that run (extracted core):

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| margin at `sae`, full match (mV) | 1227 | 1306 | 1221 | 1371 | 922 |
| margin at `sae`, one-bit miss (mV) | 543 | 312 | 679 | 253 | 615 |
| `clk` to search lines (ns) | 0.360 | 0.517 | 0.289 | 0.462 | 0.435 |
| `clk` to replica trip (ns) | 0.944 | 1.444 | 0.710 | 1.145 | 1.185 |
| `clk` to `sae` (ns) | 1.064 | 1.614 | 0.808 | 1.284 | 1.352 |
| precharge restore, `ml15` and `rml` within 20 mV of vdd, from `pre_n` (ns) | 0.688 | 0.996 | 0.547 | 0.920 | 0.761 |
| the same from the clock edge (ns) | 2.429 | 3.530 | 1.906 | 2.972 | 3.002 |

The energy bench at tt splits one search of 9.98 pJ into 351 fJ for each missing row (114 fJ for the matching one), 2.39 pJ for the search lines and their drivers, 1.73 pJ for the control, 0.45 pJ for the replica, 25 fJ for the 256 cells and 0.09 fJ for the write drivers (`doc/energy_split.png`).

The flow rows are figures of the flow's own slow and fast views, so signoff files them under tt. The model's figures at every corner are 3.7 to 5.2 % under the slice's search time.

## The drawn core

`layout/tcam_sense.py` (run by `make layout`) draws `tcam_sense` with `klayout.db` as rectangles on the kit's layers and writes `build/gds/tcam_sense.gds`, which is not committed, and `doc/tcam_sense_layout.png`. The core is 8.45 um by 29.51 um, 249.36 um² (signoff's figure; the area is not bound by a row).

![tcam_sense layout](doc/tcam_sense_layout.png)

Placement is a B*-tree (as in "Towards Expert-Level Analog Physical Design: Large Language Model as Optimizer", Section 2 and Appendix B.2): a left child abuts its parent on the right, a right child sits above it. The replica row (the half-current stack, the 16 dummy pairs as folded strips, the trip inverter and two of the four `rml` precharge fingers) is the root, and the sense island is a right-child chain on the core's axis above it: the precharge group (the two `ml` fingers mirrored about the axis against two `rml` fingers), the tail on the axis, the input pair as a common-centroid cross-coupled quad, the PMOS latch pair, and the NMOS row with the latch pair and the reset pairs of `dp`/`dn` and of `outp`/`outn`. The script checks that every matched group is its own mirror image about the axis, and that each matched pair of routes has the same length, widths, layers and via counts; it exits non-zero when either fails. Its printout in that CI run:

| route | length (um) | widths (um) | layers | vias |
|---|---|---|---|---|
| ml, rml (into the input gates) | 7.430 each | 0.14, 0.17, 0.3 | li, met2, met3 | mcon 3, via1 3, via2 3 |
| dp, dn | 10.955 each | 0.14 | met1, met2 | mcon 4, via1 2 |
| outp, outn | 4.025 each | 0.14 | met1, met2 | mcon 3, via1 2 |

In the same run `signoff/tcam_sense.toml` ended SIGNOFF PASS: no violation in either DRC deck (KLayout and Magic; density and antenna rules are not run by it), 149 devices and 11 ports matched in LVS, 33.3 fF of wiring extracted, and the systematic offset above at tt, ss and ff. No end dummies are drawn: both DRC decks are clean without them. The planted layout fault (`tests/faults/outp_route_detour.patch`, the `outp` bar running past both its ends with the script's own route check removed) reads +7.1 to +23.0 mV and fails that row, so it is caught. The offset bench holds `rml` at each corner's level at `sae` (0.59 V at tt, 0.32 V at ss, 0.79 V at ff, from `search` on the extracted core), ramps `ml` across it through the same 200 ohm source and each line's own load, and reads the decision 1.3 ns after `sae`.

## Crossings and mismatch records

`make crossings` runs `search`, `leakage` and `function` once at each crossing that the specification's ranges allow and the five corners leave out (ss and sf at 85 C, fs at -40 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, tt at -40 C and at 85 C), `search` and `leakage` at ss and ff with every wire estimate scaled by 0.85 and by 1.15, `discriminate` with 100 samples at sf and `offset` with 100 samples at ss and at ff, and writes `doc/crossings.md`. The committed record is of commit a545f6c, on the schematic core: it was made before the core's layout key was set, so these figures are schematic, not extracted. Every limit holds there (search at most 2.06 ns, no false miss, no wrong output, no wrong decision in 100 samples at sf). Four of the architecture's aims are missed: the one-bit-miss margin at ss with wire loads x0.85 and x1.15 (267 and 282 mV against 300), precharge at ss with wire loads x1.15 (1.005 ns against 1.0) and the smallest one-bit-miss margin of the 100 samples at sf (189 mV). The offset sigma is 16.4 mV at ss and 17.0 mV at ff.

The kit's R and C corners act on nothing in the macro. It uses no kit resistor or capacitor; the wire estimates in the schematics and Magic's C-only extraction of the core are plain capacitors. The passives are crossed against the transistors by the `wire_load` deck parameter instead.

## Model and self-test

`model/tcam16x16.sv` has the macro's pins. Each match line and the replica are `real` voltages: precharged to `vdd`, a match line falls at n `I_MISS` / `C_ML` for its n missing bits and the replica at (`I_MISS` / 2) / `C_RML`. The latches decide `T_SAE` after the replica reaches `V_TRIP`, and `match` follows after the output latch's delay. The `model` bench (`bench/model.py`) simulates two block decks at the corner being judged through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the lines deck (one entry's match line on 16 search-line drivers) and the control deck (`tcam_ctrl` with its drivers, and the extracted core with its replica on the real replica search line, the 15 other entries' sense inputs and routes on `rml`, the sense amplifiers and the output latches). It writes the parameters, runs the model in Icarus and prints its search time. At tt and ss it also runs the search bench's own deck on the slice and sets the model against it case by case, full match against full match and one-bit miss against one-bit miss, with the stage times of both; the larger error is the figure (model_agreement at tt, `search_error_ss_pct` at ss). Unknown inputs, a write with a search, the illegal cell state and broken setup or hold give X where they reach `match` (`tests/sv/tcam16x16_unknown_tb.sv`). For a zero-delay chip simulation, where the inputs change at the clock edge itself, `TIMING_CHECKS = 0` or the plusarg `+tcam_no_timing_check` turns the setup and hold check off; the model takes its inputs at the edge before any nonblocking update of that edge. Under the define `TCAM_SPECIFY_CHECKS` a `specify` block with `$setuphold` is compiled for simulators that run timing checks (Icarus parses it and never runs it, so the procedural check stays).

`rtl/tcam_march.sv` writes and searches all 0 and all 1, flips each bit in turn after each of them (every flipped search after a matching one, so that each compare stack of the 512 gets a one-bit miss and every decision is a change of `match`), both checkerboards, each entry's address word and a walking X over 0 and over 1. It checks the whole match vector a cycle after each search result arrives and reports `done`, `pass`, the lowest failing entry (an output that differs or is unknown, `!== 1'b0`), `fail_multiple`, and the element and bit of the failure. With `at_speed` high it captures `match` on the falling edge of its clock, so a tester's high phase bounds the search time. Its bench (`bench/march.py`) runs it in Icarus on the clean model and on models with one planted defect: a stuck match, a stuck miss, a dead word line (a stale all-0 word), a cell that cannot store X, a compare stack at a quarter of a one-bit miss's current (stored 1 and stored 0), a search-line column stuck at 1 and at 0, an X on `match` after the first search, a late `match` (3.311 ns, which must pass in normal mode and fail at speed with a 3.0 ns high phase) and a stack at half current, which decides right and must pass. It prints how many of the 512 stacks got a one-bit miss, and a reset test counts every unknown output. `flow/run.sh` takes the self-test through the stock ORFS flow on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and a 5 % derate at 5 ns, and times the routed block with OpenSTA one view and one mode at a time: normal mode with the falling capture a false path, and at-speed mode with a 3.5 ns high phase, each with case analysis on `at_speed`. The flow's own `make lvs` is not run, and its GDS is not checked for DRC.

## Tools

The project needs, on PATH: `signoff` (the sign-off command, which runs Magic and netgen for the core's DRC, extraction and LVS, and KLayout's DRC deck), ngspice 45, Icarus Verilog 13, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, patch and Python 3 with pytest, matplotlib and the `klayout` module, and the SKY130A PDK under `$PDK_ROOT`. `signoff run signoff/tcam.toml` ends with one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Use

Set-up, then the main job and the tests:

```
make setup    # installs pytest, the klayout module and matplotlib
make demo     # draws the core, writes and searches a pattern on transistors at typical
make test
```

One simulation of the slice holds about 2.4 GB (the search-only slice about 1.8 GB), and each bench's peak is recorded in `bench/peak_memory.csv` (`make memory`, which runs each bench once at tt under `/usr/bin/time -v`). `.ci/run` sets signoff's job count from that record, so that the runs at once stay within 20 GB of the 24 GB machine. Where memory runs out the kernel kills ngspice, and signoff reports only "exit code -9" for that run: run fewer jobs at once (`signoff run signoff/tcam.toml -j N`).

`make demo` draws the core, runs the `function` and `search` benches at tt with the extracted core, then prints the match vector read after every cycle beside the expected one, and the search time (3 minutes 40 s on a fresh clone of 24cc20f with an empty HOME, on an otherwise idle machine; 0 of 20 read cycles wrong, search time 1.450 ns). `make layout` draws the core alone. `make BENCH CORNER=ss` runs one bench at one corner. `make crossings` remakes `doc/crossings.md` (30 minutes on 4 cores). `make plots` remakes the datasheet's plots from its own signoff runs on one core (20 minutes at 0ccb454), and `make timing` prints the input latches' closing time, the write timing and a 0.3 ns setup check at every corner (22 minutes on one core). `.ci/run` installs what it uses, checks that the generated netlists and benches match their generators, draws the core, runs `signoff run` on both configurations in `signoff/` at once, prints `signoff/pending` and runs the tests.

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `tcam_word`, `tcam_slice` and `tcam16x16` are generated by `tools/gen_netlists.py` |
| `layout/` | `tcam_sense.py`, the drawn core |
| `model/` | `tcam16x16.sv`, the real-number model, and its search-time testbench |
| `rtl/`, `tb/` | `tcam_march.sv`, the march self-test, and its testbenches with the defect wrapper |
| `flow/` | the stock ORFS flow of the self-test: configuration, SDC, the run script and its report reader |
| `bench/` | ngspice decks, generated by `tools/gen_benches.py` except `offset.sp`; `measure.py` makes the search and energy figures; `model.py` and `march.py` are the model's and the self-test's benches |
| `signoff/` | `tcam.toml` (the slice), `tcam_sense.toml` (the core alone), the locked `tcam.limits.toml`, and `pending` |
| `doc/` | `datasheet.md` and its plots (made by `tools/plots.py`), `design_review.rst` (review findings and their tests), `design_notes.md` (design failures, causes and fixes), `crossings.md` (the crossings record, generated by `tools/crossings.py`), the layout PNG |
| `tests/` | tests of the measurement scripts, the model and its bench, the march bench, the flow's report reader, the plots, the crossings record, the offset deck and the generators; `faults/` holds the planted faults |

## CI time

`.ci/run` on a fresh clone of e1c3eb7 with nothing beside it and an empty HOME took 2,058 s (34 minutes 18 s) of wall time on 8 cores. Both configurations ran at once: `signoff/tcam.toml` on 8 jobs ended SIGNOFF PASS (16 of 16 spec items, its spec group in 1,372 s and its 5 planted faults, all caught, in 650 s), `signoff/tcam_sense.toml` on 2 jobs ended SIGNOFF PASS; then 224 tests passed. The lock check is N/A in such a clone, as it compares with `../shared/lock` only where that exists.

CPU time per bench in that run, the sum of ngspice's own analysis time ("Total analysis time" from `rusage`, printed at the end of every deck) over the run's logs. It leaves out each run's start-up and model load, Icarus, the flow, and signoff's Magic, netgen and KLayout steps. The flow bench took 209 s of wall time and 265 s of CPU (its own figure), and the march bench about 10 s.

| bench | runs | CPU minutes |
|---|---|---|
| `pattern` | 5 corners | 55.8 |
| `discriminate` | 100 samples at ss | 46.0 |
| `function` | 5 corners | 19.7 |
| `offset` | 100 samples at tt | 13.8 |
| `search` | 5 corners | 13.8 |
| `search` under the minimum search-line driver fault | 5 corners | 10.1 |
| `model` (block decks, and the slice's search at tt) | 5 corners | 7.0 |
| `model` under the minimum search-line driver fault | 5 corners | 6.4 |
| `model` under the minimum sae pull-down fault | 5 corners | 4.6 |
| `leakage` | ff | 2.0 |
| `energy` | tt | 1.6 |
| `leakage` under the swapped write bit lines fault | ff | 1.6 |
| `offset` on the core alone (`tcam_sense.toml`), and under the layout fault | tt, ss, ff | 1.1 |
| total | | 183.5 |

### Budget for the model, the self-test and its flow

Before they were added, we budgeted their CPU time from the figures above (117.7 CPU minutes of ngspice analysis, 1,166 s of wall time on 8 cores). Start-up and the kit's model load (about 12 s a run, 229 runs) take the rest of the wall time.

| addition | runs | CPU minutes, budget |
|---|---|---|
| `model`: block characterisation in one deck and the model in Icarus | 5 corners | 5 |
| `model`: the transistor slice's search at tt, for model_agreement | tt | 1.6 |
| `march`: self-checking bench on the model and the reset test, Icarus | once | 1 |
| `flow`: ORFS sky130hd run of the self-test, slow and fast corners | once | 10 |
| logic fault, `march` rerun | once | 1 |
| second circuit fault, its transistor row at one corner where the row allows, and `model` at 5 corners | 5 to 10 runs | 15 |
| total | | 34 |

That is about 152 CPU minutes of analysis. The flow runs on one core for most of its time, so it must start early in the run to stay off the critical path. We expected 24 to 26 minutes of wall time on 8 cores, inside the 30 minutes that CI aims at.

The additions came in near their budget: 7.0 CPU minutes for `model`, 11.0 for the two model faults, about 4 for the flow and under 1 for `march` and its fault. The whole run missed the 30-minute aim all the same, and it stays in `signoff/pending`:

- The benches that were there before took 40 to 50 % more CPU than in the run of 1e432ae, with no change to their circuits or decks (`pattern` 55.8 against 37.1 CPU minutes). The first whole run of this work, of 1375b03, gave 47.1 for `pattern`, a spec group of 1,215 s and 1,893 s in all.
- signoff starts the benches in the order of the rows, so the five `pattern` runs (about 12 minutes each) began only after the 200 mismatch samples of `discriminate` and `offset`, 11 minutes into the run, and ended the spec group.
- The faults run after the spec group, all at once but each as its own `signoff run` with one job, so each fault's corners run one after another. The minimum search-line driver's rerun of `search` at five corners (648 s) set the faults' 650 s.
- After the run of 1375b03, the swapped write bit lines were aimed at no_false_miss (one `leakage` run at ff, 1.6 CPU minutes, instead of `function` at tt), and the minimum sae pull-down's rerun of `search` at five corners (9.8 CPU minutes) was left out. It had failed search_time at ss with 3.10 ns in that run.
- The flow is not what breaks the aim: it took 209 s of wall time, beside the `pattern` runs.

## What was not run or is not done

- CI took 2,058 s on 8 cores against the 30 minutes it aims at (see CI time above).
- Only `tcam_sense` is drawn. The other blocks, the array and its lines are schematic with estimated wire loads; no resistance is extracted anywhere.
- The crossings and mismatch records are on the schematic core, not the extracted one, and `pattern`, `energy`, `discriminate` and `offset` were not run at the crossings. The model and the self-test were not run at the crossings.
- Four figures of the architecture's plan are missed while the specification's limits are met, each a row of `signoff/pending`: the replica-trip line (0.93 ns at ss against 0.60 ns), the 300 mV aim for the one-bit-miss margin (253 mV at sf extracted, and the crossings above), the 34 fJ/bit energy budget (38.98), and the 1.0 ns precharge at ss with wire loads x1.15 (1.005 ns, schematic).
- Planted faults in CI: the minimum search-line driver fails search_time at ss (3.26 ns against 3.0 ns) and, in the model, model_search_time at ss (3.139 ns); the swapped write bit lines fail no_false_miss at ff (2 false misses; 48 wrong outputs of function_typical in the run of 1375b03); the minimum sae pull-down fails model_function (4 wrong or unknown outputs at tt, and at two more corners); the march element that skips entry 15 fails march (5 wrong reports); the layout fault fails the core's systematic_offset row.
- The model's lines fall at a constant current. Under the minimum sae pull-down it leaves the latch undecided at three corners where the transistor slice still decides (3.10 ns at ss); the model's offset is a parameter (0 by default), not a mismatch draw.
- The self-test's flow is judged by its own timing and route checks; its GDS is not checked for DRC, and the flow's own `make lvs` is not run. Only a 50 % clock duty cycle has been simulated. The 0.3 ns setup time is checked by `make timing`, not in CI.
