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
        |      main pairs fed from the shared sources sp (vbp) and sn (vbn)  |
        |      Miller Rz-Cc around each stage2                               |
        | cmfb: R0||C0 from senp, senn -> mid -> INV12 (R2-C2) -> cmfb       |
        | bias: 10 uA at ibias -> vbp, vbn (sources), vcp, vcn (cascodes)    |
        +--------------------------------------------------------------------+
```

The stage1 main devices take their current from P and N half sources that the bias sets, 12.5 uA
a device at every corner, and the two halves share those sources. This keeps the main pair in weak
to moderate inversion with 160 um2 of PMOS gate against flicker noise, and holds the pair's
common-mode gain to that of its sources. Why the design went this way is in *Stage1 trade study*.

## Blocks

| Block | File | Ports |
|---|---|---|
| Replica bias | circuit/okeba_bias.spice | vdd vss ibias vbp vbn vcp vcn |
| Cascode inverter (x2) | circuit/okeba_stage1.spice | vdd vss in corr vbp vbn vcp vcn sp sn out |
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

The figures come from `signoff run signoff/okeba.toml` at the commit that holds this file, over
the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and 30 fixed-seed mismatch samples
at tt. Every row simulates the drawn core as extracted (capacitance only) inside the schematic bias
and feedback network. signoff reports such a run as "on the schematic", because the bias and the
feedback network are schematic. The offset and noise rows are set on the schematic by the
specification and are shown here from the same run.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| pm_dm | at least 55 deg | 70.3 deg (up to 80.3) | ss_cold | extracted core | met |
| pm_cm | at least 55 deg | 68.5 deg (up to 105.5) | ss_cold | extracted core | met |
| offset_sigma | at most 2 mV | 0.51 mV | tt, 30 samples | extracted core | met |
| offset_sigma_stretch | at most 1 mV | 0.51 mV | tt, 30 samples | extracted core | stretch, met |
| output_cm | within 40 mV of VDD/2 | -5.9 mV | tt | extracted core | met |
| output_cm_mismatch | within 40 mV of VDD/2 | -10.1 mV | tt, sample 29 | extracted core | met |
| f3db | 0.75 to 1.3 MHz | 0.804 MHz (up to 1.239) | ss_hot | extracted core | met |
| ota_dc_gain | at least 50 dB | 70.4 dB | ff_hot | extracted core | met |
| gain_typical | 11.5 to 12.5 dB | 11.97 dB | tt | extracted core | met |
| gain | 11 to 13 dB | 11.63 dB (up to 12.27) | ff_cold | extracted core | met |
| hd3 | at most -60 dBc | -102.7 dBc | tt | extracted core | stretch, met |
| noise | at most 32 nV/rtHz | 25.1 nV/rtHz (18.0 at best) | ff_hot | extracted core | met |
| supply_current | at most 350 uA | 322.7 uA | tt | extracted core | met |
| startup | at most 10 us | 1.04 us | ss_cold | extracted core | met |
| startup_low (project) | at most 10 us | 0.14 us | ss_cold | extracted core | met |
| startup_high (project) | at most 10 us | 0.17 us | ss_hot | extracted core | met |
| input_cm_range (project) | at least 50 mV | 150 mV | every corner | extracted core | met |
| input_cm_range_goal (project) | at least 150 mV | 150 mV | every corner | extracted core | stretch, met |
| model_f3db | at most 5% | none | | | not built, pending |

The run ends **SIGNOFF OPEN**: model_f3db is the one open row. The parts not built yet (the
Verilog-A model, the two planted circuit faults, the datasheet and the biquad) and the one crossing
case that misses are listed in `signoff/pending`, which CI prints. The drawn core's own
configuration, `signoff run signoff/okeba_core.toml`, ends SIGNOFF PASS.

The margins that the design carried into the drawing were phase margins of 60 deg, f3db 3% inside
the window, noise of 30 nV/rtHz, offset sigma of 1.4 mV and 330 uA, and the extracted core keeps
all of them. The runs outside CI, at sf, fs, the mixed process and passive corners, ff at 1.08 V,
the reference at 5 and 15 uA and a 1 Vppd overload burst, are in *Crossing corners*
(`make crossings`, extracted core).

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
| N3 | XN3 | 0.5 | 4 | 2 of 2 fingers | ABBA |
| N2 | XN2 | 2 | 0.25 | 2 of 1 finger | ABBA |
| N1 | XN1 | 3 | 4 | 3 of 1 finger | ABB, dummy, AAB |
| N0 | XN0 | 2 | 6.25 | 2 of 2 fingers | ABBA |

Notes on the drawing:

- A dummy has its gate, source and drain on the supply of its row, so LVS drops it.
- XP2 and XN2 are single fingers in the schematic and are drawn as two fingers of half the width
  for each half, so that they can take the ABBA order. LVS adds them up to the schematic width, but
  the extracted netlist simulates the narrower fingers, which carry up to 9% more current than one
  finger of the full width at the same bias (a DC sweep at tt, made outside the project).
- R0P and R0N are 10 rhigh segments of 28 um in series, and R2 is 5 rppd segments of 10 um. LVS
  merges them into the schematic length.
- A supply strap runs between the straps of the two halves wherever they share a row, which keeps
  the coupling between ap and an at 1.6 fF.
- Every N+ area outside a well lies within 20 um of a ptap1 strip, and no line breaks the kit's
  spacing beside wide metal, both measured by `make rules` (layout/rules.py).

The sign-off of the drawing is `signoff run signoff/okeba_core.toml` (kind analog). It runs DRC,
LVS and the capacitance extraction, the pm_dm row on the extracted core at tt, ss_cold and ff_cold,
and the planted layout fault, in which one XN1 finger of the sump half has its drain wired to the
sumn half (tests/faults/lvs_finger.patch), which LVS must catch. Its run at the commit that holds
this file gives a core of 16024 um2 with 690 fF of wiring capacitance. In signoff/okeba.toml the
core is a cell with its layout, so every bench there simulates the extraction.

The wiring capacitance of the main nets, each to all other nets, summed from the capacitors that
the same extraction puts on each net:

| Net | Wiring (fF) |
|---|---|
| ap, an (stage2 inputs) | 52.8, 54.5 |
| sump, sumn | 73.4, 77.6 |
| sp, sn | 61.1, 17.5 |
| cmfb | 25.2 |
| outp, outn (inside the core) | 9.9, 9.8 |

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

`make test`, `make sim` and `make rules` first make a venv with the packages of requirements.txt in
`${XDG_CACHE_HOME:-$HOME/.cache}/okeba-venv` (or `OKEBA_VENV`), and make sim puts it first on
PATH for the post scripts, which call python3 by name. The venv is kept outside the repository
because signoff copies the project tree for its fault runs. `make sim` runs the benches dc, ac,
noise, loop, tran, startup and icmr one after another, carries on past a bench that fails or
misses a row, lists those benches with their misses at the end and then exits non-zero. The log
of each bench is kept in build/sim/CORNER/.

`make sim` and `make signoff` draw the core first. `make signoff` runs
`signoff run signoff/okeba.toml` over every corner and mismatch sample. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `.ci/run` runs `make layout`, `make test`,
`make sim`, `make rules` and then `signoff run` on each configuration in signoff/. It fails when
`make test`, `make sim` or `make rules` fails, or when a configuration ends SIGNOFF FAIL or ERROR,
and passes on OPEN.

The design runs behind the notes are also in the Makefile:

| Target | Writes | What it runs |
|---|---|---|
| `make ratio` | doc/inverter_ratio.md, doc/inverter_trip.md | single inverters over L and corner |
| `make noise-parts` | doc/noise_parts.md | per-device noise at 100 kHz at ss_cold and ff_hot (schematic) |
| `make trade` | doc/trade_study.md | noise, unity-gain frequency, loop margins, supply current, Vds - Vdsat of every stacked stage1 device, input common-mode range and start-up at tt, ss_cold, ss_hot and ff_hot (schematic), and the correction pair's drive at ss_cold |
| `make crossings` | doc/crossings.md | the benches at the corners of design/crossings.toml, which CI never runs, and the overload bench |

`python3 design/trade_study.py --tree PATH` makes the trade table for another tree, and both
scripts fail when a figure cannot be measured.

The benches read raw files with the project's own reader (okeba/raw.py), so neither spicelib nor
scipy is installed. Plots are not made yet, so matplotlib is not installed either. klayout is
installed from PyPI for layout/rules.py and its tests.

## Design notes

The notes in doc/ are *Stage1 trade study*, *Operating point and choice of L*, *Error budget*,
*Design review* and *Design failures*. The generated tables are *Stage1 trade-study figures*,
*Crossing corners*, *Noise contributions*, *Inverter current ratio against L* and *Inverter trip
point against L*.
