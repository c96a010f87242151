# megro library cells: figures

The library cells `pair_n`, `pair_p`, `pair_p_row`, `tailm` and `lat` of `blocks/megro.tcl`, and
the generator-coverage cells beside them. Limits are the project's own (`signoff/megro.toml`),
derived by the sizing study.

Runs named below:
- **R1**: `signoff run signoff/megro.toml` on commit 17789f8, 2026-12-25, 8 cores, 40 s:
  `SIGNOFF PASS megro`. Per-corner values from its `build/signoff/megro/spec/values.csv`.
- **R5**: the same on commit ed78574, with the thirteen cells below, 8 cores:
  `SIGNOFF PASS megro`. The seven cells of R1 are drawn alike and give the same figures.
- **R6**: the same on commit 45c25d9, with `pair_p` at the sizing study's size and the
  sigma rows binding, 8 cores: `SIGNOFF PASS megro`. `pair_n` is drawn as in R1 and R5 and
  gives the same figures.
- **R8**: `signoff run signoff/megro.toml --only drc,lvs,pex` on commit 92237df, 6 cores:
  the two mirror cells pass drc, lvs and pex beside the thirteen pairs.
- **R9**: `signoff run signoff/megro.toml` on commit 81fdb85 with the mirror bench and its four
  rows added in the working tree: `SIGNOFF PASS megro`, spec 11 of 11 items in 339 s.
- **R10**: `signoff sim` of the mirror bench at tt with no mismatch, on a copy of
  `signoff/megro.toml` with `parasitics = "c"`, same tree as R9.
- **R11**: `signoff run signoff/megro.toml` on commit 81fdb85 with the mirror bench, `megro::xlatch`,
  the latch cells and their two benches added in the working tree, 8 cores: `SIGNOFF PASS megro`,
  21 cells in drc, lvs and pex, spec 13 of 13 items in 215 s. The cells and rows of R9 give the
  same figures.
- **R12**: `signoff sim signoff/megro.toml latch --schematic`, same tree as R11.
- **R13**: `signoff run signoff/megro.toml` on the first layout of `lat`, in which the source
  buses of both rows ran between them and all four metal 3 tracks crossed the whole cell.
- **R14**: `signoff run` of a copy of `signoff/megro.toml` with `lat` and its two rows alone, on
  four placements of the metal 3 tracks of the present layout: the drain tracks 0.945, 1.575
  and 2.205 um off the axis with the gate tracks at 0.315 um, and 2.205 um with the gate tracks
  at 0.945 um.
- **L1**: `signoff run signoff/megro.toml` on the working tree with `pair_p_row`, its bench
  instances and its three rows added, 8 cores shared with a run of `signoff/dtcomp.toml`:
  `SIGNOFF PASS megro`, 22 cells in drc, lvs and pex, spec 16 of 16 items, 118 s. The other
  cells and rows give the figures of R1, R6, R9 and R11.
- **R7**: `tests/py/test_pelgrom.py` on commit 45c25d9 (`sizing.avt` on one 7.04 x 0.35 um
  finger pair of `pfet_01v8_lvt`, seeds 1 to 40).
- **R2**: `python3 -m sizing.avt --dev nfet_01v8_lvt --w 4 --l 0.5 --samples 40 --corner tt` and
  the same with `--dev pfet_01v8_lvt --w 2`, on the same commit (seeds 1 to 40).
- **R3**: `signoff sim signoff/megro.toml pair_cap --samples 0` on the layout of commit 377b361,
  whose metal 3 tracks lay over the rows (the placement before the one signed off in R1).

## The cells

