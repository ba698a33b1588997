OKEBA pair dc check, ideal channel outputs with known common modes and supply current

* The I outputs sit at VDD/2 + offi and the Q outputs at VDD/2 + offq, each pair 0.2 V apart,
* and the supply draws 1.2 mA through rsupply. ripple puts a 1 MHz tone of that amplitude on
* the Q common mode.
.param offi=5m offq=-12m ripple=0

vdd vdd 0 1.2
rsupply vdd 0 1k

* OUTPUTS
boip oip 0 v = v(vdd)/2 + offi + 0.1
boin oin 0 v = v(vdd)/2 + offi - 0.1
boqp oqp 0 v = v(vdd)/2 + offq + ripple*sin(6.283185307e6*time) - 0.1
boqn oqn 0 v = v(vdd)/2 + offq + ripple*sin(6.283185307e6*time) + 0.1

.control
set num_threads=1
set filetype=binary
tran 100n 20u
write pair_dc.raw v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(vdd)
.endc

.end
