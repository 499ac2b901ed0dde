#!/usr/bin/env python3
"""model: fit the Verilog-A model to block runs at this corner and hold it to the transistors."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402

TEMPS = [-40, 27, 125]
SUPPLIES = [1.08, 1.2, 1.32]
CODES = [0, 3, 7]
DEFAULT_CODE = 3
KEYS = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
FIT_POINTS = [(temp, vdd, code) for temp, vdd in KEYS for code in CODES]

# Held-out points lie between the fitted ones on every axis at once. They
# are only simulated after the fit is done and never reach model_fit.
HELDOUT_TEMPS = [0, 85]
HELDOUT_SUPPLIES = [1.14, 1.26]
HELDOUT_CODES = [1, 6]
HELDOUT_POINTS = [(temp, vdd, code) for temp in HELDOUT_TEMPS for vdd in HELDOUT_SUPPLIES for code in HELDOUT_CODES]

# ngspice runs at once; set MODEL_WORKERS=1 when corners run side by side
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))

# largest change of any generator figure between a fallback solution and
# its second solve from the neighbour's operating point
RESOLVE_TOLERANCE_PCT = 0.1

# A hint from the nearest point alone does not always hold Newton's method
# (125 C, 1.32 V, code 011 at tt falls back from code 000 and from 1.2 V but
# not from code 111), so the nearest few are tried in turn.
NEIGHBOUR_TRIES = 3


def fail(message):
    sys.exit(f"model: {message}")


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        fail(f"{missing} is not set; run this through signoff")


def fixture(netlist):
    """The bench fixture without the leaf cells that the netlist brings."""
    supplied = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = []
    for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines():
        match = re.match(r"\.include\s+\$ROOT/cells/(\S+)\.spice", line)
        if match and match.group(1) in supplied:
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def run(name, points="", extra="", suffix="", fallback_fails=True):
    """Run a deck from benches/model."""
    folder, header, netlist = environment()
    body = (ROOT / "benches" / "model" / f"{name}.cir").read_text()
    title, body = body.split("\n", 1)
    body = body.replace("@TEMPS@", " ".join(str(t) for t in TEMPS)).replace("@POINTS@", points)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", extra, body])
    stem = name + suffix
    (folder / f"{stem}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|no such vector|timestep too small", text, re.I | re.M):
        fail(f"{stem} run failed, see {folder / (stem + '.log')}")
    if re.search(r"transient op failed", text, re.I):
        fail(f"{stem}: ngspice's transient operating point failed, see {folder / (stem + '.log')}")
    if fallback_fails and fell_back(text):
        fail(f"{stem}: an operating point needed ngspice's transient fallback, see {folder / (stem + '.log')}")
    return text


def fell_back(text):
    return re.search(r"transient op started", text, re.I) is not None


def rows(text, tag, width):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["row", tag]:
            try:
                values = [float(x) for x in fields[2:]]
            except ValueError:
                fail(f"unparsed {tag} line: {line}")
            if len(values) != width:
                fail(f"{tag} line has {len(values)} fields, not {width}: {line}")
            found.append(values)
    return found


def sweep(folder, name):
    path = folder / name
    if not path.exists():
        fail(f"{name} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2:
        fail(f"{name} is garbled")
    return data


def worst_pct(model, transistor):
    """Largest difference of the model from the transistors, in percent."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        fail("model and transistor figures do not pair up")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and np.all(transistor > 0)):
        fail("a model or transistor figure is not a positive number")
    return float(np.max(np.abs(model / transistor - 1)) * 100)


def bits(code):
    return [(code >> n) & 1 for n in range(3)]


def set_point(temp, vdd, code=None):
    lines = [f"option temp={temp}", f"alter vsup dc={vdd}"]
    if code is not None:
        for n, bit in enumerate(bits(code)):
            lines.append(f"alter vt{n} dc={vdd if bit else 0}")
    return lines


