"""Tests of the xschem views of the top level and of measure/netlist_ports.py."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist_ports import PortError, check_call  # noqa: E402

CASES = ROOT / "tests" / "cases" / "xschem"
CELL = ROOT / "cells" / "paddock_bias.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
NETLIST = "paddock_bias_tb.spice"

# nets of xschem/paddock_bias_tb.sch
WIRING = {
    "vdd": "vdd", "vss": "0", "vcas": "vcas",
    "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "en": "en",
    "iout0": "iout0", "iout1": "iout1", "iout2": "iout2", "iout3": "iout3",
}
LOAD_WIRING = {"iout": "iout0", "vcas": "vcas", "vrf": "vrf", "vss": "0"}


def netlist(folder, source=ROOT / "xschem", xschem="xschem"):
    """Run `make xschem` on source into folder/out with an empty HOME."""
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    out = folder / "out"
    result = subprocess.run(
        ["make", "-s", "xschem", f"XSCHEM={xschem}", f"XSCHEM_SRC={source}", f"XSCHEM_OUT={out}"],
        cwd=ROOT, env=dict(os.environ, HOME=str(home)),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    return result, out / NETLIST


def copy_views(folder, symbol=None):
    source = folder / "xschem"
    shutil.copytree(ROOT / "xschem", source)
    if symbol:
        shutil.copy(CASES / symbol, source / "paddock_bias.sym")
    return source


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not installed"
    result, path = netlist(tmp_path_factory.mktemp("testbench"))
    assert result.returncode == 0, result.stdout + result.stderr
    return path


# the committed views

def test_xschem_installed():
    assert shutil.which("xschem"), "xschem is not installed"


def test_testbench_calls_paddock_bias(testbench):
    assert testbench.stat().st_size > 0
    assert check_call(testbench, CELL, "paddock_bias", WIRING) == "xbias"


def test_testbench_calls_rf_load(testbench):
    assert check_call(testbench, FIXTURE, "rf_load", LOAD_WIRING) == "xl0"


# bad symbols, netlisted by the same target

@pytest.mark.parametrize("symbol, message", [
    ("missing_pin.sym", "connects 10 nets, .subckt paddock_bias has 11 ports"),
    ("swapped_pins.sym", r"iout0 on iout1 \(expected iout0\), iout1 on iout0"),
])
def test_bad_symbol_rejected(tmp_path, symbol, message):
    source = copy_views(tmp_path, symbol)
    result, path = netlist(tmp_path, source)

    # xschem netlists both without complaint, so only the port check finds them
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(PortError, match=message):
        check_call(path, CELL, "paddock_bias", WIRING)


def test_target_fails_without_xschem(tmp_path):
    result, path = netlist(tmp_path, xschem=str(tmp_path / "no-such-xschem"))
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert not path.exists()


def test_target_fails_without_schematic(tmp_path):
    source = copy_views(tmp_path)
    (source / "paddock_bias_tb.sch").unlink()
    result, path = netlist(tmp_path, source)
    assert result.returncode != 0
    assert not path.exists()


# checker on written netlists

def test_continuation_lines_and_case():
    assert check_call(CASES / "continued.spice", CELL, "paddock_bias", WIRING) == "xbias"


@pytest.mark.parametrize("case, message", [
    ("no_instance.spice", "0 instances of paddock_bias"),
    ("two_instances.spice", "2 instances of paddock_bias"),
    ("own_subckt.spice", "defines its own .subckt paddock_bias"),
])
def test_bad_netlist_rejected(case, message):
    with pytest.raises(PortError, match=message):
        check_call(CASES / case, CELL, "paddock_bias", WIRING)


def test_unreadable_netlist(tmp_path):
    for path in (tmp_path / "missing.spice", tmp_path):
        with pytest.raises(PortError, match="cannot read"):
            check_call(path, CELL, "paddock_bias", WIRING)


def test_non_text_netlist():
    with pytest.raises(PortError, match="cannot read"):
        check_call(CASES / "not_text.spice", CELL, "paddock_bias", WIRING)


def test_cell_file_without_the_cell(testbench):
    with pytest.raises(PortError, match="0 definitions of .subckt paddock_bias"):
        check_call(testbench, FIXTURE, "paddock_bias", WIRING)


def test_wiring_must_name_every_port(testbench):
    partial = {port: net for port, net in WIRING.items() if port != "en"}
    with pytest.raises(PortError, match="expected wiring names ports"):
        check_call(testbench, CELL, "paddock_bias", partial)


def test_continuation_without_line():
    with pytest.raises(PortError, match="continuation with no line before it"):
        check_call(CASES / "orphan_continuation.spice", CELL, "paddock_bias", WIRING)
