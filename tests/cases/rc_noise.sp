OKEBA noise spot check, 10 kOhm behind a 50 kHz pole and a flat gain of 2

* The signal path is flat, so both densities fall with the RC pole near 100 kHz.
vin in 0 dc 0 ac 1
r1 x 0 10k
c1 x 0 318.31p
eout out x in 0 2

.control
set num_threads=1
noise v(out) vin dec 20 1k 10meg
setplot noise1
set filetype=binary
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc

.end
