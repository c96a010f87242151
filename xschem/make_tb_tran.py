"""tran testbench writer"""

# Writes xschem/tb_tran.sch: dtcomp beside dtcomp_conv, each on its own supply and clock
# source, 10 fF on each output, a third dtcomp held in evaluation for C(v) on O1+, a copy
# of the limiter for abs(Vthp), and the measures as a code block. Run it after changing
# the measures; the .sch it writes is committed.

from pathlib import Path

from testbench import Testbench, escaped

SCHEMATIC = Path(__file__).resolve().parent / "tb_tran.sch"

MEASURES = """.tran 5p {9 / fclk}

* Nine evaluations, Vid positive in the first. The energy is taken over the eight whole
* periods after the first, since a run that starts in reset recharges no latch node in
* its first period. A wrong or undecided period leaves every figure unprinted.
* The delay is split where abs(V(LP) - V(LM)) rises through dV0 = 20 mV for the last time
* before the outputs are VDD/2 apart. dV0 is the sizing study's at tt (18 to 24 mV over the
* corners), so t_dv0, from CLK's edge to there, holds the study's t_clock, t_charge and
* t_fall, and t_regen, on to the outputs' VDD/2, holds t_latch and t_out, the part that the
* latch's own extracted-to-schematic ratio derates. The last crossing is taken because the
* clock edge can kick the extracted latch nodes more than dV0 apart for a moment. Each part
* is taken from its own slowest period.
.control
run
let rail = v(vddl)[0]
let period = v(period)[0]
let half = rail / 2
let dv0 = 20m
let swing_lim = v(outpl) - v(outnl)
let swing_conv = v(outpc) - v(outnc)
let apart_lim = abs(swing_lim)
let apart_conv = abs(swing_conv)
let latch_lim = abs(v(xlim.lp) - v(xlim.lm))
let latch_conv = abs(v(xconv.lp) - v(xconv.lm))
let power_lim = -v(vddl) * i(vddl) - v(clkl) * i(vclkl)
let power_conv = -v(vddc) * i(vddc) - v(clkc) * i(vclkc)
let wrong = 0
let unsplit_lim = 0
let unsplit_conv = 0
let delay_lim = 0
let delay_conv = 0
let dv0_lim = 0
let dv0_conv = 0
let regen_lim = 0
let regen_conv = 0
let sign = 1
let sample = period - 100p
repeat 9
  meas tran decided_lim find swing_lim at=$&sample
  meas tran decided_conv find swing_conv at=$&sample
  if decided_lim * sign lt half
    let wrong = wrong + 1
  end
  if decided_conv * sign lt half
    let wrong = wrong + 1
  end
  let from = sample - period / 2
  meas tran edge when v(clkl)=$&half rise=1 from=$&from
  meas tran crossed_lim when apart_lim=$&half rise=1 from=$&edge
  meas tran crossed_conv when apart_conv=$&half rise=1 from=$&edge
  if crossed_lim - edge gt delay_lim
    let delay_lim = crossed_lim - edge
  end
  if crossed_conv - edge gt delay_conv
    let delay_conv = crossed_conv - edge
  end

  * split at dV0; zero first, since a failed measure keeps its old value
  let split_lim = 0
  let split_conv = 0
  meas tran split_lim when latch_lim=$&dv0 rise=last from=$&edge to=$&crossed_lim
  meas tran split_conv when latch_conv=$&dv0 rise=last from=$&edge to=$&crossed_conv
SPLIT_KEEPS
  let sign = -sign
  let sample = sample + period
end
let stop = 9 * period
meas tran spent_lim integ power_lim from=$&period to=$&stop
meas tran spent_conv integ power_conv from=$&period to=$&stop
let saved = (spent_conv - spent_lim) / 8

* O1 at the last sample: the higher of the two sides
let last = stop - 100p
let o1p_lim = 0
let o1m_lim = 0
let o1p_conv = 0
let o1m_conv = 0
meas tran o1p_lim find v(xlim.o1p) at=$&last
meas tran o1m_lim find v(xlim.o1m) at=$&last
meas tran o1p_conv find v(xconv.o1p) at=$&last
meas tran o1m_conv find v(xconv.o1m) at=$&last
let o1_lim = o1p_lim
if o1m_lim gt o1p_lim
  let o1_lim = o1m_lim
end
let o1_conv = o1p_conv
if o1m_conv gt o1p_conv
  let o1_conv = o1m_conv
end
let o1_found = (o1p_lim gt 0) and (o1m_lim gt 0) and (o1p_conv gt 0) and (o1m_conv gt 0)
set o1_found = "$&o1_found"
set o1_lim = "$&o1_lim"
set saved = "$&saved"
set rail = "$&rail"
set wrong = "$&wrong"
if wrong eq 0
  let value = delay_lim * 1e9
  echo delay_ns = $&value
  let value = delay_conv * 1e9
  echo delay_conv_ns = $&value
  let value = spent_lim / 8 * 1e15
  echo energy_fj = $&value
  let value = spent_conv / 8 * 1e15
  echo energy_conv_fj = $&value
  let value = 100 * (1 - spent_lim / spent_conv)
  echo saving_pct = $&value
SPLIT_PRINTS
  if o1_found
    echo o1_end_v = $&o1_lim
    echo o1_end_conv_v = $&o1_conv
  else
    echo no O1 level at the last sample: no o1_end_v printed
  end
else
  echo $&wrong wrong or undecided periods, no figure printed
end

* abs(Vthp) of a copy of the limiter: the source-gate voltage that passes 100 nA W / L
* with abs(Vds) = VDD/2
dc Vgth 0 1.8 2m
let source_gate = v(vddth) - v(gth)
let vthp = 0
meas dc vthp find source_gate when i(vdth)=LIMITER_CURRENT
set vthp = "$&vthp"
if ($wrong eq 0) and ($o1_found eq 1) and ($vthp gt 0)
  let value = $o1_lim - ($rail - $vthp)
  echo o1_margin_v = $&value
end

* C on O1+ of a third dtcomp held in evaluation, both outputs driven, at O1 = 0 and over the
* swing that the limiters remove, VDD - abs(Vthp) .. VDD, in 16 steps; the mean of C over
* the swing, by trapezoids, is the charge-equivalent C
alter Vo1p dc = 0
alter Vo1m dc = 0
ac lin 1 1meg 1meg
let c_single = -imag(i(vo1p)) / (2 * 3.141592653589793 * 1e6)
set c_single = "$&c_single"
let level = $rail - $vthp
set level = "$&level"
set total = 0
set first = 1
repeat 17
  alter Vo1p dc = $level
  alter Vo1m dc = $level
  ac lin 1 1meg 1meg
  let c = -imag(i(vo1p)) / (2 * 3.141592653589793 * 1e6)
  let total = $total + c
  set total = "$&total"
  if $first eq 1
    set c_first = "$&c"
    set first = 0
  end
  set c_last = "$&c"
  let level = $level + $vthp / 16
  set level = "$&level"
end
let c_removed = ($total - ($c_first + $c_last) / 2) / 16
if (c_removed gt 0) and ($c_single gt 0) and ($vthp gt 0) and ($wrong eq 0)
  let value = $saved / (2 * c_removed * $rail * $vthp)
  echo model_ratio = $&value
  let value = c_removed * 1e15
  echo c_removed_ff = $&value
  let value = $c_single * 1e15
  echo c_single_ff = $&value
  echo vthp_v = $vthp
else
  echo no capacitance on O1+, no threshold, or no decisions: no model_ratio printed
end
.endc"""

