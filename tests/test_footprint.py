"""Tests of the footprint script in flow/footprint.py (Magic is not run)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import footprint  # noqa: E402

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
    calls = footprint.groups(footprint.devices(path))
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
        footprint.devices(path)


def test_unknown_device_fails():
    with pytest.raises(SystemExit, match="no generator"):
        footprint.groups([("xl", "ind", {"w": 1.0})])


def test_record_replaces_only_the_tap_row(tmp_path):
    path = tmp_path / "areas.csv"
    path.write_text("# generated\n# run: none\nblock,area_um2\nreplica,900.0\nbias_tap,1.0\n")
    footprint.record(path, 3273.44)
    lines = path.read_text().splitlines()
    assert lines[2].startswith("# bias_tap: flow/footprint.py")
    assert lines[3:] == ["block,area_um2", "replica,900.0", "bias_tap,3273.4"]


def test_record_without_a_table_fails(tmp_path):
    path = tmp_path / "areas.csv"
    path.write_text("# generated\nsomething,else\n")
    with pytest.raises(SystemExit, match="block,area_um2"):
        footprint.record(path, 3000.0)


def test_called_subcircuits_are_expanded(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(""".subckt core a b
xm a b 0 0 sg13_lv_nmos w=8u l=2u ng=4
xi1 a b 0 0 buffer
xi2 b a 0 0 buffer
.ends core
.subckt buffer out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends buffer
""")
    found = footprint.devices(path, "core")
    assert [name for name, _, _ in found] == ["xm", "xi1.xp", "xi2.xp"]
    assert found[1][1] == "sg13_lv_pmos"
    assert footprint.groups(found)[0] == ("xm", "sg13_lv_nmos", "w 2 l 2 nf 4")


def test_parameter_expressions_take_the_subcircuit_defaults(tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text(""".subckt mirror a b uw=240u ul=0.5u ung=24
xpc a b 0 0 sg13_lv_pmos w={2*uw} l={ul} ng={2*ung}
xpo a b 0 0 sg13_lv_pmos w={uw} l={ul} ng={ung}
.ends mirror
""")
    calls = footprint.groups(footprint.devices(path, "mirror"))
    assert calls == [("xpc", "sg13_lv_pmos", "w 10 l 0.5 nf 48"), ("xpo", "sg13_lv_pmos", "w 10 l 0.5 nf 24")]


def test_unreadable_expression_fails(tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text(".subckt mirror a b uw=240u\nxpc a b 0 0 sg13_lv_pmos w={__import__('os')} l=1u ng=1\n.ends mirror\n")
    with pytest.raises(SystemExit, match="cannot read"):
        footprint.devices(path, "mirror")
