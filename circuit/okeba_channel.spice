* One channel: the OKEBA stage, then the biquad on a second OTA core

.subckt okeba_channel vdd vss vbp vbn vcp vcn inp inn outp outn

* STAGE
* As in okeba, the core half from sump drives the crossed output.
XA vdd vss sump sumn vbp vbn vcp vcn midn midp midn midp okeba_core
XF inp inn sump sumn midp midn vss okeba_fbnet

* BIQUAD
* H(0) = -1 on top of the stage's -4, so the channel is non-inverting.
XB vdd vss bsump bsumn vbp vbn vcp vcn outn outp outn outp okeba_core
XM midp midn bsump bsumn outp outn vss okeba_mfb

.ends okeba_channel
