* Multiple-feedback biquad network: two halves and the capacitor between their X nodes

* Typed out by circuit/okeba_mfb.py from its unit counts. R1, R2 and R3 are strings of
* w=2u l=7.47u b=0 units, 1 kOhm at twice the stage's width,
* which lowers the unit's mismatch 2.3 times for the I/Q image rejection.
* The kit's rppd has a substrate terminal, so vss is a port.
.subckt okeba_mfb inp inn sump sumn outp outn vss

* P HALF
XR1P1 inp r1p1 vss rppd w=2u l=7.47u b=0    ; 15 kOhm, since the chain's noise at 100 kHz rises with R and is closest to its limit at ff_hot
XR1P2 r1p1 r1p2 vss rppd w=2u l=7.47u b=0
XR1P3 r1p2 r1p3 vss rppd w=2u l=7.47u b=0
XR1P4 r1p3 r1p4 vss rppd w=2u l=7.47u b=0
XR1P5 r1p4 r1p5 vss rppd w=2u l=7.47u b=0
XR1P6 r1p5 r1p6 vss rppd w=2u l=7.47u b=0
XR1P7 r1p6 r1p7 vss rppd w=2u l=7.47u b=0
XR1P8 r1p7 r1p8 vss rppd w=2u l=7.47u b=0
XR1P9 r1p8 r1p9 vss rppd w=2u l=7.47u b=0
XR1P10 r1p9 r1p10 vss rppd w=2u l=7.47u b=0
XR1P11 r1p10 r1p11 vss rppd w=2u l=7.47u b=0
XR1P12 r1p11 r1p12 vss rppd w=2u l=7.47u b=0
XR1P13 r1p12 r1p13 vss rppd w=2u l=7.47u b=0
XR1P14 r1p13 r1p14 vss rppd w=2u l=7.47u b=0
XR1P15 r1p14 xp vss rppd w=2u l=7.47u b=0
XR3P1 xp r3p1 vss rppd w=2u l=7.47u b=0    ; equal to R1 and R2, so that Q = sqrt(2 C1 / C2) / 3
XR3P2 r3p1 r3p2 vss rppd w=2u l=7.47u b=0
XR3P3 r3p2 r3p3 vss rppd w=2u l=7.47u b=0
XR3P4 r3p3 r3p4 vss rppd w=2u l=7.47u b=0
XR3P5 r3p4 r3p5 vss rppd w=2u l=7.47u b=0
XR3P6 r3p5 r3p6 vss rppd w=2u l=7.47u b=0
XR3P7 r3p6 r3p7 vss rppd w=2u l=7.47u b=0
XR3P8 r3p7 r3p8 vss rppd w=2u l=7.47u b=0
XR3P9 r3p8 r3p9 vss rppd w=2u l=7.47u b=0
XR3P10 r3p9 r3p10 vss rppd w=2u l=7.47u b=0
XR3P11 r3p10 r3p11 vss rppd w=2u l=7.47u b=0
XR3P12 r3p11 r3p12 vss rppd w=2u l=7.47u b=0
XR3P13 r3p12 r3p13 vss rppd w=2u l=7.47u b=0
XR3P14 r3p13 r3p14 vss rppd w=2u l=7.47u b=0
XR3P15 r3p14 sump vss rppd w=2u l=7.47u b=0
XR2P1 xp r2p1 vss rppd w=2u l=7.47u b=0    ; equal to R1, so H(0) = -1 by count
XR2P2 r2p1 r2p2 vss rppd w=2u l=7.47u b=0
XR2P3 r2p2 r2p3 vss rppd w=2u l=7.47u b=0
XR2P4 r2p3 r2p4 vss rppd w=2u l=7.47u b=0
XR2P5 r2p4 r2p5 vss rppd w=2u l=7.47u b=0
XR2P6 r2p5 r2p6 vss rppd w=2u l=7.47u b=0
XR2P7 r2p6 r2p7 vss rppd w=2u l=7.47u b=0
XR2P8 r2p7 r2p8 vss rppd w=2u l=7.47u b=0
XR2P9 r2p8 r2p9 vss rppd w=2u l=7.47u b=0
XR2P10 r2p9 r2p10 vss rppd w=2u l=7.47u b=0
XR2P11 r2p10 r2p11 vss rppd w=2u l=7.47u b=0
XR2P12 r2p11 r2p12 vss rppd w=2u l=7.47u b=0
XR2P13 r2p12 r2p13 vss rppd w=2u l=7.47u b=0
XR2P14 r2p13 r2p14 vss rppd w=2u l=7.47u b=0
XR2P15 r2p14 outp vss rppd w=2u l=7.47u b=0
XC2P1 sump outp cap_cmim w=24.53u l=24.53u    ; 3.63 pF, which with C1 puts f0 near the stage's pole
XC2P2 sump outp cap_cmim w=24.53u l=24.53u
XC2P3 sump outp cap_cmim w=24.53u l=24.53u
XC2P4 sump outp cap_cmim w=24.53u l=24.53u