| cell | device | finger W x L, um | pattern | dummies a row end | ring | area, um2 (R5) | wiring, fF (R5) |
|---|---|---|---|---|---|---|---|
| `pair_n` | nfet_01v8_lvt | 4 x 0.5 | ABBA | 1 | ptap 0.5 | 84.0 | 18.8 |
| `pair_p` | pfet_01v8_lvt | 7.04 x 0.35 (R6) | ABBAABBA/BAABBAAB | 1 | ntap 0.5 | 400.6 (R6) | 155.6 (R6) |
| `pair_p_row` | pfet_01v8_lvt | 14.08 x 0.35 (L1) | ABBAABBA | 1 | ntap 0.5 | 262.1 (L1) | 100.1 (L1) |
| `pair_nfet_min` | nfet_01v8 | 0.42 x 0.15 | ABBA/BAAB | 2 | ptap 0.29 | 86.5 | 32.2 |
| `pair_pfet_min` | pfet_01v8 | 0.42 x 0.15 | ABBAABBA | 0 | ntap 0.29 | 41.7 | 21.5 |
| `pair_phvt_3row` | pfet_01v8_hvt | 1 x 0.15 | ABBA/BAAB/ABBA | 1 | ntap 0.5 | 146.3 | 71.5 |
| `pair_nlvt_3dum` | nfet_01v8_lvt | 0.42 x 0.15 | ABBA | 3 | ptap 1 | 53.8 | 11.9 |
| `pair_plvt_min` | pfet_01v8_lvt | 0.42 x 0.35 | ABBA/BAAB | 1 | ntap 0.29 | 99.0 | 48.4 |
| `pair_nlvt_odd_l` | nfet_01v8_lvt | 0.42 x 1.005 | ABBA | 1 | ptap 0.4 | 68.1 | 17.3 |
| `pair_nfet_odd_2row` | nfet_01v8 | 0.425 x 0.155 | ABBA/BAAB | 3 | ptap 0.295 | 93.4 | 34.5 |
| `pair_plvt_odd_2row` | pfet_01v8_lvt | 1.005 x 0.355 | ABBA/BAAB | 1 | ntap 0.295 | 115.5 | 53.6 |
| `pair_phvt_odd_1row` | pfet_01v8_hvt | 0.555 x 0.505 | ABBA | 1 | ntap 0.405 | 50.7 | 21.0 |
| `pair_nlvt_max_w` | nfet_01v8_lvt | 100 x 0.15 | ABBA | 1 | ptap 0.5 | 684.5 | 205.0 |
| `pair_plvt_max_l` | pfet_01v8_lvt | 1 x 20.2 | ABBA/BAAB | 1 | ntap 0.5 | 1884.9 | 612.9 |

`pair_p_row` is `pair_p` folded into one row, as `dtcomp` places its input pair. It takes the
first row of the study's pattern with fingers twice as wide, so that each device keeps its
112.64 um of gate width. A block that needs a pattern that no signed-off cell has must first
sign it off here as a library cell, with its own sys, dcd and sigma rows.

The mirrors (R8), whose letters R and O are the reference and the output:

| cell | device | finger W x L, um | ratio, row | dummies a row end | ring | area, um2 | wiring, fF |
|---|---|---|---|---|---|---|---|
| `tailm` | pfet_01v8_lvt | 1 x 0.35 | 1:4, OOROO | 1 | ntap 0.5 | 63.8 | 23.8 |
| `mirror_nlvt_2to6` | nfet_01v8_lvt | 2 x 0.5 | 2:6, OROOOORO | 2 | ptap 0.5 | 123.9 | 25.6 |

Both mirrors are judged by the bench `mirror` (below), with limits that the sizing study derives.

The thirteen cells of R5 pass drc (the kit's KLayout deck and Magic's full rules), lvs and pex
in R5, the first seven in R1 too, and `pair_p_row` passes them in L1. Area is the bounding box
with the ring. The four cells with odd counts of the 5 nm grid hold dummy bars and ring sides
whose middle falls between two grid points; before their contacts were put on the grid,
`pair_nlvt_odd_l` and `pair_nfet_odd_2row` failed lvs with a floating dummy gate
(`signoff run signoff/megro.toml --only drc,lvs` on commit e7b33c6 with these cells added). The
last two hold the largest W and the largest L of the model bins. The bench rows below are on
`pair_n`, `pair_p` and `pair_p_row`, extracted with wire resistance (`parasitics = "rc"`).

## Offset of the layout with no mismatch (rows `pair_n_sys`, `pair_p_sys`, `pair_p_row_sys`, limit +-0.1 mV)

Bench `pair`: each device at 10 uA, drains at vdd/2; V(GA) - V(GB) that balances them.

