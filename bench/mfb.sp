* OKEBA mfb: transfer of the biquad network around an ideal amplifier

.include circuit/okeba_mfb.spice

* DIFFERENTIAL SOURCE
* Ideal, so the capacitor between the inputs plays no part.
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* NETWORK
XDUT inp inn sump sumn outp outn 0 okeba_mfb

* IDEAL AMPLIFIER
* Differential gain 1e6 from the summing nodes, inverting, with the output common mode held at
* VDD/2. It stands in for the OTA core only on this bench.
Eop outp cm sumn sump 5e5
Eon outn cm sump sumn 5e5

.control
set num_threads=1

* 100 points a decade. The fit takes a factor of 3 either side of f0.
ac dec 100 10k 100meg
write mfb.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
