* The fitted okeba_ota behind the ports of okeba_core

* The model holds its own output common mode, so the bias and sense pins are left open.
.include params.spice

.subckt okeba_core vdd vss sump sumn vbp vbn vcp vcn outp outn senp senn
NOTA sump sumn outp outn vdd vss okeba_ota_fit
.ends okeba_core