| cell | tt | ss | ff |
|---|---|---|---|
| `pair_n`, mV (R1) | -0.0350 | -0.0350 | -0.0349 |
| `pair_p`, mV (R6) | 0.000048 | 0.000053 | 0.000044 |
| `pair_p_row`, mV (L1) | 0.00970 | 0.00979 | 0.00958 |

With capacitance alone the extracted pairs read 0: a DC bench sees the layout only through wire
resistance. On `pair_n`'s one row the A and B fingers stand at different places (A at the row
ends, B at the centre), so the wire resistance from the ports to them differs, and 10 uA across
it gives -35 uV; on `pair_p` the second row, with A and B swapped, brings it under a uV.
`pair_p_row` has no second row to cancel the difference, and its DA and DB ports are labelled on
the buses above and below the row. It reads 10 uV, a tenth of the limit.

## Drain capacitance balance (rows `pair_n_dcd`, `pair_p_dcd`, `pair_p_row_dcd`, limit +-0.03 fF)

Bench `pair_cap`: a 1 MHz AC source on one drain at a time, every other node held; C(DA) - C(DB).
The limit: the design review of the plan (finding O4) measured 3 to 4 fF more on one pre-amp
output as 4 to 9 mV of offset, at most 3 mV a fF; held to the 0.1 mV of the row above, the
difference may be 0.033 fF.

| cell | C(DA), fF, tt | tt | ss | ff |
|---|---|---|---|---|
| `pair_n`, C(DA) - C(DB), fF (R1) | 13.2 | -0.0145 | -0.0147 | -0.0141 |
| `pair_p`, C(DA) - C(DB), fF (R6) | 71.3 | 0.0175 | 0.0159 | 0.0180 |
| `pair_p_row`, C(DA) - C(DB), fF (L1) | 56.3 | 0.0061 | 0.0084 | 0.0079 |

The placement of the metal 3 tracks that join a net's buses sets this balance. In R3 (tracks
over the rows: S on the centre line, the other nets in mirror pairs next to it) `pair_n` read
-0.031 fF and `pair_p` -0.059 fF, with C(DA) 13.1 and 14.9 fF: the S track on `pair_n`'s centre
line lay between the two B units, and on `pair_p` the DA and DB tracks lay over different
columns. A track crosses every row, and the vertical flip that swaps A and B maps a track onto
itself, so on two rows no place over the rows is alike for DA and DB. The signed-off placement
(R1) puts S over source columns whose drain neighbours are as many A as B, and on two rows or
more GA, DA, DB, GB beyond the row ends. It costs the two-row pair of R1 (2 x 0.5 um fingers,
ABBA/BAAB) 5.2 fF on each drain and 55 um2 of area against R3, and balances the drains about six
times better.

The port labels matter too, once the fingers are long. With each net labelled on its first bus,
DA sat on the top bus and DB on the bus between the rows, so the wiring's resistance from the
ports reached the two devices differently. At the study's size `pair_p` read 0.116 fF (tt), and a
trial pair of 7.04 x 0.35 um fingers in ABBA/BAAB read 0.244 fF with resistance extracted and
0.006 fF with capacitance alone (`signoff sim signoff/megro.toml pair_cap --samples 0`, and the
same on a copy with `parasitics = "c"`, on the tree before commit 45c25d9 moved the labels).
Each net is now labelled where the flip that swaps A and B puts its partner's label: the trial
pair then read 0.037 fF, and R6 reads 0.018 fF for `pair_p`.

## Mismatch (rows `pair_n_sigma`, `pair_p_sigma`, `pair_p_row_sigma`)

The three rows are binding. Their limits are the shares of dtcomp's 3 mV offset sigma that the
sizing study leaves to each pair (*Sizing study*, offset to W/L): 2.84 mV for the input pair, in
either placement, and 5.98 mV for an `nfet_01v8_lvt` latch input pair. R6 reads 2.378 mV for
`pair_p` and 2.782 mV for `pair_n`. Against Pelgrom's law, `pair_p` reads 0.917 of
Avt / sqrt(W L): Avt 16.28 mV um (R7) over sqrt(16 x 7.04 x 0.35 um2) gives 2.592 mV.
`pair_p_row` has the same gate area in 8 fingers of 14.08 um, and L1 reads 2.212 mV for it,
0.853 of the same 2.592 mV.

