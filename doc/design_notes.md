# Design notes

Each entry is a failure met while the macro was built, with its cause and the fix. Figures are from `signoff sim` runs at the corner named. Each says whether it is from the schematic or from the drawn core's C-only extraction; the entries of the first cut are all from the schematic.

## Compare and search path

- **Search lines fell late into precharge.** The first `tcam_sldrv` let `sl` fall 347 ps after `eval` at ss while the precharge was already fighting a conducting stack. We widened the NAND's `eval` PMOS from 0.42 to 0.6 um and the output NMOS from 1.0 to 1.2 um, which brought the fall to 272 ps for about 8 ps more rise delay.
- **The precharge missed its 1.0 ns at ss by 6 ps.** Once the search bench timed it (from `pre_n` falling to the line back within 20 mV of `vdd`, after a one-bit and an all-bit miss), 2 x 1.2 um restored `ml15` after an all-bit miss in 1.006 ns at ss (schematic). The `ml` and `rml` precharge fingers are now 1.26 um: 0.976 ns on the schematic and 0.996 ns with the core extracted.
- **A 1 um precharge did not restore a match line in time.** At ss a 1 um PMOS left `ml` 59 mV short 1.9 ns after a miss. The line is heavier than the planned 40 fF because the inner nodes of stacks whose data device is on recharge through it, and an all-bit miss leaves 16 of them at 0 V. `tcam_mlpre` is now two 1.2 um devices, which restore an all-bit miss in 0.84 ns at ss.

## Sense amplifier and replica

- **The first StrongARM hardly resolved at ss.** With 2/0.3 um inputs the PMOS threshold, about 0.9 V at ss and -40 C, left almost no overdrive against an `rml` near 0.5 V. Minimum-length inputs and lighter output nodes fixed it.
- **The replica trips late at ss.** `rsl` to trip takes about 0.96 ns at ss against 0.60 ns in the budget, because the PMOS threshold at -40 C delays the trip inverter on the slow `rml` ramp. The total still meets the specification's 3 ns (2.08 ns at ss, `search` bench), so the budget line is recorded as missed and the trip stage was left as it is. A pseudo-NMOS trip stage enabled by `rsl` cut the delay to 0.45 ns at ss in a scratch run, but it draws static current during evaluation and changes the plan, so it was not taken.

- **The replica's dummy pairs were heavier than the cells they stand for.** They kept separately contacted junctions after the cell moved to its shared-drain strip, so `rml` carried more diffusion than 16 cells' stacks and fell later. That flattered the one-bit-miss margin. With the cell's junctions on the dummies, the miss margin at `sae` went from 296 to 260 mV at ss and from 228 to 202 mV at sf, and the search time at ss from 2.08 to 2.00 ns (`search`, schematic); told_apart held 0 errors in 100 samples at ss, the smallest miss margin 206 mV; energy 38.7 fJ/bit and offset sigma 14.4 mV. The planted minimum search-line driver then slowed search at ss only to 2.98 ns and no longer fails search_time; it stays planted and listed, and swapped write bit lines are the caught circuit fault (doc/design_review.rst, F1 to F3).

- **The neighbours' input routes were plain capacitors to `vss`.** The 15 latches beside the core had 2.22 fF routes on `ml` and `rml`, while in the drawn core each route couples to `sae_n`, the tail, `dp`/`dn` and the other line, and `rml` carries 16 of them. Each `tcam_sa` now carries its two routes with the core's couplings (typed from its extraction, held to it by `tests/test_sense_devices.py`), and the routes left the slice netlist, the offset deck and the model's decks. With the unshielded routes the flip of the offset deck, read as the `sae` driver's input falls, went from +84 to +40.3 mV at tt (`offset_pair`, commit 8aaa08f), as sixteen `sae_n` couplings pulled `rml` down before the latches started. Read when the latch starts, which is where the search bench now reads the line differences, the threshold is what the decision spends: on the final circuits +41.9 mV with the other 15 entries missing and +16.5 mV with all matching at tt, +22.7 and +10.0 at ss, +62.9 and +30.1 at ff, +27.3 and +12.1 at sf, +41.6 and +12.4 at fs (`offset_pair` at each corner, commit a0ca6cc).

