* OKEBA feedback network: Rin, Rf and Cf of both halves, each half alone

.include circuit/okeba_fbnet.spice

* Both summing nodes are held at VDD/2 by ideal sources, whose currents are read. The input and
* feedback drives step 10 mV off VDD/2 in turn, so each current comes through Rin or Rf alone.

Vmid mid 0 {vdd/2}
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}

* DRIVES
Vin drive mid dc 0
Vfb fbdrive mid dc 0 ac 0
Vinp drive inp dc 0
Vinn drive inn dc 0
Vfbp fbdrive fbp dc 0
Vfbn fbdrive fbn dc 0

XDUT inp inn sump sumn fbp fbn 0 okeba_fbnet

.control
set num_threads=1
set filetype=binary

* RIN
dc vin 0 0.01 0.01
write fbnet_in.raw v(inp) v(inn) i(vsump) i(vsumn)

* RF
dc vfb 0 0.01 0.01
write fbnet_fb.raw v(fbp) v(fbn) i(vsump) i(vsumn)

* RF WITH CF
alter @vfb[acmag] = 1
ac dec 50 10k 100meg
write fbnet_ac.raw v(fbp) v(fbn) i(vsump) i(vsumn)
.endc
.end
