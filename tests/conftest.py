import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run_deck(deck, folder, outputs=()):
    """Run an ngspice deck in batch mode with folder as the working directory."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in outputs:
        assert (Path(folder) / name).is_file(), f"{deck} did not write {name}"
    return result


def run_post(bench, folder):
    """Run the figure printer as the testbench flow does and parse its stdout."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "okeba.post", bench, "--dir", str(folder)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


STARTUP_FILES = ["startup.raw", "startup_low.raw", "startup_high.raw"]
ICMR_OFFSETS = range(-150, 151, 25)
ICMR_FILES = [f"icmr_{offset}.raw" for offset in ICMR_OFFSETS] + [
    f"loop_{mode}_{injection}_{offset}.raw"
    for offset in ICMR_OFFSETS for mode in ("dm", "cm") for injection in ("v", "i")]


@pytest.fixture(scope="session")
def amp_run(tmp_path_factory):
    """Run folder with every amplifier testbench run once on the ideal model."""
    folder = tmp_path_factory.mktemp("amp")
    for bench in ("dc", "ac", "noise", "tran"):
        run_deck(CASES / f"amp_{bench}.sp", folder, [f"{bench}.raw"])
    run_deck(CASES / "amp_startup.sp", folder, STARTUP_FILES)
    return folder


def run_with_params(deck, folder, outputs, **params):
    """Run a copy of a self-contained deck with some of its .param values changed."""
    text = Path(deck).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(^\.param .*?\b{name})=\S+", rf"\g<1>={value}", text,
                              flags=re.MULTILINE)
        assert count == 1, f"{deck} has no .param {name}"
    copy = Path(folder) / Path(deck).name
    copy.write_text(text)
    return run_deck(copy, folder, outputs)


@pytest.fixture(scope="session")
def icmr_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icmr")
    run_deck(CASES / "amp_icmr.sp", folder, ICMR_FILES)
    return folder


LOOP_FILES = ["loop_dm_v.raw", "loop_dm_i.raw", "loop_cm_v.raw", "loop_cm_i.raw"]


@pytest.fixture(scope="session")
def loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    run_deck(CASES / "loop_ideal.sp", folder, LOOP_FILES)
    return folder


@pytest.fixture(scope="session")
def divider_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    run_deck(CASES / "divider_noise.sp", folder, ["parts.raw"])
    return folder


@pytest.fixture(scope="session")
def rc_noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_noise")
    run_deck(CASES / "rc_noise.sp", folder, ["noise.raw"])
    return folder


@pytest.fixture(scope="session")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_deck(CASES / "rc_lowpass.sp", folder, ["rc_bin.raw", "rc_ascii.raw", "rc_tran.raw"])
    return folder


def write_tran_raw(path, time, vectors):
    """Write a real transient record as an ascii raw file in the form that ngspice writes."""
    names = ["time"] + list(vectors)
    lines = ["Title: written by the tests", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    kinds = ["time"] + ["voltage" if name.startswith("v(") else "current" for name in vectors]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    columns = [time] + list(vectors.values())
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n")
