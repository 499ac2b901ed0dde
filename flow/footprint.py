#!/usr/bin/env python3
"""Device footprint of a block from its netlist: python3 flow/footprint.py [--cell NAME] [--netlist PATH] [--record CSV]"""

import argparse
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
RECORD_NOTE = ("# bias_tap: flow/footprint.py (make tap-area) from cells/bias_tap.spice, "
               "the kit's Magic generators' footprints summed, not drawn")


def fail(message):
    sys.exit(f"footprint: {message}")


def value(text, params=None):
    """A size with its SI suffix, or a {expression} of the subcircuit's
    parameters (numbers, + - * / and parentheses, int())."""
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        for name, number in sorted((params or {}).items(), key=lambda item: -len(item[0])):
            expression = re.sub(rf"\b{name}\b", repr(number), expression)
        if not re.fullmatch(r"[-+*/() 0-9.eint]*", expression):
            fail(f"cannot read the size '{text}'")
        try:
            return float(eval(expression, {"__builtins__": {}}, {"int": int}))
        except (SyntaxError, ZeroDivisionError, TypeError, NameError):
            fail(f"cannot read the size '{text}'")
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        fail(f"cannot read the size '{text}'")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def devices(path, cell="bias_tap"):
    """Model and sizes (um) of every device of a subcircuit, with the
    subcircuits that it calls from the same file expanded in place. The
    estimated wire loads are no devices and are left out."""
    bodies, defaults, body = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = bodies.setdefault(words[1], [])
            defaults[words[1]] = {key: value(text) for key, text in
                                  (word.split("=", 1) for word in words[2:] if "=" in word)}
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0].lower().startswith("x"):
            body.append(words)

    def expand(name, prefix, depth):
        if depth > 8:
            fail(f"{name}: subcircuits nest too deep")
        found = []
        for words in bodies.get(name, []):
            model = next(word for word in reversed(words) if "=" not in word)
            if model in bodies:
                found += expand(model, prefix + words[0] + ".", depth + 1)
                continue
            if model == "cparasitic":
                continue
            sizes = {}
            for word in words:
                if "=" in word:
                    key, text = word.split("=", 1)
                    sizes[key] = value(text, defaults[name]) * (1e6 if key in ("w", "l") else 1)
            found.append((prefix + words[0], model, sizes))
        return found

    found = expand(cell, "", 0)
    if not found:
        fail(f"{path} has no devices in {cell}")
    return found


def groups(found):
    """Generator calls as a block will be drawn: the strips of one size as
    one rppd array, the cap units of one size as one near-square cap_cmim
    array, each transistor on its own."""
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
    script = ["drc off", "cellname rename (UNNAMED) footprint"]
    for index, (_, model, params) in enumerate(calls):
        script += [f"box {index * 300}um 0um {index * 300}um 0um",
                   f"magic::gencell sg13g2::{model} part{index} {params}",
                   f"select cell part{index}",
                   f'puts "footprint {index} [box values]"',
                   "select clear"]
    script.append("quit -noprompt")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "footprint.tcl").write_text("\n".join(script) + "\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "footprint.tcl"],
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="bias_tap")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--record", type=Path, help="write the bias_tap row of this areas record")
    args = parser.parse_args()
    netlist = args.netlist or ROOT / "cells" / f"{args.cell}.spice"
    if args.record and args.cell != "bias_tap":
        fail("only the bias_tap row is recorded")
    calls = groups(devices(netlist, args.cell))
    sizes = footprints(calls)
    kinds = {}
    print(f"{args.cell} from {netlist}, footprints of the kit's Magic generators")
    for (what, model, params), (width, height) in zip(calls, sizes):
        area = width * height
        kind = "mos" if model.startswith("sg13_lv") else model
        kinds[kind] = kinds.get(kind, 0.0) + area
        print(f"  {model:13} {what:14} {params:36} {width:7.2f} x {height:6.2f} um = {area:8.1f} um2")
    for kind, area in sorted(kinds.items()):
        print(f"{args.cell}_{kind}_um2 = {area:.1f}")
    print(f"{args.cell}_area_um2 = {sum(kinds.values()):.1f}")
    if args.record:
        record(args.record, sum(kinds.values()))
        print(f"footprint: wrote the bias_tap row of {args.record}")


if __name__ == "__main__":
    main()
