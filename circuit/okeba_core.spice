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

.ends okeba_core
