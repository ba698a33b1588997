* Dual-input cascode inverter, first stage of one OTA half

.subckt okeba_stage1 vdd vss in corr vcp vcn out

* MAIN PAIR
* Long gates keep the VDD/2 current from collapsing at ss_cold and give the area that offset needs.
XP1 xp in vdd vdd sg13_lv_pmos w=7.5u l=2u ng=3 as=1.8p ad=1.8p ps=11.4u pd=11.4u      ; weak inversion at VDD/2, 15 um2
XN1 xn in vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u    ; W/L 0.4 balances XP1 at tt

* CORRECTION PAIR
XP2 xp corr vdd vdd sg13_lv_pmos w=7.5u l=2u ng=3 as=1.8p ad=1.8p ps=11.4u pd=11.4u    ; equal to main, to hold 120 mV of input common mode
XN2 xn corr vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* SHARED CASCODES
XP3 out vcp xp vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.08p ad=1.08p ps=7.08u pd=7.08u     ; wide for a small Vds at ss_cold
XN3 out vcn xn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends okeba_stage1
