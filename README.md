# megro: Matched Element Generators for Read-Out

A Magic Tcl library of matched SKY130 layout primitives (pairs, mirrors, latches, guard rings),
drawn by megro itself on the sky130A kit under `$PDK_ROOT`, and the blocks built from them. The
first block is `dtcomp`, the tail-limited double-tail dynamic comparator of *A low-power dynamic
comparator for low-offset applications*, for the read-out of compute-in-memory columns at 1.2 V.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item stands on `signoff/pending`, the one list of what is not built or not met yet.

## What is where

| what | where | state |
|---|---|---|
| Magic Tcl package `megro` | `megro/` (`rules.tcl`: every design-rule number, by rule name) | `pair`, `mirror`, `xlatch`, `guardring`, `gds` built; `block` not yet |
| library cells `pair_n`, `pair_p`, `tailm`, `lat` | `blocks/megro.tcl` (`pair_p` and `lat` at the sizing study's sizes) | signed off: `signoff run signoff/megro.toml` |
| benches | `benches/` | the pairs' offset and drain capacitances, the mirrors' ratio, the latch's time constant and imbalance |
| sizing study | `sizing/`, run by `make sizing`; report `doc/study.md` | device table, offset to W/L, supply floor, energy and delay models on the core schematic |
| `dtcomp`, `dtcomp_conv` | `signoff/dtcomp.toml` (skeleton), `signoff/dtcomp.limits.toml` (the locked specification) | not built: see `signoff/pending` |
| review table | `doc/design_review.rst` | each finding of the design reviews, its severity, fix and the test that covers it |
| figures of the library cells | `doc/megro.md` | each with the run that made it |

## Set-up on a fresh machine

The machine kind `chip` has Magic, ngspice, netgen, KLayout, the sky130A kit and `signoff`.

    make gds BLOCK=megro     # the main job: draws the library cells into build/
    make test                # the tests

`make test` runs the Tcl tests, the sizing study (`make sizing`, about 15 minutes on 8 cores), builds the cells, runs `signoff run` on `signoff/megro.toml` and
`signoff/dtcomp.toml`, then the Python tests in a venv that it makes with pytest. CI runs
`.ci/run`, which also installs any missing Debian package the tests use (tcllib) and prints
`signoff/pending`.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and KLayout), LVS (netgen), extraction, the specification's rows over corners and mismatch. Only `SIGNOFF PASS` is signed off. |
| Magic 8.3 with the sky130A technology | drawing (`megro`), GDS |
| ngspice | benches and the sizing study |
| tcllib | JSON manifests, tcltest |
| Python 3.11 or newer (pytest comes in `build/venv`, made by `make venv`) | the sizing study and the benches' tests |

## Using megro

In the project's root (its `.magicrc` loads the kit and puts `megro/` on `auto_path`; `make` also
sets `TCLLIBPATH`, so megro is found from any folder; with `-rcfile` Magic reads no `./.magicrc`):

    magic -dnull -noconsole
    package require megro
    megro::pair inpair -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1
    megro::guardring inpair -type ptap -width 0.5

Each command writes `build/mag/NAME.mag`, `build/spice/NAME.spice` (the subcircuit, one line per
drawn finger) and the manifest `build/mag/NAME.json`; `$MEGRO_BUILD` moves `build/`. A bad option
is an error naming the problem, and no file is written.

### megro::pair NAME -dev DEV -w W -l L -pattern P -dummies N

