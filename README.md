# OKEBA

OKEBA is a fully differential baseband amplifier for the receive channel of a low-IF radio on IHP
SG13G2. It is an inverting active-RC stage with a gain of 4 (12 dB) and a first-order pole near
1 MHz, placed between the passive mixer and the ADC driver. The OTA is built from CMOS inverters
after the cascode-inverter OTA of Tanimoto, Yazawa and Haraguchi ("A Fully-Differential OTA Based
on CMOS Cascode Inverters Operating From 1-Volt Power Supply", sections 2.2 to 3.4). Every
transistor is sg13_lv with its bulk on its rail, and the stage runs from 1.08 to 1.32 V over -40 to
85 C. It has no trim and no logic.

```
                  Rin 3k               Rf 20k || Cf 7.3 pF
 inp --[2k src]--/\/\--+----------------/\/\--||---------------+
                       |                                       |
 inn --[2k src]--/\/\--|----+-----------/\/\--||----------+    |
                       |    |                             |    |
                     sump sumn                          outn outp
                       |    |                             ^    ^
        +--------------v----v-----------------------------+----+----------+
        | stage1 p: main in=sump, corr in=cmfb -> ap -> stage2 p -> outn  |
        | stage1 n: main in=sumn, corr in=cmfb -> an -> stage2 n -> outp  |
        |   main pairs fed from the shared sources sp (vbp) and sn (vbn)  |
        |   Miller Rz-Cc around each stage2                               |
        | cmfb: R0||C0 from outn, outp -> mid -> INV12 (R2-C2) -> cmfb    |
        | bias: 10 uA at ibias -> vbp, vbn (sources), vcp, vcn (cascodes) |
        +-----------------------------------------------------------------+
```

Each feedback half returns from the output of its own letter (Rf and Cf from outp to sump and from
outn to sumn). The core half with its input at sump is non-inverting, so it drives outn, and outp
is the inverted output of inp. At low frequency vod = outp - outn = -4 vid, where vid is the
mixer's differential voltage ahead of its 2 kOhm (srcp - srcn in the benches), as the dc bench
measures it.

The stage1 main devices take their current from P and N half sources that the bias sets, about
11 to 15 uA a device over the locked corners (*Stage1 currents*, `make currents`), and the two
halves share those sources. This keeps the main pair in weak
to moderate inversion with 160 um2 of PMOS gate against flicker noise, and holds the pair's
common-mode gain to that of its sources. Why the design went this way is in *Stage1 trade study*.

## Blocks

| Block | File | Ports |
|---|---|---|
| Replica bias | circuit/okeba_bias.spice | vdd vss ibias vbp vbn vcp vcn |
| Cascode inverter (x2) | circuit/okeba_stage1.spice | vdd vss in corr vbp vbn vcp vcn sp sn out |
| Output inverter (x2) | circuit/okeba_stage2.spice | vdd vss in out |
| CMFB detector and INV12 | circuit/okeba_cmfb.spice | vdd vss senp senn cmfb |
| Feedback network of both halves | circuit/okeba_fbnet.spice | inp inn sump sumn fbp fbn vss |
| OTA core | circuit/okeba_core.spice | vdd vss sump sumn vbp vbn vcp vcn outp outn senp senn |
| Stage | circuit/okeba.spice | vdd vss ibias inp inn outp outn |

The pins of the stage:

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and every NMOS bulk |
| ibias | input | 10 uA reference current into the bias, from vdd |
| inp, inn | input | differential input vid from the mixer through its 2 kOhm, common mode VDD/2 |
| outp, outn | output | differential output, vod = outp - outn = -4 vid at low frequency (outp is the inverted output of inp), common mode VDD/2, into 2 pF and the ADC driver |

The level files okeba_core and okeba only place the leaves. Every leaf is drawn, so the wiring
inside each comes from its extraction, and the nets between the leaves carry no estimated wire
loads: they are drawn in the assembly of the pair (okeba_iq), whose own configuration judges the
chain on the whole extraction (see Layout). The core keeps its sense pins apart from its outputs
so that the loop bench can break both the differential and the common-mode loop at the outputs. In
okeba the core's port outp drives the stage's outn (with senp on it) and the port outn drives outp.
bench/loop.sp names its probe nets after the core's ports, so its outp_l is the stage's outn, while
bench/icmr.sp names them after the stage's pins.

## I/Q pair

A channel is the stage followed by a second-order multiple-feedback (Rauch) low-pass biquad on a
second copy of the OTA core. The stage's real pole and the biquad's complex pair make a
third-order Butterworth response with its -3 dB frequency near 1 MHz. The I and Q channels are
identical and share only the bias, its 10 uA reference and the supply, because two references
would put their mismatch into the I/Q phase through the OTAs' GBW.

```
            stage (gain -4)                        biquad (H(0) = -1, Q near 1)
 ip --[2k]-- Rin --+-- Rf || Cf --+           R1     X      R3          C2
 in --[2k]-- Rin --+--   ...    --+  midp --/\/\--+--/\/\--+-- bsum --||--+
                   |              |  midn           |         |             |
               [ core A ] --------+             C1 (X to X) [ core B ] ------+--> oip, oin
                   ^                            R2 from X to the crossed output    2 pF, ADC driver
                   |
 ibias --> okeba_bias (one for the pair) --> vbp vbn vcp vcn --> cores A and B of I and of Q
```

Per half, R1 runs from the stage's output to X, R3 from X to the biquad's summing node, R2 from X
to the crossed output and C2 from the summing node to the crossed output. C1 lies between the two
X nodes. R1 = R2 = R3 gives H(0) = -1, so the channel is non-inverting with a gain of 4: oip - oin
= +4 (ip - in) at low frequency. Every resistor is a chain of the stage's 1 kOhm rppd units and
every capacitor a count of equal cap_cmim units, so the biquad's f0 moves with the stage's pole
over the corners. circuit/okeba_mfb.py types out circuit/okeba_mfb.spice from the unit counts,
with the reason for each count.

| Block | File | Ports |
|---|---|---|
| Biquad network | circuit/okeba_mfb.spice (from circuit/okeba_mfb.py) | inp inn sump sumn outp outn vss |
| Channel | circuit/okeba_channel.spice | vdd vss vbp vbn vcp vcn inp inn outp outn |
| I/Q pair | circuit/okeba_iq.spice | vdd vss ibias ip in qp qn oip oin oqp oqn |

The pins of the pair:

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and every NMOS bulk |
| ibias | input | 10 uA reference current for both channels, from vdd |
| ip, in | input | I channel's differential input from the mixer through its 2 kOhm, common mode VDD/2 |
| qp, qn | input | Q channel's differential input, as ip and in |
| oip, oin | output | I channel's output, oip - oin = +4 (ip - in) at low frequency, common mode VDD/2, into 2 pF and the ADC driver |
| oqp, oqn | output | Q channel's output, as oip and oin |

The channel and the pair are levels that place the leaves, and every leaf is simulated as
extracted. The nets between the leaves are drawn in the assembly alone (see Layout).

Every row of the pair is met at the five locked corners in `make signoff` at fcea932, with every
leaf extracted; the results block below lists them with the stage's rows. The figures nearest
their limits:

| Row | Limit | Worst | Where |
|---|---|---|---|
| chain -3 dB frequency | 0.75 to 1.3 MHz | 0.787 MHz (1.201 at the other end) | ss_hot |
| chain peaking | at most 0.5 dB | 0.025 dB | ff_cold |
| chain attenuation at 3 f3db | at least 26 dB | 28.4 dB | ss_cold |
| chain noise at 100 kHz | at most 32 nV/rtHz | 29.8 nV/rtHz | ff_hot |
| loop phase margin in the chain | at least 55 deg | 62.5 deg (stage DM) | ss_cold |
| loop gain margin in the chain | at least 10 dB | 12.0 dB (stage CM) | ff_cold |
| least abs(1 + T) in the chain | at least 0.5 | 0.70 (stage CM) | ff_cold |
| image rejection, 30 samples | at least 40 dB | 47.6 dB (median 56.4) | tt sample 26 |
| pair current | at most 1.4 mA at tt | 1.199 mA (2.364 at ff_cold) | tt |
| chain start-up, ramp, rails and release | at most 10 us | 1.06 us | ss_hot |

The crosstalk from the I input to the Q output, with the Q input at VDD/2 through its sources, is
-156 to -117 dB at 100 kHz and -136 to -109 dB at 1 MHz over the 30 samples, and -194 to -170 dB
and -125 to -118 dB on the drawn pair at the five corners without mismatch. The model rows agree
within 2.35% on the biquad's loop crossover and 0.07% on the chain's -3 dB frequency. The stage's
outputs carry CL in the chain, 1.8 pF between them, for their DM gain margin at ff_cold
(*Design failures*, Stage gain margin in the chain at ff_cold). `make chain-crossings` runs the
chain's benches at the crossing corners into doc/chain_crossings.md (at 13908ce): the CM gain
margins at ff_wcs_cold (7.5 dB for the stage's OTA and 8.0 dB for the biquad's) and the noise with
the reference at 5 uA (32.4 nV/rtHz at ss_hot, 36.0 at ff_hot) miss there and are on the pending
list. The rppd units were chosen after their mismatch against area was measured (`make
rppd-mismatch`, doc/rppd_mismatch.rst).

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure that a bench measures at
each locked corner (tt, ss_cold, ss_hot, ff_cold, ff_hot), the rejection, swing, offset and noise
of the stage at every corner, the largest supply current, the model's fitted parameters, the
plots, the operating range from the crossing corners, and the area and wiring of every drawn
block. `make datasheet` writes it and the table below from the runs of `make signoff`:

- `signoff run signoff/okeba.toml`, every row of the specification and the project with every
  leaf as extracted (capacitance only), and 30 fixed-seed mismatch samples at tt (and at every
  corner for the offset);
- `signoff run signoff/okeba_schematic.toml`, the rows that the specification sets on the
  schematic (offset, output common mode, noise and supply current), with every cell from its
  schematic and the same limits;
- the runs of the leaves' and the pair's own configurations, for their area, wiring capacitance
  and the pair's drawn response.

Each figure is marked with the netlist that signoff simulated for it, as read from the run folder:
*extracted*, *schematic* or *model*.

<!-- results: generated by okeba/datasheet.py (make datasheet) -->

From `signoff run signoff/okeba.toml` at commit fcea932, which ended SIGNOFF PASS and `signoff run
signoff/okeba_schematic.toml` at commit fcea932, which ended SIGNOFF PASS. The datasheet holds the
figure of every row at each corner.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| pm_dm | at least 55 deg | 68.377 deg (84.292 at the other end) | ss_cold | extracted | met |
| pm_cm | at least 55 deg | 63.654 deg (88.778 at the other end) | ss_cold | extracted | met |
| offset_sigma | at most 2 mV | 0.49499 mV | tt, sigma of 30 samples | extracted | met |
| offset_sigma | at most 2 mV | 0.54797 mV | tt, sigma of 30 samples | schematic | met |
| offset_sigma_stretch | at most 1 mV | 0.49499 mV | tt, sigma of 30 samples | extracted | met (stretch) |
| output_cm | -40 to 40 mV | 9.6794 mV (-0.29989 at the other end) | ff_hot | extracted | met |
| output_cm | -40 to 40 mV | 9.1655 mV (-0.74795 at the other end) | ff_hot | schematic | met |
| output_cm_mismatch | -40 to 40 mV | -2.67 mV (2.6076 at the other end) | tt sample 3 | extracted | met |
| output_cm_mismatch | -40 to 40 mV | -3.8555 mV (2.8091 at the other end) | tt sample 16 | schematic | met |
| f3db | 0.75 to 1.3 MHz | 0.79173 MHz (1.2307 at the other end) | ss_hot | extracted | met |
| ota_dc_gain | at least 50 dB | 70.99 dB (83.071 at the other end) | ff_hot | extracted | met |
| gain_typical | 11.5 to 12.5 dB | 11.973 dB | tt | extracted | met |
| gain | 11 to 13 dB | 11.627 dB (12.268 at the other end) | ff_cold | extracted | met |
| hd3 | at most -60 dBc | -101.63 dBc | tt | extracted | met (stretch) |
| noise | at most 32 nV/rtHz | 24.503 nV/rtHz (17.843 at the other end) | ff_hot | extracted | met |
| noise | at most 32 nV/rtHz | 24.27 nV/rtHz (17.833 at the other end) | ff_hot | schematic | met |
| supply_current | at most 350 uA | 326.62 uA | tt | extracted | met |
| supply_current | at most 350 uA | 325.02 uA | tt | schematic | met |
| startup | at most 10 us | 0.98586 us (0.92164 at the other end) | ss_cold | extracted | met |
| model_f3db | at most 5 % | 0.10281 % (0.020982 at the other end) | ff_cold | model | met |
| gain_margin_dm (project) | at least 10 dB | 12.986 dB (23.071 at the other end) | ff_cold | extracted | met |
| gain_margin_cm (project) | at least 10 dB | 14.225 dB (23.606 at the other end) | ff_cold | extracted | met |
| return_dm (project) | at least 0.5 | 0.73325 (0.81916 at the other end) | ff_cold | extracted | met |
| return_cm (project) | at least 0.5 | 0.75149 (0.86745 at the other end) | ff_cold | extracted | met |
| pm_dm_source_cm (project) | at least 55 deg | 68.108 deg (84.288 at the other end) | ss_cold cm_offset=-0.05 | extracted | met |
| pm_cm_source_cm (project) | at least 55 deg | 60.265 deg (88.829 at the other end) | ss_cold cm_offset=0.05 | extracted | met |
| pm_dm_source_cm_goal (project) | at least 55 deg | 69.174 deg (84.407 at the other end) | ss_cold cm_offset=-0.15 | extracted | met (stretch) |
| pm_cm_source_cm_goal (project) | at least 55 deg | 59.447 deg (89.161 at the other end) | ss_cold cm_offset=0.15 | extracted | met (stretch) |
| startup_low (project) | at most 10 us | 0.032728 us (0.011067 at the other end) | tt | extracted | met |
| startup_high (project) | at most 10 us | 0.17944 us (0.059071 at the other end) | ss_hot | extracted | met |
| input_cm_range (project) | at least 50 mV | 150 mV | tt | extracted | met |
| input_cm_range_goal (project) | at least 150 mV | 150 mV | tt | extracted | met (stretch) |
| chain_startup (project) | at most 10 us | 1.0622 us (0.92887 at the other end) | ss_hot | extracted | met |
| chain_startup_low (project) | at most 10 us | 0.14385 us (0.045036 at the other end) | ss_hot | extracted | met |
| chain_startup_high (project) | at most 10 us | 0.27483 us (0.042398 at the other end) | ss_hot | extracted | met |
| chain_startup_release (project) | at most 10 us | 0.80166 us (0.34351 at the other end) | ss_cold | extracted | met |
| chain_pm_dm_stage (project) | at least 55 deg | 62.533 deg (79.823 at the other end) | ss_cold | extracted | met |
| chain_gain_margin_dm_stage (project) | at least 10 dB | 14.552 dB (24.57 at the other end) | ff_cold | extracted | met |
| chain_return_dm_stage (project) | at least 0.5 | 0.74472 (0.8131 at the other end) | ss_cold | extracted | met |
| chain_pm_cm_stage (project) | at least 55 deg | 72.18 deg (103.87 at the other end) | ss_cold | extracted | met |
| chain_gain_margin_cm_stage (project) | at least 10 dB | 11.999 dB (26.102 at the other end) | ff_cold | extracted | met |
| chain_return_cm_stage (project) | at least 0.5 | 0.70056 (0.89129 at the other end) | ff_cold | extracted | met |
| chain_pm_dm_biquad (project) | at least 55 deg | 67.731 deg (86.327 at the other end) | ss_cold | extracted | met |
| chain_gain_margin_dm_biquad (project) | at least 10 dB | 13.282 dB (22.832 at the other end) | ff_cold | extracted | met |
| chain_return_dm_biquad (project) | at least 0.5 | 0.74331 (0.82325 at the other end) | ff_cold | extracted | met |
| chain_pm_cm_biquad (project) | at least 55 deg | 66.351 deg (88.932 at the other end) | ss_cold | extracted | met |
| chain_gain_margin_cm_biquad (project) | at least 10 dB | 12.748 dB (22.585 at the other end) | ff_cold | extracted | met |
| chain_return_cm_biquad (project) | at least 0.5 | 0.7178 (0.84662 at the other end) | ff_cold | extracted | met |
| pair_output_cm (project) | -40 to 40 mV | 9.7076 mV (-0.30166 at the other end) | ff_hot | extracted | met |
| pair_output_cm_mismatch (project) | -40 to 40 mV | -3.4932 mV (2.9626 at the other end) | tt sample 26 | extracted | met |
| pair_current (project) | at most 1.4 mA | 1.1992 mA | tt | extracted | met |
| pair_irr (project) | at least 40 dB | 47.607 dB (74.87 at the other end) | tt sample 26 | extracted | met |
| chain_hd3 (project) | at most -60 dBc | -97.443 dBc | tt | extracted | met (stretch) |
| chain_gain (project) | 11 to 13 dB | 11.654 dB (12.331 at the other end) | ff_cold | extracted | met |
| chain_f3db (project) | 0.75 to 1.3 MHz | 0.7871 MHz (1.2008 at the other end) | ss_hot | extracted | met |
| chain_peaking (project) | at most 0.5 dB | 0.024676 dB (0.011338 at the other end) | ff_cold | extracted | met |
| chain_attenuation (project) | at least 26 dB | 28.437 dB (28.656 at the other end) | ss_cold | extracted | met |
| chain_noise (project) | at most 32 nV/rtHz | 29.811 nV/rtHz (22.28 at the other end) | ff_hot | extracted | met |
| psrr_cm_100k (project) | at least 15 dB | 17.297 dB (18.303 at the other end) | ff_hot | extracted | met |
| psrr_cm_1m (project) | at least 12 dB | 14.819 dB (16.056 at the other end) | ss_hot | extracted | met |
| psrr_dm_100k (project) | at least 45 dB | 54.078 dB (84.447 at the other end) | tt sample 11 | extracted | met |
| psrr_dm_1m (project) | at least 45 dB | 54.207 dB (76.588 at the other end) | tt sample 11 | extracted | met |
| cmrr_100k (project) | at least 45 dB | 52.203 dB (82.366 at the other end) | tt sample 15 | extracted | met |
| cmrr_1m (project) | at least 45 dB | 49.858 dB (75.617 at the other end) | tt sample 15 | extracted | met |
| swing_hd3 (project) | at least 1.75 Vppd | 1.9359 Vppd (2.51 at the other end) | ss_hot | extracted | met |
| swing_p1db (project) | at least 2 Vppd | 2.1886 Vppd (2.7774 at the other end) | ss_hot | extracted | met |
| offset_sigma_corners (project) | at most 2 mV | 0.60455 mV (0.42446 at the other end) | ff_cold, sigma of 30 samples | extracted | met |
| model_closed_loop_f3db (project) | 0.75 to 1.3 MHz | 0.79192 MHz (1.2295 at the other end) | ss_hot | model | met |
| model_chain_crossover (project) | at most 10 % | 2.3464 % (0.73924 at the other end) | ss_cold | model | met |
| model_chain_f3db (project) | at most 5 % | 0.068299 % (0.0095409 at the other end) | ff_cold | model | met |

The specification limits the supply current at tt only. Over the locked corners the largest supply
current is 620.1 uA at ff_cold (extracted) and 617.6 uA at ff_cold (schematic), and the supply must
be sized for it.

<!-- end of results -->

The items still open are listed in `signoff/pending`, which CI prints. Three crossing cases of the
stage outside CI miss a row (`make crossings` at 8bfb9a0, extracted core), and the chain's two are
given in the pair's section above:

- ss_bcs_cold and ss_bcs_hot, slow transistors with fast passives, where pm_cm falls to 51.6 deg
  with the source common mode 50 mV off VDD/2 and the icmr bench finds less than 50 mV of range;
- ff_wcs_cold, fast transistors with slow passives, where the CM gain margin is 9.3 dB;
- the reference at 5 uA at ss_hot, where f3db is 0.722 MHz.

The drawn core's own configuration, `signoff run signoff/okeba_core.toml`, ends SIGNOFF PASS.

The icmr bench steps the source common mode from -150 to +150 mV around VDD/2 in steps of 25 mV.
It counts an offset towards the input common-mode range only where that offset and every offset
nearer VDD/2 meet all of these:

- the stage settles after the supply ramp from 0 V
- the gain is inverting and within 1 dB of the gain at VDD/2
- the output common mode is within 40 mV of VDD/2
- pm_dm and pm_cm are both at least 55 deg

It judges no other row. The range is at least 150 mV each side at every locked corner, the end of
the sweep (row input_cm_range of `signoff run signoff/okeba.toml` at d83e4dc, extracted core).

Each loop is judged by its phase margin, its gain margin and its least abs(1 + T). The gain margin
is how far abs(T) lies below 0 dB where the phase reaches -180 deg, and where the phase turns back
before -180 deg it is read at the phase's nearest point. A least abs(1 + T) of 0.5 allows at most
6 dB of closed-loop peaking. With the source common mode swept from -150 to +150 mV in steps of
50 mV, the loop bench gives at every locked corner:

| Loop | Least phase margin | Least gain margin | Least abs(1 + T) |
|---|---|---|---|
| DM | 69.6 deg (ss_cold, -50 mV) | 11.8 dB (ff_cold, +150 mV) | 0.71 (ff_cold, +150 mV) |
| CM | 57.3 deg (ss_cold, +100 mV) | 14.2 dB (ff_cold, 0 mV) | 0.75 (ff_cold, 0 mV) |

These come from the loop runs of `make signoff` at d83e4dc for 0, 50 and 150 mV each side, and
`signoff sim signoff/okeba.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
cm_offset=-0.1,0.1` at d83e4dc for 100 mV (extracted core).

The margins that the design carried into the drawing were phase margins of 60 deg, f3db 3% inside
the window, noise of 30 nV/rtHz, offset sigma of 1.4 mV and 330 uA. The extracted core keeps all
of them at VDD/2 and with the source common mode 50 mV off it. pm_cm at ss_cold is 57.3 deg with
the source common mode 100 mV above VDD/2 and 59.7 deg at 150 mV below. The runs outside CI, at sf, fs, the mixed process and passive corners, ff at 1.08 V,
the reference at 5 uA at every locked corner and at 15 uA at tt, the output common mode at sf and
fs with mismatch, and a 1 Vppd overload burst, are in *Crossing corners* (`make crossings`).

## Layout

Every block is drawn. `make layout` runs one KLayout script a leaf, layout/okeba_core.py,
okeba_bias.py, okeba_fbnet.py and okeba_mfb.py, each of which places the kit's PCells (library
SG13_dev) one at a time and draws every wire as a rectangle at a computed position, with the
helpers of layout/draw.py. layout/okeba_iq.py then reads the four leaves, places them as the I/Q
pair and draws the joins between them, and writes its LEF. The GDS files and the LEF go to
build/layout/ and are not committed.

