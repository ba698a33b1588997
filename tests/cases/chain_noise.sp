OKEBA chain noise test case: one resistor behind a 50 kHz pole in the stage and a flat one after it

* The signal path is a flat gain of 2 at both outputs. The stage's outputs carry the noise of
* 10 kOhm behind the pole, and the chain's add that of 3 kOhm.
vd vd 0 dc 0 ac 1

* STAGE
rs x 0 10k
cs x 0 318.31p
emid mid x vd 0 2
emp midp 0 mid 0 0.5
emn midn 0 mid 0 -0.5

* CHAIN
rb y 0 3k
eout out y mid 0 1
eop outp 0 out 0 0.5
eon outn 0 out 0 -0.5

.control
set num_threads=1
set filetype=binary
noise v(outp,outn) vd dec 20 1k 10meg
setplot noise1
write chain_noise.raw frequency inoise_spectrum onoise_spectrum
noise v(midp,midn) vd dec 20 1k 10meg
setplot noise3
write chain_noise_stage.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
