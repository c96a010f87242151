Design review table
===================

Each finding of *megro: design review of the plan* (its first round and its rounds 2 and 3),
of the second review of the plan, and of the repairs found since, with the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its status. A
status reads done only with the run that shows it.

Severity is high where a signed-off figure or check would be wrong or a binding row could
not be met, medium where a check could pass for the wrong reason or a budget could be missed,
and low where only the user's way in is at stake.

Runs named here:

- **R5**: ``signoff run signoff/megro.toml`` on commit ed78574, 8 cores,
  ``SIGNOFF PASS megro`` with thirteen cells.
- **T2**: ``make test-tcl`` on the same commit, 86 passed, 0 failed.
- **S1**: ``make sizing`` on commit 0b7441c, 6 cores, the run whose tables stand in
  *Sizing study*.
- **R6**: ``signoff run signoff/megro.toml`` on commit 45c25d9, ``SIGNOFF PASS megro`` with
  ``pair_p`` at the study's size and binding sigma rows.
- **S3**: ``make sizing`` on commit 4cd4385, 8 cores, which wrote ``sizing/sizes.json`` and
  gave every size and figure of S2.
- **C2**: ``.ci/run`` on a clean clone of commit 3464e4b with an empty HOME, under
  ``taskset -c 0,1``, green in 799 s (*megro library cells*, section Times).
- **T3**: ``make test`` on the working tree of commit 616ff1f, 8 cores, 146 Tcl and 536 Python
  tests passed. The bands of run S3 in ``tests/py/test_study.py`` were added after it and run
  alone (21 passed).
- **T4**: ``make test`` on commit e9229b0, which added the sizes file's check and moved the
  library's cells to ``build/lib/``, under ``taskset -c 2-7``: 146 Tcl and 644 Python tests
  passed.
- **C4**: ``.ci/run`` on a clean clone of commit a7562a8 with an empty HOME, under
  ``taskset -c 0,1``, green in 850 s (*megro library cells*, section Times).

- **L1**: ``signoff run signoff/megro.toml`` on the working tree of commit dc15a1f, with the
  one-row input pair ``pair_p_row``: ``SIGNOFF PASS megro``, its offset 0.01 mV, its drain
  capacitance difference 0.008 fF and its sigma 2.21 mV.
- **L2**: ``signoff run signoff/dtcomp.toml`` on commit d33a7e4, the first placement of
  ``dtcomp`` and ``dtcomp_conv`` (770 um2), 8 cores: DRC and LVS pass, the spec rows judged
  after extraction.
- **L3**: the same on the working tree of commit dc15a1f, the placement of 597.76 um2 with the
  clock routes in mirror pairs, 8 cores, 215 s with its four fault entries.
- **L4**: ``signoff sim signoff/dtcomp.toml tran`` at tt on a copy patched with
  ``tests/faults/open_limiter_gate.patch`` and rebuilt.

- **FL1**: ``python3 -m sizing.first_layout`` on a built tree of commit 14f5e4f, the first
  layout: its delay split schematic against extracted at tt, ss and ff and the tau ratios of
  ``lat``, ``lat_2x``, ``lat_4x`` and ``lat_8x``, in ``sizing/first_layout.json``.
- **BX1**: ``python3 -m sizing.box`` at 17 points of round 2's knobs, the predicted box
  against the block drawn at each.
- **S5**: ``make sizing`` on commit 6a07e19, round 2 of the study before the library's latch
  budget was one of its rules: it chose X = 5 um, latch inputs of 8 um and the least CK2.
- **L10**: ``signoff run signoff/dtcomp.toml`` on the same commit with the block redrawn at
  S5's point, 2 cores shared with the sizing study.
- **FL2**: ``python3 -m sizing.first_layout`` on a built tree of the same commit, S5's point
  drawn: its delay split schematic against extracted.
