# leaf stacks, placed by hand: nodes and gates left to right, then their own wiring
# node NAME NKIND PKIND (rail rail2 link via viat strip none)
# gate NAME SIGNAL ROW ?PAD_OFFSET? ?m1 h|v|via|none?
# rows: B on r1, CI (C) on r2, A on r3. A and B pads may then sit at the
# uncontacted pitch, each pushed 0.085 um off the shared gap; CI beside B
# needs 0.48 um between pad centres because r1 and r2 pads overlap in height

# output inverter, drive 1: output strip, gate IN, supply
set stack(inv_1) {
    node out strip strip
    gate g IN r3 0.115 m1 v
    node supply rail2 rail2
    end_segment
}
set wires(inv_1) {}

# mirror carry stage, CON = !maj(A, B, CI); starts on the supply node of an inverter.
# A takes the first gate, so that the B row starts late and leaves the left end of
# the channel to the CI access bar
set stack(carry_1) {
    node vss1 rail2 rail2
    gate g2 A r3 0.085
    node n1a link link
    gate g3 B r1 0.01
    node vss2 rail rail
    gate g4 A r3 -0.085
    node n2 none none
    gate g5 B r1 0.085
    node con via via
    gate g6 CI r2 0.06
    node n1b link link
    end_segment
}
set wires(carry_1) {
    link n n1a n1b
    link p n1a n1b
    metal2 [x con] $geometry(nl_via) [x con] $geometry(pu_via)
}

# mirror sum stage, SN = !S, with SN at both ends and CON at the right; the
# series chain is SN-B-n4-CI-n5-A-VSS, and its middle gate (CI) keeps its pad
# clear of both neighbours because they jog aside around it
set stack(sum_1) {
    node sna via viat
    gate g7 B r1 -0.225 jog {-0.14 1.41 2.07}
    node n4 none none
    gate g8 CI r2 -0.055
    node n5 none none
    gate g9 A r3 0.115 jog {0.03 1.41 2.07}
    node vss3 rail rail
    gate g10 CI r2 0.085
    node n3a link link
    gate g11 B r1 0.055
    node vss4 rail rail
    gate g12 A r3
    node n3b link link
    gate g13 CON r1 -0.115
    space 0.02
    node snb strip strip via nl_via
    end_segment
}
set wires(sum_1) {
    link n n3a n3b
    link p n3a n3b
    metal2 [x sna] $geometry(nl_via) [x sna] $geometry(pt_via)
    metal2 [x sna] $geometry(nl_via) [x snb] $geometry(nl_via)

    # landing for CON, which arrives in metal2 over the g12 column
    via_stack [x g12] $geometry(r1) 0.145 0.105
    shape metal1 [expr {[x g12] - 0.145}] [expr {$geometry(r1) - 0.105}] [expr {[pad g13] + 0.13}] [expr {$geometry(r1) + 0.105}]
}

