OKEBA Verilog-A model in an ideal feedback network

.param a0=5000 fp1=4k fp2=20meg fz=1e15 gmo=0.1 cin=0 vos=1m vn=10n fc=20k
.model okeba_ota_fit okeba_ota a0={a0} fp1={fp1} fp2={fp2} fz={fz} gmo={gmo} cin={cin} vos={vos}
+ vn={vn} fc={fc}

vdd vdd 0 1.2
vcm cm 0 0.6
vd vd 0 dc 0 ac 1
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5

* 2 kOhm source and 3 kOhm input resistor, 20 kOhm and 7.4 pF feedback
rinp srcp sump 5k
rinn srcn sumn 5k
rfp sump outp 20k
rfn sumn outn 20k
cfp sump outp 7.4p
cfn sumn outn 7.4p
clp outp 0 2.25p
cln outn 0 2.25p

* PROBES AND INJECTION
nota coresump coresumn coren corep vdd 0 okeba_ota_fit
vprbp corep outp dc 0
vprbn coren outn dc 0
vprbsp sump coresump dc 0
vprbsn sumn coresumn dc 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
pre_osdi okeba_ota.osdi
set num_threads=1
set filetype=binary
op
write op.raw v(outp) v(outn) v(sump) v(sumn)
ac dec 20 10 1g
let ip = i(vprbp)
let in = i(vprbn)
let isp = i(vprbsp)
let isn = i(vprbsn)
write ac.raw v(outp) v(outn) v(sump) v(sumn) ip in isp isn v(srcp) v(srcn)
noise v(outp,outn) vd dec 20 100 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
alter @vd[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 10 1g
let ip = i(vprbp)
let in = i(vprbn)
let isp = i(vprbsp)
let isn = i(vprbsn)
write inject.raw v(outp) v(outn) v(sump) v(sumn) ip in isp isn
.endc

.end
