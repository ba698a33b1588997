OKEBA ideal amplifier, ac testbench

.include amp_ideal.inc
vdd vdd 0 1.2
vin d 0 dc 0 ac 1

.control
set num_threads=1
ac dec 20 1 1g
set filetype=binary
write ac.raw v(outp) v(outn) v(sump) v(sumn) v(srcp) v(srcn)
.endc

.end