# inverting majority alone: output strip Y, n1 and p1 joined in metal2
set stack(majority_1) {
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
set wires(majority_1) {
    metal2 [x n1a] $geometry(nl_via) [x n1b] $geometry(nl_via)
    metal2 [x n1a] $geometry(pu_via) [x n1b] $geometry(pu_via)
}

# the two inverters of S in approximation 2: SN = !CON, then S = !SN.
# CON lands on a via over the left gate; SN crosses to the right gate on r1
set stack(buffer_1) {
    node sn strip strip
    gate g1 CON r3 0.115 m1 via
    node supply rail rail
    gate g2 SN r1 -0.115 m1 v
    node s strip strip
    end_segment
}
set wires(buffer_1) {
    lassign $geometry(r1_line) bottom top
    shape metal1 [expr {[x sn] - 0.08}] $bottom [expr {[pad g2] + 0.08}] $top
}

# approximation 4 in one diffusion: CON = !A, the sum stage of approximation 1
# on that CON, and the S inverter. The second A gate drives an nmos alone, so the
# pdiff breaks under it; p3 is linked over the pmos, SN crosses in metal2
set stack(sum4_1) {
    node con strip strip
    gate g1 A r2 0.135
    node vss1 rail rail
    gate g2 A r2 0.0 only n
    node n5 none link
    gate g3 CI r2
    node vdd1 none rail
    gate g4 B r1 0.1
    node sn via link
    gate g5 CON r3 -0.1
    node n3 none viat
    gate g6 CI r2 -0.1
    node vss2 rail rail
    gate g7 SN r3 -0.115 m1 v
    node s strip strip
    end_segment
}
set wires(sum4_1) {
    link p n5 sn

    # the two A pads as one poly, with no notch between them
    set half [expr {$rule(cont)/2.0 + $rule(poly_cont)}]
    shape poly [pad g1] [expr {$geometry(r2) - $half}] [pad g2] [expr {$geometry(r2) + $half}]
    metal2 [x sn] $geometry(nl_via) [x sn] $geometry(pt_via)
    metal2 [x sn] $geometry(pt_via) [x n3] $geometry(pt_via)

    # SN from the pmos side over the supply column, down to the S gate
    set c [expr {$rule(cont)/2.0}]
    shape metal1 [x n3] $geometry(pt) [expr {[pad g7] + 0.08}] [expr {$geometry(pt) + 2*$c}]
    lassign $geometry(r3_line) bottom top
    shape metal1 [expr {[pad g7] - 0.08}] $bottom [expr {[pad g7] + 0.08}] [expr {$geometry(pt) + 2*$c}]
}

# output inverter with single rail contacts, so that the link rows pass its supply column
set stack(inverter_1) {
    node out strip strip
    gate g IN r3 0.115 m1 v
    node supply rail rail
    end_segment
}
set wires(inverter_1) {}

# carry of approximations 1 and 3, CON = !(B | A & CI); starts on the supply node of an
# inverter_1. The first B drives a pmos alone, so the ndiff breaks under it and n1 is linked
# over the nmos. CON leaves on the pt row and joins its nmos side in metal2
set stack(carry1_1) {
    node vss1 rail rail
    gate g1 B r1 0.0 only p
    node n1a link none
    gate g2 CI r2 0.1
    node con via viat
    gate g3 B r1 0.07
    node vss2 rail none
    gate g4 A r3
    node n1b link rail
    end_segment
}
set wires(carry1_1) {
    link n n1a n1b
    metal2 [x con] $geometry(nl_via) [x con] $geometry(pt_via)
}

# the two inverters of S in approximation 3: SN = !CON, then S = !SN. CON comes down to
# the left gate from the pt row, so SN joins its two sides in metal2 and reaches the right
# gate along the nmos link row
set stack(inverters_1) {
    node sn via via
    gate g1 CON r3 0.0 m1 v
    node supply rail rail
    gate g2 SN r1 -0.1 m1 v
    node s strip strip
    end_segment
}
set wires(inverters_1) {
    metal2 [x sn] $geometry(nl_via) [x sn] $geometry(pu_via)
    set c [expr {$rule(cont)/2.0}]
    set top [expr {$geometry(nt) + 2*$c}]
    shape metal1 [expr {[x sn] - $c}] $geometry(nl_via) [expr {[x sn] + $c}] $top
    shape metal1 [expr {[x sn] - $c}] $geometry(nt) [expr {[pad g2] + $c}] $top
    shape metal1 [expr {[pad g2] - $c}] $geometry(nt) [expr {[pad g2] + $c}] $geometry(r1)
}

# approximation 1 in one diffusion: S inverter, sum stage, carry and CO inverter. The sum's
# lone CI nmos (MN10) breaks the pdiff and the carry's lone B pmos (MP3) breaks the ndiff.
# SN rises in metal2 at its pmos drain. CON rings the channel in metal1, along the nt
# row from the sum's CON gate to the CO gate and back along the pt row to its pmos drain
set stack(adder1_1) {
    node s strip strip
    gate g1 SN r3 0.085 m1 v
    node supply1 rail rail
    gate g2 CI r1
    node sn none viat
    gate g3 CON r1
    node p3a pad link
    gate g4 B r1
    node vdd none rail
    gate g5 CI r2 0.0 only n
    node p3b none link
    gate g6 A r3 0.115
    node supply2 rail rail
    gate g7 A r3 0.085
    node n1a pad none
    gate g8 B r1 0.0 only p
    node n1b pad link
    gate g9 CI r3
    node con link none
    gate g10 B r1
    node supply3 rail rail
    gate g11 CON r3 -0.115 m1 v
    node co strip strip
    end_segment
}
set wires(adder1_1) {
    set c [expr {$rule(cont)/2.0}]
    lassign $geometry(n_rail_conts) low
    set pt_top [expr {$geometry(pt) + 2*$c}]
    set nt_top [expr {$geometry(nt) + 2*$c}]
    lassign $geometry(r3_line) r3_bottom

    # p3 over the pmos, n1 under the ndiff break at the rail contacts' height
    link p p3a p3b
    shape metal1 [expr {[x n1a] - $c - 0.05}] $low [expr {[x n1b] + $c + 0.05}] [expr {$low + 2*$c}]

    # SN: nmos drain left along the rail contacts' height, up in metal2, over to the S gate
    via_stack [x sn] $geometry(nl_via) 0.16 0.15
    shape metal1 [x sn] $low [x p3a] [expr {$low + 2*$c}]
    metal2 [x sn] $geometry(nl_via) [x sn] $geometry(pt_via)
    shape metal1 [expr {[pad g1] - $c}] $geometry(pt) [x sn] $pt_top
    shape metal1 [expr {[pad g1] - $c}] $r3_bottom [expr {[pad g1] + $c}] $pt_top

    # CON: nt row from the sum's CON gate to the CO gate, pt row back to the pmos drain
    shape metal1 [expr {[pad g3] - $c}] $geometry(nt) [expr {[pad g11] + $c}] $nt_top
    shape metal1 [expr {[pad g3] - $c}] $geometry(nt) [expr {[pad g3] + $c}] $geometry(r1)
    shape metal1 [expr {[pad g11] - $c}] $geometry(nt) [expr {[pad g11] + $c}] $pt_top
    shape metal1 [expr {[x n1b] - $c - 0.05}] $geometry(pt) [expr {[pad g11] + $c}] $pt_top
}

# output inverter in three fingers: outputs at the left end and in the middle, joined on r1,
# and the gates joined by a poly bar on r3, so the middle output strip crosses it in metal1
set stack(inv_3) {
    node out1 strip strip
    gate g1 IN r3 0.0 m1 poly
    node supply1 rail2 rail2
    gate g2 IN r3 0.0 m1 poly
    node out2 strip strip
    gate g3 IN r3 0.115 m1 v
    node supply rail2 rail2
    end_segment
}
set wires(inv_3) {
    set half [expr {$rule(cont)/2.0 + $rule(poly_cont)}]
    shape poly [pad g1] [expr {$geometry(r3) - $half}] [pad g3] [expr {$geometry(r3) + $half}]
    lassign $geometry(r1_line) bottom top
    shape metal1 [expr {[x out1] - 0.08}] $bottom [expr {[x out2] + 0.08}] $top
}

# mirror carry stage with the CI branch in three fingers; starts on the supply node of an
# inverter. The A and B fingers come first, then the generate pair, then CON and the CI
# fingers. CON joins its nmos sides along the rail contacts' row and its pmos sides through
# the metal2 that carries it to the sum stage
set stack(carry_3) {
    node vss1 rail2 rail2
    gate g1 A r3 0.085
    node n1a link link
    gate g2 B r1 0.02
    node vss2 rail rail
    gate g3 A r3
    node n1b link link
    gate g4 B r1
    node vss3 rail rail
    gate g5 A r3
    node n1c link link
    gate g6 B r1
    node vss4 rail rail
    gate g7 A r3 -0.085
    node n2 none none
    gate g8 B r1 0.085
    node cona pad via
    gate g9 CI r2 0.07
    node n1d link link
    gate g10 CI r2 0.07
    node conb via via
    gate g11 CI r2 0.07
    node n1e link link
    end_segment
}
set wires(carry_3) {
    link n n1a n1e
    link p n1a n1e
    set c [expr {$rule(cont)/2.0}]
    lassign $geometry(n_rail_conts) low
    shape metal1 [x cona] $low [x conb] [expr {$low + 2*$c}]
    metal2 [x conb] $geometry(nl_via) [x conb] $geometry(pu_via)
}

# S inverter in two fingers around its output, the gates joined by a poly bar on r3
set stack(inverter_2) {
    node supply1 rail rail
    gate g1 IN r3 -0.115 m1 v
    node out strip strip
    gate g2 IN r3 0.0 m1 poly
    node supply2 rail rail
    end_segment
}
set wires(inverter_2) {
    set half [expr {$rule(cont)/2.0 + $rule(poly_cont)}]
    shape poly [pad g1] [expr {$geometry(r3) - $half}] [pad g2] [expr {$geometry(r3) + $half}]
}
