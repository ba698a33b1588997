* Cubic stage for the swing post: vod = -4 vsd + 5 vsd^3, where vsd is v(vd)

.param vppd=0.25
Vcm cm 0 0.6
Vd vd 0 sin(0 {vppd/8} 100k)
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
Bod od 0 V = -4*v(vd) + 5*v(vd)*v(vd)*v(vd)
Bp outp 0 V = 0.6 + 0.5*v(od)
Bn outn 0 V = 0.6 - 0.5*v(od)

.control
foreach level 0.25 1 1.5 1.75 2 2.25 2.5 2.75 3 3.5 4
  alterparam vppd=$level
  reset
  tran 50n 30u 0 50n
  write swing_{$level}.raw v(outp) v(outn) v(srcp) v(srcn)
end
.endc
.end
