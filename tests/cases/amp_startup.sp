OKEBA ideal amplifier, startup testbench

* Each output settles to VDD/2 + 3 mV + or - 2 mV through a lag of 0.2 us rising and
* 0.5 us falling. latch = 1 holds an output that starts above 1 V at VDD.
.param up=0 rail=0 latch=0

vdd vdd 0 pwl(0 {up*1.2} 10u 1.2)

* OUTPUTS
btp tp 0 v = (v(vdd)/2 + 5m)
btn tn 0 v = (v(vdd)/2 + 1m)
bcp 0 outp i = ((v(tp) - v(outp))*(v(tp) > v(outp) ? 5m : 2m)) * (1 - {latch}*(v(outp) > 1.0 ? 1 : 0))
bcn 0 outn i = ((v(tn) - v(outn))*(v(tn) > v(outn) ? 5m : 2m)) * (1 - {latch}*(v(outn) > 1.0 ? 1 : 0))
cp outp 0 1n
cn outn 0 1n

.ic v(outp)={rail*1.2} v(outn)={rail*1.2}

.control
set num_threads=1
set filetype=binary

tran 10n 20u 0 10n uic
write startup.raw v(outp) v(outn) v(vdd)

alterparam up=1
reset
tran 10n 20u 0 10n uic
write startup_low.raw v(outp) v(outn) v(vdd)

alterparam rail=1
reset
tran 10n 20u 0 10n uic
write startup_high.raw v(outp) v(outn) v(vdd)
.endc

.end
