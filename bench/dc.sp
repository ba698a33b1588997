* OKEBA dc: offset, output common mode and supply current from a settled transient

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

.param vstep=20m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
* The differential input steps at 20 us so that the gain comes from the same run.
Vcm cm 0 {vdd/2}
Vd vd 0 pwl(0 0 20u 0 20.01u {vstep})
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

* The figures are means over settled 1 us windows, so steps of up to 100 ns are fine enough.
tran 100n 40u
write dc.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd) i(vdd)
.endc
.end
