#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/records, the sign-off limits and the cells."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PROCESSES = {"tt": ["tt"], "ss": ["ss_cold", "ss_hot"], "ff": ["ff_cold", "ff_hot"]}
TRIM_TEMPERATURES = [-40, 27, 125]

PORTS = {
    "vdd": ("supply", "1.08 to 1.32 V"),
    "vss": ("supply", "ground"),
    "vcas": ("input", "cascode gate bias of the RF cells and the replica, 1.0 V from a quiet source, drives gates only"),
    "trim0": ("input", "trim code bit 0 (LSB), static CMOS level"),
    "trim1": ("input", "trim code bit 1, static CMOS level"),
    "trim2": ("input", "trim code bit 2 (MSB), static CMOS level"),
    "en": ("input", "enable, active high, static CMOS level. Low turns the generator and its RF cells off"),
    "iout0": ("output", "sourced bias current into the bias_tap of RF cell 0"),
    "iout1": ("output", "sourced bias current into the bias_tap of RF cell 1"),
    "iout2": ("output", "sourced bias current into the bias_tap of RF cell 2"),
    "iout3": ("output", "sourced bias current into the bias_tap of RF cell 3"),
}

# Layout area per device area, for the blocks that are not drawn. MOS and
# resistors take the ratio of the drawn replica and OTA, but cap_cmim packs
# nearly solid, so it gets its own small overhead.
CAP_OVERHEAD = 1.15


class DatasheetError(Exception):
    pass


# records

def read_record(path, columns):
    """Comment lines, then a CSV table with exactly these columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    comments, body = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            if body:
                raise DatasheetError(f"{path}: comment line inside the table")
            comments.append(line.lstrip("# ").strip())
        elif line.strip():
            body.append(line)
    if not comments:
        raise DatasheetError(f"{path}: no comment lines naming the generator")
    if not body or body[0].split(",") != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, fields in enumerate(csv.reader(body[1:]), start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: table line {number} has {len(fields)} fields, not {len(columns)}")
        rows.append(dict(zip(columns, fields)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return comments, rows


def number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: '{text}' is not finite")
    return value


def run_of(path, comments):
    for line in comments:
        if line.startswith("run:"):
            return line[4:].strip()
    raise DatasheetError(f"{path}: no '# run:' line")


def numeric_table(path, columns, text_columns):
    comments, rows = read_record(path, columns)
    for row in rows:
        for column in columns:
            if column not in text_columns:
                row[column] = number(path, row[column])
    return comments, rows


# limits

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_limits(config):
    """Rows and corners of a configuration and the file it includes."""
    path = ROOT / "signoff" / f"{config}.toml"
    project = load_toml(path)
    locked = load_toml(ROOT / project["include"]) if "include" in project else {}
    specs = {}
    for spec in locked.get("spec", []) + project.get("spec", []):
        specs[spec["name"]] = spec
    corners = locked.get("corner", []) + project.get("corner", [])
    return specs, corners


def margin(spec, value):
    """Distance to the nearer limit in the row's unit, negative when missed."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(distances)


# rows whose limits carry no unit
UNITS = {"ft_typical": "GHz", "ft_corners": "GHz", "phase_margin": "deg"}


def unit_of(spec):
    unit = spec.get("unit") or UNITS.get(spec["name"], "")
    return f" {unit}" if unit else ""


def limit_text(spec):
    unit = unit_of(spec)
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def pending_rows():
    rows = {}
    path = ROOT / "signoff" / "pending"
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                key, _, reason = line.partition(" ")
                rows[key] = reason.strip()
    return rows


# figures

NAMES = {"ota": "OTA"}


def netlist_header(path, comments):
    """The run's '# netlist:' line as (extracted blocks, schematic blocks)."""
    for line in comments:
        if line.startswith("netlist:"):
            parts = dict(part.strip().partition(":")[::2] for part in line[8:].split(";"))
            if set(parts) != {"extracted", "schematic"}:
                break
            return tuple([] if parts[key].strip() == "none" else [name.strip() for name in parts[key].split(",")]
                          for key in ("extracted", "schematic"))
    raise DatasheetError(f"{path}: no '# netlist: extracted: ...; schematic: ...' line")


def joined(blocks):
    names = [NAMES.get(block, block) for block in blocks]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source_label(path, header, netlist, from_model):
    """What made a figure: the model, or the netlist that signoff names for
    the row with the blocks that the run's header gives as extracted."""
    if from_model:
        return "model"
    extracted, schematic = header
    if netlist == "layout" or (netlist in ("schematic", "") and extracted and not schematic):
        return f"extracted ({joined(extracted)} alone)" if extracted else "extracted"
    if netlist in ("schematic", ""):
        return f"schematic, {joined(extracted)} extracted" if extracted else "schematic"
    raise DatasheetError(f"{path}: netlist '{netlist}' is neither schematic nor layout")


def model_benches(config):
    project = load_toml(ROOT / "signoff" / f"{config}.toml")
    return {bench["name"] for bench in project.get("bench", []) if "model.py" in bench.get("command", "")}


