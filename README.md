# OKEBA

OKEBA is a fully differential baseband amplifier for the receive channel of a low-IF radio on IHP
SG13G2. It is an inverting active-RC stage with a gain of 4 (12 dB) and a first-order pole near
1 MHz, placed between the passive mixer and the ADC driver. The OTA is built from CMOS inverters
after the cascode-inverter OTA of Tanimoto, Yazawa and Haraguchi ("A Fully-Differential OTA Based
on CMOS Cascode Inverters Operating From 1-Volt Power Supply", sections 2.2 to 3.4). Every
transistor is sg13_lv with its bulk on its rail, and the stage runs from 1.08 to 1.32 V over -40 to
85 C. It has no trim and no logic.

```
            Rin 3k        Rf 20k || Cf            (crossed: outp feeds sumn, outn feeds sump)
 inp --[2k src]--/\/\--+--/\/\--||--+
                       |            |
                     sump          outn
                       |            ^
        +--------------v------------+----------------------+
        | stage1 p: main in=sump, corr in=cmfb -> ap -> stage2 p -> outp ---+--> senp
        | stage1 n: main in=sumn, corr in=cmfb -> an -> stage2 n -> outn ---+--> senn
        |      Miller Rz-Cc around each stage2                               |
        | cmfb: R0||C0 from senp, senn -> mid -> INV12 (R2-C2) -> cmfb       |
        | bias: 10 uA at ibias -> vcp, vcn (cascode gates of stage1)         |
        +--------------------------------------------------------------------+
```

## Blocks

| Block | File | Ports |
|---|---|---|
| Replica bias | circuit/okeba_bias.spice | vdd vss ibias vbp vbn vcp vcn |
| Cascode inverter (x2) | circuit/okeba_stage1.spice | vdd vss in corr vcp vcn out |
| Output inverter (x2) | circuit/okeba_stage2.spice | vdd vss in out |
| CMFB detector and INV12 | circuit/okeba_cmfb.spice | vdd vss senp senn cmfb |
| Feedback half (x2) | circuit/okeba_fbnet.spice | in sum fb |
| OTA core | circuit/okeba_core.spice | vdd vss sump sumn vbp vbn vcp vcn outp outn senp senn |
| Stage | circuit/okeba.spice | vdd vss ibias inp inn outp outn |

The level files okeba_core and okeba only place the leaves. The core is drawn, so its wiring comes
from extraction, and okeba carries the estimated wire loads of the nets between the bias, the core
and the feedback network. The core keeps its sense pins apart from its outputs so that the loop
bench can break both the differential and the common-mode loop at the outputs.

## Results

Every figure below is schematic. It comes from `signoff run signoff/okeba.toml` before the core
was drawn, over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and 30 fixed-seed
mismatch samples at tt, and it has not been run again since. The Verilog-A model is not built. The
figures of the extracted core are under Layout.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| pm_dm | at least 55 deg | 59.9 deg | ff_cold | met |
| pm_cm | at least 55 deg | 56.6 deg | ss_cold | met |
| offset_sigma | at most 2 mV | 1.82 mV | tt, 30 samples | met |
| offset_sigma_stretch | at most 1 mV | 1.82 mV | tt, 30 samples | stretch, missed, pending |
| output_cm | within 40 mV of VDD/2 | -13.4 mV | ff_hot | met |
| output_cm_mismatch | within 40 mV of VDD/2 | -16.1 mV | tt, sample 19 | met |
| f3db | 0.75 to 1.3 MHz | 0.766 MHz (up to 1.257) | ss_hot | met |
| ota_dc_gain | at least 50 dB | 58.8 dB | ff_hot | met |
| gain_typical | 11.5 to 12.5 dB | 11.97 dB | tt | met |
| gain | 11 to 13 dB | 11.62 dB (up to 12.26) | ff_hot | met |
| hd3 | at most -60 dBc | -101.7 dBc | tt | stretch, met |
| noise | at most 32 nV/rtHz | 59.7 nV/rtHz (41.6 at best) | ff_hot | unmet, pending |
| supply_current | at most 350 uA | 335.3 uA | tt | met |
| startup | at most 10 us | 0.97 us | ff_hot | met |
| model_f3db | within 5% | none | | not built, pending |

The run ends **SIGNOFF OPEN**. The open rows, the missed offset stretch goal and the parts not built
yet (the Verilog-A model, the two planted circuit faults, the runs outside CI, the datasheet and the
biquad) are listed in `signoff/pending`, which CI prints. The phase margins, the -3 dB frequency and
the OTA gain are binding on the extracted core.

## Layout

The OTA core is drawn, and the bias and the feedback network stay schematic. `make layout` runs
layout/okeba_core.py in KLayout, which places the kit's PCells (library SG13_dev) one at a time
and draws every wire as a rectangle at a computed position. It writes build/layout/okeba_core.gds,
which is not committed.

![Layout of okeba_core](doc/okeba_core_layout.png)

The picture is made by `make layout-png`. From the top, the core holds:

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
| P0 | XP0 | 2 | 5 | 4 of 4 fingers | ABBAABBA |
| P1 | XP1 | 1 | 5 | 8 of 4 fingers | ABBA four times |
| P2 | XP2 | 2 | 1 | 2 of 1 finger | ABBA |
| P3 | XP3 | 0.5 | 5 | 8 of 4 fingers | ABBA four times |
| N3 | XN3 | 0.5 | 4 | 2 of 1 finger | ABBA |
| N2 | XN2 | 2 | 0.25 | 2 of 1 finger | ABBA |
| N1 | XN1 | 3 | 4 | 3 of 1 finger | ABB, dummy, AAB |
| N0 | XN0 | 2 | 5 | 2 of 2 fingers | ABBA |

Notes on the drawing:

- A dummy has its gate, source and drain on the supply of its row, so LVS drops it.
- XP2 and XN2 are single fingers in the schematic and are drawn as two fingers of half the width
  for each half, so that they can take the ABBA order. LVS adds them up to the schematic width, but
  the extracted netlist simulates the narrower fingers, which carry up to 9% more current than one
  finger of the full width at the same bias (a DC sweep at tt).
- R0P and R0N are 16 rppd segments of 31.25 um in series, and R2 is 5 segments of 16 um. LVS merges
  them into the schematic length.
- A supply strap runs between the straps of the two halves wherever they share a row, which keeps
  the coupling between ap and an at 1.6 fF.
- Every N+ area outside a well lies within 14 um of a ptap1 strip.

The sign-off of the drawing is `signoff run signoff/okeba_core.toml` (kind analog). It runs DRC,
LVS and the capacitance extraction, the pm_dm row on the extracted core at tt, ss_cold and ff_cold,
and the planted layout fault, in which one XN1 finger of the sump half has its drain wired to the
sumn half (tests/faults/lvs_finger.patch), which LVS must catch. In signoff/okeba.toml the core
is a cell with its layout, so every bench there simulates the extraction.

The wiring capacitance of the main nets, each to all other nets, from the extraction:

| Net | Wiring (fF) |
|---|---|
| ap, an (stage2 inputs) | 51.6, 53.0 |
| sump, sumn | 73.4, 77.6 |
| sp | 61.1 |
| xpp, xpn (stage1 PMOS cascode sources) | 60.6, 63.4 |
| cmfb | 25.2 |
| mid | 29.0 |
| outp, outn (inside the core) | 9.9, 9.8 |

The binding rows on the extracted core, from `signoff sim signoff/okeba.toml loop --corner C
--samples 0` and the same with `ac`, one bench and corner at a time:

| Corner | pm_dm (deg) | pm_cm (deg) | f3db (MHz) | a0 (dB) |
|---|---|---|---|---|
| tt | 80.1 | 88.8 | 0.982 | 77.3 |
| ss_cold | 71.4 | 65.8 | 0.832 | 80.2 |
| ss_hot | 75.6 | 67.3 | 0.796 | 70.2 |
| ff_cold | 79.8 | 115.6 | 1.230 | 81.9 |
| ff_hot | 81.9 | 93.4 | 1.164 | 63.4 |

Every one of them is met (at least 55 deg, 0.75 to 1.3 MHz, at least 50 dB). Against the schematic
core without wire loads (the same commands with `--schematic`), extraction takes 0.5 to 1.0 deg off
pm_dm and up to 2.3 deg off pm_cm, and moves f3db by less than 0.1% and a0 by less than 0.4 dB.

## Use

The project needs these tools on PATH: `ngspice`, `klayout`, `make`, `python3` with its venv
module, and `signoff`, the sign-off command of this machine. `PDK_ROOT` must point at the folder
that holds ihp-sg13g2.

```
make test           # the pytest cases of the measurement code
make layout         # build/layout/okeba_core.gds from layout/okeba_core.py
make sim            # every bench at tt, through signoff sim (CORNER=ss_cold for another corner)
make rules          # LU.b and the wide-line spaces on build/layout/okeba_core.gds (GDS=path for another)
```

All three commands first make a venv with the packages of requirements.txt in
`${XDG_CACHE_HOME:-$HOME/.cache}/okeba-venv` (or `OKEBA_VENV`), and make sim puts it first on
PATH for the post scripts, which call python3 by name. The venv is kept outside the repository
because signoff copies the project tree for its fault runs. `make sim` runs the benches dc, ac,
noise, loop, tran, startup and icmr one after another, carries on past a bench that fails or
misses a row, lists those benches with their misses at the end and then exits non-zero. The log
of each bench is kept in build/sim/CORNER/.

`make sim` and `make signoff` draw the core first. `make signoff` runs
`signoff run signoff/okeba.toml` over every corner and mismatch sample. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `.ci/run` runs `make layout`, `make test`,
`make sim` and then `signoff run` on each configuration in signoff/. It fails on SIGNOFF FAIL and
passes on OPEN. A pending row can miss at tt, so the misses of `make sim` are only reported there.

The design runs behind the notes are also in the Makefile. `make ratio` sweeps single inverters
over L and corner, and `make noise-parts` lists the noise contributions at ss_cold and ff_hot.
`make trade` writes doc/trade_study.md, the table that compares stage1 directions: OTA and
source-referred noise, OTA unity-gain frequency, loop margins, supply current, the Vds - Vdsat
margin of every stacked stage1 device, input common-mode range and start-up, at tt, ss_cold,
ss_hot and ff_hot. `python3 design/trade_study.py --tree PATH` makes the same table for another
tree, and it fails when a figure cannot be measured.

The benches read raw files with the project's own reader (okeba/raw.py), so neither spicelib nor
scipy is installed. Plots are not made yet, so matplotlib is not installed either.

## Design notes

The notes in doc/ are *Operating point and choice of L*, *Error budget*, *Design review*,
*Design failures*, and the generated tables *Inverter current ratio against L*, *Inverter trip
point against L* and *Noise contributions*.
