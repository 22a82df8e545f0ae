# tcam16x16: 16 x 16 ternary CAM, SKY130

`tcam16x16` is a 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns clock cycle. A search compares a 16-bit key with all 16 entries at once and returns a 16-bit match vector within 3 ns of the rising clock edge at every corner. Each stored bit is 0, 1 or don't care (X).

Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line. The replica's stack draws 0.79 of a one-bit miss's current, on a line of about twice a match line's capacitance, so it falls at 0.35 to 0.40 of a one-bit miss's rate (sense margin, below). It also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line. Every block is on transistors. The sense core of the critical entry (`tcam_sense`: its latch, its match-line precharge and the whole replica) is drawn and simulated from its extraction, and the other blocks are hand-written schematics.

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
  |  on vddr: replica match line rml, its precharge, replica       |             |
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

Times are from the rising edge of `clk` at half supply to the signal at half supply. Runs R1 to R9 are listed at the end of this sheet.

| parameter | value | shown by |
|---|---|---|
| clock period | 5 ns, the only period simulated | every bench |
| setup time, every input to `clk` rising | 0.3 ns | R7: the leakage bench rerun at every corner with every input change moved to start 0.3 ns before the edge |
| hold time, every input after `clk` rising | 0.5 ns | R1: every bench changes its inputs 0.5 ns after the edge, at every corner |
| search time, `clk` to `match` | 3.0 ns at most | table below |

Every bench drives the inputs through 500 ohm with 80 ps edges. In R1 every bench of the slice changes the inputs of the next cycle 0.5 ns after an edge, and `function`, `pattern` and `search` gave no wrong output at any corner. The input latches close well inside the hold time. R7 ran on the circuits before the retiming, which changed the trip path, the replica and the precharges but none of the input latches or the write path:

| figure (R7) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `clk` to input latches closed (`hold` at half supply, ns) | 0.188 | 0.274 | 0.155 | 0.265 | 0.201 |

In the setup rerun of R7 every input starts to change 0.3 ns before the edge, and `we` crossed half supply 0.304 ns before the clock did in its write cycle. The rerun gave no wrong output at any corner, in the 128 reads of `match` after its six searches and two writes.

### Search

![Search at ss](search_ss.png)

The waveform is the `search` bench at ss from R4: a one-bit miss at entry 15's bit 0, a full match of all 16 entries and a one-bit miss again. `ml15` falls fast on a miss and stays high on a match, while `rml` falls at 0.39 of a one-bit miss's rate and times `sae_n`. The figures below are from R1, on the slice with the extracted core, the 15 undrawn sense amplifiers carrying the drawn latch's wiring and input routes with their couplings, typed from the core. Every full match of the search bench is one of all 16 entries, right after a miss, the slowest full match.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| search time, slower of a full match and a one-bit miss (ns) | 1.396 | 2.153 | 1.013 | 1.819 | 1.743 |
| one-bit miss, `clk` to `match` (ns) | 1.328 | 2.117 | 0.943 | 1.814 | 1.628 |
| earliest change of `match` after the edge (ns) | 1.318 | 2.084 | 0.937 | 1.772 | 1.613 |
| `clk` to search lines (ns) | 0.361 | 0.516 | 0.291 | 0.464 | 0.435 |
| search lines to replica trip (ns) | 0.566 | 0.896 | 0.372 | 0.698 | 0.704 |
| replica trip to `sae_n` half swing (ns) | 0.062 | 0.078 | 0.050 | 0.063 | 0.095 |
| `sae_n` half swing to the latch's start (ns) | 0.044 | 0.065 | 0.025 | 0.063 | 0.049 |
| `sae_n` half swing to `match`, full match (ns) | 0.407 | 0.662 | 0.300 | 0.594 | 0.508 |
| `rml` slope over a one-bit miss's `ml15` slope, 95 % to 80 % of `vdd` | 0.369 | 0.391 | 0.354 | 0.395 | 0.355 |
| precharge restore, `ml15` and `rml` within 20 mV of `vdd`, from `pre_n` (ns) | 0.687 | 0.994 | 0.545 | 0.923 | 0.764 |
| the same from the clock edge (ns) | 2.334 | 3.380 | 1.798 | 2.895 | 2.860 |
| model's search time (ns) | 1.391 | 2.150 | 1.008 | 1.840 | 1.740 |

