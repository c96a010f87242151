# The megro library cells, built by `make gds BLOCK=megro`.

# pair_n: the user's example of architecture section 1, an NMOS pair in a ptap ring.
megro::pair pair_n -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1
megro::guardring pair_n -type ptap -width 0.5

# pair_p: a PMOS pre-amp pair on two rows in an ntap ring, at a provisional size
# (W = 2, L = 0.5) that the sizing study will replace.
megro::pair pair_p -dev pfet_01v8_lvt -w 2 -l 0.5 -pattern ABBA/BAAB -dummies 1
megro::guardring pair_p -type ntap -width 0.5

megro::gds pair_n
megro::gds pair_p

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
