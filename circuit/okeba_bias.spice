* Replica bias for the stage1 cascode gates

.subckt okeba_bias vdd vss ibias vcp vcn

* REFERENCE MIRROR
XN0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; takes the 10 uA reference
XN4 pd ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 2.5 uA
XP4 pd pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP5 vcn pd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 2.5 uA into the N replica
XN6 vcp ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 2.5 uA out of the P replica

* N REPLICA LEG
* vcn is the replica cascode's Vgs on top of the Vds reserved for the main NMOS.
XN5 vcn vcn rn vss sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     ; current density of the stage1 N cascode
XRN rn vss vss rhigh w=0.5u l=40u b=0                                                       ; 110 kOhm, about 280 mV

* P REPLICA LEG
XP6 vcp vcp rp vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     ; current density of the stage1 P cascode
XRP vdd rp vss rhigh w=0.5u l=40u b=0

.ends okeba_bias