![Layout of the I/Q pair](doc/okeba_iq_layout.png)

Each channel is one row: the feedback network, the stage's core, the biquad network and the
biquad's core, with the I channel above the Q channel and the bias between them on the left.
Joins run in the gaps between the leaves on their own Metal3 tracks, the bias nets run as a bus
under each row, vdd and vss run on TopMetal2 rails along each row, and TopMetal1 columns at the
two edges join the rails and are the supply pins. The inputs and ibias leave on Metal4 at the left
edge and the outputs at the right edge. The layout note (*Layout*) gives each leaf's arrays and
matching, the area and wiring capacitance of every block with its run, and the assembly's own
results. *Wiring of the joins between the leaves* (`make wiring`) gives what the joins add to
each net between the leaves.

| Configuration | Judges |
|---|---|
| signoff/okeba_core.toml | DRC, LVS and extraction of the core, pm_dm at tt, ss_cold and ff_cold, the layout fault lvs_finger |
| signoff/okeba_bias.toml | DRC, LVS and extraction of the bias, the N half source current at tt within 5% of the schematic bias's |
| signoff/okeba_fbnet.toml | DRC, LVS and extraction of the feedback network, its ratio Rf/(Rin + 2 kOhm) at tt within 1% of 4, the layout fault rf_unit |
| signoff/okeba_mfb.toml | DRC, LVS and extraction of the biquad network, its Q against an ideal amplifier within 2% of the value its unit counts set |
| signoff/okeba_iq.toml | DRC, LVS and extraction of the pair, its LEF, and the chain's -3 dB frequency on the whole extraction at the five corners |

