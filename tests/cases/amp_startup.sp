OKEBA ideal amplifier, startup testbench

.include amp_ideal.inc
vdd vdd 0 pwl(0 0 10u 1.2)
vin d 0 dc 0

.control
set num_threads=1
tran 10n 20u 0 10n
set filetype=binary
write startup.raw v(outp) v(outn) v(vdd)
.endc

.end
