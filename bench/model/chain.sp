* OKEBA model chain: chain response and the biquad's differential loop, transistor or model cores

* The model command runs this deck twice, in folders of its own. core.spice is
* bench/model/transistor_core.spice (the corner's extracted core) in one and
* bench/model/ota_core.spice (the fitted okeba_ota behind the core's ports) in the other.
* The channel is assembled here as in okeba_channel.spice, so that the probes can sit between the
* biquad core's outputs and everything they drive: sense pins, R2, C2 and the load. leaves.spice
* holds the corner's extracted bias, feedback network and biquad network in both runs.
* Outside the loop runs the probes are a short and an open circuit.
.include header.spice
.include core.spice
.include leaves.spice
.include bench/fixture.spice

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
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

XBIAS vdd 0 ibias vbp vbn vcp vcn okeba_bias

* STAGE
XA vdd 0 sump sumn vbp vbn vcp vcn midn midp midn midp okeba_core
XF inp inn sump sumn midp midn 0 okeba_fbnet

* BIQUAD
XB vdd 0 bsump bsumn vbp vbn vcp vcn outn outp outn_l outp_l okeba_core
XM midp midn bsump bsumn outp_l outn_l 0 okeba_mfb

XLP outp_l mid 0 okeba_load
XLN outn_l mid 0 okeba_load

* LOOP PROBES
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* OPERATING POINT
* Hints on the nets outside the cores, from the stage's nodeset.spice.
.nodeset v(midp)={vdd/2} v(midn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(bsump)={vdd/2} v(bsumn)={vdd/2}
.nodeset v(vbp)={0.78 + 1.36*(vdd - 1.2)} v(vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(vcp)={0.355 + 0.86*(vdd - 1.2)} v(vcn)={0.78 + 0.43*(vdd - 1.2)}

.control
pre_osdi okeba_ota.osdi
set num_threads=1
set filetype=binary

op
let supply = v(vdd)
write op.raw v(outp_l) v(outn_l) v(midp) v(midn) supply

* CHAIN RESPONSE
ac dec 50 10 100meg
write chain.raw v(outp_l) v(outn_l) v(srcp) v(srcn)

* BIQUAD DM LOOP, VOLTAGE INJECTION
alter @vd[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* BIQUAD DM LOOP, CURRENT INJECTION
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc
.end
