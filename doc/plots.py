#!/usr/bin/env python3
"""Datasheet plots and table from a sign-off run"""

import argparse
import csv
import decimal
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bench, netlist, raw, signal  # noqa: E402

BIT_S = bench.BIT_S
SCRIPT = "doc/plots.py"

# netlist kinds that values.csv gives, in the datasheet's words
BASIS_WORDS = {
    "schematic": "schematic",
    "layout": "extracted core",
}

# benches whose figures come from something other than the receiver netlist
BENCH_BASIS = {"logic": "mapped cells", "flow": "routed cells"}

# rows that are not the specification's own, marked by where they come from
CONFIG_WORDS = {"signoff/bourx.toml": "design row", "signoff/tia_core.toml": "drawn core alone"}


class PlotError(Exception):
    """A run folder that lacks a file, a corner or a row, or holds one that can't be read."""


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def number(value):
    """Three significant figures, with no exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))

    # round the printed decimal half up, so 61.65 reads as 61.7 as in table.md
    step = decimal.Decimal(1).scaleb(-digits)
    return str(decimal.Decimal(repr(value)).quantize(step, rounding=decimal.ROUND_HALF_UP))


def basis_words(label):
    if label.lower() not in BASIS_WORDS:
        raise PlotError(f"values.csv gives a netlist kind {label!r} that the datasheet has no words for")
    return BASIS_WORDS[label.lower()]


def condition(where):
    """The part of a values.csv place after its corner, in plain words."""
    words = []
    parts = where.split()[1:]
    index = 0
    while index < len(parts):
        name, equals, value = parts[index].partition("=")
        if name == "sample" and index + 1 < len(parts):
            words.append(f"sample {parts[index + 1]}")
            index += 2
            continue
        if name == "iavg" and equals:
            try:
                words.append(f"{float(value) * 1e6:g} uA")
            except ValueError:
                raise PlotError(f"values.csv place {where!r} has no number for iavg") from None
        else:
            words.append(parts[index])
        index += 1
    return ", ".join(words)


def corners():
    with open(need(ROOT / "signoff" / "corners.toml"), "rb") as handle:
        return tomllib.load(handle)["corner"]


def specs_of(config):
    """Every [[spec]] of a configuration and of what it includes, in the order signoff reads them."""
    path = need(ROOT / config)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data and data["include"] != "signoff/corners.toml":
        rows += specs_of(data["include"])
    return rows + [dict(spec, config=config) for spec in data.get("spec", [])]


def read_values(folder):
    path = need(folder / "values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path} has columns {reader.fieldnames}, not row,where,value,unit,netlist")
        for line, entry in enumerate(reader, start=2):
            if None in entry.values() or None in entry:
                raise PlotError(f"{path} line {line} has the wrong number of fields")
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise PlotError(f"{path} line {line} has no number: {entry['value']!r}") from None
            values.setdefault(entry["row"], []).append(entry)
    if not values:
        raise PlotError(f"{path} holds no values")
    return values


def read_table(folder):
    """The rows of signoff's table.md, keyed by their description."""
    path = need(folder / "table.md")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != header:
        raise PlotError(f"{path} does not start with the header {' | '.join(header)}")
    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise PlotError(f"{path} line {line_number} is not a table row: {line[:60]!r}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def limit_of(entry, path):
    """Direction and bound from a table.md limit such as 'at least 68'."""
    words = entry["Limit"].split()
    if len(words) == 3 and words[0] == "at" and words[1] in ("least", "most"):
        try:
            bound = float(words[2])
        except ValueError:
            bound = None
        if bound is not None:
            return ("min" if words[1] == "least" else "max"), words[2]
    raise PlotError(f"{path}: row {entry['Row']!r} has a limit that is not 'at least' or 'at most': {entry['Limit']!r}")


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def conditions_of(spec):
    words = []
    names = spec.get("corners")
    if spec["figure"].split(".")[0] not in BENCH_BASIS:
        every = names is None or sorted(names) == sorted(corner["name"] for corner in corners())
        words.append("every corner" if every else listed(names))
    if "samples" in spec:
        words.append(f"{spec['samples']} mismatch samples a corner")
    for name, levels in spec.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        if name == "iavg":
            words.append("at " + listed(f"{level * 1e6:g}" for level in levels) + " uA")
        else:
            words.append(f"{name} = " + listed(f"{level:g}" for level in levels))
    if spec["config"] in CONFIG_WORDS:
        words.append(CONFIG_WORDS[spec["config"]])
    return ", ".join(words)


def verdict(status):
    """The sign-off verdict without its netlist words, which the Basis column gives per bench."""
    return re.sub(r" on the [a-z ]+?(?= \(|$)", "", status)


def row_label(spec):
    condition = conditions_of(spec)
    return f"{spec['about']}, {condition} (``{spec['name']}``)" if condition else f"{spec['about']} (``{spec['name']}``)"


def flow_corners(folder):
    """The flow's corners and derate, as its own log names them."""
    logs = sorted(pathlib.Path(folder, "flow").glob("*/command.log"))
    if not logs:
        raise PlotError(f"{pathlib.Path(folder, 'flow')} holds no command.log")
    found = re.search(r"^flow: corners (.+?), parasitics", logs[0].read_text(), re.M)
    if found is None:
        raise PlotError(f"{logs[0]} does not name the flow's corners and derate")
    return found[1]


def table_rows(folder, config, missing_status=None):
    """One datasheet row for each [[spec]] of a configuration, from its run folder."""
    specs = specs_of(config)
    if missing_status is not None:
        return [{"row": row_label(spec), "limit": limit_text(spec),
                 "typical": "—", "worst": "—", "basis": "—", "status": missing_status} for spec in specs]
    table, values = read_table(folder), read_values(folder)
    known = {spec["about"]: spec for spec in specs}
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise PlotError(f"{folder / 'table.md'} has rows that {config} does not hold: {', '.join(unknown)}")
    strays = sorted(set(values) - {spec["name"] for spec in specs})
    if strays:
        raise PlotError(f"{folder / 'values.csv'} has rows that {config} does not hold: {', '.join(strays)}")
    rows = []
    for spec in specs:
        entry = table.get(spec["about"])
        if entry is None:
            raise PlotError(f"{folder / 'table.md'} has no row {spec['about']!r} ({spec['name']})")
        direction, bound = limit_of(entry, folder / "table.md")
        unit = f" {entry['Unit']}" if entry["Unit"] else ""
        sign = "≥" if direction == "min" else "≤"
        limit = f"{sign} {bound}{unit}" + (" (stretch)" if spec.get("stretch") else "")
        found = values.get(spec["name"], [])
        if not found:
            raise PlotError(f"{folder / 'values.csv'} has no values of {spec['name']}")
        rows.append({
            "row": row_label(spec),
            "limit": limit,
            "typical": typical(found, direction),
            "worst": worst(entry, spec),
            "basis": basis(spec, found, folder),
            "status": verdict(entry["Status"]),
        })
    return rows


def limit_text(spec):
    parts = []
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}{unit}")
    return ", ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def typical(found, direction):
    """The value nearest to the limit at tt, with its level or sample where the row has several."""
    at_tt = [entry for entry in found if entry["where"].split()[0] == "tt"]
    if not at_tt:
        return "—"
    value = signal.worst([entry["value"] for entry in at_tt], direction)
    text = number(value)
    places = {condition(entry["where"]) for entry in at_tt}
    picked = next(entry for entry in at_tt if entry["value"] == value)
    if len(places) > 1 and condition(picked["where"]):
        text += f" ({condition(picked['where'])})"
    return text