- **The replica fell at a quarter of a one-bit miss's rate.** Its stack drew half a one-bit miss's current (one 0.6 um finger pair against the cell's two) on `rml`, which carries about twice a match line's capacitance (16 latch inputs and their routes, the trip inverter's gate), so `rml` fell at 0.244 of the one-bit miss's `ml15` slope at ss, `sl` to trip took 1.309 ns and search at ss 2.723 ns, and a stack at a quarter of its current read as a match at tt. We read the specification's "half a one-bit miss's current" as half for each match line's worth of capacitance on `rml`, which is what puts the reference halfway between a match and a one-bit miss. The search bench now prints the ratio of the two slopes from 95 % to 80 % of `vdd`, and the stack is sized by it. How far it could go is in the next two notes.
- **The trip level is a PMOS threshold below `vdd`.** At ss the trip inverter's pfet conducts only once `rml` is below about 0.56 V, and no static stage on the kit's standard devices trips higher, so what sets `rml` when the latches start is the replica's rate times the delay from the trip to the tails. The trip path's block bench (`bench/trip_path.py`: the trip inverter, the `sae` driver and the 16 latches, `rml` on a ramp at half the one-bit miss's slope) showed that at ss the old path (three inverters after the trip inverter, the last a 4 um pull-down on `sae_n`) let `rml` fall to 0.05 V at the critical latch's start, 0.21 ns after the trip's half swing. With the `sae` driver as one inverter after the trip inverter (a 6 um pull-down), `rml` was at 0.09 V at the start with the trip pfet as it was, 0.17 V with two 3.36 um fingers and 0.23 V with two 6.72 um fingers, 0.12 ns after the trip (scratch copies of that bench on the core's extraction with the device widths edited, before the layout was redrawn). The trip pfet now has two 6.72 um fingers. The figures of the final circuits are in the datasheet.
- **Half rate spent the one-bit-miss margin.** With the PMOS inputs at 1.62 V and -40 C, the latch's `rml` input conducts only below about 0.54 V (0.535 V in the block bench's window run on the final circuits, every tail on before the ramp, R5 of the datasheet), so firing the latches with `rml` higher gains no time at ss, and firing them lower takes the one-bit-miss margin, which is `rml` at the start less the missing line. Three attempts, each `signoff sim signoff/tcam.toml search` at ss and sf on scratch copies with the core redrawn and extracted, gave the one-bit miss's line difference when the latch starts:
  1. The one-inverter `sae` driver (6 um) and two 3.36 um trip fingers: a 1.2 um stack gave a ratio of 0.51 at ss, search 1.968 ns and 196 mV; 1.0 um gave 0.43, 2.082 ns and 263 mV; 0.9 um gave 0.39, 2.178 ns and 296 mV.
  2. Two 6.72 um trip fingers, an 8 um pull-down and the wider precharges, with the 1.2 um stack: 0.49 at ss, 1.959 ns, 250 mV at ss and 241 mV at sf.
  3. The same with 1.1 um: 0.45 at ss, 2.019 ns, 285 mV at ss and 265 mV at sf; with 1.0 um: 0.41, 2.103 ns, 316 and 289 mV, and 289 mV in the smallest of 100 `discriminate` samples at ss (299 mV of decision margin with the 10 mV threshold of all entries matching).

  The stack is 0.95 um, which kept 300 mV of decision margin at every corner and in the 100 samples at ss (1.0 um missed it by 1 mV in the samples), and `rml` falls at 0.39 of the one-bit miss's rate at ss and sf and 0.36 to 0.37 at tt, ff and fs. replica_rate (0.45 to 0.55) is therefore not met and stays in `signoff/pending` with these attempts, as does search at ss against the plan's 2.0 ns.
- **The full match waits at ss.** A full match of all 16 entries at ss cannot start deciding until `rml` is below the window's top, and then decides as `rml` falls further, so the full match is still the slower decision: it lags the one-bit miss by 36 ps at ss and 115 ps at fs (R1 of the datasheet), against 58 and 127 ps before the retiming. The `sae` reset comes from the same six-inverter delay after `sae_n` as before, and the search bench's full match of all 16 entries decides right at every corner, as do the 100 `told_apart` samples at ss.
- **`sae_n` comes back slowly.** With the `sae` driver one inverter after the trip inverter, `sae_n` returns high only through that inverter's 1.0 um pull-up once `trip` has fallen, and at ss it reaches 1.31 V (81 % of `vdd`) by the next rising edge, where the three-stage driver was 31 mV short of `vdd` (a rerun of the `search` deck at ss that wrote `sae_n` out, commit 893173a). The tails turn on only below about 0.56 V there and the resets are on, so every bench decided right at every corner; the next search's `sae_n` starts lower and fires the tails a little sooner, which the search bench's consecutive cycles include. The 6 um pull-down and 1.0 um pull-up together saved 0.09 fJ/bit against 8 um and 1.5 um (below), and energy is met by 0.01 fJ/bit, so the 1.5 um pull-up was not tried back alone; no row binds the level.
- **The precharge missed 1.0 ns once the path was short.** With the faster `sae`, precharge starts sooner after the decision, while the all-bit miss's inner nodes are still low, and `ml15` restored in 1.008 ns at ss and `rml` in 1.03 ns with its wider stack. The match-line precharge went from 2 x 1.26 to 2 x 1.3 um (in the core and in `tcam_mlpre`, 1.32 um put a fourth contact into the drain's li strip, 0.17 um from the `pre_n` strap) and the replica row's two precharge fingers from 1.26 to 1.6 um, so `ml15` restores in 0.994 ns and `rml` in about 0.9 ns at ss.

## Drawn core

- **The offset bench measured the bench.** With `ml` and `rml` held through 1 kohm and each line's real load, the latch's own kickback had not settled on the lighter `ml` when it decided: -2.9 mV at tt, -1.8 mV at ss and -6.9 mV at ff on the schematic, over the core's 5 mV before any layout. At ss the first-cut bench found no flip at all, because `rml` was held at the tt level and the decision was read 0.6 ns after `sae`. The bench now holds each corner's `rml` level at `sae`, reads 1.3 ns after `sae` and drives both lines through 200 ohm, so the schematic reads -1.0, 0.0 and -1.0 mV at tt, ss and ff.
- **Unequal crossings in an interdigitated input pair.** A common-centroid pair needs `ml`, `rml`, `dp` and `dn` to cross the axis, and two mirror-image routes that cross it meet on the axis. The first try crossed them in different places, with equal lengths and via counts, and read -15 mV at tt extracted against -1 mV on the schematic: 0.05 to 0.18 fF of unequal coupling around the crossings. The pair is now a two-row cross-coupled quad. Each crossing has a twin of the same layers, widths, vias and length on the neighbouring track, with a `vss` shield on its outer side, and the couplings that differ between the halves are 0.006 fF or less.
- **One-sided ground.** With one `vss` spine on the left of the core, `dp` and `dn` saw different coupling to ground and ff read -5.0 mV extracted. A mirrored spine on the right fixed it. Without the `vss` shields beside the `outp` and `outn` bars, which must cross each other, ff read -11 mV.
- **Extraction took most of the energy margin.** The first extracted core raised energy at tt from 38.12 to 39.67 fJ/bit, against 40, because each slice's `ml`, `dp`, `dn`, outputs and tail gained about 10 fF of wiring (the quad's crossings are longer than a side-by-side pair's). Halving the output latch's last two stages (it toggles in every missing row of the energy count) brought it to 38.98 fJ/bit for 8 ps of search time at ss.
- **The replica got slower.** The replica row's `rml` buses add about 10 fF, and the slice's wiring slows the latch: search at ss went from 2.02 ns on the schematic to 2.26 ns extracted, still inside 3 ns. The one-bit-miss margin at ss grew from 275 to 312 mV because `rml` falls later.

