* Operating-point hints for the stage placed as XDUT

* The values are the settled ones of the five locked corners, fitted as straight lines in VDD,
* and every hint is on a net that the schematic and the extracted core share. Without them the
* .op of the stage can fail, and ngspice then falls back to a transient op, which reaches the
* same point more slowly.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2}
.nodeset v(xdut.xc.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xc.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xdut.xc.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xc.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xc.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.vbp)={0.78 + 1.36*(vdd - 1.2)} v(xdut.vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(xdut.vcp)={0.355 + 0.86*(vdd - 1.2)} v(xdut.vcn)={0.78 + 0.43*(vdd - 1.2)}
