* I/Q pair: one bias and one reference for both channels

* A reference each would put their mismatch into the I/Q phase through the OTAs' GBW.
.subckt okeba_iq vdd vss ibias ip in qp qn oip oin oqp oqn

XBIAS vdd vss ibias vbp vbn vcp vcn okeba_bias
XI vdd vss vbp vbn vcp vcn ip in oip oin okeba_channel
XQ vdd vss vbp vbn vcp vcn qp qn oqp oqn okeba_channel

.ends okeba_iq