- **The slice lacked the routes of 15 drawn entries.** With the other 15 sense amplifiers schematic, `rml` carried none of their input routes. Each is 2.22 fF in the core's extraction (the sum of the `ml` net's capacitors, and the `rml` route is its matched mirror image), so `rml` gained 33 fF and each other `ml` 2.22 fF. Search at ss went from 2.265 to 2.631 ns and at tt from 1.450 to 1.680 ns, and the one-bit-miss margin at ss from 312 to 398 mV, because `rml` falls later (`search`, extracted core). Energy at tt rose from 38.98 to 39.32 fJ/bit, all of it in the replica (0.45 to 0.53 pJ): the other rows' routes repeat in the critical row, which already carries its own. The routes are plain capacitors to `vss`; their coupling to `rml` and `sae_n`, 0.30 and 0.36 fF each in the extraction, is left to the drawn sense column.

- **In the macro's conditions the core's systematic offset was over its 5 mV.** The offset bench now releases both lines before `sae` through kit transmission gates, loads `ml` with a stored word and puts all 16 latches on `rml`. There the latch flips with `ml` about 94 mV above `rml` at release (schematic core, tt), because 16 latches kick `rml` up and one kicks `ml`. The extracted core needs +3.5 to +8.4 mV more than its schematic: +6.40 at tt, +6.90 at ss, +7.45 at ff, +8.36 at sf and +3.49 mV at fs (`signoff sim signoff/tcam_sense.toml offset_pair` at each corner, commit 7187921). Scratch runs at tt on the extracted netlist, each with one group of its capacitors kept and the rest removed, read: none 94.08 mV (the devices' junctions, +0.5 against the schematic), `ml` and `rml` only 86.9 (the replica's 10.15 fF of wiring lowers it), `outp` and `outn` only 102.1, `dp` and `dn` only 100.6, `sae_n` only 98.1 and the tail only 95.6. The halves' capacitances differ by 0.002 fF at most, so this is not a mismatch between them: the latch's own wiring makes it decide later, while its 15 schematic neighbours have already kicked `rml`. With the neighbours loaded by the core's extracted `outp`, `outn`, `dp`, `dn` and tail capacitances (a scratch copy of `tcam_sa`), the extracted core read 83.90 mV, 9.7 mV under the schematic core beside bare neighbours and 4.9 mV over it beside loaded ones. The met3 routes that take `outp` and `outn` to the core's edges added 0.54 fF to each output (extraction of 1e15256 against 8e79fb2). Left to try: a met3 access to the outputs above their drains instead of routes to the edges, and a shield between `sae_n` and the line columns (0.36 fF to each line). Estimated on scratch copies of the extracted netlist, without drawing them: 0.54 fF off each output's capacitance to `vss` gives +4.90 mV at tt and +7.86 at sf; the `sae_n` couplings to the lines moved to `vss` give +3.89 and +5.86; both together +1.89 and +5.35 mV, still over 5 at sf. The first was then drawn on a scratch copy of the layout script: each output ending in a 0.9 um met3 pad over its drain instead of a met3 route to the core's edge (DRC and LVS clean, 33.6 fF of wiring against 34.3). The core read +5.40 mV at tt, +6.39 at ss, +5.94 at ff, +7.86 at sf and +2.49 at fs (`offset_pair` at each corner on that copy): 0.5 to 1.5 mV better, still over 5 mV at four corners, and it gives up the outputs' access from the core's edges, so it was not kept. The `sae_n` shield does not fit at minimum met3 spacing between the `sae_n` column on the axis and the line columns 0.7 um away, whose places the precharge drains fix. The drawn sense column, in which the 16 latches are alike, is the change that removes the cause.
- **The 15 undrawn latches now carry the drawn one's wiring.** As with the input routes, `tcam_sa`, which stands for the 15 latches that would be drawn like the core, now carries the sums of the drawn latch's `outp`, `outn`, `dp`, `dn` and tail capacitors in the core's extraction (2.12, 2.12, 2.17, 2.17 and 1.37 fF to `vss`; a test holds them to the extraction within 5 %). With the neighbours deciding as the drawn latch does and only the core's own view changed between the two runs, the extracted core less its schematic read +4.90 mV at tt, +3.89 at ss, +4.93 at ff, +4.85 at sf and +2.99 mV at fs (`offset_pair` at each corner, commit 0cf1d95): within the 5 mV at every corner, by 0.07 mV at ff. The layout fault reads +10.4 to +22.5 mV and is caught again. The comparison of the whole column as drawn against the whole column as schematic (scratch copy, neighbours loaded in one run and bare in the other) read -9.7 mV at tt; that is the wiring of 16 latches, not a fault of the core's layout, and the row does not bound it. The energy figure does not change, since it counts the drawn core's row 15 times and leaves the other rows out.

