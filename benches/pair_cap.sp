* pair_cap: drain capacitance of each device of the matched pairs pair_n and pair_p
*
* In a dynamic pre-amplifier the pair's drains are the integrating nodes, so a layout that
* loads one drain more than the other gives an offset that no DC bench sees (design review
* of the plan, finding O4). Each pair is biased as in the pair bench (drains at vdd/2,
* gates near the iref point); a 1 V AC source on one drain at a time, every other node
* held, gives that drain's whole capacitance to the rest of the circuit:
*   C = -Im(I) / (2 pi f), I the current into the source's + terminal.
* At 1 MHz the device's own conductance sits in the real part and does not disturb it.
* Prints cda_n_ff, cdb_n_ff, dcd_n_ff = cda - cdb (and the same for _p).

.param fac=1e6

Vdd vdd 0 {vdd}

* NMOS pair: S = B = 0, gates held at 0.5 V, drains at vdd/2
Xn dan dbn gn gn 0 0 pair_n
Vdan dan 0 dc {vdd/2} ac 0
Vdbn dbn 0 dc {vdd/2} ac 0
Vgn gn 0 0.5

* PMOS pair: S = B = vdd, gates held 0.5 V below vdd, drains at vdd/2
Xp dap dbp gp gp vdd vdd pair_p
Vdap dap 0 dc {vdd/2} ac 0
Vdbp dbp 0 dc {vdd/2} ac 0
Vgp gp 0 {vdd - 0.5}

.control
let twopif = 2 * 3.141592653589793 * 1e6
alter vdan acmag = 1
alter vdap acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vdan)) / twopif * 1e15
set cda_n = $&c
let c = -imag(i(vdap)) / twopif * 1e15
set cda_p = $&c
alter vdan acmag = 0
alter vdap acmag = 0
alter vdbn acmag = 1
alter vdbp acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vdbn)) / twopif * 1e15
set cdb_n = $&c
let c = -imag(i(vdbp)) / twopif * 1e15
set cdb_p = $&c
let dn = $cda_n - $cdb_n
let dp = $cda_p - $cdb_p
echo "cda_n_ff = $cda_n"
echo "cdb_n_ff = $cdb_n"
echo "dcd_n_ff = $&dn"
echo "cda_p_ff = $cda_p"
echo "cdb_p_ff = $cdb_p"
echo "dcd_p_ff = $&dp"
.endc

.end
