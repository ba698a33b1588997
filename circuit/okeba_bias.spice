* Replica bias for the stage1 cascode gates

.subckt okeba_bias vdd vss ibias vcp vcn

* REFERENCE MIRROR
XN0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; takes the 10 uA reference
XN4 pd ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 2.5 uA
XP4 pd pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP5 vcn pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 2.5 uA into the N replica
XN6 vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 2.5 uA out of the P replica

* SUPPLY TAPS
* The main devices sit at VDD/2, so their Vdsat follows the supply and process rather than the
* reference. The replica sources therefore ride on supply-proportional taps, not on fixed drops.
XRT1 vdd tapp vss rhigh w=0.5u l=20u b=0                                                      ; 54 kOhm
XRT2 tapp tapn vss rhigh w=0.5u l=40u b=0                                                      ; 109 kOhm
XRT3 tapn vss vss rhigh w=0.5u l=22u b=0                                                      ; 60 kOhm

* N REPLICA LEG
XN5 vcn vcn tapn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; stage1 N cascode density at tt

* P REPLICA LEG
XP6 vcp vcp tapp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; stage1 P cascode density at tt

.ends okeba_bias