- **The input routes picked up the latch's clock and drains.** Once `ml_in` and `rml_in` had pins of their own, each route carried 0.24 fF to `sae_n`, 0.15 fF to the tail, 0.10 fF to its near drain and 0.23 fF to the other route (`signoff extract signoff/tcam_sense.toml tcam_sense`, layout of d67277f). With the 15 neighbours carrying the same couplings on `rml`, the extracted core read +13.89 mV over its schematic at tt, +12.87 at ss, +10.43 at ff, +16.32 at sf and +7.48 at fs (`signoff sim signoff/tcam_sense.toml offset_pair --corner C -j 1`, commit 5ead4d9). Scratch runs on that extraction, each with one group of route couplings moved to `vss` in the core and in `tcam_sa`, showed that the `sae_n` and near-drain couplings raise the figure and the tail coupling lowers it; the core's own coupling to `sae_n` alone was worth 1 mV at tt. `sae_n` now runs on met4, over a `vss` met3 strip on the axis and between two `vss` met4 strips, which is the shield that did not fit on met3. The route columns lie over `vss` met2 that also covers the `dp`/`dn` columns, a `vss` met2 track runs between the two bars (the quad's row pitch grew from 2.38 to 2.70 um for it), `vss` met1 lies between the gate contacts and the drains, the near gates are reached in poly to a contact under their column, the quad's drain contacts leave out their lowest cut, and `vdd` li covers the tail gates' ends. The extraction of fd9b3bf (same command):

| route | `sae_n` | other route | tail | near drain | far drain | `vss` | `vdd` | total (fF) |
|---|---|---|---|---|---|---|---|---|
| `ml_in`, d67277f | 0.244 | 0.227 | 0.145 | 0.102 | 0.026 | 0.407 | 0.334 | 1.515 |
| `ml_in`, fd9b3bf | 0.020 | 0.096 | 0.112 | 0.026 | 0.010 | 1.308 | 0.396 | 1.996 |
| `rml_in`, d67277f | 0.242 | 0.227 | 0.151 | 0.103 | 0.026 | 0.400 | 0.379 | 1.556 |
| `rml_in`, fd9b3bf | 0.020 | 0.096 | 0.121 | 0.027 | 0.009 | 1.310 | 0.475 | 2.088 |

  The core grew to 8.45 x 29.83 um (252.06 um²) and its wiring from 33.90 to 37.82 fF, with both DRC decks clean and LVS matched (`signoff run signoff/tcam_sense.toml --only drc,lvs,pex`, commit fd9b3bf). The routes' `vdd` couplings differ by 0.08 fF because the far gate's poly over the n-well is longer from the lower track; `vdd` is static. With `tcam_sa` and `tcam_mlpre` retyped from this extraction, the extracted core read +3.89 mV over its schematic at tt, +3.88 at ss, +3.92 at ff, +4.84 at sf and -1.03 at fs (`offset_pair` at each corner, commit fd9b3bf), and the layout fault +9.52 to +20.52 mV (a scratch copy of fd9b3bf with the patch). The margin at sf is inside the bench's resolution: nine bisection steps leave a 0.5 mV bracket, and a scratch copy of the deck with twelve steps read +5.22 mV at sf (+3.89, +3.94, +3.80 and -1.03 at tt, ss, ff and fs). About 1 mV of that is in the routes: with their couplings left out of the core and of `tcam_sa` the twelve-step deck read +4.13 mV at sf, and with no wiring in either, the drawn devices' junctions alone read +6.17 mV. Lowering the tail coupling further raises the figure (halved: +0.4 mV at sf), so it was left at 0.11 fF. A `vss` met1 plate between the `dp`/`dn` bars and the upper input gates took 0.01 fF off each route's drain couplings but added 0.07 to 0.09 fF to `dp` and `dn` and read higher at sf, so it was not kept.
- **The first split of the input routes shortened them.** To let the offset bench swap the two routes and nothing else, each route got a pin of its own. The first cut started each route's met3 column at its gate pads instead of at the line's precharge drain, so about 3.2 um of each column vanished and the join "outside the core" had no wire at all: 15 neighbours' worth of route, about 10 fF, came off `rml`. The columns now run down to the precharge drain again and stop on it without a via, the drain's met2 pad being the line's pin, so a via2 there joins the two and the routes are as drawn. Under the lower part of each column a `vss` met2 shield is tied to the spine at the core's side. The routes then carry 0.066 fF to `sae_n` (0.361 fF unshielded at the same length), 0.187 fF to each other, 0.116 and 0.125 fF to the tail and 2.54 and 2.63 fF in all (`signoff extract signoff/tcam_sense.toml tcam_sense`, commit 4c2943c), and `tcam_sa` and `tcam_mlpre` are typed from that extraction. With the whole columns the systematic offset read +5.43, +5.42, +4.95, +6.90 and +1.49 mV at tt, ss, ff, sf and fs (`offset_pair` at each corner), over 5 mV at three corners.
- **The schematic's junctions were estimates.** The core's schematic, `tcam_sa` and `tcam_mlpre` gave each device junctions of w x 0.29 um, while the drawn input fingers carry 0.8 um² and 5.6 um of `dp` drain against 0.58 and 4.58, and the cross-coupled PMOS 0.4 um² against 0.29. A run of the scratch deck with no wiring read +6.17 mV at sf from the junctions alone. Each device of the sense slice, the replica's precharge and the trip inverter now carries the sums of its drawn fingers' junctions as Magic splits shared diffusion, in the core's schematic and in the two blocks that stand for drawn tiles, so the systematic row is left with the wiring. With the release levels of the final search runs it read +3.42 mV at tt, +3.41 at ss, +2.44 at ff, +4.88 at sf and -0.51 at fs, and the asymmetry -0.50, -0.25, -0.76, -0.25 and -0.25 mV (`signoff sim signoff/tcam_sense.toml offset_pair --corner C -j 1`, commit a0ca6cc). sf holds by 0.12 mV, under the bisection's 0.5 mV resolution. The layout fault (`tests/faults/outp_route_detour.patch` on a copy of 4c2943c) read +13.96, +10.91 and +10.53 mV at tt, sf and fs, and it moves the asymmetry row too (+9.03, +5.76 and +9.78 mV).
- **The shielded routes slowed the replica.** The `vss` shields raised each route from about 1.9 to 2.6 fF, most of it to ground, and 16 routes sit on `rml`. Search at ss went from 2.642 ns (R1) to 2.723 ns, the replica's precharge at ss from 0.998 to 1.009 ns (over the plan's 1.0 ns), and energy at tt from 39.42 to 39.80 fJ/bit (`signoff sim signoff/tcam.toml search` and `energy`, commit 4c2943c). The limits still hold; the replica's retiming resizes its precharge.

## Model

- **The first cut of the model read 1.400 ns against 1.450 ns at tt.** The block decks held the two real sense amplifiers' inputs at fixed levels guessed for `sae`, 0.15 ns after the trip. They now fall as the lines deck found the lines falling, timed so that the replica crosses its trip level as `trip` crosses half swing. The model then read 1.379 ns at tt (4.9 % under the transistor slice) and 2.148 ns at ss (`model` bench, one corner each, extracted core in every block deck).
- **The minimum search-line driver tripped after the lines deck's evaluation had ended.** Its slow `rsl` put the trip at 1.37 ns after `rsl`, past the 2 ns that `eval` was held high, so `trip` never reached 90 % and the deck failed. Evaluation now lasts 3.5 ns. With the fault planted, the model reads 3.139 ns at ss against 3.0 ns, and the transistor slice 3.26 ns.
- **A late `sae` runs the model's lines down to `vss`.** With the `sae` driver's pull-down at minimum width, `trip` to `sae_n` takes 0.62 ns at ss instead of 0.17 ns. The transistor slice still decides right, in 3.10 ns, because a compare stack's current falls away as its line approaches `vss`. The model's lines fall at a constant current, so the replica and a missing line both reach 0 V before `sae` and the model leaves the latch undecided. The model bench counts such outputs (`wrong_outputs`), which fail the project's row model_function, and prints no search time for that corner. We kept the linear discharge, because in the design as built the replica is still 0.3 V or more above `vss` at `sae` at every corner (the offset bench's levels from `search`).

