* OKEBA rejection: supply and common-mode rejection of the stage at 100 kHz and 1 MHz

.include circuit/okeba_core.spice
.include circuit/okeba.spice
.include bench/fixture.spice
.include bench/nodeset.spice

* SUPPLY AND REFERENCE
* The reference hangs from vdd, so supply ripple reaches the bias through Rref as it would on chip.
Vdd vdd 0 dc {vdd} ac 0
Vmid mid 0 {vdd/2}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

* SOURCE
Vcm cm 0 dc {vdd/2} ac 0
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

* STAGE
XDUT vdd 0 ibias inp inn outp outn okeba

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1

* Twenty points a decade from 10 kHz put 100 kHz and 1 MHz on the grid.
ac dec 20 10k 10meg
write rejection_dm.raw v(outp) v(outn) v(srcp) v(srcn)

* COMMON-MODE SOURCE
alter @vd[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 10k 10meg
write rejection_cm.raw v(outp) v(outn) v(cm)

* SUPPLY
alter @vcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 10meg
write rejection_supply.raw v(outp) v(outn) v(vdd)
.endc
.end
