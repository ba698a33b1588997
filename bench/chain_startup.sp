* OKEBA chain startup: supply ramp from zero, then the outputs started at the rails

.include circuit/okeba_channel.spice
.include bench/fixture.spice

* up = 0 ramps the supply and the reference from zero in 1 us. up = 1 has them at their
* final values from t = 0, and then rail sets where the stage's outputs start and brail where
* the biquad's outputs start, as shares of VDD.
.param up=0 rail=0 brail=0

* SUPPLY AND REFERENCE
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

* CHAIN
XBIAS vdd 0 ibias vbp vbn vcp vcn okeba_bias
XDUT vdd 0 vbp vbn vcp vcn inp inn outp outn okeba_channel

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

* RAIL HOLD
* hold = 1 holds the biquad's outputs at VDD through 100 Ohm until 5 us, so that the
* rest of the chain settles around that state before it is let go.
.param hold=0
Vhold hold 0 pwl(0 {hold} 5u {hold} 5.01u 0)
SHP vdd outp hold 0 sw_hold
SHN vdd outn hold 0 sw_hold
.model sw_hold sw vt=0.5 vh=0.1 ron=100 roff=1e12

.ic v(xdut.midp)={rail*vdd} v(xdut.midn)={rail*vdd} v(outp)={brail*vdd} v(outn)={brail*vdd}

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1

* SUPPLY RAMP
tran 100n 30u 0 100n uic
write chain_startup.raw v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vdd)

* OUTPUTS FROM 0 V
alterparam up=1
reset
tran 100n 30u 0 100n uic
write chain_startup_low.raw v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vdd)

* OUTPUTS FROM VDD
alterparam rail=1
alterparam brail=1
reset
tran 100n 30u 0 100n uic
write chain_startup_high.raw v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vdd)

* BIQUAD OUTPUTS HELD AT VDD, THEN LET GO
* The supply ramps again and the chain settles with the hold on, so the stage sits near VDD/2
* and the biquad's summing nodes near 0.8 V when the hold opens at 5 us.
alterparam up=0
alterparam rail=0
alterparam brail=0
alterparam hold=1
reset
tran 100n 30u 0 100n
write chain_startup_hold.raw v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(vdd) v(hold)
.endc
.end
