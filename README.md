# smithy-tcam

A 16-entry by 16-bit ternary CAM macro in SKY130 for the packet classifier of a switch chip. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and makes one search or one write in each 5 ns cycle. Each entry has a NOR match line, precharged high and sensed by a StrongARM latch against one replica match line that discharges at half a one-bit miss's current. The replica also fires the 16 latches, so the decision tracks process, supply and temperature without a delay line.

This is the first cut: every block is on transistors and the whole slice writes and searches at every corner, on the schematic. The drawn sense core, the real-number model, the march self-test and its flow are not built yet (see `signoff/pending`).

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
  | tcam_sense (drawn core): StrongARM + ml precharge | replica    |---+         |
  | match line rml, half-current stack, 16 dummy pairs, trip inv.  |             |
  +----------------------------------------------------------------+             |
                     | outp/outn                                                  |
                     v                                                            v
               tcam_outlat x16 ----------------------------------------------> match[15:0]
```

## Results

Every figure below is from the schematic (hand-written SPICE with junction areas and estimated wire loads) in the simulated slice: the critical word (entry 15) and the critical column (bit 0) on transistors, the rest as kit-device loads. None is from an extracted layout or from a model yet. Each was printed by `signoff sim signoff/tcam.toml BENCH --corner C` on the committed benches, and the CI run of `signoff run` on a fresh clone printed the same; told_apart and offset_sigma are from that CI run, with the 100 samples of the locked rows.

| row | limit | tt | ss | ff | sf | fs | bench |
|---|---|---|---|---|---|---|---|
| function_typical, function: wrong outputs writing and searching a pattern | 0 | 0 | 0 | 0 | 0 | 0 | `function` |
| pattern: wrong outputs, 0/1/X words, full match and a miss in each position | 0 | 0 | 0 | 0 | 0 | 0 | `pattern` |
| search_time: clock edge to `match`, slower of full match and one-bit miss | 3.0 ns | 1.30 | 2.00 | 0.97 | 1.64 | 1.67 | `search` |
| search_time_typical (stretch, gates nothing) | 2.0 ns | 1.30 | | | | | `search` |
| no_false_miss: full-match and all don't-care entry after misses and writes | 0 | | | 0 | | | `leakage` |
| energy: fJ per bit per search, 16 words with 15 missing | 40 | 38.7 | | | | | `energy` |
| told_apart: wrong decisions in each mismatch sample | 0 | | 0 in 100 samples (smallest margin at `sae`: one-bit miss 206 mV, full match 1318 mV) | | | | `discriminate` |
| offset_sigma: sense-amplifier offset, no trim | 20 mV | 14.4 (100 samples) | | | | | `offset` |
| model_agreement, march, march_reset, flow rows | | not built | | | | | |

Corners are those of `signoff/tcam.limits.toml`: tt 1.80 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V -40 C, fs 1.62 V 85 C. The search bench also prints the margins at `sae` (full match 990 to 1435 mV, one-bit miss 202 to 604 mV over the five corners) and the stage times; `clk` to the search lines is 0.36 ns at tt and 0.52 ns at ss.

## Tools

The project needs, on PATH: `signoff` (the sign-off command), ngspice 45, GNU make, patch and Python 3 with pytest, and the SKY130A PDK under `$PDK_ROOT`. `signoff run signoff/tcam.toml` ends with one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Use

Set-up, then the main job and the tests:

```
make setup    # installs pytest
make demo     # writes and searches a pattern on transistors at typical
make test
```

`make demo` runs the `function` and `search` benches at tt (3 minutes 14 s on a fresh clone, one core), then prints the match vector read after every cycle beside the expected one, and the search time. `make BENCH CORNER=ss` runs one bench at one corner. `.ci/run` installs what it uses, checks that the generated netlists and benches match their generators, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the tests.

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `tcam_word`, `tcam_slice` and `tcam16x16` are generated by `tools/gen_netlists.py` |
| `bench/` | ngspice decks, generated by `tools/gen_benches.py` except `offset.sp`; `measure.py` makes the search and energy figures |
| `signoff/` | `tcam.toml`, the locked `tcam.limits.toml`, and `pending` |
| `doc/` | `design_review.rst` (review findings and their tests), `design_notes.md` (design failures, causes and fixes) |
| `tests/` | tests of the measurement scripts, the offset deck and the generators; `faults/` holds the planted faults |

## What was not run or is not done

- The drawn core, its extraction, the model, the march logic and its flow are not built; their rows and the faults that need them are in `signoff/pending`.
- The crossings outside the five corners (ss at 85 C, ff at 1.62 V and 85 C, tt at both temperature ends) were not run.
- Four figures of the architecture's plan are missed or not shown while the specification's limits are met, each a row of `signoff/pending`: the replica-trip line (0.83 ns at ss against 0.60 ns), the 300 mV aim for the one-bit-miss margin (202 mV at sf, 260 mV at ss), the 34 fJ/bit energy budget (38.7), and the precharge restore time, which no bench measures.
- Planted faults: swapped write bit lines fail function_typical. The minimum search-line driver slows search at ss to 2.98 ns, under the 3.0 ns limit, and fails no row; it stays planted and is listed in `signoff/pending`.

CI wall time on 8 cores: 24 minutes (1,422 s for `.ci/run` in a fresh clone of main with an empty HOME and nothing beside it, ending SIGNOFF OPEN with 54 tests passed; the lock check is N/A there, as it compares with `../shared/lock` only where that exists). The benches that count wrong outputs step at most 50 ps and `discriminate` starts from its `.ic` state without an operating point, to fit the 100 mismatch samples in that time (`doc/design_notes.md`).