In signoff/okeba.toml each leaf is a cell with its layout, so every row of the stage and the pair
simulates the four extractions. Listing a parent there would hide its leaves' layouts, so the
assembly has its configuration alone.

![Layout of okeba_core](doc/okeba_core_layout.png)

The pictures are made by `make layout-png`. From the top, the core holds:

- the stage1 PMOS rows in one NWell, between two ntap1 strips;
- the stage1 NMOS rows, between two ptap1 strips;
- stage2 of both halves in one PMOS and one NMOS row, mirrored about the middle, each row with its
  INV12 device below it, and Rz and Cc of each half on its own side;
- R0P and R0N, mirrored about the middle, with C0P and C0N outside them;
- R2 and C2.

Each stage1 row is common-centroid about the middle and ends in a dummy finger on each side. A is
the half from sump and B the half from sumn, and the units right of the middle are mirrored.

| Row | Device | L (um) | Finger W (um) | Units a half | Order |
|---|---|---|---|---|---|
| P0 | XP0 | 1 | 5 | 2 of 4 fingers | ABBA |
| P1 | XP1 | 1 | 5 | 8 of 4 fingers | ABBA four times |
| P2 | XP2 | 2 | 1 | 2 of 1 finger | ABBA |
| P3 | XP3 | 0.5 | 5 | 8 of 4 fingers | ABBA four times |
| N3 | XN3 | 0.5 | 4 | 2 of 2 fingers | ABBA |
| N2 | XN2 | 2 | 0.25 | 2 of 1 finger | ABBA |
| N1 | XN1 | 3 | 4 | 3 of 1 finger | ABB, dummy, AAB |
| N0 | XN0 | 2 | 6.25 | 2 of 2 fingers | ABBA |

