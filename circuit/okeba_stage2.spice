* Output inverter with Miller compensation

.subckt okeba_stage2 vdd vss in out

* INVERTER
* L 0.5 um keeps the ss_cold to tt current ratio near 0.3, close to stage1, so gm2/gm1 holds over corners.
XP out in vdd vdd sg13_lv_pmos w=15u l=0.5u ng=5 as=3.24p ad=3.24p ps=20.2u pd=20.2u       ; Wp/Wn 5 puts the trip point near VDD/2
XN out in vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* MILLER RZ-CC
* The bottom plate of Cc sits on the Rz side to keep it off the high-impedance input.
XRZ out z vss rppd w=1u l=7.5u b=0                                                         ; about 2 kOhm, keeps the zero above the ff_cold crossover so |T| falls past it
XCC in z cap_cmim w=38u l=38u                                                              ; 2.2 pF, sets GBW, and lets Rz shrink without losing phase at ss_cold

.ends okeba_stage2
