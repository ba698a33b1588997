OKEBA pair image-rejection check, ideal channels with known gains, poles and coupling

* Each channel is a gain of 4 behind one RC pole (fi, fq). The Q channel's gain is 4 gq, and it
* also takes xt times the I input, so the crosstalk is xt / (1 + jf/fq). With qdrive = 1 the
* ratio of the outputs (Q over I) is (gq + xt/4) (1 + jf/fi) / (1 + jf/fq).
.param qdrive=1 fi=1meg fq=1.02meg gq=1.005 xt=1m

* SOURCE
vd vd 0 dc 0 ac 1
eip ip cm vd 0 0.5
ein in cm vd 0 -0.5
eqp qp cm vd 0 {0.5*qdrive}
eqn qn cm vd 0 {-0.5*qdrive}
vcm cm 0 0.6

* I CHANNEL
ei di 0 ip in 4
ri di dif 1k
ci dif 0 {1/(6.283185307e3*fi)}
eoip oip cm dif 0 0.5
eoin oin cm dif 0 -0.5

* Q CHANNEL
bq dq 0 v = 4*gq*(v(qp)-v(qn)) + xt*(v(ip)-v(in))
rq dq dqf 1k
cq dqf 0 {1/(6.283185307e3*fq)}
eoqp oqp cm dqf 0 0.5
eoqn oqn cm dqf 0 -0.5

.control
set num_threads=1
set filetype=binary
ac dec 100 10k 10meg
write pair_irr.raw v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn)
alterparam qdrive=0
reset
ac dec 100 10k 10meg
write pair_crosstalk.raw v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn)
.endc

.end