The table below is of R1 and R2, at `pair_p`'s earlier 2 x 0.5 um size.

| cell | W x L of one device, um | sigma of 40 samples, tt, mV (R1) | Avt of one device pair, mV um (R2) | Pelgrom Avt / sqrt(W L), mV | ratio |
|---|---|---|---|---|---|
| `pair_n` | 16 x 0.5 | 2.78 | 9.06 | 3.20 | 0.87 |
| `pair_p` | 16 x 0.5 | 4.42 (over the bound) | 16.09 | 5.69 | 0.78 |

R2 draws one finger pair (4 x 0.5 and 2 x 0.5) 40 times. A 40-sample sigma has a relative
standard error of about 11 %, so two such estimates agree within about 16 % (one standard
deviation of their ratio); both ratios lie low, within two of those. At that size `pair_p`
missed 3 mV, which the study's size now meets.

`tests/py/test_pelgrom.py` holds each ratio to 0.7 .. 1.4, which a factor of 2 either way
leaves. It takes Avt from the sizing study's committed record, 40 samples of a 2 um single-finger
pair at the cell's L (run S3 of *Sizing study*: 16.05 mV um for `pfet_01v8_lvt` at 0.35 um,
9.06 mV um for `nfet_01v8_lvt` at 0.5 um), so it runs no simulation of its own. Against the
sigmas of the sign-off run in C1, which are R6's, the ratios are 0.930 for `pair_p` (2.378 mV
against 2.556 mV) and 0.868 for `pair_n` (2.782 mV against 3.205 mV).

One W = 4 instance with `m=4` gives a sigma twice that of four separate W = 4 instances:
6.28 mV against 3.14 mV (**R4**: `python3 -m sizing.avt --dev nfet_01v8_lvt --w 4 --l 0.5
--samples 10 --m 4`, and the same with `--fingers 4` in place of `--m 4`, seeds 1 to 10, commit
17789f8). The kit's mismatch does not shrink with m, so the generator writes one line per drawn
finger.

## Mirrors (rows `tailm_ratio`, `mirror_n_ratio`, `tailm_sigma`, `mirror_n_sigma`)

Bench `mirror`: each reference at 5 uA per um of its width (10 uA in `tailm`, 40 uA in
`mirror_nlvt_2to6`), each output drain held at its reference's drain by a follower;
100 (Iout / Iref / (R2/R1) - 1). The limits come from the sizing study (*Sizing study*, mirror
limits): the sigma rows at the predicted sigma and two standard errors of 40 samples, the ratio
rows at a tenth of that.

| row | limit, % | tt | ss | ff |
|---|---|---|---|---|
| `tailm_ratio` (R9) | +-1.19 | 0.258 | 0.241 | 0.283 |
| `mirror_n_ratio` (R9) | +-0.58 | 0.308 | 0.275 | 0.361 |
| `tailm_sigma`, 40 samples (R9) | 11.9 | 8.31 | | |
| `mirror_n_sigma`, 40 samples (R9) | 5.8 | 3.99 | | |

With capacitance alone both ratios read 0 (R10), so the ratio error is the wire resistance
between the ports and the fingers. Against the study's predictions of 9.76 and 4.76 % (run S2
of the *Sizing study*), the sigmas read 0.85 and 0.84, inside the 0.7 .. 1.4 that
`tests/py/test_mirror_bench.py` holds them to.

## Latches (rows `lat_tau`, `lat_2x_tau`, `lat_4x_tau`, `lat_8x_tau`, `lat_sys`)

