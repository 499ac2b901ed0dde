"""The stop loop bench's copy of bmcore against the cell."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.S | re.M)
    if match is None:
        raise ValueError(f"{path.name}: no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def split_copy(cell_lines):
    """The cell with the gates of xps and xpr moved to sgx, and the break's sources."""
    lines = []
    for line in cell_lines:
        words = line.split()
        if words[0] == ".subckt":
            words[1] = "bmcore_break"
        elif words[0] == ".ends":
            lines += ["vbreak sgx sg dc 0 ac 1", "iinj 0 sgx dc 0 ac 0"]
            words[1] = "bmcore_break"
        elif words[0] in ("xps", "xpr"):
            assert words[2] == "sg", f"{words[0]} has its gate on {words[2]}, not sg"
            words[2] = "sgx"
        lines.append(" ".join(words))
    return lines


def test_copy_matches_cell():
    cell = body(ROOT / "cells" / "bmcore.spice", "bmcore")
    copy = body(ROOT / "benches" / "stop_loop.sp", "bmcore_break")
    assert copy == split_copy(cell)


def test_changed_copy_is_caught(tmp_path):
    text = (ROOT / "benches" / "stop_loop.sp").read_text()
    path = tmp_path / "stop_loop.sp"
    path.write_text(text.replace("xsb   sy   rd   st", "xsb   sy   sf   st", 1))
    cell = body(ROOT / "cells" / "bmcore.spice", "bmcore")
    assert body(path, "bmcore_break") != split_copy(cell)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing here\n.end\n")
    with pytest.raises(ValueError):
        body(path, "bmcore_break")