* N HALF
XR1N1 inn r1n1 vss rppd w=2u l=7.47u b=0
XR1N2 r1n1 r1n2 vss rppd w=2u l=7.47u b=0
XR1N3 r1n2 r1n3 vss rppd w=2u l=7.47u b=0
XR1N4 r1n3 r1n4 vss rppd w=2u l=7.47u b=0
XR1N5 r1n4 r1n5 vss rppd w=2u l=7.47u b=0
XR1N6 r1n5 r1n6 vss rppd w=2u l=7.47u b=0
XR1N7 r1n6 r1n7 vss rppd w=2u l=7.47u b=0
XR1N8 r1n7 r1n8 vss rppd w=2u l=7.47u b=0
XR1N9 r1n8 r1n9 vss rppd w=2u l=7.47u b=0
XR1N10 r1n9 r1n10 vss rppd w=2u l=7.47u b=0
XR1N11 r1n10 r1n11 vss rppd w=2u l=7.47u b=0
XR1N12 r1n11 r1n12 vss rppd w=2u l=7.47u b=0
XR1N13 r1n12 r1n13 vss rppd w=2u l=7.47u b=0
XR1N14 r1n13 r1n14 vss rppd w=2u l=7.47u b=0
XR1N15 r1n14 xn vss rppd w=2u l=7.47u b=0
XR3N1 xn r3n1 vss rppd w=2u l=7.47u b=0
XR3N2 r3n1 r3n2 vss rppd w=2u l=7.47u b=0
XR3N3 r3n2 r3n3 vss rppd w=2u l=7.47u b=0
XR3N4 r3n3 r3n4 vss rppd w=2u l=7.47u b=0
XR3N5 r3n4 r3n5 vss rppd w=2u l=7.47u b=0
XR3N6 r3n5 r3n6 vss rppd w=2u l=7.47u b=0
XR3N7 r3n6 r3n7 vss rppd w=2u l=7.47u b=0
XR3N8 r3n7 r3n8 vss rppd w=2u l=7.47u b=0
XR3N9 r3n8 r3n9 vss rppd w=2u l=7.47u b=0
XR3N10 r3n9 r3n10 vss rppd w=2u l=7.47u b=0
XR3N11 r3n10 r3n11 vss rppd w=2u l=7.47u b=0
XR3N12 r3n11 r3n12 vss rppd w=2u l=7.47u b=0
XR3N13 r3n12 r3n13 vss rppd w=2u l=7.47u b=0
XR3N14 r3n13 r3n14 vss rppd w=2u l=7.47u b=0
XR3N15 r3n14 sumn vss rppd w=2u l=7.47u b=0
XR2N1 xn r2n1 vss rppd w=2u l=7.47u b=0
XR2N2 r2n1 r2n2 vss rppd w=2u l=7.47u b=0
XR2N3 r2n2 r2n3 vss rppd w=2u l=7.47u b=0
XR2N4 r2n3 r2n4 vss rppd w=2u l=7.47u b=0
XR2N5 r2n4 r2n5 vss rppd w=2u l=7.47u b=0
XR2N6 r2n5 r2n6 vss rppd w=2u l=7.47u b=0
XR2N7 r2n6 r2n7 vss rppd w=2u l=7.47u b=0
XR2N8 r2n7 r2n8 vss rppd w=2u l=7.47u b=0
XR2N9 r2n8 r2n9 vss rppd w=2u l=7.47u b=0
XR2N10 r2n9 r2n10 vss rppd w=2u l=7.47u b=0
XR2N11 r2n10 r2n11 vss rppd w=2u l=7.47u b=0
XR2N12 r2n11 r2n12 vss rppd w=2u l=7.47u b=0
XR2N13 r2n12 r2n13 vss rppd w=2u l=7.47u b=0
XR2N14 r2n13 r2n14 vss rppd w=2u l=7.47u b=0
XR2N15 r2n14 outn vss rppd w=2u l=7.47u b=0
XC2N1 sumn outn cap_cmim w=24.53u l=24.53u
XC2N2 sumn outn cap_cmim w=24.53u l=24.53u
XC2N3 sumn outn cap_cmim w=24.53u l=24.53u
XC2N4 sumn outn cap_cmim w=24.53u l=24.53u

* C1 BETWEEN THE X NODES
* The plates alternate, so each X node carries half the bottom-plate parasitic.
XC1X1 xp xn cap_cmim w=24.53u l=24.53u    ; 15.4 pF, one unit under Q = 1, because the OTA's finite GBW raises Q by about 4% and the chain then stays within 0.25 dB of a third-order Butterworth
XC1X2 xn xp cap_cmim w=24.53u l=24.53u
XC1X3 xp xn cap_cmim w=24.53u l=24.53u
XC1X4 xn xp cap_cmim w=24.53u l=24.53u
XC1X5 xp xn cap_cmim w=24.53u l=24.53u
XC1X6 xn xp cap_cmim w=24.53u l=24.53u
XC1X7 xp xn cap_cmim w=24.53u l=24.53u
XC1X8 xn xp cap_cmim w=24.53u l=24.53u
XC1X9 xp xn cap_cmim w=24.53u l=24.53u
XC1X10 xn xp cap_cmim w=24.53u l=24.53u
XC1X11 xp xn cap_cmim w=24.53u l=24.53u
XC1X12 xn xp cap_cmim w=24.53u l=24.53u
XC1X13 xp xn cap_cmim w=24.53u l=24.53u
XC1X14 xn xp cap_cmim w=24.53u l=24.53u
XC1X15 xp xn cap_cmim w=24.53u l=24.53u
XC1X16 xn xp cap_cmim w=24.53u l=24.53u
XC1X17 xp xn cap_cmim w=24.53u l=24.53u

* CL BETWEEN THE INPUTS
XCLX1 inp inn cap_cmim w=24.53u l=24.53u    ; 1.8 pF, the stage's differential load in place of the 2 pF and ADC driver of its own bench, which holds its DM gain margin above 10 dB at ff_cold
XCLX2 inn inp cap_cmim w=24.53u l=24.53u

.ends okeba_mfb
