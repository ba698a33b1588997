* Common-mode detector and amplifier

.subckt okeba_cmfb vdd vss senp senn cmfb

* DETECTOR
XR0P senp mid vss rhigh w=0.5u l=280u b=0      ; 760 kOhm, so the C0 zero sits well below the CM crossover at the slow corners
XR0N senn mid vss rhigh w=0.5u l=280u b=0
XC0P senp mid cap_cmim w=16u l=16u             ; 0.39 pF, zero with R0 near 0.5 MHz
XC0N senn mid cap_cmim w=16u l=16u

* INV12
* L 0.18 um tracks VDD/2 within a few mV at the four locked corners, and the output common mode is this trip point.
XP12 cmfb mid vdd vdd sg13_lv_pmos w=8.1u l=0.18u ng=3 as=1.94p ad=1.94p ps=12.2u pd=12.2u
XN12 cmfb mid vss vss sg13_lv_nmos w=2.7u l=0.18u ng=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u     ; three quarters of the first cut, since the main pair's CM gain is now the sources'

* R2-C2 AROUND INV12
* 2C0/C2 sets the gain above the R0-C0 zero, and R2 adds lead near the crossover. A larger R2
* lifts a flat stretch of the CM loop gain toward 0 dB near 150 MHz at ff_cold.
XR2 cmfb r2 vss rppd w=1u l=50u b=0            ; 13 kOhm, kept low because R2 C0 lifts the CM loop gain toward 0 dB above 50 MHz with fast transistors
XC2 mid r2 cap_cmim w=8u l=8u                  ; 0.1 pF

.ends okeba_cmfb
