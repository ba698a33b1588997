* OKEBA loop: differential and common-mode loop gain from Tian probes at both OTA outputs

.include circuit/okeba_core.spice
.include circuit/okeba_bias.spice
.include circuit/okeba_fbnet.spice
.include bench/fixture.spice

* The stage is assembled here as in okeba.spice, so that the probes can sit between
* the core outputs and everything they drive: sense pins, Rf, Cf and the load.

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* cm_offset moves the source common mode off VDD/2 (V).
.param cm_offset=0
Vcm cm 0 {vdd/2 + cm_offset}
XSP cm inp 0 okeba_source
XSN cm inn 0 okeba_source

XB vdd 0 ibias vbp vbn vcp vcn okeba_bias
XC vdd 0 sump sumn vbp vbn vcp vcn outp outn outp_l outn_l okeba_core
XF inp inn sump sumn outn_l outp_l 0 okeba_fbnet

XLP outp_l mid 0 okeba_load
XLN outn_l mid 0 okeba_load

* LOOP PROBES
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* OPERATING POINT
* Settled values of the five locked corners, fitted as straight lines in VDD. The summing nodes sit
* 0.8 of the source common-mode offset above VDD/2, as the feedback divider sets them. The layout
* fault of this bench's row leaves the core's inner nets without names, so the hints stay on its
* ports. With the source common mode off VDD/2 at ss_cold and ss_hot the .op can still fail, and
* ngspice then falls back to a transient op, which reaches the same point to 0.1 mV.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2 + 0.8*cm_offset} v(sumn)={vdd/2 + 0.8*cm_offset}
.nodeset v(vbp)={0.78 + 1.36*(vdd - 1.2)} v(vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(vcp)={0.355 + 0.86*(vdd - 1.2)} v(vcn)={0.78 + 0.43*(vdd - 1.2)}

.options klu
.control
set num_threads=1
set filetype=binary

* DM, voltage injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 10g
write loop_dm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* DM, current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 10g
write loop_dm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* CM, voltage injection
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
ac dec 50 10 10g
write loop_cm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* CM, current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 50 10 10g
write loop_cm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc
.end
