"""Types out circuit/okeba_mfb.spice, the biquad network, from its unit counts."""
import sys

R_UNIT = "rppd w=2u l=7.47u b=0"
C_UNIT = "cap_cmim w=24.53u l=24.53u"  # the stage's Cf unit, 0.91 pF

# COUNTS AND THEIR REASONS
# Each reason is written beside the first unit of its group in the P half.
UNIT_REASON = "1 kOhm at twice the stage's width,\n* which lowers the unit's mismatch 2.3 times for the I/Q image rejection"
R1_UNITS = 15
R1_REASON = "15 kOhm, since the chain's noise at 100 kHz rises with R and is closest to its limit at ff_hot"
R2_UNITS = 15
R2_REASON = "equal to R1, so H(0) = -1 by count"
R3_UNITS = 15
R3_REASON = "equal to R1 and R2, so that Q = sqrt(2 C1 / C2) / 3"
C2_UNITS = 4
C2_REASON = "3.63 pF, which with C1 puts f0 near the stage's pole"
C1_UNITS = 17
C1_REASON = ("15.4 pF, one unit under Q = 1, because the OTA's finite GBW raises Q by about 4% "
             "and the chain then stays within 0.25 dB of a third-order Butterworth")
CL_UNITS = 2
CL_REASON = ("1.8 pF, the stage's differential load in place of the 2 pF and ADC driver of its own bench, "
             "which holds its DM gain margin above 10 dB at ff_cold")


def resistor(name, left, right, units, reason=None):
    lines = []
    for index in range(1, units + 1):
        start = left if index == 1 else f"{name.lower()}{index - 1}"
        end = right if index == units else f"{name.lower()}{index}"
        line = f"X{name}{index} {start} {end} vss {R_UNIT}"
        lines.append(f"{line}    ; {reason}" if reason and index == 1 else line)
    return lines


def capacitor(name, top, bottom, units, reason=None):
    lines = [f"X{name}{index} {top} {bottom} {C_UNIT}" for index in range(1, units + 1)]
    if reason:
        lines[0] += f"    ; {reason}"
    return lines


def half(side, source, x, summing, output, explained):
    lines = [f"* {side} HALF"]
    lines += resistor(f"R1{side}", source, x, R1_UNITS, explained and R1_REASON)
    lines += resistor(f"R3{side}", x, summing, R3_UNITS, explained and R3_REASON)
    lines += resistor(f"R2{side}", x, output, R2_UNITS, explained and R2_REASON)
    lines += capacitor(f"C2{side}", summing, output, C2_UNITS, explained and C2_REASON)
    return lines + [""]


def netlist():
    lines = [
        "* Multiple-feedback biquad network: two halves and the capacitor between their X nodes",
        "",
        "* Typed out by circuit/okeba_mfb.py from its unit counts. R1, R2 and R3 are strings of",
        f"* {R_UNIT.split(' ', 1)[1]} units, {UNIT_REASON}.",
        "* The kit's rppd has a substrate terminal, so vss is a port.",
        ".subckt okeba_mfb inp inn sump sumn outp outn vss",
        "",
    ]
    lines += half("P", "inp", "xp", "sump", "outp", True)
    lines += half("N", "inn", "xn", "sumn", "outn", False)
    lines += ["* C1 BETWEEN THE X NODES",
              "* The plates alternate, so each X node carries half the bottom-plate parasitic."]
    for index in range(1, C1_UNITS + 1):
        top, bottom = ("xp", "xn") if index % 2 else ("xn", "xp")
        line = f"XC1X{index} {top} {bottom} {C_UNIT}"
        lines.append(f"{line}    ; {C1_REASON}" if index == 1 else line)
    lines += ["", "* CL BETWEEN THE INPUTS"]
    for index in range(1, CL_UNITS + 1):
        top, bottom = ("inp", "inn") if index % 2 else ("inn", "inp")
        line = f"XCLX{index} {top} {bottom} {C_UNIT}"
        lines.append(f"{line}    ; {CL_REASON}" if index == 1 else line)
    lines += ["", ".ends okeba_mfb"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