# Keep each block's slowest parts, or count a period without a split
SPLIT_KEEP = """  if (split_{run} gt edge) and (split_{run} lt crossed_{run})
    if split_{run} - edge gt dv0_{run}
      let dv0_{run} = split_{run} - edge
    end
    if crossed_{run} - split_{run} gt regen_{run}
      let regen_{run} = crossed_{run} - split_{run}
    end
  else
    let unsplit_{run} = unsplit_{run} + 1
  end"""
BLOCKS = (("lim", "", "dtcomp"), ("conv", "_conv", "dtcomp_conv"))
MEASURES = MEASURES.replace("SPLIT_KEEPS", "\n".join(SPLIT_KEEP.format(run=run) for run, _, _ in BLOCKS))

# Print each block's split, or say why there is none
SPLIT_PRINT = """  if unsplit_{run} eq 0
    let value = dv0_{run} * 1e9
    echo t_dv0{suffix}_ns = $&value
    let value = regen_{run} * 1e9
    echo t_regen{suffix}_ns = $&value
  else
    echo {cell}: $&unsplit_{run} periods without a dV0 crossing before the decision: no split printed
  end"""
MEASURES = MEASURES.replace("SPLIT_PRINTS", "\n".join(
    SPLIT_PRINT.format(run=run, suffix=suffix, cell=cell)
    for run, suffix, cell in BLOCKS))

