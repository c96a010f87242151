# megro library cells: figures

The library cells `pair_n` and `pair_p` of `blocks/megro.tcl`, and the generator-coverage cells
beside them. Limits are the project's own (`signoff/megro.toml`); the sigma rows are stretch rows
until the sizing study sets them.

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
- **R7**: `tests/py/test_pelgrom.py` on commit 45c25d9 (`sizing.avt` on one 7.04 x 0.35 um
  finger pair of `pfet_01v8_lvt`, seeds 1 to 40).
- **R2**: `python3 -m sizing.avt --dev nfet_01v8_lvt --w 4 --l 0.5 --samples 40 --corner tt` and
  the same with `--dev pfet_01v8_lvt --w 2`, on the same commit (seeds 1 to 40; the Pelgrom
  test `tests/py/test_pelgrom.py` runs both and compares).
- **R3**: `signoff sim signoff/megro.toml pair_cap --samples 0` on the layout of commit 377b361,
  whose metal 3 tracks lay over the rows (the placement before the one signed off in R1).

## The cells

| cell | device | finger W x L, um | pattern | dummies a row end | ring | area, um2 (R5) | wiring, fF (R5) |
|---|---|---|---|---|---|---|---|
| `pair_n` | nfet_01v8_lvt | 4 x 0.5 | ABBA | 1 | ptap 0.5 | 84.0 | 18.8 |
| `pair_p` | pfet_01v8_lvt | 7.04 x 0.35 (R6) | ABBAABBA/BAABBAAB | 1 | ntap 0.5 | 400.6 (R6) | 155.6 (R6) |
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

The mirrors (R8), whose letters R and O are the reference and the output:

| cell | device | finger W x L, um | ratio, row | dummies a row end | ring | area, um2 | wiring, fF |
|---|---|---|---|---|---|---|---|
| `tailm` | pfet_01v8_lvt | 1 x 0.35 | 1:4, OOROO | 1 | ntap 0.5 | 63.8 | 23.8 |
| `mirror_nlvt_2to6` | nfet_01v8_lvt | 2 x 0.5 | 2:6, OROOOORO | 2 | ptap 0.5 | 123.9 | 25.6 |

No bench judges the mirrors yet: their ratio error and sigma rows, with limits the sizing study
derives, are still to be written (`brief:megro:mirror` on `signoff/pending`).

All thirteen pass drc (the kit's KLayout deck and Magic's full rules), lvs and pex in R5, the
first seven in R1 too. Area is the bounding box with the ring. The four cells with odd counts
of the 5 nm grid hold dummy bars and ring sides whose middle falls between two grid points;
before their contacts were put on the grid, `pair_nlvt_odd_l` and `pair_nfet_odd_2row` failed
lvs with a floating dummy gate (`signoff run signoff/megro.toml --only drc,lvs` on commit
e7b33c6 with these cells added). The last two hold the largest W and the largest L of the
model bins. The bench rows below are on `pair_n` and `pair_p`, extracted with
wire resistance (`parasitics = "rc"`).

## Offset of the layout with no mismatch (rows `pair_n_sys`, `pair_p_sys`, limit +-0.1 mV)

Bench `pair`: each device at 10 uA, drains at vdd/2; V(GA) - V(GB) that balances them.

| cell | tt | ss | ff |
|---|---|---|---|
| `pair_n`, mV (R1) | -0.0350 | -0.0350 | -0.0349 |
| `pair_p`, mV (R6) | 0.000048 | 0.000053 | 0.000044 |

With capacitance alone the extracted pairs read 0: a DC bench sees the layout only through wire
resistance. On `pair_n`'s one row the A and B fingers stand at different places (A at the row
ends, B at the centre), so the wire resistance from the ports to them differs, and 10 uA across
it gives -35 uV; on `pair_p` the second row, with A and B swapped, brings it under a uV.

## Drain capacitance balance (rows `pair_n_dcd`, `pair_p_dcd`, limit +-0.03 fF)

Bench `pair_cap`: a 1 MHz AC source on one drain at a time, every other node held; C(DA) - C(DB).
The limit: the design review of the plan (finding O4) measured 3 to 4 fF more on one pre-amp
output as 4 to 9 mV of offset, at most 3 mV a fF; held to the 0.1 mV of the row above, the
difference may be 0.033 fF.

| cell | C(DA), fF, tt | tt | ss | ff |
|---|---|---|---|---|
| `pair_n`, C(DA) - C(DB), fF (R1) | 13.2 | -0.0145 | -0.0147 | -0.0141 |
| `pair_p`, C(DA) - C(DB), fF (R6) | 71.3 | 0.0175 | 0.0159 | 0.0180 |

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

## Mismatch (rows `pair_n_sigma`, `pair_p_sigma`)

Both rows are binding. Their limits are the shares of dtcomp's 3 mV offset sigma that the sizing
study leaves to each pair (*Sizing study*, offset to W/L): 2.84 mV for the input pair and 5.98 mV
for an `nfet_01v8_lvt` latch input pair. R6 reads 2.378 mV for `pair_p` and 2.782 mV for
`pair_n`. Against Pelgrom's law, `pair_p` reads 0.917 of Avt / sqrt(W L): Avt 16.28 mV um (R7)
over sqrt(16 x 7.04 x 0.35 um2) gives 2.592 mV.

The table below is of R1 and R2, at `pair_p`'s earlier 2 x 0.5 um size.

| cell | W x L of one device, um | sigma of 40 samples, tt, mV (R1) | Avt of one device pair, mV um (R2) | Pelgrom Avt / sqrt(W L), mV | ratio |
|---|---|---|---|---|---|
| `pair_n` | 16 x 0.5 | 2.78 | 9.06 | 3.20 | 0.87 |
| `pair_p` | 16 x 0.5 | 4.42 (over the bound) | 16.09 | 5.69 | 0.78 |

R2 draws one finger pair (4 x 0.5 and 2 x 0.5) 40 times. A 40-sample sigma has a relative
standard error of about 11 %, so two such estimates agree within about 16 % (one standard
deviation of their ratio); both ratios lie low, within two of those. `tests/py/test_pelgrom.py`
holds each ratio to 0.7 .. 1.4, which a factor of 2 either way leaves. At that size `pair_p` missed 3 mV, which the
study's size now meets.

One W = 4 instance with `m=4` gives a sigma twice that of four separate W = 4 instances:
6.28 mV against 3.14 mV (**R4**: `python3 -m sizing.avt --dev nfet_01v8_lvt --w 4 --l 0.5
--samples 10 --m 4`, and the same with `--fingers 4` in place of `--m 4`, seeds 1 to 10, commit
17789f8). The kit's mismatch does not shrink with m, so the generator writes one line per drawn
finger.

## Times

| run | cores | time |
|---|---|---|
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
