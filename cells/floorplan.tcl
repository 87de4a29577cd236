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

set wiring(mafa,1) {
    pin A metal1 {*}[line r3 A]
    pin B metal1 {*}[line r1 B]
    pin CI metal1 {*}[line r2 CI]

    # tabs that put each pin over a crossing of the 0.48 by 0.42 um tracks
    shape metal1 1.36 [lindex $geometry(r1_line) 1] 1.52 1.76
    shape metal1 [x coinv.out] 2.86 0.50 3.02
    shape metal1 [expr {[x sinv.out] - 0.235}] 1.60 [x sinv.out] 1.76

    # CON: carry drains to the CO inverter and to the CON gate of the sum stage
    via_stack [pad coinv.g] $geometry(r3) 0.105 0.215
    metal2 [pad coinv.g] $geometry(r3) [pad coinv.g] $geometry(pu_via)
    metal2 [pad coinv.g] $geometry(pu_via) [x sum_1.g12] $geometry(pu_via)
    metal2 [x sum_1.g12] $geometry(r1) [x sum_1.g12] $geometry(pu_via)

    # SN to the S inverter
    lassign $geometry(r3_line) bottom top
    shape metal1 [expr {[x sum_1.snb] - 0.08}] $bottom [expr {[pad sinv.g] + 0.08}] $top

    pin CO metal1 {*}[strip_box [x coinv.out]]
    pin S metal1 {*}[strip_box [x sinv.out]]
}

set recipe(maji,1) {
    leaf majority_1 $margin
}

set wiring(maji,1) {
    pin A metal1 {*}[line r3 A]
    pin B metal1 {*}[line r1 B {} [expr {[pad majority_1.g4] + 0.08}]]
    shape metal1 [expr {[pad majority_1.g5] - 0.08}] 1.45 [expr {[pad majority_1.g5] + 0.08}] 2.03

    # tabs that put each pin over a crossing of the 0.48 by 0.42 um tracks
    shape metal1 1.36 [lindex $geometry(r1_line) 1] 1.52 1.76
    shape metal1 [pad majority_1.g5] 1.60 2.96 1.76
    shape metal1 [x majority_1.y] 2.44 2.48 2.60
    pin C metal1 [expr {[pad majority_1.g5] - 0.08}] 1.45 [expr {[pad majority_1.g5] + 0.08}] 2.03
    pin Y metal1 {*}[strip_box [x majority_1.y]]
}
