* Feedback half: input resistor, feedback resistor and capacitor

* The kit's rppd has a substrate terminal, so this block carries vss as well.
.subckt okeba_fbnet in sum fb vss

* RIN, 3 UNITS
* Rin and Rf use one 1 kOhm unit, so the gain of 4 is set by count.
XRI1 in ri1 vss rppd w=1u l=3.6u b=0
XRI2 ri1 ri2 vss rppd w=1u l=3.6u b=0
XRI3 ri2 sum vss rppd w=1u l=3.6u b=0

* RF, 20 UNITS
XRF1 sum rf1 vss rppd w=1u l=3.6u b=0
XRF2 rf1 rf2 vss rppd w=1u l=3.6u b=0
XRF3 rf2 rf3 vss rppd w=1u l=3.6u b=0
XRF4 rf3 rf4 vss rppd w=1u l=3.6u b=0
XRF5 rf4 rf5 vss rppd w=1u l=3.6u b=0
XRF6 rf5 rf6 vss rppd w=1u l=3.6u b=0
XRF7 rf6 rf7 vss rppd w=1u l=3.6u b=0
XRF8 rf7 rf8 vss rppd w=1u l=3.6u b=0
XRF9 rf8 rf9 vss rppd w=1u l=3.6u b=0
XRF10 rf9 rf10 vss rppd w=1u l=3.6u b=0
XRF11 rf10 rf11 vss rppd w=1u l=3.6u b=0
XRF12 rf11 rf12 vss rppd w=1u l=3.6u b=0
XRF13 rf12 rf13 vss rppd w=1u l=3.6u b=0
XRF14 rf13 rf14 vss rppd w=1u l=3.6u b=0
XRF15 rf14 rf15 vss rppd w=1u l=3.6u b=0
XRF16 rf15 rf16 vss rppd w=1u l=3.6u b=0
XRF17 rf16 rf17 vss rppd w=1u l=3.6u b=0
XRF18 rf17 rf18 vss rppd w=1u l=3.6u b=0
XRF19 rf18 rf19 vss rppd w=1u l=3.6u b=0
XRF20 rf19 fb vss rppd w=1u l=3.6u b=0

* CF, 8 UNITS
* Bottom plates on the output node, so their parasitic loads the low-impedance side.
XCF1 sum fb cap_cmim w=24.53u l=24.53u      ; 0.91 pF
XCF2 sum fb cap_cmim w=24.53u l=24.53u
XCF3 sum fb cap_cmim w=24.53u l=24.53u
XCF4 sum fb cap_cmim w=24.53u l=24.53u
XCF5 sum fb cap_cmim w=24.53u l=24.53u
XCF6 sum fb cap_cmim w=24.53u l=24.53u
XCF7 sum fb cap_cmim w=24.53u l=24.53u
XCF8 sum fb cap_cmim w=24.53u l=24.53u

.ends okeba_fbnet