- **Agreement taken case by case showed where the model was fast.** Set against the slice's own case, the model's full match was 5.7 % fast and its one-bit miss 3.0 % at tt. The control deck had driven `rml` from a source, so `sae` to `match` came out about 20 % fast against the real replica (the record of commit 2c3c32a, not rerun here). The control deck now holds the core with its replica on the real replica search line, the 15 other entries' sense inputs and input routes on `rml`, and the sense amplifiers and output latches, so the trip, `sae` and the sense inputs are the circuit's own. Each stage of the model now lies within 10 ps of the slice's at tt (clock to `sl` 0.360 against 0.360 ns, to trip 1.100 against 1.091, to `sae` 1.226 against 1.217, `sae` to `match` 0.469 against 0.474 ns), and the larger case error is 0.91 % at tt and 0.88 % at ss (`signoff sim signoff/tcam.toml model` at tt and at ss, commit 7187921). `T_WL_ON` was measured and never used, and is gone.
- **A zero-delay chip simulation broke the hold check on every access.** Inputs that change at the clock edge itself broke the 0.5 ns hold, and `match` went X. `TIMING_CHECKS = 0` or `+tcam_no_timing_check` turns the procedural setup and hold check off. The model also takes its inputs at the edge, before any nonblocking update of the same edge, so that a zero-delay testbench that drives them from the same clock reads the values of the cycle before.