def replica_laws(folder, vinj, chords=()):
    lines = []
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"alter vinj dc={vinj[temp]:.4f}", "dc vvc 0.3 0.9 0.005",
                  "let pair = -i(vd2) - i(vinj)", "let diode = -i(vvc)",
                  f"wrdata replica_{temp}.txt pair diode", "destroy all"]
        (folder / f"replica_{temp}.txt").unlink(missing_ok=True)
    run("replica", "\n".join(lines))
    volts, pair, diode = [], [], []
    for temp in TEMPS:
        data = sweep(folder, f"replica_{temp}.txt")
        if data.shape[1] != 3:
            fail(f"replica_{temp}.txt is garbled")
        volts.append(data[:, 0])
        pair.append(data[:, 1])
        diode.append(data[:, 2])
    params = {}
    for prefix, currents in (("pair", pair), ("diode", diode)):
        law = model_fit.fit_law(prefix, TEMPS, volts, currents, 40e-6, 800e-6,
                                chords if prefix == "pair" else ())
        params.update({f"{prefix}_{key}": value for key, value in law.items()})
    return params


def core_points(netlist, vc):
    """Core and string at each (temp, vdd, code) of vc, with vc held there."""
    lines = []
    for (temp, vdd, code), held in sorted(vc.items()):
        lines += set_point(temp, vdd, code)
        lines += [f"alter vvc dc={held:.6f}", "op",
                  "let ib = i(vstop)", "let isbot = i(vsbot)", "let kib = i(vinj)",
                  "let dv = v(xrep.g2) - v(g1)", "let vinj = v(inj)", "let error = v(d1) - v(d2)",
                  "let rref = 0.2/abs(i(vrtop))/180",
                  f'echo "row core {temp} {vdd} {code} $&ib $&isbot $&kib $&dv $&rref $&vinj $&error"',
                  "destroy all"]
    text = run("core", "\n".join(lines), extra=fixture(netlist))
    keys = ("temp", "vdd", "code", "ib", "isbot", "kib", "dv", "rref", "vinj", "error")
    core = [dict(zip(keys, r)) for r in rows(text, "core", len(keys))]
    if len(core) != len(vc):
        fail("core run is missing points")
    return {(p["temp"], p["vdd"], int(p["code"])): p for p in core}


def balance(folder, netlist):
    """vc where the replica's loads balance, with IB and k IB from the core.

    A bench source holds vc and four secant steps find d1 = d2 at every
    compared code, so the pair's drains sit where the servo holds them.
    """
    # first guess from a rough pair law, IB and the gate step, with the
    # design's k of 30 (0.88 + 0.04 code): the secant wanders off where M2
    # cannot take k IB
    points = [(temp, vdd, code) for temp, vdd in KEYS for code in CODES]
    rough = core_points(netlist, {key: 0.65 for key in points})
    law = model_fit.law_of(replica_laws(folder, {temp: 0.40 for temp in TEMPS}), "pair")
    low = {key: model_fit.chord_vc(law, key[0], p["dv"], 30 * (0.88 + 0.04 * key[2]) * p["ib"])
           for key, p in rough.items()}
    high = {key: value + 0.005 for key, value in low.items()}
    error_low = {key: p["error"] for key, p in core_points(netlist, low).items()}
    for _ in range(4):
        error_high = {key: p["error"] for key, p in core_points(netlist, high).items()}
        step = {}
        for key in low:
            if abs(error_high[key]) < 2e-6 or high[key] == low[key]:
                step[key] = high[key]
                continue
            slope = (error_high[key] - error_low[key]) / (high[key] - low[key])
            # Within a few uV the printed error stops moving with steps of
            # under 1 uV, which is the solver's own resolution at reltol=1e-4.
            if slope == 0 and abs(error_high[key]) < 1e-5:
                step[key] = high[key]
                continue
            if slope == 0:
                fail(f"core: the loads do not move with vc at {key}")
            step[key] = high[key] - min(max(error_high[key] / slope, -0.02), 0.02)
        low, error_low, high = high, error_high, step
    core = core_points(netlist, high)
    worst = max(abs(p["error"]) for p in core.values())
    return high, list(core.values()), worst


