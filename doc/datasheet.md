# tcam16x16: 16 x 16 ternary CAM, SKY130

`tcam16x16` is a 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns clock cycle. A search compares a 16-bit key with all 16 entries at once and returns a 16-bit match vector within 3 ns of the rising clock edge at every corner. Each stored bit is 0, 1 or don't care (X).

Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line. The replica's stack draws half the current of a one-bit miss, on a line of about twice a match line's capacitance, so it falls at about a quarter of a one-bit miss's rate (sense margin, below). It also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line. Every block is on transistors. The sense core of the critical entry (`tcam_sense`: its latch, its match-line precharge and the whole replica) is drawn and simulated from its extraction, and the other blocks are hand-written schematics.

The macro comes with a real-number SystemVerilog model of the whole array (`model/tcam16x16.sv`), whose timing comes from block simulations at each corner, and with a synthesisable march self-test (`rtl/tcam_march.sv`) that has been taken through the PDK's stock OpenROAD flow.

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

`vdd` and `vddr` of the core are the same supply in the macro. They are separate pins of the core only so that the energy bench can weigh the replica apart from the sense slice.

## Pins

| pin | direction | description |
|---|---|---|
| `clk` | in | clock, 5 ns period; each rising edge starts a cycle |
| `se` | in | search enable |
| `we` | in | write enable, wins over `se` |
| `addr[3:0]` | in | entry to write |
| `key[15:0]` | in | search key |
| `wdata[15:0]` | in | data to write |
| `wcare[15:0]` | in | 1 stores the `wdata` bit, 0 stores don't care |
| `match[15:0]` | out | 1 where the entry matched the last key; valid from the search time until the next search time; characterised into 10 fF |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

Every input is sampled at the rising edge of `clk`, with the setup and hold times below.

## Operation

Each cycle starts at the rising edge of `clk`. The input latches are transparent while the macro is idle, close on a short pulse at the edge, and stay closed while a search evaluates or a write pulse is active. The cycle's operation is set by `se` and `we`:

| `se` | `we` | cycle | `match` |
|---|---|---|---|
| 0 | 0 | idle | holds |
| 1 | 0 | search | new vector at the search time |
| 0 or 1 | 1 | write of entry `addr` | holds |

### Search

The phase latch releases the match-line and replica precharge and enables the search-line drivers. Each column raises one of its two search lines (`sl` for a key bit of 1, `slb` for 0), and every entry with a mismatching bit pulls its match line low through a compare stack. When the replica line `rml` crosses the trip inverter's threshold, `sae` fires all 16 latches, which set the output latches. A delayed copy of `sae` resets the phase latch, so precharge starts again and both search lines return low for the rest of the cycle. The search therefore ends on `sae`, not on the falling clock edge, so it is not meant to depend on the clock's duty cycle. Only a 50 % duty cycle has been simulated.

| stored | written with `wcare`, `wdata` | misses on |
|---|---|---|
| 0 | 1, 0 | key bit 1 |
| 1 | 1, 1 | key bit 0 |
| X | 0, either | never |

An entry matches when none of its 16 bits misses, so an entry of all X matches every key.

### Write

A cycle with `we` high writes `wdata` and `wcare` into entry `addr`, whether `se` is high or not. The entry's word line pulses for a self-timed width while the write drivers drive all four bit lines of every column. The search lines stay low and the match lines stay precharged, so `match` keeps its last value. A cycle with both `se` and `we` high drops its search. The model flags such a cycle by setting `match` to X, because a search was asked for and none was made.

### Power-up

The phase latch can start in either state. In the search state the replica still discharges and fires `sae`, which resets the latch within one cycle. The first search is valid only after one idle or write cycle, and `match` is undefined until that search.

## Timing

Times are from the rising edge of `clk` at half supply to the signal at half supply. Runs R1 to R4 are listed at the end of this sheet.

| parameter | value | shown by |
|---|---|---|
| clock period | 5 ns, the only period simulated | every bench |
| setup time, every input to `clk` rising | 0.3 ns | R3: the leakage bench rerun at every corner with every input change moved to start 0.3 ns before the edge |
| hold time, every input after `clk` rising | 0.5 ns | R1: every bench changes its inputs 0.5 ns after the edge, at every corner |
| search time, `clk` to `match` | 3.0 ns at most | table below |

Every bench drives the inputs through 500 ohm with 80 ps edges. In R1 every bench of the slice changes the inputs of the next cycle 0.5 ns after an edge, and `function`, `pattern` and `search` gave no wrong output at any corner. The input latches close well inside the hold time:

| figure (R3) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `clk` to input latches closed (`hold` at half supply, ns) | 0.188 | 0.274 | 0.155 | 0.265 | 0.201 |

In the setup rerun of R3 every input starts to change 0.3 ns before the edge, and `we` crossed half supply 0.304 ns before the clock did in its write cycle. The rerun gave no wrong output at any corner, in the 128 reads of `match` after its six searches and two writes.

