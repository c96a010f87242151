* latch bench: regeneration time constant of lat, lat_2x, lat_4x and lat_8x

* Each latch in its place in dtcomp: the sources on VSS, and on each output the block's
* latch reset (off) and output inverter with its 10 fF load.
Vdd vdd 0 {vdd}

* lat
Xlat q qb 0 0 vdd 0 lat
XRq q vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb qb vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIqn oq q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqp oq q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqbn oqb qb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqbp oqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq oq 0 10f
Coqb oqb 0 10f

* lat_2x
Xlat_2x q2x qb2x 0 0 vdd 0 lat_2x
XRq2x q2x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb2x qb2x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIq2xn oq2x q2x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIq2xp oq2x q2x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqb2xn oqb2x qb2x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqb2xp oqb2x qb2x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq2x oq2x 0 10f
Coqb2x oqb2x 0 10f

* lat_4x
Xlat_4x q4x qb4x 0 0 vdd 0 lat_4x
XRq4x q4x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb4x qb4x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIq4xn oq4x q4x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIq4xp oq4x q4x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqb4xn oqb4x qb4x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqb4xp oqb4x qb4x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq4x oq4x 0 10f
Coqb4x oqb4x 0 10f

* lat_8x
Xlat_8x q8x qb8x 0 0 vdd 0 lat_8x
XRq8x q8x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XRqb8x qb8x vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIq8xn oq8x q8x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIq8xp oq8x q8x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIqb8xn oqb8x qb8x 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIqb8xp oqb8x qb8x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Coq8x oq8x 0 10f
Coqb8x oqb8x 0 10f

* Q held 1 mV above QB, at each latch's metastable point, and let go at 50 ps
Vhold hold 0 pwl(0 1 50p 1 51p 0)
.model tie_switch sw vt=0.5 vh=0 ron=1 roff=1e15
Vstep tie qb 1m
Stie q tie hold 0 tie_switch
Vstep2x tie2x qb2x 1m
Stie2x q2x tie2x hold 0 tie_switch
Vstep4x tie4x qb4x 1m
Stie4x q4x tie4x hold 0 tie_switch
Vstep8x tie8x qb8x 1m
Stie8x q8x tie8x hold 0 tie_switch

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
let difference_2x = v(q2x) - v(qb2x)
meas tran t_small_2x when difference_2x=3m rise=1
meas tran t_large_2x when difference_2x=30m rise=1
let tau_2x = (t_large_2x - t_small_2x) / ln(10) * 1e12
echo tau_2x_ps = $&tau_2x
let difference_4x = v(q4x) - v(qb4x)
meas tran t_small_4x when difference_4x=3m rise=1
meas tran t_large_4x when difference_4x=30m rise=1
let tau_4x = (t_large_4x - t_small_4x) / ln(10) * 1e12
echo tau_4x_ps = $&tau_4x
let difference_8x = v(q8x) - v(qb8x)
meas tran t_small_8x when difference_8x=3m rise=1
meas tran t_large_8x when difference_8x=30m rise=1
let tau_8x = (t_large_8x - t_small_8x) / ln(10) * 1e12
echo tau_8x_ps = $&tau_8x
.endc

.end