def fit(folder, netlist):
    """Every model parameter from block runs at FIT_POINTS and TEMPS alone."""
    # core and replica: IB, k IB, the gate step and the balanced vc, then
    # the pair's law with M2's drain where the balanced servo holds it
    vc, core, worst = balance(folder, netlist)
    print(f"balance_error_mv = {1e3 * worst:.4g}")
    vinj = {p["temp"]: p["vinj"] for p in core if p["vdd"] == model_fit.VNOM and p["code"] == DEFAULT_CODE}
    chords = [(p["temp"], vc[(p["temp"], p["vdd"], int(p["code"]))], p["dv"], p["kib"]) for p in core]
    params = replica_laws(folder, vinj, chords)
    params.update(model_fit.fit_core(core))
    params.update(model_fit.fit_chord(params, vc))
    servo = max(abs(model_fit.servo_vc(params, temp, vdd, code)[0] - vc[(temp, vdd, code)])
                for temp, vdd, code in vc)
    print(f"servo_vc_error_mv = {1e3 * servo:.4g}")
    for prefix in ("pair", "diode"):
        print(f"{prefix}_law_error_pct = {params.pop(prefix + '_worst_pct'):.4g}")

    # mirror at the PC current and vc that the fitted servo gives
    lines, targets = [], {}
    for temp, vdd, code in FIT_POINTS:
        servo, targets[(temp, vdd, code)] = model_fit.pc_current(params, temp, vdd, code)
        lines += set_point(temp, vdd)
        lines += [f"alter {source} dc={servo:.4f}" for source in ("vpc", "vo0", "vo1", "vo2", "vo3")]
        lines += [f"dc vgate {vdd - 0.9:.3f} {vdd - 0.25:.3f} 0.002",
                  "let ipc = i(vpc)", "let io0 = i(vo0)", "let io1 = i(vo1)", "let io2 = i(vo2)",
                  "let io3 = i(vo3)", f"wrdata mirror_{temp}_{vdd}_{code}.txt ipc io0 io1 io2 io3",
                  "destroy all"]
    run("mirror", "\n".join(lines))
    sweeps = {}
    for key in targets:
        name = "mirror_{}_{}_{}.txt".format(*key)
        data = sweep(folder, name)
        if data.shape[1] != 6:
            fail(f"{name} is garbled")
        sweeps[key] = data[:, 1:6]
    params.update(model_fit.fit_mirror(sweeps, targets))

    # bias_tap diode and RF cell
    run("cell", extra=fixture(netlist))
    tap_v, tap_i, cell_i = [], [], []
    for temp in TEMPS:
        data = sweep(folder, f"cell_{temp}.txt")
        tap_i.append(data[:, 0])
        tap_v.append(data[:, 1])
        cell_i.append(data[:, 2])
    law = model_fit.fit_law("tap", TEMPS, tap_v, tap_i, 30e-6, 300e-6)
    print(f"tap_law_error_pct = {law.pop('worst_pct'):.4g}")
    params.update({f"tap_{key}": value for key, value in law.items()})
    law = model_fit.fit_law("cell", TEMPS, tap_v, cell_i, 0.6e-3, 2.6e-3)
    print(f"cell_law_error_pct = {law.pop('worst_pct'):.4g}")
    params.update({f"cell_{key}": value for key, value in law.items()})
    return params


def model_points(card, points):
    """gm x Rref and output current of the compiled model at each point."""
    lines = []
    for temp, vdd, code in points:
        lines += set_point(temp, vdd, code)
        lines += ["op", "let io0 = i(vo0)", "let io1 = i(vo1)", "let io2 = i(vo2)", "let io3 = i(vo3)",
                  "let g0 = v(gmr0)", "let g1 = v(gmr1)", "let g2 = v(gmr2)", "let g3 = v(gmr3)",
                  f'echo "row model {temp} {vdd} {code} $&g0 $&g1 $&g2 $&g3 $&io0 $&io1 $&io2 $&io3"',
                  "destroy all"]
    text = run("model", "\n".join(lines), extra=card)
    found = {(r[0], r[1], int(r[2])): r[3:] for r in rows(text, "model", 11)}
    if set(found) != set(points):
        fail("model run is missing points")
    return found


def point_stem(point):
    return "generator_{}_{}_{}".format(*point)


