* OKEBA tran: gain and third harmonic at 100 kHz and 0.5 Vppd out

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

* 62.5 mV peak differential at the source gives 0.5 Vppd at the output for a gain of 4.
.param vpeak=62.5m

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

Vcm cm 0 {vdd/2}
Vd vd 0 sin(0 {vpeak} 100k)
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

* HD3 near -100 dBc comes from an FFT of the last two periods. Steps of up to 20 ns keep it within
* 0.01 dB of a 5 ns step, and longer ones begin to move it.
tran 20n 50u 0 20n
write tran.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
