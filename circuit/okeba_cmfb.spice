* Common-mode detector and amplifier

.subckt okeba_cmfb vdd vss senp senn cmfb

* DETECTOR
XR0P senp mid vss rhigh w=0.5u l=280u b=0      ; 760 kOhm, so the C0 zero sits well below the CM crossover at the slow corners
XR0N senn mid vss rhigh w=0.5u l=280u b=0
XC0P senp mid cap_cmim w=16u l=16u             ; 0.39 pF, zero with R0 near 0.5 MHz
XC0N senn mid cap_cmim w=16u l=16u

* INV12
* The output common mode is this trip point. Wp/Wn centres it at tt, so that sf and fs move it by
* about 25 mV to either side.
XP12 cmfb mid vdd vdd sg13_lv_pmos w=17u l=0.5u ng=5 as=4.08p ad=4.08p ps=22u pd=22u
* The NMOS sets most of the trip-point mismatch. It is two 0.26 um devices in series, which gives it
* gate area and keeps the small corner drift of a short NMOS. A single NMOS of L 0.5 um and the same
* current moved the trip point by 39 mV from ss_cold to ff_hot.
XN12A cmfb mid stack vss sg13_lv_nmos w=4.2u l=0.26u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
XN12B stack mid vss vss sg13_lv_nmos w=4.2u l=0.26u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u

* R2-C2 AROUND INV12
* 2C0/C2 sets the gain above the R0-C0 zero, and R2 adds lead near the crossover. A larger R2
* lifts a flat stretch of the CM loop gain toward 0 dB near 150 MHz at ff_cold.
XR2 cmfb r2 vss rppd w=1u l=50u b=0            ; 13 kOhm, kept low because R2 C0 lifts the CM loop gain toward 0 dB above 50 MHz with fast transistors
XC2 mid r2 cap_cmim w=8u l=8u                  ; 0.1 pF

.ends okeba_cmfb
