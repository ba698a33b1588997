* OKEBA overload: recovery from a 1 Vppd input burst

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

* Three periods of 100 kHz at 1 Vppd from 5 us drive the outputs into the rails. The source
* then steps to 62.5 mV at 35 us with a 10 ns edge, for half of the 0.5 Vppd full scale.
.param vburst=0.5 vstep=62.5m

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

Vcm cm 0 {vdd/2}
Bd vd 0 v = (time < 5u) ? 0 : (time < 35u) ? vburst*sin(2*pi*100k*(time - 5u)) : vstep*min(1, (time - 35u)/10n)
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

* The recovery ends where the output enters a band of 0.1 % of its step (0.25 mV). It drifts
* with longer steps, so steps stay at 10 ns or less.
tran 10n 60u 0 10n
write overload.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)
.endc
.end
