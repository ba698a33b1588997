OKEBA chain ac test case: ideal stage and Rauch biquad, a third-order Butterworth at 1 MHz

* The stage is -4 with its pole at fstage, and the biquad is -1 with f0 and q, both around
* amplifiers of gain 1e6. sign = -1 swaps the chain's outputs.
.param fstage=1meg f0=1meg q=1 sign=1
.param rb=10k c2={1/(6.283185307179586*f0*rb*3*q)} c1={9*q*q*c2}

* DIFFERENTIAL SOURCE
vd vd 0 dc 0 ac 1
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
vcm cm 0 0.6

* STAGE
rin vd sa 5k
rf sa mid 20k
cf sa mid {1/(6.283185307179586*fstage*20k)}
ea mid 0 0 sa 1e6
emp midp cm mid 0 0.5
emn midn cm mid 0 -0.5

* BIQUAD
r1 mid x {rb}
c1 x 0 {c1}
r2 x out {rb}
r3 x sb {rb}
c2 sb out {c2}
eb out 0 0 sb 1e6
eop outp cm out 0 {sign/2}
eon outn cm out 0 {-sign/2}

.control
set num_threads=1
set filetype=binary
ac dec 200 1k 100meg
write chain_ac.raw v(outp) v(outn) v(midp) v(midn) v(srcp) v(srcn)
.endc
.end
