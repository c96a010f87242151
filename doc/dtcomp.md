# dtcomp: layout and extracted figures

`dtcomp` is the tail-limited double-tail comparator, and `dtcomp_conv` its reference with the
conventional tail. `megro::block dtcomp -tail limited` and `-tail conventional` draw both from
`sizing/sizes.json` by one code path, so the two layouts differ only in the tail. You build
them with `make gds BLOCK=dtcomp` and judge them with `signoff run signoff/dtcomp.toml`, which
extracts both layouts and runs every row of the specification on the extracted netlists.

## Floorplan

The block's bounding box is 597.76 um2 (signoff's figure `dtcomp.area_um2`, run L3). The p devices stand
in one n-well with one n-tap ring, above the n devices in one p-tap ring. From the top:

| part | cell | placed |
|---|---|---|
| input pair M3, M4 | `dtcomp_input` (the library's `pair_p_row`, without its ring) | on the axis |
| tail M5 | `dtcomp_tail` (16 fingers), `dtcomp_conv_tail` (8 fingers) | on the axis |
| limiters M14, M15 | `dtcomp_limiters` (8 fingers each); left empty in `dtcomp_conv` | on the axis |
| latch resets, clock and output inverters, p side | `dtcomp_reset_p`, `dtcomp_clock_p`, `dtcomp_output_p` | one row, in mirror pairs |
| clock and output inverters, n side, and the O1 resets M6, M7 | `dtcomp_clock_n`, `dtcomp_output_n`, `dtcomp_reset_n` | beside the latch, under their p partners |
| latch | `dtcomp_latch` (`megro::xlatch` at the study's latch sizes) | on the axis |
| latch inputs | `dtcomp_latch_inputs` | on the axis |

The input pair is the study's pattern folded into one row (`ABBAABBA` of 14.08 um fingers in
place of `ABBAABBA/BAABBAAB` of 7.04 um), which keeps each device's width and gate area. It is
signed off as the library cell `pair_p_row` with its own offset, drain-capacitance and sigma
rows (*megro library cells*).

Every signal runs on a metal 4 lane and crosses on metal 3, and each lane lands on a part's
metal 2 bus through a via stack. O1P and O1M run on lanes of equal length, and every clock
route has its mirror image about the axis, CLKB nearest the O1 lanes on both sides, so that
the clock edges couple into both sides alike. CS runs on the axis. The supplies reach the
rings' sides on metal 2. INP and INN leave at the top edge, OUTP, OUTN and CLK at the bottom
edge, and VDD and VSS are labelled on the rings' metal 1.

Four placements were drawn before the area row was met:

| placement | change | area, um2 |
|---|---|---|
| P1, commit d33a7e4 | n devices in a row under the p row, two tracks under the limiters and two above the latch | 770 |
| P2 | the O1 resets under the latch resets, rows 0.45 um apart | 692.66 |
| P3 | the n devices beside the latch | 630.45 |
| P4, commit efa3fab | the tracks between the two rings, lanes 0.34 um wide | 597.76 |

## Figures after extraction

Run L3 (`signoff run signoff/dtcomp.toml` on the working tree of commit dc15a1f, 8 cores):

| row | tt | ss | ff | limit | schematic |
|---|---|---|---|---|---|
| offset sigma, 40 samples, mV | 2.41 | 2.45 | 2.37 | 3 | 1.88, 1.91, 1.83 |
| offset mean, mV | 0.28 | 0.28 | 0.29 | | |
| offset agreement, worst sample, mV | 0.2 | 1.8 | 0.2 | 0.5 | 0.2 |
| delay, ns | 2.61 | none | 1.51 | 3 | 1.36, 2.47, 0.81 |
| energy, fJ | 453 | none | 552 | 200 | 262, 209, 315 |
| saving, % | 23.6 | none | 28.2 | 15 | 32.7, 26.4, 39.1 |
| energy model ratio | 0.583 | none | 0.657 | 0.7 to 1.4 | 0.696, 0.588, 0.762 |
| area, um2 | | 597.76 | | 600 | |

At ss the first period is still undecided at the end of evaluation (0.47 V of the 0.54 V that
the testbench needs), so the tran testbench prints no figure there, and the late decisions
carry into the next period, so that 21 of the 40 ss samples of the offset testbench disagree
by more than 0.5 mV. The cause is the capacitance on O1. Extraction puts 37.2 fF of wiring on
O1P and on O1M, 16.2 fF of each to CS between the input pair's 14.08 um drain and source
strips, and the tran testbench reads 72.9 fF on O1 at tt against 47.9 to 53.6 fF on the
schematic. The rows missed after extraction stand in `signoff/pending` with these figures.

Run L7 reran the ss tran deck of L3 in ngspice with chosen wiring capacitors (the `C` lines of
the extracted netlists) deleted, the devices kept as extracted:

| left out | delay at ss, ns | energy at ss, fJ | saving at ss, % |
|---|---|---|---|
| nothing | none (period 1 undecided) | none | none |
| every wiring capacitor | 3.03 | 233 | 26.9 |
| those of O1P, O1M, CS and T | 3.91 | 278 | 23.4 |
| those of LP, LM, SP and SM | 4.07 | 329 | 18.1 |
| those of OUTP and OUTN | 4.67 | 347 | 17.3 |

The wiring on O1 and CS and the wiring on the latch's nodes each cost about a nanosecond at ss,
and the devices as extracted (their drain and source areas and perimeters) cost 0.56 ns over
the schematic's 2.47 ns. Writing pd and ps as the schematic has them (0.29 um) in place of
the extracted W + 0.29 um moves the first period's decision only from 0.47 to 0.55 V at the end
of evaluation, a delay of 4.88 ns.

The first placement (run L2) had its clock routes on one side only, and its extracted block
showed a mean offset of -1.17 mV at tt, so that at Vid = 1 mV it decided the same way in every
period. The mirrored routes of P4 bring the mean to 0.28 mV.

## Faults

| fault | patch | entry fails | run L3 |
|---|---|---|---|
| `halve_input_w` | `tests/faults/halve_input_w.patch`: M4 at half width in the layout and the schematic | `spec:offset_ss` | caught |
| `open_limiter_gate` | `tests/faults/open_limiter_gate.patch`: M15's gate cut where its route leaves O1P | `lvs` | caught |
| `open_limiter_gate_saving` | the same patch | `spec:saving` | listed miss |
| `ring_gap` | `tests/faults/ring_gap.patch`: a 0.2 um gap in the p-tap ring | `drc` | caught |

The saving entry can catch nothing while the saving row has no figure at ss without the fault,
so it stands in `signoff/pending` as `dtcomp:faults:open_limiter_gate_saving`. On a copy with
the patch (run L4) the block decides -1.2 V in all nine periods at tt, so the saving row would
read no figure at tt, where the block reads 23.6 %.

## Times

| run | cores | time |
|---|---|---|
| L6: ngspice alone on the deck of one ss sample of the offset testbench, written by the sign-off run of `make test` on the working tree of commit dc15a1f, under `taskset -c 7` | 1 | 5.1 s |
| L6: `signoff sim signoff/dtcomp.toml offset --corner ss --samples 2 -j 1`, extraction included, under `taskset -c 7` | 1 | 10.0 s |
| L5: `signoff run signoff/dtcomp.toml` with its four fault entries, commit dc15a1f, under `taskset -c 0,1` | 2 | 496 s |
| L3: the same on 8 cores shared with other runs | 8 | 215 s |
| C5: `.ci/run` on a clean clone of commit 442e792, empty HOME, under `taskset -c 0,1`, while a sizing study ran on the other six cores | 2 | 1265 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 357 s |
| of which its four fault entries | 2 | 170 s |
| of which `make sizing-check` | 2 | 100 s |
| of which the Python tests (662), two files at a time | 2 | 193 s |

One extracted offset sample takes 5.1 s on one core, within its 10 s, and CI takes 21 minutes on 2 cores, within its 45.
