* pair_cap bench: drain capacitance of pair_n, pair_p and pair_p_row

* One drain at a time carries a 1 V AC source with every other node held, so
* C = -Im(I) / (2 pi f); at 1 MHz the device's conductance stays in the real part.

Vdd vdd 0 {vdd}

* NMOS pair, gates at 0.5 V, drains at vdd/2
Xn dan dbn gn gn 0 0 pair_n
Vdan dan 0 dc {vdd/2} ac 0
Vdbn dbn 0 dc {vdd/2} ac 0
Vgn gn 0 0.5

* PMOS pair, gates 0.5 V below vdd
Xp dap dbp gp gp vdd vdd pair_p
Vdap dap 0 dc {vdd/2} ac 0
Vdbp dbp 0 dc {vdd/2} ac 0
Vgp gp 0 {vdd - 0.5}

* PMOS pair in one row, biased as pair_p
Xprow daprow dbprow gprow gprow vdd vdd pair_p_row
Vdaprow daprow 0 dc {vdd/2} ac 0
Vdbprow dbprow 0 dc {vdd/2} ac 0
Vgprow gprow 0 {vdd - 0.5}

.control
* drain A
let twopif = 2 * 3.141592653589793 * 1e6
alter vdan acmag = 1
alter vdap acmag = 1
alter vdaprow acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vdan)) / twopif * 1e15
set cda_n = $&c
let c = -imag(i(vdap)) / twopif * 1e15
set cda_p = $&c
let c = -imag(i(vdaprow)) / twopif * 1e15
set cda_prow = $&c
* drain B
alter vdan acmag = 0
alter vdap acmag = 0
alter vdaprow acmag = 0
alter vdbn acmag = 1
alter vdbp acmag = 1
alter vdbprow acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vdbn)) / twopif * 1e15
set cdb_n = $&c
let c = -imag(i(vdbp)) / twopif * 1e15
set cdb_p = $&c
let c = -imag(i(vdbprow)) / twopif * 1e15
set cdb_prow = $&c
* report
let dn = $cda_n - $cdb_n
let dp = $cda_p - $cdb_p
let dprow = $cda_prow - $cdb_prow
echo "cda_n_ff = $cda_n"
echo "cdb_n_ff = $cdb_n"
echo "dcd_n_ff = $&dn"
echo "cda_p_ff = $cda_p"
echo "cdb_p_ff = $cdb_p"
echo "dcd_p_ff = $&dp"
echo "cda_prow_ff = $cda_prow"
echo "cdb_prow_ff = $cdb_prow"
echo "dcd_prow_ff = $&dprow"
.endc

.end
