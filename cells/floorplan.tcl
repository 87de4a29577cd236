# recipes: leaves from cells/leaf, left to right, then the wiring between them
# leaf NAME X ?-flip? ?-as PREFIX? ?-signals {FROM TO ...}?

set outputs(mafa) {CO S}
set outputs(maji) {Y}

# CO inverter on the carry stage's first supply node, sum stage, S inverter
set recipe(mafa,1) {
    leaf inv_1 $margin -as coinv -signals {IN CON}
    leaf carry_1 [expr {[x coinv.supply] - [x_local carry_1 vss1]}]
    leaf sum_1 [expr {[right carry_1] + $rule(activ_space)}]
    leaf inv_1 [expr {[right sum_1] + $rule(activ_space)}] -flip -as sinv -signals {IN SN}
}

# wiring of the exact adders, given the CO strip that takes the pin, the strip that the CI bar
# starts right of, the CO inverter's gate that takes CON, and the S inverter's gate and strip
proc mirror_wiring {co_strip ci_after con_gate s_gate s_strip} {
    global rule geometry
    set space $rule(metal1_space)
    set con_pad 0.215
    pin A metal1 {*}[line r3 A]
    set b_row [line r1 B]
    pin B metal1 {*}$b_row

    # CI bar right of the CO inverter, under the CON via, before the B row starts
    set ci_left [expr {[x $ci_after] + $rule(cont)/2 + $space}]
    set ci_right [expr {[lindex $b_row 0] - $space}]
    set ci_top [expr {$geometry(r3) - $con_pad - $space}]
    bar $ci_left [expr {$geometry(nt) + $rule(cont) + $space}] $ci_right $ci_top
    pin CI metal1 {*}[line r2 CI [expr {$ci_right - $rule(cont)}]]

    # A and B bars between the sum stage's SN column and its n3 links, over and under the rows
    set bar_left [expr {[x sum_1.sna] + 0.16 + $space}]
    set bar_right [expr {[x sum_1.n3a] - $rule(cont)/2 - 0.05 - $space}]
    bar $bar_left [lindex $geometry(r3_line) 0] $bar_right [expr {[lindex $geometry(p_rail_conts) 0] - 0.05 - $space}]
    bar $bar_left [expr {[lindex $geometry(n_rail_conts) 0] + $rule(cont) + $space}] $bar_right [lindex $geometry(r1_line) 1]

    # CON: carry drains to the CO inverter and to the CON gate of the sum stage, over the pmos row
    via_stack [pad $con_gate] $geometry(r3) 0.105 $con_pad
    metal2 [pad $con_gate] $geometry(r3) [pad $con_gate] $geometry(pu_via)
    metal2 [pad $con_gate] $geometry(pu_via) [x sum_1.g12] $geometry(pu_via)
    metal2 [x sum_1.g12] $geometry(r1) [x sum_1.g12] $geometry(pu_via)

    # SN to the S inverter
    lassign $geometry(r3_line) bottom top
    shape metal1 [expr {[x sum_1.snb] - 0.08}] $bottom [expr {[pad $s_gate] + 0.08}] $top

    pin CO metal1 {*}[strip_box [x $co_strip]]
    pin S metal1 {*}[strip_box [x $s_strip]]
}

set wiring(mafa,1) {
    mirror_wiring coinv.out coinv.out coinv.g sinv.g sinv.out
}

# drive 2: the CO inverter and the CI branch in three fingers, the S inverter in two, in the
# order of drive 1
set recipe(mafa,2) {
    leaf inv_3 $margin -as coinv -signals {IN CON}
    leaf carry_3 [expr {[x coinv.supply] - [x_local carry_3 vss1]}]
    leaf sum_1 [expr {[right carry_3] + $rule(activ_space)}]
    leaf inverter_2 [expr {[right sum_1] + $rule(activ_space)}] -as sinv -signals {IN SN}
}

set wiring(mafa,2) {
    mirror_wiring coinv.out1 coinv.out2 coinv.g3 sinv.g1 sinv.out
}