| option | meaning | default | limits |
|---|---|---|---|
| `-dev` | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt`, `pfet_01v8_hvt` | required | |
| `-w` | one finger's width, um | required | 5 nm grid; 0.42 (difftap.2 and the least model bin) to 100 (the largest bin of the per-corner model files) |
| `-l` | gate length, um | required | 5 nm grid; 0.15 (poly.1a), 0.35 for `pfet_01v8_lvt` (poly.1b), to 20.2 (the largest bin of the combined library) |
| `-pattern` | letters A and B, rows split by `/`; a letter is a unit of two fingers around its drain | `ABBA` | equal rows, equal counts, A and B on one centroid |
| `-dummies` | dummy fingers at each row end, gate and both diffusions on the source | 1 | whole number >= 0 |

A device's width is 2 w times its letter count. The limits of W and L stand in
`megro/devices.tcl` with the model files they come from. Every diffusion must lie within
14.915 um of a tap contact (rules LU.2 and LU.3, as Magic grows them), and the ring is the
only tap, so a pair whose fingers are both long and wide, or whose middle row lies far from
the ring, is refused with the point that the ring would not reach. Ports `DA DB GA GB S B`. Every row begins and ends
on the common source, so each device's drains are interior and equal in number. A units join their
gates below the row and B units above; drains rise to the DA bus and fall to the DB bus, on metal 2;
the pieces of a net on several buses are joined by full-height metal 3 tracks in mirror pairs about
the centre line, placed so that both drains see them alike: S over source columns whose drain
neighbours are as many A as B, and on two rows or more GA, DA, DB, GB beyond the row ends, which
costs width and some fF on each drain and balances the drains (see `doc/megro.md`). Ports are
labelled on the centre line, each net on the bus where the flip that swaps A and B puts its
partner's label (DA and GB on their top bus, DB and GA on their bottom bus, S on its middle one),
so that the wiring resistance from a port reaches both devices alike. B is labelled by
`megro::guardring`.

### megro::mirror NAME -dev DEV -l L -ratio R1:R2 -pattern common-centroid [-w W] [-dummies N]

A current mirror of R1 reference units and R2 output units, each unit two fingers around its
drain as in the pair, on common source and common gate, with the reference diode-connected.
The units stand in one row as a palindrome, so that both devices' centroids fall on the row's
middle. That needs at most one of R1 and R2 to be odd; a ratio of two odd counts (such as 1:1 or
3:5) cannot be centred and is refused with the doubled ratio to use instead.

| option | meaning | default |
|---|---|---|
| `-dev`, `-l` | as for the pair | required |
| `-ratio` | R1:R2, whole numbers of 1 or more | required |
| `-pattern` | `common-centroid`, the one pattern drawn | `common-centroid` |
| `-w` | one finger's width, um | 1 |
| `-dummies` | dummy fingers at each row end | 1 |

Ports `DREF DOUT S B`. The reference's drain bus and every gate bar are one net, DREF, joined by
a pair of metal 3 tracks beyond the row ends.

Note that the default fingers are small for a bias mirror. The example `tailm` (1:4, 1 x 0.35 um
fingers at 5 uA per um of reference) has a ratio sigma of 8.3 % in the library's sign-off,
against the 9.8 % that its gate area predicts. For a sigma of 5 % at the same current density,
give it `-w 3.815` (*Sizing study*, mirror limits).

### megro::xlatch NAME -n NDEV -p PDEV [-wn W] [-wp W] [-l L] [-ln L] [-lp L] [-dummies N]

The cross-coupled inverter pair of a latch: P1 and N1 drive Q from QB, P2 and N2 drive QB from Q.
The NMOS sources are brought out as SQ (N1) and SQB (N2), so that a block can put its latch
inputs in series below them. Each device is one unit of two fingers around its drain. The p
devices share one diffusion on VDD with the latch's own n-tap above it. The n devices stand on
two islands, since their sources are apart, each with dummies at both ends. The cell is drawn
about its vertical axis: P1 and N1 on the left, P2 and N2 mirrored on the right. The gates face
each other between the rows, the drains face out, and two cross-coupling lines of equal length
join each drain to the other side's gates, each crossing one metal 3 track of the other net.

| option | meaning | default |
|---|---|---|
| `-n`, `-p` | an n device and a p device, as for the pair | required |
| `-wn`, `-wp` | one finger's width, um | half the study's `xn_w` and `xp_w`, else 0.5 and 0.42 |
| `-ln`, `-lp` | gate lengths, um | the study's `xn_l` and `xp_l`, else 0.15 and 0.35 |
| `-l` | both gate lengths, in place of `-ln` and `-lp` | |
| `-dummies` | dummy fingers at each island end and each row end | 1 |

Where `build/sizing.json` exists, the defaults are the sizing study's latch devices. A study
file that does not parse, or lacks one of those sizes, is refused. Ports `Q QB SQ SQB VDD VSS`:
VSS is labelled on the ring, which must be `ptap`, since the p devices are tapped by the cell
itself. A p finger too wide for that n-tap to reach (LU.3, 13.395 um with the least L) is
refused.

### megro::guardring NAME -type ptap|ntap -width W

A closed ring of tap (`ptap`, or `ntap` in an n-well) around all of cell NAME, with contacts, li,
mcon and metal 1 along all four sides, labelled as port B (VSS on a latch). The type follows the
devices' body: `ptap` around n devices, `ntap` around p devices; a latch's p devices have their
own tap. `-width` defaults to 0.5 um, least 0.29 um (a
contact with its enclosure). The cell must have been made in this session or be on disk with its
manifest, and have no ring yet. A ring whose contacts would not reach every diffusion of the
cell (LU.2, LU.3) is refused.

### megro::gds NAME

Writes `build/gds/NAME.gds`.

## Make targets

| target | does |
|---|---|
| `make gds BLOCK=megro` | deletes the block's cells, then runs `blocks/BLOCK.tcl` in Magic through `megro/run.tcl`, which exits non-zero on any Tcl error |
| `make lvs CONFIG=megro` | `signoff run signoff/CONFIG.toml --only drc,lvs` |
| `make pex CONFIG=megro` | `signoff extract signoff/CONFIG.toml` |
| `make signoff BLOCK=megro` | the whole sign-off of `signoff/BLOCK.toml` |
| `make sizing` | the sizing study: `build/sizing.json` and the tables of `doc/study.md`, `JOBS` ngspice runs at a time (default: the cores) |
| `make test` | the project's tests, as CI runs them |

`make cace` and `make mc` are not built yet (see `signoff/pending`).
