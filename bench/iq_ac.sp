* OKEBA pair ac: response of the I channel of the drawn pair from the source, and crosstalk into Q

.include circuit/okeba_core.spice
.include circuit/okeba_channel.spice
.include circuit/okeba_iq.spice
.include bench/fixture.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp ip 0 okeba_source
XSN srcn in 0 okeba_source
XSQP cm qp 0 okeba_source
XSQN cm qn 0 okeba_source

* PAIR
XDUT vdd 0 ibias ip in qp qn oip oin oqp oqn okeba_iq

XLP oip mid 0 okeba_load
XLN oin mid 0 okeba_load
XLQP oqp mid 0 okeba_load
XLQN oqn mid 0 okeba_load

* The chain's figures read the I outputs as outp and outn.
VOUTP outp oip 0
VOUTN outn oin 0

* OPERATING POINT
* The settled values of bench/nodeset.spice, on all four cores. Without them the .op can fail and
* ngspice falls back to a transient op.
.nodeset v(oip)={vdd/2} v(oin)={vdd/2} v(xdut.xi.midp)={vdd/2} v(xdut.xi.midn)={vdd/2}
.nodeset v(oqp)={vdd/2} v(oqn)={vdd/2} v(xdut.xq.midp)={vdd/2} v(xdut.xq.midn)={vdd/2}
.nodeset v(xdut.xi.sump)={vdd/2} v(xdut.xi.sumn)={vdd/2} v(xdut.xi.bsump)={vdd/2} v(xdut.xi.bsumn)={vdd/2}
.nodeset v(xdut.xq.sump)={vdd/2} v(xdut.xq.sumn)={vdd/2} v(xdut.xq.bsump)={vdd/2} v(xdut.xq.bsumn)={vdd/2}
.nodeset v(xdut.xi.xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xa.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xdut.xq.xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xa.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xdut.xi.xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xb.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xdut.xq.xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xb.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xdut.xi.xa.cmfb)={0.515 + 0.64*(vdd - 1.2)} v(xdut.xi.xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xq.xa.cmfb)={0.515 + 0.64*(vdd - 1.2)} v(xdut.xq.xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xi.xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xi.xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xq.xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xq.xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xi.xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xi.xb.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xq.xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xq.xb.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.vbp)={0.78 + 1.36*(vdd - 1.2)} v(xdut.vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(xdut.vcp)={0.355 + 0.86*(vdd - 1.2)} v(xdut.vcn)={0.78 + 0.43*(vdd - 1.2)}

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1

* The flat extraction of the pair takes about a tenth of a second a point. 40 points a decade
* hold the -3 dB frequency to well under 1% by interpolation, and 20 MHz covers three times it.
ac dec 40 10k 20meg
let midp = v(xdut.xi.midp)
let midn = v(xdut.xi.midn)
write chain_ac.raw v(outp) v(outn) midp midn v(srcp) v(srcn)

* CROSSTALK
* A sweep of its own, which lands on 100 kHz and 1 MHz.
ac dec 10 100k 1meg
write pair_crosstalk.raw v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn)
.endc
.end
