* Bias for the stage1 sources and cascode gates

.subckt okeba_bias vdd vss ibias vbp vbn vcp vcn

* N SOURCE GATE
* The half sources run above the reference density, so that GBW at ss_hot and the noise at ff_hot
* still hold with the reference at 5 uA. The RC keeps the pin's wire off the source gates.
XN0 ibias ibias vss vss sg13_lv_nmos w=18u l=2u ng=4 as=4.32p ad=4.32p ps=21.6u pd=21.6u   ; takes the 10 uA reference, 0.72 of the N half source density
XRN ibias vbn vss rhigh w=0.5u l=40u b=0                                               ; 109 kOhm
XCN vbn vss cap_cmim w=10u l=10u                                                     ; 0.15 pF

* P SOURCE GATE
XN1 vbp ibias vss vss sg13_lv_nmos w=19.5u l=2u ng=4 as=4.68p ad=4.68p ps=23.4u pd=23.4u  ; narrower than XN0, because the P half source runs at a higher Vds than its diode
XP1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.6p ad=9.6p ps=45u pd=45u           ; W and L of the stage1 P source

* CASCODE GATES
* The cascodes run at about half the density of their main devices, so the main Vds follows the
* offset of the cascode gate from VDD/2 whatever the corner.
XRD1 vdd mid vss rhigh w=0.5u l=40u b=0                                                ; 109 kOhm
XRD2 mid vss vss rhigh w=0.5u l=40u b=0
XN2 pc ibias vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 2.5 uA
XP2 pc pc vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=4.8p ad=4.8p ps=24u pd=24u
XP3 vcn pc vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=4.8p ad=4.8p ps=24u pd=24u          ; 2.5 uA into vcn
XN3 vcp ibias vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; 2.5 uA out of vcp
XRS1 vcn mid vss rppd w=0.5u l=76u b=0                                                 ; about 40 kOhm, rppd for its small spread, so the N cascode and main NMOS share the headroom at ss_hot
XRS2 mid vcp vss rhigh w=0.5u l=29u b=0                                                ; 80 kOhm, the main PMOS needs the larger offset at ff_hot

.ends okeba_bias
