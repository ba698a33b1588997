import math

import pytest

from conftest import CASES, run_post, run_with_params

TAU = 0.2e-6


def overload_figures(folder, **params):
    run_with_params(CASES / "amp_overload.sp", folder, ["overload.raw"], **params)
    return run_post("overload", folder)


# KNOWN ANSWERS
@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_recovery_time(tmp_path, tau):
    status, figures, errors = overload_figures(tmp_path, tau=f"{tau:g}")
    assert status == 0, errors
    assert list(figures) == ["t_recover_us", "vod_burst_pp_v", "vod_step_v"]
    assert figures["t_recover_us"] == pytest.approx(tau * math.log(1000) * 1e6, rel=0.02)
    assert figures["vod_burst_pp_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vod_step_v"] == pytest.approx(-0.25, rel=1e-3)


def test_non_inverting_step_fails(tmp_path):
    status, figures, errors = overload_figures(tmp_path, sign=-1)
    assert status != 0 and figures == {}
    assert "not inverting" in errors


def test_no_recovery_fails(tmp_path):
    # a time constant of 20 us leaves the output outside its band at the end
    status, figures, errors = overload_figures(tmp_path, tau="20u")
    assert status != 0 and figures == {}


# BROKEN RUNS
def test_broken_raw_file_fails(tmp_path):
    status, figures, errors = overload_figures(tmp_path)
    assert status == 0, errors
    blob = (tmp_path / "overload.raw").read_bytes()
    (tmp_path / "overload.raw").write_bytes(blob[:len(blob) * 2 // 3])
    status, figures, errors = run_post("overload", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors

    (tmp_path / "overload.raw").unlink()
    status, figures, errors = run_post("overload", tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors
