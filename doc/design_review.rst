Design review table
===================

Each finding of *megro: design review of the plan*, of the second review of the plan, and
of the repairs found since, with the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status. A status reads done only with the run
that shows it.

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
       ``signoff/dtcomp.toml`` comes with the faults
     - bench done on the schematic: B3; fault not filed yet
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
     - the run of the copy patched with ``tests/faults/open_limiter_gate.patch``
     - open: not filed yet (needs the layout)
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
