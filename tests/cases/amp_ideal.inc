* Ideal fully differential inverting amplifier for the measurement tests.
* Closed-loop gain -4 with a 1 MHz pole, OTA gain 1e4, 1 mV input offset in
* series with the p input, output common mode VDD/2 + 3 mV, and 100 uA from VDD.

* SUPPLY AND INPUT
rsupply vdd 0 12k
ecm cm 0 vdd 0 0.5
esp srcp cm d 0 0.5
esn srcn cm d 0 -0.5
vos srcp srcx dc 1m

* FEEDBACK NETWORK
rinp srcx sump 10k
rinn srcn sumn 10k
rfp outp sump 40k
cfp outp sump 3.97887p
rfn outn sumn 40k
cfn outn sumn 3.97887p

* OTA
bod od 0 v = -1e4*(v(sump)-v(sumn))
bop outp 0 v = v(vdd)/2 + 3m + v(od)/2
bon outn 0 v = v(vdd)/2 + 3m - v(od)/2
