* OKEBA startup: supply ramp from zero, then both outputs started at each rail

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice

* up = 0 ramps the supply and the reference from zero in 1 us. up = 1 has them at their
* final values from t = 0, and rail then sets where both outputs start (0 or VDD).
.param up=0 rail=0

* SUPPLY AND REFERENCE
* The reference and source common mode follow the supply.
Vdd vdd 0 pwl(0 {up*vdd} 1u {vdd})
Emid mid 0 vdd 0 0.5
.param iref=10u
Iref vdd ibias pwl(0 {up*iref} 1u {iref})
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
Ecm cm 0 vdd 0 0.5
Vd vd 0 dc 0
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

XDUT vdd 0 ibias inp inn outp outn okeba

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

* Every other node starts at 0 V (uic), so the supply ramp run is the plain one.
.ic v(outp)={rail*vdd} v(outn)={rail*vdd}

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1

* SUPPLY RAMP
* The settling times are judged against 10 us and read to about 1 ns. The step control resolves
* the band crossings, so steps of up to 100 ns are enough here and in the two runs below.
tran 100n 30u 0 100n uic
write startup.raw v(outp) v(outn) v(vdd)

* OUTPUTS FROM 0 V
alterparam up=1
reset
tran 100n 30u 0 100n uic
write startup_low.raw v(outp) v(outn) v(vdd)

* OUTPUTS FROM VDD
alterparam rail=1
reset
tran 100n 30u 0 100n uic
write startup_high.raw v(outp) v(outn) v(vdd)
.endc
.end
