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
| Magic Tcl package `megro` | `megro/` (`rules.tcl`: every design-rule number, by rule name) | `pair`, `mirror`, `xlatch`, `guardring`, `block`, `gds` built |
| library cells `pair_n`, `pair_p`, `pair_p_row`, `tailm`, `lat`, `lat_2x`, `lat_4x`, `lat_8x` | `blocks/megro.tcl` (`pair_p`, its one-row fold `pair_p_row` that dtcomp places, and `lat` at the sizes of `sizing/sizes.json`, the wider latches at 2, 4 and 8 times its widths), built into `build/lib/` | signed off: `signoff run signoff/megro.toml` |
| benches | `benches/` | the pairs' offset and drain capacitances, the mirrors' ratio, the latches' time constants and imbalance, and dtcomp's capacitance balance (`balance.sp`: O1P against O1M, LP against LM) |
| sizing study | `sizing/`, run by `make sizing`; report `doc/study.md`, plot `doc/study_front.png` | device table, offset to W/L, supply floor, energy and delay models on the core schematic; round 2, the front of energy at ff against the delay at ss derated to the layout, and the point it chooses |
| the first layout's ratios | `sizing/first_layout.json`, written by `python3 -m sizing.first_layout TREE` from a built tree of the first layout | its extracted-to-schematic delay split at tt, ss and ff and the latch cells' tau ratios, from which round 2 derates |
| the study's sizes | `sizing/sizes.json`, written by `make sizing` and committed | every size of `dtcomp`, `dtcomp_conv`, `pair_p` and `lat`; CI reproduces its figures with `make sizing-check` |
| `dtcomp`, `dtcomp_conv` | `blocks/dtcomp.tcl` (layout), `signoff/dtcomp.toml`, `signoff/dtcomp.limits.toml` (the locked specification) | laid out by `make gds BLOCK=dtcomp` into `build/mag/` and judged after extraction by `signoff run signoff/dtcomp.toml`, with the open rows in `signoff/pending` |
| the crossings of the supply and temperature ranges | `sizing/crossings.json`, written by `make crossings` with the tables of the study's section The crossings | the extracted blocks on the tran testbench at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C. `dtcomp` does not decide in time at tt, -40 C, 1.08 V, nor at ss, -40 C, 1.08 V |
| schematics of `dtcomp` and `dtcomp_conv`, tran and offset testbenches | `xschem/`, netlisted by `make netlist` into `build/xschem/` | drawn at the sizing study's sizes; on the schematic the delay, saving and offset rows are met, the energy row is out of reach and the energy model is missed at tt and ss |
| review table | `doc/design_review.rst` | each finding of the design reviews, its severity, fix and the test that covers it |
| figures of the library cells | `doc/megro.md` | each with the run that made it |
| the comparator's floorplan, its figures after extraction, its faults and times | `doc/dtcomp.md` | each with the run that made it |

## Set-up on a fresh machine

The machine kind `chip` has Magic, ngspice, netgen, KLayout, the sky130A kit and `signoff`.

    make gds BLOCK=megro     # the main job: draws the library cells into build/lib/
    make test                # the tests

`make test` runs the Tcl tests, the study's short form (`make sizing-check`), builds the
library's cells and the comparator (`make gds BLOCK=dtcomp`, into `build/mag/`), netlists the
schematics, runs `signoff run` on `signoff/megro.toml` and `signoff/dtcomp.toml`,
then the Python tests, two test files at a time, in a venv that it makes with pytest and
pytest-xdist. CI runs `.ci/run`, which also installs any missing Debian package the tests use
(tcllib) and prints `signoff/pending`.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and KLayout), LVS (netgen), extraction, the specification's rows over corners and mismatch. Only `SIGNOFF PASS` is signed off. |
| Magic 8.3 with the sky130A technology | drawing (`megro`), GDS |
| xschem 3.4 | the schematics of `dtcomp` and `dtcomp_conv`, and their netlists |
| ngspice | benches and the sizing study |
| tcllib | JSON manifests, tcltest |
| Python 3.11 or newer (pytest and pytest-xdist come in `build/venv`, made by `make venv`) | the sizing study and the benches' tests |

## Using megro

In the project's root (its `.magicrc` loads the kit and puts `megro/` on `auto_path`; `make` also
sets `TCLLIBPATH`, so megro is found from any folder; with `-rcfile` Magic reads no `./.magicrc`):

    magic -dnull -noconsole
    package require megro
    megro::pair inpair -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1
    megro::mirror tailm -dev pfet_01v8_lvt -l 0.35 -ratio 1:4 -pattern common-centroid
    megro::xlatch lat -n nfet_01v8_lvt -p pfet_01v8_lvt
    megro::guardring inpair -type ptap -width 0.5
    megro::block dtcomp -tail limited

