"""Types out circuit/okeba_mfb.spice, the biquad network, from its unit counts."""
import sys

R_UNIT = "rppd w=1u l=3.6u b=0"     # the stage's 1 kOhm unit
C_UNIT = "cap_cmim w=24.53u l=24.53u"  # the stage's Cf unit
R1_UNITS = 15
R2_UNITS = 15
R3_UNITS = 15
C2_UNITS = 4
C1_UNITS = 18


def resistor(name, left, right, units):
    lines = []
    for index in range(1, units + 1):
        start = left if index == 1 else f"{name.lower()}{index - 1}"
        end = right if index == units else f"{name.lower()}{index}"
        lines.append(f"X{name}{index} {start} {end} vss {R_UNIT}")
    return lines


def half(side, source, x, summing, output):
    lines = [f"* {side} HALF"]
    lines += resistor(f"R1{side}", source, x, R1_UNITS)
    lines += resistor(f"R3{side}", x, summing, R3_UNITS)
    lines += resistor(f"R2{side}", x, output, R2_UNITS)
    lines += [f"XC2{side}{index} {summing} {output} {C_UNIT}" for index in range(1, C2_UNITS + 1)]
    return lines + [""]


def netlist():
    lines = [
        "* Multiple-feedback biquad network: two halves and the capacitor between their X nodes",
        "",
        "* Typed out by circuit/okeba_mfb.py from its unit counts. R1 = R2 = R3 sets H(0) = -1 by",
        f"* count, {R1_UNITS} kOhm each. C2 is {C2_UNITS} Cf units and C1 {C1_UNITS}, so that"
        " C1 in differential terms",
        "* (twice C1) over C2 sets Q. The kit's rppd has a substrate terminal, so vss is a port.",
        ".subckt okeba_mfb inp inn sump sumn outp outn vss",
        "",
    ]
    lines += half("P", "inp", "xp", "sump", "outp")
    lines += half("N", "inn", "xn", "sumn", "outn")
    lines += ["* C1 BETWEEN THE X NODES",
              "* The plates alternate, so each X node carries half the bottom-plate parasitic."]
    for index in range(1, C1_UNITS + 1):
        top, bottom = ("xp", "xn") if index % 2 else ("xn", "xp")
        lines.append(f"XC1X{index} {top} {bottom} {C_UNIT}")
    lines += ["", ".ends okeba_mfb"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