def worst(entry, spec):
    try:
        text = number(float(entry["Worst"]))
    except ValueError:
        raise PlotError(f"table.md row {entry['Row']!r} has no worst value: {entry['Worst']!r}") from None
    where = entry["Where"].split()
    place = ([where[0]] if where and spec.get("corners") != ["tt"] else []) + [condition(entry["Where"])]
    place = ", ".join(word for word in place if word)
    return f"{text} ({place})" if place else text


def core_netlist(folder, bench_name):
    """Whether a bench's own cells held the TIA core's schematic or its extraction."""
    cells = sorted(pathlib.Path(folder, bench_name).glob("*/cells.spice"))
    if not cells:
        raise PlotError(f"{pathlib.Path(folder, bench_name)} holds no cells.spice")
    return netlist.core_kind(cells[0].read_text())


def basis(spec, found, folder):
    bench_name = spec["figure"].split(".")[0]
    labels = sorted({entry["netlist"] for entry in found})
    if bench_name == "flow":
        return f"{BENCH_BASIS[bench_name]}, {flow_corners(folder)}"
    if bench_name in BENCH_BASIS:
        return BENCH_BASIS[bench_name]
    words = ", ".join(basis_words(label) for label in labels)

    # a receiver bench on the drawn core is labelled schematic for its other blocks
    if labels == ["schematic"] and core_netlist(folder, bench_name) == "extraction":
        words = "extracted core, other blocks schematic"
    if bench_name == "model":
        return f"model, fitted on the {words}"
    return words


