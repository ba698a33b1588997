* OTA core: two cascode-inverter stages, two output inverters and the CMFB

.subckt okeba_core vdd vss sump sumn vbp vbn vcp vcn outp outn senp senn

* FIRST STAGE
* Each half takes its correction input from the shared cmfb net.
XS1P vdd vss sump cmfb vbp vbn vcp vcn sp sn ap okeba_stage1
XS1N vdd vss sumn cmfb vbp vbn vcp vcn sp sn an okeba_stage1

* OUTPUT STAGE
XS2P vdd vss ap outp okeba_stage2
XS2N vdd vss an outn okeba_stage2

* CMFB
XCM vdd vss senp senn cmfb okeba_cmfb

* WIRE LOADS
* Estimates until the core is drawn and extracted, then this section goes.
CWAP ap vss 10f
CWAN an vss 10f
CWCM cmfb vss 10f
CWOP outp vss 20f
CWON outn vss 20f
CWSP sump vss 10f
CWSN sumn vss 10f
CWTP sp vss 10f
CWTN sn vss 10f

.ends okeba_core
