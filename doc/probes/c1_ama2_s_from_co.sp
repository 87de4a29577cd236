* planned hapra_ama2_1, S inverter fed from the CO pin
.lib cornerMOSlv.lib mos_tt
.param cco=1f
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.70u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.00u l=0.13u
.ends
xn0 n1 a vss vss sg13_lv_nmos w=0.70u l=0.13u
xn1 n1 b vss vss sg13_lv_nmos w=0.70u l=0.13u
xn2 con ci n1 vss sg13_lv_nmos w=0.70u l=0.13u
xn3 con b n2 vss sg13_lv_nmos w=0.70u l=0.13u
xn4 n2 a vss vss sg13_lv_nmos w=0.70u l=0.13u
xp0 p1 a vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xp1 p1 b vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xp2 con ci p1 vdd sg13_lv_pmos w=1.00u l=0.13u
xp3 con b p2 vdd sg13_lv_pmos w=1.00u l=0.13u
xp4 p2 a vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xco co con vdd vss inv
xs s co vdd vss inv
vdd vdd 0 1.2
vss vss 0 0
vb b 0 1.2
vci ci 0 0
va a 0 pwl(0 0 100p 0 120p 1.2)
cco co 0 {cco}
cs s 0 6f
.control
foreach c 1f 300f
  alterparam cco=$c
  reset
  tran 1p 3n
  meas tran tds trig v(a) val=0.6 rise=1 targ v(s) val=0.6 fall=1
  meas tran tdco trig v(a) val=0.6 rise=1 targ v(co) val=0.6 rise=1
end
.endc
.end