def netlist_of(values, row, corner, runs, bench_name):
    """The netlist kind of one row at one corner, in the datasheet's words."""
    labels = {entry["netlist"] for entry in values.get(row, []) if entry["where"].split()[0] == corner}
    if not labels:
        raise PlotError(f"values.csv has no {row} row at {corner}")
    if labels == {"schematic"} and core_netlist(runs, bench_name) == "extraction":
        return "extracted core, other blocks schematic"
    return ", ".join(sorted(basis_words(label) for label in labels))


def finish(figure, axis, path, labels, note=""):
    """Label, lay out and save one figure."""
    xlabel, ylabel, title = labels
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size // 1024
    print(f"plots: wrote {path} ({size} kB){note}")


def transimpedance(runs, out, names):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in names:
        plot = raw.read(need(runs / "ac" / corner / "ac.raw"), "ac")
        frequency = plot["frequency"].real
        zt = 20 * np.log10(np.abs(plot["v(xdut.top)"] - plot["v(xdut.ton)"]))
        axis.semilogx(frequency, zt, label=corner)
    axis.set_xscale("log")
    axis.axhline(68, color="grey", linestyle=":", label="68 dBohm")
    axis.set_xlim(1e6, 1e10)
    axis.set_ylim(40, 80)
    axis.legend(fontsize=8)
    return figure, axis, out / "transimpedance.png", ("frequency (Hz)", "Zt (dBohm)", "Differential transimpedance with the photodiode model"), ""


