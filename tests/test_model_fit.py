"""Model fitting: known answers and inputs that must fail."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit

ROOT = Path(__file__).resolve().parent.parent
TEMPS = [-40, 27, 125]
TRUE_LAW = {"is": 2e-5, "is_tc1": -4e-3, "is_tc2": 1e-6, "vt": 0.42, "vt_tc1": -6e-4, "vt_tc2": 1e-7,
            "n": 1.5, "n_tc1": -2e-3, "n_tc2": 5e-6, "alpha": 2.6, "theta": 1.5}


def sweeps(law):
    volts = [np.arange(0.3, 0.9, 0.005) for _ in TEMPS]
    currents = [model_fit.drain_current(law, v, t) for v, t in zip(volts, TEMPS)]
    return volts, currents


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_law_fit_recovers_current_and_gm():
    volts, currents = sweeps(TRUE_LAW)
    law = model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6)
    assert law["worst_pct"] < 0.1
    for temp in (-40, 27, 75, 125):
        v = np.linspace(0.55, 0.75, 9)
        assert np.allclose(model_fit.drain_current(law, v, temp), model_fit.drain_current(TRUE_LAW, v, temp), rtol=5e-3)
        assert np.allclose(model_fit.drain_gm(law, v, temp), model_fit.drain_gm(TRUE_LAW, v, temp), rtol=1e-2)


def test_law_fit_follows_a_doubled_current():
    volts, currents = sweeps(TRUE_LAW)
    law = model_fit.fit_law("pair", TEMPS, volts, [2 * i for i in currents], 40e-6, 960e-6)
    ratio = model_fit.drain_gm(law, 0.65, 27) / model_fit.drain_gm(TRUE_LAW, 0.65, 27)
    assert ratio == pytest.approx(2, rel=0.01)


def test_gm_is_the_slope_of_the_current():
    v = np.linspace(0.4, 0.8, 401)
    current = model_fit.drain_current(TRUE_LAW, v, 27)
    assert np.allclose(model_fit.drain_gm(TRUE_LAW, v, 27)[1:-1], np.gradient(current, v)[1:-1], rtol=1e-3)


def test_law_fit_refuses_bad_sweeps():
    volts, currents = sweeps(TRUE_LAW)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, [-i for i in currents], 40e-6, 480e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, [v[::-1] for v in volts], currents, 40e-6, 480e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS[:2], volts[:2], currents[:2], 40e-6, 480e-6)
    garbled = [c.copy() for c in currents]
    garbled[1][10] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, garbled, 40e-6, 480e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, [c[:-3] for c in currents], 40e-6, 480e-6)


def test_chord_of_a_square_law():
    # far above threshold with theta = 0 and alpha = 2 the law is K (V - Vt)^2,
    # whose chord over a step s around vc is 2 K s (vc - Vt)
    law = dict(TRUE_LAW, vt=-0.2, vt_tc1=0, vt_tc2=0, alpha=2.0, theta=0.0, is_tc1=0, is_tc2=0, n_tc1=0, n_tc2=0)
    phi = model_fit.thermal_voltage(27)
    k = law["is"] / (2 * law["n"] * phi) ** 2
    step, current = 0.1, 3e-4
    expected = law["vt"] + current / (2 * k * step)
    assert model_fit.chord_vc(law, 27, step, current) == pytest.approx(expected, abs=2e-3)
    assert model_fit.chord_vc(law, 27, step, 2 * current) > model_fit.chord_vc(law, 27, step, current) + 0.1


def core_points(ib=8e-6, k_unit=1.2, k_fixed=22.0):
    points = []
    for temp in TEMPS:
        for vdd in (1.08, 1.2, 1.32):
            for code in (0, 3, 7):
                dt = temp - 27
                current = ib * (1 + 3e-3 * dt) * (1 + 0.01 * (vdd - 1.2))
                rin = 15e3 * (1 + 1.7e-4 * dt)
                points.append({"temp": temp, "vdd": vdd, "code": code, "ib": current, "isbot": current * 1.001,
                               "kib": k_unit * (k_fixed + code) * current, "dv": current * rin,
                               "rref": 91 * (1 + 1.7e-4 * dt), "vinj": 0.4, "error": 0.0})
    return points


def test_core_fit_known_answer():
    params = model_fit.fit_core(core_points())
    assert params["ib"] == pytest.approx(8e-6, rel=1e-6)
    assert params["ib_tc1"] == pytest.approx(3e-3, rel=1e-4)
    assert params["ib_supply"] == pytest.approx(0.01, rel=1e-3)
    assert params["k_unit"] == pytest.approx(1.2, rel=1e-6)
    assert params["k_fixed"] == pytest.approx(22, rel=1e-6)
    assert params["r_inner"] == pytest.approx(15e3, rel=1e-6)
    assert params["rref_tc1"] == pytest.approx(1.7e-4, rel=1e-4)
    assert params["string_imbalance"] == pytest.approx(1e-3, rel=1e-3)


def test_core_fit_refuses_bad_points():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_core([])
    points = core_points()
    points[4]["kib"] = -points[4]["kib"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_core(points)
    points = core_points()
    points[2]["dv"] = float("nan")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_core(points)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_core([p for p in core_points() if p["code"] == 3])


def mirror_sweeps(ratios):
    ipc = np.linspace(50e-6, 600e-6, 50)
    return {(temp, vdd): np.column_stack([ipc] + [r * ipc / 2 for r in ratios])
            for temp in TEMPS for vdd in (1.08, 1.2, 1.32)}


def test_mirror_fit_keeps_each_output_in_place():
    targets = {key: 250e-6 for key in mirror_sweeps([1, 1, 1, 1])}
    for ratios in ([0.92, 1.0, 1.01, 0.99], [1.01, 0.99, 1.0, 0.92]):
        params = model_fit.fit_mirror(mirror_sweeps(ratios), targets)
        fitted = [params[f"mirror{n}"] for n in range(4)]
        assert np.allclose(fitted, ratios, rtol=1e-6)


def test_mirror_fit_refuses_bad_sweeps():
    sweeps_ = mirror_sweeps([1, 1, 1, 1])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_mirror(sweeps_, {key: 1e-3 for key in sweeps_})
    garbled = {key: value[:, :4] for key, value in sweeps_.items()}
    with pytest.raises(model_fit.FitError):
        model_fit.fit_mirror(garbled, {key: 250e-6 for key in sweeps_})
    with pytest.raises(model_fit.FitError):
        model_fit.fit_mirror({}, {})


def test_bench_rows_refuse_garbled_lines():
    bench = bench_module()
    assert bench.rows("row core 1 2 3\nother\n", "core", 3) == [[1.0, 2.0, 3.0]]
    with pytest.raises(SystemExit):
        bench.rows("row core 1 x 3\n", "core", 3)
    with pytest.raises(SystemExit):
        bench.rows("row core 1 2\n", "core", 3)


def test_bench_worst_in_both_orders():
    bench = bench_module()
    assert bench.worst_pct([1.0, 1.05, 0.98], [1.0, 1.0, 1.0]) == pytest.approx(5.0)
    assert bench.worst_pct([0.98, 1.05, 1.0], [1.0, 1.0, 1.0]) == pytest.approx(5.0)
    assert bench.worst_pct([1.0, 0.9], [1.0, 1.0]) == pytest.approx(10.0)
    with pytest.raises(SystemExit):
        bench.worst_pct([1.0, 1.0], [1.0])
    with pytest.raises(SystemExit):
        bench.worst_pct([1.0, float("nan")], [1.0, 1.0])


def test_chords_pull_the_law_to_the_servo():
    # sweeps of one law, chords of a law 20 mV lower in threshold: the fit
    # must move its chord toward the chords and away from the sweeps
    volts, currents = sweeps(TRUE_LAW)
    shifted = dict(TRUE_LAW, vt=TRUE_LAW["vt"] - 0.02)
    chords = []
    for temp in TEMPS:
        for vc in (0.6, 0.65, 0.7):
            step = 0.15
            current = (model_fit.drain_current(shifted, vc + step / 2, temp)
                       - model_fit.drain_current(shifted, vc - step / 2, temp))
            chords.append((temp, vc, step, float(current)))
    plain = model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6)
    pulled = model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6, chords)
    for temp, vc, step, current in chords:
        target = model_fit.chord_vc(shifted, temp, step, current)
        assert abs(model_fit.chord_vc(pulled, temp, step, current) - target) < 0.3 * abs(
            model_fit.chord_vc(plain, temp, step, current) - target)


def test_chords_must_match_a_sweep():
    volts, currents = sweeps(TRUE_LAW)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6, [(85, 0.65, 0.15, 1e-4)])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6, [(27, 0.65, 0.15, -1e-4)])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_law("pair", TEMPS, volts, currents, 40e-6, 480e-6, [(27, np.nan, 0.15, 1e-4)])


def test_held_out_points_share_no_axis_value_with_the_fit():
    bench = bench_module()
    assert len(bench.HELDOUT_POINTS) == 8
    assert not set(bench.HELDOUT_TEMPS) & set(bench.TEMPS)
    assert not set(bench.HELDOUT_SUPPLIES) & set(bench.SUPPLIES)
    assert not set(bench.HELDOUT_CODES) & set(bench.CODES)
    assert not set(bench.HELDOUT_POINTS) & set(bench.FIT_POINTS)


RAW = """Title: * generator
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xbias.vc)\tvoltage
\t2\tv(n.xdut.xbias.xamp.x0.nsg13_lv_pmos#gp)\tvoltage
\t3\tv(xdut.xl0.tap)\tvoltage
\t4\ti(vsup)\tcurrent
Values:
 0\t1.2
\t0.6512
\t1.04
\t-0.5e-1
\t-1.5e-3
"""


def test_rawfile_gives_node_voltages_by_name(tmp_path):
    bench = bench_module()
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert bench.read_raw(path) == {"vdd": 1.2, "xdut.xbias.vc": 0.6512, "xdut.xl0.tap": -0.05}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\t-1.5e-3\n", ""),
    lambda text: text.replace("0.6512", "0.65x2"),
    lambda text: text.replace("No. Variables: 5", "No. Variables: 6"),
    lambda text: text.replace("Values:", "Value"),
    lambda text: "",
])
def test_garbled_rawfile_fails(tmp_path, garble):
    bench = bench_module()
    path = tmp_path / "op.raw"
    path.write_text(garble(RAW))
    with pytest.raises(SystemExit):
        bench.read_raw(path)
    with pytest.raises(SystemExit):
        bench.read_raw(tmp_path / "missing.raw")


def test_neighbours_nearest_first_on_scaled_axes():
    bench = bench_module()
    candidates = [(27, 1.2, 3), (125, 1.32, 0), (125, 1.2, 3), (125, 1.32, 7), (-40, 1.32, 3), (125, 1.32, 3)]
    assert bench.neighbours((125, 1.32, 3), candidates) == [
        (125, 1.32, 0), (125, 1.2, 3), (125, 1.32, 7), (-40, 1.32, 3), (27, 1.2, 3)]
    assert bench.neighbours((125, 1.32, 3), [(125, 1.32, 3)]) == []


def test_generator_rows_must_name_their_point():
    bench = bench_module()
    text = ("row generator_op 85 1.26 6 92.9 1e-4 1e-4 1e-4 1e-4\n"
            "row generator_ac 85 1.26 6 0.011 0.011 0.011 0.012\n")
    assert bench.generator_figures(text, (85, 1.26, 6)) == [92.9, 1e-4, 1e-4, 1e-4, 1e-4, 0.011, 0.011, 0.011, 0.012]
    with pytest.raises(SystemExit):
        bench.generator_figures(text, (85, 1.26, 1))
    with pytest.raises(SystemExit):
        bench.generator_figures(text.splitlines()[0], (85, 1.26, 6))
    with pytest.raises(SystemExit):
        bench.generator_figures(text + text, (85, 1.26, 6))


def chord_params(factor):
    """A fitted core and pair law, and the vc where a given chord factor balances them."""
    params = {"ib": 8e-6, "ib_tc1": 3e-3, "ib_tc2": 0.0, "ib_supply": 0.01, "k_unit": 1.2, "k_fixed": 22.0,
              "k_supply": 0.0, "r_inner": 15e3, "r_inner_tc1": 1.7e-4, "r_inner_tc2": 0.0}
    params.update({f"pair_{key}": value for key, value in TRUE_LAW.items()})
    balanced = {}
    for temp in TEMPS:
        for vdd in (1.08, 1.2, 1.32):
            for code in (0, 3, 7):
                _, kib, step = model_fit.servo_terms(params, temp, vdd, code)
                balanced[(temp, vdd, code)] = model_fit.chord_vc(
                    TRUE_LAW, temp, step, kib * factor(temp, vdd, code))
    return params, balanced


def test_chord_fit_known_answer():
    params, balanced = chord_params(lambda temp, vdd, code: 0.99 * (1 + 0.003 * code) * (1 - 0.03 * (vdd - 1.2)))
    fitted = model_fit.fit_chord(params, balanced)
    assert fitted["chord_scale"] == pytest.approx(0.99, rel=1e-4)
    assert fitted["chord_code"] == pytest.approx(0.003, rel=1e-3)
    assert fitted["chord_supply"] == pytest.approx(-0.03, rel=1e-3)
    assert abs(fitted["chord_tc1"]) < 1e-7
    params.update(fitted)
    for (temp, vdd, code), vc in balanced.items():
        assert model_fit.servo_vc(params, temp, vdd, code)[0] == pytest.approx(vc, abs=1e-6)


def test_chord_fit_follows_a_larger_injection_and_refuses_a_far_larger_one():
    params, balanced = chord_params(lambda temp, vdd, code: 1.5)
    fitted = model_fit.fit_chord(params, balanced)
    assert fitted["chord_scale"] == pytest.approx(1.5, rel=1e-4)
    assert abs(fitted["chord_code"]) < 1e-6 and abs(fitted["chord_supply"]) < 1e-6
    params, balanced = chord_params(lambda temp, vdd, code: 2.5)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, balanced)


def test_chord_fit_refuses_bad_points():
    params, balanced = chord_params(lambda temp, vdd, code: 1.0)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, {})
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, {key: vc for key, vc in balanced.items() if key[2] == 3})
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, {key: vc for key, vc in balanced.items() if key[0] != 125})
    garbled = dict(balanced)
    garbled[(27, 1.2, 3)] = float("nan")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, garbled)
    # a vc far below threshold gives no chord to fit
    garbled = dict(balanced)
    garbled[(27, 1.2, 3)] = -5.0
    with pytest.raises(model_fit.FitError):
        model_fit.fit_chord(params, garbled)