# pins of the majority leaf: A and B on their rows, the third input on its own upright pad
proc majority_pins {third} {
    pin A metal1 {*}[line r3 A]
    pin B metal1 {*}[line r1 B {} [expr {[pad majority_1.g4] + 0.08}]]
    set x [pad majority_1.g5]
    shape metal1 [expr {$x - 0.08}] 1.45 [expr {$x + 0.08}] 2.03
    pin $third metal1 [expr {$x - 0.08}] 1.45 [expr {$x + 0.08}] 2.03
}

set recipe(maji,1) {
    leaf majority_1 $margin
}

set wiring(maji,1) {
    majority_pins C
    pin Y metal1 {*}[strip_box [x majority_1.y]]
}

set outputs(ama2) {CO S}

# CO inverter on the majority stage's first supply node, then the two S inverters
set recipe(ama2,1) {
    leaf inv_1 $margin -as coinv -signals {IN CON}
    leaf majority_1 [expr {[x coinv.supply] - [x_local majority_1 vss1]}] -signals {C CI}
    leaf buffer_1 [expr {[right majority_1] + $rule(activ_space)}] -as buffer
}

set wiring(ama2,1) {
    majority_pins CI

    # CON on a metal2 track of its own over the pmos, below the n1 and p1 links
    set track $geometry(p_track)
    via_stack [pad coinv.g] $geometry(r3) 0.105 0.215
    via_stack [x majority_1.y] $track 0.105 0.15
    metal2 [pad coinv.g] $geometry(r3) [pad coinv.g] $track
    metal2 [pad buffer.g1] $geometry(r3) [pad buffer.g1] $track
    metal2 [pad coinv.g] $track [pad buffer.g1] $track

    pin CO metal1 {*}[strip_box [x coinv.out]]
    pin S metal1 {*}[strip_box [x buffer.s]]
}

set outputs(ama4) {CO S}

# CO inverter, then CON = !A, the sum stage and the S inverter in one diffusion
set recipe(ama4,1) {
    leaf inv_1 $margin -as coinv -signals {IN CON}
    leaf sum4_1 [expr {[right coinv] + $rule(activ_space)}]
}

set wiring(ama4,1) {
    set space $rule(metal1_space)
    set con [line r3 CON [expr {[pad coinv.g] - 0.08}]]
    lassign $geometry(r1_line) bottom top
    set low [expr {$top - $access(bar_height)}]

    # B bar over the nmos side, where only the SN via and the rail stubs reach up
    set b_left [expr {[pad sum4_1.g4] - $rule(cont)/2 - 0.05}]
    set b_right [expr {[x sum4_1.s] - $rule(cont)/2 - $space}]
    pin B metal1 {*}[bar $b_left $low $b_right $top]

    # A down from its row, with a bar along r1 up to the B bar
    set a_row [line r2 A]
    lassign $a_row a_left - a_right a_top
    shape metal1 $a_left $low $a_right $a_top
    bar $a_left $low [expr {$b_left - $space}] $top
    pin A metal1 {*}$a_row

    # CI up from its row between the CON line and the S gate
    set ci_row [line r2 CI]
    lassign $ci_row - ci_bottom ci_right
    set ci_left [expr {[lindex $con 2] + $space}]
    shape metal1 $ci_left $ci_bottom [expr {[pad sum4_1.g7] - 0.08 - $space}] [lindex $geometry(r3_line) 1]
    pin CI metal1 {*}$ci_row

    pin CO metal1 {*}[strip_box [x coinv.out]]
    pin S metal1 {*}[strip_box [x sum4_1.s]]
}

set outputs(ama3) {CO S}

# CO inverter on the carry's first supply node, then the two S inverters
set recipe(ama3,1) {
    leaf inverter_1 $margin -as coinv -signals {IN CON}
    leaf carry1_1 [expr {[x coinv.supply] - [x_local carry1_1 vss1]}] -as carry
    leaf inverters_1 [expr {[right carry] + $rule(activ_space)}] -as pair
}