# the limiter's copy for abs(Vthp): the study's W and current density, the limiters' L
LIMITER_W_UM = 2.0
LIMITER_L_UM = 0.35
MEASURES = MEASURES.replace("LIMITER_CURRENT", f"{100e-9 * LIMITER_W_UM / LIMITER_L_UM:.6g}")

CLOCK = "pulse(0 {vdd} {0.5 / fclk} 20p 20p {0.5 / fclk - 20p} {1 / fclk})"
SIGN_CHANGE = "{1 / fclk - 10p} 10p 10p {1 / fclk - 10p} {2 / fclk}"
SOURCES = [
    ("Vddl", "{vdd}", "vddl", "0"), ("Vddc", "{vdd}", "vddc", "0"),
    ("Vclkl", CLOCK, "clkl", "0"), ("Vclkc", CLOCK, "clkc", "0"),
    ("Vcm", "{vcm}", "cm", "0"),
    ("Vinp", f"pulse({{vid / 2}} {{-vid / 2}} {SIGN_CHANGE})", "inp", "cm"),
    ("Vinn", f"pulse({{-vid / 2}} {{vid / 2}} {SIGN_CHANGE})", "inn", "cm"),
    ("Vperiod", "{1 / fclk}", "period", "0"),
    ("Vddcv", "{vdd}", "vddcv", "0"),
    ("Vo1p", "dc 0 ac 1", "xcv.o1p", "0"), ("Vo1m", "dc 0 ac 1", "xcv.o1m", "0"),
    ("Vddth", "{vdd}", "vddth", "0"), ("Vgth", "0", "vddth", "gth"), ("Vdth", "{vdd / 2}", "dth", "0"),
]
LIMITER_FORMAT = "@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W"
LOADS = [("Cpl", "outpl"), ("Cnl", "outnl"), ("Cpc", "outpc"), ("Cnc", "outnc"),
         ("Ccvp", "outpcv"), ("Ccvn", "outncv")]


def main():
    bench = Testbench("xschem/make_tb_tran.py")

    # the two blocks, and a third held in evaluation
    bench.block("dtcomp.sym", "xlim", 0, ["vddl", "0", "clkl", "inp", "inn", "outpl", "outnl"])
    bench.block("dtcomp_conv.sym", "xconv", 600, ["vddc", "0", "clkc", "inp", "inn", "outpc", "outnc"])
    bench.block("dtcomp.sym", "xcv", 1200, ["vddcv", "0", "vddcv", "cm", "cm", "outpcv", "outncv"])

    # sources and loads
    bench.sources(SOURCES)
    bench.loads(LOADS)

    # the limiter's copy: gate left, source and body up, drain down
    bench.lines.append(f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} -300 700 0 0 {{name=th W={LIMITER_W_UM:g} "
                       f"L={LIMITER_L_UM:g} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X "
                       f'format="{escaped(LIMITER_FORMAT)}"}}')
    for (x, y), net in (((-320, 700), "gth"), ((-280, 670), "vddth"), ((-280, 730), "dth"), ((-280, 700), "vddth")):
        bench.label(x, y, net)

    bench.code("measures", MEASURES, -1100, -400)
    bench.title("tran: dtcomp beside dtcomp_conv, each on its own supply and clock, 10 fF a side", -400, -560)
    bench.write(SCHEMATIC)
    print(f"make_tb_tran: wrote {SCHEMATIC}")


if __name__ == "__main__":
    main()
