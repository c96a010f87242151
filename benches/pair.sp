* pair bench: input-referred offset of pair_n, pair_p and pair_p_row

* 10 uA a device, moderate inversion as in a dynamic pre-amp near its decision
.param iref=10u

Vdd vdd 0 {vdd}

* NMOS pair, drains at vdd/2
Xn dan dbn gn gn 0 0 pair_n
Vdan dan 0 {vdd/2}
Vdbn dbn 0 {vdd/2}
Iran 0 dan {iref}
Irbn 0 dbn {iref}
Vgn gn 0 0

* PMOS pair, gates mirrored below vdd
Xp dap dbp gp gp vdd vdd pair_p
Vdap dap 0 {vdd/2}
Vdbp dbp 0 {vdd/2}
Irap dap 0 {iref}
Irbp dbp 0 {iref}
Egp gp vdd 0 gn 1

* PMOS pair in one row, biased as pair_p
Xprow daprow dbprow gprow gprow vdd vdd pair_p_row
Vdaprow daprow 0 {vdd/2}
Vdbprow dbprow 0 {vdd/2}
Iraprow daprow 0 {iref}
Irbprow dbprow 0 {iref}
Egprow gprow vdd 0 gn 1

.dc Vgn 0 {vdd} 0.25m

* Each device's gate voltage where its drain source carries zero, i.e. the device iref.
* A device that never reaches iref fails its measure, and the offset with it.
.meas dc vga_n find v(gn) when i(vdan)=0
.meas dc vgb_n find v(gn) when i(vdbn)=0
.meas dc vga_p find v(gp) when i(vdap)=0
.meas dc vgb_p find v(gp) when i(vdbp)=0
.meas dc vga_prow find v(gprow) when i(vdaprow)=0
.meas dc vgb_prow find v(gprow) when i(vdbprow)=0
.meas dc vos_n_mv param='(vga_n - vgb_n) * 1000'
.meas dc vos_p_mv param='(vga_p - vgb_p) * 1000'
.meas dc vos_prow_mv param='(vga_prow - vgb_prow) * 1000'

.end
