* latch bench: regeneration time constant of lat

* The latch in its place in dtcomp: the sources on VSS, and on each output the block's
* latch reset (off) and output inverter with its 10 fF load.
Vdd vdd 0 {vdd}
X1 q qb 0 0 vdd 0 lat
XRq q vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb qb vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIqn oq q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqp oq q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqbn oqb qb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqbp oqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq oq 0 10f
Coqb oqb 0 10f

* Q held 1 mV above QB, at the latch's metastable point, and let go at 50 ps
Vstep tie qb 1m
Stie q tie hold 0 tie_switch
Vhold hold 0 pwl(0 1 50p 1 51p 0)
.model tie_switch sw vt=0.5 vh=0 ron=1 roff=1e15

.tran 0.2p 1.5n

* The difference grows as exp(t / tau) while it is small; tau is read between 3 and
* 30 mV. A latch that does not regenerate fails the measures.
.control
run
let difference = v(q) - v(qb)
meas tran t_small when difference=3m rise=1
meas tran t_large when difference=30m rise=1
let tau = (t_large - t_small) / ln(10) * 1e12
echo tau_ps = $&tau
.endc

.end