Each command writes `build/mag/NAME.mag`, `build/spice/NAME.spice` (the subcircuit, one line per
drawn finger) and the manifest `build/mag/NAME.json`; `$MEGRO_BUILD` moves `build/`. A bad option
is an error naming the problem, and no file is written. The last line draws the comparator and
its subcells into `build/mag/`, where `make gds BLOCK=dtcomp` puts them and the sign-off reads
them. At the same sizes it writes the same drawing.

The library's own cells, which `make gds BLOCK=megro` draws and the sign-off judges, stand in
`build/lib/`. The lines above make cells of the same names (`tailm`, `lat`) in `build/`, and
leave the library's alone.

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
| `-wn`, `-wp` | one finger's width, um | half the study's `xn_w` and `xp_w` |
| `-ln`, `-lp` | gate lengths, um | the study's `xn_l` and `xp_l` |
| `-l` | both gate lengths, in place of `-ln` and `-lp` | |
| `-dummies` | dummy fingers at each island end and each row end | 1 |

The defaults are the sizing study's latch devices, read from `sizing/sizes.json`. A missing
sizes file, one that does not parse, and one that lacks one of those sizes are refused. A latch
whose four sizes are all given does not read the file. Ports `Q QB SQ SQB VDD VSS`:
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

### megro::block NAME -tail limited|conventional

Draws a whole block from megro's cells. The one block built is the comparator `dtcomp`. The input
pair, the tail and the limiters are placed in a column about the vertical axis inside an n-tap
ring on VDD, with the p devices of the latch resets and the inverters in a row under them. The
latch, the latch inputs and the n devices are placed inside a p-tap ring on VSS below. The
supplies run on metal 2 to the rings' sides, and the signals on metal 4 lanes mirrored about the
axis, with metal 3 tracks across.

| option | meaning | default |
|---|---|---|
| `NAME` | `dtcomp`, the one block megro builds | required |
| `-tail` | `limited` draws `dtcomp`, `conventional` draws the reference `dtcomp_conv` | required |

The block takes no size options. Every size is read from `sizing/sizes.json` (or `$MEGRO_SIZES`),
the file that the schematics are drawn from. The command writes these cells, each as the usual
three files:

| cell | drawn by | written for |
|---|---|---|
| `dtcomp`, `dtcomp_conv` | `megro::block` | `-tail limited`, `-tail conventional` |
| `dtcomp_input`, `dtcomp_latch_inputs` | `megro::pair` | both |
| `dtcomp_latch` | `megro::xlatch` | both |
| `dtcomp_reset_n`, `dtcomp_reset_p`, `dtcomp_clock1_n`, `dtcomp_clock1_p`, `dtcomp_clock2_n`, `dtcomp_clock2_p`, `dtcomp_output_n`, `dtcomp_output_p` | `megro::device` | both |
| `dtcomp_tail`, `dtcomp_limiters` | `megro::pair` | `-tail limited` |
| `dtcomp_conv_tail` | `megro::pair` | `-tail conventional` |

The conventional block keeps the limiters' room empty, so that both blocks share one floorplan.
Ports `VDD VSS CLK INP INN OUTP OUTN` are those of the schematics. INP and INN are labelled on
metal 4 at the top edge, and CLK, OUTP and OUTN at the bottom edge. VDD and VSS are labelled on
the rings. The inner nets O1P, O1M, CS, CLKB, CLKD, LP, LM, SP and SM (and T of the limited tail)
are labelled on their lanes, so that the benches can probe them. An unknown block, a missing or
unknown `-tail`, and a missing sizes file are errors naming the problem, and no file is written.

### megro::device NAME -dev DEV -w W -l L

