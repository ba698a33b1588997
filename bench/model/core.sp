* OKEBA model fit: the drawn core in the drawn bias and feedback network

* The model command runs this deck in a folder of its own, with links to the corner's
* header, extracted core (cells.spice) and other extracted leaves (leaves.spice), and to the
* project's circuit and bench folders.
.include header.spice
.include cells.spice
.include leaves.spice
.include bench/fixture.spice

* PROBED STAGE
* The stage of okeba.spice with 0 V probes between the core's inputs and outputs and the stage's
* summing and output nets, so that the core's currents can be read. The sense pins stay on the
* stage's output nets, as in the chain. The name XDUT is kept, so that nodeset.spice applies.
.subckt okeba_probed vdd vss ibias inp inn outp outn
XB vdd vss ibias vbp vbn vcp vcn okeba_bias
XC vdd vss coresump coresumn vbp vbn vcp vcn coren corep outn outp okeba_core
VPRBP corep outp dc 0
VPRBN coren outn dc 0
VPRBSP sump coresump dc 0
VPRBSN sumn coresumn dc 0
XF inp inn sump sumn outp outn vss okeba_fbnet
.ends okeba_probed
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

XDUT vdd 0 ibias inp inn outp outn okeba_probed

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

* OUTPUT INJECTION
IINJP 0 outp dc 0 ac 0
IINJN 0 outn dc 0 ac 0

.control
set num_threads=1
op
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
write op.raw v(outp) v(outn) sump sumn

* DRIVE
ac dec 20 10 1g
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let ip = i(v.xdut.vprbp)
let in = i(v.xdut.vprbn)
let isp = i(v.xdut.vprbsp)
let isn = i(v.xdut.vprbsn)
write ac.raw v(outp) v(outn) sump sumn ip in isp isn v(srcp) v(srcn)

* NOISE
noise v(outp,outn) vd dec 20 100 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum

* INJECTION AT THE OUTPUTS
alter @vd[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 10 1g
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let ip = i(v.xdut.vprbp)
let in = i(v.xdut.vprbn)
let isp = i(v.xdut.vprbsp)
let isn = i(v.xdut.vprbsn)
write inject.raw v(outp) v(outn) sump sumn ip in isp isn
.endc
.end
