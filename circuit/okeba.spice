* OKEBA stage: bias, OTA core and the two feedback halves

.subckt okeba vdd vss ibias inp inn outp outn

XB vdd vss ibias vbp vbn vcp vcn okeba_bias
* The core half from sump is non-inverting, so its output is the stage's outn.
XC vdd vss sump sumn vbp vbn vcp vcn outn outp outn outp okeba_core

* FEEDBACK
XF inp inn sump sumn outp outn vss okeba_fbnet

.ends okeba
