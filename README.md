# smithy-tcam

A 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns cycle. Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line, whose stack draws 0.79 of a one-bit miss's current from about twice a match line's capacitance, so that it falls at 0.35 to 0.40 of a one-bit miss's rate. The replica also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line.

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
  |  on vddr: replica match line rml, its precharge, replica       |             |
  |           stack, 16 dummy pairs, trip inverter                 |             |
  +----------------------------------------------------------------+             |
                     | outp/outn                                                  |
                     v                                                            v
               tcam_outlat x16 ----------------------------------------------> match[15:0]
```

In the macro `vdd` and `vddr` are the same supply; they are separate pins of the core so that the energy bench can split the replica from the sense slice. Every PMOS body of the core is on `vdd`; only the replica's PMOS sources are on `vddr`.

## Results

The figures below come from R1, `signoff run signoff/tcam.toml` at commit 893173a, and R2, `signoff run signoff/tcam_sense.toml` at 3ae4a18, with the self-test from R3 (`signoff sim signoff/tcam.toml march` at 8146001); the datasheet's Runs table lists them with the others. Beside documents, 3ae4a18 moves only the offset bench's release levels to R1's own, and 8146001 only the model's defaults, its ss parameters and the march's listed misses, so the three ran the same circuits and layout. R1 ran in a worktree on 8 cores shared with other runs, so its times are not CI's; the CI run is in "CI time" below. The slice's figures are read from R1's `build/signoff/tcam/spec/values.csv` and the benches' `post.log`, `run.log` and `command.log` files, the core's from R2's `build/signoff/tcam_sense/spec/values.csv`.

Where they come from: the simulated slice holds the critical word (entry 15) and the critical column (bit 0) on transistors and the rest as kit-device loads. In every bench, `tcam_sense` is the netlist that Magic extracted from the drawn core, with its wiring capacitance and no wire resistance (each run folder's `cells.spice` says "tcam_sense, extracted by Magic" above it). The other blocks are the schematic, with junction areas and estimated wire loads. The 15 sense amplifiers that stand for drawn ones carry the drawn latch's wiring (`outp`, `outn`, `dp`, `dn` and tail) and its two input routes with their couplings to `sae_n`, the tail, `dp`, `dn` and the other line, typed from the core's extraction; the precharge that stands for a drawn one carries the drawn drain pad. signoff's own table labels these rows "met on the schematic", as most of the slice is schematic. The core's systematic offset is the extracted core against its schematic, and its asymmetry offset the extracted core with its two input routes swapped (signoff labels both "layout"). The model's figures come from the real-number model in Icarus, with its parameters from block simulations with the core extracted; the self-test's from its RTL on the model and from its routed layout.

| row | limit | tt | ss | ff | sf | fs | bench |
|---|---|---|---|---|---|---|---|
| function_typical, function: wrong outputs writing and searching a pattern | 0 | 0 | 0 | 0 | 0 | 0 | `function` |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | 0 | 0 | 0 | 0 | 0 | 0 | `pattern` |
| search_time: clock edge to `match`, slower of a full match of all 16 entries and a one-bit miss | 3.0 ns | 1.396 | 2.153 | 1.013 | 1.819 | 1.743 | `search` |
| search_time_typical (stretch, gates nothing) | 2.0 ns | 1.396 | | | | | `search` |
| no_false_miss: full-match and all don't-care entry after misses and writes | 0 | | | 0 | | | `leakage` |
| energy: fJ per bit per search, 16 words with 15 missing | 40 | 39.99 | | | | | `energy` |
| told_apart: wrong decisions in each mismatch sample | 0 | | 0 in 100 samples (smallest line difference when the latch starts: one-bit miss 314 mV, full match 1258 mV) | | | | `discriminate` |
| offset_sigma: sense-amplifier offset, no trim, lines released before `sae` with 16 latches on `rml` | 20 mV | 13.43 (100 samples, mean +76.7; 13.45 in R9, released 2 mV higher) | | | | | `offset` |
| systematic_offset (the core's own row, `signoff/tcam_sense.toml`): extracted core less its schematic, no mismatch | ±5 mV | +3.95 | +3.44 | +4.49 | +4.43 | -0.01 | `offset_pair` |
| asymmetry_offset (the core's own row): half the difference of the extracted core's offsets with its input routes on their own lines and swapped | ±2 mV | -0.50 | -0.50 | -0.50 | -0.50 | -0.50 | `offset_pair` |
| replica_rate (the project's own, not met, in `signoff/pending`): `rml`'s slope over a one-bit miss's `ml15` slope, 95 % to 80 % of `vdd` | 0.45 to 0.55 | 0.369 | 0.391 | 0.354 | 0.395 | 0.355 | `search` |
| weak_stack_boundary (the project's own): share of a one-bit miss's current at which a weak stack at entry 15 bit 0 reads as a match | 0.40 to 0.60 | 0.383 (not met, in `signoff/pending`) | 0.435 | | | | `weak_stack` |
| model_agreement: the model against the slice, case by case, the larger error | 10 % | 2.09 (miss 1.351 against 1.328 ns; match 1.391 against 1.396 ns) | 1.74, printed, not bound | | | | `model` |
| model_search_time (the project's own): the model's search time | 3.0 ns | 1.391 | 2.150 | 1.008 | 1.840 | 1.740 | `model` |
| model_function (the project's own): wrong or unknown outputs of the model's search testbench | 0 | 0 | 0 | 0 | 0 | 0 | `model` |
| weak_stack_model (the project's own): the model's weak-stack boundary less the slice's, in shares of a one-bit miss's current | 0.05 | 0.035 (0.348 against 0.383) | 0.040 (0.395 against 0.435) | | | | `weak_stack` |
| march: wrong reports of the self-test on the model, clean and with a planted defect or weak stack (R3) | 0 | 0, no listed miss | | | | | `march` |
| march_reset: unknown outputs of the self-test after reset (R3) | 0 | 0 in 1,698 samples in each mode | | | | | `march` |
| flow_violations: routing and antenna violations of the self-test's flow | 0 | 0 | | | | | `flow` |
| flow_slack_slow, flow_slack_fast: worst setup or hold slack, 5 % derate, worse of both modes | 0 ns at least | slow 0.077, fast 0.075 | | | | | `flow` |

Corners are those of `signoff/tcam.limits.toml`: tt 1.80 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V -40 C, fs 1.62 V 85 C. energy is met by 0.01 fJ/bit and systematic_offset by 0.51 mV at ff.

The sense margins, read when the critical latch starts (its `dp` plus `dn` 50 mV above `vss`):

| figure (mV) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| line difference, full match of all 16 entries (R1) | 1156 | 1283 | 993 | 1327 | 876 |
| line difference, one-bit miss (R1) | 581 | 333 | 778 | 301 | 585 |
| latch threshold, the other 15 entries missing (`offset_pair`, R2) | 30.0 | 21.6 | 45.4 | 21.3 | 30.1 |
| latch threshold, the other 15 entries matching (R2) | 8.7 | 10.4 | 11.4 | 9.9 | 5.9 |
| decision margin, full match (less the larger threshold) | 1126 | 1261 | 948 | 1306 | 846 |
| decision margin, one-bit miss (plus the smaller threshold) | 590 | 343 | 790 | 311 | 590 |

The search bench's other figures in R1 (extracted core):

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| one-bit miss, clock edge to `match` (ns) | 1.328 | 2.117 | 0.943 | 1.814 | 1.628 |
| earliest change of `match` after the edge (ns) | 1.318 | 2.084 | 0.937 | 1.772 | 1.613 |
| `clk` to search lines (ns) | 0.361 | 0.516 | 0.291 | 0.464 | 0.435 |
| `clk` to replica trip (ns) | 0.927 | 1.413 | 0.663 | 1.163 | 1.139 |
| `clk` to `sae` (ns) | 0.989 | 1.491 | 0.713 | 1.226 | 1.235 |
| `sae_n` half swing to the latch's start (ns) | 0.044 | 0.065 | 0.025 | 0.063 | 0.049 |
| precharge restore, `ml15` and `rml` within 20 mV of vdd, from `pre_n` (ns) | 0.687 | 0.994 | 0.545 | 0.923 | 0.764 |
| the same from the clock edge (ns) | 2.334 | 3.380 | 1.798 | 2.895 | 2.860 |

The replica falls at 0.35 to 0.40 of a one-bit miss's rate, where the plan asks half: faster replicas spent the one-bit-miss margin, since the trip inverter can fire only once `rml` is below a PMOS threshold (`doc/design_notes.md`, and the datasheet's trip path section). Search at ss is 2.153 ns against the plan's 2.0 ns and 1.396 ns at tt against the 1.3 ns it aims at; both stay in `signoff/pending`, as do replica_rate and weak_stack_boundary.

The energy bench at tt splits one search of 10.24 pJ into 356 fJ for each missing row (116 fJ for the matching one), 2.39 pJ for the search lines and their drivers, 1.70 pJ for the control, 0.67 pJ for the replica, 24 fJ for the 256 cells and 0.09 fJ for the write drivers (`doc/energy_split.png`, R4, at the same commit as R1).

The flow rows are figures of the flow's own slow and fast views, so signoff files them under tt. The model's stages at tt lie within 5 ps of the slice's (clock to trip 0.879 against 0.882 ns, to `sae` 0.942 against 0.944 ns in the model bench's own run of the slice).

## The drawn core

`layout/tcam_sense.py` (run by `make layout`) draws `tcam_sense` with `klayout.db` as rectangles on the kit's layers and writes `build/gds/tcam_sense.gds`, which is not committed, and `doc/tcam_sense_layout.png`. The core is 8.45 um by 35.26 um, 297.95 um² (signoff's figure in R2; the area is not bound by a row).

![tcam_sense layout](doc/tcam_sense_layout.png)

Placement is a B*-tree (as in "Towards Expert-Level Analog Physical Design: Large Language Model as Optimizer", Section 2 and Appendix B.2): a left child abuts its parent on the right, a right child sits above it. The replica row (the replica stack, the 16 dummy pairs as folded strips, the trip inverter and two of the four `rml` precharge fingers) is the root, and the sense island is a right-child chain on the core's axis above it: the precharge group (the two `ml` fingers mirrored about the axis against two `rml` fingers), the tail on the axis, the input pair as a common-centroid cross-coupled quad, the PMOS latch pair, and the NMOS row with the latch pair and the reset pairs of `dp`/`dn` and of `outp`/`outn`. The script checks that every matched group is its own mirror image about the axis, and that each matched pair of routes has the same length, widths, layers and via counts, and that every port label lies on the 5 nm grid over a pin shape of its own metal, with `outp` and `outn` at the core's edges; it exits non-zero when any of these fails. Its printout at 3ae4a18:

| route | length (um) | widths (um) | layers | vias |
|---|---|---|---|---|
| ml_in, rml_in (from the line's precharge drain into the input gates) | 7.790 each | 0.14, 0.15, 0.3 | poly, met2, met3 | mcon 2, via1 2, via2 2 |
| dp, dn | 11.025 each | 0.14 | met1, met2 | mcon 4, via1 2 |
| outp, outn (to their met3 pins at the core's edges) | 7.275 each | 0.14, 0.3 | met1, met2, met3 | mcon 3, via1 2, via2 1 |

The latch's two input routes end in pins of their own, `ml_in` and `rml_in`, met3 columns that stop over their lines' precharge drains without a via. The drains' met2 pads are the lines' pins, `ml` and `rml`, so a via2 at each joins a line to its route, as the macro's netlists do; the offset bench can then swap the two routes and nothing else. Because 16 latches sit on `rml`, every coupling of a latch's `sae_n`, tail or drains onto its `rml_in` route counts 16 times there, so `sae_n` runs on met4 over a `vss` met3 strip on the axis, and `vss` met1, met2 and met4 shields lie around the routes. Each route couples 0.066 fF to `sae_n` (0.361 fF before the shields), 0.187 fF to the other route, about 0.12 fF to its tail and 0.027 fF to its near drain, with about 2.6 fF in all. `outp` and `outn` leave their drains on met3 and end in 0.3 um met3 pins at the left (`outn`) and right (`outp`) edges of the core, 0.15 um inside it, so a route on met3 reaches them from outside; `sae_n` is a met4 pin on the axis, and the other ports are met1, met2 or met3 pins inside the core. In R2 `signoff/tcam_sense.toml` ended SIGNOFF PASS: no violation in either DRC deck (KLayout and Magic; density and antenna rules are not run by it), 149 devices and 13 ports matched in LVS, 46.3 fF of wiring extracted, and the systematic and asymmetry offsets within their limits at every corner (above). The planted layout fault (`tests/faults/outp_route_detour.patch`, the `outp` bar running past both its ends with the script's own route check removed) fails systematic_offset, and moves the asymmetry too (+14.49 and +9.28 mV at tt, +9.95 and +5.76 at ss, +18.08 and +12.07 at ff, +10.95 and +5.76 at sf, +11.01 and +9.76 at fs; caught in R2). No end dummies are drawn: both DRC decks are clean without them.

The offset bench (`bench/offset.sp`) measures the latch as the macro sees it: both lines are driven to a level through 200 ohm and kit transmission gates and released at 0.1 ns, and the `sae` driver's input falls at 0.3 ns; `ml` carries a stored word with every search line low, and all 16 latches sit on `rml` (15 of them `tcam_sa` with their precharge, line, input routes and output-latch inputs), fired by the `sae` driver, a kit inverter of `tcam_ctrl`'s sizes driven by a trip edge. The other 15 entries either all miss (each line held low by one compare stack pair) or all match (each line precharged until the release, then floating). `rml` starts at its level when the latch starts in each corner's full match in `search` (0.674 V at tt, 0.353 at ss, 1.027 at ff, 0.312 at sf, 0.770 at fs, from R1), and the flip in `ml` - `rml` is found by bisection in nine decisions, each read 1.2 ns later (2.4 ns below 1.7 V). It is printed as the `sae` driver's input falls (`offset_mv`, the figure of offset_sigma, systematic_offset and asymmetry_offset) and when the critical latch starts (`threshold_mv`, the latch's threshold that the decision margin spends). `bench/offset_pair.py` runs the deck at each corner on the extracted core and on its schematic (their difference is systematic_offset), on the extracted core with its routes swapped (asymmetry_offset is half the difference with the plain run) and on the extracted core with the other entries matching (the threshold's other extreme). The core's schematic carries the junctions of the drawn fingers, so only the wiring differs between its two views.

## Crossings and mismatch records

`make crossings` runs `search`, `leakage` and `function` once at each crossing that the specification's ranges allow and the five corners leave out (ss and sf at 85 C, fs at -40 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, tt at -40 C and at 85 C), `search` and `leakage` at ss and ff with every wire estimate scaled by 0.85 and by 1.15, `discriminate` with 100 samples at sf and `offset` with 100 samples at ss and at ff, and writes `doc/crossings.md`. The committed record is of commit a545f6c, on the schematic core: it was made before the core's layout key was set, so these figures are schematic, not extracted. Every limit holds there (search at most 2.06 ns, no false miss, no wrong output, no wrong decision in 100 samples at sf). Four of the architecture's aims are missed: the one-bit-miss margin at ss with wire loads x0.85 and x1.15 (267 and 282 mV against 300), precharge at ss with wire loads x1.15 (1.005 ns against 1.0) and the smallest one-bit-miss margin of the 100 samples at sf (189 mV). The offset sigma is 16.4 mV at ss and 17.0 mV at ff.

The kit's R and C corners act on nothing in the macro. It uses no kit resistor or capacitor; the wire estimates in the schematics and Magic's C-only extraction of the core are plain capacitors. The passives are crossed against the transistors by the `wire_load` deck parameter instead.

## Model and self-test

`model/tcam16x16.sv` has the macro's pins. Each match line and the replica are `real` voltages: precharged to `vdd`, a match line falls at n `I_MISS` / `C_ML` for its n missing bits and the replica at (`I_MISS` / 2) / `C_RML`. `sae_n` falls `T_SAE` after the replica reaches `V_TRIP`, and the latches start `T_START` later. Each then decides against the sense latch's threshold, as the transistor latch does: it reads a match only where its line is that far above `rml`. The threshold is `V_THRESHOLD_MISSING` where the other 15 entries miss and `V_THRESHOLD_MATCHING` where they all match, linear in their number between the two. `match` follows the output latch's delay after `sae_n`. The `model` bench (`bench/model.py`) simulates two block decks at the corner being judged through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the lines deck (one entry's match line on 16 search-line drivers) and the control deck (`tcam_ctrl` with its drivers, and the extracted core with its replica on the real replica search line, the 15 other entries' sense inputs and routes on `rml`, the sense amplifiers and the output latches). The latch's threshold comes from the bench's own offset deck: it runs `bench/offset.sp` without mismatch on the extracted core, once with the other entries missing and once with them matching, released from `rml` as the critical latch starts in the control deck's full match (30.0 and 8.8 mV at tt in R1). Its `characterise` returns all the model's parameters at a corner, and `model_boundary` bisects the share of a one-bit miss's current at which the model reads a weak compare stack as a match (0.348 at tt and 0.395 at ss for entry 15, bit 0, in R1's `weak_stack` runs, against the slice's 0.383 and 0.435). It writes the parameters, runs the model in Icarus and prints its search time. At tt and ss it also runs the search bench's own deck on the slice and sets the model against it case by case, full match against full match and one-bit miss against one-bit miss, with the stage times of both; the larger error is the figure (model_agreement at tt, `search_error_ss_pct` at ss). Unknown inputs, a write with a search, the illegal cell state and broken setup or hold give X where they reach `match` (`tests/sv/tcam16x16_unknown_tb.sv`). For a zero-delay chip simulation, where the inputs change at the clock edge itself, `TIMING_CHECKS = 0` or the plusarg `+tcam_no_timing_check` turns the setup and hold check off; the model takes its inputs at the edge before any nonblocking update of that edge. Under the define `TCAM_SPECIFY_CHECKS` a `specify` block with `$setuphold` is compiled for simulators that run timing checks (Icarus parses it and never runs it, so the procedural check stays).

`rtl/tcam_march.sv` writes and searches all 0 and all 1, flips each bit in turn after each of them (every flipped search after a matching one, so that each compare stack of the 512 gets a one-bit miss and every decision is a change of `match`), both checkerboards, each entry's address word and a walking X over 0 and over 1. It checks the whole match vector a cycle after each search result arrives and reports `done`, `pass`, the lowest failing entry (an output that differs or is unknown, `!== 1'b0`), `fail_multiple`, and the element and bit of the failure. With `at_speed` high it captures `match` on the falling edge of its clock, so a tester's high phase bounds the search time. Its bench (`bench/march.py`) runs it in Icarus on the clean model and on models with one planted defect: a stuck match, a stuck miss, a dead word line (a stale all-0 word), a cell that cannot store X, a compare stack at a quarter of a one-bit miss's current (stored 1 and stored 0), a search-line column stuck at 1 and at 0, an X on `match` after the first search, a late `match` (3.311 ns, which must pass in normal mode and fail at speed with a 3.0 ns high phase) and a stack at half current, which decides right and must pass. With the model's tt parameters the five quarter-current stacks are read as the misses they are (the model's boundary is 0.230 of the current there, the slice's 0.246), so they are listed misses (`listed_misses`, in `signoff/pending`); the clean march and those five run again on the model with its ss parameters (`tb/tcam16x16_params_ss.vh`, from `make model-params`), where each stack must be reported. It prints how many of the 512 stacks got a one-bit miss, and a reset test counts every unknown output. `flow/run.sh` takes the self-test through the stock ORFS flow on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and a 5 % derate at 5 ns, and times the routed block with OpenSTA one view and one mode at a time: normal mode with the falling capture a false path, and at-speed mode with a 3.5 ns high phase, each with case analysis on `at_speed`. The flow's own `make lvs` is not run, and its GDS is not checked for DRC.

