OKEBA Verilog-A model in an ideal feedback network

.param a0=5000 fp1=4k fp2=20meg vos=1m vn=10n fc=20k
.model okeba_ota_fit okeba_ota a0={a0} fp1={fp1} fp2={fp2} vos={vos} vn={vn} fc={fc}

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
nota sump sumn outn outp vdd 0 okeba_ota_fit

.control
pre_osdi okeba_ota.osdi
set num_threads=1
set filetype=binary
op
write op.raw v(outp) v(outn) v(sump) v(sumn)
ac dec 20 10 1g
write ac.raw v(outp) v(outn) v(sump) v(sumn) v(srcp) v(srcn)
noise v(outp,outn) vd dec 20 100 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc

.end
