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