## Tools

The project needs, on PATH: `signoff` (the sign-off command, which runs Magic and netgen for the core's DRC, extraction and LVS, and KLayout's DRC deck), ngspice 45, Icarus Verilog 13, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, patch and Python 3 with pytest, matplotlib and the `klayout` module, and the SKY130A PDK under `$PDK_ROOT`. `signoff run signoff/tcam.toml` ends with one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Use

On a fresh clone, with the tools above on PATH, two commands run the main job and the tests. Each installs the Python packages that it uses (pytest, the `klayout` module and matplotlib, through `make setup`), so either can come first, with an empty HOME too:

```
make demo     # draws the core, writes and searches a pattern on transistors at typical
make test     # draws the core and runs the tests
```

One simulation of the slice holds about 2.4 GB (the search-only slice about 1.8 GB), and each bench's peak is recorded in `bench/peak_memory.csv` (`make memory`, which runs each bench once at tt under `/usr/bin/time -v`). `.ci/run` sets signoff's job count from that record, so that the runs at once stay within 20 GB of the 24 GB machine. Where memory runs out the kernel kills ngspice, and signoff reports only "exit code -9" for that run: run fewer jobs at once (`signoff run signoff/tcam.toml -j N`).

`make demo` draws the core, runs the `function` and `search` benches at tt with the extracted core, then prints the match vector read after every cycle beside the expected one, and the search time (3 minutes 4 s on a fresh clone of 5a9d073 with an empty HOME, on an otherwise idle machine; 0 of 10 read cycles wrong, search time 1.396 ns, full match of all 16 entries 1.396 ns and one-bit miss 1.328 ns). The search run misses replica_rate, a row of `signoff/pending`, so the demo counts a run in which every row was measured, met or missed (`tools/signoff_run.py`). `make test` on a fresh clone of the same commit with an empty HOME drew the core and passed the 530 tests in 101 s. `make layout` draws the core alone. `make BENCH CORNER=ss` runs one bench at one corner. `make crossings` remakes `doc/crossings.md` (30 minutes on 4 cores). `make plots` remakes the datasheet's plots from its own signoff runs on one core (20 minutes at 0ccb454), and `make timing` prints the input latches' closing time, the write timing and a 0.3 ns setup check at every corner (22 minutes on one core). `make integration` remakes the datasheet's integration tables and its pin timing diagram (4 minutes, three runs at once), `make memory` the record of each bench's peak memory that sets CI's job count, and `make model-params` the model's ss parameters for the march bench's slow-corner runs (`tb/tcam16x16_params_ss.vh`). `.ci/run` installs what it uses, checks that the generated netlists and benches match their generators, draws the core, runs `signoff run` on both configurations in `signoff/` at once, prints `signoff/pending` and runs the tests.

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

