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


def run(name, points="", extra="", suffix=""):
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
    return text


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


def main():
    folder, _, netlist = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # core and replica: IB, k IB, the gate step and the balanced vc, then
    # the pair's law with M2's drain where the balanced servo holds it
    vc, core, worst = balance(folder, netlist)
    print(f"balance_error_mv = {1e3 * worst:.4g}")
    vinj = {p["temp"]: p["vinj"] for p in core if p["vdd"] == model_fit.VNOM and p["code"] == DEFAULT_CODE}
    chords = [(p["temp"], vc[(p["temp"], p["vdd"], int(p["code"]))], p["dv"], p["kib"]) for p in core]
    params = replica_laws(folder, vinj, chords)
    params.update(model_fit.fit_core(core))
    servo = max(abs(model_fit.servo_vc(params, temp, vdd, code)[0] - vc[(temp, vdd, code)])
                for temp, vdd, code in vc)
    print(f"servo_vc_error_mv = {1e3 * servo:.4g}")
    for prefix in ("pair", "diode"):
        print(f"{prefix}_law_error_pct = {params.pop(prefix + '_worst_pct'):.4g}")

    # mirror at the PC current and vc that the fitted servo gives, at every
    # compared code
    lines, targets = [], {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            for code in CODES:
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

    card = ".model fitted paddock_bias " + " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items()))
    (folder / "model_params.spice").write_text(f"* model parameters at {corner}, fitted by benches/model.py\n{card}\n")

    # the compiled model at every point and compared code
    lines = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            for code in CODES:
                lines += set_point(temp, vdd, code)
                lines += ["op", "let io0 = i(vo0)", "let io1 = i(vo1)", "let io2 = i(vo2)", "let io3 = i(vo3)",
                          "let g0 = v(gmr0)", "let g1 = v(gmr1)", "let g2 = v(gmr2)", "let g3 = v(gmr3)",
                          f'echo "row model {temp} {vdd} {code} $&g0 $&g1 $&g2 $&g3 $&io0 $&io1 $&io2 $&io3"',
                          "destroy all"]
    text = run("model", "\n".join(lines), extra=card)
    model = rows(text, "model", 11)

    # the whole generator on transistors at the same points, a deck for each
    # supply so that the operating-point hints follow vdd
    # ngspice's transient fallback runs 10 us by default, about 6 time
    # constants of the tap filters at ss_hot, which leaves each RF gate a
    # few mV short, so here it runs 20 us where a point needs it.
    nodesets = (ROOT / "benches" / "nodesets.spice").read_text()
    decks = []
    for vdd in SUPPLIES:
        for temp in TEMPS:
            lines = ["optran 1 1 1 100n 20u 0", f"option temp={temp}"]
            for code in CODES:
                lines += [f"alter vt{n} dc={vdd if bit else 0}" for n, bit in enumerate(bits(code))]
                lines += ["op", "let rref = 0.2/abs(v.xdut.vrtop#branch)/180"]
                lines += [f"let i{n} = v.xdut.xl{n}.vin#branch" for n in range(4)]
                lines += [f'echo "row generator_op {temp} {vdd} {code} $&rref $&i0 $&i1 $&i2 $&i3"',
                          "ac lin 1 100k 100k"]
                # The tap's filter takes part of the source's swing at 100 kHz,
                # so gm is taken against the RF gate's own AC voltage.
                lines += [f"let g{n} = abs(v.xdut.xl{n}.vd#branch)/abs(v(xdut.xl{n}.rfgate))" for n in range(4)]
                lines += [f'echo "row generator_ac {temp} {vdd} {code} $&g0 $&g1 $&g2 $&g3"', "destroy all"]
            extra = f".param vdd={vdd}\n" + fixture(netlist) + "\n" + nodesets
            decks.append(("\n".join(lines), extra, f"_{vdd}_{temp}"))

    # one ngspice process a deck, three at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        logs = list(pool.map(lambda deck: run("generator", deck[0], extra=deck[1], suffix=deck[2]), decks))
    text = "\n".join(logs)
    fallbacks = len(re.findall(r"transient op started", text, re.I))
    generator_op = sorted(rows(text, "generator_op", 8))
    generator_ac = sorted(rows(text, "generator_ac", 7))
    model = sorted(model)
    if not (len(model) == len(generator_op) == len(generator_ac) == len(TEMPS) * len(SUPPLIES) * len(CODES)):
        fail("model or generator run is missing points")

    # compare on the RF cell's gm, each with its own Rref, and on the
    # output current
    report = ["temp vdd code output gm_model_ms gm_transistor_ms gm_error_pct iout_model_ua iout_transistor_ua iout_error_pct"]
    gm = {code: ([], []) for code in CODES}
    iout = ([], [])
    for m, op, ac in zip(model, generator_op, generator_ac):
        temp, vdd, code = m[0], m[1], int(m[2])
        if not (tuple(m[:3]) == tuple(op[:3]) == tuple(ac[:3])):
            fail(f"model and generator points differ: {m[:3]} against {op[:3]} and {ac[:3]}")
        rref_model = model_fit.rref_at(params, temp)
        for n in range(4):
            gm[code][0].append(m[3 + n] / rref_model)
            gm[code][1].append(ac[3 + n])
            iout[0].append(m[7 + n])
            iout[1].append(op[4 + n])
            report.append(f"{temp:g} {vdd:g} {code} {n} {gm[code][0][-1] * 1e3:.4f} {gm[code][1][-1] * 1e3:.4f} "
                          f"{100 * (gm[code][0][-1] / gm[code][1][-1] - 1):+.3f} {iout[0][-1] * 1e6:.3f} "
                          f"{iout[1][-1] * 1e6:.3f} {100 * (iout[0][-1] / iout[1][-1] - 1):+.3f}")
    (folder / "compare.txt").write_text("\n".join(report) + "\n")

    # the model's own figures at the corner's temperature and supply
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    here = [m for m in model
            if m[0] == corner_temp and abs(m[1] - corner_vdd) < 1e-9 and m[2] == DEFAULT_CODE]
    if len(here) != 1:
        fail(f"the corner's own point ({corner_temp} C, {corner_vdd} V) is not among the model's points")
    for n in range(4):
        print(f"gm_rref_model = {here[0][3 + n]:.6g}")
        print(f"iout_model_ua = {here[0][7 + n] * 1e6:.6g}")
    trim = max(worst_pct(*gm[code]) for code in CODES)
    print(f"generator_fallbacks = {fallbacks}")
    print(f"iout_error_pct = {worst_pct(*iout):.4g}")
    print(f"gm_trim_error_pct = {trim:.4g}")
    print(f"gm_error_pct = {worst_pct(*gm[DEFAULT_CODE]):.4g}")


if __name__ == "__main__":
    main()