### Search

![Search at ss](search_ss.png)

The waveform is the `search` bench at ss from R2: a one-bit miss at entry 15's bit 0, a full match of all 16 entries and a one-bit miss again. `ml15` falls fast on a miss and stays high on a match, while `rml` falls at about a quarter of a one-bit miss's rate and times `sae_n`. The figures below are from R1, on the slice with the extracted core, the 15 undrawn sense amplifiers carrying the drawn latch's wiring and input routes with their couplings, typed from the core. Every full match of the search bench is one of all 16 entries, right after a miss, the slowest full match.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| search time, slower of a full match and a one-bit miss (ns) | 1.740 | 2.723 | 1.269 | 2.198 | 2.220 |
| one-bit miss, `clk` to `match` (ns) | 1.630 | 2.611 | 1.193 | 2.150 | 2.019 |
| earliest change of `match` after the edge (ns) | 1.622 | 2.577 | 1.187 | 2.113 | 2.001 |
| `clk` to search lines (ns) | 0.361 | 0.517 | 0.291 | 0.464 | 0.435 |
| `clk` to replica trip (ns) | 1.184 | 1.826 | 0.882 | 1.422 | 1.484 |
| `clk` to `sae` (ns) | 1.313 | 2.012 | 0.982 | 1.573 | 1.667 |
| `sae_n` half swing to the latch's start (ns) | 0.047 | 0.078 | 0.024 | 0.073 | 0.055 |
| precharge restore, `ml15` and `rml` within 20 mV of `vdd`, from `pre_n` (ns) | 0.698 | 1.009 | 0.555 | 0.932 | 0.772 |
| the same from the clock edge (ns) | 2.636 | 3.885 | 2.049 | 3.231 | 3.246 |
| model's search time (ns) | 1.734 | 2.717 | 1.264 | 2.194 | 2.215 |

The line differences and margins are in the sense-margin section below. The model's search time comes from R1 and is held to 3 ns at every corner by a row of the project's own (model_search_time). Case by case against the slice's own search in the model bench, its larger error is 3.15 % at tt and 2.42 % at ss, in the one-bit miss (model 1.675 ns against the slice's 1.624 ns at tt); the full match is within 0.35 %.

The replica's wiring, crossed alone at ss on the extracted core (`signoff sim signoff/tcam.toml search --corner ss --at rml_wire=0.7`, and `1.3`, by hand at ac6bee1, before the input routes carried their couplings and shields), gave a search time of 2.483 ns at x0.7 and 2.800 ns at x1.3, with the precharge at 0.997 and 1.030 ns. It was not rerun on the current circuits, and `rml_wire` now scales only the replica's own trunk estimate, since the 15 routes are part of `tcam_sa`.

### Write

The write figures are from R3, the `leakage` bench at each corner, which writes entry 15 all don't care in its cycle at 31 ns. Bit 0 goes from 1 to X there, so its `qb` node falls.

| figure (R3) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `clk` to word line `wl15` rising (ns) | 0.643 | 0.986 | 0.499 | 0.867 | 0.776 |
| word-line pulse width at half supply (ns) | 1.016 | 1.385 | 0.815 | 1.314 | 1.275 |
| `wl15` rising to the cell's `qb` falling (ns) | 0.085 | 0.140 | 0.068 | 0.080 | 0.146 |

The cell flips within 0.15 ns of its word line rising, less than an eighth of the pulse at every corner. The word line is low again 2.37 ns after the edge at ss, the slowest corner.

## Electrical characteristics

Limits are the specification's. The corners are those of the sign-off configuration:

