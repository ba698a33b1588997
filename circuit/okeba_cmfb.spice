* Common-mode detector and amplifier

.subckt okeba_cmfb vdd vss senp senn cmfb

* DETECTOR
XR0P senp mid vss rppd w=0.5u l=288u b=0       ; 150 kOhm
XR0N senn mid vss rppd w=0.5u l=288u b=0
XC0P senp mid cap_cmim w=14.8u l=14.8u         ; 0.33 pF, zero with R0 at 3.2 MHz
XC0N senn mid cap_cmim w=14.8u l=14.8u

* INV12
* L 0.18 um tracks VDD/2 within a few mV at the four locked corners, and the output common mode is this trip point.
XP12 cmfb mid vdd vdd sg13_lv_pmos w=5.4u l=0.18u ng=2 as=1.46p ad=1.46p ps=8.28u pd=8.28u
XN12 cmfb mid vss vss sg13_lv_nmos w=1.8u l=0.18u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* R2-C2 AROUND INV12
XR2 cmfb r2 vss rppd w=1u l=55u b=0           ; 2 kOhm
XC2 mid r2 cap_cmim w=18.2u l=18.2u            ; 0.33 pF, gain 2C0/C2 above the zero

.ends okeba_cmfb
