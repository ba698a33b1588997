* OKEBA model fit: the drawn core in the schematic bias and feedback network

* The model command runs this deck in a folder of its own, with links to the corner's
* header and extracted core and to the project's circuit and bench folders.
.include header.spice
.include cells.spice
.include circuit/okeba_bias.spice
.include circuit/okeba_fbnet.spice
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

.control
set num_threads=1
op
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write op.raw v(outp) v(outn) sump sumn
ac dec 20 10 1g
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write ac.raw v(outp) v(outn) sump sumn v(srcp) v(srcn)
noise v(outp,outn) vd dec 20 100 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