- **The model decided at `ml` = `rml`, where the latch does not.** The 16 latches kick `rml` and each kicks its own `ml` into unequal capacitances, and `sae_n` pulls both lines through the input routes' couplings, so the latch reads a match only with `ml` some tens of mV above `rml` as it starts, and less the more of the other entries match. The offset deck without mismatch reads it when the critical latch starts (its `dp` plus `dn` 50 mV above `vss`): +57.8 mV with the other 15 entries missing and +27.1 mV with all matching at tt, released from 0.687 V (extracted core, d67277f). The model now reads each line `T_START` after `sae_n`, at the latch's start, against a threshold taken linearly in the number of other entries that match in that search, from `V_THRESHOLD_MISSING` (none) to `V_THRESHOLD_MATCHING` (all 15). An entry whose fate is unknown makes the threshold a range, and a line inside it reads X; two lines both at `vss` still read X. The outputs and the precharge are still timed from `sae_n`, so no search time moves. The model bench's `characterise` takes `T_START` and the release level from its control deck (the critical latch's start and `rml` there, in the full match, where the two lines are closest as in a weak stack's read) and the two thresholds from its own runs of `bench/offset.sp` at the corner being judged. Its figures (`signoff sim signoff/tcam.toml model --corner C -j 1`, extracted core; tt and ff at 54be3a7, ss through `make model-params` and sf at 0e97fd9, fs at 4ac0b85, the same bench):

  | corner | `T_START` (ns) | `rml` at the start (V) | threshold, others missing (mV) | others matching (mV) | model search (ns) |
  |---|---|---|---|---|---|
  | tt | 0.045 | 0.597 | 61.2 | 36.7 | 1.604 |
  | ss | 0.075 | 0.315 | 47.8 | 37.0 | 2.513 |
  | ff | 0.023 | 0.817 | 77.9 | 43.2 | 1.176 |
  | sf | 0.069 | 0.250 | 53.0 | 42.6 | 2.069 |
  | fs | 0.051 | 0.728 | 54.5 | 21.7 | 2.046 |

  model_function read 0 and model_search_time passed at all five. Case by case against the slice the larger error is 1.83 % at tt (one-bit miss 1.575 against 1.550 ns, full match 1.604 against 1.584 ns) and 1.47 % at ss. The planted minimum `sae` pull-down still fails model_function, with 3 wrong or unknown outputs at ss and at sf (the same bench on a copy of 255920f with the fault's patch, at each corner); the minimum search-line driver was not rerun, as no search time moved. The model's defaults are the tt run's. The model's search testbench now stores the search bench's new critical column (11X11X11X11X11X in entries 0 to 14, X elsewhere), so its full match is one of all 16 entries and its one-bit miss also misses in the 10 entries that store 1.
- **A weak stack was decided outside the model.** The march's defect wrapper kept its own copy of a weak stack's line and decided it at `sae` against `V_OFFSET`. Each compare stack of the model now draws a share of `I_MISS` (1 unless a testbench plants a weak stack), so the model reads a weak line as it reads every other. `model_boundary` in `bench/model.py` bisects, to 0.01, the share at which the model reads the one-bit miss on one stack as a match, in the search bench's search (a full match of all 16 entries, then that miss). For entry 15, bit 0, stored 1 it gives 0.254 at tt and 0.285 at ss (`python3 bench/model.py --boundary` at 18f8777 on the parameters of the tt run of 54be3a7 and the ss run of 0e97fd9); 0.277 at ff, 0.293 at sf and 0.246 at fs. Entry 0, bit 0, stored 0 gives the same. Without the threshold the tt boundary would be `C_ML` / (2 `C_RML`) = 0.270.
- **`make model-params` stopped before it wrote the parameters.** At ss, signoff finds no figure for model_agreement, which is bound at tt only, and exits non-zero although the bench ran to its end. The target now passes the run's output to `tools/model_params.py`, which refuses it where any other row was not measured.

## Self-test

- **The at-speed capture through a mux missed setup at the slow view by 0.211 ns.** The falling-edge capture of `match` went through a `mux2_4` into the compare register within the 1.5 ns low phase (clock to output 0.62 ns, mux 0.63 ns, setup 0.36 ns and 0.15 ns of inverted-clock latency). The falling capture is now moved into a register of its own at the next rising edge, and the mode is chosen in the compare, a rising-to-rising path. The worst slack became +0.077 ns at the slow view (`bash flow/run.sh`).
- **The dead-word-line defect wrote the model's internal storage.** It broke as soon as the model's internals changed. The stale all-0 word is now written through the model's own pins during reset, and the entry's later writes are dropped.

- **The routes on `rml` made the quarter-current stack invisible.** In the first CI run with the 15 input routes on `rml` and the model's replica taken from the real replica line (R1 of f9b704c), the march bench read 5: each of its quarter-current stacks passed the march. The model's tt parameters now have `C_RML` 90.1 fF against `C_ML` 44.3 fF, so a line falls at the replica's rate when its stack draws 0.246 of a one-bit miss's current, and a quarter-current line is 20 mV under `rml` at `sae`, read as the miss it is. With the slower replica the macro tolerates a weaker stack at tt; the self-test on the tt model cannot see one. The five runs stay in the bench as listed misses (counted in `listed_misses`, not in `failures`, and kept in `signoff/pending`), and a stack at an eighth of the current, which reads 539 mV over `rml`, is planted at four places and caught. At ss, ff and sf the boundary is 0.268 to 0.274, where a quarter-current stack reads as a match. The bench now also runs the clean march and the five quarter-current stacks on the model with its ss parameters (`tb/tcam16x16_params_ss.vh`, defparams written by `tools/model_params.py` from the model bench's ss run of 0cf1d95), and there each is reported at its entry, element and bit: a self-test run at 1.62 V and -40 C screens the stack that a run at tt cannot see. The five tt runs stay listed.
- **The quarter-current stack is caught at tt again.** With the model's tt parameters of 54be3a7 a line reads as a miss from 0.256 of a one-bit miss's current where the other 15 entries miss and from 0.261 where they match, so a quarter-current line reads as a match and each of the five is reported at its entry, element and bit. Two things moved the boundary. The replica line is lighter since the input routes of d67277f (4.24 um against 7.43 um, 1.54 fF each in `tcam_sa` against 2.22 fF), so `C_RML` is 81.65 fF against 90.1 fF and `C_ML` / (2 `C_RML`) is 0.270. The latch's threshold then takes it down to 0.256. The march bench (`signoff sim signoff/tcam.toml march -j 1 --out build/march` at 4ac0b85) read 0 failures and 0 listed misses, 512 of 512 stacks, and 0 unknown outputs in 1,698 reset samples in each mode. The five runs have left the listed misses and `signoff/pending`. They still run on the model with its ss parameters (0.284 there), where each is reported too. With the fs parameters the boundary is 0.245 to 0.255, so a quarter-current stack is on the edge there; the march bench does not run the fs parameters.
- **The quarter-current stack is a listed miss at tt once more.** With the input routes whole again and shielded, `C_RML` at tt is 94.7 fF against `C_ML` 44.6 fF, and a line of the model's tt parameters reads as a miss from 0.230 of a one-bit miss's current (`weak_stack` at tt, commit 4c2943c), so each quarter-current stack is decided as the miss it is and the march passes it (`signoff sim signoff/tcam.toml march`, commit a0ca6cc: 5 wrong reports, all five quarter-current runs). The transistor slice agrees: its boundary at tt is 0.246 (same `weak_stack` run), so no self-test at tt can report such a stack. The five runs are listed misses again, in `signoff/pending`, and `tests/test_march.py` keeps its tt case as an expected failure. With the ss parameters (model boundary 0.254, transistors 0.270) each is reported at its entry, element and bit. Once the replica was retimed (0.37 of a one-bit miss's rate at tt), the slice's boundary at tt became 0.383 and the model's 0.348, the march reports all five quarter-current stacks at tt and at ss, and the listed misses are gone (`signoff sim signoff/tcam.toml march`, commit 8146001).

## Control

- **Input latches stopped following their inputs.** A long-channel static keeper (0.42/1.0 um) beat the minimum pass gate. The keeper is now a clocked feedback inverter, on only while the latch is closed.
- **Latches closed too late.** The enable first closed 385 ps after the edge at tt, about 0.55 ns at ss, past the 0.5 ns hold. The edge NAND3 now drives the `hold` net directly with 2 um pull-ups and `open` has a 3 um pull-down, closing at 0.25 ns at ss.

## Benches

- **Power-up recovery changes the output latches.** From the `.ic` start (phase latch set, `ml` and `rml` at 0 V) the replica fires `sae` at once, and the sense amplifiers write an arbitrary vector into the output latches. The function bench expected the wrong start vector to hold through the first cycle. The first cycle is a recovery cycle and is no longer read; the second cycle's search is.
- **The slice took minutes to start.** ngspice spent about 200 s expanding the kit's device subcircuits for 2,700 devices, growing with the square of the count, because it checks every instance's model. `set ng_nomodcheck` (with `ngbehavior=hsa` and `skywaterpdk`) in `[spice] init` brought it to a few seconds, and KLU cut the transient by a third.
- **CI took 35 minutes on 8 cores, over its 30.** The first whole run (`.ci/run` on a fresh clone) spent 14,600 core-seconds in ngspice: half in the 100 mismatch samples of `discriminate` (about 75 s each at ss, three decisions), a quarter in `pattern` (about 13 minutes a corner). What was done, in order:
  - The benches that count wrong outputs (`function`, `pattern`, `leakage`) read `match` at full swing 4.8 ns after the edge, so they let the step grow to 50 ps between events. At tt this moved the search bench by under 0.03 ns and 6 mV of margin, and `function` and `pattern` took 0.57 of the time.
  - `discriminate` decides a full match and then a one-bit miss. It keeps the miss after a match, the smaller margin of the search bench's two misses at four of five corners (by at most 5 mV), and stays at 20 ps.
  - A profile of one two-decision `discriminate` sample at ss (ngspice `rusage`) showed 23 s of its 67 s in the operating point: about 200 Newton iterations of dynamic gmin stepping from the `.ic` start, each about ten times the cost of one without `.ic` (the same deck without `.ic` took 4 s for as many iterations). The bench now starts the transient from its `.ic` values (`uic`) and counts any `match` output that is not at its start value 50 ps before the first edge as an error. The miss margin moved by 1 mV and the match margin by 17 mV (lower, as the stack nodes start discharged), and the sample took 42 s.
  - The first `uic` start failed 14 of 100 samples in the whole run: every node without an `.ic` starts at 0 V, so the control's active-low set nets started active, the phase latch set at time zero, and a spurious evaluation either swallowed the first search or rewrote the output latches (their own set and reset nets also started low). A `.nodeset` start instead of `.ic` lost the stored states in all of 16 samples and was no faster. The `.ic` now also holds, at their idle levels, the control's set and reset nets, its write-pulse latch and the input latches' enables, and both sides and both inputs of every output latch; the 16 samples that included four of the failing ones then passed, with miss margins within 0.5 mV of a trial that started with an idle recovery cycle instead.

  The benches that time, weigh or charge (`search`, `energy`, `offset`) are unchanged. With these changes `.ci/run` on a fresh clone took 1,389 s (23 minutes) and `told_apart` held 0 errors in 100 samples at ss, every output at its start value.
- **A run cut short printed no errors.** A profile run stopped at 0.1 ns printed `errors = 0`: each failed `meas` left its vector missing, the sums that used it failed, and the count kept its start value. Every read of `match` now starts from -1, a value no output takes, and a read that stays there counts as an error (and as a false miss); a test in `tests/test_generators.py` runs the checks in ngspice on fixed levels, with one wrong output of each sign and with a run that ends before the read.

- **The counting benches were typed out one measure at a time.** `pattern.sp` alone was 5,338 lines. Each deck now reads every output in one control-language loop over a table of read times and expected words. ngspice refuses to index a vector of one value, so the generator requires at least two read cycles.
- **`discriminate` carried the write path.** Its two decisions never write, so it now runs on `tcam_slice_search`, the slice without write and word-line drivers (word lines held at `vss`), In the CI run of commit 24cc20f (fresh clone, 8 cores, extracted core) its 100 samples at ss took 32.2 CPU minutes of ngspice analysis, 19 s a sample. The 42 s of a sample with the write path (above) was timed on the schematic before the core was drawn, so the two are not of the same circuit, and what the smaller slice saves alone was not measured.

- **CI went over its 30 minutes again once the model, the self-test and their faults were in.** The first whole run of this work (1375b03) took 1,893 s: the spec group 1,215 s and the six faults 637 s, which signoff runs after the spec group, all at once but each with one job, so that a fault's corners run one after another. The swapped write bit lines were then aimed at no_false_miss (one `leakage` run at ff) instead of `function` at tt, and the minimum sae pull-down's rerun of `search` at five corners was left out, since the minimum search-line driver already fails search_time there. The next run (e1c3eb7) still took 2,058 s: every old bench took more CPU than in the run before (`pattern` 55.8 CPU minutes against 47.1 and, a session earlier, 37.1, with the same circuit and deck), and the minimum search-line driver's rerun of `search` at five corners, one after another, took 648 of the faults' 650 s. A shorter `pattern` deck (its 68 cycles take about 12 minutes a corner, and signoff starts its five runs only after the 200 mismatch samples) is the change left to try; it stays in `signoff/pending` as ci_time.

- **The search-only slice had no operating point.** Moving `search` onto `tcam_slice_search` left the word lines of the loads and their wire estimates on nets that nothing drove, and the operating point failed (a singular matrix at `wl0`), so the transient began from a wrong state and 52 outputs were wrong. `discriminate` had not shown it because it starts with `uic`. The search-only slice now has no word-line nets at all. On it, `search` at tt printed every figure as on the whole slice, in 44.8 s of analysis against 66.8 s.
- **CI time on a smaller machine.** A fresh clone took 47 minutes and 282 CPU minutes on a review machine, so a 2-core machine would miss CI's 120 minutes. `pattern` now writes two words, each position a care bit in one and X in the other (34 cycles against 68, 174 s at tt against about 670 s a corner in the last CI run); each position misses on one of its two stacks there, and bit 0's other stack is missed by the search, discriminate and leakage benches. `function` writes five column entries (0, 3, 5, 10, 12, so every address bit is written at both levels) instead of 15. `discriminate` steps at most 50 ps, as the other counting benches do: without mismatch at ss its one-bit-miss margin moved from 397.9 to 391.5 mV and it took 9.3 s of analysis against 17.3 s. `search` runs on the search-only slice. The job count comes from the recorded peak memory of each bench (`bench/peak_memory.csv`).
- **A static current read 5 ns after a write was negative.** The integration deck first read the static current at the end of an idle cycle, 10 ns after a write, and the 31 cells' supply read -0.02 uA at tt while the floating bit lines settled. The clock now stops after the last edge and the current is read 30 to 40 ns later.
- **The search bench timed a full match of 11 entries.** With the mixed column (`01X10X01X10X01X`) five of the other entries store 0, so every full match at entry 15 left them missing, and only 11 latches kicked `rml` up as their inputs started to conduct. The search bench now has a column of its own, `11X11X11X11X11X`, with no stored 0, so each of its full matches is one of all 16 entries right after a miss, and each one-bit miss at the critical cell also misses in the 10 entries that store 1. The full match became the slowest case: 1.584 to 1.613 ns at tt and 2.492 to 2.520 ns at ss, while the one-bit misses went from 1.550 to 1.525 ns at tt and from 2.471 to 2.438 ns at ss (`signoff sim signoff/tcam.toml search` at each corner, extracted core, the old deck of 5ead4d9 against the new one). The one-bit-miss margin at `sae` moved by less than 10 mV. The slice cannot give a mixed full match and an all-16 match in one run without a write: entries 0 to 14 have one real cell each, at bit 0, and their other bits are loads that never discharge, and entry 15 stores 1 at bit 0, so every full match of entry 15 has key bit 0 at 1, and the same entries match each time. Only a write to the column changes that set, and the search-only slice has no write path. The other benches keep the mixed column.
- **The line differences are read when the latch starts.** At `sae_n`'s half swing the tails of the 16 latches do not conduct yet at ss, so that reading includes `rml`'s fall that the latch never sees. The search bench and every `discriminate` sample now also read the lines when the critical latch starts, once the sum of its inner drains (`xs.xsense.xslice_dp` and `xslice_dn` in the core's extraction) is 50 mV above `vss`, after drains that were at `vss` at the cycle's edge. A start that is not found leaves its figures unprinted, which voids the run. At ss the one-bit miss reads 313.6 mV there against 345.4 mV at half swing, 76 ps later, with `rml` at 0.313 V in the full match; at tt 567.8 against 601.3 mV, 43 ps later, with `rml` at 0.594 V (same runs).
- **The weak-stack bench could not use the narrowest widths it was planned with.** `bench/weak_stack.py` weakens entry 15's bit-0 stored-1 stack in a deck-local copy of `tcam_cell`, `tcam_word` and the search-only slice, and bisects on the measured current ratio (the slope of `ml15` from 95 % to 80 % of `vdd`, weakened miss over a nominal miss at bit 2 in the same run) for the share at which the slice reads the miss as a match. The kit's `nfet_01v8` models cover no width under 0.42 um (ngspice finds no model at 0.36 um), so both fingers are narrowed to 0.42 um and then lengthened. At 2.78 um, about a tenth of the current, `ml15` had not reached 80 % of `vdd` when the precharge returned at tt, so that step had no ratio; the bracket starts at 0.98 um, a ratio of 0.23 at tt and 0.28 at ss. At the search bench's 20 ps step the nominal miss's fall through the window read 2 % long against 2 ps steps, so the bench steps at most 10 ps. The slice flips between ratios 0.363 and 0.377 at tt (boundary 0.370) and between 0.396 and 0.408 at ss (boundary 0.402), in 8 simulations each (`signoff sim signoff/tcam.toml weak_stack` at tt and at ss, extracted core, commit ff19c30, the model's side not yet run). Both lie well above 0.246, the share at which a line of the model's tt parameters falls at the replica's rate; the cause was not looked into here.
- **A slow cycle before hid the latch's start.** The first latch-start reading required the critical latch's drains at `vss` at the cycle's edge. Under the planted minimum search-line driver, the one-bit miss at ss took 3.62 ns and `sae_n` came back high 0.39 ns after the next edge, so the full match's and the second miss's readings printed nothing, the search bench's post failed at ss and the fault counted as not caught (CI run of dcc4eb1); the same stopped the model bench under that fault, and 5 of the 100 `discriminate` samples at ss. The start is now the first rise of the drains through 50 mV after they have been below it in the cycle, and a cycle whose drains never reset prints nothing. That first mend still lost one `discriminate` sample at ss out of 100: its drains finished their reset at the clock edge itself, ngspice missed the crossing just after it, the start measure failed and signoff voided the sample's run. The start is now the first rise of the drains after this cycle's replica trip, with the drains at `vss` at the trip; then all 100 samples printed it (`signoff sim signoff/tcam.toml discriminate --corner ss --samples 100`, commit 4e62ce5). On 183ad61 the fault's search read 3.704 ns at ss (`signoff sim signoff/tcam.toml search --corner ss` on a copy with the patch). In the same run the model bench under the minimum `sae` pull-down refused a latch that started 80 ps before `sae_n`'s half swing at ff, where the weak pull-down makes the edge slow; the model now reads the lines at the latch's start before or after that half swing, but never before the trip, and the fault fails model_function with 3 wrong or unknown outputs at ss and at sf.
- **The slopes overstated a weak stack.** A DC sweep of the stacks at tt showed the weakened stack of the tt bracket (0.42 um by 0.51 to 0.54 um) drawing 0.29 of a nominal stack's current, within 4 % from 0.3 V to 1.8 V on the line, where its slope ratio read 0.37: the nominal line crosses the 95 % to 80 % window in about 40 ps, while `slb` is still rising, so its slope reads low. The bench now reads the ratio as the model bench measures a one-bit miss's current, from copies of the nominal and the weakened stack in the same deck, each with its line held at `vdd` by its own source and both gates on, and steps at the search bench's 20 ps. On the final circuits the slice flips between 0.239 and 0.252 at tt (boundary 0.246) and between 0.264 and 0.276 at ss (0.270), and the model's boundaries are 0.230 and 0.254, within 0.016 of the transistors' (`signoff sim signoff/tcam.toml weak_stack --corner C`, commit 4c2943c). On the circuits of e9e6615, before the routes were whole, the same bench read 0.294 against 0.246 at tt.

## Energy

- **The first cut used 42.1 fJ/bit at tt, over the 40 fJ/bit limit.** Each missing match line cost about 400 fJ against about 240 fJ in the budget: `ml` carried about 80 fF instead of 40 fF, most of it the compare stacks' diffusion and the 3 um sense inputs. Two changes brought it to 38.8 fJ/bit (`energy` at tt, schematic):
  - the cell's junction areas are now those of its planned diffusion strip, in which the two data fingers share one `ml` drain and the inner nodes are uncontacted diffusion between gates;
  - the sense-amplifier inputs went from 3 to 2 um, which moved the offset sigma from 10.5 to 13.4 mV (20 samples at tt, with `rml` held at its level at `sae`, 0.57 V).
- **Margin for the drawn core.** Before the core was drawn, the sense tail went from 4 to 2 um, since its gate on `sae_n` in 16 latches cost 0.5 fJ/bit and 4 um resolved only 20 ps sooner at ss (38.69 to 38.16 fJ/bit at tt, schematic).

- **The retimed trip path put energy over its limit.** With the four times wider trip pfet (about 15 fF more gate on `rml`), an 8 um `sae` pull-down on the trip node and 2 um replica precharge fingers, the replica's supply rose from 0.53 to 0.68 pJ a search and energy read 40.03 fJ/bit at tt (`signoff sim signoff/tcam.toml energy --corner tt`, commit 961c782). A 6 um pull-down with a 1.0 um pull-up saved 0.09 fJ/bit with the margins unchanged at ss and sf (40.06 against 39.97 fJ/bit, scratch copies with the match-line precharge at 2 x 1.26 um), and with 1.6 um replica precharge fingers and the 2 x 1.3 um match-line precharge the circuits read 39.99 fJ/bit (R1 of the datasheet, commit 893173a). Two more were tried and left out: a narrower trip pfet (two 5.04 um fingers) saved 0.03 fJ/bit but cost 25 mV of one-bit-miss line difference at sf, and a 0.5 um long trip nfet, which cut the block bench's energy at tt by 78 fJ on its steep ramp, did not lower the slice's (40.047 against 40.029 fJ/bit); it is kept for its 1.3 mV more line difference at sf. The trip inverter and the `sae` driver have no bias current. The energy row is met by 0.01 fJ/bit, so the levers of the drawn cell come next.
