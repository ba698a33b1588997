OKEBA mfb test case: the biquad network with ideal parts around an ideal amplifier

* R1 = R2 = R3 = r in each half, c2units units from each summing node to its crossed output
* and c1units units between the X nodes, of cunit each.
.param r=15k cunit=0.91p c1units=17 c2units=4

* DIFFERENTIAL SOURCE
vcm cm 0 0.6
vd vd 0 dc 0 ac 1
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5

* NETWORK
r1p inp xp {r}
r3p xp sump {r}
r2p xp outp {r}
c2p sump outp {c2units*cunit}
r1n inn xn {r}
r3n xn sumn {r}
r2n xn outn {r}
c2n sumn outn {c2units*cunit}
c1 xp xn {c1units*cunit}

* IDEAL AMPLIFIER
eop outp cm sumn sump 5e5
eon outn cm sump sumn 5e5

.control
set num_threads=1
set filetype=ascii
ac dec 100 10k 100meg
write mfb.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
