OKEBA ideal amplifier, noise testbench

.include amp_ideal.inc
vdd vdd 0 1.2
vin d 0 dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) vin dec 20 1k 100meg
setplot noise1
set filetype=binary
write noise.raw
.endc

.end
