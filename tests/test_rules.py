"""Tests of our own LU.b and wide-metal measurement in measure/rules.py."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases  # noqa: E402
from measure.rules import RuleError, measure  # noqa: E402

SCRIPT = ROOT / "measure" / "rules.py"


def results_of(tmp_path, name, shapes):
    path = rule_cases.write(tmp_path / f"{name}.gds", shapes)
    return {result.name: result for result in measure(str(path))}


def command(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT)


# known answers

@pytest.mark.parametrize("name", sorted(rule_cases.LATCHUP))
def test_latchup_distance(tmp_path, name):
    shapes, expected = rule_cases.LATCHUP[name]
    result = results_of(tmp_path, name, shapes)["LU.b"]
    if math.isinf(expected):
        assert math.isinf(result.value)
    else:
        assert result.value == pytest.approx(expected, abs=0.005)
    assert result.violated == (expected > 20.0)


@pytest.mark.parametrize("name", sorted(rule_cases.WIDE))
def test_wide_space(tmp_path, name):
    shapes, expected = rule_cases.WIDE[name]
    results = results_of(tmp_path, name, shapes)
    for rule, value in expected.items():
        result = results[rule]
        if value is None:
            assert result.value is None
        elif math.isinf(value):
            assert math.isinf(result.value)
        else:
            assert result.value == pytest.approx(value, abs=0.002)
            assert result.violated == (value < result.limit)


def test_plates_break_the_wide_rule_only(tmp_path):
    shapes, _ = rule_cases.WIDE["m3_plates"]
    results = results_of(tmp_path, "m3_plates", shapes)
    assert not results["Metal3 wide 0.39"].violated
    assert results["Metal3 wide 10"].violated


# command line

def test_command_fails_on_violation(tmp_path):
    shapes, _ = rule_cases.LATCHUP["strip_one_tie"]
    path = rule_cases.write(tmp_path / "far.gds", shapes)
    run = command(str(path))
    assert run.returncode == 1
    assert "LU.b: 31.000 um, at most 20 um, VIOLATED" in run.stdout


def test_command_passes_clean_layout(tmp_path):
    shapes, _ = rule_cases.LATCHUP["inside_limit"]
    path = rule_cases.write(tmp_path / "near.gds", shapes + rule_cases.WIDE["m2_clear"][0])
    run = command(str(path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Metal2 wide 0.39: 0.300 um" in run.stdout


# missing or garbled input

def test_missing_file(tmp_path):
    with pytest.raises(RuleError):
        measure(str(tmp_path / "absent.gds"))
    assert command(str(tmp_path / "absent.gds")).returncode == 2


def test_garbled_text(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(RuleError):
        measure(str(path))
    assert command(str(path)).returncode == 2


def test_truncated_gds(tmp_path):
    shapes, _ = rule_cases.LATCHUP["inside_limit"]
    whole = rule_cases.write(tmp_path / "whole.gds", shapes).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RuleError):
        measure(str(path))


def test_empty_layout(tmp_path):
    path = rule_cases.write(tmp_path / "empty.gds", [], base=False)
    with pytest.raises(RuleError):
        measure(str(path))


def test_layers_moved(tmp_path):
    shapes = [((101, 0), box) for _, box in rule_cases.WIDE["m2_close"][0]]
    path = rule_cases.write(tmp_path / "moved.gds", shapes, base=False)
    with pytest.raises(RuleError, match="no Activ"):
        measure(str(path))
    assert command(str(path)).returncode == 2


def test_no_metal1(tmp_path):
    shapes, _ = rule_cases.LATCHUP["inside_limit"]
    path = rule_cases.write(tmp_path / "nometal.gds", shapes, base=False)
    with pytest.raises(RuleError, match="no Metal1"):
        measure(str(path))


def test_cif_named_gds(tmp_path):
    shapes, _ = rule_cases.LATCHUP["inside_limit"]
    path = rule_cases.write(tmp_path / "block.gds", shapes, format="CIF")
    with pytest.raises(RuleError, match="not a GDS"):
        measure(str(path))
    assert command(str(path)).returncode == 2


def test_no_arguments():
    assert command().returncode == 2
