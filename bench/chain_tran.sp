* OKEBA chain tran: gain and third harmonic of one channel at 100 kHz and 0.5 Vppd out

.include circuit/okeba_core.spice
.include circuit/okeba_channel.spice
.include bench/fixture.spice

* 62.5 mV peak differential at the source gives 0.5 Vppd at the biquad outputs for a chain gain of 4.
.param vpeak=62.5m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
Vcm cm 0 {vdd/2}
Vd vd 0 sin(0 {vpeak} 100k)
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

* CHAIN
XBIAS vdd 0 ibias vbp vbn vcp vcn okeba_bias
XDUT vdd 0 vbp vbn vcp vcn inp inn outp outn okeba_channel

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

* OPERATING POINT
* The stage's settled values from bench/nodeset.spice, on both cores.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.midp)={vdd/2} v(xdut.midn)={vdd/2}
.nodeset v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2} v(xdut.bsump)={vdd/2} v(xdut.bsumn)={vdd/2}
.nodeset v(vbp)={0.78 + 1.36*(vdd - 1.2)} v(vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(vcp)={0.355 + 0.86*(vdd - 1.2)} v(vcn)={0.78 + 0.43*(vdd - 1.2)}
.nodeset v(xdut.xa.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xa.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xa.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xa.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xa.sn)={0.22 + 0.7*(vdd - 1.2)}
.nodeset v(xdut.xb.ap)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xb.an)={0.58 + 0.54*(vdd - 1.2)} v(xdut.xb.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xdut.xb.sp)={0.99 + 0.27*(vdd - 1.2)} v(xdut.xb.sn)={0.22 + 0.7*(vdd - 1.2)}

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1

* HD3 comes from an FFT of the last two periods. At tt a 20 ns step gives HD3 within 0.01 dB
* of a 5 ns step (-97.44 against -97.45 dBc), where 50 ns moves it by 0.02 dB.
tran 20n 50u 0 20n
write chain_tran.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
