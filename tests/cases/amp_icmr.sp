OKEBA ideal amplifier, input common-mode testbench

* Gain -4 with the output common mode at VDD/2 + 3 mV while the source common mode lies
* from low to high mV off VDD/2. Below low both outputs latch at 50 mV. Above high
* the gain is scaled by drop and the output common mode moves by shift.
.param offset=0 low=-75 high=100 drop=0.8 shift=0
.param latched={offset < low ? 1 : 0}
.param gain={offset > high ? 4*drop : 4}
.param cmshift={offset > high ? shift : 0}

vdd vdd 0 pwl(0 0 1u 1.2)
ecm cm 0 vdd 0 {0.5 + offset*1m/1.2}
vd d 0 pwl(0 0 10u 0 10.01u 20m)
esp srcp cm d 0 0.5
esn srcn cm d 0 -0.5

* OUTPUTS
bop outp 0 v = {latched}*50m + (1 - {latched})*(v(vdd)/2 + 3m + {cmshift} - {gain}*(v(srcp) - v(srcn))/2)
bon outn 0 v = {latched}*50m + (1 - {latched})*(v(vdd)/2 + 3m + {cmshift} + {gain}*(v(srcp) - v(srcn))/2)

.control
set num_threads=1
set filetype=binary

foreach mv -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150
  alterparam offset=$mv
  reset
  tran 10n 15u 0 10n uic
  write icmr_{$mv}.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)
end
.endc

.end
