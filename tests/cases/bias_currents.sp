OKEBA bias check, ideal half source loads with known currents and bias voltages

* Vsn supplies isn to its load and Vsp takes isp from its load, as the half sources of
* bench/bias.sp do. drift adds that many amperes a second to both currents.
.param isn=12.5u isp=13.2u drift=0

* BIAS NODES
vvbn vbn 0 0.3
vvbp vbp 0 0.8
vvcn vcn 0 0.75
vvcp vcp 0 0.35

* HALF SOURCE LOADS
vsn sn 0 0.216
bsn sn 0 i = isn + drift*time
vsp sp 0 0.989
bsp 0 sp i = isp + drift*time

.control
set num_threads=1
set filetype=binary
tran 50n 10u
write bias.raw v(vbn) v(vbp) v(vcn) v(vcp) i(vsn) i(vsp)
.endc

.end
