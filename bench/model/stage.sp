* OKEBA model: the Verilog-A OTA in the drawn feedback network

* The model command runs this deck in a folder of its own, with links to the corner's
* header, the compiled model, the corner's extracted leaves (leaves.spice) and the project's
* circuit and bench folders. params.spice holds the fitted .model card.
.include header.spice
.include params.spice
.include leaves.spice
.include bench/fixture.spice

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

* The OTA half from sump is non-inverting, as in the core, so its output is outn.
NOTA sump sumn outn outp vdd 0 okeba_ota_fit
XF inp inn sump sumn outp outn 0 okeba_fbnet

XLP outp mid 0 okeba_load
XLN outn mid 0 okeba_load

.control
pre_osdi okeba_ota.osdi
set num_threads=1
op
write op.raw v(outp) v(outn) v(sump) v(sumn)
ac dec 20 10 1g
write ac.raw v(outp) v(outn) v(sump) v(sumn) v(srcp) v(srcn)
noise v(outp,outn) vd dec 20 100 10meg
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
