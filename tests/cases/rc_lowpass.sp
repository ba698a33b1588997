OKEBA raw file check, RC low-pass with a 1 MHz corner

vin in 0 dc 0 ac 1 pulse(0 1 100n 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 159.155p

.control
set num_threads=1

* AC, binary and ascii
ac dec 20 1k 1g
set filetype=binary
write rc_bin.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)

* step, appended to the ascii file and on its own in binary
tran 10n 3u 0 10n
set appendwrite
write rc_ascii.raw v(in) v(out) i(vin)
unset appendwrite
set filetype=binary
write rc_tran.raw v(in) v(out) i(vin)
.endc

.end
