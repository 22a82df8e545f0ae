# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from schematic runs (`signoff sim` at the corner named), not from extracted layout.

## Compare and search path

- **Search lines fell late into precharge.** The first `tcam_sldrv` let `sl` fall 347 ps after `eval` at ss while the precharge was already fighting a conducting stack. We widened the NAND's `eval` PMOS from 0.42 to 0.6 um and the output NMOS from 1.0 to 1.2 um, which brought the fall to 272 ps for about 8 ps more rise delay.
- **A 1 um precharge did not restore a match line in time.** At ss a 1 um PMOS left `ml` 59 mV short 1.9 ns after a miss. The line is heavier than the planned 40 fF because the inner nodes of stacks whose data device is on recharge through it, and an all-bit miss leaves 16 of them at 0 V. `tcam_mlpre` is now two 1.2 um devices, which restore an all-bit miss in 0.84 ns at ss.

## Sense amplifier and replica

- **The first StrongARM hardly resolved at ss.** With 2/0.3 um inputs the PMOS threshold, about 0.9 V at ss and -40 C, left almost no overdrive against an `rml` near 0.5 V. Minimum-length inputs and lighter output nodes fixed it.
- **The replica trips late at ss.** `rsl` to trip takes about 0.96 ns at ss against 0.60 ns in the budget, because the PMOS threshold at -40 C delays the trip inverter on the slow `rml` ramp. The total still meets the specification's 3 ns (2.08 ns at ss, `search` bench), so the budget line is recorded as missed and the trip stage was left as it is. A pseudo-NMOS trip stage enabled by `rsl` cut the delay to 0.45 ns at ss in a scratch run, but it draws static current during evaluation and changes the plan, so it was not taken.

## Control

- **Input latches stopped following their inputs.** A long-channel static keeper (0.42/1.0 um) beat the minimum pass gate. The keeper is now a clocked feedback inverter, on only while the latch is closed.
- **Latches closed too late.** The enable first closed 385 ps after the edge at tt, about 0.55 ns at ss, past the 0.5 ns hold. The edge NAND3 now drives the `hold` net directly with 2 um pull-ups and `open` has a 3 um pull-down, closing at 0.25 ns at ss.

## Benches

- **Power-up recovery changes the output latches.** From the `.ic` start (phase latch set, `ml` and `rml` at 0 V) the replica fires `sae` at once, and the sense amplifiers write an arbitrary vector into the output latches. The function bench expected the wrong start vector to hold through the first cycle. The first cycle is a recovery cycle and is no longer read; the second cycle's search is.
- **The slice took minutes to start.** ngspice spent about 200 s expanding the kit's device subcircuits for 2,700 devices, growing with the square of the count, because it checks every instance's model. `set ng_nomodcheck` (with `ngbehavior=hsa` and `skywaterpdk`) in `[spice] init` brought it to a few seconds, and KLU cut the transient by a third.

## Energy

- **The first cut used 42.1 fJ/bit at tt, over the 40 fJ/bit limit.** Each missing match line cost about 400 fJ against about 240 fJ in the budget: `ml` carried about 80 fF instead of 40 fF, most of it the compare stacks' diffusion and the 3 um sense inputs. Two changes brought it to 38.8 fJ/bit (`energy` at tt, schematic):
  - the cell's junction areas are now those of its planned diffusion strip, in which the two data fingers share one `ml` drain and the inner nodes are uncontacted diffusion between gates;
  - the sense-amplifier inputs went from 3 to 2 um, which moved the offset sigma from 10.5 to 13.4 mV (20 samples at tt, with `rml` held at its level at `sae`, 0.57 V).