def eye(runs, out, iavg):
    plot = raw.read(need(runs / "burst" / f"tt_iavg_{iavg}" / "burst.raw"), "tran")
    time, volts = plot["time"], plot["v(outp)"] - plot["v(outn)"]
    bits = bench.bits_of("burst", ROOT / bench.STIMULI)
    delay, height, _ = signal.align(time, volts, bits, 0.0, BIT_S, bench.BURST_JUDGED_FROM_BIT, bench.BURST_JUDGED_BITS, bench.MAX_LATENCY_S)
    start = bench.BURST_JUDGED_FROM_BIT * BIT_S + delay
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index in range(bench.BURST_JUDGED_BITS - 2):
        left = start + index * BIT_S - BIT_S
        window = (time >= left) & (time <= left + 2 * BIT_S)
        axis.plot((time[window] - left) * 1e12, volts[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    title = f"Eye at tt, {float(iavg) * 1e6:.0f} uA average"
    return figure, axis, out / f"eye_{float(iavg) * 1e6:.0f}ua.png", ("time (ps)", "OUTP - OUTN (mV)", title), f" (eye {height * 1e3:.0f} mV)"


def wake(runs, out, iavg):
    plot = raw.read(need(runs / "wake" / f"tt_iavg_{iavg}" / "wake_ones.raw"), "tran")
    time, volts = plot["time"], plot["v(xdut.lon)"] - plot["v(xdut.lop)"]
    release = bench.wake_releases(ROOT / bench.STIMULI)["ones"]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(time * 1e9, volts * 1e3, linewidth=0.4)

    # mark the release and the start of the judged windows
    axis.axvline(release * 1e9, color="grey", linestyle="--", linewidth=0.8, label="PD released")
    axis.axvline((release + bench.WAKE_JUDGED_AFTER_S) * 1e9, color="grey", linestyle=":", linewidth=0.8, label="150 ns later")
    axis.legend(fontsize=8, loc="upper left")
    title = f"Wake into {float(iavg) * 1e6:.0f} uA at tt, PD released at {release * 1e9:.1f} ns"
    return figure, axis, out / f"wake_{float(iavg) * 1e6:.0f}ua.png", ("time (ns)", "LON - LOP (mV)", title), ""


def testmode(runs, out, names):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    codes = np.arange(1, 8)
    for corner in names:
        plot = raw.read(need(runs / "testmode" / corner / "testmode.raw"), "tran")
        time, monitor = plot["time"], plot["v(mon)"] - plot["v(refmon)"]

        # read each code over the same window as the bench
        levels = []
        for code in codes:
            end = bench.CODE_START_S + code * bench.CODE_S
            window = (time >= end - bench.CODE_READ_S) & (time <= end)
            if np.count_nonzero(window) < 10:
                raise PlotError(f"testmode at {corner}: code {code} has no samples in its read window")
            levels.append(np.trapezoid(monitor[window], time[window]) / (time[window][-1] - time[window][0]))
        axis.plot(codes, np.array(levels) * 1e3, marker="o", markersize=3, label=corner)
        print(f"plots: testmode at {corner}: " + " ".join(f"{level * 1e3:.1f}" for level in levels) + " mV")
    axis.legend(fontsize=8)
    return figure, axis, out / "testmode.png", ("TEST_CODE", "MON - REFMON (mV)", "Monitor reading against injector code"), ""


def rst_literal(text):
    """Single backquotes as inline literals, as Markdown would read them."""
    return re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", text)


def rst_cell(text):
    # escape a leading dash or sign, which reStructuredText would read as a nested list
    return "\\" + text if text.startswith(("-", "+", "*")) else text


def rst_table(rows, caption):
    lines = [f".. list-table:: {rst_literal(caption)}", "   :header-rows: 1", "   :widths: 34 13 13 16 12 12", ""]
    header = ["Row", "Limit", "Typical (tt)", "Worst (corner)", "Basis", "Status"]
    for cells in [header] + [[row[key] for key in ("row", "limit", "typical", "worst", "basis", "status")] for row in rows]:
        lines.append(f"   * - {rst_cell(cells[0])}")
        lines += [f"     - {rst_cell(cell)}" for cell in cells[1:]]
    return lines


def markdown_table(rows):
    lines = ["| Row | Limit | Typical (tt) | Worst (corner) | Basis | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = [row[key].replace("``", "`") for key in ("row", "limit", "typical", "worst", "basis", "status")]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write(runs, core, run, out):
    if not runs.is_dir():
        raise PlotError(f"{runs} is missing")
    if core is not None and not pathlib.Path(core).is_dir():
        raise PlotError(f"{core} is missing")
    names = [corner["name"] for corner in corners()]

    # read the table rows and the netlist kinds
    print(f"plots: reading {runs}")
    rows = table_rows(runs, "signoff/bourx.toml")
    if core is None:
        print("plots: no core run given, so its row is printed as not run")
        rows += table_rows(None, "signoff/tia_core.toml", missing_status="not in this run")
    else:
        print(f"plots: reading {core}")
        rows += table_rows(pathlib.Path(core), "signoff/tia_core.toml")
    values = read_values(runs)
    kinds = {
        "transimpedance": ", ".join(sorted({netlist_of(values, "transimpedance", corner, runs, "ac") for corner in names})),
        "eye": netlist_of(values, "receiver", "tt", runs, "burst"),
        "wake": netlist_of(values, "wake_offset", "tt", runs, "wake"),
        "testmode": ", ".join(sorted({netlist_of(values, "test_mode", corner, runs, "testmode") for corner in names})),
    }

    # draw every figure, saving none until all are read
    figures = [
        (transimpedance(runs, out, names), f"Differential transimpedance TOP - TON with the photodiode model at {listed(names)}, "
         f"ac bench on the {kinds['transimpedance']}, {run}."),
        (eye(runs, out, "0.0005"), f"Eye at OUTP - OUTN into 100 ohm at tt, 100 uApp PRBS7 on 500 uA average, over the 300 judged bits, "
         f"burst bench on the {kinds['eye']}, {run}."),
        (wake(runs, out, "0.0005"), f"Wake at tt into a burst of 500 uA average, LON - LOP, with BRST held until after the longest run of ones, "
         f"wake bench on the {kinds['wake']}, {run}."),
        (testmode(runs, out, names), f"MON - REFMON against the injector code at {listed(names)}, loop frozen at zero input, "
         f"testmode bench on the {kinds['testmode']}, {run}."),
    ]

    # save every figure once all are drawn
    for drawn, _ in figures:
        finish(*drawn)

    # write the generated includes
    source = f"{runs}" + (f" and {core}" if core else "")
    caption = f"Electrical characteristics, {run}"
    table_rst = [f".. Generated by {SCRIPT} from {source}. Do not edit.", ""] + rst_table(rows, caption)
    write_text(out / "spec_table.rst", table_rst)
    table_md = [f"<!-- Generated by {SCRIPT} from {source}. Do not edit. -->", "", f"**{caption.replace('``', '`')}.**", ""] + markdown_table(rows)
    write_text(out / "spec_table.md", table_md)
    curves = [f".. Generated by {SCRIPT} from {runs}. Do not edit.", ""]
    for drawn, text in figures:
        path = drawn[2]
        curves += [f".. figure:: {path.name}", f"   :alt: {path.stem.replace('_', ' ')}", "", f"   {rst_literal(text)}", ""]
    write_text(out / "curves.rst", curves)


def write_text(path, lines):
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the receiver's spec folder of a sign-off run, such as build/signoff/bourx/spec")
    parser.add_argument("core", nargs="?", help="the drawn core's spec folder of the same run, such as build/signoff/tia_core/spec")
    parser.add_argument("--run", required=True, help='what the run was, such as "sign-off run of 2026-12-21, bash .ci/run on a clean clone"')
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    runs, out = pathlib.Path(arguments.runs), pathlib.Path(arguments.out)
    try:
        write(runs, arguments.core, arguments.run, out)
    except (PlotError, raw.RawError, signal.MeasureError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
