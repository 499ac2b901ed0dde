"""Parameters of the Verilog-A model from block runs, and its equations in numpy."""

import numpy as np
from scipy.optimize import least_squares

TNOM = 27.0
VNOM = 1.2
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5

LAW_KEYS = ("is", "is_tc1", "is_tc2", "vt", "vt_tc1", "vt_tc2", "n", "n_tc1", "n_tc2", "alpha", "theta")


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def _soft(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def _sigma(x):
    return 1 / (1 + np.exp(-np.clip(x, -60, 60)))


def law_at(law, temp_c):
    """Specific current, threshold and slope factor of a law at temp_c."""
    dt = np.asarray(temp_c, dtype=float) - TNOM
    scale = law["is"] * np.exp(law["is_tc1"] * dt + law["is_tc2"] * dt**2)
    vt = law["vt"] + law["vt_tc1"] * dt + law["vt_tc2"] * dt**2
    n = law["n"] + law["n_tc1"] * dt + law["n_tc2"] * dt**2
    return scale, vt, n


def _raw_current(scale, vt, n, alpha, theta, v, temp_c):
    phi = thermal_voltage(temp_c)
    soft = _soft((np.asarray(v, dtype=float) - vt) / (2 * n * phi))
    return scale * soft**alpha / (1 + theta * 2 * n * phi * soft)


def _raw_gm(scale, vt, n, alpha, theta, v, temp_c):
    phi = thermal_voltage(temp_c)
    x = (np.asarray(v, dtype=float) - vt) / (2 * n * phi)
    soft, sigma = _soft(x), _sigma(x)
    u = 2 * n * phi * soft
    return scale * sigma * soft ** (alpha - 1) * (alpha * (1 + theta * u) / (2 * n * phi) - theta * soft) / (1 + theta * u) ** 2


def drain_current(law, v, temp_c):
    """EKV drain current with a free exponent and mobility reduction, as in the model."""
    scale, vt, n = law_at(law, temp_c)
    return _raw_current(scale, vt, n, law["alpha"], law["theta"], v, temp_c)


def drain_gm(law, v, temp_c):
    scale, vt, n = law_at(law, temp_c)
    return _raw_gm(scale, vt, n, law["alpha"], law["theta"], v, temp_c)


def _check(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0:
            raise FitError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: data not finite")


def _quadratic(temps, values):
    c2, c1, c0 = np.polyfit(np.asarray(temps, dtype=float) - TNOM, values, 2)
    return c0, c1, c2


CHORD_WEIGHT = 10.0


def fit_law(name, temps, volts, currents, low, high, chords=()):
    """Fit one law to I(V) sweeps at three temperatures or more.

    Only points with low <= I <= high are fitted, so the law is judged where
    the circuit runs. Both log(I) and the slope dI/dV of the sweep are held to
    it, since the model's figure is a gm. Each temperature has its own
    specific current, threshold and slope factor; the exponent and the
    mobility term are shared, which keeps the temperature curves smooth.

    chords: (temp, vc, step, current) of balanced servo points, where two
    devices on the law with gates step apart around vc differ by current.
    They are held to the law ten times harder than a sweep point, because
    the servo's vc rests on that difference at every trim code.
    """
    if not (len(temps) == len(volts) == len(currents)) or len(set(temps)) < 3:
        raise FitError(f"{name}: needs sweeps at three temperatures or more")
    rows = []
    for temp, v, i in zip(temps, volts, currents):
        v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
        _check(name, v, i)
        if v.shape != i.shape or v.size < 5:
            raise FitError(f"{name}: sweep at {temp} C is short or unequal")
        if np.any(np.diff(v) <= 0):
            raise FitError(f"{name}: sweep at {temp} C is not monotonic in voltage")
        slope = np.gradient(i, v)
        keep = (i >= low) & (i <= high)
        if keep.sum() < 5:
            raise FitError(f"{name}: fewer than 5 points between {low} and {high} A at {temp} C")
        rows.append((temp, v[keep], i[keep], slope[keep]))
    index = {temp: j for j, (temp, _, _, _) in enumerate(rows)}
    for temp, vc, step, current in chords:
        _check(name, [temp, vc, step, current])
        if temp not in index:
            raise FitError(f"{name}: a chord at {temp} C has no sweep")
        if step <= 0 or current <= 0:
            raise FitError(f"{name}: a chord at {temp} C has no positive step and current")

    def residual(p):
        alpha, theta = p[-2], p[-1]
        parts = []
        for j, (temp, v, i, slope) in enumerate(rows):
            law = (np.exp(p[3 * j]), p[3 * j + 1], p[3 * j + 2], alpha, theta)
            parts.append(np.log(_raw_current(*law, v, temp) / i))
            parts.append(_raw_gm(*law, v, temp) / slope - 1)
        for temp, vc, step, current in chords:
            j = index[temp]
            law = (np.exp(p[3 * j]), p[3 * j + 1], p[3 * j + 2], alpha, theta)
            chord = _raw_current(*law, vc + step / 2, temp) - _raw_current(*law, vc - step / 2, temp)
            parts.append([CHORD_WEIGHT * np.log(max(chord, 1e-300) / current)])
        return np.concatenate(parts)

    start, lower, upper = [], [], []
    for _, _, i, _ in rows:
        start += [np.log(np.median(i)), 0.4, 1.5]
        lower += [-30.0, -0.5, 0.8]
        upper += [5.0, 1.2, 4.0]
    start += [2.0, 1.0]
    lower += [1.0, 0.0]
    upper += [4.0, 1000.0]
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise FitError(f"{name}: fit did not converge ({result.message})")
    p = result.x
    temps_fitted = [row[0] for row in rows]
    law = {"alpha": p[-2], "theta": p[-1]}
    for key, column in (("is", 0), ("vt", 1), ("n", 2)):
        values = [p[3 * j + column] for j in range(len(rows))]
        c0, c1, c2 = _quadratic(temps_fitted, values)
        if key == "is":
            law.update({"is": float(np.exp(c0)), "is_tc1": c1, "is_tc2": c2})
        else:
            law.update({key: c0, f"{key}_tc1": c1, f"{key}_tc2": c2})
    law["worst_pct"] = float(100 * np.max(np.abs(residual(p))))
    return law


def fit_poly_temp(name, temps, values):
    """value = v0 (1 + tc1 dT + tc2 dT^2), through points at three temperatures or more."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    _check(name, temps, values)
    if len(set(temps.tolist())) < 3:
        raise FitError(f"{name}: needs three temperatures")
    c0, c1, c2 = _quadratic(temps, values)
    if c0 <= 0:
        raise FitError(f"{name}: fitted value at {TNOM} C is not positive")
    return c0, c1 / c0, c2 / c0


def fit_core(points):
    """IB, the injection ratio and the string from the core runs.

    points: dicts with temp, vdd, code, ib, isbot, kib, dv, rref.
    """
    if not points:
        raise FitError("core: no data")
    for p in points:
        _check("core", [p[k] for k in ("temp", "vdd", "code", "ib", "isbot", "kib", "dv", "rref")])
        if p["ib"] <= 0 or p["kib"] <= 0 or p["dv"] <= 0 or p["rref"] <= 0:
            raise FitError(f"core: non-positive figure at {p['temp']} C, {p['vdd']} V")
    temp = np.array([p["temp"] for p in points], dtype=float)
    vdd = np.array([p["vdd"] for p in points], dtype=float)
    code = np.array([p["code"] for p in points], dtype=float)
    ib = np.array([p["ib"] for p in points])
    kib = np.array([p["kib"] for p in points])
    dv = np.array([p["dv"] for p in points])
    isbot = np.array([p["isbot"] for p in points])
    rref = np.array([p["rref"] for p in points])
    if len(set(code.tolist())) < 2:
        raise FitError("core: needs two trim codes or more")
    dt, ds = temp - TNOM, vdd - VNOM

    def ib_model(p, dt, ds):
        return p[0] * (1 + p[1] * dt + p[2] * dt**2) * (1 + p[3] * ds)

    fit = least_squares(lambda p: ib_model(p, dt, ds) / ib - 1, [np.median(ib), 0, 0, 0], x_scale="jac")
    params = {"ib": fit.x[0], "ib_tc1": fit.x[1], "ib_tc2": fit.x[2], "ib_supply": fit.x[3]}

    def k_model(p, code, ds):
        return p[0] * (p[1] + code) * (1 + p[2] * ds)

    k = kib / ib
    fit = least_squares(lambda p: k_model(p, code, ds) / k - 1, [1.2, 22, 0], x_scale="jac")
    params.update(k_unit=fit.x[0], k_fixed=fit.x[1], k_supply=fit.x[2])

    nominal = np.isclose(vdd, VNOM)
    if nominal.sum() < 3:
        raise FitError("core: needs the nominal supply at three temperatures")
    r0, r1, r2 = fit_poly_temp("string", temp[nominal], (dv / ib)[nominal])
    params.update(r_inner=r0, r_inner_tc1=r1, r_inner_tc2=r2)
    r0, r1, r2 = fit_poly_temp("rref", temp[nominal], rref[nominal])
    params.update(rref=r0, rref_tc1=r1, rref_tc2=r2)
    params["string_imbalance"] = float(np.mean((isbot - ib) / ib))
    return params


def fit_mirror(sweeps, targets):
    """Output ratios against half of PC, at the PC current the servo asks.

    sweeps: {(temp, vdd, ...): array of rows ipc, io0, io1, io2, io3};
    targets: the PC current at the same keys, which may also name a code.
    """
    if not sweeps:
        raise FitError("mirror: no data")
    keys, ratios = [], []
    for key, data in sorted(sweeps.items()):
        data = np.asarray(data, dtype=float)
        _check("mirror", data)
        if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 5:
            raise FitError(f"mirror: garbled sweep at {key}")
        order = np.argsort(data[:, 0])
        ipc = data[order, 0]
        target = targets[key]
        if not ipc[0] <= target <= ipc[-1]:
            raise FitError(f"mirror: PC current {target:.3e} A outside the sweep at {key}")
        ratios.append([np.interp(target, ipc, data[order, n + 1]) / (target / 2) for n in range(4)])
        keys.append(key)
    ratios = np.array(ratios)
    temp = np.array([k[0] for k in keys], dtype=float)
    vdd = np.array([k[1] for k in keys], dtype=float)
    mean = ratios.mean(axis=1)

    def model(p):
        return p[0] * (1 + p[1] * (vdd - VNOM)) * (1 + p[2] * (temp - TNOM))

    fit = least_squares(lambda p: model(p) / mean - 1, [1, 0, 0], x_scale="jac")
    params = {"mirror_supply": fit.x[1], "mirror_tc1": fit.x[2]}
    spread = (ratios / mean[:, None]).mean(axis=0)
    for n in range(4):
        params[f"mirror{n}"] = fit.x[0] * spread[n]
    return params


def chord_vc(law, temp_c, step, current):
    """vc where a pair on the law, gates step apart around vc, differs by current."""
    from scipy.optimize import brentq

    def error(vc):
        upper = drain_current(law, vc + step / 2, temp_c)
        lower = drain_current(law, vc - step / 2, temp_c)
        with np.errstate(divide="ignore"):
            return np.log(max(upper - lower, 1e-300)) - np.log(current)

    return brentq(error, -0.5, 1.5, xtol=1e-9)


def servo_terms(params, temp_c, vdd, code):
    """IB, k IB and the gate step of the fitted core."""
    dt, ds = temp_c - TNOM, vdd - VNOM
    ib = params["ib"] * (1 + params["ib_tc1"] * dt + params["ib_tc2"] * dt**2) * (1 + params["ib_supply"] * ds)
    k = params["k_unit"] * (params["k_fixed"] + code) * (1 + params["k_supply"] * ds)
    rin = params["r_inner"] * (1 + params["r_inner_tc1"] * dt + params["r_inner_tc2"] * dt**2)
    return ib, k * ib, ib * rin


def chord_factor(params, temp_c, vdd, code):
    dt, ds = temp_c - TNOM, vdd - VNOM
    return (params["chord_scale"] * (1 + params["chord_code"] * code) * (1 + params["chord_supply"] * ds)
            * (1 + params["chord_tc1"] * dt + params["chord_tc2"] * dt**2))


def fit_chord(params, balanced):
    """Factor on k IB that puts the servo's vc where the transistors balance.

    M2's drain sits at inj, which falls by 60 to 85 mV from code 000 to 111
    and rises with the supply, while the pair's law comes from one drain
    voltage per temperature. The law's chord at each balanced vc, against
    the fitted core's k IB, gives the factor the servo needs there.

    balanced: {(temp, vdd, code): vc} at three temperatures, two supplies
    and two codes or more.
    """
    if not balanced:
        raise FitError("chord: no data")
    keys = sorted(balanced)
    temp, vdd, code = (np.array([key[n] for key in keys], dtype=float) for n in range(3))
    vc = np.array([balanced[key] for key in keys], dtype=float)
    _check("chord", temp, vdd, code, vc)
    if len(set(temp.tolist())) < 3 or len(set(vdd.tolist())) < 2 or len(set(code.tolist())) < 2:
        raise FitError("chord: needs three temperatures, two supplies and two codes")
    law = law_of(params, "pair")
    ratio = []
    for t, v, c, x in zip(temp, vdd, code, vc):
        _, kib, step = servo_terms(params, t, v, c)
        chord = drain_current(law, x + step / 2, t) - drain_current(law, x - step / 2, t)
        # a factor this far from 1 means the law or the balance is broken
        if not 0.5 < chord / kib < 2:
            raise FitError(f"chord: the law's chord is {chord / kib:.3g} times k IB at {t} C, {v} V, code {c:g}")
        ratio.append(chord / kib)
    ratio = np.array(ratio)
    dt, ds = temp - TNOM, vdd - VNOM

    def factor(p):
        return p[0] * (1 + p[1] * code) * (1 + p[2] * ds) * (1 + p[3] * dt + p[4] * dt**2)

    fit = least_squares(lambda p: np.log(factor(p) / ratio), [1, 0, 0, 0, 0], x_scale="jac")
    if not fit.success:
        raise FitError(f"chord: fit did not converge ({fit.message})")
    return dict(zip(("chord_scale", "chord_code", "chord_supply", "chord_tc1", "chord_tc2"), fit.x))


def servo_vc(params, temp_c, vdd, code):
    """vc where the pair around it carries k IB more on its upper gate, with the chord factor."""
    ib, kib, step = servo_terms(params, temp_c, vdd, code)
    return chord_vc(law_of(params, "pair"), temp_c, step, kib * chord_factor(params, temp_c, vdd, code)), ib


def law_of(params, prefix):
    return {key: params[f"{prefix}_{key}"] for key in LAW_KEYS}


def pc_current(params, temp_c, vdd, code):
    """vc of the servo and PC's current there: MC's current and the string's imbalance."""
    vc, ib = servo_vc(params, temp_c, vdd, code)
    mc = drain_current(law_of(params, "diode"), vc, temp_c)
    return vc, mc + params["string_imbalance"] * ib * mc / (mc + ib)


def rref_at(params, temp_c):
    dt = temp_c - TNOM
    return params["rref"] * (1 + params["rref_tc1"] * dt + params["rref_tc2"] * dt**2)
