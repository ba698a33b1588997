* Ideal stage with known leaks for the rejection post

* vod = -4 vsd + 0.1 hp(vcm) + 0.01 vdd, vocm = 0.5 vdd, where hp is a 10 MHz high-pass
Vdd vdd 0 dc 1.2 ac 0
Vcm cm 0 dc 0.6 ac 0
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5

Chp cm hp 15.915p
Rhp hp 0 1k
Bod od 0 V = -4*(v(srcp) - v(srcn)) + 0.1*v(hp) + 0.01*v(vdd)
Bp outp 0 V = 0.5*v(vdd) + 0.5*v(od)
Bn outn 0 V = 0.5*v(vdd) - 0.5*v(od)

.control
ac dec 20 10k 10meg
write rejection_dm.raw v(outp) v(outn) v(srcp) v(srcn)
alter @vd[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 10k 10meg
write rejection_cm.raw v(outp) v(outn) v(cm)
alter @vcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
write rejection_supply.raw v(outp) v(outn) v(vdd)
.endc
.end
