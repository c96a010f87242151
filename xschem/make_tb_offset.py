"""offset testbench writer"""

# Writes xschem/tb_offset.sch: one dtcomp at one mismatch sample, its offset by bisection
# and by a slow ramp, the measures as a code block. Run it after changing the measures; the
# .sch it writes is committed.

from pathlib import Path

from testbench import Testbench

SCHEMATIC = Path(__file__).resolve().parent / "tb_offset.sch"

# The clock rises 0.3 ns into the run, so that a bisection step, which starts from the
# operating point in reset, takes half a period of simulation. The ramp's staircase adds
# 0.1 mV on each side in the reset before each period after the first.
CLOCK = "pulse(0 {vdd} 0.3n 20p 20p {0.5 / fclk - 20p} {1 / fclk})"
STEPS = 20
STAIR = "pwl(0 0 " + " ".join(f"{{{k - 0.2:g} / fclk}} {(k - 1) * 0.1:.1f}m {{{k - 0.2:g} / fclk + 10p}} {k * 0.1:.1f}m"
                              for k in range(1, STEPS)) + ")"
SOURCES = [
    ("Vdd", "{vdd}", "vdd", "0"), ("Vclk", CLOCK, "clk", "0"), ("Vcm", "{vcm}", "cm", "0"),
    ("Vhalfp", "0", "inhp", "cm"), ("Vhalfn", "0", "cm", "inhn"),
    ("Vstairp", STAIR, "inp", "inhp"), ("Vstairn", STAIR, "inhn", "inn"),
    ("Vquarter", "{vdd / 4}", "quarter", "0"), ("Vperiod", "{1 / fclk}", "period", "0"),
]
LOADS = [("Cp", "outp"), ("Cn", "outn")]

# Bisection from +-VDD/4, whose ends must decide apart, to a bracket of 0.05 mV, one
# evaluation a step; then one transient of 20 periods from vos - 2 mV in 0.2 mV steps,
# whose offset is the Vid of the first period that decides unlike the first. Without
# both, no figure is printed. Bounds stay in shell variables, since each run makes a new
# plot.
MEASURES = """.control
op
let quarter = v(quarter)
let period = v(period)
let first_sample = 0.2n + period / 2
let short = 0.4n + period / 2
let long = 0.3n + 20 * period
set period = "$&period"
set first_sample = "$&first_sample"
set short = "$&short"
set long = "$&long"
let low = -quarter
set low = "$&low"
set high = "$&quarter"
let half = $low / 2
alter Vhalfp dc = $&half
alter Vhalfn dc = $&half
tran 50p $short
meas tran p_end find v(outp) at=$first_sample
meas tran n_end find v(outn) at=$first_sample
let end_low = p_end - n_end
set end_low = "$&end_low"
let half = $high / 2
alter Vhalfp dc = $&half
alter Vhalfn dc = $&half
tran 50p $short
meas tran p_end find v(outp) at=$first_sample
meas tran n_end find v(outn) at=$first_sample
let end_high = p_end - n_end
set end_high = "$&end_high"
meas tran rail find v(vdd) at=$first_sample
echo end_low_v = $end_low
echo end_high_v = $end_high
let apart = ($end_low lt -rail / 2) * ($end_high gt rail / 2)
set apart = "$&apart"
let width = $high - $low
while width gt 0.05m
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let half = $middle / 2
  alter Vhalfp dc = $&half
  alter Vhalfn dc = $&half
  tran 50p $short
  meas tran p_end find v(outp) at=$first_sample
  meas tran n_end find v(outn) at=$first_sample
  let decided = p_end - n_end
  if decided gt 0
    set high = $middle
  else
    set low = $middle
  end
  let width = $high - $low
end
let vos = ($low + $high) / 2
set vos = "$&vos"
let half = ($vos - 2m) / 2
alter Vhalfp dc = $&half
alter Vhalfn dc = $&half
tran 50p $long
let swing = v(outp) - v(outn)
set flip = 0
let k = 0
let sample = $first_sample
meas tran first find swing at=$&sample
while k lt 20
  meas tran decided find swing at=$&sample
  if (decided * first lt 0) and ($flip eq 0)
    let ramp = $vos - 2m + 0.2m * k
    set ramp = "$&ramp"
    set flip = 1
  end
  let k = k + 1
  let sample = sample + $period
end
if $apart eq 0
  echo the decisions at both ends of the bracket agree: no offset printed
else
  if $flip eq 0
    echo the ramp never flips: no offset printed
  else
    let value = $vos * 1000
    echo vos_mv = $&value
    let value = $ramp * 1000
    echo vos_ramp_mv = $&value
    let value = abs($ramp - $vos) * 1000
    echo agree_mv = $&value
  end
end
.endc"""


def main():
    bench = Testbench("xschem/make_tb_offset.py")
    bench.block("dtcomp.sym", "xdut", 0, ["vdd", "0", "clk", "inp", "inn", "outp", "outn"])
    bench.sources(SOURCES)
    bench.loads(LOADS)
    bench.code("measures", MEASURES, -1100, -400)
    bench.title("offset: dtcomp by bisection and by a slow ramp, one mismatch sample a run", -400, -560)
    bench.write(SCHEMATIC)
    print(f"make_tb_offset: wrote {SCHEMATIC}")


if __name__ == "__main__":
    main()
