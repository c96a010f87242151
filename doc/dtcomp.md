# dtcomp datasheet

`dtcomp` is the tail-limited double-tail comparator, and `dtcomp_conv` its reference with the
conventional tail. `megro::block dtcomp -tail limited` and `-tail conventional` draw both from
`sizing/sizes.json` by one code path, so the two layouts differ only in the tail. You build
them with `make gds BLOCK=dtcomp` and judge them with `signoff run signoff/dtcomp.toml`, which
extracts both layouts and runs every row of the specification on the extracted netlists. The
rows that the extracted block misses stand in `signoff/pending` with their figures.

![dtcomp layout](dtcomp_layout.png)

The picture is drawn by `make picture BLOCK=dtcomp` (`views/picture.py`) from the GDS that
`make gds BLOCK=dtcomp` writes.

## Pins

| pin | edge | layer | function |
|---|---|---|---|
| VDD | left, on the n-tap ring | metal 1 | supply, 1.2 V nominal |
| VSS | left, on the p-tap ring | metal 1 | ground |
| CLK | bottom | metal 4 | high evaluates, low resets |
| INP, INN | top | metal 4 | inputs at Vcm = 0.6 V |
| OUTP, OUTN | bottom | metal 4 | the winning side rises in evaluation and falls again during reset, at ss only near the end of the reset phase |

The inner nets O1P, O1M, CS, CLKB, CLKD, LP, LM, SP, SM and (in `dtcomp`) T are labelled in
the top cell, so that a testbench can probe them.

## Schematic against extracted