Notes on the drawing:

- A dummy has its gate, source and drain on the supply of its row, so LVS drops it.
- XP2 and XN2 are single fingers in the schematic and are drawn as two fingers of half the width
  for each half, so that they can take the ABBA order. LVS adds them up to the schematic width, but
  the extracted netlist simulates the narrower fingers, so their current can differ from that of
  the schematic device.
- XN12A and XN12B, the series NMOS of INV12, are one PCell of two fingers joined at its middle
  strip, which has no strap.
- R0P and R0N are 10 rhigh segments of 28 um in series, and R2 is 5 rppd segments of 10 um. LVS
  merges them into the schematic length.
- A supply strap runs between the straps of the two halves wherever they share a row, which keeps
  the coupling between ap and an at 1.6 fF.
- Every N+ area outside a well lies within 20 um of a ptap1 strip, and no line breaks the kit's
  spacing beside wide metal, both measured by `make rules` (layout/rules.py).

The core's own sign-off is `signoff run signoff/okeba_core.toml` (kind analog), with the planted
layout fault in which one XN1 finger of the sump half has its drain wired to the sumn half
(tests/faults/lvs_finger.patch), which LVS must catch.

The wiring capacitance of the main nets, each to all other nets, summed from the capacitors that
`signoff run signoff/okeba_core.toml` extracted at commit d83e4dc (652 fF in all):

