OKEBA ideal amplifier, input common-mode testbench

* Gain -4 with the output common mode at VDD/2 + 3 mV while the source common mode lies
* from low to high mV off VDD/2. Below low both outputs latch at 50 mV. Above high
* the gain is scaled by drop and the output common mode moves by shift. At flip the
* gain is +4.
.param offset=0 low=-75 high=100 drop=0.8 shift=0 flip=1000
.param latched={offset < low ? 1 : 0}
.param gain={offset > high ? 4*drop : 4}
.param cmshift={offset > high ? shift : 0}
.param sign={offset == flip ? -1 : 1}

* The loop model acts in the ac runs alone (loop = 1). Its DM loop gain is 1000 with poles
* at 1 kHz and 2 MHz (65.6 deg), and its CM loop gain 300 with poles at 3 kHz and 8 MHz
* (83.8 deg). At weakdm or weakcm the second pole of that mode drops to 0.5 MHz (38.8 and 40.8 deg).
.param loop=0 weakdm=1000 weakcm=1000
.param dm2={offset == weakdm ? 0.5e6 : 2e6}
.param cm2={offset == weakcm ? 0.5e6 : 8e6}

vdd vdd 0 pwl(0 0 1u 1.2)
ecm cm 0 vdd 0 {0.5 + offset*1m/1.2}
vd d 0 pwl(0 0 10u 0 10.01u 20m)
esp srcp cm d 0 0.5
esn srcn cm d 0 -0.5

* OUTPUTS
bop outp 0 v = (1 - {loop})*({latched}*50m + (1 - {latched})*(v(vdd)/2 + 3m + {cmshift} - {sign}*{gain}*(v(srcp) - v(srcn))/2)) + {loop}*(0.6 + v(cm2f) + v(dm2f)/2)
bon outn 0 v = (1 - {loop})*({latched}*50m + (1 - {latched})*(v(vdd)/2 + 3m + {cmshift} + {sign}*{gain}*(v(srcp) - v(srcn))/2)) + {loop}*(0.6 + v(cm2f) - v(dm2f)/2)

* LOOP MODEL
bdm dm1 0 v = -2000*(v(sump)-v(sumn))
rdm1 dm1 dm1f 1k
cdm1 dm1f 0 159.1549n
edm2 dm2 0 dm1f 0 1
rdm2 dm2 dm2f 1k
cdm2 dm2f 0 {1/(6.2831853*1k*dm2)}

bcm cm1 0 v = -600*((v(sump)+v(sumn))/2-0.6)
rcm1 cm1 cm1f 1k
ccm1 cm1f 0 53.05165n
ecm2 cm2 0 cm1f 0 1
rcm2 cm2 cm2f 1k
ccm2 cm2f 0 {1/(6.2831853*1k*cm2)}

vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

rfp outp_l sump 1k
rgp sump mid 1k
rfn outn_l sumn 1k
rgn sumn mid 1k
vmid mid 0 0.6

.control
set num_threads=1
set filetype=binary

foreach mv -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150
  alterparam offset=$mv
  alterparam loop=0
  reset
  tran 10n 15u 0 10n uic
  write icmr_{$mv}.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)

  alterparam loop=1
  reset
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = -1
  ac dec 50 10 1g
  write loop_dm_v_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = -1
  ac dec 50 10 1g
  write loop_dm_i_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  ac dec 50 10 1g
  write loop_cm_v_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  ac dec 50 10 1g
  write loop_cm_i_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
end
.endc

.end