# CI, A and B each hold a block that takes a Via1 pad, left of and right of the CON strap
set wiring(ama3,1) {
    set c [expr {$rule(cont)/2.0}]
    set space $rule(metal1_space)

    # CON along the pt row from the CO inverter's gate to the first S inverter's gate
    set pt_top [expr {$geometry(pt) + 2*$c}]
    shape metal1 [expr {[pad coinv.g] - $c}] $geometry(pt) [expr {[pad pair.g1] + $c}] $pt_top
    foreach gate {coinv.g pair.g1} {
        shape metal1 [expr {[pad $gate] - $c}] $geometry(r3) [expr {[pad $gate] + $c}] $pt_top
    }

    set top [expr {$geometry(pt_via) - 0.145 - $space}]
    lassign $geometry(r1_line) low -
    lassign $geometry(r2_line) ci_bottom -
    lassign $geometry(r3_line) - a_top

    set ci_left [expr {[pad coinv.g] + $c + $space}]
    set ci_right [expr {[pad carry.g2] + $c + 0.05}]
    pin CI metal1 {*}[bar $ci_left $ci_bottom $ci_right $top]

    set b_left [expr {$ci_right + $space}]
    set b_right [expr {[x carry.n1b] + 0.1}]
    set b_top [expr {$low + $access(bar_height)}]
    line r1 B {} $b_left
    pin B metal1 {*}[bar $b_left $low $b_right $b_top]

    set a_bottom [expr {$b_top + $space}]
    pin A metal1 {*}[bar [expr {[x carry.g3] + 0.16}] $a_bottom [expr {[x carry.n1b] + 0.2}] $a_top]

    pin CO metal1 {*}[strip_box [x coinv.out]]
    pin S metal1 {*}[strip_box [x pair.s]]
}

set outputs(ama1) {CO S}

# S inverter, sum stage, carry and CO inverter in one diffusion
set recipe(ama1,1) {
    leaf adder1_1 $margin -as adder
}

# each input holds a bar of its own: CI over the sum stage, A up into the pmos between the
# p3 link and the CON row, and B over r1 and r2 at its right end, where CI has stepped up to r3
set wiring(ama1,1) {
    set c [expr {$rule(cont)/2.0}]
    set space $rule(metal1_space)
    lassign $geometry(r1_line) r1_bottom -
    lassign $geometry(r2_line) r2_bottom r2_top
    lassign $geometry(r3_line) r3_bottom r3_top

    # CI: first gate on r1, bar over r2 and r3 up to the first A gate, then r2 and r3.
    # The bar runs 1.28 um beside the p3 link, which takes the wide-line space of 0.22 um
    set ci_left [expr {[pad adder.g1] + $c + $space}]
    set ci_right [expr {[pad adder.g6] - $c - 0.05 - $space}]
    shape metal1 [expr {[pad adder.g2] - $c}] $r1_bottom [expr {[pad adder.g2] + $c}] $r2_top
    pin CI metal1 {*}[bar $ci_left $r2_bottom $ci_right [expr {$geometry(pt) - 0.22}]]

    set a_left [expr {[x adder.p3b] + $c + 0.05 + $space}]
    set a_right [expr {$a_left + $access(bar_length)}]
    set step [expr {$a_right + $space}]
    shape metal1 $ci_right $r2_bottom [expr {$step + 2*$c}] $r2_top
    shape metal1 $step $r2_bottom [expr {$step + 2*$c}] $r3_top
    line r3 CI $step

    # A: its row, with a bar up into the pmos between the p3 link and the CON row
    line r3 A
    pin A metal1 {*}[bar $a_left $r3_bottom $a_right [expr {$geometry(pt) + 0.18}]]

    # B: its row, with a bar up to r2 past the CI step
    set b_row [line r1 B]
    pin B metal1 {*}[bar [expr {$step + 2*$c + $space}] $r1_bottom [lindex $b_row 2] $r2_top]

    pin CO metal1 {*}[strip_box [x adder.co]]
    pin S metal1 {*}[strip_box [x adder.s]]
}
