* Operating-point hints for the stage placed as XDUT

* The values are the settled ones of the five locked corners, fitted as straight lines in VDD.
* Every hint is on a net outside the core or on one of its ports, because a layout fault leaves the
* core's inner nets without names. From these hints the .op of the stage is reached by source
* stepping, which takes more than ngspice's default steps. Without either, ngspice falls back to a
* transient op, which reaches the same point more slowly.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2}
.nodeset v(xdut.vbp)={0.78 + 1.36*(vdd - 1.2)} v(xdut.vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(xdut.vcp)={0.355 + 0.86*(vdd - 1.2)} v(xdut.vcn)={0.78 + 0.43*(vdd - 1.2)}
.options srcsteps=100
