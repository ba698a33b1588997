* OKEBA bias: stage1 half source currents set by the bias alone

* Each load is one stage1 half source as the core draws it (four fingers, junctions as extracted),
* its drain held at the settled sn or sp of the dc bench at tt.
.param vsn=0.216 vsp=0.989

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
.param iref=10u
Iref vdd ibias {iref}
Rref vdd ibias 10meg

XB vdd 0 ibias vbp vbn vcp vcn okeba_bias

* HALF SOURCES
XSN sn vbn 0 0 sg13_lv_nmos w=25u l=2u ng=4 ad=4.75p pd=26.52u as=8.5p ps=52.72u
Vsn sn 0 {vsn}
XSP sp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p pd=43.04u as=10.6p ps=64.24u
Vsp sp 0 {vsp}

.options method=gear reltol=1e-4
.control
set num_threads=1

* The bias settles within a microsecond, and the figures are means over the last microsecond.
tran 50n 10u
write bias.raw v(vbn) v(vbp) v(vcn) v(vcp) i(vsn) i(vsp)
.endc
.end
