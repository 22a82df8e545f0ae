# tcam16x16: 16 x 16 ternary CAM, SKY130

`tcam16x16` is a 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns clock cycle. A search compares a 16-bit key with all 16 entries at once and returns a 16-bit match vector within 3 ns of the rising clock edge at every corner. Each stored bit is 0, 1 or don't care (X).

Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line. The replica discharges at half the current of a one-bit miss and also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line. Every block is on transistors. The sense core of the critical entry (`tcam_sense`: its latch, its match-line precharge and the whole replica) is drawn and simulated from its extraction, and the other blocks are hand-written schematics.

The real-number model, the march self-test and its flow are not built yet, so their rows are marked **open** where they belong.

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

A cycle with `we` high writes `wdata` and `wcare` into entry `addr`, whether `se` is high or not. The entry's word line pulses for a self-timed width while the write drivers drive all four bit lines of every column. The search lines stay low and the match lines stay precharged, so `match` keeps its last value.

### Power-up

The phase latch can start in either state. In the search state the replica still discharges and fires `sae`, which resets the latch within one cycle. The first search is valid only after one idle or write cycle, and `match` is undefined until that search.

## Timing

Times are from the rising edge of `clk` at half supply to the signal at half supply. Runs R1 to R3 are listed at the end of this sheet.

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

The waveform is the `search` bench at ss from R2: a one-bit miss at entry 15's bit 0, a full match and a one-bit miss again. `ml15` falls fast on a miss and stays high on a match, while `rml` falls at half a one-bit miss's rate and times `sae_n`. The figures below are from R1, on the slice with the extracted core. R2 gave the same search time at ss (2.265 ns).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| search time, slower of a full match and a one-bit miss (ns) | 1.450 | 2.265 | 1.068 | 1.880 | 1.845 |
| `clk` to search lines (ns) | 0.360 | 0.517 | 0.289 | 0.462 | 0.435 |
| `clk` to replica trip (ns) | 0.944 | 1.444 | 0.710 | 1.145 | 1.185 |
| `clk` to `sae` (ns) | 1.064 | 1.614 | 0.808 | 1.284 | 1.352 |
| margin at `sae`, full match (mV) | 1227 | 1306 | 1221 | 1371 | 922 |
| margin at `sae`, one-bit miss (mV) | 543 | 312 | 679 | 253 | 615 |
| precharge restore, `ml15` and `rml` within 20 mV of `vdd`, from `pre_n` (ns) | 0.688 | 0.996 | 0.547 | 0.920 | 0.761 |
| the same from the clock edge (ns) | 2.429 | 3.530 | 1.906 | 2.972 | 3.002 |
| model's search time (ns) | **open** | **open** | **open** | **open** | **open** |

The model's search time is held to 3 ns at every corner by a row of the project's own once the model is built.

### Write

The write figures are from R3, the `leakage` bench at each corner, which writes entry 15 all don't care in its cycle at 31 ns. Bit 0 goes from 1 to X there, so its `qb` node falls.

| figure (R3) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `clk` to word line `wl15` rising (ns) | 0.643 | 0.987 | 0.499 | 0.867 | 0.776 |
| word-line pulse width at half supply (ns) | 1.016 | 1.384 | 0.815 | 1.314 | 1.275 |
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
- model: the real-number model. No figure comes from it yet.

The margin is the limit less the figure, or the figure less the limit for a lower bound.

