* OKEBA pair dc: output common mode of both channels and the pair's supply current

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

* SOURCES
* Every input pin sits at VDD/2 through its own source half.
Vcm cm 0 {vdd/2}
XSIP cm ip 0 okeba_source
XSIN cm in 0 okeba_source
XSQP cm qp 0 okeba_source
XSQN cm qn 0 okeba_source

XDUT vdd 0 ibias ip in qp qn oip oin oqp oqn okeba_iq

* LOADS
XLIP oip mid 0 okeba_load
XLIN oin mid 0 okeba_load
XLQP oqp mid 0 okeba_load
XLQN oqn mid 0 okeba_load

* OPERATING POINT
* The stage's settled values from bench/nodeset.spice, on both cores of both channels.
.nodeset v(oip)={vdd/2} v(oin)={vdd/2} v(oqp)={vdd/2} v(oqn)={vdd/2}
.nodeset v(xdut.vbp)={0.78 + 1.36*(vdd - 1.2)} v(xdut.vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(xdut.vcp)={0.355 + 0.86*(vdd - 1.2)} v(xdut.vcn)={0.78 + 0.43*(vdd - 1.2)}
.nodeset v(xdut.xi.sump)={vdd/2} v(xdut.xi.sumn)={vdd/2} v(xdut.xi.midp)={vdd/2} v(xdut.xi.midn)={vdd/2}
.nodeset v(xdut.xi.bsump)={vdd/2} v(xdut.xi.bsumn)={vdd/2}
.nodeset v(xdut.xi.xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xa.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xa.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xi.xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xi.xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xi.xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xb.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xi.xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xi.xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xi.xb.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xq.sump)={vdd/2} v(xdut.xq.sumn)={vdd/2} v(xdut.xq.midp)={vdd/2} v(xdut.xq.midn)={vdd/2}
.nodeset v(xdut.xq.bsump)={vdd/2} v(xdut.xq.bsumn)={vdd/2}
.nodeset v(xdut.xq.xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xa.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xa.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xq.xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xq.xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xq.xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xb.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xq.xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xq.xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xq.xb.sn)={0.22 + 0.7*(vdd - 1.2)}

.options klu
.control
set num_threads=1

* SETTLING
* The figures are means over the last 1 us, so steps of up to 100 ns are fine enough.
tran 100n 20u
write pair_dc.raw v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(vdd)
.endc
.end