def generator_deck(point):
    """op, its node voltages and gm at 100 kHz of the whole generator at one point."""
    temp, vdd, code = point
    stem = point_stem(point)
    # ngspice's transient fallback runs 10 us by default, about 6 time
    # constants of the tap filters at ss_hot, which leaves each RF gate a
    # few mV short, so here it runs 20 us where a point needs it.
    lines = ["set filetype=ascii", "optran 1 1 1 100n 20u 0", f"option temp={temp}"]
    lines += [f"alter vt{n} dc={vdd if bit else 0}" for n, bit in enumerate(bits(code))]
    lines += ["op", "let rref = 0.2/abs(v.xdut.vrtop#branch)/180"]
    lines += [f"let i{n} = v.xdut.xl{n}.vin#branch" for n in range(4)]
    lines += [f'echo "row generator_op {temp} {vdd} {code} $&rref $&i0 $&i1 $&i2 $&i3"',
              f"write {stem}.raw", "ac lin 1 100k 100k"]
    # The tap's filter takes part of the source's swing at 100 kHz, so gm
    # is taken against the RF gate's own AC voltage.
    lines += [f"let g{n} = abs(v.xdut.xl{n}.vd#branch)/abs(v(xdut.xl{n}.rfgate))" for n in range(4)]
    lines += [f'echo "row generator_ac {temp} {vdd} {code} $&g0 $&g1 $&g2 $&g3"', "destroy all"]
    return "\n".join(lines)


def generator_figures(text, point):
    """rref, the four output currents and the four gm of one point's log."""
    op, ac = rows(text, "generator_op", 8), rows(text, "generator_ac", 7)
    if len(op) != 1 or len(ac) != 1:
        fail(f"{point_stem(point)} printed {len(op)} op and {len(ac)} ac rows, not one each")
    if not (tuple(op[0][:3]) == tuple(ac[0][:3]) == tuple(float(x) for x in point)):
        fail(f"{point_stem(point)} printed the rows of another point")
    return op[0][3:] + ac[0][3:]


def read_raw(path):
    """Node voltages of an ASCII rawfile from op, by node name."""
    if not path.exists():
        fail(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = next(n for n, line in enumerate(lines) if line.startswith("Variables:")) + 1
        values_at = next(n for n, line in enumerate(lines) if line.startswith("Values:")) + 1
    except (StopIteration, ValueError, IndexError):
        fail(f"{path.name} is no ASCII rawfile")
    names = [line.split() for line in lines[start:start + count]]
    values = " ".join(lines[values_at:]).split()[1:]
    if len(names) != count or len(values) != count or any(len(fields) != 3 for fields in names):
        fail(f"{path.name} holds {len(values)} values for {count} variables")
    voltages = {}
    for (_, name, kind), value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        # internal nodes of a compact model (name#node) take no nodeset
        if kind == "voltage" and match and "#" not in match.group(1):
            try:
                voltages[match.group(1)] = float(value)
            except ValueError:
                fail(f"{path.name}: unparsed value {value} of {name}")
    if not voltages:
        fail(f"{path.name} holds no node voltage")
    return voltages


def neighbours(point, candidates):
    """Candidates other than point, nearest first, with each axis scaled to its range."""
    scale = (165.0, 0.24, 7.0)
    others = [c for c in candidates if tuple(c) != tuple(point)]
    return sorted(others, key=lambda c: (sum(abs(a - b) / s for a, b, s in zip(c, point, scale)), c))


def generator_extra(netlist, vdd, hints):
    return f".param vdd={vdd}\n" + fixture(netlist) + "\n" + hints


def generator_points(netlist, points):
    """The whole generator on transistors, one ngspice run a point.

    A point whose op needed the transient fallback is solved again with
    every node of xdut set to a directly solved neighbour's voltages. The
    bench fails if no such second solve avoids the fallback, or if it moves
    any figure by more than RESOLVE_TOLERANCE_PCT.
    """
    folder = environment()[0]
    nodesets = (ROOT / "benches" / "nodesets.spice").read_text()

    def first(point):
        text = run("generator", generator_deck(point), extra=generator_extra(netlist, point[1], nodesets),
                   suffix=point_stem(point)[len("generator"):], fallback_fails=False)
        return point, generator_figures(text, point), fell_back(text)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(first, points))
    figures = {point: values for point, values, _ in results}
    fallbacks = [point for point, _, fallback in results if fallback]
    direct = [point for point in points if point not in fallbacks]

    def second(point):
        for neighbour in neighbours(point, direct)[:NEIGHBOUR_TRIES]:
            voltages = read_raw(folder / f"{point_stem(neighbour)}.raw")
            # the bench's own sources drive every node outside xdut
            hints = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())
                              if node.startswith("xdut."))
            suffix = f"{point_stem(point)[len('generator'):]}_from{point_stem(neighbour)[len('generator'):]}"
            text = run("generator", generator_deck(point), extra=generator_extra(netlist, point[1], hints),
                       suffix=suffix, fallback_fails=False)
            if fell_back(text):
                print(f"# {point_stem(point)}: fell back again from {point_stem(neighbour)}")
                continue
            again = generator_figures(text, point)
            change = max(abs(b / a - 1) * 100 for a, b in zip(figures[point], again))
            print(f"# {point_stem(point)}: solved again from {point_stem(neighbour)}, largest change {change:.3g} %")
            if not change <= RESOLVE_TOLERANCE_PCT:
                fail(f"{point_stem(point)}: the fallback solution and the second solve from "
                     f"{point_stem(neighbour)} differ by {change:.3g} %, more than {RESOLVE_TOLERANCE_PCT} %")
            return point, again, change
        fail(f"{point_stem(point)} needed the transient fallback, and so did its second solve from each of "
             f"the {NEIGHBOUR_TRIES} nearest points that were solved without it")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        resolved = list(pool.map(second, fallbacks))
    for point, again, _ in resolved:
        figures[point] = again
    change = max((c for _, _, c in resolved), default=None)
    return figures, len(fallbacks), change


