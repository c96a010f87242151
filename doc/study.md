# Sizing study

Every size of `dtcomp` follows from the specification through a model in `sizing/`, and each
model is held against a simulation of the comparator's core. The core is a plain SPICE
schematic written by `sizing/core.py`: the PMOS input pair on a clocked tail, with the two
limiters in series for `dtcomp` or the tail alone for `dtcomp_conv`, the O1 resets, the latch
with its O1-gated inputs in series below the cross-coupled NMOS, the latch resets, the output
inverters and the clock inverter pair. Each part draws from its own supply pin, so that the
energy splits into pre-amp, clock, latch and outputs.

You run the study with `make sizing`. It writes the sizes and the study's record into
`sizing/sizes.json`, round 2's front, a point a line, into `sizing/front.json`, and rewrites the
tables at the end of this page and the plot of the front, `doc/study_front.png`. You commit all
four. Round 2 also reads
`sizing/first_layout.json`, the first layout's ratios. Its runs are kept under `build/sizing/`
by the digest of their decks (the front) or of their sizes and the schematics' generators (the
offsets), so that a second run of the same study makes none of them again.

Every figure of round 1 below is called S2: the run on commit 81fdb85 with the mirror step
and the latch PMOS of 0.84 um added. The run before it, S1 on commit 0b7441c, had a latch PMOS
of 0.42 um. Run S3 split the study into its stages and wrote `sizing/sizes.json`. S3 gave every size and
every figure of the tables as S2 did, and so did a run of the older code on commit eadb0ed.
Round 1's tables come from run S4: the core's drain
and source perimeters written with the gate edge, as Magic extracts a megro finger (pd = W +
0.29 um in place of 0.29 um). S4 gave every size of S3, and moved the tran figures by at most
0.6 % (the delay at ss from 2.469 to 2.482 ns, the energy at ff from 314.5 to 315.9 fJ). A
first run of the same code on commit 2ffc660, with files that the study does not read changed
in its tree, gave the same figures to the last digit. Runs S5 to S8 added round 2, and S8
wrote the tables at the end of this page, whose first line gives its commit and time. Round 1's
sizes and figures in both are S4's. Figures in the text below that name an earlier run are that run's.

CI does not run the whole study. `make sizing-check` runs its short form on the same stages
(the threshold voltages at tt of the devices the core uses, Avt of the input device from 40
samples, one tran point at tt) and holds each figure to the value that `sizing/sizes.json`
records, within its tolerance.

## What the study found

The input pair that the offset row asks for cannot meet the energy row. With 10 % of the offset
variance left to the latch and one standard error of a 40-sample sigma as margin, each input
device needs 39.4 um2 of gate. The pre-amp then spends 141 to 212 fJ a comparison, and the whole
core 209 to 315 fJ, against 200 fJ. No tail width meets the energy at ff (S2, tail width), and
none of five attempts does either, the pair sized to its limit with no margin included (S2,
attempts). The energy row is recorded out of reach on `signoff/pending` with those figures.
The study sizes the tail for the delay row instead.

The pre-amp's energy grows with its gate area, while the offset sigma falls with the square
root of that area. The largest share of it is the input pair's charge against its n-well, its
junctions and the body under its channel, 39 to 45 % of the pre-amp (*Energy by node*, run E1).
Halving the energy at ff would take about a quarter of the gate, which doubles the sigma.

All other rows that the schematic can judge are met at round 1's size, except the energy model
at tt and ss (below): delay 1.36 to 2.47 ns against 3 ns, saving 26.4 to 39.1 % against 15 %,
and a predicted offset sigma of 2.66 to 2.69 mV against 3 mV (S2).

Round 2, on the first layout's ratios, finds no point whose delay at ss reaches the layout's
aim of 2.7 ns once derated: the fastest points that hold the area row and the library's latch
budget read 4.8 ns. Within those rules no point holds a 500-sample sigma of 2.2 mV at ss, and
round 1's point misses it by the least, 0.005 mV, so the study keeps round 1's point (S6).

## Round 2: the point on the first layout

Round 1 sized the core on its schematic. The first layout of `dtcomp` then showed how much the
layout costs (*dtcomp datasheet*, runs L3 and L8): the extracted block is about 1.9 times as slow
as its schematic and takes 1.7 times its energy. Round 2 moves the knobs together over a front
of energy at ff against the delay at ss, with that delay derated to what the layout would
read, and chooses the point that `megro::block` redraws. The figures below are run S6
(`make sizing` on commit 123c56b), and run S5 where named. Run S8 (`make sizing` on commit
a953dd8) gave every figure of S6 again and wrote the tables that close this page, the plot and
`sizing/front.json`.

### Derating the delay

The core's tran deck splits each delay where abs(V(LP) - V(LM)) last rises through dV0 =
20 mV before the outputs are VDD/2 apart, as the tran testbench does. The part before dV0
(the clock, O1's rise and the latch's fall) is derated by that part's own extracted-to-schematic
ratio on the first layout, and the regeneration after dV0 by the extracted-to-schematic ratio of
the time constant of the latch that the point uses. Both come from run FL1 (`python3 -m
sizing.first_layout` on a tree of commit 14f5e4f, which holds the first layout), which
`sizing/first_layout.json` records:

| corner | t_dv0 ratio | tau ratio, `lat` | `lat_2x` | `lat_4x` | `lat_8x` |
|---|---|---|---|---|---|
| tt | 1.83 | 2.01 | 1.68 | 1.49 | 1.41 |
| ss | 1.86 | 2.09 | 1.74 | 1.50 | 1.40 |
| ff | 1.82 | 2.01 | 1.68 | 1.51 | 1.47 |

Applied to the first layout's own schematic, the derating gives its extracted delay within
-0.5 % at tt, -2.4 % at ss and +2.6 % at ff (`tests/py/test_front.py` holds it within 5 %).
The extracted block at ss leaves its first period undecided at the testbench's sample, so FL1
reruns that deck with the testbench's check of wrong periods left out and records that it did.
Its t_dv0 at ss, 3.47 ns, is that first period's. The periods with Vid < 0 split cleanly at a
t_dv0 ratio of 1.59 and a regeneration ratio of 2.16, so 1.86 is the harder of the two, and a
point that the front passes at 1.86 passes at 1.59 too.

### Offset of each pair

The offset rule of the point is a 500-sample sigma of at most 2.2 mV at every corner, so that
40 extracted samples stay under 3 mV with about 2 % risk. Each pair area of the front is first
run for 200 samples at tt on the schematic (`sizing/offset_mc.py`, the offset testbench in a
scratch copy of the project at those sizes), and a pair over 2.2 mV leaves the front's
candidates. The table *Round 2: sigma of each pair* gives the six pairs. Only the present gate
area holds the rule at L = 0.35 um (2.02 mV), and at 0.8 of it only L = 0.5 um does (2.19 mV).
A second run of four of the same sizes through the module's command line (runs OA1 to OA4)
read the same sigmas to the last digit.

### The front

The knobs are the pair's gate area (0.64, 0.8 and 1.0 of round 1's), its L at fixed area (0.35
and 0.5 um), the tail width X (5 to 10 um), the limiters' L (0.35 and 0.5 um), the latch at
1, 2 and 4 times round 1's widths, the latch inputs' width (6, 8 and 10 um, all above the least
that their offset share allows), the O1 resets' width (0.42, 1 and 2 um), and CK1 and CK2 each
at 0.42/0.84, 1/2 or 2/4 um (CK2 not at 2/4). The front starts from round 1's point and 180
points drawn from the grid by a fixed seed. Twice, 12 neighbours of each of the four best points
(two or three knobs moved one step together) are added. Each point runs at ss and ff with
five periods, and the points that hold their pair's sigma, save 15 % at ss and ff and keep the
library's latch budget (below) also run at tt and have their box predicted. That makes 268
points, 86 of them at all three corners.

![energy at ff against derated delay at ss](study_front.png)

The plot gives every point in grey and the lower edge of each pair in colour. The dashed line
is the delay aim of 2.7 ns, the solid lines the delay row's 3 ns and the energy row's 200 fJ.
No point of the front reaches the delay aim, nor the delay row. The fastest point, 3.83 ns,
has 0.64 of the pair's gate area, X = 10 um and the latch at twice its width, and it misses the
offset rule (2.45 mV) and the saving at ss (12.6 %). With the present pair, the points under
4.5 ns take X of 8 to 10 um, CK1 at 2/4 um or a wider latch, and every one of them is over
600 um2 (611.9 to 661.7 um2). The part before dV0 sets the floor: at ss it is 1.87 ns on
round 1's schematic and 3.47 ns derated, and the front takes it down to 1.45 ns at best, by 22 %.

### The box

The predicted box is the first layout's box (14.17 x 42.185 um, 597.76 um2) plus the change
in its parts' boxes at the new sizes (`sizing/box.py`): the parts are drawn by megro alone,
and the stack and the widest row of `megro::blockgeom::draw` carry their changes to the
block. Run BX1 drew the whole block at 17 points spread over the knobs and read the
prediction equal to the drawn box at 16 of them. At the 17th, limiters of L = 0.5 um were
drawn through the n-tap ring, which `megro::blockgeom::draw` did not widen for them. The
rings now take the limiters' width too, and BX1's prediction of 689.7 um2 for that point is
the block as it is now drawn.

### The point

No point meets every rule. The delay aim is out of reach, so the rule falls back on it: among
the points that meet every other rule, those within 5 % of the fastest (the derating's own test
tolerance) rank first, lightest at ff first, and the rest follow fastest first.

Two more rules bind before that. The library signs off its latch `lat` against a time constant
that the delay row's margin at ss leaves it (the row `lat_tau`, 320 ps, from round 1's 326.8 ps,
*Latch limits*), and the extracted `lat` reads 311.3 ps there. A point whose schematic is slower
at ss leaves the latch less: the row would have to be tightened below what the extracted latch
reads, and a limit is never eased. The front therefore holds every point to that budget, with
10 ps for the row's rounding, and a point at ss slower than about 2.50 ns on the schematic
misses it. The offset rule then leaves almost nothing: with the present pair and within 600 um2,
the latch inputs can only grow where a narrower tail gives back their height, and that tail
slows the schematic past the budget.