| cell | n device, finger W x L, um | p device, finger W x L, um | dummies | ring | area, um2 |
|---|---|---|---|---|---|
| `lat` | nfet_01v8_lvt, 0.5 x 0.15 | pfet_01v8_lvt, 0.42 x 0.35 | 1 | ptap 0.5 | 48.8 (R11) |
| `lat_2x` | nfet_01v8_lvt, 1 x 0.15 | pfet_01v8_lvt, 0.84 x 0.35 | 1 | ptap 0.5 | 54.6 (LT1) |
| `lat_4x` | nfet_01v8_lvt, 2 x 0.15 | pfet_01v8_lvt, 1.68 x 0.35 | 1 | ptap 0.5 | 66.1 (LT1) |
| `lat_8x` | nfet_01v8_lvt, 4 x 0.15 | pfet_01v8_lvt, 3.36 x 0.35 | 1 | ptap 0.5 | 89.2 (LT1) |
| `xlatch_nodum` | nfet_01v8_lvt, 0.5 x 0.15 | pfet_01v8_lvt, 0.42 x 0.35 | 0 | ptap 0.29 | 33.7 (R11) |
| `xlatch_min_3dum` | nfet_01v8, 0.42 x 0.15 | pfet_01v8, 0.42 x 0.15 | 3 | ptap 0.29 | 67.9 (R11) |
| `xlatch_odd` | nfet_01v8_lvt, 0.425 x 0.155 | pfet_01v8_lvt, 1.005 x 0.355 | 1 | ptap 0.295 | 46.4 (R11) |
| `xlatch_phvt_big` | nfet_01v8_lvt, 5 x 1 | pfet_01v8_hvt, 8 x 2 | 1 | ptap 1 | 358.2 (R11) |
| `xlatch_max_l` | nfet_01v8_lvt, 0.42 x 20.2 | pfet_01v8_lvt, 0.42 x 20.2 | 1 | ptap 0.5 | 1281.5 (R11) |

`lat` is drawn at the sizing study's latch devices (two fingers a device). `lat_2x`, `lat_4x`
and `lat_8x` are the same latch at two, four and eight times its widths, with the same lengths,
and show how the extracted time constant departs from the schematic's with size. All nine pass
drc, lvs and pex in LT1. The benches and the derivation of the limits of `lat_tau` and `lat_sys`
are in the *Sizing study* (latch limits). The wider latches are in no block, so their rows hold
each of them to its LT1 figure at ss with the margin that `lat_tau` has there (2.8 %), and a
drawing change that slows one of them shows.

Runs named here:
- **LT1**: `signoff run signoff/megro.toml -j 3` on the working tree with the three wider
  latches, their rows and the present gate tracks: `SIGNOFF PASS megro`, 25 cells in drc, lvs
  and pex, spec 19 of 19 items in 305 s.
- **LT2**: `signoff sim signoff/megro.toml latch --schematic -j 3`, same tree, with its output
  in a scratch folder.
- **LT3**: `signoff sim CONFIG latch -j 3` and the same with `--schematic`, where CONFIG is a copy
  of `signoff/megro.toml` that lists the four latches drawn with the gate tracks of R11, once
  with `parasitics = "rc"` and once with `"c"`.
- **LT4**: the deck of each corner of LT3, and of LT1, rerun by ngspice on that run's extracted
  netlists with chosen wiring capacitors deleted, the wiring resistors set to 1 mOhm, or ad,
  as, pd and ps set to 0; and the deck of LT3's schematics with ad, as, pd and ps added as
  Magic extracts them (W x 0.145 um2 and W + 0.29 um a side of each finger).
- **LT5**: C and gm - g0 of each output, with the other output in opposite phase and the
  bench's loads, at tt, by the AC method of the latch bench's test, on LT2's schematics and
  LT1's netlists.
- **LT6**: Magic's extraction with capacitance alone of `lat` as drawn in R11, with every
  via2 replaced by metal 2 and metal 3, so that each track, line and bus is a node of its own.
- **LT7**: LT3 on `megro::xlatch` drawings changed in a scratch copy.
- **LT8**: `signoff run CONFIG --only drc,lvs -j 3`, where CONFIG is a copy of
  `signoff/dtcomp.toml` that reads `dtcomp` and `dtcomp_conv` drawn with the present
  `megro::xlatch` into a scratch build: both cells pass.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| `lat_tau`, ps (LT1) | 320 | 118.9 | 311.3 | 54.5 |
| `lat_2x_tau`, ps (LT1) | 203 | 87.1 | 197.8 | 45.8 |
| `lat_4x_tau`, ps (LT1) | 147 | 68.7 | 142.7 | 37.2 |
| `lat_8x_tau`, ps (LT1) | 124 | 60.6 | 120.7 | 34.7 |
| `lat_sys`, mV (LT1) | +-0.61 | -0.110 | -0.081 | -0.125 |

