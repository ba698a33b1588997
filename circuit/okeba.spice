* OKEBA stage: bias, OTA core and the two feedback halves

.subckt okeba vdd vss ibias inp inn outp outn

XB vdd vss ibias vbp vbn vcp vcn okeba_bias
* The core half from sump is non-inverting, so its output is the stage's outn.
XC vdd vss sump sumn vbp vbn vcp vcn outn outp outn outp okeba_core

* FEEDBACK
XF inp inn sump sumn outp outn vss okeba_fbnet

* WIRE LOADS
CWVCP vcp vss 20f
CWVCN vcn vss 20f
CWVBP vbp vss 20f
CWVBN vbn vss 20f
CWOP outp vss 30f
CWON outn vss 30f

.ends okeba
