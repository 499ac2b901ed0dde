"""Tests of the bias_tap footprint script in flow/tap_area.py (Magic is not run)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import tap_area  # noqa: E402

NETLIST = """* made-up tap
.subckt other a b
xr a b 0 rppd w=2u l=9u
.ends other
.subckt bias_tap iin rfg vss
xd iin iin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xr1a iin n1 vss rppd w=0.5u l=50u b=0
xr1b n1 filt vss rppd w=0.5u l=50u b=0
xr2 filt rfg vss rppd w=1u l=38u b=1
xc1 filt vss cap_cmim w=30u l=30u
xc2 filt vss cap_cmim w=30u l=30u
xc3 filt vss cap_cmim w=20u l=20u
.ends bias_tap
"""


def test_series_strips_and_units_become_arrays(tmp_path):
    path = tmp_path / "tap.spice"
    path.write_text(NETLIST)
    calls = tap_area.groups(tap_area.devices(path))
    assert ("xd", "sg13_lv_nmos", "w 2 l 0.13 nf 2") in calls
    assert ("2 strips", "rppd", "w 0.5 l 50 nx 2 bar 0") in calls
    assert ("2 strips", "rppd", "w 1 l 38 nx 2 bar 0") in calls
    assert ("2 units", "cap_cmim", "w 30 l 30 nx 2 ny 1") in calls
    assert ("1 units", "cap_cmim", "w 20 l 20 nx 1 ny 1") in calls
    assert len(calls) == 5


def test_netlist_without_the_tap_fails(tmp_path):
    path = tmp_path / "tap.spice"
    path.write_text(NETLIST.replace("bias_tap", "other_tap"))
    with pytest.raises(SystemExit, match="no devices"):
        tap_area.devices(path)


def test_unknown_device_fails():
    with pytest.raises(SystemExit, match="no generator"):
        tap_area.groups([("xl", "ind", {"w": 1.0})])


def test_record_replaces_only_the_tap_row(tmp_path):
    path = tmp_path / "areas.csv"
    path.write_text("# generated\n# run: none\nblock,area_um2\nreplica,900.0\nbias_tap,1.0\n")
    tap_area.record(path, 3273.44)
    lines = path.read_text().splitlines()
    assert lines[2].startswith("# bias_tap: flow/tap_area.py")
    assert lines[3:] == ["block,area_um2", "replica,900.0", "bias_tap,3273.4"]


def test_record_without_a_table_fails(tmp_path):
    path = tmp_path / "areas.csv"
    path.write_text("# generated\nsomething,else\n")
    with pytest.raises(SystemExit, match="block,area_um2"):
        tap_area.record(path, 3000.0)
