#!/usr/bin/env python3
"""The wake rows for a release at every 16th bit of the data, at every corner, and at a few points between"""

import argparse
import datetime
import pathlib
import re
import shutil
import sys

from benches.crossings import literal, outcome, stream

CONFIG = "benches/wake_points.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
FIGURES = ("offset_mv", "amplitude_error_pct", "short_offset_mv")
LIMITS = {"offset_mv": 40.0, "amplitude_error_pct": 10.0, "short_offset_mv": 40.0}


def simulate(jobs, out):
    """One signoff sim run over every corner, level, IBIAS pin load and release bit; its exit status and every line it printed."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "wake_point", "--corner", ",".join(CORNERS), "-j", str(jobs), "--out", str(out)]
    return stream(command, "wake points")


def case_of(name):
    """Corner, average light in uA and IBIAS pin load of a run folder's name."""
    corner = next((corner for corner in CORNERS if name.startswith(corner + "_")), None)
    iavg = re.search(r"_iavg_([0-9.e+-]+?)(_|$)", name)
    cibias = re.search(r"_cibias_([0-9.]+p)(_|$)", name)
    if corner is None or iavg is None:
        raise SystemExit(f"wake points: run folder {name} names no corner and iavg")
    # the sign-off rows that the configuration includes leave the pin at the harness's 0.2 pF
    return corner, round(float(iavg.group(1)) * 1e6), cibias.group(1) if cibias else "0.2p"


def read_runs(out):
    """Figures of each run, by case and release bit; a run without every figure is a miss."""
    folders = sorted((out / "spec" / "wake_point").glob("*"))
    if not folders:
        raise SystemExit(f"wake points: {out / 'spec' / 'wake_point'} holds no runs")
    cases = {}
    for folder in folders:
        log = folder / "post.log"
        values = {}
        if log.is_file():
            for line in log.read_text().splitlines():
                name, equals, value = line.partition(" = ")
                if equals and name in FIGURES + ("release_bit",):
                    values[name] = float(value)
        bit = re.search(r"_release_bit_([0-9.]+)", folder.name)
        if bit is None:
            raise SystemExit(f"wake points: run folder {folder.name} names no release bit")
        cases.setdefault(case_of(folder.name), {})[int(float(bit.group(1)))] = values
    return cases


def cell(values, figure):
    if figure not in values:
        return "no figure"
    mark = "" if values[figure] <= LIMITS[figure] else " (over)"
    return f"{values[figure]:.1f}{mark}"


def tables(cases):
    """One table for each figure: a row for each corner, level and pin load, a column for each release bit."""
    bits = sorted({bit for runs in cases.values() for bit in runs})
    text = []
    for figure, title in (("short_offset_mv", "Worst 32-bit window (mV), limit 40"),
                          ("offset_mv", "Worst 127-bit window (mV), limit 40"),
                          ("amplitude_error_pct", "Amplitude error (%), limit 10")):
        text += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Corner, light, IBIAS pin"] + [f"     - bit {bit}" for bit in bits]
        for (corner, iavg, cibias), runs in sorted(cases.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1], item[0][2])):
            text.append(f"   * - {corner}, {iavg} uA, {cibias}F")
            text += [f"     - {cell(runs[bit], figure) if bit in runs else 'not run'}" for bit in bits]
        text.append("")
    return text


def write_page(path, date, status, lines, cases):
    rows = [line for line in lines if line.startswith("row ")]
    misses = sum(1 for runs in cases.values() for values in runs.values()
                 if any(figure not in values or values[figure] > LIMITS[figure] for figure in FIGURES))
    count = sum(len(runs) for runs in cases.values())
    text = [
        "Wake at every release point",
        "===========================",
        "",
        "The specification's wake rows name no point of the data at which PD is released, so they must hold for a release anywhere in the pattern.",
        "This run releases PD from the power-down operating point, with the burst's average light present, at the start of every 16th bit of the PRBS7 period (bit 0 starts at t = 0, the data at 2 ns), "
        "with BRST held until 50 ns after the release and IBIAS started at the release, at every corner, at 50 and 500 uA, with 0.2 pF on the IBIAS pin, and at every 32nd bit with 1 pF, the datasheet's largest. "
        "It also releases at bits 10, 77, 81 and 85 with 0.2 pF and at bit 10 with 1 pF, at every corner and 500 uA.",
        "Each run is read as the wake bench reads its own: three 127-bit windows from 150 ns after release for the offset and the amplitude against the final run's, "
        "and every 32-bit window that starts in the 127 bits from 150 ns, less the same bits one period later and plus the balanced 127-bit mean centred there.",
        "CI runs the release at bit 41 at ss_hot and ff_hot, the release at bit 81 at ff_hot and the release at bit 9 at ss_cold, at 500 uA with 0.2 pF (rows ``wake_point_offset``, ``wake_point_amplitude``, ``wake_point_offset_short``, the ``wake_point_hot`` rows and the ``wake_point_cold`` rows).",
        "",
        f"You can repeat the run with ``make wake-points``, which rewrites this page. The figures below are from the run of {date}, "
        "on the drawn TIA core's C-only extraction with the other blocks as schematics.",
        f"``signoff sim`` ended with {outcome(status)}. {misses} of {count} runs miss a limit or print no figure.",
        "",
    ] + tables(cases) + ["Rows", "----", ""] + literal(rows)
    text += ["Printed by signoff sim", "----------------------", ""] + literal(lines)
    path.write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/wake_points", help="folder for the runs, emptied first")
    parser.add_argument("--page", default="doc/wake_points.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    arguments = parser.parse_args()

    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    out = pathlib.Path(arguments.out)
    status, lines = simulate(arguments.jobs, out)
    page = pathlib.Path(arguments.page)
    write_page(page, date, status, lines, read_runs(out))
    print(f"wake points: {page} written")
    if status != 0:
        print("wake points: a run missed a row or could not run", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
