# sg13g2 row template and the design rules the recipes rely on (um)
set site 0.48
set height 3.78
set margin 0.105

array set rule {
    cont         0.16
    cont_gate    0.11
    cont_activ   0.07
    activ_space  0.21
    gate_space   0.18
    gate_length  0.13
    poly_cont    0.07
    metal1_space 0.18
}

# pin access: the router lands a Via1 (Metal1 pad 0.29 by 0.21) on Metal2 tracks 0.42 apart
# in x and Metal1 tracks 0.48 apart in y. The three input rows are 0.34 apart, too close for
# that pad, so every input needs a stretch where its own Metal1 takes the whole pad clear of
# other Metal1 by metal1_space and of the cell's Metal2 by 0.21 plus half the pad: a row with
# free bands on both sides, since the pad is centred on it, or Metal1 of its own at least
# bar_height tall. A bar as long as a track pitch plus the pad holds a whole pad on a track
# at every offset. check/access.tcl judges the result in OpenROAD
array set access {
    bar_height 0.21
    bar_length 0.71
}

# devices: nmos 0.48 to 1.18 (W 0.70), pmos 2.30 to 3.30 (W 1.00); pSD.i and pSD.j
# keep both 0.30 from the pSD bands, which leaves 0.96 um between them for three rows
array set geometry {
    n_bottom      0.48
    n_top         1.18
    p_bottom      2.30
    p_top         3.30
    poly_bottom   0.30
    poly_top      3.48
    r1            1.40
    r2            1.74
    r3            2.08
    r1_line       {1.29 1.48}
    r2_line       {1.66 1.82}
    r3_line       {2.00 2.16}
    nt            0.95
    pt            2.37
    nl_via        0.62
    pt_via        2.485
    pu_via        3.17
    p_track       2.70
    n_rail_conts  {0.55}
    p_rail_conts  {3.07}
    n_rail2_conts {0.55 0.95}
    p_rail2_conts {2.65 3.07}
    n_strip_conts {0.55 0.95}
    p_strip_conts {2.37 2.72 3.07}
}

# rails, taps under the rails on the site pitch, nwell
proc template {width} {
    shape metal1 0 -0.22 $width 0.22
    shape metal1 0 3.56 $width 4.00
    shape psd 0 -0.15 $width 0.15
    shape nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
    shape nsd 0 3.63 $width 3.93
    set sites [expr {int(round($width / $::site))}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$i * $::site + 0.16}]
        shape psc $x -0.08 [expr {$x + 0.16}] 0.08
        shape nsc $x 3.70 [expr {$x + 0.16}] 3.86
    }
    pin VSS metal1 0 -0.22 $width 0.22
    pin VDD metal1 0 3.56 $width 4.00
}
