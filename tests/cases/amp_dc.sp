OKEBA ideal amplifier, dc testbench

.include amp_ideal.inc
vdd vdd 0 1.2
vin d 0 dc 0 pwl(0 0 5u 0 5.01u 20m)

.control
set num_threads=1
tran 10n 10u 0 10n
set filetype=binary
write dc.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd) i(vdd)
.endc

.end
