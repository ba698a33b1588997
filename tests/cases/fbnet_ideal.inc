* Ideal feedback network for the tests of bench/fbnet.sp, with the values of each half as parameters

.param rinp=3k rfp=20k cfp=7.3p rinn=3.1k rfn=20.2k cfn=7p

.subckt okeba_fbnet inp inn sump sumn fbp fbn vss
RINP inp sump {rinp}
RFP sump fbp {rfp}
CFP sump fbp {cfp}
RINN inn sumn {rinn}
RFN sumn fbn {rfn}
CFN sumn fbn {cfn}
.ends okeba_fbnet
