OKEBA ideal amplifier, overload testbench

* The burst clips the output at 1 V differential. After the source steps to vstep, the
* output relaxes from 0 to -4 vstep with a time constant tau, so it is within 0.1% of its
* step tau ln(1000) after the edge ends. sign = -1 makes the stage non-inverting.
.param tau=0.2u vstep=62.5m sign=1

vdd vdd 0 1.2
bd vd 0 v = (time < 5u) ? 0 : (time < 35u) ? 0.5*sin(2*pi*100k*(time - 5u)) : vstep*min(1, (time - 35u)/10n)
ecm cm 0 vdd 0 0.5
esp srcp cm vd 0 0.5
esn srcn cm vd 0 -0.5

* OUTPUTS
bod od 0 v = (time < 35.01u) ? max(-1, min(1, -4*v(vd))) : -{sign}*4*vstep*(1 - exp(-(time - 35.01u)/tau))
bop outp 0 v = v(vdd)/2 + v(od)/2
bon outn 0 v = v(vdd)/2 - v(od)/2

.control
set num_threads=1
set filetype=binary
tran 5n 60u 0 5n
write overload.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)
.endc

.end
