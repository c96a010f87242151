* pair: input-referred offset of the matched pairs pair_n and pair_p
*
* Each device carries iref into a drain held at vdd/2, source and body at the rail.
* One DC sweep moves both gates of a pair together; each device's gate voltage is
* read where its drain current equals iref, and the offset is V(GA) - V(GB) there.
* The drain sources carry the device current less iref, so that point is their zero.
* A device whose current never crosses iref in the sweep fails its measure, and
* the offset with it. The 0.25 mV step reads within about 0.1 uV of a 0.01 mV step.
*
* iref = 10 uA per device (16 um wide in both cells): moderate inversion, as a
* dynamic pre-amp's input pair near its decision point (gm/Id about 21 /V for
* pair_n and 12 /V for pair_p at tt). The kit draws mismatch as a threshold shift,
* so iref moves the sampled offset little (pair_n's not at all, a pfet_01v8_lvt
* pair's by -6 % at 4 x iref); series resistance in a layout moves with it.
*
* Prints vos_n_mv and vos_p_mv (mV), with each device's gate voltage at balance.

.param iref=10u

Vdd vdd 0 {vdd}

* NMOS pair: S = B = 0, both gates at vg, currents into the drains
Xn dan dbn gn gn 0 0 pair_n
Vdan dan 0 {vdd/2}
Vdbn dbn 0 {vdd/2}
Iran 0 dan {iref}
Irbn 0 dbn {iref}
Vgn gn 0 0

* PMOS pair: S = B = vdd, both gates at vdd - vg, currents out of the drains
Xp dap dbp gp gp vdd vdd pair_p
Vdap dap 0 {vdd/2}
Vdbp dbp 0 {vdd/2}
Irap dap 0 {iref}
Irbp dbp 0 {iref}
Egp gp vdd 0 gn 1

.dc Vgn 0 {vdd} 0.25m

.meas dc vga_n find v(gn) when i(vdan)=0
.meas dc vgb_n find v(gn) when i(vdbn)=0
.meas dc vga_p find v(gp) when i(vdap)=0
.meas dc vgb_p find v(gp) when i(vdbp)=0
.meas dc vos_n_mv param='(vga_n - vgb_n) * 1000'
.meas dc vos_p_mv param='(vga_p - vgb_p) * 1000'

.end