def compare(params, model, generator, points):
    """Relative errors of the model's gm and output current at each point and output."""
    gm, iout, report = ([], []), ([], []), []
    for point in points:
        temp, vdd, code = point
        m, g = model[point], generator[point]
        rref_model = model_fit.rref_at(params, temp)
        for n in range(4):
            gm[0].append(m[n] / rref_model)
            gm[1].append(g[5 + n])
            iout[0].append(m[4 + n])
            iout[1].append(g[1 + n])
            report.append(f"{temp:g} {vdd:g} {code} {n} {gm[0][-1] * 1e3:.4f} {gm[1][-1] * 1e3:.4f} "
                          f"{100 * (gm[0][-1] / gm[1][-1] - 1):+.3f} {iout[0][-1] * 1e6:.3f} "
                          f"{iout[1][-1] * 1e6:.3f} {100 * (iout[0][-1] / iout[1][-1] - 1):+.3f}")
    return gm, iout, report


def main():
    folder, _, netlist = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    params = fit(folder, netlist)
    card = ".model fitted paddock_bias " + " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items()))
    (folder / "model_params.spice").write_text(f"* model parameters at {corner}, fitted by benches/model.py\n{card}\n")

    # the fit is closed from here on; the held-out points are first used below
    points = FIT_POINTS + HELDOUT_POINTS
    model = model_points(card, points)
    generator, fallbacks, change = generator_points(netlist, points)

    header = "temp vdd code output gm_model_ms gm_transistor_ms gm_error_pct iout_model_ua iout_transistor_ua iout_error_pct"
    report = [header]
    errors = {}
    for name, group in (("fit", FIT_POINTS), ("default", [p for p in FIT_POINTS if p[2] == DEFAULT_CODE]),
                        ("heldout", HELDOUT_POINTS)):
        gm, iout, lines = compare(params, model, generator, group)
        errors[name] = (worst_pct(*gm), worst_pct(*iout))
        if name != "default":
            report += [f"# {name} points"] + lines
    (folder / "compare.txt").write_text("\n".join(report) + "\n")

    # the model's own figures at the corner's temperature and supply
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    here = [point for point in FIT_POINTS
            if point[0] == corner_temp and abs(point[1] - corner_vdd) < 1e-9 and point[2] == DEFAULT_CODE]
    if len(here) != 1:
        fail(f"the corner's own point ({corner_temp} C, {corner_vdd} V) is not among the model's points")
    for n in range(4):
        print(f"gm_rref_model = {model[here[0]][n]:.6g}")
        print(f"iout_model_ua = {model[here[0]][4 + n] * 1e6:.6g}")
    print(f"generator_fallbacks = {fallbacks}")
    if change is not None:
        print(f"fallback_change_pct = {change:.3g}")
    print(f"iout_error_pct = {errors['fit'][1]:.4g}")
    print(f"gm_trim_error_pct = {errors['fit'][0]:.4g}")
    print(f"gm_error_pct = {errors['default'][0]:.4g}")
    print(f"heldout_iout_error_pct = {errors['heldout'][1]:.4g}")
    print(f"heldout_error_pct = {errors['heldout'][0]:.4g}")


if __name__ == "__main__":
    main()