### Extracted against schematic

The schematic is megro's SPICE of each cell, the one that lvs compares, run on the same deck.

| cell | tt, schematic (LT2) | tt, extracted (LT1) | ratio | ss, schematic | ss, extracted | ratio | ff, schematic | ff, extracted | ratio |
|---|---|---|---|---|---|---|---|---|---|
| `lat`, ps | 59.0 | 118.9 | 2.01 | 148.7 | 311.3 | 2.09 | 27.0 | 54.5 | 2.01 |
| `lat_2x`, ps | 51.8 | 87.1 | 1.68 | 113.8 | 197.8 | 1.74 | 27.2 | 45.8 | 1.68 |
| `lat_4x`, ps | 46.3 | 68.7 | 1.49 | 95.0 | 142.7 | 1.50 | 24.6 | 37.2 | 1.51 |
| `lat_8x`, ps | 42.9 | 60.6 | 1.41 | 86.4 | 120.7 | 1.40 | 23.6 | 34.7 | 1.47 |

The ratio falls with size because the wiring grows far more slowly than the devices. From
`lat` to `lat_8x` the wiring on each output doubles while the schematic's C of each output
grows 5.5 times, and gm - g0 stays within 2.2 % of the schematic's at every size (LT5).

| cell | wiring on Q, fF (LT1) | of it to QB, fF (LT1) | C of Q, schematic, fF (LT5) | C of Q, extracted, fF (LT5) | gm - g0, schematic, uS (LT5) | gm - g0, extracted, uS (LT5) |
|---|---|---|---|---|---|---|
| `lat` | 3.59 | 1.53 | 7.05 | 12.51 | 96.9 | 95.0 |
| `lat_2x` | 4.08 | 1.66 | 11.46 | 17.87 | 193.2 | 189.6 |
| `lat_4x` | 5.08 | 1.89 | 20.66 | 29.63 | 411.1 | 403.1 |
| `lat_8x` | 7.05 | 2.36 | 38.45 | 55.46 | 854.6 | 836.3 |

QB carries the same wiring as Q within 0.01 fF at every size.

### Where the factor of 2.1 comes from

On `lat` as drawn in R11, which read 2.06 at tt and 2.14 at ss, the wiring capacitance of Q and
QB accounts for 84 to 92 % of the difference. Deleted, it brings the extracted latch to within
5 ps of the schematic at tt. The rest is the wire resistance, and the drain junctions that the
schematic lacks, since megro's SPICE gives no ad, as, pd or ps. With them added the schematic
equals the extracted netlist with its wiring deleted, to 0.01 ps at every corner.

| netlist of `lat` drawn as in R11 | tt, ps | ss, ps | ff, ps |
|---|---|---|---|
| schematic (LT3) | 59.0 | 148.7 | 27.0 |
| schematic with ad, as, pd and ps (LT4) | 61.9 | 158.0 | 28.1 |
| extracted with capacitance alone, `"c"` (LT3) | 117.4 | 313.9 | 52.0 |
| extracted with resistance, `"rc"` (LT3) | 121.5 | 318.5 | 55.6 |
| `"rc"`, every wiring capacitor deleted (LT4) | 64.0 | 160.3 | 30.0 |
| `"rc"`, every wiring resistor at 1 mOhm (LT4) | 117.4 | 313.9 | 52.0 |
| `"rc"`, wiring capacitors deleted and resistors at 1 mOhm (LT4) | 61.9 | 158.0 | 28.1 |
| `"rc"`, ad, as, pd and ps at 0 (LT4) | 118.4 | 308.9 | 54.5 |
| `"rc"`, the capacitors between Q and QB deleted (LT4) | 85.9 | 220.6 | 39.8 |
| `"rc"`, each capacitor between Q and QB moved to VSS on both sides (LT4) | 103.7 | 269.5 | 47.7 |
| `"rc"`, the capacitors from Q and QB to VDD, VSS, SQ and SQB deleted (LT4) | 99.6 | 258.2 | 45.9 |
| `"rc"`, the capacitors that touch neither Q nor QB deleted (LT4) | 121.5 | 318.5 | 55.6 |

