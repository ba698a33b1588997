#!/usr/bin/env python3
"""Print what the stage1 correction devices can sink and source at ss_cold with cmfb 100 mV inside a rail."""
import os

from inverter_ratio import CORNERS, spice_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSIDE = 0.1          # cmfb from the rail
DRAIN = 0.35          # drain of each device from its own rail


def device_line(name):
    with open(os.path.join(ROOT, "circuit", "okeba_stage1.spice")) as handle:
        for line in handle:
            if line.split() and line.split()[0] == name:
                return " ".join(word for word in line.split(";")[0].split()[1:])
    raise RuntimeError(f"okeba_stage1 has no device {name}")


def main():
    corner = "ss_cold"
    vdd = CORNERS[corner][1]
    correction_p = device_line("XP2").split()
    correction_n = device_line("XN2").split()
    body = (f"vdd vdd 0 {vdd}\n"
            f"vgn gn 0 {vdd - INSIDE}\nvdn dn 0 {DRAIN}\n"
            f"xn dn gn 0 0 {' '.join(correction_n[4:])}\n"
            f"vgp gp 0 {INSIDE}\nvdp dp 0 {vdd - DRAIN}\n"
            f"xp dp gp vdd vdd {' '.join(correction_p[4:])}\n")
    point = spice_run(corner, body, ["i(vdn)", "i(vdp)"])
    sink, source = abs(point["i(vdn)"]), abs(point["i(vdp)"])
    print(f"At {corner} ({vdd} V), with cmfb {INSIDE * 1e3:.0f} mV inside a rail and {DRAIN} V "
          f"across each device, the correction NMOS sinks {sink * 1e6:.1f} uA and the correction "
          f"PMOS sources {source * 1e6:.1f} uA.")


if __name__ == "__main__":
    main()
