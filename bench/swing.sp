* OKEBA swing: gain and third harmonic at 100 kHz from 0.25 to 4 Vppd out

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

* The source peak is an eighth of the output's peak-to-peak at a gain of 4.
.param vppd=0.25

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

Vcm cm 0 {vdd/2}
Vd vd 0 sin(0 {vppd/8} 100k)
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

* The smallest level gives the uncompressed gain, and the others bracket a 1% third harmonic
* (-40 dBc, which a 50 ns step resolves to well under 0.1 dB) and 1 dB of compression. The
* stage settles within 10 us, and the last two periods are read. At 1.32 V the gain first
* drops 1 dB near 3 Vppd, where the outputs clip.
foreach level 0.25 1 1.5 1.75 2 2.25 2.5 2.75 3 3.5 4
  alterparam vppd=$level
  reset
  tran 50n 30u 0 50n
  write swing_{$level}.raw v(outp) v(outn) v(srcp) v(srcn)
end
.endc
.end