| Net | Wiring (fF) |
|---|---|
| ap, an (stage2 inputs) | 53.8, 55.6 |
| sump, sumn | 73.5, 77.4 |
| sp, sn | 50.0, 17.5 |
| cmfb | 26.8 |
| outp, outn (inside the core) | 10.0, 9.9 |

## Verilog-A model and circuit faults

The behavioural view of the OTA is model/okeba_ota.va, a differential transconductor with DC gain,
a dominant pole, a second pole and a left-half-plane zero, an output resistance and an input
capacitance on each side, input offset, white and flicker input noise and an ideal common-mode hold
at VDD/2. `make model` compiles it with OpenVAF into build/model/. The model bench of
signoff/okeba.toml is a command, `python3 -m okeba.model`, that runs at each corner:

1. the extracted core in the extracted bias and feedback network, with the bench source and loads
   and 0 V probes at the core's ports (bench/model/core.sp). The model bench lists all four
   leaves, and the command splits the corner's netlist into the core (cells.spice) and the other
   leaves (leaves.spice), so that every run below uses the same extracted leaves: operating point, AC from 10 Hz to
   1 GHz, noise from 100 Hz to 10 MHz, and a second AC run with current driven into the outputs;
2. a fit to the two AC runs, solved at each frequency for the core's intrinsic gain, its output
   resistance and its input admittance. rout and cin are read where the intrinsic gain falls to
   the noise gain of 5, a0 is set so that the model's loaded low-frequency gain equals the
   transistors', fp1 gives the intrinsic gain at that point, and the zero and second pole come from a grid search up to the unity-gain frequency. The offset
   comes from the operating point;