Draws one transistor without a ring, for the resets and inverters of a block. A device of width
W is drawn as one unit of two fingers of W/2 around its drain where W/2 is a legal finger (on the
grid and no narrower than the device allows), and as one finger of W otherwise. Its gate bus G
runs above the diffusion, and its drain bus D and source bus S below it, the source outermost.
`-dev`, `-w` (the whole device's width) and `-l` take the values and limits of `megro::pair`. The
subcircuit has the ports `D G S B`.

### megro::gds NAME

Writes `build/gds/NAME.gds`.

## The study's sizes

Every size of `dtcomp`, `dtcomp_conv`, `pair_p` and `lat` comes from `sizing/sizes.json`,
which `make sizing` writes and which is committed with the code that made it. It is read by
`xschem/make_schematics.py`, `blocks/megro.tcl`, `blocks/dtcomp_budget.tcl`, `megro::xlatch`'s
defaults and the tests, and no size is typed anywhere else. `$MEGRO_SIZES` points every reader
at another file.

| key | holds |
|---|---|
| `generated_by` | the command and the commit that wrote the file |
| `sizes` | W and L of every device of the core in um, the input pair's finger width `in_w` and count `in_fingers`, and the tail width `tail_x` |
| `pair_p` | the input pair cell's device, pattern and dummies; its W and L are `in_w` and `in_l` |
| `check` | the figures that `make sizing-check` reproduces, each with its value and tolerance |
| `study` | the rest of the study's record, from which the tables of `doc/study.md` are written |

Every reader runs one check of the file before it uses a value: `python3 -m sizing.sizes check`
(`make sizes-check`), which `make gds`, `make netlist`, `make budget` and `xschem/make_schematics.py`
run first, and which megro's own reader runs in Magic before it reads a key. A file is refused
when:

- it is missing, cannot be read, is not UTF-8, begins with a byte-order mark, does not parse, or
  does not hold a JSON object;
- a key is unknown or given twice, at any level, or a key of `sizes`, `pair_p`, `check` or the
  study's record is missing;
- a size is not a JSON number, `in_fingers` or `pair_p.dummies` is not a whole number, or
  `pair_p.dev` is not the core's input device (`pfet_01v8_lvt`);
- a size, or the finger that megro draws from it (half of `xn_w` and `xp_w`, twice `tail_x` for
  M5), is off the 5 nm grid or outside its device's least and greatest W or L, the limits that
  megro's options apply (`megro/devices.tcl`);
- `in_fingers` is not the finger count a device that `pair_p.pattern` draws (two a letter);
- a name in `check` is not one of the short form's figures (a threshold, Avt or a tran figure at tt).

A refusal names the file and the dotted key (such as `sizes.in_l`), and no cell, netlist or
schematic is written.

`make sizing-check` is the study's short form, which CI runs in place of the whole study. It
runs the study's own decks for the threshold voltages at tt of every device and length the core
uses, Avt of the input device at its length from 40 fixed-seed samples, and one tran point of
the core at tt, and fails when a figure leaves its recorded value by more than its tolerance.
The tolerances are 2 mV on a threshold, 2 % on Avt and 1 % on the delays and energies. On the
same tools every figure is reproduced to the printed digits, so a miss means that the models,
ngspice or the study's decks have changed, and `make sizing` must be run again.

## Schematics of dtcomp

The comparator is drawn in xschem on the kit's device symbols. `xschem/dtcomp.sch` has the
limited tail and `xschem/dtcomp_conv.sch` the conventional one. Both are made of the same
parts, so their netlists differ only in the tail.

| part | schematic | devices |
|---|---|---|
| clock inverters | `dtcomp_clock` | CK1N CK1P (CLK to CLKB), CK2N CK2P (CLKB to CLKD) |
| pre-amplifier | `dtcomp_preamp` | input pair M3 M4, an array of `in_fingers` instances each, and the O1 resets M6 M7 |
| limited tail | `dtcomp_tail_limited` | M5 of 2X in series with M14 and M15 of X each, in parallel, gated by O1- and O1+ |
| conventional tail | `dtcomp_tail_conventional` | M5 of X |
| latch | `dtcomp_latch` | inputs MIP MIM in series below the cross-coupled MXNP MXNM, cross-coupled MXPP MXPM, resets MRP MRM on CLKD |
| output inverters | `dtcomp_output` | OPN OPP (LP to OUTP), OMN OMP (LM to OUTN) |

Each part has a symbol of its own name. For a testbench, place `xschem/dtcomp.sym` and
`xschem/dtcomp_conv.sym`, which have the same pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | every PMOS body is on VDD, every NMOS body on VSS |
| CLK | in | high evaluates, low resets |
| INP, INN | in | differential input |
| OUTP, OUTN | out | the winning side rises in evaluation and falls again during reset, at ss only near the end of the reset phase |

Open a schematic with the project's rcfile, which puts xschem's own devices, the kit's symbols
under `$PDK_ROOT` and `xschem/` on the search path:

    xschem --rcfile xschem/xschemrc xschem/dtcomp.sch

The sizes are typed into the schematics, and a test compares each W, L and instance count with
`sizing/sizes.json`. The schematics and symbols are written by `xschem/make_schematics.py` from
that file, so after a new sizing study you run it and commit what it rewrites:

    python3 xschem/make_schematics.py

`make netlist` runs it with `--check` first, and stops when a committed schematic differs from
what the sizes give.

Every device carries its own `format`, which passes L, W, nf and the diffusion areas and
perimeters only, as the sizing study's core does. The kit's symbols would also pass nrd and nrs
of 0.29/W, about twice the models' own default of 0.14/W, and so a higher source and drain
resistance. A device added from the kit's symbol without that line is caught by the test that
compares the netlist with the study's core.

`make netlist` writes `build/xschem/dtcomp.spice` and `build/xschem/dtcomp_conv.spice`. Each
begins with the block's subcircuit (`.subckt dtcomp VDD VSS CLK INP INN OUTP OUTN`, and
`dtcomp_conv` with the same pins), followed by the subcircuits of its parts. It holds no
models and nothing outside a subcircuit. xschem reports its trouble only in its exit status and
in its log, `build/xschem/CELL.log`, so `xschem/check_netlist.py` reads both and refuses a
netlist when:

- xschem exits non-zero, or its log has an error or a warning (a missing symbol, an open net,
  a pin that the symbol and its schematic do not share);
- a device has a net that xschem named itself (a pin left open);
- the block's subcircuit is not the first, or its pins are not in the order above;
- a line stands outside a subcircuit, a subcircuit is not closed, or an instance is neither a
  kit device nor a subcircuit of the file;
- a device has m, mult or nf other than 1 (repeat the instance instead, since the kit's
  mismatch does not shrink with m).

A refused netlist is renamed to `CELL.spice.failed`, and the target fails. Note that both
netlists define the shared parts, so a deck that includes both holds each part twice. The
definitions are the same, and ngspice keeps the first with a warning.

### The offset testbench

`xschem/tb_offset.sch` holds one `dtcomp` at one mismatch sample a run, with the clock of the
tran testbench and 10 fF on each output. `make netlist` writes it to
`build/xschem/tb_offset.spice`, the deck of the bench `offset`. It finds the offset twice:

- by bisection on Vid, one evaluation a step, from a bracket of +-VDD/4 (both ends must decide
  apart) down to a width of 0.05 mV;
- by a slow ramp, one transient of 20 periods in which Vid rises by 0.2 mV a period from the
  bisection's result less 2 mV. The ramp's offset is the Vid of the first period that decides
  unlike the first.

It prints `vos_mv` (bisection), `vos_ramp_mv` and `agree_mv`, their difference in size. A
bracket whose ends decide alike, or a ramp that never flips, leaves every figure unprinted. One
sample takes about 9 s on one core (run B3). For the fuller picture, `make mc N=500` runs N
samples at tt and writes `doc/mc.md` with a histogram.

### The tran testbench

`xschem/tb_tran.sch` places `dtcomp` beside `dtcomp_conv`, each on its own VDD and CLK
source (100 MHz, high evaluates), with 10 fF on each output and the inputs at Vcm plus and
minus Vid/2, Vid changing sign in every reset. `make netlist` writes it to
`build/xschem/tb_tran.spice`, the deck of the bench `tran` in `signoff/dtcomp.toml`, which
supplies vdd, vcm, fclk, cload and vid. It prints:

| figure | meaning |
|---|---|
| `delay_ns`, `delay_conv_ns` | from CLK's rising 50 % crossing to abs(V(OUTP) - V(OUTN)) = VDD/2, the larger of nine evaluations |
| `t_dv0_ns`, `t_dv0_conv_ns` | the first part of that delay, from CLK's crossing to the last rise of abs(V(LP) - V(LM)) through dV0 = 20 mV before the outputs are VDD/2 apart, the larger of nine evaluations. dV0 is the sizing study's at tt, so this part holds the delay model's t_clock, t_charge and t_fall |
| `t_regen_ns`, `t_regen_conv_ns` | the rest, from that rise to abs(V(OUTP) - V(OUTN)) = VDD/2 (the model's t_latch and t_out), the larger of nine evaluations. Each part comes from its own slowest evaluation, so the two can add up to more than the delay. A block whose latch nodes never rise through dV0 before its decision prints no split |
| `o1_end_v`, `o1_end_conv_v` | the higher of V(O1P) and V(O1M) 0.1 ns before CLK falls in the last evaluation |
| `o1_margin_v` | o1_end_v - (VDD - vthp_v), negative where O1 stops under VDD - abs(Vthp) |
| `energy_fj`, `energy_conv_fj` | energy from the block's VDD and CLK sources over the eight periods after the first, per comparison |
| `saving_pct` | 100 (1 - energy_fj / energy_conv_fj) |
| `model_ratio` | the saving energy_conv_fj - energy_fj over eq. 6 minus eq. 5, 2 C VDD abs(Vthp) |
| `c_removed_ff`, `c_single_ff` | C on O1+ of a third `dtcomp` held in evaluation: its mean over VDD - abs(Vthp) .. VDD, and its value at O1 = 0 |
| `vthp_v` | abs(Vthp) of a copy of the limiter, 2 um wide, at 100 nA W / L and abs(Vds) = VDD/2 |

INP and INN come from ideal sources, and the energy and saving figures hold for inputs driven
from a low-impedance source. With 5 kOhm in series with each input, the saving misses 15 % at
ff, 85 C, 1.08 V and sits at its limit at ss.

A period whose decision is wrong, or less than VDD/2 at the end of evaluation, leaves every
figure unprinted, so the sign-off reads a miss and never a number. The C(v) sweep drives the
third block's internal nets `xcv.o1p` and `xcv.o1m`, and the split and the end level of O1 read
LP, LM, O1P and O1M of `xlim` and `xconv`, so a layout of `dtcomp` must label O1P, O1M, LP and LM
in its top cell for the bench to reach them (`megro::block` does). The measures are written by
`xschem/make_tb_tran.py`: change them there and run it. To try the bench on the schematics:

    signoff sim signoff/dtcomp.toml tran --schematic

## Make targets

| target | does |
|---|---|
| `make gds BLOCK=megro` | deletes the block's cells in `build/lib/`, checks the sizes file, then runs `blocks/BLOCK.tcl` in Magic through `megro/run.tcl`, which exits non-zero on any Tcl error; `MEGRO_BUILD=DIR` moves the cells |
| `make gds BLOCK=dtcomp` | the same for `blocks/dtcomp.tcl`, which draws `dtcomp` and `dtcomp_conv` with their subcells into `build/mag/` and their GDS into `build/gds/` |
| `make sizes-check` | checks `sizing/sizes.json` (or `$MEGRO_SIZES`) as every reader does |
| `make budget` | dtcomp's area budget from megro cells drawn at the study's sizes in `build/budget/` (`BUDGET_BUILD=DIR` moves them); its last line says whether the least total is within the area row |
| `make lvs` | `signoff run signoff/megro.toml --only drc,lvs`, then the same for `signoff/dtcomp.toml`, stopping at the first failure; `CONFIG=NAME` or `BLOCK=NAME` runs one |
| `make pex` | `signoff extract` on `signoff/megro.toml`, then on `signoff/dtcomp.toml`, stopping at the first failure; `CONFIG=NAME` or `BLOCK=NAME` runs one |
| `make signoff BLOCK=megro` | the whole sign-off of `signoff/BLOCK.toml` |
| `make energy` | the energy by node of the study's core at tt, ss and ff (*Sizing study*, Energy by node): prints its tables and writes `build/sizing/energy/energy.json` |
| `make picture BLOCK=dtcomp` | draws `doc/BLOCK_layout.png` from the block's GDS with KLayout (`$PYTHON_EXE` must have the klayout module) |
| `make sizing` | the whole sizing study, rounds 1 and 2: rewrites `sizing/sizes.json`, `sizing/front.json` (round 2's points), the tables of `doc/study.md` and `doc/study_front.png`, `JOBS` ngspice runs at a time (default: the cores). It takes 539 s on 8 cores when round 2's runs are kept in `build/sizing/` from an earlier run (run S6 of *Sizing study*); without them round 2 makes about 620 tran runs of the core and 2,700 offset samples more |
| `make crossings` | the tran testbench once on the extracted blocks at each crossing of the specification's processes, supplies and temperatures, and the attempts at the case that decides late; rewrites `sizing/crossings.json` and the crossings' tables of `doc/study.md`. Needs `make gds BLOCK=dtcomp` first, and took 449 s with `JOBS=7` (run CR1 of *Sizing study*, The crossings) |
| `make sizing-check` | the study's short form, 102 s on 2 cores (run C2 of *megro library cells*, Times): reproduces the figures recorded in `sizing/sizes.json` within their tolerances |
| `make netlist` | checks the schematics against `sizing/sizes.json`, then deletes and rewrites `dtcomp.spice`, `dtcomp_conv.spice`, `tb_tran.spice` and `tb_offset.spice` in `build/xschem/` (`NETLISTS=DIR` moves them) with xschem, and checks each |
| `make mc N=500` | the offset of N mismatch samples at tt on the offset testbench, and its report `doc/mc.md` with a histogram (matplotlib, installed into `build/venv`) |
| `make test` | the project's tests, as CI runs them |

`make cace` is not built yet (see `signoff/pending`).
