#!/usr/bin/env python3
"""Wake bench with mismatch samples"""

import argparse
import csv
import datetime
import pathlib
import re
import sys
import tomllib

from benches.crossings import literal, outcome, stream

CONFIG = "benches/wake_mismatch.toml"
ROWS = {"wake_offset_mismatch": "offset_mv", "wake_amplitude_mismatch": "amplitude_error_pct"}
RUNS = [("short", "ones"), ("short", "zeros"), ("long", "ones"), ("long", "zeros")]
RUN_LINE = re.compile(r"^wake: (short|long) park, BRST ending after the longest run of (ones|zeros), "
                      r"offset (-?[0-9.]+) mV, amplitude error (-?[0-9.]+) %$")
WHERE = re.compile(r"^(\w+) iavg=([0-9.e+-]+)(?: sample (\d+))?$")


class MismatchError(Exception):
    pass


def mismatch_rows(config):
    """Corners, levels and sample count of the configuration's own mismatch rows."""
    rows = [row for row in tomllib.loads(pathlib.Path(config).read_text()).get("spec", []) if row["name"] in ROWS]
    if sorted(row["name"] for row in rows) != sorted(ROWS):
        raise MismatchError(f"{config} should hold the rows {', '.join(sorted(ROWS))}")
    first = rows[0]
    for row in rows[1:]:
        if (row["corners"], row["samples"], row["at"]) != (first["corners"], first["samples"], first["at"]):
            raise MismatchError(f"{config}: the mismatch rows differ in corners, samples or levels")
    return first["corners"], first["samples"], first["at"]["iavg"]


