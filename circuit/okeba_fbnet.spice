* Feedback network of both halves: input resistor, feedback resistor and capacitor

* The kit's rppd has a substrate terminal, so this block carries vss as well.
.subckt okeba_fbnet inp inn sump sumn fbp fbn vss

* HALF P

* RIN, 3 UNITS
* Rin and Rf use one 1 kOhm unit, so the gain of 4 is set by count.
XRIP1 inp rip1 vss rppd w=1u l=3.6u b=0
XRIP2 rip1 rip2 vss rppd w=1u l=3.6u b=0
XRIP3 rip2 sump vss rppd w=1u l=3.6u b=0

* RF, 20 UNITS
XRFP1 sump rfp1 vss rppd w=1u l=3.6u b=0
XRFP2 rfp1 rfp2 vss rppd w=1u l=3.6u b=0
XRFP3 rfp2 rfp3 vss rppd w=1u l=3.6u b=0
XRFP4 rfp3 rfp4 vss rppd w=1u l=3.6u b=0
XRFP5 rfp4 rfp5 vss rppd w=1u l=3.6u b=0
XRFP6 rfp5 rfp6 vss rppd w=1u l=3.6u b=0
XRFP7 rfp6 rfp7 vss rppd w=1u l=3.6u b=0
XRFP8 rfp7 rfp8 vss rppd w=1u l=3.6u b=0
XRFP9 rfp8 rfp9 vss rppd w=1u l=3.6u b=0
XRFP10 rfp9 rfp10 vss rppd w=1u l=3.6u b=0
XRFP11 rfp10 rfp11 vss rppd w=1u l=3.6u b=0
XRFP12 rfp11 rfp12 vss rppd w=1u l=3.6u b=0
XRFP13 rfp12 rfp13 vss rppd w=1u l=3.6u b=0
XRFP14 rfp13 rfp14 vss rppd w=1u l=3.6u b=0
XRFP15 rfp14 rfp15 vss rppd w=1u l=3.6u b=0
XRFP16 rfp15 rfp16 vss rppd w=1u l=3.6u b=0
XRFP17 rfp16 rfp17 vss rppd w=1u l=3.6u b=0
XRFP18 rfp17 rfp18 vss rppd w=1u l=3.6u b=0
XRFP19 rfp18 rfp19 vss rppd w=1u l=3.6u b=0
XRFP20 rfp19 fbp vss rppd w=1u l=3.6u b=0

* CF, 8 UNITS
* Bottom plates on the output node, so their parasitic loads the low-impedance side.
XCFP1 sump fbp cap_cmim w=24.53u l=24.53u      ; 0.91 pF
XCFP2 sump fbp cap_cmim w=24.53u l=24.53u
XCFP3 sump fbp cap_cmim w=24.53u l=24.53u
XCFP4 sump fbp cap_cmim w=24.53u l=24.53u
XCFP5 sump fbp cap_cmim w=24.53u l=24.53u
XCFP6 sump fbp cap_cmim w=24.53u l=24.53u
XCFP7 sump fbp cap_cmim w=24.53u l=24.53u
XCFP8 sump fbp cap_cmim w=24.53u l=24.53u

* HALF N

* RIN, 3 UNITS
XRIN1 inn rin1 vss rppd w=1u l=3.6u b=0
XRIN2 rin1 rin2 vss rppd w=1u l=3.6u b=0
XRIN3 rin2 sumn vss rppd w=1u l=3.6u b=0

* RF, 20 UNITS
XRFN1 sumn rfn1 vss rppd w=1u l=3.6u b=0
XRFN2 rfn1 rfn2 vss rppd w=1u l=3.6u b=0
XRFN3 rfn2 rfn3 vss rppd w=1u l=3.6u b=0
XRFN4 rfn3 rfn4 vss rppd w=1u l=3.6u b=0
XRFN5 rfn4 rfn5 vss rppd w=1u l=3.6u b=0
XRFN6 rfn5 rfn6 vss rppd w=1u l=3.6u b=0
XRFN7 rfn6 rfn7 vss rppd w=1u l=3.6u b=0
XRFN8 rfn7 rfn8 vss rppd w=1u l=3.6u b=0
XRFN9 rfn8 rfn9 vss rppd w=1u l=3.6u b=0
XRFN10 rfn9 rfn10 vss rppd w=1u l=3.6u b=0
XRFN11 rfn10 rfn11 vss rppd w=1u l=3.6u b=0
XRFN12 rfn11 rfn12 vss rppd w=1u l=3.6u b=0
XRFN13 rfn12 rfn13 vss rppd w=1u l=3.6u b=0
XRFN14 rfn13 rfn14 vss rppd w=1u l=3.6u b=0
XRFN15 rfn14 rfn15 vss rppd w=1u l=3.6u b=0
XRFN16 rfn15 rfn16 vss rppd w=1u l=3.6u b=0
XRFN17 rfn16 rfn17 vss rppd w=1u l=3.6u b=0
XRFN18 rfn17 rfn18 vss rppd w=1u l=3.6u b=0
XRFN19 rfn18 rfn19 vss rppd w=1u l=3.6u b=0
XRFN20 rfn19 fbn vss rppd w=1u l=3.6u b=0

* CF, 8 UNITS
XCFN1 sumn fbn cap_cmim w=24.53u l=24.53u      ; 0.91 pF
XCFN2 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN3 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN4 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN5 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN6 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN7 sumn fbn cap_cmim w=24.53u l=24.53u
XCFN8 sumn fbn cap_cmim w=24.53u l=24.53u

.ends okeba_fbnet
