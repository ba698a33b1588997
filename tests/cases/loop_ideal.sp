OKEBA loop probe check, ideal fully differential OTA with known loop gains

* The OTA is a pair of ideal three-pole gain stages, one per mode, driving the
* outputs through 1k. The feedback divider halves the load-side voltage and
* is the only load (2k), so T = g * 0.5 * 2/3 for each mode:
* DM T0 = 1000 with poles at 1 kHz, 2 MHz and 20 MHz,
* CM T0 = 300 with poles at 3 kHz, 8 MHz and 40 MHz.

.param gdm=3000 gcm=900

* DM STAGE
bdm dm1 0 v = -gdm*(v(sump)-v(sumn))
rdm1 dm1 dm1f 1k
cdm1 dm1f 0 159.1549n
edm2 dm2 0 dm1f 0 1
rdm2 dm2 dm2f 1k
cdm2 dm2f 0 79.57747p
edm3 dm3 0 dm2f 0 1
rdm3 dm3 dm3f 1k
cdm3 dm3f 0 7.957747p

* CM STAGE
bcm cm1 0 v = -gcm*((v(sump)+v(sumn))/2-0.6)
rcm1 cm1 cm1f 1k
ccm1 cm1f 0 53.05165n
ecm2 cm2 0 cm1f 0 1
rcm2 cm2 cm2f 1k
ccm2 cm2f 0 19.89437p
ecm3 cm3 0 cm2f 0 1
rcm3 cm3 cm3f 1k
ccm3 cm3f 0 3.978874p

* OUTPUTS
bop outpd 0 v = 0.6 + v(cm3f) + v(dm3f)/2
bon outnd 0 v = 0.6 + v(cm3f) - v(dm3f)/2
rop outpd outp 1k
ron outnd outn 1k

* LOOP PROBES
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* FEEDBACK DIVIDER
rfp outp_l sump 1k
rgp sump mid 1k
rfn outn_l sumn 1k
rgn sumn mid 1k
vmid mid 0 0.6

.control
set num_threads=1
set filetype=binary

* DM, voltage injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* DM, current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = -1
ac dec 50 10 1g
write loop_dm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* CM, voltage injection
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
ac dec 50 10 1g
write loop_cm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

* CM, current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 50 10 1g
write loop_cm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
.endc

.end
