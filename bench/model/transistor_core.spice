* The corner's extracted core, with hints on its inner nets for the two cores of chain.sp

* The hints are those of the stage's nodeset.spice. Without them the chain's .op fails at tt,
* and ngspice falls back to a transient op.
.include cells.spice

.nodeset v(xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xa.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xa.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xb.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xb.sn)={0.22 + 0.7*(vdd - 1.2)}
