* Bench fixtures: mixer source half and ADC-driver load

* SOURCE HALF
* 2 kOhm mixer output resistance with its 1 pF to ground.
.subckt okeba_source src in vss
RS src in 2k
CS in vss 1p
.ends okeba_source

* LOAD
* 2 pF of wiring plus the ADC driver input, 20 kOhm rppd to its VDD/2 node in parallel with 0.25 pF.
.subckt okeba_load out mid vss
CL out vss 2p
XRADC out mid vss rppd w=0.5u l=38u b=0
CADC out vss 0.25p
.ends okeba_load
