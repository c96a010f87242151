# megro design rules, um

namespace eval megro::rules {
    variable grid        0.005 ;# manufacturing grid (x.1)

    # diffusion and tap
    variable difftap_1   0.15  ;# diffusion width (difftap.1)
    variable difftap_2   0.42  ;# transistor width (difftap.2)
    variable difftap_3   0.27  ;# diffusion to diffusion spacing (difftap.3)
    variable difftap_8   0.18  ;# n-well overlap of p-diffusion (difftap.8)
    variable difftap_9   0.34  ;# n-diffusion to n-well spacing (difftap.9)
    variable difftap_10  0.18  ;# n-well overlap of n-tap (difftap.10)

    # poly
    variable poly_1a     0.15  ;# poly width (poly.1a)
    variable poly_1b     0.35  ;# pfet_01v8_lvt gate length (poly.1b)
    variable poly_2      0.21  ;# poly spacing (poly.2)
    variable poly_4      0.075 ;# poly to diffusion spacing (poly.4)
    variable poly_7      0.25  ;# diffusion extension beyond gate (poly.7)
    variable poly_8      0.13  ;# poly extension beyond diffusion, end cap (poly.8)

    # licon (diffusion, tap and poly contacts)
    variable licon_1     0.17  ;# contact size (licon.1)
    variable licon_2     0.17  ;# contact spacing (licon.2)
    variable licon_5a    0.04  ;# diffusion enclosure of contact (licon.5a)
    variable licon_5c    0.06  ;# diffusion enclosure of contact, one direction (licon.5c)
    variable licon_7     0.12  ;# tap enclosure of contact, one direction (licon.7)
    variable licon_8     0.05  ;# poly enclosure of poly contact (licon.8)
    variable licon_8a    0.08  ;# poly enclosure of poly contact, one direction (licon.8a)
    variable licon_11    0.055 ;# diffusion contact to gate spacing (licon.11)
    variable licon_14    0.19  ;# poly contact to diffusion spacing (licon.14)
    variable licon_9_psdm_5a 0.235 ;# poly contact to p-diffusion spacing (licon.9 + psdm.5a)

    # local interconnect
    variable li_1        0.17  ;# li width (li.1)
    variable li_3        0.17  ;# li spacing (li.3)
    variable li_5        0.08  ;# li enclosure of licon, one direction (li.5)
    variable li_6        0.0561 ;# li minimum area, um2 (li.6)

    # mcon and metal 1
    variable ct_1        0.17  ;# mcon size (ct.1)
    variable ct_2        0.19  ;# mcon spacing (ct.2)
    variable m1_1        0.14  ;# metal 1 width (met1.1)
    variable m1_2        0.14  ;# metal 1 spacing (met1.2)
    variable m1_4        0.03  ;# metal 1 enclosure of mcon (met1.4)
    variable m1_5        0.06  ;# metal 1 enclosure of mcon, one direction (met1.5)
    variable m1_6        0.083 ;# metal 1 minimum area, um2 (met1.6)

    # via 1 and metal 2
    variable via_1a      0.15  ;# via size (via.1a)
    variable via_4a      0.055 ;# metal 1 enclosure of via (via.4a)
    variable via_5a      0.085 ;# metal 1 enclosure of via, one direction (via.5a)
    variable m2_1        0.14  ;# metal 2 width (met2.1)
    variable m2_2        0.14  ;# metal 2 spacing (met2.2)
    variable m2_4        0.055 ;# metal 2 enclosure of via (met2.4)
    variable m2_5        0.085 ;# metal 2 enclosure of via, one direction (met2.5)

    # via 2 and metal 3
    variable via2_1a     0.20  ;# via2 size (via2.1a)
    variable via2_4      0.04  ;# metal 2 enclosure of via2 (via2.4)
    variable via2_4a     0.085 ;# metal 2 enclosure of via2, one direction (via2.4a)
    variable m3_1        0.30  ;# metal 3 width (met3.1)
    variable m3_2        0.30  ;# metal 3 spacing (met3.2)
    variable m3_4        0.065 ;# metal 3 enclosure of via2 (met3.4)

    # via 3 and metal 4
    variable via3_1      0.20  ;# via3 size (via3.1)
    variable via3_4      0.06  ;# metal 3 enclosure of via3 (via3.4)
    variable via3_5      0.09  ;# metal 3 enclosure of via3, one direction (via3.5)
    variable m4_1        0.30  ;# metal 4 width (met4.1)
    variable m4_2        0.30  ;# metal 4 spacing (met4.2)

    # n-well
    variable nwell_1     0.84  ;# n-well width (nwell.1)
    variable nwell_2a    1.27  ;# n-well spacing (nwell.2a)

    # latch-up: diffusion to tap, as the kit's Magic rules grow it from the tap contacts
    variable lu_2        14.915 ;# n-diffusion to p-tap (LU.2), p-diffusion to n-tap (LU.3)
}

# Quantities derived from the rules above, named by what they are.
namespace eval megro::rules {
    # a source/drain strip between two gates: a contact with licon.11 on each side
    variable sd_width   [expr {$licon_1 + 2 * $licon_5c}]
    # a via1 as Magic draws it (cut and metal 1 enclosure)
    variable v1_size    [expr {$via_1a + 2 * $via_4a}]
    # a via2 as Magic draws it (cut and metal 2 enclosure)
    variable v2_size    [expr {$via2_1a + 2 * $via2_4}]
    # metal 1 past Magic's via1, in one direction (via.5a less via.4a)
    variable v1_m1_extra [expr {$via_5a - $via_4a}]
    # metal 2 past Magic's via2, in one direction (via2.4a less via2.4)
    variable v2_m2_extra [expr {$via2_4a - $via2_4}]
    # metal 3 around Magic's via2 (met3.4 less via2.4)
    variable v2_m3_encl [expr {$m3_4 - $via2_4}]
    # a via3 as Magic draws it (cut and metal 3 enclosure)
    variable v3_size    [expr {$via3_1 + 2 * $via3_4}]
    # metal 3 past Magic's via3, in one direction (via3.5 less via3.4)
    variable v3_m3_extra [expr {$via3_5 - $via3_4}]
    # least guard-ring width: a tap contact with its one-direction enclosure on both sides
    variable ring_min   [expr {$licon_1 + 2 * $licon_5c}]
    # a guard ring's inner edge past the box of what it surrounds
    variable ring_gap   [expr {max($difftap_3, $li_3, $m1_2)}]
}
