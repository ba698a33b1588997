* Dual-input cascode inverter with a bias-set main pair, first stage of one OTA half

* The half sources of both halves are joined at sp and sn in the core, so each
* main device sees a virtual ground there for the differential signal.
.subckt okeba_stage1 vdd vss in corr vbp vbn vcp vcn sp sn out

* HALF SOURCES
XP0 sp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.6p ad=9.6p ps=45u pd=45u         ; 12.5 uA at tt, small so that sp stays light when XP0 leaves saturation
XN0 sn vbn vss vss sg13_lv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=30u pd=30u           ; 12.5 uA, matches the P source, whose mirror runs at a higher Vds

* MAIN PAIR
XP1 xp in sp vdd sg13_lv_pmos w=160u l=1u ng=32 as=38.4p ad=38.4p ps=180u pd=180u    ; 160 um2 against flicker noise
XN1 xn in sn vss sg13_lv_nmos w=12u l=3u ng=3 as=2.88p ad=2.88p ps=15u pd=15u        ; W/L 4 keeps Vgs above 0.26 V at ff_hot for the cascode

* CORRECTION PAIR
* Long and narrow, so the current at mid-rail stays small while the rail-side drive can still
* carry the whole branch at ss_cold with the summing nodes anywhere from VDD/4 to 3VDD/4. A wider
* XP2 lifts the CM loop gain near 130 MHz with fast transistors and slow passives.
XP2 xp corr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; sources the N branch with the summing nodes at 3VDD/4
XN2 xn corr vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SHARED CASCODES
XP3 out vcp xp vdd sg13_lv_pmos w=160u l=0.5u ng=32 as=38.4p ad=38.4p ps=180u pd=180u ; half the main density, for its body effect and the correction current
XN3 out vcn xn vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.84p ad=3.84p ps=20u pd=20u     ; wide for a low Vdsat, main and cascode share 0.33 V at ff_hot

.ends okeba_stage1