def load_values(records):
    """Every row of the three configurations, grouped by row and corner."""
    figures = []
    for config in ("paddock", "replica", "ota"):
        path = records / f"values_{config}.csv"
        comments, rows = read_record(path, ["row", "where", "value", "unit", "netlist"])
        specs, _ = load_limits(config)
        run = run_of(path, comments)
        header = netlist_header(path, comments)
        models = model_benches(config)
        grouped, netlists = {}, {}
        for row in rows:
            if row["row"] not in specs:
                raise DatasheetError(f"{path}: row {row['row']} is not in signoff/{config}.toml")
            value = number(path, row["value"])
            grouped.setdefault((row["row"], row["where"]), []).append(value)
            netlists[(row["row"], row["where"])] = row["netlist"]
        for (name, where), values in grouped.items():
            spec = specs[name]
            from_model = spec["figure"].split(".")[0] in models
            source = source_label(path, header, netlists[(name, where)], from_model)
            figures.append({
                "config": config, "name": name, "where": where, "values": values,
                "spec": spec, "margin": min(margin(spec, value) for value in values),
                "source": source, "run": f"signoff run signoff/{config}.toml, {run.split('at commit ')[-1]}",
            })
    return figures


def required(figures, name, where):
    for figure in figures:
        if figure["config"] == "paddock" and figure["name"] == name and figure["where"] == where:
            return figure
    raise DatasheetError(f"values_paddock.csv: no {name} row at {where}")


def fmt(value):
    return f"{value:.5g}"


def row_table(figures):
    lines = ["| Row | Corner | Limit | Value | Margin | Figure | Run |",
             "|---|---|---|---|---|---|---|"]
    for figure in figures:
        spec = figure["spec"]
        unit = unit_of(spec)
        value = " to ".join(fmt(value) for value in figure["values"])
        status = "" if figure["margin"] >= 0 else " (missed)"
        lines.append(f"| {figure['name']} | {figure['where']} | {limit_text(spec)} | {value}{unit} "
                     f"| {figure['margin']:+.3g}{unit}{status} | {figure['source']} | {figure['run']} |")
    return "\n".join(lines)


def cell_text(text):
    return text.replace("|", "\\|")


def readme_table(records):
    """The README's results table: one line a row, worst corner first."""
    figures = load_values(records)
    pending = pending_rows()
    lines = ["| Row | Limit | Worst | Where | Least | Greatest | Status | Figure |",
             "|---|---|---|---|---|---|---|---|"]
    order = []
    for figure in figures:
        key = (figure["config"], figure["name"])
        if key not in order:
            order.append(key)
    for config, name in order:
        group = [figure for figure in figures if (figure["config"], figure["name"]) == (config, name)]
        spec = group[0]["spec"]
        worst = min(group, key=lambda figure: figure["margin"])
        values = [value for figure in group for value in figure["values"]]
        worst_value = min(worst["values"], key=lambda value: margin(spec, value))
        unit = unit_of(spec)
        if worst["margin"] >= 0:
            status = "met (stretch)" if spec.get("stretch") else "met"
        elif spec.get("stretch"):
            status = "missed (stretch)"
        else:
            status = "missed, pending" if f"{config}:spec:{name}" in pending else "missed"
        lines.append(f"| {cell_text(spec['about'])} | {limit_text(spec)} | {fmt(worst_value)}{unit} | {worst['where']} "
                     f"| {fmt(min(values))} | {fmt(max(values))} | {status} | {worst['source']} |")
    specs, _ = load_limits("paddock")
    for name, spec in specs.items():
        if all(figure["name"] != name for figure in figures):
            status = "not built, pending" if f"paddock:spec:{name}" in pending else "not run"
            lines.append(f"| {cell_text(spec['about'])} | {limit_text(spec)} |  |  |  |  | {status} |  |")
    return "\n".join(lines)


