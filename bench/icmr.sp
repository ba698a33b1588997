* OKEBA icmr: start-up, gain, output common mode and loop margins over the source common mode

.include circuit/okeba_core.spice
.include circuit/okeba_bias.spice
.include circuit/okeba_fbnet.spice
.include bench/fixture.spice

* offset is the source common mode above VDD/2 in mV, set by the loop below.
.param offset=0 vstep=20m

* SUPPLY AND REFERENCE
* Every node starts at 0 V (uic) and the supply ramps in 1 us, as in the startup bench.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
.param iref=10u
Iref vdd ibias dc {iref} pwl(0 0 1u {iref})
Rref vdd ibias 10meg

* DIFFERENTIAL SOURCE
* The common mode ramps with the supply so that it never starts below ground. The
* differential input steps at 20 us so that the gain comes from the same run.
Vcm cm 0 dc {vdd/2 + offset*1m} pwl(0 0 1u {vdd/2 + offset*1m})
Vd vd 0 dc 0 pwl(0 0 20u 0 20.01u {vstep})
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
XSP srcp inp 0 okeba_source
XSN srcn inn 0 okeba_source

* STAGE
* Assembled as in okeba.spice, with the probes between the core outputs (outp, outn) and
* everything they drive (outp_l, outn_l).
XB vdd 0 ibias vbp vbn vcp vcn okeba_bias
XC vdd 0 sump sumn vbp vbn vcp vcn outn outp outn_l outp_l okeba_core
XF inp inn sump sumn outp_l outn_l 0 okeba_fbnet

XLP outp_l mid 0 okeba_load
XLN outn_l mid 0 okeba_load

* LOOP PROBES
* Zero at dc and in the transient, so they only act in the ac runs.
vprbp outp outp_l dc 0 ac 0
vprbn outn outn_l dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* OPERATING POINT
* Hints for the .op of the ac runs, on nets that the schematic and the extracted core share. They
* are the settled values of the five locked corners, fitted as straight lines in VDD. The summing
* nodes sit 0.8 of the source common-mode offset above VDD/2, as the feedback divider sets them,
* and the stage1 sources follow them. Without the hints the .op fails at some offsets, and ngspice
* falls back to a transient op, which reaches the same point more slowly.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2 + 0.8m*offset} v(sumn)={vdd/2 + 0.8m*offset}
.nodeset v(xc.ap)={0.58 + 0.54*(vdd - 1.2)} v(xc.an)={0.58 + 0.54*(vdd - 1.2)}
.nodeset v(xc.cmfb)={0.515 + 0.64*(vdd - 1.2)}
.nodeset v(xc.sp)={0.99 + 0.27*(vdd - 1.2) + 0.65m*offset} v(xc.sn)={0.22 + 0.7*(vdd - 1.2) + 0.65m*offset}
.nodeset v(vbp)={0.78 + 1.36*(vdd - 1.2)} v(vbn)={0.28 - 0.32*(vdd - 1.2)}
.nodeset v(vcp)={0.355 + 0.86*(vdd - 1.2)} v(vcn)={0.78 + 0.43*(vdd - 1.2)}

* ngspice also starts a uic transient from the hints, so .ic puts the same nets back at 0 V. It
* acts only at the uic start and leaves the .op of the ac runs alone.
.ic v(outp)=0 v(outn)=0 v(sump)=0 v(sumn)=0 v(xc.ap)=0 v(xc.an)=0 v(xc.cmfb)=0 v(xc.sp)=0 v(xc.sn)=0
.ic v(vbp)=0 v(vbn)=0 v(vcp)=0 v(vcn)=0

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1
set filetype=binary

foreach mv -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150
  alterparam offset=$mv
  reset
  * The run only has to show a settled start-up and the settled levels either side of the
  * step, so steps of up to 100 ns are fine enough.
  tran 100n 30u 0 100n uic
  write icmr_{$mv}.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd)

  * HOLD THE SOURCES AT THEIR DC VALUES
  * The operating point of an ac run reads the pwl sources at time 0, where the supply is
  * off, so every pwl is held at its dc value. The reset of the next offset restores them.
  let supply = @vdd[dc]
  let half = @vmid[dc]
  let common = @vcm[dc]
  let reference = @iref[dc]
  alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
  alter @vmid[pwl] = [ 0 $&half 1 $&half ]
  alter @vcm[pwl] = [ 0 $&common 1 $&common ]
  alter @iref[pwl] = [ 0 $&reference 1 $&reference ]
  alter @vd[pwl] = [ 0 0 1 0 ]

  * DM, voltage injection
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = -1
  ac dec 50 10 10g
  write loop_dm_v_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

  * DM, current injection
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = -1
  ac dec 50 10 10g
  write loop_dm_i_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

  * CM, voltage injection
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  ac dec 50 10 10g
  write loop_cm_v_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

  * CM, current injection
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  ac dec 50 10 10g
  write loop_cm_i_{$mv}.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
end
.endc
.end