Run S5 (`make sizing` on commit 6a07e19, before the latch budget was a rule of the front) shows
the trade. It chose X = 5 um, latch inputs of 8 um and CK2 at its least width, whose 500 samples
read 2.141, 2.182 and 2.097 mV at tt, ss and ff. Its schematic delay at ss is 2.815 ns, which
leaves `lat` about 220 ps. Drawn, extracted and judged (runs FL2 and L10, *dtcomp datasheet*,
Round 2's attempt), it took 29 fJ less at tt and ff than round 1's point and read a lower
extracted offset, but left 5 of its 9 periods at ss undecided against 1.

Within the latch budget and the box, the points that meet every rule but the delay aim are
round 1's (4.81 ns derated, 315.8 fJ at ff) and its neighbour with 0.42 um O1 resets (4.76 ns).
Round 1's point was run for 500 samples at each corner and read 2.159, 2.205 and 2.115 mV, 0.005
mV over the rule at ss, and its neighbour was skipped because the same samples predict it at
2.205 mV too. No point held the rule, so the study keeps the one that misses it by the least:
round 1's. Its 0.005 mV is 0.2 % of the sigma, against the 3.2 % standard error of a 500-sample
sigma, and after extraction its 40 samples read 2.41, 2.45 and 2.37 mV against the row's 3 mV
(*dtcomp datasheet*, runs L8 and L11).

The sizes are round 1's, with CK1 and CK2 now sized apart in `sizing/sizes.json` at the same
1 / 2 um. The predicted box is the first layout's, 597.76 um2, and the derated delay is 2.58,
4.81 and 1.54 ns at tt, ss and ff.

### The energy row

The energy row stays out of reach. The three combined attempts of *Round 2: combined
attempts on the energy row* are the lightest points at ff of each pair area, each with its
knobs moved together. The lightest, 0.64 of the pair's area with X = 5 um, limiters of L =
0.5 um and CK1 at 2/4 um, takes 206.9, 165.5 and 246.4 fJ at tt, ss and ff on the schematic,
and misses the offset rule (2.45 mV), the delay aim (5.88 ns), the latch budget and the box
(615.2 um2). The
least energy at ff of each area falls by only 8.3 fJ for each tenth of the gate area taken off,
so a straight line through them reaches 200 fJ at about 0.08 of the present area, where the
pair's sigma would be about 6.8 mV. That is far past the front and past the offset row, and
it holds on the schematic alone: the first layout took 1.75 times its schematic's energy at ff.

## Device table

Thresholds come from the constant-current method, |Id| = 100 nA x W / L at |Vds| = VDD/2 with
W = 2 um, beside BSIM's own `vth` at the same bias. The two agree within 0.05 V except for
`nfet_01v8` at L = 0.15 um, where BSIM reads 0.10 to 0.13 V higher. The study uses the
constant-current values. Note that the corners' temperatures move the thresholds more than
their process does: ff at -40 C has higher thresholds than tt, and ss at 85 C lower ones.

Avt comes from 40 fixed-seed samples of a pair of single 2 um fingers at tt, with the pair
bench's current density (`sizing/avt.py`). `pfet_01v8_lvt` reads about 16 mV um at every L,
against 7 to 10 mV um for the other devices.

## Offset to W/L

The input pair takes the specification's 3 mV less the latch's share of the variance:
3 sqrt(0.9) = 2.846 mV. That is the limit of row `pair_p_sigma` in `signoff/megro.toml`,
rounded down to 2.84 mV. The pair is sized for one standard error of a 40-sample sigma below it,
2.846 / 1.113 = 2.557 mV, so W L = (Avt / 2.557 mV)^2.

The latch's share is 10 %. Both the pair and the latch inputs load O1 with their gates, so the
study splits the variance to spend the least gate area on O1. For Avt of 16 mV um at the pair,
9.1 mV um at the latch inputs and a pre-amp gain of about 6.5 at the latch, the least area falls
at a latch share of 8 to 11 %.

The gain at the latch is measured, not assumed. An offset of 20 mV is put in series with one
latch input, and the input that balances it is found by bisection over one clock period a step
(`core.latch_gain`). The gain is 6.2 to 7.2 at the chosen size, and the delay model's gain of
8.7 to 9.5 stands beside it as the second estimate (S2). Such a low gain is the price of a latch
that fires as soon as O1 passes Vthn. The latch inputs' own sigma may then be 6.34 x 3 sqrt(0.1)
= 6.02 mV, which makes the latch inputs 5.63 um wide at L = 0.5 um, 6.0 um after the speed sweep.
Row `pair_n_sigma` keeps the 5.98 mV that S1 derived from a gain of 6.31, since a limit is
never eased.

The input pair's L is 0.35 um, the least for `pfet_01v8_lvt`. Its Avt does not fall with L, and
its |Vth| rises with L, which eats the pre-amp's headroom at ss (attempt `input_l_0.5`). The
pair is drawn as ABBAABBA/BAABBAAB, 16 fingers of 7.04 um a device. `pair_p` at this size reads
2.378 mV in `signoff run signoff/megro.toml` (*megro library cells*, run R6).

## Supply floor and headroom

The floor is the paper's VDD_min = |Vthp| + 1.5 Vthn, with the limiter on `pfet_01v8_lvt` and
the latch inputs on `nfet_01v8_lvt`. The limiter stays at the least L of 0.35 um: with the latch inputs at
0.5 um it leaves ss 11 % of its VDD, and 0.5 um would leave only 3 % (S2, supply floor). The latch input L is the shortest
whose margin is 10 % of VDD or more at tt, ss and ff, which is 0.5 um.

As information beyond the specification, the floor fails by 19 to 37 % at ss, -40 C, 1.08 V
for every L in the table, since the lvt thresholds rise by about 0.1 V in the cold. The
comparator will not decide there. At ff, 85 C, 1.08 V it holds with 22 to 44 %.

The headroom is the input pair's overdrive at the start of evaluation, V(cs) - Vcm - |Vthp,in|,
from an operating point of the core: 0.12, 0.06 and 0.17 V at tt, ss and ff (S2). The table
gives it at the two crossings too, beside eq. 7's reduction at all five corners. At ss, -40 C the
headroom is -0.06 V, so the pair barely conducts as evaluation starts. At ff, 85 C the limiter's
|Vthp| is only 0.05 V, and eq. 7 promises a saving of 5 % there (S2).

## Tail width

The conventional tail of width X becomes M5 of 2X in series with the limiters of X each. The
study sweeps X at ss for the delay and at ff for the energy, and takes the least X that leaves
15 % on every row that some X meets. The energy is met by no X, so X follows from the delay:
7 um, with 18 % of margin at ss. Each micron of X costs about 17 fJ at ff, through the clock
inverter that drives M5's gate and the larger tail current.

## Energy model

The paper's eq. 5 and eq. 6 take one capacitance C on each pre-amp output. The study uses the
charge-equivalent capacitance over a swing, the integral of C(v) dv over the swing divided by
its width, where C(v) is the small-signal capacitance on O1+ with both outputs held at v and the
block in evaluation. Both outputs take the AC source, because they rise together: with O1-
held, the pair's common source would stand still and half of the pair's gate charge would go
uncounted. A slow common-mode ramp of both outputs, integrating the charge, agrees with the
sweep within 10 % (`tests/py/test_core.py`).

C is about 50 fF with O1 at 0 and rises to about 410 fF at VDD at tt, where the pair is deep in
triode. A single C at 0 V puts `model_ratio` at 2.4 to 5.6, and the charge-equivalent C over the
removed swing VDD - |Vthp| .. VDD puts it at 0.694, 0.592 and 0.762 at tt, ss and ff (S2),
under the row's 0.7 at tt and ss.

The limited pre-amp does stop where eq. 5 says: O1 ends 0.294, 0.284 and 0.325 V under VDD at
tt, ss and ff, a little more than |Vthp| (last column of the energy-model table). The term the
circuit does not follow is eq. 6's C over the top of the swing. Integrated from where the
limited O1 ends up to VDD, C(v) predicts 191, 129 and 281 fJ more pre-amp energy for the
conventional block, and the bench gives 125, 74 and 197 fJ, 0.65, 0.58 and 0.70 of it (S2). The
sweep holds both outputs at each voltage until the pair and its common source settle there; in
the bench the last part of the swing is charged while the tail current falls away, and less
charge follows than the settled C(v) says. The project has not yet shown which of the pair's
charges makes the difference. Note too that `dtcomp`'s clock inverter drives an M5 twice as
wide, so its clock takes 6 to 8 fJ more, while its latch takes 7 to 13 fJ less, and both enter
the simulated saving.

The tran testbench measures `model_ratio` itself, on the schematics at each corner: C(v) on O1+
of a third `dtcomp` held in evaluation, both outputs driven, in 17 points over VDD - |Vthp| ..
VDD, and |Vthp| of a copy of the limiter by the same constant-current method, in the same run.
It reads 0.696, 0.588 and 0.762 at tt, ss and ff (run B2), within 1 % of the study's figures,
so the `energy_model` row is missed at tt and ss on the schematic. At tt the bench's C removed is
284.9 fF against a single-bias C of 50.7 fF at O1 = 0, which would put the ratio at 3.9.

Eq. 7's 22 to 25 % counts the pre-amp alone. With the latch, clock and outputs counted as the
conventional block spends them, eq. 5 and 6 predict a saving of 44.3 to 50.3 %, against 26.4 to
39.1 % simulated (S2). The row stays open on `signoff/pending` with these figures.

## Energy by node

The tables at the end of this page split the energy by supply pin: pre-amp, clock, latch and
outputs. To see which node or device takes each part's charge, you run `make energy`. It runs
the limited core at tt, ss and ff with a 0 V source in series with every terminal of every
device and with each 10 fF load, prints the tables below and writes every branch's figures to
`build/sizing/energy/energy.json`. The deck is the tran deck's limited block, flattened, on the
same supplies, clock, inputs and loads. The conventional block is left out because it shares
no branch with the limited one. Each source's charge is integrated over the tran deck's window
(the eight whole periods after the first) in all, while CLK is high (evaluation) and while it
is low (reset).

Every branch on a supply pin or on CLK belongs to one account, and the account's energy is the
charge of its branches times VDD (at the CLK pin, the integral of v(CLK) i). The parts of an
account are the charges that the devices on a node take while that node rises, times VDD, and
the last part of each account is what its listed parts leave. In the pre-amp, the charge that
M5 passes to CS in evaluation divides at the input pair into the charge that reaches O1+ and
O1- and the charge that the pair keeps against its n-well and its gates. What reaches each
output divides among the latch input, the limiter and the reset on it. As M5 turns off in
reset, it lets its channel charge and that of T onto CS, and this charge leaves through the
pair and the resets. Since each part follows from the currents at one node or device, the
pre-amp's last part stays within 0.01 fJ of zero. The run refuses a corner whose branches do
not sum to the tran deck's energy within 5 %, and an output that lacks any branch's figure.

Energy per comparison, in fJ and in % of the sum of the branches:

| group | part | tt, fJ | tt, % | ss, fJ | ss, % | ff, fJ | ff, % |
|---|---|---|---|---|---|---|---|
| pre-amp | O1+, latch input gate (MIM) | 19.7 | 7.5 | 15.0 | 7.1 | 24.5 | 7.8 |
| pre-amp | O1+, limiter gate (M15) | 17.6 | 6.7 | 13.2 | 6.3 | 22.2 | 7.0 |
| pre-amp | O1+, reset drain (M6) | 1.3 | 0.5 | 1.1 | 0.5 | 1.5 | 0.5 |
| pre-amp | O1-, latch input gate (MIP) | 19.7 | 7.5 | 15.0 | 7.1 | 24.5 | 7.8 |
| pre-amp | O1-, limiter gate (M14) | 17.6 | 6.7 | 13.2 | 6.3 | 22.2 | 7.0 |
| pre-amp | O1-, reset drain (M7) | 1.3 | 0.5 | 1.1 | 0.5 | 1.5 | 0.5 |
| pre-amp | input pair to its n-well | 76.0 | 28.8 | 64.3 | 30.7 | 83.3 | 26.4 |
| pre-amp | input pair to its gates | 8.7 | 3.3 | 6.2 | 2.9 | 10.8 | 3.4 |
| pre-amp | CS from M5 and T in reset | 16.7 | 6.4 | 12.8 | 6.1 | 21.9 | 6.9 |
| pre-amp | pre-amp, rest | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| clock | CLKB, M5 gate | 27.4 | 10.4 | 21.6 | 10.3 | 34.4 | 10.9 |
| clock | CLKB, O1 reset gates | 4.0 | 1.5 | 3.1 | 1.5 | 5.0 | 1.6 |
| clock | CLKB, second clock inverter's gates | 5.1 | 1.9 | 4.0 | 1.9 | 6.3 | 2.0 |
| clock | CLKB, first clock inverter | 2.1 | 0.8 | 1.9 | 0.9 | 2.3 | 0.7 |
| clock | CLKD, latch reset gates | 1.2 | 0.4 | 0.9 | 0.4 | 1.4 | 0.5 |
| clock | CLKD, second clock inverter | 2.4 | 0.9 | 2.0 | 1.0 | 2.6 | 0.8 |
| clock | CLK pin, first clock inverter's gates | 0.7 | 0.3 | 0.6 | 0.3 | 0.8 | 0.2 |
| latch | LP, LM through the latch resets | 23.1 | 8.8 | 18.9 | 9.0 | 27.1 | 8.6 |
| latch | LP, LM through the cross-coupled PMOS | 3.2 | 1.2 | 2.2 | 1.0 | 4.6 | 1.5 |
| outputs | OUTP, OUTN loads | 14.4 | 5.5 | 11.7 | 5.6 | 17.4 | 5.5 |
| outputs | output inverters | 1.3 | 0.5 | 1.1 | 0.5 | 1.5 | 0.5 |
| wells | n-wells, net | -0.1 | 0.0 | 0.0 | 0.0 | -0.1 | 0.0 |
| sum | every supply branch | 263.5 | 100.0 | 209.6 | 100.0 | 315.9 | 100.0 |

Run E1: `make energy JOBS=3` on the sizes of run S4. At every corner the branches sum to the
tran deck's energy, which equals S4's (263.5, 209.6 and 315.9 fJ).

The largest part at every corner is the input pair's charge to its n-well: 76.0, 64.3 and
83.3 fJ at tt, ss and ff, or 43, 45 and 39 % of the pre-amp. It holds the charge of the pair's
drain and source junctions and the body charge under its channel, which the split does not
tell apart. The pair's charge against its gates, where its channel charge shows, is only 8.7,
6.2 and 10.8 fJ. The study's earlier account held that the pair's channel charge joins O1 in
triode near VDD. The split puts the pair's share on the n-well instead, and *What the study
found* now says so. The pair's size still sets that share.

The charge that reaches O1 is 77.3, 58.6 and 96.5 fJ for both outputs together. Nearly all of
it lands on the latch inputs' gates (39.4, 29.9 and 49.0 fJ) and on the limiters' gates (35.2,
26.4 and 44.5 fJ), and 2.3 to 3.1 fJ on the resets.

*Models against the bench* names the tail's own nodes as the first candidate for the charge
that the pre-amp draws beyond eq. 5. They take 16.7, 12.8 and 21.9 fJ, which is 31, 25 and
38 % of that gap (53.9, 50.6 and 57.9 fJ). The rest of the gap passes through the input pair in
evaluation. Eq. 5's C is taken on O1 with the pair and CS following, so eq. 5 stands for the
charge that reaches O1 and for the pair's charge to its n-well and gates, 162.0, 129.0 and
190.6 fJ. Eq. 5 reads 0.77, 0.71 and 0.81 of them.

The clock's largest load is M5's gate, 27.4, 21.6 and 34.4 fJ, or 63 to 65 % of the clock's
energy. The two 10 fF loads take 91 to 92 % of the outputs' energy, and the charge that the
latch resets put back on LP and LM takes 85 to 90 % of the latch's.

Eq. 5 extended is the study's eq. 5, 2 C VDD (VDD - |Vthp|) with the C(v) and |Vthp| of the
same run, plus every part that eq. 5 does not stand for: the tail in reset, the clock, the
latch, the outputs and the n-wells' net charge. It reads 0.859, 0.820 and 0.886 of the bench,
outside the aim of 10 % at every corner. The added parts are measured, so the whole shortfall
is eq. 5's own, 37.1, 37.8 and 36.0 fJ under the parts it stands for. E1 gives eq. 5 as S4
does (124.9, 91.2 and 154.6 fJ).

| corner | sum of branches, fJ | bench, fJ | sum / bench | abs(Vthp), V | eq. 5, fJ | parts eq. 5 stands for, fJ | eq. 5 / those parts | parts eq. 5 leaves out, fJ | eq. 5 extended, fJ | extended / bench | within 10 % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 263.5 | 263.5 | 1.000 | 0.268 | 124.9 | 162.0 | 0.77 | 101.5 | 226.4 | 0.859 | no |
| ss | 209.6 | 209.6 | 1.000 | 0.275 | 91.2 | 129.0 | 0.71 | 80.6 | 171.8 | 0.820 | no |
| ff | 315.9 | 315.9 | 1.000 | 0.286 | 154.6 | 190.6 | 0.81 | 125.2 | 279.8 | 0.886 | no |

## Attempts on the energy model row

The limiters stop O1 a little short of VDD - |Vthp|, not beyond it. Sampled 0.1 ns before CLK
falls in periods 2 to 9, O1P and O1M end 26, 8 and 39 mV under VDD - |Vthp| at tt, ss and ff on
the schematic (run EM1), and 7, 41 and 16 mV under it after extraction (run EM2), where |Vthp| is
the testbench's own `vthp_v`. By then the limiters are in subthreshold, so O1 creeps toward the
stop at 9 to 27 mV/ns and CLK falls before it gets there. After extraction at ss, O1 is still
rising at 69 mV/ns, because the wiring on O1 slows the whole evaluation. A lower stop removes more
of the swing than eq. 5 assumes and would raise the ratio, so the end level is not what holds it
under 0.7.

The shortfall is the limiters' own charge. The testbench takes C(v) from a third `dtcomp` for eq.
5 and eq. 6 alike, so the limiters' gates on O1 cancel in the difference, but `dtcomp_conv` has no
limiters and never pays for them. The energy of `dtcomp` grows with the limiters' width by 7.2,
5.9 and 8.3 fJ per um at tt, ss and ff, in a straight line within 0.4 fJ from 3.6 to 7 um (runs
EM1, EM7 and EM9 to EM12), while C removed hardly moves. Extrapolated to limiters of no width, the
ratio would read 0.99, 0.92 and 1.00. Most of this charge is drawn after CLK falls. When the O1
resets pull the limiters' gates to ground, their channels and node T refill from VDD, and part of
the charge passes EM5 into CS before EM5 turns off (run EM24). In the study's core the limited
pre-amplifier draws 34, 26 and 44 fJ from VDD in the reset, while the conventional one returns 9,
6 and 11 fJ (run EM22). With 4.0 um limiters the draw falls to 21, 15 and 26 fJ (run EM23).

| run | change from the present sizes | netlist | model_ratio | energy, fJ | delay, ns | saving, % | O1 end less VDD - abs(Vthp), mV |
|---|---|---|---|---|---|---|---|
| EM1 | none | schematic | 0.696 / 0.588 / 0.762 | 263.5 / 209.6 / 315.8 | 1.36 / 2.48 / 0.82 | 32.7 / 26.5 / 39.1 | -26 / -8 / -39 |
| EM2 | none | extracted | 0.583 / none / 0.657 | 453.0 / none / 551.5 | 2.61 / none / 1.51 | 23.6 / none / 28.2 | -7 / -41 / -16 |
| EM4 | limiter L 0.4 um | schematic | 0.686 / 0.591 / 0.749 | 254.5 / 203.7 / 303.3 | 1.46 / 2.67 / 0.87 | 35.0 / 28.6 / 41.5 | -15 / -11 / -26 |
| EM5 | limiter L 0.45 um | schematic | 0.677 / 0.590 / 0.737 | 249.4 / 200.1 / 296.5 | 1.57 / 2.87 / 0.93 | 36.3 / 29.8 / 42.8 | -11 / -17 / -18 |
| EM6 | limiter L 0.5 um | schematic | 0.667 / 0.587 / 0.727 | 246.7 / 197.9 / 292.6 | 1.68 / 3.06 / 0.99 | 37.0 / 30.6 / 43.6 | -12 / -24 / -14 |
| EM7 | limiter W 3.6 um | schematic | 0.840 / 0.751 / 0.876 | 238.9 / 189.5 / 287.7 | 1.64 / 2.99 / 0.98 | 39.0 / 33.5 / 44.5 | -50 / -58 / -56 |
| EM12 | limiter W 4.0 um | schematic | 0.822 / 0.728 / 0.863 | 241.9 / 192.3 / 290.9 | 1.58 / 2.88 / 0.94 | 38.2 / 32.6 / 43.9 | -46 / -49 / -54 |
| EM9 | limiter W 4.4 um | schematic | 0.805 / 0.708 / 0.850 | 244.8 / 194.8 / 294.0 | 1.53 / 2.79 / 0.91 | 37.5 / 31.7 / 43.3 | -43 / -41 / -52 |
| EM10 | limiter W 4.8 um | schematic | 0.789 / 0.689 / 0.838 | 247.5 / 197.1 / 297.0 | 1.49 / 2.72 / 0.89 | 36.8 / 30.9 / 42.7 | -40 / -34 / -51 |
| EM11 | limiter W 5.6 um | schematic | 0.754 / 0.651 / 0.810 | 253.4 / 201.8 / 303.9 | 1.43 / 2.61 / 0.85 | 35.3 / 29.2 / 41.4 | -34 / -23 / -46 |
| EM8 | limiter W 14 um | schematic | 0.424 / 0.298 / 0.533 | 311.9 / 246.5 / 373.9 | 1.28 / 2.32 / 0.77 | 20.4 / 13.6 / 27.9 | +4 / +32 / -11 |
| EM13 | O1 resets W 0.42 um | schematic | 0.770 / 0.648 / 0.826 | 267.2 / 213.6 / 318.9 | 1.35 / 2.46 / 0.81 | 34.6 / 28.0 / 40.8 | -25 / -7 / -39 |
| EM14 | O1 resets W 2.0 um | schematic | 0.672 / 0.563 / 0.740 | 267.4 / 212.8 / 320.7 | 1.39 / 2.53 / 0.83 | 31.7 / 25.4 / 38.1 | -26 / -10 / -39 |
| EM15 | latch inputs L 0.75 um | schematic | 0.728 / 0.627 / 0.785 | 281.2 / 222.8 / 338.1 | 1.49 / 2.69 / 0.89 | 33.1 / 27.5 / 39.0 | -34 / -29 / -45 |
| EM17 | limiter W 4.0 um | extracted | 0.718 / none / 0.763 | 422.0 / none / 519.1 | 2.97 / none / 1.69 | 28.8 / none / 32.4 | -41 / -126 / -32 |
| EM16 | limiter W 4.4 um | extracted | 0.701 / none / 0.748 | 425.6 / none / 523.8 | 2.88 / none / 1.65 | 28.2 / none / 31.8 | -35 / -108 / -29 |

Each cell gives tt / ss / ff. The present limiters are 7 um wide (`tail_x`) and 0.35 um long.

A longer limiter raises |Vthp| and the saving, but the saving that eq. 5 and 6 predict grows in
about the same proportion, so the ratio stays at 0.59 at ss, and at 0.5 um the delay at ss passes
3 ns. A narrower limiter lifts the ratio at every corner. At 4.0 and 4.4 um the schematic meets
the row, with 0.728 and 0.708 at ss, while the delay at ss stays at 2.88 and 2.79 ns and the
saving at 32.6 and 31.7 %. With 4.0 um limiters the schematic's offset rows hold, at a sigma of
1.89, 1.93 and 1.83 mV, a worst agreement of 0.2 mV and 5.99 mV for |mean| + 3 sigma at ss (run
EM18). The layout passes DRC and LVS at 592.45 um2 (run EM20), and at 593.16 um2 with 4.4 um (run
EM21). Limiters twice as wide let O1 run past the stop at tt and ss, and the ratio falls to 0.30 at
ss with a saving of 13.6 %. Narrower O1 resets raise the ratio to 0.65 at ss, mostly because the
conventional block then spends 12 to 20 fJ more, which saves nothing in `dtcomp`. Longer latch
inputs put more gate on O1 and reach 0.63 at ss, at a cost of 13 to 22 fJ and 0.21 ns at ss.

After extraction the narrower limiters bring tt and ff into the range, at 0.718 and 0.763 with 4.0
um and 0.701 and 0.748 with 4.4 um (runs EM17 and EM16). At ss the testbench prints nothing, as it
does for the present block, because the evaluation there is too slow already and narrower limiters
slow it further. With 4.0 um limiters no period at ss reaches the 0.54 V that the testbench needs
by the end of evaluation (0.16 to 0.33 V, and -0.03 V in the first period). In 7 of the 40 offset
samples at ss the slow ramp never flips, so they print no offset, and the other 33 give a sigma of
3.14 mV (run EM19). At tt the delay grows from 2.61 to 2.97 ns. No attempt therefore meets the row
at all three corners after extraction, and the row stays out of reach with these attempts as its
record. The limiters' width is the size that moves the ratio, and it must be traded against the
delay at ss, which the extracted block has to win back first (*dtcomp datasheet*, section
*Where the extracted block loses*).

### Runs

Runs EM1 and EM2 were made on a clone of commit 9d46698 as committed. Every other run was made on
the same clone with the limiters' width as a size of its own, `lim_w`, read by `sizing/core.py`,
`xschem/make_schematics.py` and `megro::block`. At 7 um it gives the present schematics and
layout, and run EM3 repeats EM1 to the last digit. The tran testbench's limiter copy takes the
limiters' L, so that `vthp_v` belongs to the limiters that are drawn.

| run | what |
|---|---|
| EM1, EM3 to EM15 | the attempt's sizes in `sizing/sizes.json`, `python3 xschem/make_schematics.py`, `make netlist`, then `signoff sim signoff/dtcomp.toml tran --schematic -j 3` |
| EM2, EM16, EM17 | the same, then `make gds BLOCK=dtcomp` and `signoff sim signoff/dtcomp.toml tran -j 3` |
| O1 levels | each run's deck (`spec/tran/CORNER_vid_0.001/run.sp`) copied with `meas tran ... find v(xlim.o1p) at=...` for O1P and O1M, 0.1 ns before each falling CLK edge, and rerun in ngspice |
| EM18, EM19 | `signoff sim signoff/dtcomp.toml offset --schematic -j 3` with 4.0 um limiters, and the same on the extracted block |
| EM20, EM21 | `signoff run signoff/dtcomp.toml --only drc,lvs` with 4.0 and 4.4 um limiters |
| EM22, EM23 | the study's core tran deck (`core.tran_deck`) at tt, ss and ff with each supply pin integrated over the first nanosecond after CLK falls, the rest of the reset and the evaluation, at the present sizes and with 4.0 um limiters |
| EM24 | the same deck at the present sizes with 0 V sources in series with EM5's drain, the input pair's drains and the O1 resets |

## Delay model

The double-tail analysis puts t0 = 2 Vthn C_Lout / I_tail2, for a latch with its own clocked
tail. Here the latch has no tail: its inputs sit in series below the cross-coupled NMOS, gated
by O1. So the study re-derives the delay as five parts:

| part | model |
|---|---|
| t_clock | the clock inverter pulls M5's gate half way: C_clkb (VDD/2) / I_clk |
| t_charge | O1 rises to Vthn on half the tail current: Vthn C_O1 / (I_tail / 2) |
| t_fall | O1 goes on rising at that rate, and the latch inputs take the latch nodes down by the cross-coupled PMOS's abs(Vth), with a current that grows with the square of the time |
| t_latch | (C_L / gm_eff) ln((VDD/2) / dV0), dV0 the imbalance that the O1 difference has set up by then |
| t_out | the output inverter takes its 10 fF half way up |

C_O1 is the charge-equivalent capacitance from 0 to Vthn, and the currents, gm and the other
capacitances come from operating points of the core (`core.bias`). The model reads 28 to 39 %
under the bench (S2), against the project's aim of 20 %. In S1, with the latch PMOS half as wide,
it read 16 to 39 %: the wider PMOS doubles the latch's gm in the model's regeneration at ss, while
the bench's delay there grew by 0.02 ns. The largest gap is t_charge: the tail
current does not start at its full value, because M5's gate takes the clock inverter's fall
time to come down. In a probe run of the tran deck at ff with crossing measures added, O1
reached Vthn 0.38 ns after the clock edge, against 0.21 ns for t_clock and t_charge together.

## Mirror limits

`megro::mirror` draws a reference of R1 units and an output of R2 units from equal fingers, in a
common-centroid row. With the output at the reference's drain voltage, the schematic's ratio is
exactly R2/R1, so every departure from it is either mismatch of the devices or what the layout
adds. The generator's contract is that the layout adds no mismatch beyond the devices' own
area. You can check both parts with the mirror bench and its four rows in the library's
sign-off.

The bench feeds each reference with 5 uA per um of its width, 10 uA in `tailm` and 40 uA in
`mirror_nlvt_2to6`, holds the output drain at the reference's drain voltage, and prints
100 (Iout / Iref / (R2/R1) - 1) as `ratio_p_pct` and `ratio_n_pct`. A reference whose drain
comes within 50 mV of a rail, for example because its diode is missing, gives a failed figure
rather than a number.

A threshold difference between the two devices moves the ratio by gm/Id times that difference.
The study's Avt is a device pair's, sigma(Vth_A - Vth_B) = Avt / sqrt(W L) for two equal
devices, so one device of gate area A has Avt / sqrt(2 A). The prediction is therefore

sigma(dI/I) = gm/Id x Avt / sqrt(2) x sqrt(1/A_R + 1/A_O)

where A_R and A_O are the whole gate areas of the reference and the output, all fingers. Avt is
the device table's value at the mirror's L, and gm/Id is that of one reference finger in an
operating point of the generator's schematic at the bench's bias, tt. Note that the sqrt(2)
matters. Without it the prediction would stand at about 1.7 times the sigma that the sign-off
measures in run R9 (below), and the sigma rows would be that much looser.

The sigma rows take the prediction times 1 + 2 x 0.113, two standard errors of a 40-sample
sigma, rounded down to 0.1 %. The ratio rows measure the extracted layout with no mismatch,
where only the wiring's drops remain. Their limit is a tenth of the same mirror's sigma limit,
rounded down to 0.01 %, so the layout's own error moves |mean| + 3 sigma by at most about 3 %.

In S2, `tailm` has gm/Id 6.44 /V and 0.70 and 2.80 um2 of gate, which with Avt 16.05 mV um
predicts 9.76 %. The limits are 11.9 % and +-1.19 %. `mirror_nlvt_2to6` has gm/Id 12.86 /V
and 4 and 12 um2, which with Avt 9.07 mV um predicts 4.76 %, for limits of 5.8 % and +-0.58 %.
The library's sign-off reads 8.31 % and 3.99 %, 0.85 and 0.84 of the predictions, and ratio
errors of 0.24 to 0.28 % and 0.27 to 0.36 % over the three corners (*megro library cells:
figures*, run R9).

`tailm` is the architecture's example mirror, and its 3 sigma of about 29 % is far too wide
for a bias mirror. To keep 3 sigma inside a 15 % margin, a bias mirror needs a sigma of 5 %. At
the same current density, finger counts and L, gm/Id stays and the sigma goes as 1 / sqrt(W),
so `tailm` would need fingers of 3.815 x 0.35 um (S2).

## The schematics on the tran bench

The sizes above are typed into the xschem schematics of `dtcomp` and `dtcomp_conv`, and the
tran testbench (`xschem/tb_tran.sch`) judges them in `signoff run signoff/dtcomp.toml`. Both
blocks stand side by side, each on its own VDD and CLK source, with 10 fF on each output and
Vid = 1 mV changing sign in every reset. The bench reads the delay from CLK's rising 50 %
crossing to |V(OUTP) - V(OUTN)| = VDD/2 in each of nine evaluations and prints the larger. It
takes the energy from the VDD and CLK sources over the eight whole periods after the first. A
period that decides wrong, or not by VDD/2, leaves every figure unprinted, so the sign-off
reads a miss.

| corner | delay, ns | conv., ns | energy, fJ | conv., fJ | saving, % |
|---|---|---|---|---|---|
| tt | 1.356 | 1.014 | 262.4 | 389.8 | 32.7 |
| ss | 2.469 | 1.823 | 208.6 | 283.6 | 26.4 |
| ff | 0.812 | 0.614 | 314.5 | 516.7 | 39.1 |

Run B1: `signoff run signoff/dtcomp.toml` on the schematics and the bench of commit cdb7f34. Run
B2: the same with `model_ratio` added to the bench, which leaves the figures above as they were. The figures equal S2's, because the
schematics hold the same devices as the study's core. The delay row (3 ns) and the saving row
(15 %) are met, and the energy row is missed at every corner, as the study found.

### Offset

The offset testbench (`xschem/tb_offset.sch`) finds each sample's offset by bisection and by
a slow ramp (the README's section on the offset testbench). On the schematic, with the 40
fixed-seed samples a corner that the sign-off draws, it reads:

| corner | offset sigma, mV | abs(mean) + 3 sigma, mV | largest abs(ramp - bisection), mV |
|---|---|---|---|
| tt | 1.875 | | 0.2 |
| ss | 1.914 | 5.948 | 0.2 |
| ff | 1.834 | | 0.2 |

Run B3: `signoff run signoff/dtcomp.toml` on the tree of commit aa9958f. All three offset rows
are met on the schematic. The ramp and the bisection differ by 0 or one 0.2 mV step, since the
ramp's steps start from the bisection's result. Over 500 samples at tt the sigma is 2.159 mV, and
the first 40 of them, the ones CI draws, read 1.875 mV (*Offset over mismatch*, run M1). The
study predicted 2.68 mV at tt from the pair's and the latch inputs' Avt and the measured gain at
the latch (S2), 24 % more than the 500-sample figure. One sample takes about 4.6 s of one core
against the project's budget of 15 s: three samples took 13.9 s in run B4, `signoff sim
signoff/dtcomp.toml offset --schematic --corner tt --samples 3 -j 1` pinned to one core.

### The crossings

The specification's supply range (1.08 to 1.32 V) and temperature range (-40 to 85 C) cross
with its three processes in twelve cases, the ss and ff corners among them. `make crossings`
runs the tran testbench once at each on the extracted blocks at Vid = 1 mV, and at tt, -40 C,
1.08 V also at 5, 20 and 50 mV. A run with a late period is repeated with the testbench's check
of wrong periods left out, so that each period's delay can be read. The same command reads the
thresholds of one drawn finger of the limiter, the latch inputs and the input pair at each case.
From them come the supply floor abs(Vthp) + 1.5 Vthn of *A low-power dynamic comparator for
low-offset applications* (The Proposed Circuit) and the input pair's headroom VDD - Vcm -
abs(Vthp,in) as evaluation starts. The tables below are run CR1, `python3 -m sizing.crossings
--jobs 7` on commit 3181542.

Every period of `dtcomp` decides in time at nine of the twelve cases. It does not decide in
time at tt, -40 C, 1.08 V, nor at ss, -40 C, 1.08 V, and you must not use it there. At tt,
-40 C, 1.08 V every period is still undecided when CLK falls at Vid of 1, 5 and 20 mV, and
every period decides in time from 50 mV. At ss, -40 C, 1.08 V neither block decides at all. At
the ss corner (85 C, 1.08 V) the first period is late, as the delay row on `signoff/pending`
says.

Both cold cases at 1.08 V stand below the paper's floor. In the cold the lvt thresholds rise, so
the limiters stop O1 near VDD - abs(Vthp), only about 0.15 V above the latch inputs' threshold
at tt, and the input pair starts with 0.04 V of headroom at tt and none at ss. O1 creeps towards
that level, and the latch inputs get little gate drive. `dtcomp_conv`, whose O1 is not stopped,
decides 5 mV in time there, and at 1 mV still leaves four periods late.

#### Attempts at tt, -40 C, 1.08 V

Each attempt is an edit of the extracted netlists of both blocks in CR1's own run folders,
rerun by ngspice with the check of wrong periods left out, so that the wiring stays as drawn.
A change that is common to both tails is made in both, so that the saving compares like with
like.

- A1 puts the clock and output inverters, which are slow in the cold on the regular flavours,
  on `nfet_01v8_lvt` and `pfet_01v8_lvt`. The latter needs L = 0.35 um, and the block that the
  generator draws with them (a copy of `megro/block.tcl` edited by the same command) is
  665.68 um2.
- A2 adds limiters 1.5 times as wide, so that they starve the tail later.
- A3 adds, to A1, an input pair in fingers of 2.816 um, where the models' bin of 1 to 3 um
  gives the pair a lower abs(Vthp) than today's 14.08 um fingers, latch inputs in fingers of
  0.5 um, and a tail 1.5 times as wide in both blocks. The input pair's box is drawn by
  `megro::pair` in one to three rows of such fingers and carried on to the five rows that its
  width takes.

A1 and A2 leave every period late at 1 mV. A3 decides in time, with savings of 15 % or more at
the three corners, but its input pair alone is more than twice today's, far past the area row,
whose margin is 2.24 um2. The case is therefore out of reach within the area row and stays on
`signoff/pending` as `brief:crossing:tt_cold` with these figures.

<!-- tables written by python3 -m sizing.crossings: begin -->

The extracted blocks at Vid = 1 mV. A period is in time when its outputs stand VDD/2 apart the right way round 0.1 ns before CLK falls. A delay range counts apart the periods whose outputs never stand VDD/2 apart before the run ends, and those whose last decision still stands at CLK's edge (carried over):

| case | dtcomp in time | dtcomp delay, ns | dtcomp_conv in time | dtcomp_conv delay, ns | energy, fJ | saving, % | O1 at the end, V | VDD - abs(Vthp), V | floor, V (margin) | headroom, V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.08 V | 0 of 9 | 6.41 to 6.76, 1 never | 5 of 9 | 4.42 to 5.24, 1 never | 296.5 | 9.4 | 0.620 | 0.676 | 1.194 (-0.114) | +0.039 |
| tt, 85 C, 1.08 V | 9 of 9 | 2.90 to 3.18 | 9 of 9 | 2.28 to 2.60 | 406.5 | 19.2 | 0.851 | 0.925 | 0.802 (+0.278) | +0.284 |
| tt, -40 C, 1.32 V | 9 of 9 | 1.98 to 2.18 | 9 of 9 | 1.46 to 1.67 | 497.1 | 25.2 | 0.967 | 0.924 | 1.183 (+0.137) | +0.287 |
| tt, 85 C, 1.32 V | 9 of 9 | 1.60 to 1.79 | 9 of 9 | 1.33 to 1.54 | 693.9 | 27.2 | 1.034 | 1.174 | 0.791 (+0.529) | +0.533 |
| ss, -40 C, 1.08 V | 0 of 9 | no decision | 0 of 9 | no decision | 178.4 | -11.5 | 0.293 | 0.558 | 1.355 (-0.275) | -0.066 |
| ss, 85 C, 1.08 V | 8 of 9 | 4.35 to 4.92 | 9 of 9 | 3.24 to 3.89 | 355.4 | 17.0 | 0.767 | 0.806 | 0.964 (+0.116) | +0.179 |
| ss, -40 C, 1.32 V | 9 of 9 | 3.20 to 3.52 | 9 of 9 | 2.16 to 2.45 | 451.5 | 22.3 | 0.834 | 0.806 | 1.344 (-0.024) | +0.183 |
| ss, 85 C, 1.32 V | 9 of 9 | 2.15 to 2.43 | 9 of 9 | 1.76 to 2.07 | 578.1 | 30.9 | 0.995 | 1.055 | 0.953 (+0.367) | +0.428 |
| ff, -40 C, 1.08 V | 9 of 9 | 3.28 to 3.53 | 9 of 9 | 2.27 to 2.51 | 342.8 | 10.6 | 0.796 | 0.795 | 1.033 (+0.047) | +0.144 |
| ff, 85 C, 1.08 V | 9 of 9 | 2.06 to 2.25 | 9 of 9 | 1.68 to 1.88 | 501.4 | 15.4 | 0.887 | 1.045 | 0.640 (+0.440) | +0.389 |
| ff, -40 C, 1.32 V | 9 of 9 | 1.37 to 1.51 | 9 of 9 | 1.06 to 1.20 | 551.2 | 28.2 | 1.018 | 1.043 | 1.022 (+0.298) | +0.393 |
| ff, 85 C, 1.32 V | 9 of 9 | 1.25 to 1.39 | 9 of 9 | 1.05 to 1.22 | 876.7 | 19.0 | 1.079 | 1.294 | 0.628 (+0.692) | +0.639 |
| tt, 27 C, 1.2 V | 9 of 9 | 2.35 to 2.60 | 9 of 9 | 1.81 to 2.07 | 452.8 | 23.6 | 0.925 | 0.938 | 0.973 (+0.227) | +0.299 |

At tt, -40 C, 1.08 V, by Vid:

| Vid, mV | dtcomp in time | dtcomp delay, ns | dtcomp_conv in time | dtcomp_conv delay, ns |
|---|---|---|---|---|
| 1 | 0 of 9 | 6.41 to 6.76, 1 never | 5 of 9 | 4.42 to 5.24, 1 never |
| 5 | 0 of 9 | 6.14 to 6.58, 1 never | 9 of 9 | 4.26 to 4.37 |
| 20 | 0 of 9 | 5.37 to 5.84, 1 never | 9 of 9 | 3.99 to 4.08 |
| 50 | 9 of 9 | 4.65 to 4.81 | 9 of 9 | 3.64 to 3.71 |

Attempts, each an edit of the extracted netlists of both blocks, rerun:

| attempt | change | tt, -40 C, 1.08 V, 1 mV: in time, ns | the same, 5 mV | tt delay, ns | tt saving, % | ss saving, % | ff saving, % | area, um2 |
|---|---|---|---|---|---|---|---|---|
| A1 | clock and output inverters on the lvt flavours, pfet_01v8_lvt at L = 0.35 um | 0 of 9, 5.51 to 5.95, 1 never | 0 of 9, 5.22 to 5.73, 1 never | 2.13 to 2.42 | 23.4 | 16.9 | 28.0 | 665.68 |
| A2 | A1, and the limiters 1.5 times as wide | 0 of 9, 5.11 to 5.72, 1 never | 4 of 9, 4.87 to 5.39, 3 carried over | 2.01 to 2.27 | 18.6 | 11.5 | 23.7 | more than A1's |
| A3 | A1, the input pair in fingers of 2.816 um (the models' bin of 1 to 3 um), the latch inputs in fingers of 0.5 um and the whole tail 1.5 times as wide | 9 of 9, 4.05 to 4.58 | 9 of 9, 3.88 to 4.22 | 1.85 to 2.15 | 21.1 | 15.5 | 25.2 | more than A1's; the input pair alone 17.22 x 26.00 um in 5 rows, against 12.17 x 16.73 um |

Thresholds of one drawn finger each: limiter `pfet_01v8_lvt` 0.875 x 0.35 um, latch input `nfet_01v8_lvt` 1.5 x 0.5 um, input `pfet_01v8_lvt` 14.08 x 0.35 um.

<!-- tables written by python3 -m sizing.crossings: end -->

## Latch limits

`lat` is the latch of `dtcomp` at the study's sizes, drawn by `megro::xlatch`. The generator
draws each latch device as one unit of two fingers of at least 0.42 um, so the latch PMOS is
0.84 um wide, where S1 had 0.42 um. That moved the delay at ss from 2.451 to 2.469 ns and the
energy by 1 to 2 fJ (S2 against S1).

Two benches judge the cell, each with the latch in its place in `dtcomp`: on each output the
latch reset (`pfet_01v8`, 0.42 x 0.15 um) and the output inverter with its 10 fF load.

The time constant (row `lat_tau`) is read with the sources on VSS. The bench holds Q 1 mV above
QB at the latch's metastable point, lets go, and takes tau from the time the difference needs
to grow from 3 to 30 mV. In the delay model t_latch = tau ln((VDD/2) / dV0). If the whole margin
that the delay row leaves at a corner went into regeneration, tau could grow by
(3 ns - delay) / ln((VDD/2) / dV0) over the model's C_L / gm_eff:

| corner | delay, ns | C_L / gm_eff, ns | dV0, mV | ln((VDD/2) / dV0) | tau allowed, ns |
|---|---|---|---|---|---|
| tt | 1.356 | 0.078 | 20.0 | 3.40 | 0.562 |
| ss | 2.469 | 0.171 | 18.1 | 3.40 | 0.327 |
| ff | 0.812 | 0.026 | 24.2 | 3.31 | 0.688 |

The least, at ss, rounded down to 10 ps, is the limit: 320 ps at every corner (S2,
`models.latch_tau_limit`). In the block the latch's sources reach VSS through the latch inputs,
which lowers gm_eff, so the block's tau is longer than the bench's. The row is a bound that the
latch must meet, and the delay row on the tran bench remains the judge of the block.

The imbalance (row `lat_sys`) is read with the latch inputs (`nfet_01v8_lvt`, 6.0 x 0.5 um)
below SQ and SQB, their gates on one ramp plus and minus half the imbalance. Bisection finds the
imbalance at which the decision turns. With no mismatch that is the layout's own asymmetry.
Held, like the pairs' layout rows, to 0.1 mV at the comparator's input, and carried to the
latch inputs by the least measured pre-amp gain at the latch (6.17 at ss, S2), the limit is
0.617 mV, rounded down to 0.61 mV.

On the generator's schematic the bench reads tau = 59 ps at tt, against C / gm_eff = 72.8 ps
from one AC analysis of the same latch and loads with the outputs driven in opposite phase
(`tests/py/test_latch_bench.py`). The AC analysis at 1 MHz gives the output inverter's gate its
full Miller capacitance, which the 60 ps of regeneration leave no time to build, so C / gm_eff
reads high. The schematic reads 149 ps at ss and 27 ps at ff, and the extracted `lat` 2.1 times
as much at each corner, 318 ps at ss (*megro library cells: figures*, runs R11 and R12).

## Models against the bench

The tran testbench reads the same delay and energies on the xschem schematics (run B1) as the
study's own tran deck on its core (S2), so the table *Models against the bench* at the end of
this page holds the models against both. The project's aim is a delay within 20 % and an
energy within 10 %.

The energy model of the conventional block, eq. 6 plus the latch, clock and output energy that
the bench gives that block, lies within 1 to 2 % of the bench at every corner (S2). The model of
the limited block, eq. 5 plus the same shares, reads 17 to 24 % low. The whole gap is in the
pre-amplifier: at tt the limited pre-amplifier takes 177.9 fJ against eq. 5's 124.1 fJ, a
difference of 53.8 fJ, while the block's model and bench differ by 50.9 fJ. Eq. 5 counts the
charge that lifts both pre-amp outputs to VDD - |Vthp|, and O1 does end there (the energy-model
table). The charge that the limited pre-amplifier draws beyond it is not on O1. The study has
not yet shown where it goes. The tail's own nodes, which recharge in every period and which
eq. 5 leaves out, are the first candidate.

The delay model reads 28 to 39 % under the bench (S2), past the aim of 20 %. The largest part of
the gap is t_charge, as the section on the delay model says.

## Area budget

The specification holds `dtcomp` to 600 um2 of bounding box. Before the block is laid out, its
area is estimated from the megro cells at the study's sizes. `blocks/dtcomp_budget.tcl` draws
each matched primitive of the block with its own ring, estimates the devices that megro has no
primitive for, and totals the parts for several floorplans against the area row, whose limit it
reads from the specification. It takes the sizes from `sizing/sizes.json` after the file's
check, writes its cells into a build folder of its own (`build/budget/`), and stops with an
error that names the file and the key when the file is refused:

    make budget

Each part is printed as `budget: NAME W H AREA KIND`, its box with the ring in um and um2, where
KIND is `drawn`, `half`, `estimate` or `shared`. Each floorplan is printed as
`total: FLOORPLAN PARTS ROUTING TOTAL LIMIT NAMES`. The last line says whether the least total
is within the area row, and by how much it is within or over. The budget stays an estimate, so
a total over the row is an answer and the run still exits 0. `tests/py/test_area_budget.py`
runs the script and holds every figure below to the run.

Run A1: `blocks/dtcomp_budget.tcl` on commit 0cd01d5 with the working tree, on the sizes of
run S2, which round 1 chose and the first layout took. Every figure in this section is A1's,
and `tests/py/test_area_budget.py` reruns the budget at those sizes. Round 2 replaces the
budget by the predicted box (below).

### Parts

Every ring is 0.5 um wide, an n-tap ring around p devices and a p-tap ring around n devices and
the latch. Each primitive keeps a common-centroid pattern and one dummy at each row end.

| part | devices | kind | size and layout | box with ring, um | area, um2 | run |
|---|---|---|---|---|---|---|
| `input_2x8` | M3, M4 | primitive | `pfet_01v8_lvt`, ABBAABBA/BAABBAAB, 7.04 x 0.35 um fingers, as `pair_p` | 19.12 x 20.95 | 400.6 | A1 |
| `input_1x16` | M3, M4 | primitive | the same devices in one row, ABBAABBAABBAABBA, 7.04 x 0.35 um | 24.31 x 11.59 | 281.8 | A1 |
| `input_1x8` | M3, M4 | primitive | one row, ABBAABBA, 14.08 x 0.35 um | 14.07 x 18.63 | 262.1 | A1 |
| `input_1x4` | M3, M4 | primitive | one row, ABBA, 28.16 x 0.35 um | 8.95 x 32.71 | 292.8 | A1 |
| `limiters` | M14, M15 | primitive | `pfet_01v8_lvt`, ABBA, 1.75 x 0.35 um | 8.95 x 6.30 | 56.4 | A1 |
| `tail` | M5 | half a primitive | `pfet_01v8_lvt`, ABBA of two M5s, 3.5 x 0.35 um, halved | 8.95 x 8.05 | 36.0 | A1 |
| `latch_inputs` | MIP, MIM | primitive | `nfet_01v8_lvt`, ABBA, 1.5 x 0.5 um | 9.81 x 5.60 | 54.9 | A1 |
| `latch` | MXNP, MXNM, MXPP, MXPM | primitive | `megro::xlatch`, n 0.5 x 0.15 um, p 0.42 x 0.35 um, as `lat` | 6.03 x 7.52 | 45.3 | A1 |
| `o1_resets` | M6, M7 | estimate | `nfet_01v8`, 1.0 x 0.15 um | 4.31 x 4.55 | 19.6 | A1 |
| `latch_resets` | MRP, MRM | estimate | `pfet_01v8`, 0.42 x 0.15 um | 4.35 x 4.92 | 21.4 | A1 |
| `clock_n` | CK1N, CK2N | estimate | `nfet_01v8`, 1.0 x 0.15 um | 4.31 x 4.55 | 19.6 | A1 |
| `clock_p` | CK1P, CK2P | estimate | `pfet_01v8`, 2.0 x 0.15 um | 5.23 x 5.50 | 28.8 | A1 |
| `output_n` | OPN, OMN | estimate | `nfet_01v8`, 0.42 x 0.15 um | 3.43 x 4.47 | 15.3 | A1 |
| `output_p` | OPP, OMP | estimate | `pfet_01v8`, 0.84 x 0.15 um | 5.23 x 4.92 | 25.7 | A1 |
| `shared_p_input_2x8` | `input_2x8`, `limiters`, `tail`, the p estimates | one ring a well | one n-tap ring | 24.09 x 20.95 | 504.7 | A1 |
| `shared_p_input_1x16` | `input_1x16`, the same | one ring a well | one n-tap ring | 33.91 x 11.59 | 393.0 | A1 |
| `shared_p_input_1x8` | `input_1x8`, the same | one ring a well | one n-tap ring | 19.72 x 18.63 | 367.3 | A1 |
| `shared_p_input_1x4` | `input_1x4`, the same | one ring a well | one n-tap ring | 12.05 x 32.71 | 394.0 | A1 |
| `shared_n` | `latch`, `latch_inputs`, the n estimates | one ring a well | one p-tap ring | 16.48 x 7.52 | 123.9 | A1 |

The input pair keeps the study's 16 fingers of 7.04 um a device in every choice, so that its
gate area and its mismatch stay those of `pair_p`. The latch inputs and the limiters take one
row of ABBA, the fewest units that a common-centroid row holds, with each device's width in four
fingers. megro draws no single device, so M5 is drawn as a pair of two M5s and half its box is
counted.

The resets and the inverters are estimated as a megro row would draw each device: a unit of two
fingers around its drain where half the width is a legal finger (0.42 um or more), else one
finger, with the row's three metal 2 buses on each side. The two devices of a part stand a
diffusion spacing apart, in their own ring. Each inverter pair is split into its n and its p
devices, since each well takes its own ring.

megro cannot draw one ring around several primitives. `megro::guardring` rings the cell of one
megro command, and placing primitives together is the work of `megro::block`, which is not built
yet. The shared rings are therefore estimated. Each member's box without its ring is grown by
0.34 um, the n-diffusion to n-well spacing and the widest that two neighbouring cells need. The
members are packed without gaps into a rectangle as tall as the tallest member, and one ring is
put around it. The ring's reach (rules LU.2 and LU.3) is checked as if the whole rectangle were
diffusion. The latch inputs are n devices and cannot share the input pair's n-tap ring, so they
share the latch's p-tap ring instead, with every other n device of the block.

### Routing allowance

The allowance for routing is 20 % of the sum of the parts. This is a common rule of thumb for
a block placed by hand, not a measurement. Each part's box already holds its own buses and metal
3 tracks, so the allowance covers only the channels between the parts and the gaps that parts of
unequal shape leave in a rectangle. Note that both kinds of floorplan count their boxes as if
they packed without gaps, so the allowance must cover those gaps in both.

### Totals

| floorplan | input pair | rings | parts, um2 | routing, um2 | total, um2 | against 600 um2 | run |
|---|---|---|---|---|---|---|---|
| `rings_input_2x8` | `input_2x8` | one a part | 723.7 | 144.7 | 868.4 | 268.4 over | A1 |
| `rings_input_1x16` | `input_1x16` | one a part | 604.9 | 121.0 | 725.9 | 125.9 over | A1 |
| `rings_input_1x8` | `input_1x8` | one a part | 585.3 | 117.1 | 702.3 | 102.3 over | A1 |
| `rings_input_1x4` | `input_1x4` | one a part | 615.9 | 123.2 | 739.1 | 139.1 over | A1 |
| `wells_input_2x8` | `input_2x8` | one a well | 628.6 | 125.7 | 754.3 | 154.3 over | A1 |
| `wells_input_1x16` | `input_1x16` | one a well | 516.9 | 103.4 | 620.3 | 20.3 over | A1 |
| `wells_input_1x8` | `input_1x8` | one a well | 491.2 | 98.2 | 589.5 | 10.5 under | A1 |
| `wells_input_1x4` | `input_1x4` | one a well | 517.9 | 103.6 | 621.5 | 21.5 over | A1 |

### What the layout must take

With the input pair drawn as `pair_p` and one ring a part, `dtcomp` takes 868.4 um2, 268.4 um2
over the row. At a 20 % allowance the row leaves 500 um2 for the parts, and the parts take
723.7 um2, of which the input pair is 400.6. The input pair is the primitive that must shrink,
and no single choice shrinks it enough. The layout must take both of the following:

- One row of ABBAABBA with 14.08 um fingers for the input pair, 262.1 um2 against 400.6. Two
  rows cost more than one, because the second row adds a set of buses between the rows and puts
  the drain tracks beyond the row ends. Of the one-row choices, 14.08 um fingers give the
  smallest box. The buses above and below a row cost in proportion to its length, and the row
  ends and the ring in proportion to its height, so the squarest of the three is the smallest.
- One ring a well in place of one a primitive. One n-tap ring surrounds the input pair, the
  limiters, M5 and the small p devices, and one p-tap ring the latch, the latch inputs and the
  small n devices. With the one-row pair this takes the parts from 585.3 to 491.2 um2.

Together they give 589.5 um2, 10.5 um2 under the row, with 8.8 um2 of the 500 um2 for parts
unused. That margin is smaller than the doubt in the allowance, since the floorplan meets the
row only while the routing takes 22.1 % of the parts or less. With one ring a primitive, even the
one-row pair leaves the block 102.3 um2 over, and the input pair's box would have to fall by a
further 85.3 um2, to 176.9 um2. Any growth of the pair's gate area, for example to win back
offset margin, must be paid for elsewhere in the block.

Note too that the boxes are those of the drawn layers, from each cell's manifest. The area row
is judged on the bounding box of the GDS that Magic writes, which grows the p implant around a
p-tap ring by about 0.25 um on each side: `pair_n` reads 84.0 um2 in the sign-off against 79.5
um2 drawn, and `lat` 48.8 against 45.3 (*megro library cells: figures*, run R11). An n-tap
ring's n-well is drawn already, so `pair_p` reads the same either way. Where a p-tap ring forms
an edge of the block, the block's box grows by up to 0.5 um in that direction, some 10 um2 on a
block of about 24 um a side, which takes the 10.5 um2 margin of the best floorplan to about
nothing.

The budget's cells are drawn for their area only. The one-row pair is a new layout of
`pair_p`. Before the block takes it, the library's sign-off rows for the pair's systematic
offset, drain capacitance balance and mismatch must be run on it, since their signed-off figures
are those of the two-row layout (*megro library cells: figures*, run R6).

## Tables

<!-- tables written by make sizing (sizing/study.py): begin -->

Made by `make sizing` on commit a953dd8 in 333 s; the ngspice runs are under `build/sizing/`, the sizes and figures in `sizing/sizes.json`.

### Sizes

| device | flavour | W, um | L, um |
|---|---|---|---|
| M3, M4 input pair | pfet_01v8_lvt | 16 x 7.04 | 0.35 |
| M5 clocked tail | pfet_01v8_lvt | 14 (conventional: 7) | 0.35 |
| M14, M15 limiters | pfet_01v8_lvt | 7 each | 0.35 |
| M6, M7 O1 resets | nfet_01v8 | 1.0 | 0.15 |
| latch inputs | nfet_01v8_lvt | 6.0 | 0.5 |
| latch NMOS | nfet_01v8_lvt | 1.0 | 0.15 |
| latch PMOS | pfet_01v8_lvt | 0.84 | 0.35 |
| latch resets | pfet_01v8 | 0.42 | 0.15 |
| output inverters | nfet_01v8 / pfet_01v8 | 0.42 / 0.84 | 0.15 |
| clock inverter CK1 (CLK to CLKB) | nfet_01v8 / pfet_01v8 | 1.0 / 2.0 | 0.15 |
| clock inverter CK2 (CLKB to CLKD) | nfet_01v8 / pfet_01v8 | 1.0 / 2.0 | 0.15 |

### Offset to W/L

| step | value |
|---|---|
| offset sigma row | 3 mV |
| latch share of the variance | 10% |
| input pair's limit (row `pair_p_sigma`) | 2.846 mV |
| sized for, one standard error of 40 samples below | 2.557 mV |
| Avt of `pfet_01v8_lvt` at L = 0.35 um | 16.048 mV um |
| W L of one input device | 39.40 um2 |
| input pair | `pfet_01v8_lvt`, ABBAABBA/BAABBAAB, 16 fingers of 7.04 x 0.35 um a device |
| least pre-amp gain at the latch, first tail (run `gain_*`) | tt 6.65, ss 6.35, ff 7.42 |
| latch inputs' limit (row `pair_n_sigma`) | 6.022 mV |
| W L of one latch input | 2.81 um2, least W 5.62 um |
| latch inputs | `nfet_01v8_lvt`, 6.0 x 0.5 um |
| gain at the chosen size, measured (runs `gain_chosen_*`) | tt 6.42, ss 6.18, ff 7.22 |
| gain at the chosen size, delay model | tt 8.73, ss 9.20, ff 9.52 |
| predicted sigma: pair with the latch inputs over the measured gain | tt 2.683 mV, ss 2.693 mV, ff 2.657 mV |

### Supply floor

VDD_min in V and its margin to the corner's VDD, limiter L = 0.35 um, by latch input L:

| latch input L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.35 | 1.001 (+17 %) | 0.992 (+8 %) | 1.050 (+20 %) | 1.372 (-27 %) | 0.680 (+37 %) |
| 0.5 | 0.976 (+19 %) | 0.962 (+11 %) | 1.029 (+22 %) | 1.342 (-24 %) | 0.659 (+39 %) |
| 0.75 | 0.942 (+21 %) | 0.924 (+14 %) | 1.001 (+24 %) | 1.308 (-21 %) | 0.627 (+42 %) |
| 1.0 | 0.925 (+23 %) | 0.904 (+16 %) | 0.985 (+25 %) | 1.289 (-19 %) | 0.610 (+44 %) |

The same with the latch input L = 0.5 um, by limiter L:

| limiter L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.35 | 0.976 (+19 %) | 0.962 (+11 %) | 1.029 (+22 %) | 1.342 (-24 %) | 0.659 (+39 %) |
| 0.5 | 1.072 (+11 %) | 1.043 (+3 %) | 1.141 (+14 %) | 1.427 (-32 %) | 0.764 (+29 %) |
| 0.75 | 1.122 (+7 %) | 1.088 (-1 %) | 1.195 (+9 %) | 1.467 (-36 %) | 0.821 (+24 %) |
| 1.0 | 1.140 (+5 %) | 1.104 (-2 %) | 1.215 (+8 %) | 1.480 (-37 %) | 0.842 (+22 %) |

corner: tt 1.2 V 27 C, ss 1.08 V 85 C, ff 1.32 V -40 C, ss_cold 1.08 V -40 C, ff_hot 1.08 V 85 C

Headroom at the chosen size and eq. 7's reduction, abs(Vthp) / VDD of the limiter:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| headroom of the input pair, V | 0.123 | 0.058 | 0.171 | -0.058 | 0.157 |
| eq. 7, limiter L = 0.35 um, % | 22.3 | 25.4 | 21.7 | 47.7 | 4.9 |

### Tail width

| X, um | delay at ss, ns | margin | energy at ff, fJ | margin | saving at ff, % |
|---|---|---|---|---|---|
| 2 | 4.361 | -45 % | 228.7 | -14 % | 48.7 |
| 3 | 3.506 | -17 % | 250.7 | -25 % | 48.1 |
| 4 | 3.039 | -1 % | 266.8 | -33 % | 46.5 |
| 5 | 2.774 | +8 % | 282.4 | -41 % | 44.3 |
| 6 | 2.599 | +13 % | 299.2 | -50 % | 41.7 |
| 7 | 2.482 | +17 % | 315.9 | -58 % | 39.1 |
| 8 | 2.407 | +20 % | 333.2 | -67 % | 36.4 |

### The chosen size at the three corners

Limits of the specification: delay 3 ns, energy 200 fJ, saving 15 %, model_ratio 0.7 .. 1.4.

| corner | delay, ns | conv., ns | energy, fJ | conv., fJ | saving, % | pre-amp, fJ | clock, fJ | latch, fJ | outputs, fJ | headroom, V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.363 | 1.020 | 263.5 | 391.7 | 32.7 | 178.8 | 42.1 | 26.3 | 15.7 | 0.123 |
| ss | 2.482 | 1.834 | 209.6 | 285.2 | 26.5 | 141.8 | 33.5 | 21.1 | 12.8 | 0.058 |
| ff | 0.815 | 0.617 | 315.9 | 518.8 | 39.1 | 212.5 | 52.1 | 31.7 | 18.9 | 0.171 |

| corner | abs(Vthp), V | C at 0 V, fF | C removed, fF | eq. 5, fJ | eq. 6, fJ | eq. 7, % | pre-amp, fJ | conv. pre-amp, fJ | predicted saving, % | saving, % | model_ratio | with C at 0 V | VDD - O1 at the end, V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.268 | 51.1 | 286.5 | 124.9 | 309.0 | 22.3 | 178.8 | 303.9 | 46.4 | 32.7 | 0.696 | 3.91 | 0.294 |
| ss | 0.275 | 54.0 | 216.5 | 91.2 | 219.6 | 25.4 | 141.8 | 216.2 | 44.5 | 26.5 | 0.588 | 2.36 | 0.285 |
| ff | 0.286 | 48.3 | 352.3 | 154.6 | 420.6 | 21.7 | 212.5 | 410.4 | 50.3 | 39.1 | 0.763 | 5.57 | 0.325 |

| corner | t_clock | t_charge | t_fall | t_latch | t_out | model, ns | bench, ns | model - bench |
|---|---|---|---|---|---|---|---|---|
| tt | 0.103 | 0.267 | 0.106 | 0.269 | 0.192 | 0.937 | 1.363 | -31 % |
| ss | 0.156 | 0.548 | 0.241 | 0.587 | 0.270 | 1.802 | 2.482 | -27 % |
| ff | 0.061 | 0.144 | 0.058 | 0.088 | 0.148 | 0.499 | 0.815 | -39 % |

### Models against the bench

| corner | delay model, ns | bench, ns | gap | energy model, fJ | bench, fJ | gap | conv. model, fJ | conv. bench, fJ | gap | saving model, % | saving bench, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.937 | 1.363 | -31 % | 212.6 | 263.5 | -19 % | 396.8 | 391.7 | +1 % | 46.4 | 32.7 |
| ss | 1.802 | 2.482 | -27 % | 160.2 | 209.6 | -24 % | 288.6 | 285.2 | +1 % | 44.5 | 26.5 |
| ff | 0.499 | 0.815 | -39 % | 263.0 | 315.9 | -17 % | 529.0 | 518.8 | +2 % | 50.3 | 39.1 |

### Attempts on the unmet rows

| attempt | change from the chosen size | delay at ss, ns | energy at ff, fJ | saving at ff, % |
|---|---|---|---|---|
| least_latch | latch at the least that megro::xlatch draws, resets and clock inverters at their least widths | 3.029 | 271.2 | 42.1 |
| limiter_0.5 | limiter L 0.5 um, a larger abs(Vthp) that stops O1 lower | 3.065 | 292.6 | 43.6 |
| limiter_1 | limiter L 1 um | no decision in time | 315.3 | 39.2 |
| pair_at_limit | input pair sized to the pair's limit with no sampling margin | 2.381 | 300.1 | 34.5 |
| input_l_0.5 | input pair L 0.5 um at the same W L | 3.082 | 292.4 | 27.8 |

### Round 2: the first layout's ratios

From `sizing/first_layout.json` (python3 -m sizing.first_layout on commit 14f5e4f):

| corner | t_dv0 sch., ns | t_dv0 ext., ns | ratio | t_regen sch., ns | t_regen ext., ns | lat's tau ratio | derated, ns | extracted, ns | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.993 | 1.815 | 1.83 | 0.382 | 0.819 | 2.01 | 2.585 | 2.598 | -0.5 % |
| ss | 1.869 | 3.468 | 1.86 | 0.639 | 3.402 | 2.09 | 4.806 | 4.924 | -2.4 % |
| ff | 0.566 | 1.030 | 1.82 | 0.256 | 0.489 | 2.01 | 1.545 | 1.506 | +2.6 % |

| latch | scale | tau ratio tt | ss | ff |
|---|---|---|---|---|
| `lat` | 1 | 2.01 | 2.09 | 2.01 |
| `lat_2x` | 2 | 1.68 | 1.74 | 1.68 |
| `lat_4x` | 4 | 1.49 | 1.50 | 1.51 |
| `lat_8x` | 8 | 1.41 | 1.40 | 1.47 |

### Round 2: sigma of each pair

| pair area | L, um | W a finger, um | samples | mean, mV | sigma, mV | worst agreement, mV |
|---|---|---|---|---|---|---|
| 0.64 | 0.35 | 4.51 | 200 | -0.259 | 2.453 | 0.20 |
| 0.64 | 0.5 | 3.15 | 200 | -0.254 | 2.422 | 0.20 |
| 0.8 | 0.35 | 5.63 | 200 | -0.234 | 2.224 | 0.20 |
| 0.8 | 0.5 | 3.94 | 200 | -0.230 | 2.189 | 0.20 |
| 1 | 0.35 | 7.04 | 200 | -0.214 | 2.017 | 0.20 |
| 1 | 0.5 | 4.93 | 200 | -0.210 | 1.981 | 0.20 |

### Round 2: the front

| pair area | L, um | other knobs, um | ss delay, ns | derated, ns | ff energy, fJ | saving tt, % | ss, % | ff, % | box, um2 | rules missed |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.64 | 0.35 | X 10, lim. L 0.35, latch x2, lat. in. 8, rst. 0.42, CK1 2/4, CK2 1/2 | 2.083 | 3.827 | 373.0 | 17.0 | 12.6 | 22.4 | 571.0 | sigma 2.45 mV; delay 3.83 ns; saving 12.6 % at ss |
| 0.64 | 0.35 | X 10, lim. L 0.35, latch x2, lat. in. 6, rst. 2, CK1 2/4, CK2 0.42/0.84 | 2.088 | 3.834 | 349.1 | 13.4 | 8.1 | 19.5 | 563.9 | sigma 2.45 mV; delay 3.83 ns; saving 13.4 % at tt; saving 8.1 % at ss |
| 0.64 | 0.35 | X 7, lim. L 0.35, latch x2, lat. in. 8, rst. 2, CK1 2/4, CK2 1/2 | 2.311 | 4.251 | 324.0 | 23.3 | 18.7 | 28.4 | 560.4 | sigma 2.45 mV; delay 4.25 ns |
| 0.64 | 0.35 | X 5, lim. L 0.35, latch x1, lat. in. 8, rst. 2, CK1 2/4, CK2 1/2 | 2.486 | 4.811 | 282.5 | 29.8 | 25.0 | 34.7 | 540.2 | sigma 2.45 mV; delay 4.81 ns |
| 0.64 | 0.35 | X 6, lim. L 0.5, latch x1, lat. in. 6, rst. 0.42, CK1 1/2, CK2 0.42/0.84 | 2.870 | 5.562 | 246.4 | 34.4 | 29.5 | 40.0 | 602.9 | sigma 2.45 mV; delay 5.56 ns; latch budget -110 ps at ss; box 602.9 um2 |
| 0.64 | 0.35 | X 5, lim. L 0.5, latch x1, lat. in. 6, rst. 2, CK1 2/4, CK2 1/2 | 3.034 | 5.878 | 246.4 | 33.4 | 27.8 | 39.0 | 615.2 | sigma 2.45 mV; delay 5.88 ns; latch budget -158 ps at ss; box 615.2 um2 |
| 0.64 | 0.5 | X 8, lim. L 0.35, latch x2, lat. in. 6, rst. 0.42, CK1 2/4, CK2 1/2 | 2.873 | 5.308 | 304.3 | 10.4 | 5.5 | 15.7 | 598.0 | sigma 2.42 mV; delay 5.31 ns; saving 10.4 % at tt; saving 5.5 % at ss; latch budget -38 ps at ss |
| 0.64 | 0.5 | X 8, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.894 | 5.344 | 297.0 | 9.0 | 3.7 | 14.4 | 598.0 | sigma 2.42 mV; delay 5.34 ns; saving 9.0 % at tt; saving 3.7 % at ss; saving 14.4 % at ff; latch budget -44 ps at ss |
| 0.64 | 0.5 | X 6, lim. L 0.35, latch x1, lat. in. 6, rst. 2, CK1 2/4, CK2 0.42/0.84 | 2.961 | 5.709 | 259.6 | 16.4 | 10.9 | 21.7 | 574.8 | sigma 2.42 mV; delay 5.71 ns; saving 10.9 % at ss; latch budget -137 ps at ss |
| 0.64 | 0.5 | X 5, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 1/2, CK2 0.42/0.84 | 3.291 | 6.079 | 242.4 | 20.9 | 15.0 | 26.0 | 569.4 | sigma 2.42 mV; delay 6.08 ns; latch budget -161 ps at ss |
| 0.8 | 0.35 | X 10, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.119 | 3.896 | 356.6 | 19.1 | 13.2 | 25.8 | 595.6 | sigma 2.22 mV; delay 3.90 ns; saving 13.2 % at ss |
| 0.8 | 0.35 | X 9, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.166 | 3.985 | 339.8 | 22.1 | 16.2 | 28.5 | 592.1 | sigma 2.22 mV; delay 3.98 ns |
| 0.8 | 0.35 | X 9, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.048 | 3.987 | 334.3 | 24.3 | 18.8 | 30.7 | 579.1 | sigma 2.22 mV; delay 3.99 ns |
| 0.8 | 0.35 | X 9, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.065 | 4.013 | 330.8 | 22.5 | 16.5 | 29.0 | 579.1 | sigma 2.22 mV; delay 4.01 ns |
| 0.8 | 0.35 | X 8, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.230 | 4.103 | 323.0 | 25.0 | 19.3 | 31.3 | 588.6 | sigma 2.22 mV; delay 4.10 ns |
| 0.8 | 0.35 | X 6, lim. L 0.35, latch x2, lat. in. 6, rst. 2, CK1 2/4, CK2 0.42/0.84 | 2.474 | 4.560 | 295.9 | 29.8 | 24.1 | 35.8 | 581.5 | sigma 2.22 mV; delay 4.56 ns |
| 0.8 | 0.35 | X 5, lim. L 0.35, latch x2, lat. in. 8, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.652 | 4.894 | 294.0 | 35.9 | 30.7 | 41.2 | 585.0 | sigma 2.22 mV; delay 4.89 ns |
| 0.8 | 0.35 | X 5, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 1/2, CK2 0.42/0.84 | 2.604 | 5.044 | 260.9 | 34.8 | 28.9 | 40.8 | 550.7 | sigma 2.22 mV; delay 5.04 ns; latch budget -32 ps at ss |
| 0.8 | 0.5 | X 9, lim. L 0.35, latch x4, lat. in. 10, rst. 1, CK1 2/4, CK2 0.42/0.84 | 3.194 | 5.728 | 379.3 | 12.3 | 7.4 | 17.5 | 674.4 | delay 5.73 ns; saving 12.3 % at tt; saving 7.4 % at ss; latch budget -99 ps at ss; box 674.4 um2 |
| 0.8 | 0.5 | X 7, lim. L 0.35, latch x4, lat. in. 6, rst. 2, CK1 1/2, CK2 1/2 | 3.394 | 6.076 | 314.1 | 14.9 | 9.1 | 20.7 | 633.5 | delay 6.08 ns; saving 14.9 % at tt; saving 9.1 % at ss; latch budget -158 ps at ss; box 633.5 um2 |
| 0.8 | 0.5 | X 8, lim. L 0.5, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 3.342 | 6.442 | 286.9 | 18.2 | 12.8 | 24.6 | 608.8 | delay 6.44 ns; saving 12.8 % at ss; latch budget -249 ps at ss; box 608.8 um2 |
| 0.8 | 0.5 | X 5, lim. L 0.35, latch x4, lat. in. 6, rst. 2, CK1 1/2, CK2 1/2 | 3.657 | 6.556 | 280.6 | 21.8 | 15.4 | 27.4 | 625.3 | delay 6.56 ns; latch budget -236 ps at ss; box 625.3 um2 |
| 0.8 | 0.5 | X 5, lim. L 0.35, latch x2, lat. in. 8, rst. 2, CK1 1/2, CK2 0.42/0.84 | 3.550 | 6.562 | 276.2 | 23.9 | 17.2 | 29.3 | 603.4 | delay 6.56 ns; latch budget -237 ps at ss; box 603.4 um2 |
| 0.8 | 0.5 | X 6, lim. L 0.5, latch x2, lat. in. 6, rst. 0.42, CK1 1/2, CK2 1/2 | 3.872 | 7.165 | 262.0 | 25.2 | 20.0 | 31.0 | 599.3 | delay 7.16 ns; latch budget -332 ps at ss |
| 0.8 | 0.5 | X 5, lim. L 0.5, latch x4, lat. in. 6, rst. 1, CK1 1/2, CK2 0.42/0.84 | 4.383 | 7.876 | 257.5 | 26.1 | 20.1 | 31.8 | 625.3 | delay 7.88 ns; latch budget -449 ps at ss; box 625.3 um2 |
| 1 | 0.35 | X 10, lim. L 0.35, latch x2, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.176 | 4.010 | 377.8 | 26.3 | 19.8 | 32.9 | 635.6 | delay 4.01 ns; box 635.6 um2 |
| 1 | 0.35 | X 10, lim. L 0.35, latch x1, lat. in. 6, rst. 2, CK1 2/4, CK2 0.42/0.84 | 2.117 | 4.111 | 369.2 | 23.8 | 17.5 | 30.7 | 622.6 | delay 4.11 ns; box 622.6 um2 |
| 1 | 0.35 | X 9, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.128 | 4.142 | 351.5 | 29.4 | 23.0 | 35.9 | 619.0 | delay 4.14 ns; box 619.0 um2 |
| 1 | 0.35 | X 9, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.144 | 4.165 | 347.4 | 27.5 | 21.3 | 34.3 | 619.0 | delay 4.17 ns; box 619.0 um2 |
| 1 | 0.35 | X 8, lim. L 0.35, latch x2, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.308 | 4.258 | 342.7 | 31.7 | 25.3 | 38.0 | 628.5 | delay 4.26 ns; box 628.5 um2 |
| 1 | 0.35 | X 8, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.197 | 4.276 | 333.9 | 32.2 | 25.9 | 38.6 | 615.5 | delay 4.28 ns; box 615.5 um2 |
| 1 | 0.35 | X 7, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 1/2 | 2.299 | 4.471 | 321.7 | 34.6 | 28.3 | 40.8 | 611.9 | delay 4.47 ns; box 611.9 um2 |
| 1 | 0.35 | X 7, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 1/2, CK2 1/2 | 2.455 | 4.762 | 318.9 | 34.6 | 28.0 | 40.8 | 597.8 | delay 4.76 ns |
| 1 | 0.35 | X 7, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 1/2, CK2 1/2 | 2.482 | 4.806 | 315.8 | 32.7 | 26.5 | 39.1 | 597.8 | delay 4.81 ns |
| 1 | 0.35 | X 8, lim. L 0.5, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.744 | 5.333 | 308.2 | 36.8 | 30.4 | 43.3 | 710.2 | delay 5.33 ns; latch budget -73 ps at ss; box 710.2 um2 |
| 1 | 0.35 | X 5, lim. L 0.35, latch x1, lat. in. 8, rst. 1, CK1 1/2, CK2 0.42/0.84 | 2.815 | 5.436 | 295.7 | 38.2 | 32.0 | 44.2 | 597.8 | delay 5.44 ns; latch budget -94 ps at ss |
| 1 | 0.35 | X 6, lim. L 0.5, latch x1, lat. in. 8, rst. 1, CK1 0.42/0.84, CK2 1/2 | 3.796 | 7.304 | 293.0 | 39.7 | 33.7 | 45.8 | 693.8 | delay 7.30 ns; latch budget -383 ps at ss; box 693.8 um2 |
| 1 | 0.35 | X 5, lim. L 0.5, latch x1, lat. in. 8, rst. 1, CK1 0.42/0.84, CK2 1/2 | 3.995 | 7.686 | 276.5 | 42.1 | 35.9 | 48.2 | 689.7 | delay 7.69 ns; latch budget -441 ps at ss; box 689.7 um2 |
| 1 | 0.5 | X 9, lim. L 0.35, latch x2, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.891 | 5.344 | 333.8 | 14.1 | 7.5 | 21.3 | 660.3 | delay 5.34 ns; saving 14.1 % at tt; saving 7.5 % at ss; latch budget -43 ps at ss; box 660.3 um2 |
| 1 | 0.5 | X 9, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 2/4, CK2 0.42/0.84 | 2.776 | 5.359 | 324.9 | 14.4 | 7.6 | 21.7 | 645.3 | delay 5.36 ns; saving 14.4 % at tt; saving 7.6 % at ss; latch budget -83 ps at ss; box 645.3 um2 |
| 1 | 0.5 | X 8, lim. L 0.35, latch x1, lat. in. 6, rst. 0.42, CK1 2/4, CK2 0.42/0.84 | 2.803 | 5.417 | 309.9 | 19.7 | 13.4 | 26.7 | 641.2 | delay 5.42 ns; saving 13.4 % at ss; latch budget -90 ps at ss; box 641.2 um2 |
| 1 | 0.5 | X 6, lim. L 0.35, latch x1, lat. in. 6, rst. 2, CK1 2/4, CK2 0.42/0.84 | 3.075 | 5.930 | 279.0 | 23.7 | 16.7 | 30.5 | 633.0 | delay 5.93 ns; latch budget -170 ps at ss; box 633.0 um2 |

### Round 2: the chosen point

The chosen point: pair area x1 at L = 0.35 um, X 7, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 1/2, CK2 1/2; predicted box 597.8 um2. Rules of the point that it misses: delay 4.81 ns; sigma 2.205 mV at ss.

| corner | delay, ns | derated, ns | energy, fJ | saving, % | samples | mean, mV | sigma, mV | worst agreement, mV | over 0.5 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.363 | 2.585 | 263.5 | 32.7 | 500 | -0.096 | 2.159 | 0.20 | 0 |
| ss | 2.482 | 4.806 | 209.6 | 26.5 | 500 | -0.100 | 2.205 | 0.20 | 0 |
| ff | 0.815 | 1.544 | 315.9 | 39.1 | 500 | -0.098 | 2.115 | 0.20 | 0 |

### Round 2: combined attempts on the energy row

| attempt | what moved together | energy tt, fJ | ss, fJ | ff, fJ | derated ss delay, ns | rules missed |
|---|---|---|---|---|---|---|
| lightest_x0.64 | pair area x0.64: X 5, lim. L 0.5, latch x1, lat. in. 6, rst. 2, CK1 2/4, CK2 1/2 | 206.9 | 165.5 | 246.4 | 5.878 | sigma 2.45 mV; delay 5.88 ns; latch budget -158 ps at ss; box 615.2 um2 |
| lightest_x0.8 | pair area x0.8: X 5, lim. L 0.35, latch x1, lat. in. 6, rst. 1, CK1 1/2, CK2 0.42/0.84 | 217.0 | 171.8 | 260.9 | 5.044 | sigma 2.22 mV; delay 5.04 ns; latch budget -32 ps at ss |
| lightest_x1 | pair area x1: X 5, lim. L 0.5, latch x1, lat. in. 8, rst. 1, CK1 0.42/0.84, CK2 1/2 | 231.7 | 182.8 | 276.5 | 7.686 | delay 7.69 ns; latch budget -441 ps at ss; box 689.7 um2 |

The least energy at ff of each pair area falls by 8.3 fJ for each tenth of the present gate area taken off; 200 fJ at ff would need a pair area of x0.08, where the pair's sigma scales to about 6.76 mV at tt.

### Mirror limits

tt, 5 uA per um of reference width, limit = prediction x (1 + 2 x 0.113) for 40 samples:

| cell | device | fingers R / O x W x L, um | gate area R / O, um2 | Iref, uA | Avt, mV um | gm/Id, 1/V | predicted sigma, % | sigma limit, % | ratio limit, % |
|---|---|---|---|---|---|---|---|---|---|
| `tailm` | pfet_01v8_lvt | 2 / 8 x 1 x 0.35 | 0.70 / 2.80 | 10 | 16.048 | 6.44 | 9.76 | 11.9 (`tailm_sigma`) | +-1.19 (`tailm_ratio`) |
| `mirror_nlvt_2to6` | nfet_01v8_lvt | 4 / 12 x 2 x 0.5 | 4.00 / 12.00 | 40 | 9.065 | 12.86 | 4.76 | 5.8 (`mirror_n_sigma`) | +-0.58 (`mirror_n_ratio`) |

`tailm` with fingers of 3.815 x 0.35 um at the same current density (38.15 uA in the reference) is predicted at 5.00 %, for an aim of 5 %.

### Device table

`nfet_01v8`, |Vth| in V, constant current / BSIM:

| L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 | 0.624 / 0.740 | 0.616 / 0.719 | 0.640 / 0.767 | 0.714 / 0.820 | 0.551 / 0.667 |
| 0.35 | 0.594 / 0.649 | 0.572 / 0.618 | 0.626 / 0.688 | 0.669 / 0.727 | 0.529 / 0.581 |
| 0.5 | 0.580 / 0.634 | 0.556 / 0.599 | 0.616 / 0.677 | 0.655 / 0.713 | 0.516 / 0.562 |
| 0.75 | 0.554 / 0.615 | 0.530 / 0.582 | 0.590 / 0.655 | 0.629 / 0.690 | 0.492 / 0.546 |
| 1 | 0.542 / 0.605 | 0.518 / 0.573 | 0.578 / 0.645 | 0.616 / 0.679 | 0.481 / 0.540 |

`nfet_01v8_lvt`, |Vth| in V, constant current / BSIM:

| L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 | 0.546 / 0.572 | 0.556 / 0.570 | 0.537 / 0.574 | 0.663 / 0.703 | 0.430 / 0.437 |
| 0.35 | 0.489 / 0.541 | 0.478 / 0.518 | 0.510 / 0.572 | 0.571 / 0.627 | 0.418 / 0.462 |
| 0.5 | 0.472 / 0.521 | 0.458 / 0.497 | 0.495 / 0.553 | 0.551 / 0.605 | 0.404 / 0.446 |
| 0.75 | 0.450 / 0.500 | 0.433 / 0.473 | 0.476 / 0.535 | 0.528 / 0.583 | 0.382 / 0.426 |
| 1 | 0.438 / 0.489 | 0.420 / 0.461 | 0.466 / 0.525 | 0.516 / 0.570 | 0.371 / 0.415 |

`pfet_01v8`, |Vth| in V, constant current / BSIM:

| L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 | 0.687 / 0.699 | 0.624 / 0.646 | 0.767 / 0.769 | 0.923 / 0.919 | 0.461 / 0.486 |
| 0.35 | 0.910 / 0.933 | 0.818 / 0.853 | 1.020 / 1.028 | 1.065 / 1.066 | 0.771 / 0.814 |
| 0.5 | 0.937 / 0.956 | 0.844 / 0.876 | 1.049 / 1.053 | 1.085 / 1.085 | 0.805 / 0.843 |
| 0.75 | 0.962 / 0.981 | 0.870 / 0.902 | 1.070 / 1.074 | 1.100 / 1.100 | 0.839 / 0.876 |
| 1 | 0.971 / 0.990 | 0.881 / 0.913 | 1.077 / 1.080 | 1.105 / 1.106 | 0.853 / 0.889 |

`pfet_01v8_lvt`, |Vth| in V, constant current / BSIM:

| L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.35 | 0.268 / 0.291 | 0.275 / 0.284 | 0.286 / 0.316 | 0.515 / 0.550 | 0.053 / 0.050 |
| 0.5 | 0.364 / 0.374 | 0.355 / 0.353 | 0.399 / 0.414 | 0.600 / 0.622 | 0.158 / 0.144 |
| 0.75 | 0.414 / 0.413 | 0.400 / 0.391 | 0.453 / 0.454 | 0.640 / 0.650 | 0.216 / 0.194 |
| 1 | 0.431 / 0.424 | 0.416 / 0.401 | 0.472 / 0.466 | 0.654 / 0.656 | 0.237 / 0.210 |

`pfet_01v8_hvt`, |Vth| in V, constant current / BSIM:

| L, um | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 | 0.843 / 0.872 | 0.801 / 0.834 | 0.915 / 0.935 | 1.058 / 1.068 | 0.652 / 0.675 |
| 0.35 | 0.990 / 1.015 | 0.929 / 0.954 | 1.075 / 1.090 | 1.152 / 1.161 | 0.850 / 0.884 |
| 0.5 | 1.009 / 1.029 | 0.945 / 0.964 | 1.095 / 1.110 | 1.161 / 1.171 | 0.880 / 0.902 |
| 0.75 | 1.030 / 1.051 | 0.960 / 0.985 | 1.121 / 1.131 | 1.178 / 1.184 | 0.903 / 0.932 |
| 1 | 1.041 / 1.060 | 0.969 / 0.994 | 1.133 / 1.140 | 1.185 / 1.189 | 0.915 / 0.944 |

Avt of a device pair, W = 2 um, tt, 40 samples:

| device | L, um | sigma, mV | Avt, mV um |
|---|---|---|---|
| pfet_01v8_lvt | 0.35 | 19.181 | 16.048 |
| nfet_01v8_lvt | 0.5 | 9.065 | 9.065 |
| nfet_01v8 | 0.5 | 7.358 | 7.358 |
| pfet_01v8 | 0.5 | 10.066 | 10.066 |
| pfet_01v8_hvt | 0.5 | 9.117 | 9.117 |

<!-- tables written by make sizing (sizing/study.py): end -->
