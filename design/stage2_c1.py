#!/usr/bin/env python3
"""Measure C1, the capacitance at a stage2 input node, at the stage's own operating point.

The whole stage is first solved at the corner. The stage1 and stage2 halves are then
run alone with every node held at that point (the shared source nodes too), and C1 is taken from the current into
the stage2 input at 1 MHz with the stage2 output held at AC ground, so the Miller
multiplication of Cc and Cgd is left out. One ngspice process with one thread a run.
"""
import argparse
import math
import os
import re
import sys

from inverter_ratio import simulate
from noise_parts import ROOT, bench_body, corner_header

PROBE = 1e6
NODES = ["xdut.sump", "xdut.xc.ap", "outp", "xdut.xc.cmfb", "xdut.vcp", "xdut.vcn", "xdut.vbp", "xdut.vbn",
         "xdut.xc.sp", "xdut.xc.sn"]


def operating_point(corner):
    body = bench_body("noise")
    vectors = [f"v({node})" for node in NODES]
    deck = (corner_header(corner, "stage2 input node") + body
            + f".control\nset num_threads=1\nset filetype=binary\nop\nwrite point.raw {' '.join(vectors)}\n"
            + ".endc\n.end\n")
    plot = simulate(deck, "point.raw", timeout=300)
    if plot.points != 1:
        raise RuntimeError(f"{corner}: {plot.plotname} of {plot.points} points where an operating point was expected")
    return {node: float(plot[f"v({node})"][0]) for node in NODES}


def input_capacitance(corner, point):
    # STAGE1 AND STAGE2 DEVICES OF ONE HALF
    # Stage2 is written out without its Rz-Cc branch so that only C1 is seen.
    with open(os.path.join(ROOT, "circuit", "okeba_stage2.spice")) as handle:
        devices = [line for line in handle if re.match(r"^X[PN]\s", line)]
    if len(devices) != 2:
        raise RuntimeError("expected the two inverter devices in okeba_stage2.spice")
    stage2 = "".join(re.sub(r"^(X[PN]) out in ", r"\1_2 out2 ap ", line.split(";")[0]) + "\n"
                     for line in devices)
    deck = (corner_header(corner, "stage2 input node")
            + f"vdd vdd 0 {{vdd}}\n"
            + f"vin in 0 {point['xdut.sump']}\nvcorr corr 0 {point['xdut.xc.cmfb']}\n"
            + f"vcp vcp 0 {point['xdut.vcp']}\nvcn vcn 0 {point['xdut.vcn']}\n"
            + f"vbp vbp 0 {point['xdut.vbp']}\nvbn vbn 0 {point['xdut.vbn']}\n"
            + f"vsp sp 0 {point['xdut.xc.sp']}\nvsn sn 0 {point['xdut.xc.sn']}\n"
            + "xs1 vdd 0 in corr vbp vbn vcp vcn sp sn ap okeba_stage1\n"
            + stage2
            + f"vout out2 0 {point['outp']}\n"
            + f"vap drive 0 dc {point['xdut.xc.ap']} ac 1\nvsense drive ap 0\n"
            + ".control\nset num_threads=1\nset filetype=binary\n"
            + f"ac lin 1 {PROBE:g} {PROBE:g}\n"
            + "write c1.raw i(vsense)\n"
            + ".endc\n.end\n")
    plot = simulate(deck, "c1.raw", timeout=300)
    if not plot.complex or plot.points != 1:
        raise RuntimeError(f"{corner}: {plot.plotname} of {plot.points} points where one AC point was expected")
    return float(plot["i(vsense)"][0].imag / (2 * math.pi * plot["frequency"][0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args()
    print("| Corner | ap (V) | C1 (fF) |")
    print("|---|---|---|")
    for corner in args.corners:
        point = operating_point(corner)
        print(f"| {corner} | {point['xdut.xc.ap']:.3f} | {input_capacitance(corner, point) * 1e15:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
