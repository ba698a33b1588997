* OKEBA ac: closed-loop response and the OTA gain inside the loop

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

XDUT vdd 0 ibias inp inn outp outn okeba

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1
ac dec 20 10 1g
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write ac.raw v(outp) v(outn) sump sumn v(srcp) v(srcn)
.endc
.end
