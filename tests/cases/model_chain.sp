OKEBA model chain with ideal passives, okeba_ota in both OTA positions

* Same nets, probes and raw files as bench/model/chain.sp, with ideal resistors and capacitors in
* place of the kit's so that the responses can be worked out by hand. The card is the one fitted
* at tt, with its noise and offset set to zero.
.param a0=9185.24 fp1=3847.1 fp2=66.8344meg fz=44.6684meg gmo=1.08673m cin=1.15694p vos=0
.model okeba_ota_fit okeba_ota a0={a0} fp1={fp1} fp2={fp2} fz={fz} gmo={gmo} cin={cin} vos={vos}
+ vn=0 fc=0

vdd vdd 0 1.2
vmid mid 0 0.6

* SOURCE
vcm cm 0 0.6
vd vd 0 dc 0 ac 1
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
rsp srcp inp 2k
rsn srcn inn 2k
csp inp 0 1p
csn inn 0 1p

* STAGE
* Rin 3k, Rf 20k, Cf 8 units of 0.91 pF
nota sump sumn midn midp vdd 0 okeba_ota_fit
rip inp sump 3k
rin inn sumn 3k
rfp sump midp 20k
rfn sumn midn 20k
cfp sump midp 7.28p
cfn sumn midn 7.28p

* BIQUAD
* R1 = R2 = R3 = 15k, C2 4 units, C1 18 units between the X nodes
notb bsump bsumn outn outp vdd 0 okeba_ota_fit
r1p midp xp 15k
r1n midn xn 15k
r3p xp bsump 15k
r3n xn bsumn 15k
r2p xp outp_l 15k
r2n xn outn_l 15k
c2p bsump outp_l 3.64p
c2n bsumn outn_l 3.64p
c1 xp xn 16.38p

* LOAD
clp outp_l 0 2.25p
cln outn_l 0 2.25p
rlp outp_l mid 20k
rln outn_l mid 20k

* LOOP PROBES
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

.control
pre_osdi okeba_ota.osdi
set num_threads=1
set filetype=binary

op
let supply = v(vdd)
write op.raw v(outp_l) v(outn_l) v(midp) v(midn) supply

ac dec 50 10 100meg
write chain.raw v(outp_l) v(outn_l) v(srcp) v(srcn)

alter @vd[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc

.end
