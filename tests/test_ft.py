"""Tests of the fT extractor in measure/ft.py."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ft import FtError, ft_from_h21, ft_from_touchstone, h21, read_touchstone  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "ft.py"

# H21 = 100 / (1 + j f/200 MHz) in ft_single_pole.s2p
H0 = 100.0
FP = 200e6
FT = H0 * FP


def case(name):
    return str(CASES / name)


def command(*args, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )


# known answer

def test_single_pole():
    fit = ft_from_touchstone(case("ft_single_pole.s2p"))
    assert fit.ft == pytest.approx(FT, rel=0.01)
    assert fit.slope == pytest.approx(-20, abs=1)


def test_h21_keeps_sign_and_value():
    freq, s = read_touchstone(case("ft_single_pole.s2p"))
    assert h21(s) == pytest.approx(H0 / (1 + 1j * freq / FP), rel=1e-6)


def test_command():
    result = command(case("ft_single_pole.s2p"))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "ft_ghz"
    assert float(value) == pytest.approx(FT / 1e9, rel=0.01)


def test_command_reads_signoff_dir(tmp_path):
    shutil.copy(case("ft_single_pole.s2p"), tmp_path / "ft.s2p")
    result = command(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(FT / 1e9, rel=0.01)


def test_command_without_input(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert command(env=env).returncode != 0
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = command(env=env)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# port order

def test_swapped_ports_change_the_answer():
    try:
        fit = ft_from_touchstone(case("ft_single_pole_swapped.s2p"))
    except FtError:
        return
    assert abs(fit.ft / FT - 1) > 0.01


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("ft_garbled_short_row.s2p", "6 numbers"),
    ("ft_garbled_text.s2p", "not a number"),
    ("ft_nan.s2p", "NaN"),
    ("ft_few_points.s2p", "at least 5"),
    ("ft_one_port.s1p", "not a two-port"),
    ("ft_single_pole_reversed.s2p", "does not rise"),
    ("ft_missing.s2p", "no such file"),
    ("ft_flat.s2p", "no -20 dB/decade part"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(FtError, match=message):
        ft_from_touchstone(case(name))
    result = command(case(name))
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr
    assert "ft_ghz" not in result.stdout


def test_short_slope_fails():
    freq = np.logspace(8, 11, 31)
    gain = np.where(freq < 1e9, 100.0, np.where(freq < 1.6e9, 1e11 / freq, 62.5))
    with pytest.raises(FtError, match="no -20 dB/decade part"):
        ft_from_h21(freq, gain)


# choice of the fitted run

@pytest.mark.parametrize("name, ft, below_1ghz", [
    ("ft_two_runs_low.s2p", 44e9, True),
    ("ft_two_runs_high.s2p", 440e9, False),
])
def test_widest_run_is_fitted(name, ft, below_1ghz):
    fit = ft_from_touchstone(case(name))
    assert fit.ft == pytest.approx(ft, rel=0.03)
    assert (fit.stop < 1e9) if below_1ghz else (fit.start > 1e9)


@pytest.mark.parametrize("name", [
    "ft_single_pole.s2p", "ft_two_runs_low.s2p", "ft_two_runs_high.s2p",
])
def test_row_order_does_not_matter(name):
    freq, s = read_touchstone(case(name))
    gain = h21(s)
    assert ft_from_h21(freq[::-1], gain[::-1]) == ft_from_h21(freq, gain)
