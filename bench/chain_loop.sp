* OKEBA chain loop: differential and common-mode loop gain of both OTAs in one channel

.include circuit/okeba_core.spice
.include circuit/okeba_bias.spice
.include circuit/okeba_fbnet.spice
.include circuit/okeba_mfb.spice
.include bench/fixture.spice

* The channel is assembled here as in okeba_channel.spice, so that the probes can sit between
* each core's outputs and everything they drive. Each loop is broken at its own OTA's outputs
* while the other OTA's probes stay at ac 0, which leaves its loops closed.

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* SOURCE
Vcm cm 0 {vdd/2}
XSP cm inp 0 okeba_source
XSN cm inn 0 okeba_source

XBIAS vdd 0 ibias vbp vbn vcp vcn okeba_bias

* STAGE
* The core half from sump drives the crossed output, so its outp pin is midn.
XA vdd 0 sump sumn vbp vbn vcp vcn midn midp midn_l midp_l okeba_core
XF inp inn sump sumn midp_l midn_l 0 okeba_fbnet

* BIQUAD
XB vdd 0 bsump bsumn vbp vbn vcp vcn outn outp outn_l outp_l okeba_core
XM midp_l midn_l bsump bsumn outp_l outn_l 0 okeba_mfb

XLP outp_l mid 0 okeba_load
XLN outn_l mid 0 okeba_load

* STAGE PROBES
vprbmp midp midp_l dc 0 ac 0
vprbmn midn midn_l dc 0 ac 0
iprbmp 0 midp dc 0 ac 0
iprbmn 0 midn dc 0 ac 0

* BIQUAD PROBES
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* OPERATING POINT
* The bias and inner-net values are those of bench/nodeset.spice, on nets that the schematic and
* the extracted core share.
.nodeset v(midp)={vdd/2} v(midn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(bsump)={vdd/2} v(bsumn)={vdd/2}
.nodeset v(xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xa.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xb.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xa.cmfb)={0.515 + 0.64*(vdd - 1.2)} v(xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xb.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(vbp)={0.78 + 1.36*(vdd - 1.2)} v(vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(vcp)={0.355 + 0.86*(vdd - 1.2)} v(vcn)={0.78 + 0.43*(vdd - 1.2)}

.options klu
.control
set num_threads=1
set filetype=binary

* STAGE DM
alter @vprbmp[acmag] = 1
alter @vprbmn[acmag] = -1
ac dec 50 10 10g
write loop_dm_v_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @vprbmp[acmag] = 0
alter @vprbmn[acmag] = 0
alter @iprbmp[acmag] = 1
alter @iprbmn[acmag] = -1
ac dec 50 10 10g
write loop_dm_i_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)

* STAGE CM
alter @iprbmp[acmag] = 0
alter @iprbmn[acmag] = 0
alter @vprbmp[acmag] = 1
alter @vprbmn[acmag] = 1
ac dec 50 10 10g
write loop_cm_v_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @vprbmp[acmag] = 0
alter @vprbmn[acmag] = 0
alter @iprbmp[acmag] = 1
alter @iprbmn[acmag] = 1
ac dec 50 10 10g
write loop_cm_i_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @iprbmp[acmag] = 0
alter @iprbmn[acmag] = 0

* BIQUAD DM
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 10g
write loop_dm_v_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 10g
write loop_dm_i_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* BIQUAD CM
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
ac dec 50 10 10g
write loop_cm_v_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 50 10 10g
write loop_cm_i_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc
.end