The block is drawn at the point that round 2 of the sizing study keeps, round 1's sizes
(*Sizing study*, Round 2, run S6), so it is the first layout, on which round 2 is calibrated.
The schematic figures are run K1 (`signoff sim signoff/dtcomp.toml tran --schematic` and
`offset --schematic --samples 40` on commit 9d46698, after the sizing study's run S4). The
extracted figures are run L8 (`signoff run signoff/dtcomp.toml` on commit 0e1c76c, 8 cores),
and run L11, the same on commit a1ee5aa after the clock inverters were drawn as cells of their
own, reads every one of them again.

| figure | tt, sch. | tt, ext. | ratio | ss, sch. | ss, ext. | ratio | ff, sch. | ff, ext. | ratio |
|---|---|---|---|---|---|---|---|---|---|
| delay, ns | 1.363 | 2.598 | 1.91 | 2.482 | none | | 0.816 | 1.506 | 1.85 |
| energy, fJ | 263.5 | 452.8 | 1.72 | 209.6 | none | | 315.8 | 551.2 | 1.75 |
| saving, % | 32.7 | 23.6 | 0.72 | 26.5 | none | | 39.1 | 28.2 | 0.72 |
| energy model ratio | 0.696 | 0.583 | 0.84 | 0.588 | none | | 0.762 | 0.657 | 0.86 |
| offset sigma, 40 samples, mV | 1.874 | 2.408 | 1.28 | 1.915 | 2.448 | 1.28 | 1.836 | 2.372 | 1.29 |
| offset mean, mV | 0.21 | 0.28 | | 0.21 | 0.27 | | 0.20 | 0.29 | |
| offset agreement, worst sample, mV | 0.2 | 0.2 | | 0.2 | 1.8 | | 0.2 | 0.2 | |

The limits are 3 ns, 200 fJ, 15 %, 0.7 to 1.4, 3 mV and 0.5 mV. At ss the extracted block's
first period is still undecided when the testbench samples it (0.47 V of the 0.54 V needed), so
the tran testbench prints nothing there. Rerun with the testbench's check of wrong periods
left out (run L9, ngspice on a copy of L8's ss deck), the ss figures read a delay of 4.93 ns
(the first period, which crosses VDD/2 after the sample), an energy of 355.3 fJ, a saving of
17.0 % and an energy model ratio of 0.412. With the input held at +1 mV, every second period at
ss decides only after CLK falls.

The energy and saving figures hold for inputs driven from a low-impedance source, as in the
tran testbench. With 5 kOhm in series with each input, the saving misses 15 % at ff, 85 C,
1.08 V and sits at its limit at ss.

The extracted block is about 1.9 times as slow as its schematic and takes 1.7 times its
energy. Run L7 below traces both to the wiring on O1, CS and the latch's nodes. At ss the O1
resets also fall behind: O1 still stands at 0.83 V a nanosecond into reset, so the latch
starts each evaluation 15 to 29 mV apart (run D3 of the tran testbench's split, below). This
memory is what the ramp and the bisection of the offset testbench disagree on at ss.

### Round 2's attempt at X = 5 um

Run S5 of the sizing study, before the library's latch budget was one of its rules, chose
round 1's sizes with a tail of X = 5 um, latch inputs of 8 um and CK2 at its least width
(*Sizing study*, Round 2, The point). The block was drawn at that point and judged. The
schematic figures are run FL2 (`python3 -m sizing.first_layout` on a built tree of commit
6a07e19, which runs `signoff sim signoff/dtcomp.toml tran` on the schematic and on the
extracted block at each corner), and the offset's are S5's 500 samples. The extracted figures
are run L10 (`signoff run signoff/dtcomp.toml` on commit 6a07e19, 2 cores); FL2's extracted
tran figures at tt and ff are L10's to the last digit.

| figure | tt, sch. | tt, ext. | ratio | ss, sch. | ss, ext. | ratio | ff, sch. | ff, ext. | ratio |
|---|---|---|---|---|---|---|---|---|---|
| delay, ns | 1.542 | 2.830 | 1.84 | 2.815 | none | | 0.916 | 1.622 | 1.77 |
| energy, fJ | 245.9 | 424.2 | 1.72 | 194.2 | none | | 295.7 | 521.8 | 1.76 |
| saving, % | 38.2 | 27.5 | 0.72 | 32.0 | none | | 44.2 | 32.3 | 0.73 |
| energy model ratio | 0.831 | 0.677 | 0.81 | 0.711 | none | | 0.885 | 0.763 | 0.86 |
| offset sigma, mV (500 sch., 40 ext. samples) | 2.141 | 1.859 | | 2.182 | 1.985 | | 2.097 | 1.822 | |
| offset mean, mV | -0.09 | -0.26 | | -0.10 | -0.04 | | -0.09 | -0.24 | |
| offset agreement, worst sample, mV | 0.2 | 0.2 | | 0.2 | 1.8 | | 0.2 | 0.2 | |

At ss the extracted block leaves 5 of its 9 periods wrong or undecided when the testbench
samples them, so the tran testbench prints nothing there. Rerun with the testbench's check of
wrong periods left out (FL2, ngspice on a copy of the ss deck), the ss figures read a delay of
5.48 ns, an energy of 324.5 fJ, a saving of 19.4 % and an energy model ratio of 0.440. Round 2
predicted this: its derating of the schematic's split by the first layout's ratios gives 2.92,
5.44 and 1.73 ns at tt, ss and ff, within +3.1, -0.9 and +6.6 % of FL2's extracted delays.
No point of round 2's front within the area row and its pair's offset comes under 4.76 ns at ss
once derated, so the ss corner cannot decide within its 5 ns of evaluation at any of them.

Against the first layout, the point takes 28.6 fJ less at tt and 29.4 fJ less at ff after
extraction, meets the energy model row at ff, and reads a lower extracted offset sigma. At ss it
leaves four more periods undecided, and 27 of its 40 offset samples disagree there against 21.
Its schematic delay at ss, 2.815 ns, leaves the library's latch `lat` a time constant of about
220 ps, under the 311 ps that the extracted `lat` reads, so the study does not keep it.

## The split delay

The tran testbench splits each period's delay where |V(LP) - V(LM)| last rises through
dV0 = 20 mV, the study's dV0 at tt. `t_dv0_ns` runs from CLK's edge to that instant and
`t_regen_ns` from there to the outputs' VDD/2, each the slowest of the nine periods.

| corner | run | t_dv0, ns | t_regen, ns | delay, ns |
|---|---|---|---|---|
| tt | K1, schematic | 0.993 | 0.382 | 1.363 |
| tt | L8, extracted | 1.815 | 0.819 | 2.598 |
| tt | ratio | 1.83 | 2.14 | 1.91 |
| ss | K1, schematic | 1.869 | 0.639 | 2.482 |
| ss | D3, extracted, periods 2 to 9 with Vid < 0 | 2.967 | 1.401 | 4.365 |
| ss | ratio | 1.59 | 2.19 | 1.76 |
| ff | K1, schematic | 0.566 | 0.256 | 0.816 |
| ff | L8, extracted | 1.030 | 0.489 | 1.506 |
| ff | ratio | 1.82 | 1.91 | 1.85 |

At round 2's attempt at X = 5 um (FL2, schematic and extracted on commit 6a07e19; at ss the
extracted split is the rerun's with the testbench's check left out, slowest periods included):

| corner | t_dv0 sch., ns | t_dv0 ext., ns | ratio | t_regen sch., ns | t_regen ext., ns | ratio |
|---|---|---|---|---|---|---|
| tt | 1.157 | 2.063 | 1.78 | 0.399 | 0.806 | 2.02 |
| ss | 2.171 | 3.983 | 1.83 | 0.671 | 3.494 | 5.21 |
| ff | 0.657 | 1.154 | 1.76 | 0.265 | 0.482 | 1.82 |

The part before dV0 keeps the first layout's ratio within 3 %, which is what round 2's
derating assumes. The extracted regeneration at ss, 3.49 ns, is that of a period whose latch
already stood apart at the start of evaluation, as in D3 below, so its ratio says nothing of the
latch.

The regeneration's ratio, 1.9 to 2.2, is that of the latch alone (*megro library cells*,
Latches: 2.01 at tt and 2.09 at ss for `lat`, falling to 1.41 and 1.40 for a latch eight times
as wide). Run D3 reran the ss deck of an extracted run on the layout before the latch's last
drawing change (commit 7845234), by ngspice with the testbench's check of wrong periods left
out. In its periods with Vid > 0 the latch already stands more than dV0 apart at the start of
evaluation, so only the periods with Vid < 0 give a clean split.

## The latch's time constant

The latch's regeneration time constant, schematic against extracted, from the latch bench of
*megro library cells* (Latches, runs LT1 and LT2), for `lat` at the study's widths and for
latches drawn by `megro::xlatch` at two, four and eight times them:

| cell | tt, sch., ps | tt, ext., ps | ratio | ss, sch., ps | ss, ext., ps | ratio | ff, sch., ps | ff, ext., ps | ratio |
|---|---|---|---|---|---|---|---|---|---|
| `lat` (the block's) | 59.0 | 118.9 | 2.01 | 148.7 | 311.3 | 2.09 | 27.0 | 54.5 | 2.01 |
| `lat_2x` | 51.8 | 87.1 | 1.68 | 113.8 | 197.8 | 1.74 | 27.2 | 45.8 | 1.68 |
| `lat_4x` | 46.3 | 68.7 | 1.49 | 95.0 | 142.7 | 1.50 | 24.6 | 37.2 | 1.51 |
| `lat_8x` | 42.9 | 60.6 | 1.41 | 86.4 | 120.7 | 1.40 | 23.6 | 34.7 | 1.47 |

The 2.1x of `lat` is the wiring capacitance on Q and QB. With every wiring capacitor deleted
from its extracted netlist, its tau comes within 5 % of the schematic's with the drains'
junctions added. Of the gap, the 1.66 fF between Q and QB carries 57 % at tt (a capacitor
between the two outputs counts twice in their difference), and the 2.0 fF from each output to
VDD, VSS and the latch's sources another 35 %. The wiring on each output only doubles from `lat`
to `lat_8x` while the devices' own capacitance grows 5.5 times, so the ratio falls with the
latch's size. `megro::xlatch` now joins each cross-coupling line to the gate bus beside it in
metal 2, which took the coupling between Q and QB from 1.66 to 1.53 fF and 2 % off `lat`'s tau.
The rest lies at the rules' least spacing, and wider channels made the tau worse.

## End level of O1

| corner | run | O1 at the end of evaluation, V | VDD - abs(Vthp), V | margin, mV |
|---|---|---|---|---|
| tt | K1, schematic | 0.907 | 0.932 | -25.4 |
| tt | L8, extracted | 0.925 | 0.932 | -6.8 |
| ss | K1, schematic | 0.800 | 0.805 | -5.9 |
| ss | L9, extracted | 0.767 | 0.805 | -38.5 |
| ff | K1, schematic | 0.995 | 1.034 | -38.7 |
| ff | L8, extracted | 1.018 | 1.034 | -15.8 |
| tt | FL2, schematic, X = 5 um | 0.884 | 0.932 | -48.0 |
| tt | L10, extracted, X = 5 um | 0.894 | 0.932 | -38.2 |
| ss | FL2, schematic, X = 5 um | 0.754 | 0.805 | -51.2 |
| ss | FL2, extracted, X = 5 um, check left out | 0.689 | 0.805 | -116.9 |
| ff | FL2, schematic, X = 5 um | 0.979 | 1.034 | -55.3 |
| ff | L10, extracted, X = 5 um | 1.004 | 1.034 | -30.3 |

O1 stops below VDD - abs(Vthp) at every corner, because the limiters are in subthreshold by
then and CLK falls before O1 gets there. On its own that would raise the energy model's ratio.
What holds the ratio under 0.7 is the limiters' own charge, which `dtcomp_conv` never pays
(*Sizing study*, Attempts on the energy model row). Round 2's attempt at X = 5 um stops O1
lower still and takes the limiters' charge down with their width, so its extracted ratio reads
0.677 at tt and 0.763 at ff.

## Capacitance balance

Run K3 (`signoff sim signoff/dtcomp.toml balance`, on the layout of L8) holds O1P, O1M, LP and
LM at VDD/2 with the block in evaluation and reads each net's capacitance by a 1 MHz AC source:

| corner | O1P, fF | O1M, fF | O1P - O1M, % | LP, fF | LM, fF | LP - LM, % |
|---|---|---|---|---|---|---|
| tt | 84.03 | 84.09 | -0.065 | 32.27 | 32.40 | -0.39 |
| ss | 83.49 | 83.54 | -0.064 | 13.45 | 13.42 | 0.24 |
| ff | 84.31 | 84.37 | -0.066 | 25.14 | 25.17 | -0.11 |

Both pairs stay within the layout's aim of 0.5 %. As a second method, the extracted netlist's
wiring capacitors sum to 37.20 fF on O1P and 37.23 fF on O1M, a difference of -0.04 fF against
the -0.055 fF that the AC source reads at tt.

## Floorplan

The block's bounding box is 597.76 um2 (signoff's figure `dtcomp.area_um2`, runs L3 and L8
on the first layout, L11 on the present one, and L10 on round 2's attempt at X = 5 um, whose
narrower tail gives back the height that its wider latch inputs take). The p devices stand
in one n-well with one n-tap ring, above the n devices in one p-tap ring. From the top:

| part | cell | placed |
|---|---|---|
| input pair M3, M4 | `dtcomp_input` (the library's `pair_p_row`, without its ring) | on the axis |
| tail M5 | `dtcomp_tail` (16 fingers), `dtcomp_conv_tail` (8 fingers) | on the axis |
| limiters M14, M15 | `dtcomp_limiters` (8 fingers each); left empty in `dtcomp_conv` | on the axis |
| latch resets, clock and output inverters, p side | `dtcomp_reset_p`, `dtcomp_clock1_p` (CK1, left), `dtcomp_clock2_p` (CK2, right), `dtcomp_output_p` | one row, in mirror pairs |
| clock and output inverters, n side, and the O1 resets M6, M7 | `dtcomp_clock1_n`, `dtcomp_clock2_n`, `dtcomp_output_n`, `dtcomp_reset_n` | beside the latch, under their p partners |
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

## Where the extracted block loses

The first extracted run of the present placement, L3 (`signoff run signoff/dtcomp.toml` on the
working tree of commit dc15a1f, before the latch's last drawing change), read the figures of L8
to within 0.5 %. Extraction puts 37.2 fF of wiring on O1P and on O1M, 16.2 fF of each to CS
between the input pair's 14.08 um drain and source strips, and 61.7 fF on CS, and the tran
testbench reads 72.9 fF on O1 at tt against 47.9 to 53.6 fF on the schematic.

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

| fault | patch | entry fails | run L3 | run L11 |
|---|---|---|---|---|
| `halve_input_w` | `tests/faults/halve_input_w.patch`: M4 at half width in the layout and the schematic | `spec:offset_ss` | caught | caught |
| `open_limiter_gate` | `tests/faults/open_limiter_gate.patch`: M15's gate cut where its route leaves O1P | `lvs` | caught | caught |
| `open_limiter_gate_saving` | the same patch | `spec:saving` | listed miss | listed miss |
| `ring_gap` | `tests/faults/ring_gap.patch`: a 0.2 um gap in the p-tap ring | `drc` | caught | caught |

Run L10, on round 2's attempt at X = 5 um, caught the same three and listed the same miss.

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
| L8: the same on commit 0e1c76c, with the tran testbench's split, 8 cores shared with other runs | 8 | 269 s |
| L10: the same on commit 6a07e19, round 2's attempt at X = 5 um, `-j 2` while the sizing study ran on six cores | 2 | 599 s |
| of which the spec group | 2 | 343 s |
| of which its four fault entries | 2 | 256 s |
| L11: the same on commit a1ee5aa, the kept point, `-j 4` while the library's sign-off ran with `-j 3` | 4 | 447 s |
| C5: `.ci/run` on a clean clone of commit 442e792, empty HOME, under `taskset -c 0,1`, while a sizing study ran on the other six cores | 2 | 1265 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 357 s |
| of which its four fault entries | 2 | 170 s |
| of which `make sizing-check` | 2 | 100 s |
| of which the Python tests (662), two files at a time | 2 | 193 s |
| C6: `.ci/run` on a clean clone of commit bca435f, empty HOME, under `taskset -c 0,1`, with the library's 25 cells, the balance bench and the split delay, while the Python tests ran on other cores for its first 5 minutes | 2 | 1354 s |
| of which `signoff run signoff/megro.toml`, spec group | 2 | 404 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 345 s |
| of which its four fault entries | 2 | 188 s |
| of which `make sizing-check` | 2 | 108 s |
| of which the Python tests (777), two files at a time | 2 | 286 s |
| C7: `.ci/run` on a clean clone of commit a530e69, empty HOME, under `taskset -c 0,1`, with round 2 of the study, its tests and the block at the kept point | 2 | 1316 s |
| of which `signoff run signoff/megro.toml`, spec group | 2 | 404 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 327 s |
| of which its four fault entries | 2 | 173 s |
| of which the Python tests (1036), two files at a time | 2 | 286 s |

One extracted offset sample takes 5.1 s on one core, within its 10 s, and CI takes 22 minutes on 2 cores (C7), within its 45.