The largest part is the 1.66 fF between Q and QB, which carries 57 % of the difference at tt,
half of it because a capacitor between the outputs counts twice in the difference that
regenerates. The 2.0 fF from each output to VDD, VSS, SQ and SQB carries another 35 %.
The capacitance among the source nets plays no part in this bench, whose sources are on VSS.
On the present drawing (LT1) deleting the wiring capacitors gives the same 64.0 ps at tt, and
deleting those between Q and QB gives 86.0 ps (LT4). On the drawing of R11, LT6 splits the
1.66 fF as follows:
- 0.52 fF between the four metal 3 tracks. The two gate tracks, 0.3 um apart over the whole
  channel, gave 0.17 fF, and each drain track 0.13 fF to the other net's gate track.
- 0.54 fF between the cross-coupling lines and the gate buses of the other net beside them in
  the channel, all at the least metal 2 spacing.
- 0.20 fF where a metal 3 track crosses metal 2 of the other net.
- 0.39 fF between each device's gate, its poly and bus, and its own drain strips, and 0.02 fF
  between the two halves' drain buses.

### What the drawing can change

Of the 1.66 fF, the tracks and lines that megro places make 1.25 fF, and the devices' own
strips and gate bars the rest. Both already stand at the least spacings, and of the drawings
in LT7 only one helps. Each cross-coupling line now lies beside one of its own gate buses (X1
beside P2's, X2 beside N1's) and is joined to it in metal 2, so that each gate track crosses
only the other line instead of the whole channel. Q to QB falls from 1.66 to 1.53 fF and tau by 2.1 to
2.3 % on `lat` (121.5, 318.5 and 55.6 ps in LT3 against 118.9, 311.3 and 54.5 ps in LT1), and by
0.4 to 1.6 % on the wider latches. The imbalance moves from 0.249 to -0.110 mV at tt and from
0.293 to -0.081 mV at ss. This is the present drawing, which every latch cell of LT1 carries.

| drawing of `megro::xlatch` (LT7) | `lat` tt, ps | `lat` ss, ps | `lat` ff, ps |
|---|---|---|---|
| gate tracks over the whole channel, as in R11 | 121.5 | 318.5 | 55.6 |
| the same with the channel's buses 0.14 um further apart | 122.4 | 320.9 | 56.0 |
| the same with the channel's buses 0.28 um further apart | 124.1 | 325.6 | 56.8 |
| each line joined to its near gate bus (present) | 118.9 | 311.3 | 54.5 |
| the present with the drain tracks 1.575 um off the axis | 118.5 | 310.3 | 54.3 |
| the present with the drain tracks 2.205 um off the axis | 119.3 | 312.5 | 54.6 |
| the present with the gate tracks 0.63 um off the axis | 118.6 | 310.5 | 54.4 |

Spreading the channel lengthens the tracks by more than it saves between the lines, and the
placements of the tracks move tau by less than 0.4 % beyond the present drawing, as in R14.
The factor of 2 is therefore a property of a latch this small and not a fault of its drawing.
If you size a latch for `megro::xlatch`, count about 3.6 fF of wiring on each output at the
study's sizes, 1.5 fF of it to the other output, which counts twice. That and the drain
junctions take C from 7.05 to 12.51 fF, and at eight times the widths from 38.45 to 55.46 fF.

`dtcomp` places the same generator's latch, so its latch carries the new gate tracks as well,
and LT8 passes drc and lvs on both blocks. Run L8 of *dtcomp datasheet* judges the block with
them, and its figures lie within 0.5 % of those of L3, drawn with the earlier gate tracks.

The first layout of `lat` (R13) ran the source buses of both rows between them, beside the
cross-coupling lines, and all four metal 3 tracks over the whole cell. It read 155, 412 and
71 ps, and an imbalance of 3.85 mV at tt, 2.44 mV at ff and more than the bench's 5 mV bracket
at ss. Q and QB coupled unequally to SQ and SQB, which fall while the latch decides. The
sources now face out, so that only Q and QB run between the rows, and the gate tracks stop at
the gate buses. The placement of the tracks moved tau at ss only between 314.6 and 322.4 ps
(R14), but with the gate tracks at 0.945 um the imbalance at ss grew to 2.2 mV. The layout keeps
the gate tracks at 0.315 um and each drain track over its n drain strip (1.16 um in `lat`), where
the drain buses cross no source strip.