def simulate(corners, samples, jobs, out):
    """One signoff sim run over every corner and sample; its exit status and every line it printed."""
    command = ["signoff", "sim", CONFIG, "wake", "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    return stream(command, "wake mismatch")


def run_figures(folder):
    """Offset and amplitude error of each of the four wake runs, from the post script's log."""
    path = folder / "post.log"
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = RUN_LINE.match(line.strip())
        if match:
            park, phase, offset, error = match.groups()
            figures[park, phase] = (float(offset), float(error))
    missing = [f"{park} park after the {phase}" for park, phase in RUNS if (park, phase) not in figures]
    if missing:
        raise MismatchError(f"{path} gives no figure for the {', '.join(missing)}")
    return figures


def read_results(out, corners, levels, samples):
    """Every sample's figures, keyed by corner, level and sample (0 is the nominal run)."""
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise MismatchError(f"{values} is missing")
    results = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in ROWS:
                continue
            match = WHERE.match(record["where"])
            if match is None:
                raise MismatchError(f"{values}: cannot read where {record['where']!r}")
            corner, level, sample = match[1], float(match[2]), int(match[3] or 0)
            results.setdefault((corner, level, sample), {})[ROWS[record["row"]]] = float(record["value"])
    for corner in corners:
        for level in levels:
            for sample in range(1, samples + 1):
                entry = results.get((corner, level, sample), {})
                if set(entry) != set(ROWS.values()):
                    raise MismatchError(f"{values} has no complete figures for {corner} at {level * 1e6:g} uA, sample {sample}")
                folder = out / "spec" / "wake" / f"{corner}_iavg_{level:g}_sample_{sample}"
                entry["runs"] = run_figures(folder)
    return results


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = (sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5 if count > 1 else 0.0
    return mean, sigma


def write_page(path, date, corners, levels, samples, results, status, lines, problem=None):
    text = [
        "Wake with mismatch",
        "==================",
        "",
        "The wake offset depends on the auto-zero loop's fast path, whose null must not rest on the ratio of separate current chains.",
        "To show how it holds with mismatch, the wake bench is run outside CI with fixed-seed mismatch samples at the two corners where the fast path is most sensitive.",
        "Each sample runs the bench's four releases (after a short park that follows the ones or the zeros, and from the power-down operating point after the ones or the zeros) and its final run, and the figure is the worst of the four, as in the sign-off row ``wake_offset``.",
        "The limit is the specification's 40 mV for the offset and 10 % for the amplitude error.",
        "",
        f"You can repeat the run with ``make wake-mismatch``, which rewrites this page. The figures below are from the run of {date}, "
        f"with {samples} samples at each corner and level, on the drawn TIA core's C-only extraction with the other blocks as schematics.",
        f"``signoff sim`` ended with {outcome(status)}.",
        "",
    ]
    if results is None:
        text += [f"The figures could not be read from the runs: {problem}", ""]
    else:
        text += [
            "Summary",
            "-------",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Corner",
            "     - Average light",
            "     - Worst offset (mV)",
            "     - Mean offset (mV)",
            "     - Sigma (mV)",
            "     - Worst amplitude error (%)",
            "     - Samples over 40 mV",
        ]
        for corner in corners:
            for level in levels:
                offsets = [results[corner, level, sample]["offset_mv"] for sample in range(1, samples + 1)]
                errors = [results[corner, level, sample]["amplitude_error_pct"] for sample in range(1, samples + 1)]
                mean, sigma = statistics(offsets)
                text += [
                    f"   * - {corner}",
                    f"     - {level * 1e6:g} uA",
                    f"     - {max(offsets):.1f}",
                    f"     - {mean:.1f}",
                    f"     - {sigma:.1f}",
                    f"     - {max(errors):.2f}",
                    f"     - {sum(offset > 40 for offset in offsets)} of {samples}",
                ]
        text += [
            "",
            "Samples",
            "-------",
            "",
            "Offsets in millivolts of each release, and the worst amplitude error of the four.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Corner",
            "     - Average light",
            "     - Sample",
            "     - Short park, ones",
            "     - Short park, zeros",
            "     - Long park, ones",
            "     - Long park, zeros",
            "     - Amplitude error (%)",
        ]
        for corner in corners:
            for level in levels:
                for sample in range(1, samples + 1):
                    entry = results[corner, level, sample]
                    text += [f"   * - {corner}", f"     - {level * 1e6:g} uA", f"     - {sample}"]
                    text += [f"     - {entry['runs'][run][0]:.1f}" for run in RUNS]
                    text.append(f"     - {entry['amplitude_error_pct']:.2f}")
        text.append("")
    text += ["Printed by signoff sim", "----------------------", ""] + literal(lines)
    path.write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/wake_mismatch", help="folder for the runs, emptied first")
    parser.add_argument("--page", default="doc/wake_mismatch.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--read-only", action="store_true", help="write the page from the runs already in --out")
    arguments = parser.parse_args()

    corners, samples, levels = mismatch_rows(CONFIG)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    out = pathlib.Path(arguments.out)
    print(f"wake mismatch: {len(corners)} corners, {len(levels)} levels, {samples} samples each, {arguments.jobs} runs at once", flush=True)

    # run the samples, or take the lines that an earlier run printed
    log = out / "signoff_sim.log"
    if arguments.read_only:
        if not log.is_file():
            raise SystemExit(f"wake mismatch: {log} is missing, so there is no earlier run to read")
        first, *lines = log.read_text().splitlines()
        date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).date().isoformat()
        status = None if first == "status none" else int(first.removeprefix("status "))
    else:
        status, lines = simulate(corners, samples, arguments.jobs, out)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("\n".join([f"status {'none' if status is None else status}"] + lines) + "\n")

    # read every sample's figures
    problem = None
    try:
        results = read_results(out, corners, levels, samples)
    except MismatchError as error:
        print(f"wake mismatch: {error}", flush=True)
        results, problem = None, str(error)

    # write the page
    page = pathlib.Path(arguments.page)
    write_page(page, date, corners, levels, samples, results, status, lines, problem)
    print(f"wake mismatch: {page} written")
    if status != 0 or results is None:
        print("wake mismatch: a sample missed a row or the run could not be read", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
