* OKEBA icmr: start-up, gain and output common mode over the source common mode

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice

* offset is the source common mode above VDD/2 in mV, set by the loop below.
.param offset=0 vstep=20m

* SUPPLY AND REFERENCE
* Every node starts at 0 V (uic) and the supply ramps in 1 us, as in the startup bench.
Vdd vdd 0 pwl(0 0 1u {vdd})
Emid mid 0 vdd 0 0.5
Iref vdd ibias pwl(0 0 1u 10u)
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
* The common mode scales with the supply so that it never starts below ground. The
* differential input steps at 20 us so that the gain comes from the same run.
Ecm cm 0 vdd 0 {0.5 + offset*1m/vdd}
Vd vd 0 pwl(0 0 20u 0 20.01u {vstep})
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

XDUT vdd 0 ibias inp inn outp outn okeba

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

.options method=gear reltol=1e-4
.control
set num_threads=1

foreach mv -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150
  alterparam offset=$mv
  reset
  tran 5n 30u 0 20n uic
  write icmr_{$mv}.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)
end
.endc
.end
