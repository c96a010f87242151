* balance bench: capacitance of O1P against O1M, and of LP against LM, in dtcomp

* The block is held in evaluation (CLK at VDD) with its inputs at Vcm. O1P, O1M, LP and LM
* are each held at VDD/2 by a source, and one source at a time carries 1 V AC, so each net's
* C = -Im(I) / (2 pi f) takes in its coupling to the other three as well.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Xb vdd 0 vdd cm cm outp outn dtcomp
Co outp 0 {cload}
Cn outn 0 {cload}
Vo1p xb.o1p 0 dc {vdd/2} ac 0
Vo1m xb.o1m 0 dc {vdd/2} ac 0
Vlp xb.lp 0 dc {vdd/2} ac 0
Vlm xb.lm 0 dc {vdd/2} ac 0

.control
let twopif = 2 * 3.141592653589793 * 1e6

* one net at a time
alter vo1p acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vo1p)) / twopif * 1e15
set c_o1p = $&c
alter vo1p acmag = 0
alter vo1m acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vo1m)) / twopif * 1e15
set c_o1m = $&c
alter vo1m acmag = 0
alter vlp acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vlp)) / twopif * 1e15
set c_lp = $&c
alter vlp acmag = 0
alter vlm acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vlm)) / twopif * 1e15
set c_lm = $&c

* the difference in percent of the pair's mean; a net that the block does not have reads no
* capacitance, and then nothing is printed
let measured = 1
foreach value $c_o1p $c_o1m $c_lp $c_lm
  if $value le 0.1
    let measured = 0
  end
end
if measured eq 1
  let o1_balance = 200 * ($c_o1p - $c_o1m) / ($c_o1p + $c_o1m)
  let latch_balance = 200 * ($c_lp - $c_lm) / ($c_lp + $c_lm)
  echo c_o1p_ff = $c_o1p
  echo c_o1m_ff = $c_o1m
  echo o1_balance_pct = $&o1_balance
  echo c_lp_ff = $c_lp
  echo c_lm_ff = $c_lm
  echo latch_balance_pct = $&latch_balance
else
  echo a net of O1P, O1M, LP and LM reads no capacitance, no figure printed
end
.endc
.end