Before the retiming the search took 1.740 ns at tt and 2.723 ns at ss, with 1.309 ns from the search lines to the trip at ss. At ss the search lines take 0.52 ns of the plan's 0.52, the replica 0.90 ns of its 0.50 (it falls at 0.39 of a one-bit miss's rate, not half), the trip to the tails 0.14 ns of 0.10 and the latch with the output latch 0.60 ns of 0.70. The plan's 2.0 ns at ss and its 1.3 ns aimed at tt are missed, and the 3.0 ns limit is met at every corner. The line differences and margins are in the sense-margin section below. The model's search time comes from R1 and is held to 3 ns at every corner by a row of the project's own (model_search_time); its case-by-case error against the slice is in the model section.

The replica's wiring estimate, crossed alone at ss (`signoff sim signoff/tcam.toml search --corner ss --at rml_wire=0.7`, and `1.3`, R6), gave a search time of 2.124 ns at x0.7 and 2.182 ns at x1.3, one-bit-miss line differences at the latch's start of 325 and 341 mV, and the precharge at 0.994 and 1.013 ns; at x1.3 the precharge misses the plan's 1.0 ns. `rml_wire` scales only the replica's own trunk estimate, since the 15 routes are part of `tcam_sa`.

### Trip path

The replica's trip inverter fires `sae_n` through one inverter, a 6 um pull-down into the 16 tails and their resets. Its pfet conducts only once `rml` is below a PMOS threshold under `vdd` (about 0.56 V at ss), so `rml` keeps falling through the path to the tails, and what the latches see is `rml` when they start. The `trip_path` bench holds the trip inverter, the `sae` driver (in `tcam_ctrl`, the rest of it idle), the extracted core and the 15 other latches with their output latches, every entry matching, and pulls `rml` down through 200 ohm from a ramp at half of that corner's one-bit miss slope (the `search` bench's, 95 % to 80 % of `vdd`). A second run holds every tail on before the ramp, so the critical latch starts as soon as its `rml` input conducts: `rml` there is the top of the window, above which firing the latches gains no time. The bottom of the window is where the one-bit miss keeps the plan's 300 mV of decision margin: 0.3 V plus the missing line at the latch's start in `search`, less the latch's threshold with every entry matching.

| figure (R5) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| ramp, half of the one-bit miss's `ml15` slope (V/ns) | 3.14 | 2.12 | 4.26 | 2.72 | 1.96 |
| `rml`'s slope on the ramp, 60 % to 40 % of `vdd` (V/ns) | 3.12 | 2.09 | 3.95 | 2.65 | 1.83 |
| `rml` at the trip's half swing (V) | 0.799 | 0.457 | 1.146 | 0.435 | 0.862 |
| `rml` when the critical latch starts (V) | 0.532 | 0.223 | 0.869 | 0.172 | 0.646 |
| trip to `sae_n` half swing (ns) | 0.054 | 0.066 | 0.046 | 0.054 | 0.080 |
| `sae_n` half swing to the latch's start (ns) | 0.039 | 0.054 | 0.026 | 0.050 | 0.042 |
| trip to the latch's start (ns) | 0.093 | 0.120 | 0.072 | 0.105 | 0.122 |
| window's top: `rml` where a latch already fired starts a full match (V) | 0.921 | 0.535 | 1.339 | 0.496 | 1.015 |
| window's bottom: 0.3 V plus the missing line at the start, less the threshold (V) | 0.392 | 0.316 | 0.557 | 0.305 | 0.485 |
| `rml` at the latch's start in the slice, full match and one-bit miss (R1, V) | 0.674, 0.678 | 0.353, 0.359 | 1.027, 1.047 | 0.312, 0.316 | 0.770, 0.775 |
| energy of the trip inverter and the control block (fJ) | 260 | | | | |

On a half-rate ramp `rml` would reach the latches below the window's bottom at ss and sf, which is why the replica stops at 0.39 of the rate there.

The energy is that of the trip inverter and the control block over one fall and restore of `rml` at tt, most of it the recharge of `sae_n`; the rest of the control block is idle in the bench. The old path, three inverters after the trip inverter with a 4 um pull-down, let `rml` fall to 0.05 V at the latch's start on the same ramp at ss (design notes). In the slice the replica falls at 0.39 of the rate at ss, slower than the bench's ramp, and `rml` is inside the window at every corner when the latch starts.

### Write

The write figures are from R7, before the retiming, the `leakage` bench at each corner, which writes entry 15 all don't care in its cycle at 31 ns. Bit 0 goes from 1 to X there, so its `qb` node falls.

| figure (R7) | tt | ss | ff | sf | fs |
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
| search_time: `clk` to `match`, slower of a full match and a one-bit miss | tt | 3.0 ns | 1.396 ns | 1.604 ns | slice, extracted core | R1 |
| | ss | 3.0 ns | 2.153 ns | 0.847 ns | slice, extracted core | R1, R4 |
| | ff | 3.0 ns | 1.013 ns | 1.987 ns | slice, extracted core | R1 |
| | sf | 3.0 ns | 1.819 ns | 1.181 ns | slice, extracted core | R1 |
| | fs | 3.0 ns | 1.743 ns | 1.257 ns | slice, extracted core | R1 |
| search_time_typical (stretch, gates nothing) | tt | 2.0 ns | 1.396 ns | 0.604 ns | slice, extracted core | R1 |
| function_typical: wrong outputs writing and searching a pattern | tt | 0 | 0 | met | slice, extracted core | R1 |
| function | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| no_false_miss: full-match and all-X entry after misses and writes | ff | 0 | 0 | met | slice, extracted core | R1 |
| energy: one search, 16 entries with 15 missing | tt | 40 fJ/bit | 39.99 fJ/bit | 0.01 fJ/bit | slice, extracted core | R1, R4 |
| told_apart: wrong decisions between a full match and a one-bit miss | ss, 100 mismatch samples | 0 | 0 (smallest line difference when the latch starts: one-bit miss 314 mV, full match 1258 mV; at `sae_n`'s half swing 352 and 1220 mV) | met | slice, extracted core | R1 |
| offset_sigma: sense-amplifier offset, no trim, lines released before `sae` with 16 latches on `rml` | tt, 100 mismatch samples | 20 mV | 13.43 mV released from 0.672 V (R1, R4), 13.45 mV from 0.674 V (R9) | 6.55 mV | slice's sense column, extracted core | R1, R4, R9 |
| systematic_offset: extracted core less its schematic, no mismatch | tt | ±5 mV | +3.95 mV | 1.05 mV | core, extracted and schematic | R2 |
| | ss | ±5 mV | +3.44 mV | 1.56 mV | core, extracted and schematic | R2 |
| | ff | ±5 mV | +4.49 mV | 0.51 mV | core, extracted and schematic | R2 |
| | sf | ±5 mV | +4.43 mV | 0.57 mV | core, extracted and schematic | R2 |
| | fs | ±5 mV | -0.01 mV | 4.99 mV | core, extracted and schematic | R2 |
| asymmetry_offset: half the difference of the extracted core's offsets with the input routes on their own lines and swapped, no mismatch | tt, ss, ff, sf, fs | ±2 mV | -0.50 at each | 1.50 mV | core, extracted | R2 |
| replica_rate (the project's own): `rml`'s slope over a one-bit miss's `ml15` slope, 95 % to 80 % of `vdd` | tt, ss, ff, sf, fs | 0.45 to 0.55 | 0.369, 0.391, 0.354, 0.395, 0.355 | not met, 0.096 short at ff; in `signoff/pending` | slice, extracted core | R1 |
| weak_stack_boundary (the project's own): share of a one-bit miss's current at which a weak stack reads as a match | tt, ss | 0.40 to 0.60 | 0.383, 0.435 | not met at tt, 0.017 short; in `signoff/pending` | slice, extracted core | R1 |
| model_agreement: the model against the slice, case by case, the larger error | tt | 10 % | 2.09 % (one-bit miss: model 1.351 ns, slice 1.328 ns; full match 1.391 against 1.396 ns) | 7.91 % | model, and slice with extracted core | R1 |
| the same at ss (printed, not bound) | ss | | 1.74 % (one-bit miss: model 2.150 ns, slice 2.117 ns) | | model, and slice with extracted core | R1 |
| model_search_time (the project's own): the model's search time | tt, ss, ff, sf, fs | 3.0 ns | 1.391, 2.150, 1.008, 1.840, 1.740 ns | 0.850 ns at ss | model | R1 |
| model_function (the project's own): wrong or unknown outputs of the model's search testbench | tt, ss, ff, sf, fs | 0 | 0 at each | met | model | R1 |
| weak_stack_model (the project's own): the model's weak-stack boundary less the slice's | tt, ss | 0.05 | 0.035, 0.040 (model 0.348 and 0.395, slice 0.383 and 0.435 of a one-bit miss's current) | 0.010 at ss | model, and slice with extracted core | R1 |
| march: wrong reports of the self-test, clean and with its planted defects | once | 0 | 0, no listed miss | met | self-test on the model | R3 |
| march_reset: unknown outputs of the self-test after reset | once | 0 | 0 in 1,698 samples in each mode | met | self-test in Icarus | R3 |
| flow_violations: routing DRC and antenna violations of the self-test's stock flow | once | 0 | 0 | met | self-test, routed | R1 |
| flow_slack_slow: worst setup or hold slack at the slow corner, 5 % derate, worse of both modes | once | 0 ns at least | 0.077 ns (hold of `match` into its capture register) | 0.077 ns | self-test, routed, extracted parasitics | R1 |
| flow_slack_fast: worst setup or hold slack at the fast corner, 5 % derate, worse of both modes | once | 0 ns at least | 0.075 ns | 0.075 ns | self-test, routed, extracted parasitics | R1 |

no_false_miss is bound at ff only, and R7, on the circuits before the retiming, also gave no false miss at tt, ss, sf and fs. systematic_offset and asymmetry_offset are rows of the project's own on the core (`signoff/tcam_sense.toml`), run at every corner. The offset bench releases both lines before `sae`, with `ml` loaded by a stored word and all 16 latches on `rml`, from the level of `rml` when the latch starts in that corner's full match in `search` (0.674, 0.353, 1.027, 0.312 and 0.770 V at tt, ss, ff, sf and fs, from R1). The 15 latches beside the core are `tcam_sa` with the drawn latch's wiring and input routes typed in, in every run of the rows, so that only the core's own view changes between them. The core's schematic carries the junctions of the drawn fingers, so the systematic row measures the wiring. For the asymmetry the two input routes end in pins of their own (`ml_in`, `rml_in`), joined to their lines outside the core, and the swapped run takes `ml` through the `rml` route and `rml` through the `ml` route with every other load on its own line. replica_rate and weak_stack_boundary are not met and stand in `signoff/pending` with their figures: the replica was held at the fastest rate that kept 300 mV of decision margin (sense margin, below).

### Energy

![Energy of one search at tt](energy_split.png)

One search at tt uses 10.24 pJ, or 39.99 fJ per bit (R1). Each supply class of the slice has its own source, and each class is counted at its real number of copies: entry 15's sense row 15 times at its costlier miss (356 fJ) and once at a match (116 fJ), the 31 simulated cells scaled to 256, and the search lines, control, replica and write drivers once at their costliest search. The missing rows take 52 % of the energy and the search lines with their drivers 23 %. The control takes 1.70 pJ and the replica 0.67 pJ, of which the trip inverter's wider pfet and its load put 0.13 pJ on the replica since the retiming (0.53 pJ before). The trip stage has no supply class of its own in the slice: the trip inverter is on the replica's supply and the `sae` driver on the control's. The `trip_path` bench gives their own line, 260 fJ at tt for one fall and restore of `rml` (R5), most of it the recharge of `sae_n` into the 16 tails. The plot is from R4, at the same commit as R1.

### Offset

![Offset of the sense amplifier at tt](offset_histogram.png)

The histogram is of the 100 fixed-seed mismatch samples of the `offset` bench at tt from R4, on the extracted core. Each sample releases both lines before `sae`, with a stored word on `ml` and all 16 latches on `rml` from the level of `rml` when the latch starts in the full match (0.672 V in R1 and R4; the deck now starts from 0.674 V, the level of R1's own search), and finds by bisection the difference `ml` - `rml` at which the decision flips, read as the `sae` driver's input falls.

In R1 the 100 samples have a mean of +76.7 mV and a sigma of 13.43 mV, from +52.0 to +116.4 mV; released from 0.674 V in R9 their sigma is 13.45 mV. The mean is the kick of the 16 latches on `rml` against the one on `ml`; read when the latch starts, after `sae_n` has pulled both lines through the input routes, the same flip is the threshold of the sense-margin section (+30.0 mV at tt without mismatch). The bisection takes nine decisions over a 256 mV bracket, so each sample is known to 0.5 mV.

### Sense margin

Each latch decides between its match line and `rml` when its tail starts to conduct, which we take as the critical latch's inner drains (`dp` plus `dn`) 50 mV above `vss`. At that instant the line difference of a full match is `ml15` - `rml`, and that of a one-bit miss is `rml` - `ml15`. The latch does not decide at zero. The 16 latches kick `rml`, each kicks its own `ml`, and `sae_n` pulls both lines through the input routes, so a full match needs `ml` above `rml` by a threshold, which is smaller the more of the other entries match. The decision margin is the line difference less the threshold for a full match, and plus it for a one-bit miss, each at the extreme that hurts it.

| figure (mV) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| line difference at the latch's start, full match of all 16 entries | 1156 | 1283 | 993 | 1327 | 876 |
| the same at `sae_n`'s half swing | 1112 | 1243 | 952 | 1276 | 852 |
| line difference at the latch's start, one-bit miss (the smaller of two) | 581 | 333 | 778 | 301 | 585 |
| the same at `sae_n`'s half swing | 606 | 367 | 781 | 350 | 584 |
| threshold, the other 15 entries missing | 30.0 | 21.6 | 45.4 | 21.3 | 30.1 |
| threshold, the other 15 entries matching | 8.7 | 10.4 | 11.4 | 9.9 | 5.9 |
| decision margin, full match (less the larger threshold) | 1126 | 1261 | 948 | 1306 | 846 |
| decision margin, one-bit miss (plus the smaller threshold) | 590 | 343 | 790 | 311 | 590 |

The line differences come from `signoff sim signoff/tcam.toml search --corner C` in R1 (slice, extracted core), and the thresholds from the `offset_pair` bench in R2 (core, extracted, without mismatch). The offset runs release both lines from `rml` as it stands when the latch starts in that corner's full match in R1 (0.674, 0.353, 1.027, 0.312 and 0.770 V). The plan aims at 300 mV of decision margin at every corner and in the 100 mismatch samples at ss, and both are met: the one-bit miss at sf has the least at the corners, and in the 100 samples at ss the smallest one-bit-miss line difference is 314 mV, a decision margin of 324 mV with the ss threshold of 10.4 mV (`discriminate`, R1; at `sae_n`'s half swing 352 mV, and the smallest full match 1258 mV at the start). The latch starts 44 ps after `sae_n`'s half swing at tt and 65 ps after it at ss.

Each of the 15 other latches carries its two input routes as the drawn core has them (`tcam_sa`, typed from the core's extraction at 4c2943c). Each route couples 0.066 fF to `sae_n`, about 0.12 fF to its latch's tail, 0.027 fF to its near drain and 0.187 fF to the other route, with 2.54 fF (`ml_in`) and 2.63 fF (`rml_in`) in all. `rml` carries 16 of them, 1.06 fF to `sae_n` in all. `sae_n` runs on met4 over a `vss` strip, and `vss` shields the routes, which took the coupling to `sae_n` from 0.361 fF to 0.066 fF each.

A weak compare stack reads as a match once its line stays above `rml` plus the threshold. The `weak_stack` bench narrows and lengthens entry 15's bit-0 stored-1 stack in a copy of the slice and finds, by bisection, the ratio of its current to a good stack's (both with the line held at `vdd`) at which the slice's read of that one-bit miss flips. On transistors it flips at 0.383 of a one-bit miss's current at tt and at 0.435 at ss, and the model at 0.348 and 0.395 (R1). A stack that draws less than that is read as a match and fails the self-test. `rml` falls at 0.39 of a one-bit miss's rate at ss, not half: its stack draws 0.79 of a one-bit miss's current (0.95 um devices against the cell's two 0.6 um fingers), and `rml` carries about twice a match line's capacitance. The faster replicas that were tried spent the one-bit-miss margin (design notes), so the boundary at tt lies below the plan's 0.40 to 0.60.

## Model

`model/tcam16x16.sv` is a real-number model of the whole array behind the macro's pins, for the chip's simulations. It stores each bit in the two cells of the circuit (`qa`, `qb`) and times a search by the circuit's equations:

- the search lines rise `T_CLK_SL` after the clock edge;
- each match line, precharged to `vdd`, then falls at n `I_MISS` / `C_ML` (n is the number of its missing bits) and stops at `vss`;
- the replica falls at (`I_MISS` / 2) / `C_RML`, and `sae` follows `T_SAE` after it reaches `V_TRIP` (`C_RML` is fitted to that current, below);
- each latch starts `T_START` after `sae` and reads a match where its line is above the replica by the latch's threshold, `V_THRESHOLD_MISSING` with the other 15 entries missing and `V_THRESHOLD_MATCHING` with all matching, linear in their number between; `match` follows `T_OUT_MATCH` or `T_OUT_MISS` after `sae`;
- precharge starts `T_SAE_PRE` after `sae` and takes `T_PRE`;
- a write stores its word `T_WRITE` after the edge, at the end of the word-line pulse.

The parameters come from the `model` bench, which simulates two block decks at the corner being judged, with the drawn core extracted. The lines deck holds three words on search lines driven by 16 drivers from one `eval` edge: a one-bit miss on a free line, the same word on a line held at `vdd` (its current, averaged from the search line's half swing until the free line reaches `vdd`/2, is `I_MISS`) and an all-bit miss that is then precharged; `C_ML` is the capacitance that gives the simulated fall at that current. The control deck holds `tcam_ctrl` with its real loads, 17 search-line drivers, 16 word-line and 16 write drivers, and the extracted core with its replica on the real replica search line, 15 more sense amplifiers with their input routes on `rml`, and output latches into 10 fF, so the trip, `sae`, the output delays and the precharge are the circuit's own. `C_RML` is the capacitance that gives the control deck's time from the far search line to the trip at half a one-bit miss's current. `T_START` is the control deck's time from `sae` to the critical latch's start (its inner drains 50 mV above `vss` together) in the full match, and the two thresholds come from two runs of the offset deck without mismatch, released from `rml` at that start. The module's defaults are the tt figures of the model bench at 4c2943c (thresholds 41.9 and 16.1 mV, `T_START` 0.049 ns). Setup (0.3 ns) and hold (0.5 ns) are typed from the timing table above, not taken per corner.

| parameter (R1) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `T_CLK_SL` (ns) | 0.360 | 0.519 | 0.287 | 0.464 | 0.436 |
| `I_MISS` (uA) | 228.6 | 141.6 | 341.0 | 187.2 | 134.9 |
| `C_ML` (fF) | 44.6 | 43.3 | 53.6 | 40.6 | 45.2 |
| `C_RML` (fF) | 63.0 | 53.7 | 72.7 | 53.6 | 62.9 |
| `V_TRIP` (V) | 0.858 | 0.505 | 1.212 | 0.481 | 0.919 |
| `T_SAE` (ns) | 0.063 | 0.080 | 0.051 | 0.064 | 0.097 |
| `T_START` (ns) | 0.045 | 0.066 | 0.029 | 0.062 | 0.050 |
| `T_OUT_MATCH` (ns) | 0.449 | 0.705 | 0.343 | 0.637 | 0.553 |
| `T_OUT_MISS` (ns) | 0.409 | 0.706 | 0.290 | 0.660 | 0.467 |
| `T_SAE_PRE` (ns) | 0.682 | 0.929 | 0.559 | 0.769 | 0.907 |
| `T_PRE` (ns) | 0.688 | 0.994 | 0.545 | 0.928 | 0.761 |
| `T_WRITE` (ns) | 1.656 | 2.388 | 1.304 | 2.193 | 2.058 |
| `V_THRESHOLD_MISSING` (mV) | 30.0 | 21.6 | 45.4 | 21.3 | 30.0 |
| `V_THRESHOLD_MATCHING` (mV) | 8.8 | 10.4 | 11.2 | 9.9 | 5.4 |

`C_RML` is the capacitance that gives the replica's time from the far search line to the trip at half of `I_MISS`, so it stands for the real line at the real stack's current: the stack draws 0.79 of `I_MISS`, and the line is about 1.6 times `C_RML`. The model's defaults are the tt column, and `tb/tcam16x16_params_ss.vh` holds the ss column for the march bench's slow-corner runs.

At tt and ss the bench also runs the search bench's deck on the slice and sets the model against it case by case. In R1 the model's stages at tt were clock to search lines 0.360 ns (slice 0.361), to trip 0.879 (0.882), to `sae` 0.942 (0.944), `sae` to a match 0.449 (0.451) and to a miss 0.409 (0.414); at ss 0.519 (0.516), 1.364 (1.369), 1.444 (1.447), 0.705 (0.706) and 0.706 (0.707) ns. Its larger error is 2.09 % at tt and 1.74 % at ss, in the one-bit miss (model 1.351 ns against the slice's 1.328 ns at tt); the full match is within 0.33 %. The one-bit miss is faster in the slice because the 10 other entries that miss there pull `rml` down through their routes' coupling to it, so the replica trips sooner than in the full match, while the model's replica takes the slower of the two.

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

A compare stack that draws half of a one-bit miss's current is not detected: its line still falls faster than the replica's, which falls at 0.35 to 0.40 of a one-bit miss's rate, and it is decided right at every corner. No march can tell it from a good stack. On transistors the slice reads a weak stack as a match below 0.383 of a one-bit miss's current at tt and 0.435 at ss (`weak_stack`, entry 15 bit 0 stored 1, R1), and the model, with its defaults, below 0.348 (0.395 with the ss parameters). A stack at a quarter of the current is therefore read as a match and reported, at tt and at ss: the march bench runs the clean march and the five quarter-current stacks again on the model with its ss parameters (`tb/tcam16x16_params_ss.vh`, written by `tools/model_params.py` from the model bench at ss in R1), and there too each is reported at its entry, element and bit. Before the retiming, when the replica fell at a quarter of the rate, these five runs were listed misses at tt.

Its testbench runs the self-test on the model, clean in both modes and with one planted defect at a time, and a reset test in both modes that counts every unknown output:

- a stuck match, a stuck miss and a dead word line at entries 0, 3, 10 and 15, and a cell that cannot store X at four places;
- a stack at an eighth of a one-bit miss's current at four places (entry 15 bit 0 stored 1 among them); a quarter-current stack at five places, which the march must report and does, with the tt and with the ss parameters; and a half-current stack, which must pass, in both modes;
- one column's search line stuck at 1 and at 0, in columns 0 and 9;
- an X on `match` after the first search;
- a late `match`, changing 3.311 ns after the edge, which must pass in normal mode and fail at speed with a 3.0 ns high phase (the search_time limit, with no capture path in the bench).

In R3 every report was right, at ss too, 512 of 512 stacks were given a one-bit miss and no output was unknown after reset (`march` bench, on the model with its tt parameters). The bench also runs, in `tests/test_march.py`, the march at zero delay (the self-test's outputs reach the macro at the clock edge): it passes with the model's setup and hold check off and does not pass with it on.

The PDK's stock OpenROAD flow takes the self-test alone on sky130hd at the 5 ns clock, with a slow view (ss, -40 C, 1.60 V) and a fast view (ff, -40 C, 1.95 V) and a 5 % derate. The macro's pins set the port delays: the outputs to the macro must be steady from 0.3 ns before to 0.5 ns after the edge, and `match` arrives at most 3.0 ns after it. Each mode is timed on its own with case analysis on `at_speed`: normal mode at a 50 % duty cycle with the falling capture a false path, and at-speed mode with a 3.5 ns high phase. The flow builds and repairs the block in a merged mode that holds the paths of both. In R1 the routed block had 1,236 cells with taps and 10,767 um² of cells in a core of 20,104 um², no routing or antenna violation, and a worst slack of 0.077 ns at the slow view and 0.075 ns at the fast view in both modes (a hold of `match` into its register); in a run of `bash flow/run.sh` at dfda585 the falling capture had +0.483 ns and +0.567 ns. The flow took 300 s of wall time and 409 s of CPU in R1, beside the other benches. Its own `make lvs` is not run, and its GDS is not checked for DRC.

## Integration

What a chip team needs to place the macro beside its own logic: the hold at the register that captures `match`, the load it may hang on `match`, the pins' input capacitance and the energy and current outside searches. The pin timing diagram below shows the setup and hold of the inputs and the search time at the rising edge.

<!-- integration: generated by tools/integration.py (make integration) -->

Every figure below comes from `make integration` at commit 8146001, one `signoff sim` run each on the slice with the drawn core extracted and the other blocks schematic.

| figure | value | corner | run |
|---|---|---|---|
| earliest change of `match` after the rising edge, at half swing, into 10 fF (hold at a capture register) | 0.923 ns | ff, 1.98 V, -40 C | `signoff sim signoff/tcam.toml search --corner ff --at temp=-40` |
| search time into 10 fF on every `match` | 2.153 ns | ss | `signoff sim signoff/tcam.toml search --corner ss` |
| search time into 30 fF on every `match` | 2.244 ns | ss | `signoff sim signoff/tcam.toml search --corner ss --at match_load=30f` |
| search time into 100 fF on every `match` | 2.561 ns | ss | `signoff sim signoff/tcam.toml search --corner ss --at match_load=100f` |
| energy of a write cycle (all 16 cells of the entry flip) | 3.76 pJ | tt | `signoff sim bench/integration.toml integration --corner tt` |
| energy of an idle cycle (clock running, `se` and `we` low) | 0.40 pJ | tt | `signoff sim bench/integration.toml integration --corner tt` |
| static supply current, clock low, estimated from the slice (the array netlist draws more) | 0.09 uA | tt | `signoff sim bench/integration.toml integration --corner tt` |
| static supply current, clock low, estimated from the slice (the array netlist draws more) | 13.98 uA | ff, 1.98 V, 85 C | `signoff sim bench/integration.toml integration --corner ff` |

The search time stays within the specification's 3 ns at ss into every load above, up to 100 fF on each `match`.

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

The static current is an estimate from the slice, and it understates the array netlist's. It counts every periphery block and sense row of the slice once, and the cells as 256 over the 31 simulated. The kit devices that stand for the other cells' compare and access devices on the search, bit, word and match lines are there at their real count, so their leakage is counted once at that count and not scaled again. It is read from 30 to 40 ns after the end of the last cycle, with the clock stopped low, once the floating bit lines have settled.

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

The drawn core `tcam_sense` is 8.45 um by 35.26 um (297.95 um²); the retiming's wider trip pfet made it 5.43 um taller. In R2 it passed DRC in both decks (KLayout and Magic, without density and antenna rules), matched its schematic in LVS with 149 devices and 13 ports, and had 46.3 fF of wiring extracted. Every port label lies on the 5 nm grid over a pin shape of its own metal. `outp` and `outn` end in met3 pins at the core's right and left edges. `ml_in` and `rml_in`, the latch's input routes, are met3 pins on their columns, reached from above; each column stops over its line's precharge drain, whose met2 pad is the line's pin (`ml`, `rml`), so a via2 at that pin joins a line to its route. `sae_n` is a met4 pin on the axis, over a `vss` met3 strip. Area is reported and not bound. The rest of the macro is not drawn.

## Runs

| run | command | commit | what it gave |
|---|---|---|---|
| R1 | `signoff run signoff/tcam.toml -j 6` in a worktree, beside other runs on the same 8 cores; every spec item but replica_rate and weak_stack_boundary passed and all five planted faults were caught; it ended SIGNOFF FAIL on those two rows, which `signoff/pending` lists from 9e3f0db on | 893173a | every slice figure of the electrical table, the search stage times, the model's parameters, the offset samples, the weak-stack boundaries and the self-test's flow |
| R2 | `signoff run signoff/tcam_sense.toml -j 1`; SIGNOFF PASS | 3ae4a18 | DRC, LVS, extraction, systematic and asymmetry offsets, thresholds, the layout fault |
| R3 | `signoff sim signoff/tcam.toml march` | 8146001 | the self-test on the model with the new defaults and ss parameters |
| R4 | `make plots`: `signoff sim signoff/tcam.toml search --corner ss`, `offset --corner tt --samples 100` and `energy --corner tt`, each on one core, and a rerun of the search deck that writes its waveform | 893173a | the three plots |
| R5 | `signoff sim signoff/tcam.toml trip_path` at every corner | 8146001 | the trip path's block figures |
| R6 | `signoff sim signoff/tcam.toml search --corner ss --at rml_wire=0.7` and `1.3`, on a copy of the tree | 893173a | the replica wiring crossed alone |
| R7 | `make timing`: `signoff sim signoff/tcam.toml leakage --corner C` at each corner on one core, then two reruns of its deck, one that writes the write nodes and one with every input change 0.3 ns before the edge | a0ca6cc, before the retiming | input latch closing, write timing and the setup check |
| R8 | `make integration`: the runs named in the integration table | 8146001 | the integration table and the pin timing diagram |
| R9 | `.ci/run` on a fresh clone with an empty HOME on 8 cores, which exited 0: `tcam` SIGNOFF OPEN (17 of 19 spec items, the other two in `signoff/pending`; faults 5 of 5), `tcam_sense` SIGNOFF PASS, 528 tests passed | 5dd2543 | CI time (3,212 s and 248.6 CPU minutes), and every row again |

R1 to R6 and R8 ran the same circuits and layout: beside documents, 3ae4a18 moves only the offset bench's release levels to R1's, and 8146001 only the model's defaults, the ss parameters and the march's listed misses. Before the retiming (the figures of commit 1689e30, whose CI run passed every spec item of both configurations), search took 1.740 ns at tt and 2.723 ns at ss, energy was 39.80 fJ/bit, offset sigma 15.43 mV and the weak-stack boundary 0.246 at tt.
