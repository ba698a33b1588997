OKEBA ideal amplifier, tran testbench

.include amp_ideal.inc
vdd vdd 0 1.2
vin d 0 dc 0 sin(0 0.1 100k)

.control
set num_threads=1
tran 5n 50u 0 5n
set filetype=binary
write tran.raw v(outp) v(outn) v(srcp) v(srcn)
.endc

.end
