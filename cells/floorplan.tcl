# recipes: devices left to right as nodes and gates, then the wiring
# node NAME NKIND PKIND, kinds rail rail2 link via viat strip none
# gate NAME SIGNAL ROW ?PAD_OFFSET? ?m1 h|v|via?
# rows: B on r1, CI (or C) on r2, A on r3, so that A and B pads may sit at the
# uncontacted pitch; CI beside B keeps the contacted pitch

set outputs(mafa) {CO S}
set outputs(maji) {Y}

# CO inverter and carry stage, sum stage, S inverter
set recipe(mafa,1) {
    margin 0.14
    node co strip strip
    gate g1 CON r3 0.115 m1 via
    node vss1 rail2 rail2
    gate g2 B r1
    node n1a link link
    gate g3 A r3
    node vss2 rail rail
    gate g4 A r3 -0.085
    node n2 none none
    gate g5 B r1 0.085
    node con via via
    gate g6 CI r2 0.06
    node n1b link link
    end_segment

    node sna via viat
    gate g7 CI r2 -0.06
    node n4 none none
    space 0.20
    gate g8 B r1 -0.085
    node n5 none none
    gate g9 A r3 0.085
    node vss3 rail rail
    gate g10 CI r2 0.06
    node n3a link link
    gate g11 B r1 0.03
    node vss4 rail rail
    gate g12 A r3
    node n3b link link
    gate g13 CON r1 -0.115
    space 0.02
    node snb strip strip via nl_via
    end_segment

    node vss5 rail2 rail2
    gate g14 SN r2 -0.20
    node s strip strip
    end_segment
}

set wiring(mafa,1) {
    pin B metal1 {*}[line r1 B]
    pin CI metal1 {*}[line r2 CI]
    pin A metal1 {*}[line r3 A]
    shape poly [pad g3] [expr {$geometry(r3) - 0.15}] [pad g4] [expr {$geometry(r3) + 0.15}]
    link n n1a n1b
    link p n1a n1b
    link n n3a n3b
    link p n3a n3b

    # CON: n and p drains, the CO inverter and the sum stage gate
    metal2 [x con] $geometry(nl_via) [x con] $geometry(pu_via)
    metal2 [pad g1] $geometry(pu_via) [x g12] $geometry(pu_via)
    metal2 [pad g1] $geometry(r3) [pad g1] $geometry(pu_via)
    metal2 [x g12] $geometry(r1) [x g12] $geometry(pu_via)
    via_stack [x g12] $geometry(r1) 0.145 0.105
    shape metal1 [expr {[x g12] - 0.145}] [expr {$geometry(r1) - 0.105}] [expr {[pad g13] + 0.13}] [expr {$geometry(r1) + 0.105}]

    # SN: both ends of the sum stage and the S inverter
    metal2 [x sna] $geometry(nl_via) [x sna] $geometry(pt_via)
    metal2 [x sna] $geometry(nl_via) [x snb] $geometry(nl_via)
    shape metal1 [expr {[x snb] - 0.08}] [lindex $geometry(r2_line) 0] [expr {[pad g14] + 0.13}] [lindex $geometry(r2_line) 1]

    pin CO metal1 [expr {[x co] - 0.08}] 0.50 [expr {[x co] + 0.08}] 3.28
    pin S metal1 [expr {[x s] - 0.08}] 0.50 [expr {[x s] + 0.08}] 3.28
}

# carry stage alone, Y = CON
set recipe(maji,1) {
    margin 0.14
    node vss1 rail rail
    gate g1 B r1
    node n1a via via
    gate g2 A r3
    node vss2 rail rail
    gate g3 A r3
    node n2 none none
    space 0.20
    gate g4 B r1 -0.085 m1 v
    node y strip strip
    gate g5 C r2 0.115 m1 v
    node n1b via via
    end_segment
}

set wiring(maji,1) {
    pin B metal1 {*}[line r1 B {} [expr {[pad g4] + 0.08}]]
    pin A metal1 {*}[line r3 A]
    shape metal1 [expr {[pad g5] - 0.08}] 1.45 [expr {[pad g5] + 0.08}] 2.03
    pin C metal1 [expr {[pad g5] - 0.08}] 1.45 [expr {[pad g5] + 0.08}] 2.03
    metal2 [x n1a] $geometry(nl_via) [x n1b] $geometry(nl_via)
    metal2 [x n1a] $geometry(pu_via) [x n1b] $geometry(pu_via)
    pin Y metal1 [expr {[x y] - 0.08}] 0.50 [expr {[x y] + 0.08}] 3.28
}