3. the model in the same feedback network (bench/model/stage.sp), once with a silent OTA and once
   with 1 nV/rtHz of white input noise, which sets the OTA's share of the output noise at 1 kHz
   and 100 kHz and so its white noise and flicker corner;
4. the fitted model in the same network, whose closed-loop -3 dB frequency is compared with the
   extracted core's;
5. the channel (bench/model/chain.sp) with the extracted core and then with the fitted model in
   both OTA positions: the chain's -3 dB frequency and the biquad's DM loop crossover, with the
   loop broken at the biquad OTA's outputs.

It writes the fitted .model card to params.spice in its run folder and prints f3db_error_pct (the
specification's model_f3db row), the model's own -3 dB frequency (the project row
model_closed_loop_f3db, 0.75 to 1.3 MHz), the chain's errors (project rows model_chain_crossover,
within 10%, and model_chain_f3db, within 5%) and the fitted parameters. The chain's -3 dB frequency
alone is a weak test of the model, because the biquad's rise in Q with a lower GBW partly cancels
its fall in f0. The crossover moves with GBW directly, and a unit test shows that a model with its
GBW halved misses that row. The model runs also keep the long records for the datasheet: noise
from 100 Hz to 10 MHz and the closed loop from 10 Hz to 1 GHz.

The planted faults are patches that signoff applies to a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| cf_half, cf_half_model | tests/faults/cf_half.patch: each Cf is built from four of its eight units, in the schematic and in the drawn network | spec:f3db; spec:model_closed_loop_f3db |
| rz_short | tests/faults/rz_short.patch: a Metal5 bar across both Miller resistors of the drawn core | spec:pm_dm |
| c1_c2_swap | tests/faults/c1_c2_swap.patch: C1 and C2 of the biquad network swap their unit counts, which the schematic and the drawing both take | spec:chain_f3db |
| lvs_finger (okeba_core.toml) | tests/faults/lvs_finger.patch: one XN1 finger wired to the other half's drain | lvs |
| rf_unit (okeba_fbnet.toml) | tests/faults/rf_unit.patch: one Rf unit of the drawn array misconnected | lvs |

cf_half and c1_c2_swap change the schematic and the drawing together, so LVS still matches, and
rz_short, lvs_finger and rf_unit change the drawing alone. Each of them draws the layout again in
its copy (`build = "make layout"`).

## Set-up

The project needs these tools on PATH: `ngspice`, `klayout`, `openvaf`, `git`, `make`, `python3`
with its venv module, and `signoff`, the sign-off command of this machine. It was run with
ngspice-45, KLayout 0.30.8 and signoff 1.6c. `PDK_ROOT` must point at the folder that holds
ihp-sg13g2, which is /opt/pdk on this machine:

```
export PDK_ROOT=/opt/pdk
```

No Python package needs to be installed by hand. The first target that runs Python makes a venv
in `${XDG_CACHE_HOME:-$HOME/.cache}/okeba-venv` (or `OKEBA_VENV`) and installs requirements.txt
into it with pip, which needs access to PyPI once. The venv is kept outside the repository
because signoff copies the project tree for its fault runs. KLayout runs with its own settings
folder under build/, so an empty HOME works too.

## Use

```
make layout model   # build/layout/*.gds, build/layout/okeba_iq.lef and build/model/okeba_ota.osdi
make test           # the pytest cases of the measurement code
make sim            # every bench at tt, through signoff sim (CORNER=ss_cold for another corner, SIM_JOBS=8 for eight at once)
make rules          # LU.b and the wide-line spaces on every drawn leaf and the pair (GDS=path for another)
make signoff        # the sign-off run of each configuration in signoff/, with the commit noted in each run folder
make datasheet      # doc/datasheet.rst, its plots and the README results from those runs
```

`make sim` and `make signoff` draw the layout and compile the model first. `make sim` puts the
venv first on PATH for the post scripts, which call python3 by name, and runs the benches dc, ac,
noise, loop, tran, startup, icmr and model, then the pair's chain_startup, chain_ac, chain_noise,
chain_loop, chain_tran, pair_dc and pair_irr, then the datasheet's rejection and swing. By default
it runs one bench at a time on every core; `make sim SIM_JOBS=8` runs eight benches at once, each
on one core, as `.ci/run` does with one a core. The logs are printed in the order above once every
bench has ended. At --samples 0 the two channels of pair_irr are identical, so its image rejection
is numerical noise near 200 dB there. It carries on past a bench that fails or misses a row, lists
those benches with their misses at the end and then exits non-zero.

`make test` holds two listed misses, marked as expected failures: the model fit's known answer for
a zero that nearly cancels its pole (33 and 38 MHz) and for no zero at all. The grid lands on
another pair of about the same ratio there, and a separate test shows that the fitted response
stays within 2% of the true one over the fit's band.
The log of each bench is kept in build/sim/CORNER/.

`make signoff` runs `signoff run` on every configuration in signoff/ (okeba, okeba_bias,
okeba_core, okeba_fbnet, okeba_iq, okeba_mfb and okeba_schematic, in that order), and writes the
commit into each run folder
(build/signoff/NAME/commit). A configuration that fails does not stop the next one, and the target
exits non-zero if any run failed. `JOBS` sets the cores of each run, for example
`make signoff JOBS=4` (passed to `signoff run -j`). Without it signoff takes every core of the
machine. The last line of each run is its verdict, and only SIGNOFF PASS is signed off.

`make datasheet` reads those run folders and stops with an error that asks for
`make signoff` when a run is missing. It takes two options:

| Option | Default | Effect |
|---|---|---|
| `DATASHEET_OUT` | doc | folder for datasheet.rst and its plots (in datasheet/) |
| `README` | README.md | README whose results block is rewritten, and `README=` leaves every README alone |

`.ci/run` runs `make layout`, `make model`, `make test`, `make sim`, `make rules`, then
`signoff run` on each configuration in signoff/, and last
`make datasheet DATASHEET_OUT=build/ci/datasheet README=` from those runs. It fails when
`make test`, `make sim`, `make rules` or `make datasheet` fails, or when a configuration ends
SIGNOFF FAIL or ERROR, and passes on OPEN.

The run times below were measured on this machine, which has 8 cores. The first group comes from
the tree between commits f5b10d7 and ac53aec, with other jobs on the machine (load average 4 to 6).
The second group comes from commits 281a010 to 9d3ecc4, after the icmr bench began to measure the
loop margins at each offset, which makes it the longest bench.

| Target | Wall time | Cores used |
|---|---|---|
| `make layout model` | 12 s for the four leaves and the pair at fcea932, 3 s for the core alone | 1 |
| `make test` | 38 s at fcea932 | up to 2 |
| `make rules` | 3 s for the four leaves and the pair at fcea932 | 1 |
| `make datasheet` | 4 s at fcea932 | 1 |
| `make ratio` | 6 s | 4 |
| `make noise-parts` | 2 s | 1 |
| `make sim` | 1 min 4 s with `SIM_JOBS=8` at 9d1b575 with every leaf drawn; before that 1 min 4 s at d29fce1, against 3 min 23 s at 5b71be0 | 8 with `SIM_JOBS=8`; up to 3 before (under `taskset -c 0-2`), one bench at a time |
| `make signoff JOBS=8` | 8 min 21 s for the seven runs at fcea932 with every leaf drawn, against 15 min 54 s at c470f18 before the large decks took KLU; 4 min 6 s for the three runs at d35b2e5 with the pair, 1 min 56 s at d83e4dc before it | 8 |
| `make chain-crossings` | 1 min 45 s at 13908ce | 6 runs at once |
| `make crossings` | 2 min 48 s at 8bfb9a0, against 11 min 2 s at bf52591 | 6 runs at once, and 2 cores for the mismatch rows |
| `.ci/run` on a clean clone, empty HOME | 9 min 4 s at 09a7630 (9 min 17 s at d6052c3) with every leaf and the pair drawn, seven configurations and the venv built from PyPI (13 min 20 s at 6af4457 with make sim one bench at a time); 6 min 56 s at 74d6f49 (6 min 41 s at bec0e1e) with the pair; 3 min 29 s at f5e42d0 before the pair, and 14 min 37 s at d31b066 before the steps were set | 8 |

