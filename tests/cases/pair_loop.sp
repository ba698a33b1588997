OKEBA chain loop probe check, two ideal fully differential OTAs with known loop gains

* Each OTA is a pair of ideal three-pole gain stages, one per mode, driving its outputs through
* 1k into a feedback divider that halves the load-side voltage (2k), so T = g * 0.5 * 2/3:
* stage (mid nets)  DM T0 = 1000, poles 1 kHz, 2 MHz, 20 MHz; CM T0 = 300, poles 3 kHz, 8 MHz, 40 MHz
* biquad (out nets) DM T0 = 2000, poles 500 Hz, 3 MHz, 10 MHz; CM T0 = 600, poles 2 kHz, 5 MHz, 30 MHz

.param sgdm=3000 sgcm=900 bgdm=6000 bgcm=1800

* STAGE DM
bsdm sdm1 0 v = -sgdm*(v(sump)-v(sumn))
rsdm1 sdm1 sdm1f 1k
csdm1 sdm1f 0 159.1549n
esdm2 sdm2 0 sdm1f 0 1
rsdm2 sdm2 sdm2f 1k
csdm2 sdm2f 0 79.57747p
esdm3 sdm3 0 sdm2f 0 1
rsdm3 sdm3 sdm3f 1k
csdm3 sdm3f 0 7.957747p

* STAGE CM
bscm scm1 0 v = -sgcm*((v(sump)+v(sumn))/2-0.6)
rscm1 scm1 scm1f 1k
cscm1 scm1f 0 53.05165n
escm2 scm2 0 scm1f 0 1
rscm2 scm2 scm2f 1k
cscm2 scm2f 0 19.89437p
escm3 scm3 0 scm2f 0 1
rscm3 scm3 scm3f 1k
cscm3 scm3f 0 3.978874p

* STAGE OUTPUTS
bsop midpd 0 v = 0.6 + v(scm3f) + v(sdm3f)/2
bson midnd 0 v = 0.6 + v(scm3f) - v(sdm3f)/2
rsop midpd midp 1k
rson midnd midn 1k

* BIQUAD DM
bbdm bdm1 0 v = -bgdm*(v(bsump)-v(bsumn))
rbdm1 bdm1 bdm1f 1k
cbdm1 bdm1f 0 318.3099n
ebdm2 bdm2 0 bdm1f 0 1
rbdm2 bdm2 bdm2f 1k
cbdm2 bdm2f 0 53.05165p
ebdm3 bdm3 0 bdm2f 0 1
rbdm3 bdm3 bdm3f 1k
cbdm3 bdm3f 0 15.91549p

* BIQUAD CM
bbcm bcm1 0 v = -bgcm*((v(bsump)+v(bsumn))/2-0.6)
rbcm1 bcm1 bcm1f 1k
cbcm1 bcm1f 0 79.57747n
ebcm2 bcm2 0 bcm1f 0 1
rbcm2 bcm2 bcm2f 1k
cbcm2 bcm2f 0 31.83099p
ebcm3 bcm3 0 bcm2f 0 1
rbcm3 bcm3 bcm3f 1k
cbcm3 bcm3f 0 5.305165p

* BIQUAD OUTPUTS
bbop outpd 0 v = 0.6 + v(bcm3f) + v(bdm3f)/2
bbon outnd 0 v = 0.6 + v(bcm3f) - v(bdm3f)/2
rbop outpd outp 1k
rbon outnd outn 1k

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

* FEEDBACK DIVIDERS
rsfp midp_l sump 1k
rsgp sump mid 1k
rsfn midn_l sumn 1k
rsgn sumn mid 1k
rbfp outp_l bsump 1k
rbgp bsump mid 1k
rbfn outn_l bsumn 1k
rbgn bsumn mid 1k
vmid mid 0 0.6

.control
set num_threads=1
set filetype=binary

* STAGE DM
alter @vprbmp[acmag] = 1
alter @vprbmn[acmag] = -1
ac dec 50 10 1g
write loop_dm_v_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @vprbmp[acmag] = 0
alter @vprbmn[acmag] = 0
alter @iprbmp[acmag] = 1
alter @iprbmn[acmag] = -1
ac dec 50 10 1g
write loop_dm_i_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)

* STAGE CM
alter @iprbmp[acmag] = 0
alter @iprbmn[acmag] = 0
alter @vprbmp[acmag] = 1
alter @vprbmn[acmag] = 1
ac dec 50 10 1g
write loop_cm_v_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @vprbmp[acmag] = 0
alter @vprbmn[acmag] = 0
alter @iprbmp[acmag] = 1
alter @iprbmn[acmag] = 1
ac dec 50 10 1g
write loop_cm_i_stage.raw v(midp) v(midn) v(midp_l) v(midn_l) i(vprbmp) i(vprbmn)
alter @iprbmp[acmag] = 0
alter @iprbmn[acmag] = 0

* BIQUAD DM
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_v_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_i_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* BIQUAD CM
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
ac dec 50 10 1g
write loop_cm_v_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 50 10 1g
write loop_cm_i_biquad.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc

.end