CI aims at 30 minutes of wall time on 8 cores and 180 CPU minutes, so that a machine with 2 cores still lands work inside CI's 120 minutes. The wall time is missed, and the miss stands in `signoff/pending` as ci_time.

The best run is `.ci/run` on a fresh clone of 927b6d4 with an empty HOME, nothing else running: 1,981 s (33 minutes 1 s) of wall time and 157.3 CPU minutes (user and system of the run and every process it waited for, from bash's `time` around it), exit 0, with the verdicts and spec figures of R9 below and 533 tests passed (2,034 s and 160.8 CPU minutes at 2890e78, the same figures). signoff took 1,323 s for the slice's spec group and 588 s for its faults. Beside the array netlist, which no bench simulates, and `make demo`, its benches, layout, sign-off configurations and CI script are those of R9, so the 1,178 s less wall time is not from the work that CI does.

R9 (`.ci/run` on a fresh clone of 5dd2543 with an empty HOME, nothing else running) took 3,212 s (53 minutes 32 s) of wall time on 8 cores and 248.6 CPU minutes (user and system of the run and every process it waited for, from `/usr/bin/time -v` around it), and exited 0 (the run of 44a0f24, which changes only `make demo`'s handling of a pending row, tests and documents, took 2,998 s and 237.7 CPU minutes with the same verdicts and 530 tests). Both configurations ran at once: `signoff/tcam.toml` on 8 jobs passed 17 of its 19 spec items, caught all five planted faults and ended SIGNOFF OPEN (replica_rate and weak_stack_boundary are in `signoff/pending`); `signoff/tcam_sense.toml` on 1 job ended SIGNOFF PASS with its layout fault caught; the 528 tests passed. signoff took 2,183 s for the slice's spec group and 919 s for its faults, which it runs after the group, each fault's corners one after another.

The benches ran about 1.7 times slower on this machine than in the CI run of dcc4eb1 (27 minutes 37 s and 127.2 CPU minutes then), and not because of the retiming: on the quiet machine after R9, `signoff sim signoff/tcam.toml search --corner tt` took 98.6 s of analysis on the circuits before the retiming (1689e30) and 76.3 s on these, two runs side by side, where dcc4eb1's CI run took about 56 s a corner. The CI run of 1689e30 earlier the same day took 4,127 s, beside scratch simulations on the same cores, so it is no measure either. Two things would shorten the run whatever the machine: the weak-stack bisection started about 20 minutes into R9 instead of at its head, and runs its eight steps one after another; and the faults' reruns of `model` at five corners take 12 to 14 CPU minutes each, one corner after another, after the spec group.

The job count is set so that the runs at once stay within 20 GB of the 24 GB machine: the largest slice bench holds 2,376 MB at its peak and the core's 639 MB (`make memory`, one nominal run of each bench at tt on one job, at 9e3f0db; `weak_stack` and `model` 2,164 MB, the trip path 1,070 MB, the flow 671 MB, the march 102 MB), so (20,000 - 639) / 2,376 gives 8 jobs beside the core's 1. In R9 the machine's used memory peaked at 20,269 MB, and the largest process at 2.43 GB.

CPU time per bench in R9, the sum of ngspice's own analysis time ("Total analysis time", printed at the end of every deck) over the run's logs. It leaves out each run's start-up and model load, Icarus, the flow, and signoff's Magic, netgen and KLayout steps.

| bench | runs | CPU minutes |
|---|---|---|
| `pattern` | 5 corners | 37.2 |
| `discriminate` | 100 samples at ss | 32.7 |
| `offset` | 100 samples at tt | 26.0 |
| `weak_stack` | tt and ss, 8 slice runs each with the model's block decks | 25.6 |
| `model` (block decks, offset decks, and the slice's search at tt and ss) | 5 corners | 18.4 |
| `function` | 5 corners | 17.2 |
| `model` under the minimum search-line driver fault | 5 corners, slice at tt and ss | 14.0 |
| `search` | 5 corners | 13.1 |
| `model` under the minimum sae pull-down fault | 5 corners | 12.2 |
| `search` under the minimum search-line driver fault | 5 corners | 8.5 |
| `offset_pair` on the core alone (`tcam_sense.toml`), and under the layout fault | 5 corners, four decks each | 14.3 |
| `leakage`, and under the swapped write bit lines fault | ff | 5.5 |
| `energy` | tt | 3.2 |
| total | | 227.8 |

## What was not run or is not done

- The replica falls at 0.35 to 0.40 of a one-bit miss's rate, not the plan's half (replica_rate, 0.45 to 0.55), and the weak-stack boundary on transistors is 0.383 at tt against the plan's 0.40 to 0.60. Three recorded attempts at half rate left the one-bit miss under the 300 mV of decision margin at ss or sf (`doc/design_notes.md`), so the replica stays at the fastest rate that kept it, and both rows stand in `signoff/pending`.
- Figures of the architecture's plan missed while the specification's limits are met, each a row of `signoff/pending`: search at ss (2.153 ns against 2.0 ns), the replica-trip line (0.896 ns at ss against 0.50 ns) and the 34 fJ/bit energy budget (39.99). The 1.3 ns aimed at tt is missed at 1.396 ns. The 1.0 ns precharge is met (0.994 ns at ss, 0.764 ns at fs), but not with the replica's wiring estimate at x1.3 at ss (1.013 ns, R6).
- energy is met by 0.01 fJ/bit; the drawn cell's energy levers come next. `sae_n` returns high through the `sae` driver's 1.0 um pull-up as the trip inverter's long nfet pulls `trip` low, so it rises slowly after each search (1.31 V at the next rising edge at ss, 81 % of `vdd`, in a rerun of R4's search deck that wrote `sae_n` out; the tails are off from about 0.56 V there and the resets on); every bench decided right at every corner with it, and no row binds how high it is at the next edge.
- The latch's threshold between all other entries missing and all matching is taken as linear in the model, which no run checks, and the model's threshold is the latch's without mismatch.
- Only `tcam_sense` is drawn. The other blocks, the array and its lines are schematic with estimated wire loads; the 15 other sense amplifiers' wiring and input routes, and their precharges' drain pads, are capacitors typed from the core's extraction; no resistance is extracted anywhere.
- The crossings and mismatch records (`doc/crossings.md`) are of the schematic core before the routes, the typed latch wiring and the retiming, and `pattern`, `energy`, `discriminate` and `offset` were not run at the crossings; they are remade with the drawn cell. The model and the self-test were not run at the crossings. The replica-wiring crossing was rerun on the retimed circuits (R6).
- The trip path's block bench (`trip_path`) has no row, so CI does not run it; its figures are R5's.
- The write timing, the input latches' closing and the 0.3 ns setup check (`make timing`, R7) ran on the circuits before the retiming, which left the input latches and the write path as they were. They are not in CI.
- The model's lines fall at a constant current. Under the minimum sae pull-down it leaves the latch undecided where the transistor slice still decides.
- The self-test's flow is judged by its own timing and route checks; its GDS is not checked for DRC, and the flow's own `make lvs` is not run. Only a 50 % clock duty cycle has been simulated.