The large decks solve with KLU (`.options klu`), and the two noise decks keep the default solver,
because KLU breaks .noise. At 0d23c19 KLU ran pair_dc at tt in 9.8 s against 47.9 s, and the
thirteen decks that took it gave the same figures at ss_cold to numerical noise (the largest
change was 0.001 dB of gain margin), from `signoff sim signoff/okeba.toml BENCH --corner ss_cold
--samples 0 -j 1` with and without the option. Each transient steps only as finely as its figures need. Without TMAX, ngspice caps the step at
TSTEP, so a 5 ns TSTEP held the whole run to 5 ns steps. The benches also give the operating point
hints at the settled values of the locked corners. The loop bench gives them on the core's ports
only, because its row's layout fault leaves the core's inner nets without names, so its .op still
falls back to a transient op at ss_cold with the source common mode 25 to 75 mV above VDD/2 and at
ss_hot with it 100 or 125 mV below or 150 mV above. There the fallback reaches the point of the
direct .op to 0.1 mV (an .op sweep of the loop deck at 5b71be0 over the five corners and 13
offsets, with and without the inner hints), and signoff notes the fallback for the loop bench.
Every other bench's .op converges directly (`make signoff` at d83e4dc). The table gives the run time of one bench at one corner on one core
(`signoff sim signoff/okeba.toml BENCH --corner C --samples 0 -j 1`, extracted core), at d29fce1
and at 5b71be0, before the steps were set.

| Bench | Longest step | What sets it | tt | ss_cold | tt, ss_cold at 5b71be0 |
|---|---|---|---|---|---|
| dc | 100 ns | means over settled 1 us windows | 3.5 s | 3.5 s | 14.0 s, 18.1 s |
| icmr | 100 ns | settled start-up and settled levels either side of the step | 30.1 s | 35.1 s | 120.7 s, 157.6 s |
| startup | 100 ns | settling times to about 1 ns | 6.1 s | 6.4 s | 15.6 s, 15.5 s |
| tran | 20 ns | HD3 near -100 dBc within 0.01 dB | 7.8 s | 8.6 s | 29.1 s, 34.2 s |
| loop, five offsets | no transient | | 8.4 s | 8.4 s | 27.7 s, 63.2 s |
| overload (`design/crossings.toml`) | 10 ns | recovery into a 0.25 mV band | 20.0 s | 19.1 s | 38 s, 53.1 s |

With the new steps every figure of dc, icmr, startup, tran, loop, noise, ac and the model agrees
with the 5 ns runs to within 0.3% of its margin to the limit, at tt and ss_cold and for tran also at
ff_hot (the same runs at d29fce1 and 5b71be0). The 30 mismatch samples of the dc bench at tt take 23 s on 3 cores
(`signoff sim signoff/okeba.toml dc --corner tt --samples 30 -j 3` at d29fce1), against 219 s at
5b71be0.

The design runs behind the notes are also in the Makefile:

| Target | Writes | What it runs |
|---|---|---|
| `make ratio` | doc/inverter_ratio.md, doc/inverter_trip.md | single inverters over L and corner |
| `make noise-parts` | doc/noise_parts.md | per-device noise at 100 kHz at ss_cold and ff_hot (schematic) |
| `make trade` | doc/trade_study.md | noise, unity-gain frequency, loop margins, supply current, Vds - Vdsat of every stacked stage1 device, input common-mode range and start-up at tt, ss_cold, ss_hot and ff_hot (schematic) |
| `make correction` | doc/correction_drive.md | the current that the correction pair leaves at the stage1 outputs with cmfb at each end and the summing nodes from VDD/4 to 3VDD/4 at ss_cold (schematic) |
| `make currents` | doc/stage1_currents.md | the drain current of every stage1 device at each locked corner (schematic) |
| `make headroom` | doc/headroom.md | Vds - Vdsat, Vds, Vdsat and the drain current of every stage1, stage2 and bias device at each locked corner (schematic) |
| `make crossings` | doc/crossings.md | the benches at the corners of design/crossings.toml, which CI never runs, and the overload bench |
| `make chain-crossings` | doc/chain_crossings.md | the chain's loop, response, noise and start-up benches at the same corners |
| `make rppd-mismatch` | doc/rppd_mismatch.rst | 30 mismatch draws of rppd units at two widths and of cmim units, and the image rejection that the passives alone leave |
| `make wiring` | doc/wiring.md | the capacitance that the pair's joins add to each net between the leaves, from the extractions of `make signoff` |

`python3 design/trade_study.py --tree PATH` makes the trade table for another tree, and both
scripts fail when a figure cannot be measured.

The post scripts, the model command, the datasheet and the design scripts all read raw files with
the project's own reader (okeba/raw.py), so neither spicelib nor scipy is installed. matplotlib
draws the datasheet's plots, and klayout is installed from PyPI for layout/rules.py and its tests.

## Design notes

The datasheet is doc/datasheet.rst. The notes in doc/ are *Stage1 trade study*, *Operating point and choice of L*, *Error budget*,
*Design review* and *Design failures*. The generated tables are *Stage1 trade-study figures*,
*Device headroom*, *Crossing corners*, *Noise contributions*, *Inverter current ratio against L* and *Inverter trip
point against L*.
