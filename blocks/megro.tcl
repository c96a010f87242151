# megro library cells

# Read the study's sizes first, so that a bad sizes file stops the build before any cell is drawn
set pair_p [dict create dev [megro::sizes::get blocks/megro.tcl pair_p dev] \
    w [megro::sizes::number blocks/megro.tcl sizes in_w] l [megro::sizes::number blocks/megro.tcl sizes in_l] \
    pattern [megro::sizes::get blocks/megro.tcl pair_p pattern] dummies [megro::sizes::get blocks/megro.tcl pair_p dummies]]
set pair_p_row [megro::sizes::input_row blocks/megro.tcl]
foreach key {xn_w xn_l xp_w xp_l} {
    megro::sizes::number blocks/megro.tcl sizes $key
}

# pair_n: the user's example NMOS pair in a ptap ring
megro::pair pair_n -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1
megro::guardring pair_n -type ptap -width 0.5

# pair_p: the pre-amp's input pair at the sizing study's size
megro::pair pair_p -dev [dict get $pair_p dev] -w [dict get $pair_p w] -l [dict get $pair_p l] \
    -pattern [dict get $pair_p pattern] -dummies [dict get $pair_p dummies]
megro::guardring pair_p -type ntap -width 0.5

# pair_p_row: the same pair folded into one row, as dtcomp places it
megro::pair pair_p_row -dev [dict get $pair_p_row dev] -w [dict get $pair_p_row w] -l [dict get $pair_p_row l] \
    -pattern [dict get $pair_p_row pattern] -dummies [dict get $pair_p_row dummies]
megro::guardring pair_p_row -type ntap -width 0.5

megro::gds pair_n
megro::gds pair_p
megro::gds pair_p_row

# Generator coverage, signed off for DRC and LVS beside the library cells: each device
# flavour, the least W, L and ring width, 0 to 3 dummies, one to three rows.
megro::pair pair_nfet_min -dev nfet_01v8 -w 0.42 -l 0.15 -pattern ABBA/BAAB -dummies 2
megro::guardring pair_nfet_min -type ptap -width 0.29
megro::pair pair_pfet_min -dev pfet_01v8 -w 0.42 -l 0.15 -pattern ABBAABBA -dummies 0
megro::guardring pair_pfet_min -type ntap -width 0.29
megro::pair pair_phvt_3row -dev pfet_01v8_hvt -w 1 -l 0.15 -pattern ABBA/BAAB/ABBA -dummies 1
megro::guardring pair_phvt_3row -type ntap -width 0.5
megro::pair pair_nlvt_3dum -dev nfet_01v8_lvt -w 0.42 -l 0.15 -pattern ABBA -dummies 3
megro::guardring pair_nlvt_3dum -type ptap -width 1
megro::pair pair_plvt_min -dev pfet_01v8_lvt -w 0.42 -l 0.35 -pattern ABBA/BAAB -dummies 1
megro::guardring pair_plvt_min -type ntap -width 0.29

# Odd counts of the 5 nm grid in W, L and ring width, on n and p devices, one row and two:
# a dummy bar or a ring side of an odd count has its middle between two grid points.
megro::pair pair_nlvt_odd_l -dev nfet_01v8_lvt -w 0.42 -l 1.005 -pattern ABBA -dummies 1
megro::guardring pair_nlvt_odd_l -type ptap -width 0.4
megro::pair pair_nfet_odd_2row -dev nfet_01v8 -w 0.425 -l 0.155 -pattern ABBA/BAAB -dummies 3
megro::guardring pair_nfet_odd_2row -type ptap -width 0.295
megro::pair pair_plvt_odd_2row -dev pfet_01v8_lvt -w 1.005 -l 0.355 -pattern ABBA/BAAB -dummies 1
megro::guardring pair_plvt_odd_2row -type ntap -width 0.295
megro::pair pair_phvt_odd_1row -dev pfet_01v8_hvt -w 0.555 -l 0.505 -pattern ABBA -dummies 1
megro::guardring pair_phvt_odd_1row -type ntap -width 0.405

# The largest W and the largest L that both of the kit's model sets hold
megro::pair pair_nlvt_max_w -dev nfet_01v8_lvt -w 100 -l 0.15 -pattern ABBA -dummies 1
megro::guardring pair_nlvt_max_w -type ptap -width 0.5
megro::pair pair_plvt_max_l -dev pfet_01v8_lvt -w 1 -l 20.2 -pattern ABBA/BAAB -dummies 1
megro::guardring pair_plvt_max_l -type ntap -width 0.5

# tailm: the user's example tail mirror, and an n mirror of an even ratio
megro::mirror tailm -dev pfet_01v8_lvt -l 0.35 -ratio 1:4 -pattern common-centroid
megro::guardring tailm -type ntap -width 0.5
megro::mirror mirror_nlvt_2to6 -dev nfet_01v8_lvt -w 2 -l 0.5 -ratio 2:6 -pattern common-centroid -dummies 2
megro::guardring mirror_nlvt_2to6 -type ptap -width 0.5

# lat: the user's example latch, at the sizing study's latch devices
megro::xlatch lat -n nfet_01v8_lvt -p pfet_01v8_lvt
megro::guardring lat -type ptap -width 0.5
megro::gds lat

# lat_2x, lat_4x, lat_8x: the same latch at two, four and eight times the study's widths
foreach scale {2 4 8} {
    set name lat_${scale}x
    megro::xlatch $name -n nfet_01v8_lvt -p pfet_01v8_lvt \
        -wn [expr {[megro::sizes::number blocks/megro.tcl sizes xn_w] * $scale / 2.0}] \
        -wp [expr {[megro::sizes::number blocks/megro.tcl sizes xp_w] * $scale / 2.0}]
    megro::guardring $name -type ptap -width 0.5
    megro::gds $name
}

# Latch coverage: no dummies and three, the least and odd sizes, other flavours, the largest L
megro::xlatch xlatch_nodum -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.5 -wp 0.42 -ln 0.15 -lp 0.35 -dummies 0
megro::guardring xlatch_nodum -type ptap -width 0.29
megro::xlatch xlatch_min_3dum -n nfet_01v8 -p pfet_01v8 -wn 0.42 -wp 0.42 -l 0.15 -dummies 3
megro::guardring xlatch_min_3dum -type ptap -width 0.29
megro::xlatch xlatch_odd -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.425 -wp 1.005 -ln 0.155 -lp 0.355
megro::guardring xlatch_odd -type ptap -width 0.295
megro::xlatch xlatch_phvt_big -n nfet_01v8_lvt -p pfet_01v8_hvt -wn 5 -wp 8 -ln 1 -lp 2
megro::guardring xlatch_phvt_big -type ptap -width 1
megro::xlatch xlatch_max_l -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.42 -wp 0.42 -l 20.2
megro::guardring xlatch_max_l -type ptap -width 0.5
