Design review
=============

The plan was reviewed before design work by working concrete cases through
it at the worst corner. Each fault that held is kept below with the test or
run that now covers it. S1 and S2 came from a second reading of the plan and
the specification, also without simulation, and were then run on the slice.
D1 to D5 came from a reading of the drawn-core, model and logic plan, also
without simulation. The rows after them are cases found while the core was
drawn, the corners were closed and the model and the self-test were built.
C1 to C4, V1 to V5 and I1 to I3 came from a review of the landed macro with
scratch copies of its benches, and B1 and B5 from a reading of the plan for
the work beyond the specification, without simulation. K1 to K5 came from a
review of the sensing with scratch copies of the benches, and N1 to N5 from a
reading of the fix for K1 and K2 with the ss model card, without simulation.
Those that the replica's retiming closes are named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - One-bit miss at ss, 1.62 V, -40 C. The trip inverter fires with
       ``rml`` near 0.5 V and the missing ``ml`` at 0 V, so NMOS inputs
       (threshold near 0.6 V there) are off on both sides and the latch
       settles to a false match.
     - high
     - PMOS input pair, reset to ``vss``, in ``tcam_sa`` and
       ``tcam_sense``.
     - ``search`` prints ``margin_match_mv`` and ``margin_miss_mv`` at every
       corner; rows pattern and told_apart at ss
   * - R2
     - Kit flip-flops on the inputs add 0.7 to 0.9 ns of clock-to-output at
       ss, and their clock tree more, before the search lines can move.
     - high
     - Own input latches, transparent in precharge and closed at the clock
       edge, so the search lines wait only for ``eval``.
     - row search_time; ``search`` prints ``clk_to_sl_ns``
   * - R3
     - The replica line falls slowly, so a balanced trip inverter and an
       untapered ``sae`` driver into about 140 fF take 0.8 to 1.0 ns.
     - high
     - Trip inverter skewed with a strong PMOS, tapered ``sae`` driver,
       compare fingers chosen for replica speed.
     - row search_time at every corner; ``search`` prints
       ``clk_to_trip_ns`` and ``clk_to_sae_ns``
   * - R4
     - Full match right after a one-bit miss or a write at ff. With the
       search device on the match line, up to 16 inner nodes at 0 V share
       charge with ``ml`` and it reads as a miss.
     - high
     - Stack order ``ml``-``q``-``sl``-``vss`` in the cells and the
       replica's dummies.
     - row no_false_miss (full-match and all don't-care entry after a miss
       and after a write); row pattern (first search after every write).
       ``leakage`` searches the all don't-care entry once: a second search
       could not be a transition of ``match15`` (R7), since that entry
       cannot miss.
   * - R5
     - told_apart with one latch on ``rml``, where the array has 16. The
       replica trips at another time and level, and the common kickback of
       16 latches is never seen.
     - high
     - ``discriminate`` holds all 16 sense amplifiers on ``rml``, each with
       its own match line, fired by the real ``sae`` driver.
     - row told_apart (100 samples at ss)
   * - R6
     - A replica without its dummy pairs is still slower than a one-bit
       miss, so as a planted fault it fails nothing.
     - medium
     - Each planted fault is worked by hand and run on the loaded slice,
       and names the row that fails there.
     - each ``[[fault]]`` in ``signoff/tcam.toml``
   * - R7
     - A bench that expects a match passes when nothing resolves, because
       the output latch holds its last state; a failed measure turns "the
       slower of two" into the other one.
     - medium
     - Every expected decision of the critical entry is the opposite of the
       one before, and every output is read after every cycle; an output
       that cannot be read counts as an error. ``discriminate``, which
       starts without an operating point, also checks every output at its
       start value before the first edge. The slower decision is picked by
       a tested script that fails on a missing value.
     - rows function, pattern, search, leakage, told_apart;
       ``tests/test_generators.py`` and ``tests/test_measure.py``
   * - R8
     - Power-up recovery shown by a noiseless supply ramp settles every
       latch the same way, so the phase latch's recovery is never taken.
     - medium
     - ``function`` starts from ``.ic`` with the phase latch in the search
       state, ``ml`` and ``rml`` at 0 V, the output latches wrong and one
       cell at ``qa = qb = 1``. The first cycle is not read and the second
       cycle's search must be right.
     - rows function_typical and function
   * - R9
     - The energy rule counted the other sense slices 16 times and the
       search-line drivers 15 times, and left out the input latches.
     - medium
     - One supply source per element class, each scaled once by its real
       count (``bench/measure.py``).
     - row energy
   * - S1
     - The input latches close only when evaluation starts, and a write
       never starts evaluation, so during a write they stay open. Inputs
       changed 0.5 ns after the edge move the address and data under the
       word-line pulse.
     - high
     - The latches close at every rising edge (edge pulse) and stay closed
       while the phase latch is set or a write is in progress.
     - every slice bench changes all inputs 0.5 ns after each edge; rows
       function and pattern (writes to entries 0 to 14 each followed by the
       next cycle's address)
   * - S2
     - ``tcam_sense`` has one supply pin, so the energy bench cannot count
       the critical sense slice 16 times and the replica once.
     - medium
     - ``tcam_sense`` is built from two subcircuits, ``tcam_sense_slice``
       and ``tcam_sense_replica``. The energy bench instances them on their
       own supplies. The drawn core will need two supply pins for the same
       count once it is extracted.
     - row energy
   * - F1
     - The planned fault "replica precharge sized for a 30 fF match line"
       does not fail. Sized as the match-line precharge is (2.4 um for about
       80 fF), a 30 fF line takes about 0.9 um. Run on the slice, even a
       single 1.2 um or a 0.7 um device restores ``rml`` from its 0.3 to
       0.5 V low point within the 2.9 ns left of the cycle at ss, sf and fs,
       and the search only gets slightly faster. At 0.5 um it fails at ss.
     - medium
     - The first planted circuit fault was the search-line driver left at
       minimum size (search time 3.07 ns at ss). Once the replica's dummy
       pairs took the cell's junctions it gave 2.98 ns at ss on the
       schematic core, and 3.26 ns with the core extracted. The write
       driver's swapped bit lines are a second circuit fault.
     - ``[[fault]]`` minimum_search_line_driver, fails spec:search_time
       (and, in the model, spec:model_search_time); swapped_write_bit_lines,
       fails spec:no_false_miss (and function_typical, 48 wrong outputs at
       tt, in the CI run of 1375b03)
   * - F2
     - R4's stack-order slip (search device on ``ml``, data device on
       ``vss``), planted in a copy, gave no false miss in ``leakage`` at ff:
       the uncontacted inner nodes of the cell's strip hold too little
       charge against ``ml`` to pull it below the latch's decision.
     - low
     - Not used as a planted fault. The stack order of R4 is kept; its
       harm was not shown on this slice.
     - run of ``leakage`` at ff on the patched copy, 0 false misses
   * - F3
     - The write driver's tri-state stacks at minimum width (0.42 um for
       1.5 um) still wrote every entry at ss, sf and tt, so "minimum write
       driver" is no planted fault for the sf corner.
     - low
     - Kept at 1.5 um as margin for the bit-line wire that is not drawn.
     - runs of ``function`` at ss, sf and tt on the patched copies, 0 errors
   * - D1
     - LVS of the drawn core against a schematic that put both fingers of
       each dummy half on one inner node. LVS merges parallel fingers but
       never series stacks, so the drawn strip's 128 devices on 64 inner
       nets cannot match. Two ``ml`` precharge fingers cannot mirror four
       ``rml`` ones, and one n-well tapped to ``vdd`` and ``vddr`` shorts
       the supplies.
     - high
     - ``tcam_cell`` and ``tcam_sense_dummy`` name their inner nodes apart
       (``na1``, ``na2``, ``nb1``, ``nb2``). The two ``ml`` precharge
       fingers mirror ``xpre1`` and ``xpre2`` of the replica, and the other
       two sit in the replica row. Every PMOS body of the core is on
       ``vdd`` in one n-well tapped to ``vdd`` only, and the replica's PMOS
       sources are on ``vddr``. No end dummies are drawn, since both DRC
       decks are clean without them.
     - LVS in ``signoff/tcam_sense.toml`` (149 devices and 11 ports match)
   * - D2
     - CI time. The first cut's run took 25 minutes on 8 cores, and the
       drawn core's configuration, run after it, would put CI over 30.
     - medium
     - Both configurations run at once in ``.ci/run``. ``discriminate``
       runs on ``tcam_slice_search``, the slice without its write path,
       with all 100 samples. The layout fault is aimed at the core's
       three short offset runs. Each bench prints its CPU time.
     - CI wall time and CPU time per bench in the README
   * - D3
     - The ``offset`` bench cannot make the mismatch records at ss and ff.
       At ss it finds no flip, and at ff ``rml`` is held at the tt level.
     - medium
     - The bench holds ``rml`` at each corner's level at ``sae`` (tt
       0.59 V, ss 0.32 V and ff 0.79 V, from ``search`` on the extracted
       core), reads the decision 1.3 ns after ``sae`` and drives both
       lines through 200 ohm with each line's real load.
     - row systematic_offset at tt, ss and ff; the offset records at ss
       and ff in ``doc/crossings.md``, which name the bench's revision
   * - D4
     - A dead word line planted in the model leaves its entry at X, so a
       correct self-test reports pass or an unknown entry.
     - medium
     - A planted defect sits in a testbench wrapper around the model's
       pins and leaves known values: a dead word line drops the entry's
       writes and keeps a stale all-0 word. The self-test takes its
       failing branch on an unknown ``match``, and an X on ``pass``,
       ``done`` or ``fail_entry`` counts as a wrong report.
     - ``march`` (rows march and march_reset): the clean model and 16
       defect runs at entries 0, 3, 10 and 15; ``[[fault]]``
       march_skips_last_entry, fails spec:march
   * - D5
     - The crossing of passives against transistors is run nowhere, and
       the kit's R and C corners act on nothing in the macro, which has no
       kit passives.
     - low
     - Every wire estimate is scaled by the deck parameter ``wire_load``,
       run at 0.85 and 1.15 at ss and at ff. The README says that the R
       and C corners move nothing.
     - ``make crossings``, recorded in ``doc/crossings.md``
   * - X1
     - The crossings that the five corners leave out (ss and sf at 85 C,
       fs and ff at -40 C, ff at 1.62 V, tt at -40 C and 85 C) and the
       passives crossing (wire loads x0.85 and x1.15 at ss and ff) were
       never run. Run on the schematic, every limit holds (search at most
       2.06 ns, no false miss, no wrong output). The one-bit-miss margin
       at ss with either wire load (267 and 282 mV) and the precharge at
       ss with wire load x1.15 (1.005 ns) miss the plan's aims.
     - low
     - None needed for the limits. The aims stay listed in
       ``signoff/pending``.
     - ``make crossings``, recorded in ``doc/crossings.md``
   * - X2
     - told_apart is judged at ss, but sf has the smallest nominal
       one-bit-miss margin of the five corners.
     - medium
     - None needed. 100 samples at sf on the schematic give no wrong
       decision, with a smallest one-bit-miss margin of 189 mV and a
       smallest full-match margin of 1378 mV.
     - ``discriminate`` at sf in ``doc/crossings.md``
   * - P1
     - Precharge was not timed by any bench. Once ``search`` timed it,
       2 x 1.2 um restored ``ml15`` after an all-bit miss in 1.006 ns at
       ss, against 1.0 ns.
     - low
     - Precharge fingers of 1.26 um for ``ml`` and ``rml``: 0.976 ns at ss
       on the schematic.
     - ``search`` prints ``precharge_ns`` and ``precharge_done_ns`` at
       every corner
   * - L1
     - An interdigitated input pair needs ``ml``, ``rml``, ``dp`` and
       ``dn`` to cross the core's axis, and mirror-image routes that cross
       it meet there. Crossings in different places read -15 mV at tt
       extracted against -1 mV on the schematic.
     - high
     - A two-row cross-coupled quad. Each crossing has a twin of the same
       layers, widths, vias and length, with a ``vss`` shield on its outer
       side. The script fails when a matched pair's figures differ or a
       matched group is not its own mirror image.
     - row systematic_offset; ``make layout`` (matched-route and symmetry
       checks)
   * - L2
     - A dropped route constraint (the ``outp`` bar running 2.4 um past
       both its ends, with the script's route check removed) passes DRC
       and LVS.
     - medium
     - None needed in the core. The planted copy reads +15, +7.7 and
       +23 mV at tt, ss and ff against 5 mV.
     - ``[[fault]]`` outp_route_detour, fails spec:systematic_offset
   * - E1
     - Energy with the core extracted: 39.67 fJ/bit at tt, against 40,
       because each slice gains about 10 fF of wiring.
     - medium
     - The output latch's last stages are halved (38.98 fJ/bit), after the
       sense tail went from 4 to 2 um before the core was drawn.
     - row energy
   * - M1
     - The model's timing comes from block decks with fixed sense inputs.
       At tt it read 1.400 ns against 1.450 ns on the transistor slice,
       and no figure showed that a slow ``sae`` edge (the driver's
       pull-down at minimum width, 3.10 ns at ss on transistors) reaches
       the model.
     - medium
     - The block decks drive the two real sense amplifiers with the line
       slopes that the lines deck measured, timed to the trip. The model
       counts its wrong and unknown outputs. Under the slow ``sae`` its
       constant-current lines both reach ``vss`` before ``sae``, so it
       reports the latch undecided where the transistors still resolve.
     - rows model_agreement (tt), model_function and model_search_time (every
       corner); ``[[fault]]`` minimum_sae_pull_down_in_the_model, fails
       spec:model_function. The same patch failed spec:search_time (3.10 ns
       at ss) in the CI run of 1375b03, and that entry was then left out of
       CI for its time.
   * - T1
     - The self-test's flow missed setup at the slow corner by 1.565 ns:
       ``match`` arrives 3.0 ns after the edge and went through the compare
       and the first-failing-entry encoder in the same cycle.
     - high
     - ``match`` and the expected vector are registered as they arrive and
       compared a cycle later, and the sequencer's next-state flags are
       registered in the write slot, which comes before every step.
     - rows flow_slack_slow, flow_slack_fast and flow_violations
   * - C1
     - The other 15 sense amplifiers are schematic, so ``rml`` lacked the
       input routes that 15 drawn entries add (about 33 fF against 73 fF).
       A scratch copy of the search bench with them read 2.628 ns at ss
       against 2.265 ns.
     - high
     - Until the sense column is drawn, ``rml`` carries 15 routes of
       2.22 fF and every other ``ml`` one, the sum of the ``ml`` net's
       capacitors in the core's extraction (the ``rml`` route is its
       matched mirror image). Every row was signed again with them. A test
       keeps ``tcam_sense_slice`` equal to ``tcam_sa`` and ``tcam_mlpre``
       device for device, and another holds the typed 2.22 fF to the
       extraction within 5 %.
     - ``search`` at every corner (rows search_time, told_apart and every
       other slice row); ``tests/test_sense_devices.py``
   * - C2
     - The offset bench held both lines through 200 ohm with an all-X
       ``ml`` load and one latch. In the macro both lines float at
       ``sae``, ``ml`` carries a stored word and 16 latches kick ``rml``
       up, so the 5 mV systematic row bounded a condition the macro never
       has.
     - high
     - ``bench/offset.sp`` releases both lines before ``sae`` through kit
       transmission gates, loads ``ml`` with a stored word and puts all 16
       latches on ``rml`` with their output-latch inputs and routes, fired
       by the ``sae`` driver's last stages; it finds the flip by bisection.
       The core's row is now the extracted core less its schematic at tt,
       ss, ff, sf and fs (``bench/offset_pair.py``). With the 15 other
       latches bare it read +3.5 to +8.4 mV, over 5 mV at four corners:
       the drawn latch's wiring made it decide after its 15 schematic
       neighbours had kicked ``rml``. ``tcam_sa`` now carries the drawn
       latch's wiring, typed from the extraction, and the row reads +2.99
       to +4.93 mV (design notes, Drawn core).
     - ``offset`` (row offset_sigma, 100 samples at tt);
       ``offset_pair`` in ``signoff/tcam_sense.toml`` (row
       systematic_offset, five corners); ``tests/test_offset_pair.py``
   * - C3
     - The replica is a timer, and the wire-load crossing scaled its wiring
       together with the match lines', never alone.
     - medium
     - A deck parameter ``rml_wire`` scales the replica's wire estimate
       and its 15 routes alone. At ss (extracted core, ac6bee1) search
       read 2.483 ns at x0.7 and 2.800 ns at x1.3, and the precharge
       1.030 ns at x1.3, over the plan's 1.0 ns. On the retimed circuits
       (893173a) they read 2.124 and 2.182 ns, and the precharge 0.994 and
       1.013 ns; the plan's 1.0 ns is met at the corners.
     - ``make crossings`` (ss, ``rml_wire`` 0.7 and 1.3); the two runs by
       hand recorded in the README
   * - C4
     - The core's ports were labels without pin shapes, the ``trip`` label
       was off the 5 nm grid, and ``outp`` and ``outn`` were enclosed by
       ``vss`` met2.
     - medium
     - Every port label has a pin shape on its metal and lies on the grid;
       ``outp`` and ``outn`` leave on met3 to their own edges of the core.
       The layout script checks both and exits non-zero otherwise.
     - ``make layout`` (its pin check); DRC and LVS of
       ``signoff/tcam_sense.toml``
   * - V1
     - No search gave bit 0 a one-bit miss, nor entry 15's stored-1 stacks
       or entry 0's stored-0 stacks: 62 of 512 compare stacks untested,
       the critical one among them.
     - high
     - Flipped-bit elements after the all-1 and all-0 elements, each
       flipped search after a matching one. The testbench counts from the
       pins the stacks given a one-bit miss, and a count under 512 is a
       failure.
     - ``march`` (512 of 512; a stack at an eighth of a one-bit miss's
       current at entry 15 bit 0 and at three other places, each reported
       at its entry, element and bit); row march. The quarter-current
       stacks at five places are each reported at tt and on the model with
       its ss parameters, now that the model reads its lines against the
       latch's threshold (a line reads as a miss from 0.256 of the current
       at tt, model bench at 54be3a7)
   * - V2
     - The self-test captured ``match`` at the next rising edge, so a macro
       answering at 3.1 or 4.4 ns passed it.
     - high
     - An ``at_speed`` pin captures ``match`` on the falling edge, so the
       tester's high phase bounds the search time.
     - ``march`` (a late ``match`` at 3.311 ns passes in normal mode and
       fails at speed with a 3.0 ns high phase); flow rows in both modes
   * - V3
     - Model agreement set the model's miss (1.379 ns) against the slice's
       full match (1.450 ns); case by case the match was 5.7 % fast and the
       miss 3.0 %.
     - medium
     - Agreement is taken case by case at tt and ss and the larger error
       is the figure. The control deck holds the real replica, sense row
       and output latch. The model's stages are printed beside the
       slice's. ``T_WL_ON`` is removed; setup and hold are typed from the
       timing table and say so.
     - ``model`` (row model_agreement at tt, and
       ``search_error_ss_pct`` at ss: 0.98 % and 0.85 % in the CI run of
       0cf1d95);
       ``tests/test_model.py``
   * - V4
     - An X on ``match`` named entry 0 as failing, and a column fault or a
       late output was reported as one entry.
     - medium
     - Each entry's difference is compared with ``!== 1'b0``; the report
       adds ``fail_multiple``, ``fail_element`` and ``fail_bit``.
     - ``march`` with an X on ``match`` after the first search, and one
       column's search line stuck at 1 and at 0
   * - V5
     - In a zero-delay chip simulation every access broke the model's
       0.5 ns hold check and ``match`` went X; nothing turned it off.
     - medium
     - ``TIMING_CHECKS = 0`` or ``+tcam_no_timing_check`` turns the
       procedural check off.
     - ``tests/test_model.py`` (the unknown-input testbench with the check
       on and off, a zero-delay write and search testbench);
       ``tests/test_march.py`` (the march at zero delay)
   * - B1
     - A falling-edge capture timed in the flow's single 50 % mode needs
       ``match`` at 2.5 ns against its 3.0 ns input delay, and a stack at
       half current decides right at every corner, so a march row built on
       it fails on a correct self-test.
     - high
     - Each mode is timed alone: at speed with a 3.5 ns high phase, and in
       normal mode with the falling capture a false path. The falling
       capture has its own rising-edge register before the mode is chosen.
       The weak stack is planted at a quarter current (see V1) and at an
       eighth; a half-current stack must pass, and the
       datasheet lists it as not testable.
     - flow rows (worse of both modes, each mode's slack printed);
       ``march`` (``half_one`` passes in both modes)
   * - B5
     - Icarus ignores ``$setuphold``, so a check moved into a ``specify``
       block would drop the X that the unknown-input testbench expects.
     - medium
     - The procedural check stays, with its off switch; a ``specify``
       block with ``$setuphold`` is compiled only under
       ``TCAM_SPECIFY_CHECKS``.
     - ``tests/test_model.py`` (check on and off; the ``specify`` block
       compiles under its define)
   * - I1
     - ``make demo`` was killed twice by the kernel on a loaded machine:
       one slice run holds about 2.4 GB, and signoff prints only "exit code
       -9".
     - medium
     - ``bench/peak_memory.csv`` (``make memory``) records each bench's
       peak, and ``.ci/run`` sets signoff's job count from it so that the
       runs at once stay within 20 GB. The README states both.
     - ``.ci/run`` (prints the job count); ``tests/test_memory.py``
   * - I2
     - No earliest ``match`` change, pin capacitance, load table, write,
       idle or static power, or table of views, so an integrator could not
       close hold at the capture register or budget power.
     - medium
     - ``make integration`` runs one bench for each figure and rewrites the
       datasheet's integration section and its pin timing diagram.
     - ``make integration`` (``tools/integration.py``,
       ``bench/integration.toml``); ``tests/test_integration.py``
   * - I3
     - The offset histogram drew the 20 mV sigma limit on the per-sample
       axis, so about 19 samples seemed to break it.
     - low
     - The limit is drawn as the normal curve of a 20 mV sigma about the
       mean, beside the measured sigma's curve.
     - ``make plots``
   * - K1
     - The replica falls at about a quarter of a one-bit miss's rate (0.244
       at ss), because half a one-bit miss's current works on about twice a
       match line's capacitance; ``sl`` to trip takes 1.24 ns of the search
       at ss, and a stack at a quarter of its current reads right at tt.
     - high
     - The replica's stack is sized by its rate, read by the search bench as
       the ratio of ``rml``'s slope to a one-bit miss's ``ml15`` slope from
       95 % to 80 % of ``vdd``. With the shorter trip path (N1) the fastest
       stack that kept 300 mV of decision margin at every corner and in the
       100 samples at ss falls at 0.36 to 0.40 of the rate (0.95 um devices),
       so replica_rate (0.45 to 0.55) stays in ``signoff/pending`` with three
       recorded attempts; the weak-stack boundary on transistors rose from
       0.246 to 0.383 at tt (weak_stack_boundary, 0.40 to 0.60, also in
       ``signoff/pending``), and the quarter-current stacks are reported by
       the march at tt and at ss.
     - ``search`` (``rate_ratio`` at every corner), row replica_rate;
       ``weak_stack`` row weak_stack_boundary at tt and ss; ``march``
   * - K2
     - A half-rate replica alone (a second finger pair) takes the one-bit
       miss's margin at ss from 399 to 219 mV and at sf to 173 mV, because
       ``rml`` keeps falling through the path from the trip to the tails.
     - high
     - The line differences are read when the latch starts, and the replica
       went only as fast as the shortened path allows with 300 mV of decision
       margin kept: the attempts at 0.45 to 0.51 of the rate left 196 to
       285 mV of one-bit-miss line difference at ss or sf (design notes).
     - ``search`` (``line_miss_start_mv`` at every corner);
       ``discriminate`` at ss
   * - K3
     - The 15 neighbours' input routes are plain capacitors to ``vss``, while
       each drawn route couples to ``sae_n``, the tail, ``dp``/``dn`` and the
       other line; with the couplings the threshold at tt moves from +84 to
       +38 mV, and the systematic row, which changes only the core's view,
       cannot see it.
     - high
     - ``tcam_sa`` carries its two input routes with the core's couplings;
       ``sae_n`` runs on met4 and ``vss`` shields the routes, so each route's
       coupling to ``sae_n`` is 0.066 fF (0.361 fF before); the input routes
       end in pins of their own (``ml_in``, ``rml_in``), so the row
       asymmetry_offset swaps only the routes; the threshold at both
       extremes counts in the decision margin.
     - ``offset_pair`` rows systematic_offset and asymmetry_offset at every
       corner, and its thresholds; ``tests/test_sense_devices.py`` (typed
       couplings against the extraction); ``search`` at sf
   * - K4
     - The model decides with a zero offset where the latch's threshold is
       tens of mV, and its search-time agreement cannot check a decision,
       since ``C_RML`` is fitted to the time from ``sl`` to trip.
     - high
     - The model reads each line when the latch starts, against the
       threshold of its corner interpolated in the number of matching
       entries, both taken by the model bench from its own offset deck; the
       weak-stack bench bisects the slice's and the model's boundaries.
     - ``weak_stack`` row weak_stack_model at tt and ss; ``model``;
       ``tests/test_model.py``
   * - K5
     - Set-up in three commands, a demo figure older than the search time it
       prints, the write timing and setup check before the routes, the search
       into 100 fF at ss over 3 ns without a word, and the static current
       counting the loads once.
     - low
     - ``make demo`` and ``make test`` each install what they use; the demo
       figure and ``make timing`` were rerun; the datasheet states the
       100 fF case against 3 ns and what the static current counts.
     - a fresh clone with an empty HOME; ``make timing``,
       ``make integration``
   * - N1
     - A detector that discharges a node only as far as ``rml`` and feeds a
       static stage trips no earlier than the trip inverter it replaces.
     - high
     - The trip level is taken as given. The path from the trip to the tails
       was chosen on a block deck before the core was redrawn: the ``sae``
       driver is one inverter after the trip inverter (it was three), and
       the trip pfet is four times as wide.
     - ``trip_path`` at every corner (``rml`` at the trip and at the
       latch's start, the delay, the window's top, the energy at tt);
       ``search`` stage times
   * - N2
     - A PMOS pair at ss cannot resolve a full match while ``rml`` is above
       about 0.41 V, and 16 matching entries push ``rml`` up; no bench had
       all 16 entries matching.
     - high
     - ``search`` times a full match of all 16 entries right after a miss
       (its column stores no 0), so the slowest full match sets
       ``time_ns``. The block deck's window run gives each corner's top of
       the window for ``rml`` at the latches' start, and the 300 mV aim
       its bottom; the ``sae`` reset stays six inverters after ``sae_n``.
     - ``search`` at every corner; ``trip_path`` (``window_high_v``)
   * - N3
     - Reading the line differences at ``sae_n``'s half swing, before the
       tails conduct, counts a fall of ``rml`` that the latch never sees.
     - high
     - ``search`` and every ``discriminate`` sample read the line
       differences when the critical latch starts (its ``dp`` plus ``dn``
       50 mV above ``vss``), with the half-swing reading beside them; the
       weak-stack boundary gives the miss side's margin in current.
     - ``search``; ``discriminate``; ``weak_stack``
   * - N4
     - ``rml`` at the core's port also carries the replica's 30 to 40 fF, so
       a plain swap of ``ml`` and ``rml`` moves that load and reads about
       -11 mV on a perfect core.
     - high
     - The input routes end in pins of their own, joined to their lines
       outside the core, and the swapped run exchanges only them; the
       schematic core reads 0.000 mV of asymmetry at tt, and the planted
       route detour still fails systematic_offset (and moves asymmetry).
     - ``offset_pair`` row asymmetry_offset; ``tests/test_offset_pair.py``;
       the layout fault
   * - N5
     - A comparator fast enough for its share of the path at ss needs a
       bias current that does not fit the energy left under 40 fJ/bit.
     - high
     - No stage with a bias current was added: the trip stage is the static
       trip inverter and one static inverter into the tails. Their energy at
       tt is the block deck's, given as its own line beside the energy split.
     - ``energy`` at tt; ``trip_path`` (``energy_fj`` at tt)
   * - A1
     - The array netlist's ``rsl`` lacked the slice's column load, so its
       replica tripped early; its static current exceeds the slice's
       estimate.
     - medium
     - ``rsl`` carries that load; the static current is called the slice's
       estimate.
     - ``tests/test_generators.py``