# block areas

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si_value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return eval(text[1:-1], {"__builtins__": {}}, dict(params))
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise DatasheetError(f"cells: cannot read the value '{text}'")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def parse_cells():
    """Each subcircuit's devices and instances from cells/*.spice."""
    subcircuits = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            words = re.split(r"\s[$;]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                params = {}
                for word in words[2:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key] = si_value(value, {})
                current = {"params": params, "devices": [], "instances": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0].lower().startswith("x"):
                model = next(word for word in reversed(words) if "=" not in word)
                sizes = {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
                current["instances"].append((model, sizes))
    return subcircuits


def device_area(subcircuits, name):
    """Gate, resistor and MIM area (um2) of a subcircuit, flattened."""
    mos = cap = 0.0
    cell = subcircuits[name]
    for model, sizes in cell["instances"]:
        size = {key: si_value(value, cell["params"]) for key, value in sizes.items()}
        if model.startswith("sg13_lv_") or model == "rppd":
            mos += size["w"] * size["l"] * 1e12
        elif model == "cap_cmim":
            cap += size["w"] * size["l"] * 1e12
        elif model in subcircuits:
            inner_mos, inner_cap = device_area(subcircuits, model)
            mos += inner_mos
            cap += inner_cap
    return mos, cap


def areas(records):
    path = records / "areas.csv"
    comments, rows = numeric_table(path, ["block", "area_um2"], {"block"})
    drawn = {row["block"]: row["area_um2"] for row in rows}
    for block in ("replica", "ota"):
        if block not in drawn:
            raise DatasheetError(f"{path}: no row for {block}")
    run = run_of(path, comments)
    # The bias_tap row, where there is one, is the sum of the kit's generator
    # footprints for its netlist, not a drawn block.
    footprint = drawn.pop("bias_tap", None)
    if footprint is not None and not any(line.startswith("bias_tap:") for line in comments):
        raise DatasheetError(f"{path}: a bias_tap row without its '# bias_tap:' line")
    subcircuits = parse_cells()
    ratios = {}
    for block, area in drawn.items():
        mos, cap = device_area(subcircuits, block)
        ratios[block] = (area - CAP_OVERHEAD * cap) / mos
    low, high = min(ratios.values()), max(ratios.values())
    lines = ["| Block | Instances | Area each | Figure |", "|---|---|---|---|"]
    for block, area in drawn.items():
        lines.append(f"| {block} | 1 | {area:.0f} um2 | drawn ({run}) |")
    total_low = total_high = sum(drawn.values())
    for block, count in (("bmcore", 1), ("mirror", 1), ("bias_tap", 4)):
        if block == "bias_tap" and footprint is not None:
            total_low += count * footprint
            total_high += count * footprint
            lines.append(f"| {block} | {count} | {footprint:.0f} um2 | the kit's generator footprints from the netlist (flow/footprint.py), not drawn |")
            continue
        mos, cap = device_area(subcircuits, block)
        estimate_low = CAP_OVERHEAD * cap + low * mos
        estimate_high = CAP_OVERHEAD * cap + high * mos
        total_low += count * estimate_low
        total_high += count * estimate_high
        lines.append(f"| {block} | {count} | {estimate_low:.0f} to {estimate_high:.0f} um2 | estimate, not drawn |")
    lines.append(f"| total with four bias_tap | | {total_low:.0f} to {total_high:.0f} um2 | estimate |")
    return "\n".join(lines), ratios


# model trim and the constant-gm reference

def load_trim(records):
    path = records / "model_trim.csv"
    comments, rows = numeric_table(path, ["corner", "code", "temp_c", "vdd", "gm_rref", "iout_ua"], {"corner"})
    for row in rows:
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{path}: unknown corner {row['corner']}")
        if row["code"] not in range(8):
            raise DatasheetError(f"{path}: trim code {row['code']:g} is not 0 to 7")
    return comments, rows


def span(values, pattern):
    low, high = pattern.format(values[0]), pattern.format(values[-1])
    return low if low == high else f"{low} to {high}"


def by_process(figures):
    """One line per process whose corners give the same figures, else one per corner."""
    lines = []
    for process, corners in PROCESSES.items():
        own = [figures[corner] for corner in corners]
        if all(figure == own[0] for figure in own):
            lines.append((process, own[0]))
        else:
            lines += [(corner, figures[corner]) for corner in corners]
    return lines


def trim_table(rows):
    """Least and greatest gm x Rref of three codes over each corner's conditions."""
    figures = {}
    for corner in CORNERS:
        own = [row for row in rows if row["corner"] == corner]
        if not own:
            raise DatasheetError(f"model_trim.csv: no rows at {corner}")
        cells = []
        for code in (0, 3, 7):
            values = [row["gm_rref"] for row in own if row["code"] == code]
            if not values:
                raise DatasheetError(f"model_trim.csv: no code {code:03b} at {corner}")
            cells.append(f"{min(values):.3f} to {max(values):.3f}")
        temperatures = sorted({row["temp_c"] for row in own})
        supplies = sorted({row["vdd"] for row in own})
        cells.insert(0, f"{span(temperatures, '{:g}')} C, {span(supplies, '{:.2f}')} V")
        points = sorted((row["code"], row["temp_c"], row["vdd"], row["gm_rref"], row["iout_ua"]) for row in own)
        figures[corner] = (tuple(cells), points)
    lines = ["| Process | Conditions | Code 000 | Code 011 | Code 111 |", "|---|---|---|---|---|"]
    for name, (cells, _) in by_process(figures):
        lines.append(f"| {name} | {' | '.join(cells)} |")
    return "\n".join(lines)


def trim_ends(rows, figures):
    """The model's end codes at tt, 27 C and 1.2 V against the transistor trim bench."""
    lines = ["| Code | Model | Trim bench | Difference |", "|---|---|---|---|"]
    for code, name in ((0, "trim_code0"), (7, "trim_code7")):
        model = [row["gm_rref"] for row in rows
                 if row["corner"] == "tt" and row["code"] == code and row["temp_c"] == 27 and abs(row["vdd"] - 1.2) < 1e-6]
        if len(model) != 1:
            raise DatasheetError(f"model_trim.csv: no single tt row of code {code:03b} at 27 C and 1.2 V")
        bench = required(figures, name, "tt")["values"][0]
        lines.append(f"| {code:03b} | {model[0]:.4f} | {bench:.4f} | {100 * (model[0] / bench - 1):+.2f} % |")
    return "\n".join(lines)


def trim_plot(rows, image):
    from plots import finish, plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for temperature in TRIM_TEMPERATURES:
        points = sorted((row["code"], row["gm_rref"]) for row in rows
                        if row["corner"] == "tt" and row["temp_c"] == temperature and abs(row["vdd"] - 1.2) < 1e-6)
        if not points:
            raise DatasheetError(f"model_trim.csv: no tt rows at {temperature} C and 1.2 V")
        codes, values = zip(*points)
        axes.plot(codes, values, marker="o", label=f"{temperature} C")
    axes.set_xticks(range(8))
    axes.set_xticklabels([f"{code:03b}" for code in range(8)])
    finish(figure, axes, image, "gm x Rref against trim code, tt, 1.20 V (model)", "trim code", "gm x Rref")


def compare_table(records, figures):
    path = records / "compare.csv"
    comments, rows = numeric_table(path, ["corner", "core_um", "gm_ms", "gm_rref", "id_ma", "iout_ua"], {"corner"})
    reference = {(row["corner"], row["core_um"]): row for row in rows}
    lengths = sorted({row["core_um"] for row in rows}, reverse=True)
    ours = {figure["where"]: figure["values"][0] for figure in figures
            if figure["config"] == "paddock" and figure["name"] == "gm_corners"}
    head = ["Corner"] + [f"{length:g} um core, {what}" for length in lengths for what in ("gm", "gm x Rref")]
    lines = ["| " + " | ".join(head + ["paddock-bias, gm x Rref"]) + " |", "|---" * (len(head) + 1) + "|"]
    for corner in CORNERS:
        if any((corner, length) not in reference for length in lengths):
            raise DatasheetError(f"{path}: no row for {corner} at every core length")
        if corner not in ours:
            raise DatasheetError(f"values_paddock.csv: no gm_corners row at {corner}")
        cells = [f"{reference[(corner, length)]['gm_ms']:.2f} mS | {reference[(corner, length)]['gm_rref']:.3f}"
                 for length in lengths]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {ours[corner]:.4f} |")
    spreads = []
    for values in [[reference[(corner, length)]["gm_rref"] for corner in CORNERS] for length in lengths] + [
            [ours[corner] for corner in CORNERS]]:
        spreads.append(100 * (max(values) - min(values)) / values[0])
    run = next(figure["run"] for figure in figures if figure["config"] == "paddock")
    return "\n".join(lines), spreads, comments, run


# document

def plots_record(records):
    path = records / "plots.csv"
    comments, _ = read_record(path, ["image", "deck", "corners"])
    return run_of(path, comments)


def section_of_readme():
    text = (ROOT / "README.md").read_text()
    blocks = text.split("\n\n")
    summary = blocks[1].strip()
    diagram = re.search(r"```\n(.*?)```", text, re.S)
    if not diagram:
        raise DatasheetError("README.md: no block diagram")
    return summary, diagram.group(1)


def ports():
    text = (ROOT / "cells" / "paddock_bias.spice").read_text()
    match = re.search(r"^\.subckt\s+paddock_bias\s+(.*)$", text, re.M)
    if not match:
        raise DatasheetError("cells/paddock_bias.spice: no paddock_bias subcircuit")
    pins = match.group(1).split()
    unknown = [pin for pin in pins if pin not in PORTS]
    if unknown:
        raise DatasheetError(f"cells/paddock_bias.spice: no description for {', '.join(unknown)}")
    lines = ["| Pin | Direction | Description |", "|---|---|---|"]
    for pin in pins:
        direction, description = PORTS[pin]
        lines.append(f"| {pin} | {direction} | {description} |")
    return "\n".join(lines)


def modes_table(records, figures):
    """The two modes per corner, from the mode bench's rows and its log record."""
    path = records / "modes.csv"
    comments, rows = read_record(path, ["corner", "iq_on_ma", "rf_on_least_ma", "rf_on_greatest_ma"])
    run = run_of(path, comments)
    on = {row["corner"]: row for row in rows}
    lines = ["| Corner | Supply current, en high | Supply current, en low | RF cell current, en high | RF cell current, en low | Wake time | Sleep time |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in on:
            raise DatasheetError(f"{path}: no row for {corner}")
        row = on[corner]
        least, greatest = number(path, row["rf_on_least_ma"]), number(path, row["rf_on_greatest_ma"])
        current = f"{least:.3f}" if f"{least:.3f}" == f"{greatest:.3f}" else f"{least:.3f} to {greatest:.3f}"
        cells = [f"{number(path, row['iq_on_ma']):.3f} mA", f"{required(figures, 'pd_iq', corner)['values'][0]:.3g} uA",
                 f"{current} mA", f"{required(figures, 'pd_rf', corner)['values'][0]:.3g} uA",
                 f"{required(figures, 'wake_time', corner)['values'][0]:.2f} us",
                 f"{required(figures, 'sleep_time', corner)['values'][0]:.2f} us"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines), run


def corner_table(corners):
    lines = ["| Corner | Process | Supply | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typ')} |")
    return "\n".join(lines)


def ft_table(figures):
    lines = ["| Corner | fT, RF cell with its cascode |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {required(figures, 'ft_corners', corner)['values'][0]:.1f} GHz |")
    return "\n".join(lines)


MODEL_ROWS = ("model_gm", "model_trim", "model_heldout", "model_iout")


def model_table(figures):
    errors = {corner: tuple(required(figures, name, corner)["values"][0] for name in MODEL_ROWS)
              for corner in CORNERS}
    lines = ["| Process | gm, code 011 | gm, codes 000, 011 and 111 | gm, held-out points | output current |",
             "|---|---|---|---|---|"]
    for name, values in by_process(errors):
        lines.append(f"| {name} | " + " | ".join(f"{value:.2f} %" for value in values) + " |")
    return "\n".join(lines)


def model_grid():
    """The fitted and held-out points of the model bench."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def listed(values, pattern, unit):
        words = [pattern.format(value) for value in values]
        return ", ".join(words[:-1]) + f" and {words[-1]} {unit}"

    fitted = (f"{listed(bench.TEMPS, '{:g}', 'C')}, supplies of {listed(bench.SUPPLIES, '{:g}', 'V')}, and trim "
              f"codes {listed(bench.CODES, '{:03b}', '')}").rstrip()
    heldout = (f"{listed(bench.HELDOUT_TEMPS, '{:g}', 'C')}, supplies of {listed(bench.HELDOUT_SUPPLIES, '{:g}', 'V')}, "
               f"and trim codes {listed(bench.HELDOUT_CODES, '{:03b}', '')}").rstrip()
    return fitted, heldout, len(bench.HELDOUT_POINTS), bench.RESOLVE_TOLERANCE_PCT


def unmet(figures, pending):
    specs, _ = load_limits("paddock")
    lines = ["| Item | Best figure | Reason |", "|---|---|---|"]
    missed = {}
    for figure in figures:
        if figure["margin"] < 0 and not figure["spec"].get("stretch"):
            missed.setdefault(figure["name"], []).append(figure)
    for name, group in missed.items():
        values = " to ".join(fmt(value) for figure in group for value in figure["values"])
        reason = pending.get(f"paddock:spec:{name}", "not on the pending list")
        lines.append(f"| {name} ({limit_text(specs[name])}) | {values} | {reason} |")
    for name in specs:
        if all(figure["name"] != name for figure in figures):
            reason = pending.get(f"paddock:spec:{name}", "not run")
            lines.append(f"| {name} ({limit_text(specs[name])}) | none | {reason} |")
    if "nominal_gm" in pending:
        lines.append(f"| nominal gm of 18 mS | see the reason | {pending['nominal_gm']} |")
    return "\n".join(lines)


def string_fraction():
    """f, the inner units' share of the replica's gate string, from its netlist."""
    text = (ROOT / "cells" / "replica.spice").read_text()
    inner = [float(value) for value in re.findall(r"^xu\d+\s.*\brppd\b.*\bl=([0-9.]+)u", text, re.M)]
    outer = [float(value) for value in re.findall(r"^xo\d+\s.*\brppd\b.*\bl=([0-9.]+)u", text, re.M)]
    if len(inner) != 10 or len(outer) != 2:
        raise DatasheetError("cells/replica.spice: expected ten inner and two outer string units")
    return sum(inner) / (sum(inner) + sum(outer))


def corner_figures(figures, name, unit, digits):
    lines = [f"| Corner | {name} |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {required(figures, name, corner)['values'][0]:.{digits}f}{unit} |")
    return "\n".join(lines)


def trim_steps(rows):
    """Steps of gm x Rref between adjacent codes at tt, 27 C and 1.2 V, in percent."""
    values = {}
    for row in rows:
        if row["corner"] == "tt" and row["temp_c"] == 27 and abs(row["vdd"] - 1.2) < 1e-6:
            values[int(row["code"])] = row["gm_rref"]
    if sorted(values) != list(range(8)):
        raise DatasheetError("model_trim.csv: codes 000 to 111 are not all there at tt, 27 C and 1.2 V")
    steps = [100 * (values[code + 1] / values[code] - 1) for code in range(7)]
    return min(steps), max(steps)


def build(records, images):
    figures = load_values(records)
    pending = pending_rows()
    _, corners = load_limits("paddock")
    corners = [corner for corner in corners if corner["name"] in CORNERS]
    summary, diagram = section_of_readme()
    area_text, ratios = areas(records)
    ft_text = ft_table(figures)
    ft_run = required(figures, "ft_corners", "tt")["run"]
    model_run = required(figures, "model_gm", "tt")["run"]
    compare_text, spreads, compare_comments, compare_run = compare_table(records, figures)
    trim_comments, trim_rows = load_trim(records)
    trim_text = trim_table(trim_rows)
    trim_ends_text = trim_ends(trim_rows, figures)
    fitted_points, heldout_points, heldout_count, resolve_tolerance = model_grid()
    plots_run = plots_record(records)
    modes_text, modes_run = modes_table(records, figures)
    mode_run = required(figures, "wake_time", "tt")["run"]
    for image in ("startup", "temperature", "supply", "wake", "replica_layout", "ota_layout"):
        if not (images / f"{image}.png").is_file():
            raise DatasheetError(f"{images / image}.png: missing, run make plots")
    typical_current = required(figures, "startup_alive", "tt")["values"][0]
    fraction = string_fraction()
    typical = required(figures, "gm_typical", "tt")
    chord_error = 100 * (typical["values"][0] * fraction - 1)
    step_low, step_high = trim_steps(trim_rows)
    low_supply_text = corner_figures(figures, "low_supply_peak", "", 3)
    low_supply_run = required(figures, "low_supply_peak", "tt")["run"]
    stop_loop_run = required(figures, "stop_loop_pm", "tt")["run"]
    stop_margins = [required(figures, "stop_loop_pm", corner)["values"][0] for corner in CORNERS]
    vcas_values = [required(figures, "vcas_rejection", corner)["values"][0] for corner in CORNERS]
    drain_values = [required(figures, "psrr_drain", corner)["values"][0] for corner in CORNERS]
    paddock_run = next(figure["run"] for figure in figures if figure["config"] == "paddock")

    text = f"""<!-- generated by flow/datasheet.py from doc/records; run `make datasheet` (python3 flow/datasheet.py) -->

# paddock-bias datasheet

{summary}

```
{diagram}```

Every output sources {typical_current:.1f} uA at typical ({paddock_run}, startup_alive at tt, schematic with the replica and OTA extracted). The IP has no logic. The trim pins are static levels that select the injection bank, so it needs no logic testbench and no OpenROAD flow.

## Ports

{ports()}

## Operating conditions

The supply runs from 1.08 to 1.32 V and the junction temperature from -40 to 125 C. Every row is judged at the five sign-off corners below.

{corner_table(corners)}

## Operation

The servo compares the drains of the two replica stacks. k IB enters between M2 and its cascode, so both cascodes carry I1 at balance, the replicas share one Vds, and the OTA settles where I2 - I1 = k IB. Every figure is taken with each RF cell's cascode equal to the cell itself (sg13_lv_nmos, 24 fingers of 2 um at 0.13 um) with its gate on vcas. The replica's cascodes are sized to that cascode's current density, so a cascode of another size moves gm x Rref. Each replica cascode is two fingers of 1.5 um, which keeps the pair within 25 mV of the RF cell's Vds at every corner (row vds_match_mv). The OTA drives the mirror's gate line, PC feeds MC, and MC's gate is the centre vc of the gate string. Every bias_tap diode runs at MC's current density, so each RF gate sits at vc through the tap's filter.

Rref is the whole gate string over 6k, measured on a second copy of the string, so gm x Rref = (1 + eps)/f. The inner units make up f = {fraction:.3f} of the string, and eps, the chord error of the replica and its difference from the cascoded RF cell, is {chord_error:+.1f} % at typical (from gm_typical = {typical["values"][0]:.5f}, {typical["run"]}, {typical["source"]}). f was set at typical by moving length between the outer and inner units at the same total, so Rref did not move.

The nominal gm is set by the hot slow corner and not by typical. A die with wcs passives is trimmed up, and the higher codes then drive the RF cell toward its gm peak, where the current needed grows quickly and any supply dependence of the target is multiplied into the current. The cascoded RF cell peaks at 16.1 mS at typical and 12.0 mS at ss_hot (block deck rfcell_peak, a DC sweep of the cell's gate, schematic), and vcas is fixed at 1.0 V, so the cell gets no more Vds. The gate string is therefore 1.2 times the length that gave 10.9 mS, which sets Rref to 110.3 Ohm, and the RF cell runs at 9.06 mS and 0.92 mA at typical. At ss_hot code 011 gives 7.95 mS (0.93 mA) and code 111 asks 9.35 mS at 1.23 mA, 78 % of the peak (gm bench with the trim pins tied to vdd or left at 011, schematic). Row trim_supply then holds the output current within 2 % over the supply at codes 110 and 111 at every corner. The 18 mS nominal of the specification cannot be reached with this cell, and every row is a ratio to Rref, so none depends on the nominal value.

The mirror has no cascodes. vdd less one tap Vgs leaves only 0.42 V at ss_hot and 1.08 V, too little for two PMOS, so each PC and output unit is one wide device at 0.5 um whose drain sits near vc, because PC feeds MC and every output feeds a tap diode at MC's density.

bmcore's stop output drives the top of the gate string with one wide PMOS in weak inversion, because the string top leaves it only about 0.27 V at ss with bcs passives, 125 C and 1.08 V. A twin of it feeds a copy of sbot, and a small amplifier holds the twin's drain at the stop voltage, so the stop current follows sbot's whatever the supply (row stop_ratio_supply). The amplifier sees stop through a low-pass, so it does not answer the string top's own movement inside the servo's bandwidth. Broken at the gates of the stop output and its twin, the stop loop has {min(stop_margins):.1f} to {max(stop_margins):.1f} deg of phase margin over the five corners (row stop_loop_pm, {stop_loop_run}).

The OTA's three guards act only outside normal operation. A one-finger copy of M1 holds the first stage's output high while the replica carries under a tenth of its current, which releases the servo from its zero state. A twelfth of PC against a fixed bias limits PC, below the state where the replicas saturate and the error reverses. A device on vcas pulls the first stage down while D1 is below vcas - Vt, and a diode in series keeps it from feeding D1's current into the first stage once the supply falls below about 1 V.

The RF cells' drains are not a port of the generator. The psrr row holds them and vcas on quiet sources. With the drains on the rippled vdd the rejection is {min(drain_values):.1f} to {max(drain_values):.1f} dB (row psrr_drain), and ripple on vcas reaches the RF current with only {min(vcas_values):.1f} to {max(vcas_values):.1f} dB of rejection (row vcas_rejection), because the RF cascode and the replica cascodes share it. vcas must come from a quiet source, and taken from vdd by a divider it leaves the supply rejection near that figure (row psrr_vcas_divider).

## Below the supply range

When the supply falls below 1.08 V the stop output runs out of Vsd first, the gate step collapses, and a servo that kept its chord would raise the RF current to twice its value. bmcore compares the stop output's twin with its gate. Both are PMOS gate voltages, so the thresholds cancel, and the comparison conducts once the twin has only a few thermal voltages of Vsd left. Above a small threshold that current is multiplied into a sink on inj, so the servo's demand falls with the headroom and the output current falls with the supply. The row low_supply_peak takes the greatest RF drain current against its value at 1.08 V, with the RF drains on vdd, over a DC sweep up from 0 V, a sweep down from 1.32 V and a 100 us ramp to 0.5 V and back ({low_supply_run}, {required(figures, "low_supply_peak", "tt")["source"]}).

{low_supply_text}

The servo oscillates for as long as the supply stays in a narrow band where the OTA's tail runs out of headroom, at every process and not at ss_cold alone. On the rising ramp at ss_cold it rings for about 5 us between 0.71 and 0.76 V, with the RF current between 0.70 and 0.96 times its 1.08 V value (the ramp of the low-supply deck with its inner nodes saved, schematic). The clamp's sink leaks about 1 % of k IB at ff_hot, which lowers gm x Rref there by about 1 %. A footer switch on en cuts that path in power-down.

## Power-down

With en low the core, the OTA and the mirror draw no current, and each bias tap's input is pulled to vss, so the RF gates follow through R1 and R2 and the RF cells are off. The pull-downs sit on the tap inputs, where their off-state leakage with en high flows into the diodes and not across R1. The OTA holds the gate line at vdd, and bmcore holds its diode lines, its start-up node, the stop output and with it the whole gate string at their off rails, so the replica is off as well while vcas stays up. No node that reaches a gate or a capacitor is left more than 100 mV from a rail (make headroom, sleep state, at the five corners and the six crossings). When en rises the core restarts through its own start-up kick, as after a supply ramp, and the servo leaves its zero state.

The table gives both modes at each corner. The supply current excludes the outputs. The currents with en low are taken 25 us into a 30 us sleep, the wake time runs from en rising until every RF cell's drain current stays within 5 % of its final value, and the sleep time from en falling until every RF cell's current stays below 1 % of its value before the fall. The rows are pd_iq, pd_rf, wake_time and sleep_time ({mode_run}), and the currents with en high are the same run's averages over the 2 us before the sleep ({modes_run}), all on the schematic with the replica and OTA extracted.

{modes_text}

At the wake the output current overshoots for about 1 us, to 288 uA at tt against 122 uA final, while the core and the servo start. The taps' filters keep that from the RF cells, whose currents rise without overshoot (block deck plot_wake, make plots, schematic, in the plot below). The Verilog-A model has the en input and sets its outputs to zero when en is low, but it does not model the wake and sleep times.

![Sleep and wake at tt and ss_hot](img/wake.png)

## Figures per corner

The margin is the distance to the nearer limit in the row's unit, positive when the row is met. The Figure column says what netlist made the figure. "schematic, replica and OTA extracted" means the whole generator with the drawn replica and OTA extracted and bmcore, the mirror and the bias taps as schematics. "extracted (replica alone)" rows run that drawn block extracted in the generator, with the other blocks as schematics. Each label is taken from the run's record, which names the netlist of every row and the blocks that its configuration gives a layout. A range in the value column is the mean minus and plus 3 sigma of the mismatch run.

{row_table(figures)}

## fT of the loaded RF cell

The RF cell at output 0 is biased by the generator through its bias_tap, with the other three outputs loaded. The figure is taken from |H21| of the RF cell with its cascode, into the cascode's drain, and extrapolated to unity along its -20 dB/decade line, with vcas fed through 1 kOhm. Part of the signal current flows into the cascode's source node, so the figure is lower than the device's fT by the specification's formula, gm/(2 pi sqrt(Cgg^2 - Cgd^2)), which the table does not give. The table is the ft_corners row ({ft_run}, schematic with the replica and OTA extracted).

{ft_text}

## Model

The Verilog-A model (model/paddock_bias.va, compiled by OpenVAF) gives gm x Rref of each loaded RF cell and the four output currents against supply, temperature and trim code. It follows the circuit's own chain. IB, k IB and the gate step come from bmcore into the replica's string, and the servo node settles where the replica pair, on its fitted law, carries k IB more on its upper gate. M2's drain voltage falls by 60 to 85 mV from code 000 to 111 and rises with the supply, which the pair's law, taken at one drain voltage, does not see, so k IB carries a factor fitted against code, supply and temperature where the transistors balance. MC's law turns that vc into PC's current, the mirror's fitted ratios give each output, each bias_tap diode's law gives the RF gate voltage, and the RF cell's law gives its gm there. Rref follows the reference string's own temperature fit. The model bench fits every parameter at each corner from block runs of bmcore, the replica, the mirror and the loaded bias_tap, made through the same netlists as the sign-off (the replica and OTA extracted). These fits use {fitted_points} alone. The bench then compares the compiled model with the whole generator on transistors at those points and at {heldout_count} held-out points that no fit sees ({heldout_points}, every combination), so the held-out column shows how the model does between the points it was fitted to ({model_run}). Each figure is the worst difference of the RF cell's gm (or of the output current, over the fitted points) at any point and output. An operating point that needed ngspice's transient fallback is solved again from a neighbouring point's solution, and the bench fails unless that second solve converges without the fallback and moves no figure by more than {resolve_tolerance:g} %. The bench sweeps temperature and supply itself, so the two corners of one process give the same figures, and where they do the table names the process once.

{model_table(figures)}

The parameter defaults in the model file are placeholders and give wrong figures. Use the model with the .model card that the model bench fits at each corner: `signoff sim signoff/paddock.toml model --corner CORNER` writes it as model_params.spice into that corner's run folder (build/signoff/paddock.sim.model/spec/model/CORNER).

## Area

The replica and the OTA are drawn. For the other blocks we estimate the area from their gate and rppd area, scaled by the drawn blocks' ratio of layout area to that device area, plus {CAP_OVERHEAD:.2f} times their cap_cmim area. The ratio is {ratios['replica']:.1f} for the replica, whose device area is mostly its rppd string, and {ratios['ota']:.1f} for the OTA, whose small devices sit among guards and wiring, so each estimate is given as the range between the two. Each bias_tap is placed beside its RF cell. Its figure, where the records have one, is the sum of the footprints that the kit's Magic generators give for its netlist (R1 as one array of 20 strips, the MIM as one array of two units), with no wiring between them.

{area_text}

## Against a plain constant-gm reference

The same loaded RF cell, biased by a plain beta-multiplier constant-gm reference on the same rppd ({'; '.join(compare_comments)}), beside our own gm_corners figures ({compare_run}, schematic with the replica and OTA extracted). Its core pair is drawn once at 1 um, where the devices are nearest the square law that the reference rests on, and once at the RF cell's own 0.13 um, each with Rset set for the same gm at typical. The spread is the largest less the smallest gm x Rref over the five corners, as a fraction of typical: {spreads[0]:.1f} % for the 1 um core, {spreads[1]:.1f} % for the 0.13 um core and {spreads[2]:.1f} % for paddock-bias.

{compare_text}

## Trim

The trim sets k = 30 (0.88 + 0.04 code) and moves gm x Rref in steps of {step_high:.1f} % at the low end to {step_low:.1f} % at the high end (the model at tt, 27 C and 1.2 V). The table gives the least and greatest figure of the model over the supplies and temperatures it was run at, for the lowest, the default and the highest code ({'; '.join(trim_comments)}). As above, a process is named once where its corners agree.

{trim_text}

At tt, 27 C and 1.2 V the model's end codes compare with the transistor trim bench (trim_code0 and trim_code7) as follows. At the other corners the difference at codes 000 and 111 is bounded by the model table's second column.

{trim_ends_text}

![gm x Rref against trim code](img/trim.png)

## Unmet figures

{unmet(figures, pending)}

## Curves

The curves are from the block decks plot_startup, plot_temp, plot_supply and plot_wake ({plots_run}, schematic). The temperature sweeps run at tt (1.20 V), ss (1.08 V, wcs passives) and ff (1.32 V, bcs passives), and the stars mark the five sign-off corners on them. The supply sweep holds each corner's process and temperature. During the supply ramp the output current overshoots its final value by 25 % (tt) to 150 % (ss_cold) for about 1 us, because the PC ceiling of the wide mirror sits 69 to 82 IB high and catches the current only after the servo's start-up guard lets go. In the 10 us ramp with vcas up before the supply, no RF cell's drain current rises above its final value at the five corners (the start-up deck with the peaks of iout0 and of its RF cell's drain current, schematic). When the overshoot comes late in the ramp it does reach the RF cells briefly. This is seen with a 20 us ramp at ff_hot, and with vcas rising with the supply at ff, 1.08 V and 125 C.

![Start-up from a 10 us supply ramp](img/startup.png)

![gm x Rref and output current against temperature](img/temperature.png)

![Output current against supply](img/supply.png)

## Design files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks of the sign-off, named after their figure prefixes; `fixture.spice` loads every output with a bias_tap, an RF cell and its cascode, and `transient.spice` holds what the start-up, release, wake and sleep decks share |
| `benches/blocks/` | block benches and plot decks, run with `flow/blocksim.tcl` |
| `benches/model.py`, `benches/model/` | the model bench: block runs through the sign-off's netlists, the fit, the compiled model and the whole generator at the same points |
| `model/` | the Verilog-A model for OpenVAF |
| `measure/` | fT from a Touchstone file, the model's equations and fits, our own rule measurement, the netlist port check |
| `layout/` | one Magic Tcl script a drawn block |
| `xschem/` | the top level's symbol and a small testbench schematic |
| `flow/` | scripts of the make targets |
| `tests/` | pytest cases and their inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | this datasheet (generated), its records, the design review and the design failures |

While designing, `make sim BENCH=gm CORNER=tt` runs one bench at one corner, `make blocks` the block benches at the five corners, `make crossings` at the six crossings, and `make headroom` prints every transistor's margin to triode at codes 000, 011 and 111 into `doc/records/headroom.csv`. `make mismatch-study` runs 300 samples of gm x Rref for each design variant with the breakdown by device group. `make model-trim` fits the model at the five corners and sweeps it over every trim code, temperature and supply. `make compare` runs the plain constant-gm reference, `make plots` the curves, `make xschem` netlists the xschem testbench in batch, and `make layout`, `make rules` and `make layout-plots` draw, measure and picture the drawn blocks. `make records RUN=clone` copies a finished sign-off run's figures into `doc/records/`, and `make datasheet` writes this file from them. None of these but the layout, the rules and xschem's netlist run in CI.

## Layout

The replica and the OTA are drawn in Magic from the kit's device generators, by one short Tcl script each (layout/replica.tcl and layout/ota.tcl), and the generator's rows run on their extracted netlists. bmcore, the mirror and the bias taps are still schematics. Each drawn block has its own sign-off configuration, which checks DRC and LVS and runs its own row on the extracted block (the last rows of the table above).

| Block | Matching |
|---|---|
| replica | pair as 8 single fingers in ABBAABBA order with a dummy at each end, the cascodes above its centre as 4 single fingers in ABBA order with a dummy at each end, MC in a third row with dummies, all inside a substrate ring; RL as two adjacent rppd; the gate string as straight parallel rppd strips with the taps in the middle |
| ota | input pair interleaved in one row with dummies, PMOS loads side by side, the output PMOS as its own row, the Miller cap as six 14 x 22 um cap_cmim units with the nulling rppd beside it |

`make rules` measures, on both drawn blocks, the largest distance from N+ diffusion outside an nwell to a substrate tie (LU.b, 20 um at most) and the least space beside wide metal on every metal layer. The worst LU.b distance is 6.8 um on the replica and 7.9 um on the OTA, and every wide-metal space that is drawn keeps its rule (make rules at commit ee621f4, extracted layouts).

![Replica layout](img/replica_layout.png)

![OTA layout](img/ota_layout.png)
"""
    trim_plot(trim_rows, images / "trim.png")
    return text


def main():
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from doc/records.")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "img")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--readme-table", action="store_true", help="print the README's results table and stop")
    arguments = parser.parse_args()
    try:
        if arguments.readme_table:
            print(readme_table(arguments.records))
            return 0
        text = build(arguments.records, arguments.images)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"datasheet: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