- **S6**: ``make sizing`` on commit 123c56b, round 2 with the latch budget: the front, the
  point it keeps (round 1's) and its 500 samples at each corner (*Sizing study*, Round 2).
- **S8**: ``make sizing`` on commit a953dd8, every figure of S6 again, with the front's points
  written to ``sizing/front.json``.
- **L11**: ``signoff run signoff/dtcomp.toml`` on commit a1ee5aa, the block at S6's point.
- **T5**: the Tcl tests (``make test-tcl``) on the working tree of commit a1ee5aa: 166 passed.
- **C7**: ``.ci/run`` on a clean clone of commit a530e69 with an empty HOME, under
  ``taskset -c 0,1``, green in 1316 s: 166 Tcl and 1036 Python tests passed.
- **CR1**: ``python3 -m sizing.crossings --jobs 7`` on commit 3181542, the extracted blocks at
  the twelve crossings of the specification's ranges and three attempts at the late case
  (*Sizing study*, The crossings).

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - L1, O3, B2: the planted halved input device moves the offset by 30 to 80 mV, past a
       bisection from +-16 mV and a ramp over +-15 mV, so every sample prints the bracket's edge
     - high
     - Bracket +-VDD/4 with both ends checked, a 20-period ramp around the bisection result,
       and a failed measure for an offset outside the bracket or a ramp with no flip
       (architecture section 5.2)
     - the offset testbench (``xschem/tb_offset.sch``), whose bracket, bisection and ramp
       ``tests/py/test_offset_bench.py`` holds to stand-in comparators (an offset just outside
       the bracket and a ramp with no flip give no figure); the fault entry of
       ``tests/faults/halve_input_w.patch`` (``fails = "spec:offset_ss"``) in
       ``signoff/dtcomp.toml``, whose patch halves M4 in the layout and the schematic alike
     - done: B3 on the schematic; the fault entry caught ``spec:offset_ss`` after extraction in
       L3
   * - L2: Magic exits 0 after a Tcl error, so a refused option, a crashed test or a failed
       build passes and the old .mag is judged
     - high
     - Every Magic entry point runs inside ``catch`` and exits non-zero; make deletes a target
       before Magic runs; a refused layout leaves the old files
     - ``tests/tcl/bad_input.test``, ``tests/tcl/exit_code.test``, ``tests/tcl/size.test``
     - done: T2
   * - O1, L3: the opened limiter gate floats to a level set by its stub, so it may not break
       the saving row
     - medium
     - The cut where the gate's route leaves O1; an ``lvs`` entry always; the ``spec:saving``
       entry shown by a run of the patched copy, kept as a listed miss if that run shows no
       failure
     - the run of the copy patched with ``tests/faults/open_limiter_gate.patch``: in L4 the
       patched ``dtcomp`` decides -1.2 V in every period at tt, so the tran testbench prints no
       saving there, where the block reads 23.6 % (L3)
     - lvs entry done: L3. The ``spec:saving`` entry is a listed miss on ``signoff/pending``,
       because the row has no figure at ss without the fault (L3), so signoff can credit it
       with nothing yet
   * - O2, B3: with a single-bias C on O1 the energy-model ratio lands anywhere from 0.5 to 5.9
     - high
     - C is the charge-equivalent capacitance over the swing the limiter removes, from a C(v)
       sweep on O1
     - row ``energy_model`` (``tran.model_ratio``, the C(v) sweep and the limiter's abs(Vthp)
       in the tran testbench); on the study's core schematic at tt, ss and ff, where the
       single-bias C gives 2.4 to 5.6; ``tests/py/test_tran_bench.py`` holds the sweep to a
       linear C and a step in C, and the ratio to a hand calculation
     - row judged on the schematic: B2, 0.696, 0.588 and 0.762, missed at tt and ss and
       listed on ``signoff/pending``; the layout open
   * - O4: one-finger ABBA puts both row ends and both dummies on A's drain, 3 to 4 fF more
       on one output and 4 to 9 mV of offset
     - high
     - A letter is a unit of two fingers around its drain, so rows end on the source; the
       dummies are on the source; the metal 3 tracks are placed so that both drains see them
       alike
     - rows ``pair_n_sys``, ``pair_p_sys``, ``pair_n_dcd`` and ``pair_p_dcd`` of
       ``signoff/megro.toml``
     - done: R5 (figures in *megro library cells*)
   * - O5: ``package require megro`` fails under ``-rcfile``, which reads no ``./.magicrc``
     - low
     - You type ``magic -dnull -noconsole`` in the project root; make sets ``TCLLIBPATH``
     - ``tests/tcl/user_lines.test`` (the user's lines as typed, ``TCLLIBPATH`` removed)
     - done: T2
   * - L4: the supply floor and the saving move with the limiter's abs(Vthp), and the
       fallback to other PMOS flavours cannot fire the latch
     - medium
     - The knobs are the lvt limiter's L, the latch inputs' L and the tail width; the
       study tabulates the floor per corner and at two crossings as information. Partly
       accepted: the crossings are not rows of the specification
     - the sizing study's floor and headroom tables at five corners, and
       ``tests/py/test_models.py``, ``tests/py/test_study.py`` against hand calculations
     - done: S1 (the floor fails at ss, -40 C, 1.08 V for every L, as information)
   * - L5, B1: a 150-period ramp and the serial halved-W fault reach 80 to 125 min on 2 cores
     - medium
     - One offset sample within 15 s (a 20-period ramp), noise cycles capped by count, CI
       within 100 min on 2 cores
     - the times recorded in ``doc/`` with their runs
     - open: issue 11 (offset sample), the noise bench not filed yet
   * - B4: ss delay and ff energy leave a narrow window, the ss headroom is unchecked, and
       the reference's t0 is for a latch with its own tail
     - high
     - Headroom per corner, the tail sized for about 15 % margin on both rows, t0 re-derived
       from C_O1 and the limited tail current
     - the study's delay model (t0 re-derived), headroom check and tail sweep on the core
       schematic; the ``tran`` bench (``xschem/tb_tran.sch``) for the rows
     - study done: S1, S2, delay at ss met with 18 % at X = 7 um, energy at ff met by no X and
       recorded out of reach beside the offset row; bench done on the schematic: B1 (delay
       2.47 ns at ss, energy 314.5 fJ at ff); layout open
   * - B5: O1-gated latch inputs in parallel with the cross-coupled NMOS fight the PMOS after
       the decision, about twice the energy
     - high
     - The O1-gated NMOS sit in series below the cross-coupled NMOS, whose sources
       ``megro::xlatch`` brings out
     - cell ``lat`` with its ports ``SQ SQB`` (``tests/tcl/xlatch.test``, rows ``lat_tau`` and
       ``lat_sys`` of ``signoff/megro.toml``, whose imbalance bench has the latch inputs in
       series below them); rows ``energy`` and ``saving`` of ``signoff/dtcomp.toml``
     - done: R11 (``lat``), B1 (the schematic's energy and saving); layout open
   * - L (below the cut): subcells of the two tails could overwrite each other, and sizes
       under the model bins reach ngspice without a model
     - medium
     - Subcells that differ take the block's name as prefix; megro checks both ends of the
       model bins
     - prefix: both cells built in one run and compared by ``lvs``; bins: the W and L cases of
       ``tests/tcl/bad_input.test`` and ``tests/tcl/limits.test``
     - bins done: T2; prefix open, not filed yet (``megro::block``)
   * - O (below the cut): one CLK source shared by both blocks cannot be split into their
       energies
     - medium
     - Each block has its own CLK source in the ``tran`` bench
     - the ``tran`` bench, printing ``energy_fj`` and ``energy_conv_fj`` apart; its energy
       against C VDD^2 of a switched capacitor in ``tests/py/test_tran_bench.py``
     - done: B1

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1: the kickback bench sets no Vid, so with no mismatch the two kicks cancel and the
       row reads near zero whatever the block does at a large input difference
     - medium
     - Vid is set at both signs of 1 mV and of the largest input difference the column will
       present, and the worst peak is printed; the rule stands in the ``kick`` bench's
       description in ``signoff/dtcomp.toml``
     - the ``kick`` bench, once built
     - open: not filed yet

Repairs of megro::pair
----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - ``megro::pair q2 -dev nfet_01v8_lvt -w 0.42 -l 1.005 -pattern ABBA -dummies 1`` in a
       0.4 um ptap ring is clean in DRC and fails LVS with a floating dummy gate
     - high
     - A dummy bar of an odd count of grid steps had its poly contact centred between two
       grid points, so the contact was drawn 0.165 um wide and Magic wrote no cut for it. The
       contact is now put on the grid, and ``megro::draw::square`` refuses an off-grid centre
     - coverage cells ``pair_nlvt_odd_l``, ``pair_nfet_odd_2row``, ``pair_plvt_odd_2row``,
       ``pair_phvt_odd_1row`` (odd W, L and ring width; n and p; one and two rows) in
       ``signoff/megro.toml``; ``pair-odd-l-*`` in ``tests/tcl/limits.test``. Before the fix,
       ``pair_nlvt_odd_l`` and ``pair_nfet_odd_2row`` failed ``lvs``
     - done: R5, T2
   * - ``megro::pair b10 -dev nfet_01v8_lvt -w 1e3 -l 0.5`` is drawn, a size that no model bin
       holds
     - medium
     - W and L are held to the largest bin of both model sets: W <= 100 um (the per-corner
       model files) and L <= 20.2 um (the combined library that the benches load), written in
       ``megro/devices.tcl`` with their source
     - ``pair-wmax-*`` and ``pair-lmax-*`` in ``tests/tcl/limits.test`` (just past and at
       each limit, every device); ``tests/py/test_model_bins.py`` reads the kit again
     - done: T2
   * - A pair of long fingers in its ring fails Magic's latch-up rules LU.2 and LU.3: at W =
       100 um and L = 20.2 um the middle of the diffusion is 50 um from the nearest tap
       contact
     - medium
     - ``megro::pair`` refuses diffusion that even the least ring would not reach, and
       ``megro::guardring`` refuses a ring whose contacts would not, each naming the rule.
       The check matches Magic's full rules to 5 nm (a 26.6 um row passes in a 0.3 um ring
       and fails in a 0.305 um one)
     - ``pair-reach-*`` and ``ring-reach-*`` in ``tests/tcl/limits.test``; coverage cells
       ``pair_nlvt_max_w`` (W = 100 um) and ``pair_plvt_max_l`` (L = 20.2 um)
     - done: R5, T2
   * - At the study's 7.04 um fingers, ``pair_p`` read C(DA) - C(DB) = 0.116 fF, over the
       0.03 fF of row ``pair_p_dcd``: DA was labelled on the top bus and DB on the bus
       between the rows, so the extracted wiring resistance from the ports reached the two
       devices differently
     - medium
     - Each net is labelled where the flip that swaps A and B puts its partner's label
     - row ``pair_p_dcd`` of ``signoff/megro.toml``
     - done: R6, 0.018 fF
   * - The review table was kept in ``docs/review.md`` without severity and fix columns
     - low
     - This table, with ``docs/`` moved to ``doc/``
     - this file
     - done

Round 2: the study's second round, the block floorplan and the CI budget
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R2-1: CI runs past 60 min on 2 cores. Without the study it takes 990 s there, and 120
       extracted offset samples at 30 s (30 min), the halved-W fault's 40 ss samples on a
       one-core share (20 min) and the noise bench (7.5 min) make 74 min before tran, kick and
       the layout checks
     - medium
     - One extracted offset sample takes at most 10 s on one core, the noise bench at most
       1 min a corner, and ``signoff run signoff/dtcomp.toml`` with its faults at most 25 min
       on 2 cores (``taskset -c 0,1``), so that ``.ci/run`` is planned for 45 min
     - the first layout of dtcomp and dtcomp_conv, with its timed sign-off run and its three
       layout faults, the time recorded with its run: one extracted offset sample at ss takes
       5.1 s on one core (run L6 of *dtcomp datasheet*, Times), and the whole
       sign-off with its faults 496 s on 2 cores (run L5 of *dtcomp datasheet*, Times)
     - done: L5, L6
   * - R2-2: a pair sized to 2.7 mV on 500 samples leaves no margin for the 40 samples of the
       offset row, whose sigma has an 11 % standard error, so a true 2.97 mV after extraction
       reads over 3 mV with a probability of 0.44
     - high
     - The pair is held at a 500-sample sigma of at most 2.2 mV at the worst corner, about a
       2 % chance of a miss on 40 samples. The present pair is kept, and energy and area are
       taken from the other knobs
     - S6: 500 samples at each corner at the kept point, round 1's, read 2.159, 2.205 and
       2.115 mV at tt, ss and ff, 0.005 mV over the rule at ss. The point of S5 that holds the
       rule (2.141, 2.182, 2.097 mV; L10: 1.86, 1.99 and 1.82 mV on 40 extracted samples)
       takes the schematic past the library's latch budget, and within that budget and the
       area row no point holds it. L11: 40 extracted samples of the kept point read 2.41, 2.45
       and 2.37 mV, under the row's 3 mV
     - open: the rule is missed by 0.005 mV at ss (S6)
   * - R2-3: a column with every primitive on the axis does not fit 600 um2. The budget's own
       boxes with one ring a well stack to 747 um2 with the ABBAABBA pair and 659 um2 with
       ABBA, before M5, the clock inverters and routing
     - high
     - Only the input pair, the limiters, the latch inputs and the latch sit on the axis. The
       resets, the output inverters and the clock inverters are placed beside them on routes of
       equal length. The area budget is the drawn box of the first layout at round 1's sizes,
       and if no placement fits, the area row is recorded out of reach with three placements
     - the first layout of dtcomp and dtcomp_conv, with its timed sign-off run and its three
       layout faults, the area row judged on it: 597.76 um2 on the drawn box in L3, after
       placements of 770, 692.66 and 630.45 um2 (*dtcomp datasheet*, Floorplan)
     - done: L3
   * - R2-4: the delay derating lets the ss row miss. The extracted latch adds 0.58 ns at ss,
       taking 2.47 ns to 3.05 ns inside a 1.25 aim, and a derating of the whole delay by the
       latch's 2.1 leaves no point
     - high
     - The regeneration is derated by the extracted-to-schematic ratio of the chosen latch,
       taken from at least three latch sizes drawn and extracted. The chosen point must reach
       2.7 ns at ss once derated, the block's delay aim after layout
     - FL1 gives the tau ratios of ``lat``, ``lat_2x``, ``lat_4x`` and ``lat_8x``, and S6's
       front derates each point by its own latch's. No point of the front reaches 2.7 ns at ss
       derated: the fastest within the area row and the latch budget reads 4.76 ns and the kept
       point 4.81 ns, whose extracted block leaves its first period at ss undecided (L11)
     - open: the delay row stays on ``signoff/pending``, out of reach within the offset and
       area rows (S6, L11)
   * - R2-5: ``make sizing`` leaves CI before its output is committed. A clean clone then has
       no sizes, so ``make sizing-check`` has nothing to reproduce, ``pair_p`` is drawn at
       typed sizes and the area budget fails
     - high
     - ``sizing/sizes.json`` is committed, written by ``make sizing`` with a ``generated_by``
       key that names the command and the commit. ``xschem/make_schematics.py``,
       ``blocks/megro.tcl``, ``blocks/dtcomp_budget.tcl`` and the default widths of
       ``megro::xlatch`` read it with no typed fallback, and a missing, garbled or incomplete
       file stops ``make gds``, ``make netlist`` and the area budget with a message that names
       the file and the key. ``make test`` runs the study's short form ``make sizing-check`` in
       place of ``make sizing``: the device table at tt for the devices that dtcomp uses, Avt
       of the input device at one size from 40 fixed-seed samples, and one tran point of the
       core at tt, each held against ``sizes.json`` within its stated tolerance
     - ``tests/py/test_sizes.py`` (a missing, a garbled and an incomplete ``sizes.json`` each
       stop ``make gds``, ``make netlist`` and the area budget),
       ``tests/py/test_sizing_check.py`` (a figure just past its tolerance on either side, and
       a missing figure, fail), and the clean-clone CI run C2
     - done: C2, S3

Round 3: the new order of work
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R3-1: the ``spec:saving`` entry of the opened limiter gate would be written only if it
       catches. A short floating stub holds the limiter off and the saving rises, so with no
       entry every fault reads caught and the saving row is judged on no landing
     - medium
     - The entry is written in every case. If its run shows no failure, it stays on
       ``signoff/pending`` as a listed miss (``dtcomp:faults:`` and its name) with that run
       named
     - the fault run of the opened limiter gate, which comes with the first layout of dtcomp
       and dtcomp_conv, its timed sign-off run and its three layout faults
     - done: the entry is written and listed as a miss with runs L3 and L4
   * - R3-2: with the faults planned after the layout that they test, the block's 25-min run
       would be timed without the halved-W fault's 40 ss samples (about 400 s on a one-core
       share) and the other rebuilds, and the later fault work would take CI to about 52 min
     - medium
     - The halved input device, the opened limiter gate (both entries) and the ring gap come
       with the block's layout. The deleted ring and the deleted dummies come with the layout
       check
     - the first layout of dtcomp and dtcomp_conv, with its timed sign-off run and its three
       layout faults
     - done: L3, timed with its faults in L5
   * - R3-3: the rule for round 2's point left out the area row. The best budget was
       589.5 um2 before the p-implant grew, and every knob that buys the 0.35 ns needed at ss
       adds area, so a redraw can lose the row that the first layout met
     - high
     - The chosen point must also have a predicted box of at most 600 um2, the first layout's
       box plus the change in its parts' boxes at the new sizes, and the redraw confirms it
     - S6: the kept point's predicted box is 597.76 um2; BX1: the prediction equals the
       drawn box at 16 of 17 points and found the limiters drawn through the ring at the 17th,
       now mended; L10 and L11: the area row reads 597.76 um2 on both redraws
     - done: S6, BX1, L10, L11
   * - R3-4: derating the regeneration by the latch's ratio and the rest by the whole block's
       ratio counts the latch twice, and gives 3.51 ns at ss for a layout whose extracted delay
       is about 3.05 ns
     - high
     - The delay is split at the dV0 crossing on the schematic and on the first layout, and
       each part is derated by its own ratio
     - FL1: the derating applied to the first layout's schematic gives its extracted delay
       within -0.5, -2.4 and +2.6 % at tt, ss and ff, held within 5 % by
       ``tests/py/test_front.py``
     - done: FL1
   * - R3-5: two passages of *megro: architecture* were stale. Section 3.1 still had round 2
       settle the window before the layout, and section 4.1 still had typed sizes and
       ``build/sizing.json``
     - low
     - Both passages are rewritten to the committed ``sizing/sizes.json`` and the new order
       of work. The project's own pages that named ``build/sizing.json`` now name
       ``sizing/sizes.json``
     - the check of round 2's report, with round 2 of the sizing study on the extracted block
     - open

Repairs of the project's own checks
-----------------------------------

Each case below is a one-line change to a check that every test passed. Each now has a test
that fails on the changed code, seen in a scratch copy of the tree, and passes on the product.

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - The tran testbench reports the last or the first period's delay in place of the
       greatest, or misses one wrong or undecided period of nine, and its stand-in
       comparator passes, because it has one delay and one sense in every period
     - medium
     - The stand-in takes one slow period (first or last) and one stray period (wrong sign,
       or no decision). No fix of the testbench was needed
     - ``test_delay_is_the_slowest_period``, ``test_a_stray_period_is_counted`` and the
       cases ``wrong_once`` and ``undecided_twice`` of
       ``test_no_figure_from_a_bench_that_cannot_judge`` in ``tests/py/test_tran_bench.py``
     - done: T3
   * - The offset testbench's bracket is checked on its positive end only: an offset just
       past -VDD/4 prints the bracket's edge
     - medium
     - A stand-in just inside and one just outside -VDD/4. No fix was needed
     - ``inside_negative`` and ``outside_negative`` in ``tests/py/test_offset_bench.py``
     - done: T3
   * - A doubled delay model, or a halved predicted saving or gain, stays inside the band of
       0.5 to 2 that the model-against-bench tests held
     - medium
     - Each model is computed again from the inputs that the study recorded, and its ratio to
       the bench must stay within 0.7 to 1.4 of the ratio recorded with run S3
     - ``tests/py/test_study.py``, the three model-against-bench tests
     - done: T3
   * - ``make mc N=500`` with its last 40 sample folders missing is reported from 460 samples;
       a swapped verdict and a "samples 1 to 40" row from the last 40 pass
     - high
     - ``sizing/mc_report.py`` takes the count asked for (``--samples``, which ``make mc``
       passes) and refuses a run with a sample missing or one past the count
     - ``tests/py/test_mc_report.py``
     - done: T3
   * - The area budget's tests compare the script with its own output, so a one-finger error,
       a wrong packing in the shared ring or a doubled routing allowance passes, and an
       off-grid size of an estimated device is taken without a word
     - medium
     - Boxes of ``latch_inputs``, ``o1_resets`` and ``shared_n`` and the routing allowance of
       one floorplan are worked out in the test from the fingers and the rules of
       ``megro/rules.tcl``. The budget names the sizes file and key of an off-grid finger, and
       works out every finger before it draws a cell
     - ``tests/py/test_area_budget.py``
     - done: T3
   * - Untested limits: ``latch_gain``'s bracket edge, ``read_vth``'s 2 % current tolerance
       and its ``cc <= 0`` check, ``latch_sigma_limit``'s range, ``predicted_saving`` with a
       negative share, ``pick_tail``'s 0.15 aim, ``reference_finger``'s 1 % and the mirror
       bench's ratio, ``model_bins``' corners-differ check, ``avt`` with jobs below 1 or a
       size of zero, and megro's bad cell names and odd option counts
     - medium
     - A test on each side of each limit. ``predicted_saving`` took NaN and inf and ``avt``
       took a NaN size; both now refuse them
     - ``tests/py/test_core.py``, ``test_devices.py``, ``test_models.py``,
       ``test_mirror_bench.py``, ``test_model_bins.py``, ``test_avt.py``;
       ``tests/tcl/bad_input.test``
     - done: T3
   * - ``xschem/check_netlist.py`` passes two subcircuits that place only each other, and a
       repeated ``.subckt`` whose names differ in case only
     - medium
     - The checker walks the hierarchy down from the block, and compares names without case
       as SPICE does
     - ``tests/py/test_schematics.py``, the garbled netlists and the empty ones
     - done: T3
   * - ``tests/py/test_avt.py`` counted m in the Avt area, while ``sizing/avt.py`` said that a
       pair with m > 1 reads one instance's sigma
     - low
     - The kit's mismatch divides by the root of ``l * w * mult``, and ``m=`` leaves ``mult``
       at 1: seeds 1 and 2 gave the same offset with m = 1 and m = 4. The area now leaves m
       out, as the comment says. The study calls ``avt`` with m = 1 only, so no figure moves
     - ``test_avt_counts_fingers_but_not_m_in_the_area`` in ``tests/py/test_avt.py``
     - done: T3

Repairs of the sizes file's readers
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - The three readers of ``sizing/sizes.json`` disagree, and several bad files are drawn or
       netlisted: ``in_w`` as the text ``"4"`` draws ``pair_p`` at 4 um; ``in_fingers`` of
       0, 2.5, or 8 against a pattern of 16 fingers a device; an unknown key ``in_W``;
       ``in_w`` given twice; a JSON list of even length read as an object by Magic; a
       byte-order mark; ``in_l`` 0.1 on ``pfet_01v8_lvt`` and ``rst_w`` 1.003 written into
       the schematics; ``inv_p_w`` 1e4 budgeted at 31917 um2 with exit 0 and no word of the
       row; a file that cannot be read gives a traceback; ``pair_p.dev`` ``nfet_01v8_lvt``
       writes a ringless ``pair_p`` before the ring refuses it
     - high
     - One check, ``python3 -m sizing.sizes check`` (``make sizes-check``), which every reader
       runs before it uses a value: ``sizes.load`` in Python, ``make gds`` and ``make budget``
       before Magic starts, and megro's reader in Magic once for each content of the file. It
       refuses unknown, repeated and missing keys, sizes that are not JSON numbers, counts
       that are not whole, a size or drawn finger off the grid or outside the device's W and L
       limits that megro's options apply (read from ``megro/devices.tcl`` through tclsh), a
       finger count that the pattern does not draw, another input device, and a file that is
       unreadable, not UTF-8, marked with a byte-order mark, or not an object. The budget has
       a make target and its last line says whether the least total is within the row
     - every case of ``tests/cases/sizes/`` at each reader in ``tests/py/test_sizes.py``
       (the check, ``make netlist``, ``make gds``, ``make budget`` and megro's reader in one
       Magic session; the unreadable file is read as the user nobody), each bound on both
       sides; the verdict line in ``tests/py/test_area_budget.py``
     - done: T4, C4
   * - The README's example lines, typed in the project's root, overwrote the library's
       ringed cells ``build/mag/tailm.*`` and ``lat.*``, after which the library's DRC and LVS
       failed
     - medium
     - The library's cells are built into ``build/lib/``, where ``signoff/megro.toml`` reads
       them, and a user's typed cells go to ``build/`` as before. The README shows the five
       example lines
     - ``tests/py/test_readme_lines.py`` types the README's lines in the project's root and
       finds every file of ``build/lib/`` unchanged
     - done: T4, C4

Repairs of the block's floorplan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - Limiters longer than the tail were drawn through the n-tap ring: at ``lim_l`` 0.5 um
       the limiters are 14.87 um wide inside a ring whose outer edge stands at 7.0 um from
       the axis, and Magic's DRC finds metal and local interconnect errors. The rings took
       their half width from the input pair, the tail, the latch inputs and the device row,
       but not from the limiters
     - medium
     - The rings now take the limiters' width too, so that every point of round 2's front is
       drawn legal and its predicted box is that of a legal block
     - BX1 found it; ``tests/tcl/block.test`` (``block-long-limiters``) draws the block at
       ``lim_l`` 0.5 um and holds the limiters inside the n-tap ring
     - done: BX1, T5

Repairs at the crossings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - Extracted ``dtcomp`` at tt, -40 C, 1.08 V decides after CLK falls; crossings ran on
       the schematic only
     - high
     - None within the area row: three attempts
     - CR1; listed miss in ``tests/py/test_crossings.py``
     - open, listed

Repairs of the documents
------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - Documents called OUTP and OUTN low in reset, gave the ss delay of an alternating input
       only, and gave energy and saving without their ideal input sources
     - low
     - The pin tables and rows say what the extracted block does
     - none, documents only
     - done