| corner | process | `vdd` (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 27 |
| ss | ss | 1.62 | -40 |
| ff | ff | 1.98 | 85 |
| sf | sf | 1.62 | -40 |
| fs | fs | 1.62 | 85 |

Each figure says where it comes from:

- slice, extracted core: the simulated slice (the critical entry 15 and the critical column, bit 0, on transistors, the rest as kit-device loads), in which `tcam_sense` is the netlist that Magic extracted from the drawn core with its wiring capacitance and no wire resistance, and every other block is the schematic with junction areas and estimated wire loads. signoff labels these rows "met on the schematic", as most of the slice is schematic.
- core, extracted: the drawn core alone, extracted, with its output latch as load.
- model: the real-number model in Icarus, with its parameters from the block simulations of the `model` bench at the same corner (the drawn core extracted in every block deck).
- self-test: the march self-test RTL on the model in Icarus, and its routed layout from the stock flow.

The margin is the limit less the figure, or the figure less the limit for a lower bound.

| row | corner | limit | figure | margin | from | run |
|---|---|---|---|---|---|---|
| search_time: `clk` to `match`, slower of a full match and a one-bit miss | tt | 3.0 ns | 1.740 ns | 1.260 ns | slice, extracted core | R1 |
| | ss | 3.0 ns | 2.723 ns | 0.277 ns | slice, extracted core | R1, R2 |
| | ff | 3.0 ns | 1.269 ns | 1.731 ns | slice, extracted core | R1 |
| | sf | 3.0 ns | 2.198 ns | 0.802 ns | slice, extracted core | R1 |
| | fs | 3.0 ns | 2.220 ns | 0.780 ns | slice, extracted core | R1 |
| search_time_typical (stretch, gates nothing) | tt | 2.0 ns | 1.740 ns | 0.260 ns | slice, extracted core | R1 |
| function_typical: wrong outputs writing and searching a pattern | tt | 0 | 0 | met | slice, extracted core | R1 |
| function | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| no_false_miss: full-match and all-X entry after misses and writes | ff | 0 | 0 | met | slice, extracted core | R1 |
| energy: one search, 16 entries with 15 missing | tt | 40 fJ/bit | 39.80 fJ/bit | 0.20 fJ/bit | slice, extracted core | R1, R2 |
| told_apart: wrong decisions between a full match and a one-bit miss | ss, 100 mismatch samples | 0 | 0 (smallest line difference when the latch starts: one-bit miss 340 mV, full match 1213 mV; at `sae`'s half swing 370 and 1204 mV; R1 printed the first reading in 95 samples, and a rerun at 4e62ce5 in all 100, with the same smallest values) | met | slice, extracted core | R1 |
| offset_sigma: sense-amplifier offset, no trim, lines released before `sae` with 16 latches on `rml` | tt, 100 mismatch samples | 20 mV | 15.43 mV | 4.57 mV | slice's sense column, extracted core | R1, R2 |
| systematic_offset: extracted core less its schematic, no mismatch | tt | ±5 mV | +3.42 mV | 1.58 mV | core, extracted and schematic | R1 |
| | ss | ±5 mV | +3.41 mV | 1.59 mV | core, extracted and schematic | R1 |
| | ff | ±5 mV | +2.44 mV | 2.56 mV | core, extracted and schematic | R1 |
| | sf | ±5 mV | +4.88 mV | 0.12 mV | core, extracted and schematic | R1 |
| | fs | ±5 mV | -0.51 mV | 4.49 mV | core, extracted and schematic | R1 |
| asymmetry_offset: half the difference of the extracted core's offsets with the input routes on their own lines and swapped, no mismatch | tt, ss, ff, sf, fs | ±2 mV | -0.50, -0.25, -0.76, -0.25, -0.25 mV | 1.24 mV at ff | core, extracted | R1 |
| model_agreement: the model against the slice, case by case, the larger error | tt | 10 % | 3.15 % (one-bit miss: model 1.675 ns, slice 1.624 ns; full match 1.734 against 1.740 ns) | 6.85 % | model, and slice with extracted core | R1 |
| the same at ss (printed, not bound) | ss | | 2.42 % (one-bit miss: model 2.670 ns, slice 2.607 ns) | | model, and slice with extracted core | R1 |
| model_search_time (the project's own): the model's search time | tt, ss, ff, sf, fs | 3.0 ns | 1.734, 2.717, 1.264, 2.194, 2.215 ns | 0.283 ns at ss | model | R1 |
| model_function (the project's own): wrong or unknown outputs of the model's search testbench | tt, ss, ff, sf, fs | 0 | 0 at each | met | model | R1 |
| weak_stack_model (the project's own): the model's weak-stack boundary less the slice's | tt, ss | 0.05 | 0.015, 0.016 (model 0.230 and 0.254, slice 0.246 and 0.270 of a one-bit miss's current) | 0.034 at ss | model, and slice with extracted core | R1 |
| march: wrong reports of the self-test, clean and with its planted defects, listed misses apart | once | 0 | 0, with 5 listed misses (below) | met | self-test on the model | R1 |
| march_reset: unknown outputs of the self-test after reset | once | 0 | 0 in 1,698 samples in each mode | met | self-test in Icarus | R1 |
| flow_violations: routing DRC and antenna violations of the self-test's stock flow | once | 0 | 0 | met | self-test, routed | R1 |
| flow_slack_slow: worst setup or hold slack at the slow corner, 5 % derate, worse of both modes | once | 0 ns at least | 0.077 ns (hold of `match` into its capture register) | 0.077 ns | self-test, routed, extracted parasitics | R1 |
| flow_slack_fast: worst setup or hold slack at the fast corner, 5 % derate, worse of both modes | once | 0 ns at least | 0.075 ns | 0.075 ns | self-test, routed, extracted parasitics | R1 |

no_false_miss is bound at ff only, and R3 also gave no false miss at tt, ss, sf and fs. systematic_offset and asymmetry_offset are rows of the project's own on the core (`signoff/tcam_sense.toml`), run at every corner. The offset bench releases both lines before `sae`, with `ml` loaded by a stored word and all 16 latches on `rml`, from the level of `rml` when the latch starts in that corner's full match in `search` (0.672, 0.379, 0.892, 0.313 and 0.788 V at tt, ss, ff, sf and fs). The 15 latches beside the core are `tcam_sa` with the drawn latch's wiring and input routes typed in, in every run of the rows, so that only the core's own view changes between them. The core's schematic carries the junctions of the drawn fingers, so the systematic row measures the wiring. sf holds by 0.12 mV, under the bisection's 0.5 mV resolution. For the asymmetry the two input routes end in pins of their own (`ml_in`, `rml_in`), joined to their lines outside the core, and the swapped run takes `ml` through the `rml` route and `rml` through the `ml` route with every other load on its own line; the schematic core reads 0.000 mV there.

### Energy

![Energy of one search at tt](energy_split.png)

One search at tt uses 10.09 pJ, or 39.42 fJ per bit (R1 and R2). Each supply class of the slice has its own source, and each class is counted at its real number of copies: entry 15's sense row 15 times at its costlier miss (353 fJ) and once at a match (116 fJ), the 31 simulated cells scaled to 256, and the search lines, control, replica and write drivers once at their costliest search. The missing rows take 52 % of the energy and the search lines with their drivers 24 %. The replica takes 0.53 pJ: the 15 other rows' input routes on `rml` added 0.08 pJ.

### Offset

![Offset of the sense amplifier at tt](offset_histogram.png)

The histogram is of the 100 fixed-seed mismatch samples of the `offset` bench at tt from R2, on the extracted core. Each sample releases both lines before `sae`, with a stored word on `ml` and all 16 latches on `rml` from the level of `rml` when the latch starts in the full match (0.672 V), and finds by bisection the difference `ml` - `rml` at which the decision flips, read as the `sae` driver's input falls.

In R1 the 100 samples have a mean of +88.1 mV and a sigma of 15.43 mV, from +51.3 to +122.6 mV. The mean is the kick of the 16 latches on `rml` against the one on `ml`; read when the latch starts, after `sae_n` has pulled both lines through the input routes, the same flip is the threshold of the sense-margin section (+41.9 mV at tt without mismatch). The bisection takes nine decisions over a 256 mV bracket, so each sample is known to 0.5 mV.

### Sense margin

Each latch decides between its match line and `rml` when its tail starts to conduct, which we take as the critical latch's inner drains (`dp` plus `dn`) 50 mV above `vss`. At that instant the line difference of a full match is `ml15` - `rml`, and that of a one-bit miss is `rml` - `ml15`. The latch does not decide at zero. The 16 latches kick `rml`, each kicks its own `ml`, and `sae_n` pulls both lines through the input routes, so a full match needs `ml` above `rml` by a threshold, which is smaller the more of the other entries match. The decision margin is the line difference less the threshold for a full match, and plus it for a one-bit miss, each at the extreme that hurts it.

| figure (mV) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| line difference at the latch's start, full match of all 16 entries | 1156 | 1252 | 1125 | 1322 | 853 |
| the same at `sae_n`'s half swing | 1141 | 1233 | 1121 | 1296 | 853 |
| line difference at the latch's start, one-bit miss (the smaller of two) | 653 | 377 | 841 | 314 | 749 |
| the same at `sae_n`'s half swing | 678 | 401 | 853 | 346 | 754 |
| threshold, the other 15 entries missing | 41.9 | 22.7 | 62.9 | 27.3 | 41.6 |
| threshold, the other 15 entries matching | 16.5 | 10.0 | 30.1 | 12.1 | 12.4 |
| decision margin, full match (less the larger threshold) | 1114 | 1229 | 1062 | 1295 | 812 |
| decision margin, one-bit miss (plus the smaller threshold) | 670 | 387 | 871 | 327 | 761 |

The line differences come from `signoff sim signoff/tcam.toml search --corner C` at commit 4c2943c (slice, extracted core), and the thresholds from `signoff sim signoff/tcam_sense.toml offset_pair --corner C` at commit a0ca6cc (core, extracted, without mismatch). The offset runs release both lines from `rml` as it stands when the latch starts in that corner's full match (0.672, 0.379, 0.892, 0.313 and 0.788 V). The plan aims at 300 mV of decision margin at every corner and in the 100 mismatch samples at ss, and both are met: the one-bit miss at sf has the least at the corners, and in the 100 samples at ss the smallest one-bit-miss line difference is 340 mV, a decision margin of 350 mV with the ss threshold of 10.0 mV (`discriminate`, R1, and its rerun at 4e62ce5). The latch starts 47 ps after `sae_n`'s half swing at tt and 78 ps after it at ss.

Each of the 15 other latches carries its two input routes as the drawn core has them (`tcam_sa`, typed from the core's extraction at 4c2943c). Each route couples 0.066 fF to `sae_n`, about 0.12 fF to its latch's tail, 0.027 fF to its near drain and 0.187 fF to the other route, with 2.54 fF (`ml_in`) and 2.63 fF (`rml_in`) in all. `rml` carries 16 of them, 1.06 fF to `sae_n` in all. `sae_n` runs on met4 over a `vss` strip, and `vss` shields the routes, which took the coupling to `sae_n` from 0.361 fF to 0.066 fF each.

A weak compare stack reads as a match once its line stays above `rml` plus the threshold. The `weak_stack` bench narrows and lengthens entry 15's bit-0 stored-1 stack in a copy of the slice and finds, by bisection, the ratio of its current to a good stack's (both with the line held at `vdd`) at which the slice's read of that one-bit miss flips. On transistors it flips at 0.246 of a one-bit miss's current at tt and at 0.270 at ss, and the model at 0.230 and 0.254 (`signoff sim signoff/tcam.toml weak_stack --corner C` at 4c2943c). A stack that draws less than about a quarter of the current is read as a match and fails the self-test. `rml` does not fall at half a one-bit miss's rate: its stack draws half a one-bit miss's current, but `rml` carries about twice a match line's capacitance, so in the model's parameters it falls at `C_ML` / (2 `C_RML`) = 0.235 of a one-bit miss's rate at tt and 0.257 at ss (`model` bench at 4c2943c and `make model-params`).

## Model

`model/tcam16x16.sv` is a real-number model of the whole array behind the macro's pins, for the chip's simulations. It stores each bit in the two cells of the circuit (`qa`, `qb`) and times a search by the circuit's equations:

- the search lines rise `T_CLK_SL` after the clock edge;
- each match line, precharged to `vdd`, then falls at n `I_MISS` / `C_ML` (n is the number of its missing bits) and stops at `vss`;
- the replica falls at (`I_MISS` / 2) / `C_RML`, and `sae` follows `T_SAE` after it reaches `V_TRIP`;
- each latch starts `T_START` after `sae` and reads a match where its line is above the replica by the latch's threshold, `V_THRESHOLD_MISSING` with the other 15 entries missing and `V_THRESHOLD_MATCHING` with all matching, linear in their number between; `match` follows `T_OUT_MATCH` or `T_OUT_MISS` after `sae`;
- precharge starts `T_SAE_PRE` after `sae` and takes `T_PRE`;
- a write stores its word `T_WRITE` after the edge, at the end of the word-line pulse.

The parameters come from the `model` bench, which simulates two block decks at the corner being judged, with the drawn core extracted. The lines deck holds three words on search lines driven by 16 drivers from one `eval` edge: a one-bit miss on a free line, the same word on a line held at `vdd` (its current, averaged from the search line's half swing until the free line reaches `vdd`/2, is `I_MISS`) and an all-bit miss that is then precharged; `C_ML` is the capacitance that gives the simulated fall at that current. The control deck holds `tcam_ctrl` with its real loads, 17 search-line drivers, 16 word-line and 16 write drivers, and the extracted core with its replica on the real replica search line, 15 more sense amplifiers with their input routes on `rml`, and output latches into 10 fF, so the trip, `sae`, the output delays and the precharge are the circuit's own. `C_RML` is the capacitance that gives the control deck's time from the far search line to the trip at half a one-bit miss's current. `T_START` is the control deck's time from `sae` to the critical latch's start (its inner drains 50 mV above `vss` together) in the full match, and the two thresholds come from two runs of the offset deck without mismatch, released from `rml` at that start. The module's defaults are the tt figures of the model bench at 4c2943c (thresholds 41.9 and 16.1 mV, `T_START` 0.049 ns). Setup (0.3 ns) and hold (0.5 ns) are typed from the timing table above, not taken per corner.

| parameter (R1) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `T_CLK_SL` (ns) | 0.360 | 0.519 | 0.287 | 0.464 | 0.436 |
| `I_MISS` (uA) | 228.6 | 141.6 | 341.0 | 187.2 | 134.9 |
| `C_ML` (fF) | 44.6 | 43.3 | 53.5 | 40.6 | 45.1 |
| `C_RML` (fF) | 94.7 | 84.1 | 103.0 | 77.4 | 98.3 |
| `V_TRIP` (V) | 0.866 | 0.563 | 1.074 | 0.520 | 0.936 |
| `T_SAE` (ns) | 0.128 | 0.187 | 0.099 | 0.150 | 0.184 |
| `T_START` (ns) | 0.049 | 0.078 | 0.027 | 0.072 | 0.056 |
| `T_OUT_MATCH` (ns) | 0.473 | 0.756 | 0.331 | 0.669 | 0.598 |
| `T_OUT_MISS` (ns) | 0.413 | 0.709 | 0.294 | 0.667 | 0.472 |
| `T_SAE_PRE` (ns) | 0.677 | 0.928 | 0.551 | 0.769 | 0.896 |
| `T_PRE` (ns) | 0.698 | 1.007 | 0.555 | 0.931 | 0.770 |
| `T_WRITE` (ns) | 1.656 | 2.388 | 1.304 | 2.193 | 2.058 |
| `V_THRESHOLD_MISSING` (mV) | 41.9 | 22.7 | 63.0 | 26.8 | 41.7 |
| `V_THRESHOLD_MATCHING` (mV) | 16.1 | 10.0 | 29.7 | 11.9 | 12.6 |

At tt and ss the bench also runs the search bench's deck on the slice and sets the model against it case by case. In R1 the model's stages at tt were clock to search lines 0.360 ns (slice 0.361), to trip 1.134 (1.139), to `sae` 1.262 (1.268), `sae` to a match 0.472 (0.472) and to a miss 0.413 (0.414); at ss 0.519 (0.517), 1.774 (1.781), 1.961 (1.968), 0.756 (0.756) and 0.709 (0.708) ns. The one-bit miss's larger error, 3.15 % at tt, is in its trip: in the slice's one-bit misses the 10 other entries that miss pull `rml` down through their routes' coupling to it (0.187 fF each), and the replica trips 52 ps sooner than in the full match (1.132 against 1.184 ns after the clock source's edge), while the model's replica takes the slower of the two.

For a zero-delay chip simulation, where the inputs change at the clock edge itself, set the parameter `TIMING_CHECKS` to 0 or give the plusarg `+tcam_no_timing_check`: the setup and hold check is then off and the model takes its inputs as they stood at the edge, before any nonblocking update of that edge. With the check on, such a simulation breaks the hold on every access and `match` is X. Under the define `TCAM_SPECIFY_CHECKS` the model also has a `specify` block with `$setuphold` for simulators that run timing checks; Icarus parses it and never runs it.

The model makes X where the circuit's result is not known, on the outputs that it reaches:

| cause | result |
|---|---|
| an input changes less than 0.3 ns before or 0.5 ns after the edge, with the check on | that cycle's `match`, or the written entry, is X |
| an unknown key bit | X on each entry that cares about the bit and misses nowhere else |
| an unknown `se`, or `se` and `we` high together | `match` is X |
| an unknown `we`, `addr`, `wdata` or `wcare` in a write | the entries or bits it may have written are X |
| a cell with `qa` = `qb` = 1 | X on its entry, unless another bit misses |
| a search that starts before the precharge has ended | `match` is X |
| both lines run down to `vss` before `sae` | X on that entry |

The lines fall at a constant current, where a compare stack's current falls away near `vss`. With the `sae` driver's pull-down planted at minimum width, `sae` came 0.62 ns after the trip at ss, the model's lines both reached `vss` first and it gave X, while the transistor slice still decided right in 3.10 ns (the run of 1375b03, before the routes were put on `rml`; in R1 the model under this fault gave 4 wrong or unknown outputs at ss, and the slice was not run under it).

## Self-test

`rtl/tcam_march.sv` is a synthesisable march self-test that drives the macro's pins and checks the whole match vector after every search.

| port | direction | description |
|---|---|---|
| `clk` | in | the macro's clock |
| `rst_n` | in | asynchronous reset, active low |
| `at_speed` | in | 1 captures `match` on the falling edge of `clk`, 0 at the next rising edge |
| `se`, `we`, `addr[3:0]`, `key[15:0]`, `wdata[15:0]`, `wcare[15:0]` | out | to the macro's pins |
| `match[15:0]` | in | from the macro |
| `done` | out | the test has ended |
| `pass` | out | with `done`, no failure was found |
| `fail_entry[3:0]` | out | with `done` and not `pass`, the lowest entry whose output differed or was unknown |
| `fail_multiple` | out | two or more entries failed in that search |
| `fail_element[3:0]` | out | the march element of the failure, 0 to 9 in the order below |
| `fail_bit[3:0]` | out | the flipped or walking X bit of the failing search, else 0 |

Each entry is written in one cycle and searched in the next. The march elements are all 0 written upward, all 1 upward, each bit of all 1 flipped in turn, all 0 downward, each bit of all 0 flipped in turn, the checkerboard and its inverse upward, each entry's own address word upward, and a walking X over 0 upward and over 1 downward. In the flipped-bit elements every flipped search follows a search that every entry matches, so each of the 512 compare stacks is given a one-bit miss and every decision is a transition of `match`. `match` is registered as it arrives and compared with the expected vector a cycle later, and an entry fails when its difference is not 0, so an unknown output fails too. A clean run takes 1,284 cycles.

With `at_speed` high, `match` is captured on the falling edge of `clk`, so a tester can set the high phase to the search time and screen a slow replica, `sae` driver or output path. The falling capture is moved into a register of its own at the next rising edge before the mode is chosen.

A compare stack that draws half of a one-bit miss's current is not detected. It draws the replica's own current from a line lighter than the replica, so its line still falls faster than the replica's and is decided right at every corner. No march can tell it from a good stack. Nor can a march at tt see a stack at a quarter of the current: on transistors the slice reads a weak stack as a match only below 0.246 of a one-bit miss's current at tt and 0.270 at ss (`weak_stack`, entry 15 bit 0 stored 1, R1), and the model, with its defaults, below 0.230 (0.254 with the ss parameters). A quarter-current stack is therefore read at tt as the miss it is, and the march passes it; the bench keeps these five runs as listed misses (`listed_misses`, kept in `signoff/pending`). A tester that runs the self-test at 1.62 V and -40 C screens it: the march bench runs the clean march and the five quarter-current stacks again on the model with its ss parameters (`tb/tcam16x16_params_ss.vh`, written by `make model-params` from the model bench at ss), and there each is reported at its entry, element and bit. A stack at an eighth of the current reads as a match and fails the march at its entry and bit at tt.

Its testbench runs the self-test on the model, clean in both modes and with one planted defect at a time, and a reset test in both modes that counts every unknown output:

- a stuck match, a stuck miss and a dead word line at entries 0, 3, 10 and 15, and a cell that cannot store X at four places;
- a stack at an eighth of a one-bit miss's current at four places (entry 15 bit 0 stored 1 among them); a quarter-current stack at five places, which the march must report and with the tt parameters does not (the five listed misses), and which it reports with the ss parameters; and a half-current stack, which must pass, in both modes;
- one column's search line stuck at 1 and at 0, in columns 0 and 9;
- an X on `match` after the first search;
- a late `match`, changing 3.311 ns after the edge, which must pass in normal mode and fail at speed with a 3.0 ns high phase (the search_time limit, with no capture path in the bench).

In R1 every report but the five listed misses was right, at ss too, 512 of 512 stacks were given a one-bit miss and no output was unknown after reset (`march` bench, on the model with its tt parameters). The bench also runs, in `tests/test_march.py`, the march at zero delay (the self-test's outputs reach the macro at the clock edge): it passes with the model's setup and hold check off and does not pass with it on.

The PDK's stock OpenROAD flow takes the self-test alone on sky130hd at the 5 ns clock, with a slow view (ss, -40 C, 1.60 V) and a fast view (ff, -40 C, 1.95 V) and a 5 % derate. The macro's pins set the port delays: the outputs to the macro must be steady from 0.3 ns before to 0.5 ns after the edge, and `match` arrives at most 3.0 ns after it. Each mode is timed on its own with case analysis on `at_speed`: normal mode at a 50 % duty cycle with the falling capture a false path, and at-speed mode with a 3.5 ns high phase. The flow builds and repairs the block in a merged mode that holds the paths of both. In R1 the routed block had 1,236 cells with taps and 10,767 um² of cells in a core of 20,104 um², no routing or antenna violation, and a worst slack of 0.077 ns at the slow view and 0.075 ns at the fast view in both modes (a hold of `match` into its register); in a run of `bash flow/run.sh` at dfda585 the falling capture had +0.483 ns and +0.567 ns. The flow took 162 s of wall time and 232 s of CPU on 2 cores in R1. Its own `make lvs` is not run, and its GDS is not checked for DRC.

## Integration

What a chip team needs to place the macro beside its own logic: the hold at the register that captures `match`, the load it may hang on `match`, the pins' input capacitance and the energy and current outside searches. The pin timing diagram below shows the setup and hold of the inputs and the search time at the rising edge.

<!-- integration: generated by tools/integration.py (make integration) -->

Every figure below comes from `make integration` at commit 183ad61, one `signoff sim` run each on the slice with the drawn core extracted and the other blocks schematic.

| figure | value | corner | run |
|---|---|---|---|
| earliest change of `match` after the rising edge, at half swing, into 10 fF (hold at a capture register) | 1.132 ns | ff, 1.98 V, -40 C | `signoff sim signoff/tcam.toml search --corner ff --at temp=-40` |
| search time into 10 fF on every `match` | 2.723 ns | ss | `signoff sim signoff/tcam.toml search --corner ss` |
| search time into 30 fF on every `match` | 2.815 ns | ss | `signoff sim signoff/tcam.toml search --corner ss --at match_load=30f` |
| search time into 100 fF on every `match` | 3.132 ns | ss | `signoff sim signoff/tcam.toml search --corner ss --at match_load=100f` |
| energy of a write cycle (all 16 cells of the entry flip) | 3.76 pJ | tt | `signoff sim bench/integration.toml integration --corner tt` |
| energy of an idle cycle (clock running, `se` and `we` low) | 0.40 pJ | tt | `signoff sim bench/integration.toml integration --corner tt` |
| static supply current, clock low | 0.10 uA | tt | `signoff sim bench/integration.toml integration --corner tt` |
| static supply current, clock low | 13.67 uA | ff, 1.98 V, 85 C | `signoff sim bench/integration.toml integration --corner ff` |

The search time at ss meets the specification's 3 ns into 30 fF on each `match`, and not into 100 fF (3.132 ns). Straight between those two runs it reaches 3 ns near 71 fF, an estimate that no run checks, so a `match` output should drive no more than its capture register and a short wire.

Input capacitance is the charge drawn through the pin's source resistance over one edge, divided by the swing, the larger of the rising and the falling edge, with the input latches open (`signoff sim bench/integration.toml pins --corner tt`, tt). Each bus was measured on bit 0.

| pin | capacitance (fF) |
|---|---|
| `clk` | 8.5 |
| `se` | 1.1 |
| `we` | 1.1 |
| `addr[n]` | 1.1 |
| `key[n]` | 1.1 |
| `wdata[n]` | 1.1 |
| `wcare[n]` | 1.1 |

The static current counts every periphery block and sense row of the slice once, and the cells as 256 over the 31 simulated. The kit devices that stand for the other cells' compare and access devices on the search, bit, word and match lines are there at their real count, so their leakage is counted once at that count and not scaled again. It is read from 30 to 40 ns after the end of the last cycle, with the clock stopped low, once the floating bit lines have settled.

![pin timing](pin_timing.png)

<!-- integration end -->

## Views

| view | file | what it is |
|---|---|---|
| schematic netlists | `spice/tcam_*.spice` | one hand-written subcircuit a block, on the PDK's `nfet_01v8` and `pfet_01v8`, with junction areas |
| array netlist | `spice/tcam16x16.spice` | the whole 16 x 16 macro behind its pins, typed out by `tools/gen_netlists.py` from the blocks; estimated wire loads; the 15 undrawn sense amplifiers carry their wiring and input routes with the core's couplings, typed from its extraction |
| simulated slice | `spice/tcam_slice.spice` | the critical word and column with the rest as loads (`tcam_slice`), and the same without the write path (`tcam_slice_search`); generated, used by every bench |
| drawn core | `layout/tcam_sense.py` | writes `build/gds/tcam_sense.gds` (not shipped in the repository); `signoff extract signoff/tcam_sense.toml tcam_sense` gives its C-only extracted netlist |
| real-number model | `model/tcam16x16.sv` | SystemVerilog model of the whole array behind the macro's pins, timed per corner by the `model` bench |
| self-test | `rtl/tcam_march.sv` | synthesisable march self-test with its testbenches in `tb/` |
| self-test flow | `flow/` | the PDK's stock OpenROAD flow on sky130hd, with the SDC of both modes |

There is no LEF, Liberty or abstract view of the macro yet, and no GDS of anything but the sense core.

## Layout

![tcam_sense layout](tcam_sense_layout.png)

The drawn core `tcam_sense` is 8.45 um by 29.83 um (252.06 um²). In R1 it passed DRC in both decks (KLayout and Magic, without density and antenna rules), matched its schematic in LVS with 149 devices and 13 ports, and had 39.5 fF of wiring extracted. Every port label lies on the 5 nm grid over a pin shape of its own metal. `outp` and `outn` end in met3 pins at the core's right and left edges. `ml_in` and `rml_in`, the latch's input routes, are met3 pins on their columns, reached from above; each column stops over its line's precharge drain, whose met2 pad is the line's pin (`ml`, `rml`), so a via2 at that pin joins a line to its route. `sae_n` is a met4 pin on the axis, over a `vss` met3 strip. Area is reported and not bound. The rest of the macro is not drawn.

## Runs

| run | command | commit | what it gave |
|---|---|---|---|
| R1 | `.ci/run` on a fresh clone with an empty HOME on 8 cores, which ran `signoff run signoff/tcam.toml` and `signoff run signoff/tcam_sense.toml` at once; every spec item of both passed and `tcam_sense` ended SIGNOFF PASS, while three planted faults of `tcam` stopped their runs instead of failing their rows (mended in 183ad61 and 4e62ce5, see below) | dcc4eb1 | every figure of the electrical table, the search stage times, the model's parameters, the offset samples and the self-test's flow |
| R2 | `make plots`: `signoff sim signoff/tcam.toml search --corner ss`, `offset --corner tt --samples 100` and `energy --corner tt`, each on one core, and a rerun of the search deck that writes its waveform | 183ad61 | the three plots, search time at ss, offset sigma and energy |
| R3 | `make timing`: `signoff sim signoff/tcam.toml leakage --corner C` at each corner on one core, then two reruns of its deck, one that writes the write nodes and one with every input change 0.3 ns before the edge | a0ca6cc | input latch closing, write timing and the setup check |
| R4 | `make integration`: the runs named in the integration table | 183ad61 | the integration table and the pin timing diagram |

R1 to R4 ran the same circuits and layout. Beside documents, 183ad61 changes only where the search and discriminate decks find the latch's start after a slow cycle, and lets the model start the latch before `sae_n`'s half swing, and 4e62ce5 finds that start from the cycle's replica trip; none of these moves a figure of R1 at the corners (search at tt and ss read the same on 4e62ce5). In R1 the minimum search-line driver and the minimum `sae` pull-down stopped their runs (a latch-start reading not found after a late cycle, and a latch start before `sae_n`'s half swing refused). Run by hand, they read a search time of 3.704 ns at ss (on 183ad61 and again on 4e62ce5), a model search time of 3.736 ns at ss and 3 wrong or unknown model outputs at ss and at sf (183ad61), each outside its row's limit.