| row | corner | limit | figure | margin | from | run |
|---|---|---|---|---|---|---|
| search_time: `clk` to `match`, slower of a full match and a one-bit miss | tt | 3.0 ns | 1.450 ns | 1.550 ns | slice, extracted core | R1 |
| | ss | 3.0 ns | 2.265 ns | 0.735 ns | slice, extracted core | R1, R2 |
| | ff | 3.0 ns | 1.068 ns | 1.932 ns | slice, extracted core | R1 |
| | sf | 3.0 ns | 1.880 ns | 1.120 ns | slice, extracted core | R1 |
| | fs | 3.0 ns | 1.845 ns | 1.155 ns | slice, extracted core | R1 |
| search_time_typical (stretch, gates nothing) | tt | 2.0 ns | 1.450 ns | 0.550 ns | slice, extracted core | R1 |
| function_typical: wrong outputs writing and searching a pattern | tt | 0 | 0 | met | slice, extracted core | R1 |
| function | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | tt, ss, ff, sf, fs | 0 | 0 at each | met | slice, extracted core | R1 |
| no_false_miss: full-match and all-X entry after misses and writes | ff | 0 | 0 | met | slice, extracted core | R1 |
| energy: one search, 16 entries with 15 missing | tt | 40 fJ/bit | 38.98 fJ/bit | 1.02 fJ/bit | slice, extracted core | R1, R2 |
| told_apart: wrong decisions between a full match and a one-bit miss | ss, 100 mismatch samples | 0 | 0 (smallest margin at `sae`: one-bit miss 279 mV, full match 1251 mV) | met | slice, extracted core | R1 |
| offset_sigma: sense-amplifier offset, no trim | tt, 100 mismatch samples | 20 mV | 14.04 mV (mean -0.51 mV) | 5.96 mV | core, extracted | R1, R2 |
| systematic_offset: offset without mismatch | tt | ±5 mV | -1.01 mV | 3.99 mV | core, extracted | R1 |
| | ss | ±5 mV | -0.55 mV | 4.45 mV | core, extracted | R1 |
| | ff | ±5 mV | -1.01 mV | 3.99 mV | core, extracted | R1 |
| model_agreement: model's search time against the transistor slice | tt | 10 % | **open** | **open** | model and slice | **open** |
| march: failing checks of the self-checking march bench | tt | 0 | **open** | **open** | model | **open** |
| march_reset: unknown outputs after reset | tt | 0 | **open** | **open** | self-test in Icarus | **open** |
| flow_violations: routing and DRC violations of the self-test's stock flow | once | 0 | **open** | **open** | flow | **open** |
| flow_slack_slow: worst slack at the slow corner, 5 % derate | once | 0 ns at least | **open** | **open** | flow | **open** |
| flow_slack_fast: worst slack at the fast corner, 5 % derate | once | 0 ns at least | **open** | **open** | flow | **open** |

no_false_miss is bound at ff only, and R3 also gave no false miss at tt, ss, sf and fs. systematic_offset is a row of the project's own on the core (`signoff/tcam_sense.toml`), run at tt, ss and ff. Its bench holds `rml` at the level that `search` shows at `sae` for each corner (0.59, 0.32 and 0.79 V) and ramps `ml` across it.

### Energy

![Energy of one search at tt](energy_split.png)

One search at tt uses 9.98 pJ, or 38.98 fJ per bit (R2, the same as R1). Each supply class of the slice has its own source, and each class is counted at its real number of copies: entry 15's sense row 15 times at its costlier miss (351 fJ) and once at a match (114 fJ), the 31 simulated cells scaled to 256, and the search lines, control, replica and write drivers once at their costliest search. The missing rows take 53 % of the energy and the search lines with their drivers 24 %.

### Offset

![Offset of the sense amplifier at tt](offset_histogram.png)

The histogram is of the 100 fixed-seed mismatch samples of the `offset` bench at tt from R2, on the extracted core. Each sample ramps `ml` slowly across `rml` held at 0.59 V, its level at `sae`, and takes the input at which the decision flips.

In R2 the 100 samples have a mean of -0.51 mV and a sigma of 14.04 mV, from -27.0 to +35.0 mV. R1 gave the same sigma and mean. The bench steps `ml` by 2 mV a decision and takes the flip between two steps, so each sample is known to about 1 mV and the histogram's 4 mV bins hold two steps each.

## Layout

![tcam_sense layout](tcam_sense_layout.png)

The drawn core `tcam_sense` is 8.45 um by 29.51 um (249.36 um²). It passed DRC in both decks (KLayout and Magic, without density and antenna rules) and matched its schematic in LVS with 149 devices and 11 ports in R1. Area is reported and not bound. The rest of the macro is not drawn.

## Runs

| run | command | commit | what it gave |
|---|---|---|---|
| R1 | `.ci/run` on a fresh clone with an empty HOME on 8 cores, which ran `signoff run signoff/tcam.toml` and `signoff run signoff/tcam_sense.toml` | 1e432ae | every figure of the electrical table, and the search stage times |
| R2 | `make plots`: `signoff sim signoff/tcam.toml search --corner ss`, `offset --corner tt --samples 100` and `energy --corner tt`, each on one core, and a rerun of the search deck that writes its waveform | 0ccb454 | the three plots, search time at ss, offset sigma and energy |
| R3 | `make timing`: `signoff sim signoff/tcam.toml leakage --corner C` at each corner on one core, then two reruns of its deck, one that writes the write nodes and one with every input change 0.3 ns before the edge | 0ccb454 | input latch closing, write timing and the setup check |

The circuits, benches and layout of R2 and R3 are those of 1e432ae. The commits between the two change the README and the figures that the energy bench prints (it now also prints the cells and the write drivers), and add the plot and timing script. No run has been made on a model yet.
