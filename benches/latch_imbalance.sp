* latch imbalance bench: the input imbalance that balances lat

* The latch in its place in dtcomp: the latch inputs in series below SQ and SQB, gated by
* a common ramp plus and minus half the imbalance, resets to VDD while CLK is low, and
* the output inverters with their 10 fF loads.
Vdd vdd 0 {vdd}
X1 q qb sq sqb vdd 0 lat
XMq sq inq 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5
XMqb sqb inqb 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5
XRq q clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb qb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIqn oq q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqp oq q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqbn oqb qb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqbp oqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq oq 0 10f
Coqb oqb 0 10f

* clock edge at 100 ps, then the inputs ramp from 0 to VDD in 600 ps
Vclk clk 0 pwl(0 0 100p 0 120p {vdd})
Vcm cm 0 pwl(0 0 100p 0 700p {vdd})
Vhalf half 0 0
Bq inq 0 V=v(cm)+v(half)
Bqb inqb 0 V=v(cm)-v(half)

.tran 2p 3n

* A higher INQ pulls Q down first. Both ends of the +-5 mV bracket must decide apart,
* else no figure is printed; then halve the bracket 14 times, down to 0.6 uV. Bounds
* stay in shell variables, since each run makes a new plot.
.control
set low = -0.005
set high = 0.005
let half = $low / 2
alter Vhalf dc = $&half
run
meas tran q_end find v(q) at=2.9n
meas tran qb_end find v(qb) at=2.9n
let end_low = q_end - qb_end
set end_low = "$&end_low"
let half = $high / 2
alter Vhalf dc = $&half
run
meas tran q_end find v(q) at=2.9n
meas tran qb_end find v(qb) at=2.9n
let end_high = q_end - qb_end
set end_high = "$&end_high"
meas tran rail find v(vdd) at=2.9n
echo end_low_v = $end_low
echo end_high_v = $end_high
let apart = ($end_low gt rail / 2) * ($end_high lt -rail / 2)
if apart
  repeat 14
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let half = $middle / 2
    alter Vhalf dc = $&half
    run
    meas tran q_end find v(q) at=2.9n
    meas tran qb_end find v(qb) at=2.9n
    let decided = q_end - qb_end
    if decided gt 0
      set low = $middle
    else
      set high = $middle
    end
  end
  let vos = ($low + $high) / 2 * 1000
  echo vos_mv = $&vos
else
  echo the latch decides alike at both ends of the bracket: no imbalance figure
end
.endc

.end