## Times

`.ci/run` must end within 15 minutes on 2 cores until the extracted benches of `dtcomp` come
in, and within 60 minutes (planned for 45) after. Since they came in, CI takes 1265 to 1354 s on 2 cores
(runs C5 and C6 of *dtcomp datasheet*, Times). Since the sizes are committed in
`sizing/sizes.json`, CI runs the study's short form, `make sizing-check`, in place of the whole
study, and the Pelgrom test takes Avt from the study's record. Runs named here:

- **C1**: `.ci/run` on a clean clone of commit 6cce666, empty HOME, under `taskset -c 0,1`,
  with the short form and the Pelgrom test still running two 40-sample Avt runs of its own:
  919 s, over the 15 minutes.
- **C2**: the same on commit 3464e4b, with the Pelgrom test on the study's Avt: 799 s, 420
  Python tests and 117 Tcl tests passed, `SIGNOFF PASS megro` and `SIGNOFF OPEN dtcomp` with
  every open item on `signoff/pending`.
- **C3**: the same on commit e9229b0, with the repaired tests of the project's own checks and
  the sizes file's check, while `make test` ran on the other six cores: 909 s, 644 Python
  tests (256 s, one file at a time) and 146 Tcl tests passed, with the same verdicts.
- **C4**: the same on commit a7562a8, with the Python tests two files at a time, alone on the
  machine: 850 s, 644 Python tests (185 s) and 146 Tcl tests passed, with the same verdicts.
  The parent of these changes, commit 32c04f9, took 813 s on the same machine that day (420
  Python tests in 215 s, `make sizing-check` in 85 s).

| run | cores | time |
|---|---|---|
| C4: `.ci/run` on a clean clone, empty HOME, commit a7562a8, under `taskset -c 0,1` | 2 | 850 s |
| of which `make sizing-check` | 2 | 123 s |
| of which `signoff run signoff/megro.toml`, spec group | 2 | 348 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 175 s |
| of which the Python tests, two files at a time | 2 | 185 s |
| C3: the same on commit e9229b0, six other cores busy | 2 | 909 s |
| of which the Python tests, one file at a time | 2 | 256 s |
| C2: `.ci/run` on a clean clone, empty HOME, commit 3464e4b, under `taskset -c 0,1` | 2 | 799 s |
| of which `make sizing-check` | 2 | 102 s |
| of which `signoff run signoff/megro.toml`, spec group | 2 | 328 s |
| of which `signoff run signoff/dtcomp.toml`, spec group | 2 | 172 s |
| of which the Python tests | 2 | 184 s |
| C1: the same on commit 6cce666 | 2 | 919 s |
| of which `make sizing-check` | 2 | 94 s |
| of which the Python tests (two 40-sample Avt runs in the Pelgrom test) | 2 | 322 s |
| `.ci/run` on a clean clone, empty HOME, commit 6ddc857 | 8 | 249 s |
| the same, under `taskset -c 0,1` | 2 | 327 s |
| of which `signoff run signoff/megro.toml`, spec group (40 mismatch samples at tt, and both benches at three corners) | 2 | 125 s |
| of which the Python tests (two 40-sample Avt runs, two ngspice runs at a time) | 2 | 192 s |
| `.ci/run` on a clean clone, empty HOME, commit 3e58d75 (with the sizing study) | 8 | 1587 s |
| of which `make sizing` | 8 | 820 s |
| of which `signoff run signoff/megro.toml`, spec group | 8 | 224 s |
| of which the Python tests | 8 | 516 s |
| `.ci/run` on a clean clone, empty HOME, commit 0b7441c, under `taskset -c 0,1` | 2 | 2446 s |
| of which `make sizing` | 2 | 1456 s |
| of which `signoff run signoff/megro.toml`, spec group | 2 | 525 s |
| of which the Python tests | 2 | 443 s |
