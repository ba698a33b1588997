* OKEBA pair irr: image rejection from the I/Q match, and crosstalk from I into Q

.include circuit/okeba_core.spice
.include circuit/okeba_channel.spice
.include circuit/okeba_iq.spice
.include bench/fixture.spice

* qdrive = 1 drives both channels from the one differential source. qdrive = 0 holds the Q
* source halves at VDD/2, so that only the I channel is driven. Without mismatch the two channels
* are the same netlist, and both figures then show only numerical error (IRR above 200 dB and
* crosstalk below -120 dB at every locked corner), so they are read from mismatch samples.
.param qdrive=1

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
* Each input pin has its own source half, so the channels load the source alike.
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Eip srcip cm vd 0 0.5
Ein srcin cm vd 0 -0.5
Eqp srcqp cm vd 0 {0.5*qdrive}
Eqn srcqn cm vd 0 {-0.5*qdrive}
XSIP srcip ip 0 okeba_source
XSIN srcin in 0 okeba_source
XSQP srcqp qp 0 okeba_source
XSQN srcqn qn 0 okeba_source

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
set filetype=binary

* IMAGE REJECTION
ac dec 100 100k 1meg
write pair_irr.raw v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn)

* CROSSTALK
alterparam qdrive=0
reset
ac dec 100 100k 1meg
write pair_crosstalk.raw v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn)
.endc
.end
