* sg13_lv_pmos W 1.00 um at |vgs| 1.2 V and |vds| 0.6 V, tt
.lib cornerMOSlv.lib mos_tt
xp d g s s sg13_lv_pmos w=1.00u l=0.13u
vs s 0 1.2
vg g 0 0
vd d 0 0.6
.control
op
let idsat = abs(i(vd))
print idsat
.endc
.end
