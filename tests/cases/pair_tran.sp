OKEBA chain tran check, ideal non-inverting channel with a known cubic term

* The channel gives u - c u^3 with u = sign * 4 vid, so for a tone of peak U = 4 * vpeak the
* output has U - 3 c U^3 / 4 at the fundamental and c U^3 / 4 at the third harmonic.
.param vpeak=62.5m c=0.02 sign=1

vd vd 0 dc 0 sin(0 {vpeak} 100k)
esp srcp cm vd 0 0.5
esn srcn cm vd 0 -0.5
vcm cm 0 0.6

* CHANNEL
bu u 0 v = sign*4*(v(srcp)-v(srcn))
bop outp 0 v = 0.6 + (v(u) - c*v(u)*v(u)*v(u))/2
bon outn 0 v = 0.6 - (v(u) - c*v(u)*v(u)*v(u))/2

.control
set num_threads=1
set filetype=binary
tran 20n 50u 0 20n
write chain_tran.raw v(outp) v(outn) v(srcp) v(srcn)
.endc

.end
