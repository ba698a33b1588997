* OKEBA noise: source-referred noise density from .noise

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* The differential source is the noise input, so the figure includes both 2 kOhm source halves.
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

XDUT vdd 0 ibias inp inn outp outn okeba

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

* The default solver, since KLU breaks .noise, where the other decks use it.
.control
set num_threads=1
noise v(outp,outn) vd dec 20 1k 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
