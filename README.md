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
| Replica bias | circuit/okeba_bias.spice | vdd vss ibias vcp vcn |
| Cascode inverter (x2) | circuit/okeba_stage1.spice | vdd vss in corr vcp vcn out |
| Output inverter (x2) | circuit/okeba_stage2.spice | vdd vss in out |
| CMFB detector and INV12 | circuit/okeba_cmfb.spice | vdd vss senp senn cmfb |
| Feedback half (x2) | circuit/okeba_fbnet.spice | in sum fb |
| OTA core | circuit/okeba_core.spice | vdd vss sump sumn vcp vcn outp outn senp senn |
| Stage | circuit/okeba.spice | vdd vss ibias inp inn outp outn |

The level files okeba_core and okeba only place the leaves and carry the estimated wire loads.
The core keeps its sense pins apart from its outputs so that the loop bench can break both the
differential and the common-mode loop at the outputs.

## Results

Every figure below is schematic. It comes from `signoff run signoff/okeba.toml` at the commit
that holds this file, over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and 30
fixed-seed mismatch samples at tt. Nothing is extracted yet, and the Verilog-A model is not built.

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
yet (the Verilog-A model, the drawn core, the three planted faults, the runs outside CI, the
datasheet and the biquad) are listed in `signoff/pending`, which CI prints. The phase margins, the
-3 dB frequency and the OTA gain are binding on the extracted core, which is not drawn yet.

## Use

The project needs these tools on PATH: `ngspice`, `make`, `python3` with its venv module, and
`signoff`, the sign-off command of this machine. `PDK_ROOT` must point at the folder that holds
ihp-sg13g2.

```
make test           # the pytest cases of the measurement code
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

`make signoff` runs `signoff run signoff/okeba.toml` over every corner and mismatch sample. Its
last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` runs `make test`,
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
