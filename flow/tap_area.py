#!/usr/bin/env python3
"""Device footprint of one bias_tap from its netlist: python3 flow/tap_area.py [--record CSV]"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "bias_tap.spice"
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RECORD_NOTE = ("# bias_tap: flow/tap_area.py (make tap-area) from cells/bias_tap.spice, "
               "the kit's Magic generators' footprints summed, not drawn")


def fail(message):
    sys.exit(f"tap_area: {message}")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        fail(f"cannot read the size '{text}'")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def devices(path):
    """Model and sizes (um) of every instance of subcircuit bias_tap."""
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "bias_tap"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            model = next(word for word in reversed(words) if "=" not in word)
            sizes = {}
            for word in words:
                if "=" in word:
                    key, text = word.split("=", 1)
                    sizes[key] = value(text) * (1e6 if key in ("w", "l") else 1)
            found.append((words[0], model, sizes))
    if not found:
        fail(f"{path} has no devices in bias_tap")
    return found


def groups(found):
    """Generator calls as the tap will be drawn: the series strips of one
    size as one rppd array, the cap units as one near-square cap_cmim array,
    each transistor on its own."""
    strips, caps, calls = {}, {}, []
    for name, model, sizes in found:
        if model == "rppd":
            key = (sizes["w"], sizes["l"])
            strips[key] = strips.get(key, 0) + int(sizes.get("b", 0)) + 1
        elif model == "cap_cmim":
            key = (sizes["w"], sizes["l"])
            caps[key] = caps.get(key, 0) + 1
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = int(sizes.get("ng", 1))
            calls.append((name, model, f"w {sizes['w'] / fingers:g} l {sizes['l']:g} nf {fingers}"))
        else:
            fail(f"{name}: no generator for {model}")
    for (w, l), count in strips.items():
        calls.append((f"{count} strips", "rppd", f"w {w:g} l {l:g} nx {count} bar 0"))
    for (w, l), count in caps.items():
        across = math.ceil(math.sqrt(count))
        calls.append((f"{count} units", "cap_cmim", f"w {w:g} l {l:g} nx {across} ny {math.ceil(count / across)}"))
    return calls


def footprints(calls):
    script = ["drc off", "cellname rename (UNNAMED) taparea"]
    for index, (_, model, params) in enumerate(calls):
        script += [f"box {index * 300}um 0um {index * 300}um 0um",
                   f"magic::gencell sg13g2::{model} part{index} {params}",
                   f"select cell part{index}",
                   f'puts "footprint {index} [box values]"',
                   "select clear"]
    script.append("quit -noprompt")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "taparea.tcl").write_text("\n".join(script) + "\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "taparea.tcl"],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    sizes = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"footprint (\d+) (\S+) (\S+) (\S+) (\S+)", line.strip())
        if match:
            x1, y1, x2, y2 = (float(text) for text in match.groups()[1:])
            sizes[int(match.group(1))] = (x2 - x1, y2 - y1)
    if sorted(sizes) != list(range(len(calls))) or any(w <= 0 or h <= 0 for w, h in sizes.values()):
        fail(f"Magic gave {len(sizes)} of {len(calls)} footprints:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [sizes[index] for index in range(len(calls))]


def record(path, area):
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("# bias_tap:") and not line.startswith("bias_tap,")]
    header = next((k for k, line in enumerate(lines) if not line.startswith("#")), None)
    if header is None or lines[header] != "block,area_um2":
        fail(f"{path} has no block,area_um2 table")
    lines.insert(header, RECORD_NOTE)
    lines.append(f"bias_tap,{area:.1f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    args = sys.argv[1:]
    if args and not (len(args) == 2 and args[0] == "--record"):
        fail(__doc__)
    calls = groups(devices(NETLIST))
    sizes = footprints(calls)
    total = 0.0
    print(f"bias_tap from {NETLIST.relative_to(ROOT)}, footprints of the kit's Magic generators")
    for (what, model, params), (width, height) in zip(calls, sizes):
        total += width * height
        print(f"  {model:13} {what:9} {params:36} {width:7.2f} x {height:6.2f} um = {width * height:7.1f} um2")
    print(f"bias_tap_area_um2 = {total:.1f}")
    if args:
        record(Path(args[1]), total)
        print(f"tap_area: wrote the bias_tap row of {args[1]}")


if __name__ == "__main__":
    main()
