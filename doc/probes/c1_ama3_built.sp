* hapra_ama3_1 as extracted, S from CON through its own two inverters
.lib cornerMOSlv.lib mos_tt
.include ../../extracted/hapra_ama3_1.spice
.param cco=1f
xdut co s a b ci vdd vss hapra_ama3_1
vdd vdd 0 1.2
vss vss 0 0
vb b 0 0
vci ci 0 1.2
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
