* Dual-input cascode inverter, first stage of one OTA half

.subckt okeba_stage1 vdd vss in corr vcp vcn out

* MAIN PAIR
* Long gates keep the VDD/2 current from collapsing at ss_cold and give the area that offset needs.
XP1 xp in vdd vdd sg13_lv_pmos w=7.5u l=2u ng=3 as=1.8p ad=1.8p ps=11.4u pd=11.4u      ; weak inversion at VDD/2, 15 um2
XN1 xn in vss vss sg13_lv_nmos w=2.4u l=6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u    ; W/L 0.4 balances XP1 at tt, 14.4 um2 for offset

* CORRECTION PAIR
XP2 xp corr vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u    ; W/L 1.2 in strong inversion, low gm but holds 120 mV of input common mode
XN2 xn corr vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; W/L 0.3

* SHARED CASCODES
XP3 out vcp xp vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.52p ad=2.52p ps=16.2u pd=16.2u   ; wide, so its Vdsat leaves room for the main Vds
XN3 out vcn xn vss sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.12u pd=9.12u

.ends okeba_stage1
