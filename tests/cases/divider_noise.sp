OKEBA noise parts check, divider of 1k and 3k

vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k

.control
set num_threads=1
set filetype=ascii
noise v(out) vin dec 1 100k 100k 1
setplot noise1
write parts.raw all
.endc

.end
