* mirror bench: output-to-reference ratio of tailm and mirror_nlvt_2to6

* 5 uA per um of reference width: tailm 2 x 1 um, mirror_nlvt_2to6 4 x 2 um
.param irefp=10u
.param irefn=40u
.param kp=4
.param kn=3

Vdd vdd 0 {vdd}

* reference fraction, swept past the bias at 1
Vbias bias 0 0

* PMOS mirror, output drain held at the reference's
Xp drefp doutp vdd vdd tailm
Grp drefp 0 bias 0 {irefp}
Ep holdp 0 drefp 0 1
Vop doutp holdp 0

* NMOS mirror, the same
Xn drefn doutn 0 0 mirror_nlvt_2to6
Grn 0 drefn bias 0 {irefn}
En holdn 0 drefn 0 1
Von holdn doutn 0

* Each guard follows the sweep while its reference sits 50 mV or more inside the rails, and
* drops to 0 outside. A reference that cannot be biased never brings its guard to 1, so its
* measures fail rather than read a current from a node that has run into a rail.
Bokp okp 0 v = v(bias) * u(v(drefp) - 0.05) * u(v(vdd) - 0.05 - v(drefp))
Bokn okn 0 v = v(bias) * u(v(drefn) - 0.05) * u(v(vdd) - 0.05 - v(drefn))

.dc Vbias 0 1.05 0.01

* ratios at the bias
.meas dc iout_p find i(vop) when v(okp)=1
.meas dc iout_n find i(von) when v(okn)=1
.meas dc ratio_p_pct param='100 * (iout_p / irefp / kp - 1)'
.meas dc ratio_n_pct param='100 * (iout_n / irefn / kn - 1)'

.end
