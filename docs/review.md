# megro: review table

The project's own table of the findings of *megro: design review of the plan*, each with the test or
run that covers it and its status. Issue numbers follow the order of work in *megro: architecture*,
section 10: step 1 is issue 2, the sizing study (step 2) issue 3, `mirror` and `xlatch` (step 3)
issue 4; later steps are not filed yet. A status changes to done only with the run that shows it.

## Design review of the plan

| finding | what covers it | status |
|---|---|---|
| L1, O3, B2: offset window too narrow for the planted halved input device | the `[[fault]]` entry `tests/faults/halve_input_w.patch` with `fails = "spec:offset_ss"` in `signoff/dtcomp.toml`, check `faults` of `signoff run signoff/dtcomp.toml`; it needs the offset bench `benches/offset.sp` (bisection over +-VDD/4, 20-period ramp) | open: not filed yet, architecture section 10 step 6 (the bench: step 4) |
| L2: Magic exits 0 after a Tcl error | `tests/tcl/bad_input.test` (each bad option fails with a message naming the problem and writes no file) and `tests/tcl/exit_code.test` (the entry point `megro/run.tcl` exits non-zero on a bad script, a missing one or none, 0 on a good one), run by `magic -dnull -noconsole tests/tcl/all.tcl` (`make test-tcl`); `make gds` deletes the block's cells before Magic runs; a layout over the 50 KB bound is refused and leaves the old files (`tests/tcl/size.test`) | done: 54 passed, 0 failed in `make test-tcl` on commit 17789f8 |
| O1, L3: the opened limiter gate may not break the saving row | the run of the copy patched with `tests/faults/open_limiter_gate.patch` (entries `lvs` and `spec:saving` in `signoff/dtcomp.toml`), named here when made; a listed miss on `signoff/pending` if that run shows no failure | open: not filed yet, architecture section 10 step 6 |
| O2, B3: energy-model row out of 0.7..1.4 with a single-bias C | row `energy_model` (`tran.model_ratio`) of `signoff/dtcomp.toml`, C from the C(v) sweep on O1; first on the schematic at tt, ss and ff in the sizing study's energy model | open: issue 3 (schematic), not filed yet, architecture section 10 steps 4 and 5 (bench, extracted) |
| O4: one-finger ABBA puts both row ends and dummies on A's drain | `megro::pair` draws a letter as two fingers around its drain, rows end on the source, dummies on the source; rows `pair_n_sys` and `pair_p_sys` of `signoff/megro.toml` (offset of the extracted layout with no mismatch, bench `pair`), and, since a DC bench cannot see a drain's capacitance, rows `pair_n_dcd` and `pair_p_dcd` (C(DA) - C(DB) within 0.03 fF, bench `pair_cap`) | done: run R1 of `docs/megro.md` (`signoff run signoff/megro.toml`, commit 17789f8): -0.035 and -0.0002 mV, -0.015 and +0.011 fF |
| O5: `package require megro` fails with `-rcfile` | `tests/tcl/user_lines.test`: the user's lines as typed, on the standard input of `magic -dnull -noconsole` started in the project root, `TCLLIBPATH` removed | done: passed in `make test-tcl` on commit 17789f8 |
| L4: supply floor and saving move with the limiter's abs(Vthp) | the sizing study's floor and headroom table per corner, with the crossings ss/-40 C and ff/85 C as information, and its pytest against a hand calculation (`brief:sizing:floor`) | open: issue 3 |
| L5, B1: CI time on 2 cores | times recorded in docs with their runs: one offset sample <= 15 s, one noise corner <= 5 min, `.ci/run` <= 100 min on 2 cores with the faults | open: not filed yet, architecture section 10 steps 4, 6 and 8 |
| B4, O (below the cut): narrow ss delay / ff energy window, headroom at ss, t0 of the reference | the sizing study's delay model (t0 re-derived) and headroom check, against the `tran` bench on the schematic at Vid = 1 mV, with about 15 % margin on rows `delay` (ss) and `energy` (ff) | open: issue 3 |
| B5: latch topology unstated | `megro::xlatch` with its NMOS sources brought out, the O1-gated NMOS in series in the dtcomp schematic; rows `energy` and `saving` of `signoff/dtcomp.toml` | open: issue 4 (xlatch), not filed yet, architecture section 10 step 4 (schematic) |
| L (below the cut): subcells of the two tails overwrite each other; sizes under the model bins | subcell prefix: both cells built by `megro::block` in one run and compared by `lvs`; model bins: the cases L 0.345 (`pfet_01v8_lvt`) and W 0.415 (`nfet_01v8_lvt`) in `tests/tcl/bad_input.test` | subcell prefix open: not filed yet, architecture section 10 step 5; model bins done: the cases pass in `make test-tcl` on commit 17789f8 (W is also held to the transistor width rule difftap.2, 0.42 um, where a model bin goes lower) |
| O (below the cut): one CLK source shared by both blocks | `benches/tran.sp` with a CLK source per block, printing `energy_fj` and `energy_conv_fj` apart | open: not filed yet, architecture section 10 step 4 |

## Second review of the plan (issue 6)

| case | held | what covers it | status |
|---|---|---|---|
| 1: the kickback bench sets no Vid, so symmetry alone can pass the row | held: with no mismatch the block and its two equal 5 kOhm sources are mirror images, so at Vid = 0 both inputs are kicked alike and the differential kick cancels; at 1 mV it is only what a 1 mV imbalance makes. The row limits the difference, so such a bench reads near zero whatever the block does with a large input difference. | the rule is written into the `kick` bench's description in `signoff/dtcomp.toml`: Vid set explicitly, both signs of 1 mV and of the largest input difference the column will present, worst peak printed; it becomes a case of the project's own configuration when the kick bench is built | not built yet |
