* OKEBA startup: supply ramp from zero and settling of both outputs

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice

* SUPPLY RAMP
* Every node starts at 0 V (uic), and the reference and source common mode come up with the supply.
Vdd vdd 0 pwl(0 0 1u {vdd})
Emid mid 0 vdd 0 0.5
Iref vdd ibias pwl(0 0 1u 10u)
Rref vdd ibias 10meg

Ecm cm 0 vdd 0 0.5
Vd vd 0 dc 0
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
tran 5n 30u 0 20n uic
write startup.raw v(outp) v(outn) v(vdd)
.endc
.end
