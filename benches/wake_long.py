#!/usr/bin/env python3
"""Long burst after a wake, at every corner"""

import argparse
import datetime
import pathlib
import shutil
import sys

from benches.crossings import literal, outcome, stream

CONFIG = "benches/wake_long.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]


def simulate(jobs, out):
    """One signoff sim run at every corner; its exit status and every line it printed."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "wake_long", "--corner", ",".join(CORNERS), "-j", str(jobs), "--out", str(out)]
    return stream(command, "wake long")


def run_lines(out):
    """What the post script printed in each run, by run folder."""
    folders = sorted((out / "spec" / "wake_long").glob("*"))
    if not folders:
        raise SystemExit(f"wake long: {out / 'spec' / 'wake_long'} holds no runs")
    runs = {}
    for folder in folders:
        log = folder / "post.log"
        if not log.is_file():
            raise SystemExit(f"wake long: {log} is missing")
        runs[folder.name] = [line for line in log.read_text().splitlines() if line.startswith("wake long:")]
    return runs


def write_page(path, date, status, lines, runs):
    rows = [line for line in lines if line.startswith("row ")]
    text = [
        "Long burst after a wake",
        "=======================",
        "",
        "The wake rows judge the first few hundred nanoseconds after PD release, while the loop is still geared.",
        "This run holds the burst for 2 us after the release from the power-down operating point, with BRST ending after the longest run of ones, "
        "and judges the offset in every 127-bit window from 150 ns after release to the end of the burst.",
        "Each window's mean is taken less the mean that a receiver with no offset shows for the same bits (half the amplitude over 127, as a PRBS7 period holds one more one than zeros).",
        "CI runs this bench at ff_hot alone (row ``burst_offset``), and this page holds every corner at 50 and 500 uA against the same 40 mV limit (row ``burst_offset_every_corner``).",
        "",
        f"You can repeat the run with ``make wake-long``, which rewrites this page. The figures below are from the run of {date}, "
        "on the drawn TIA core's C-only extraction with the other blocks as schematics.",
        f"``signoff sim`` ended with {outcome(status)}.",
        "",
        "Rows",
        "----",
        "",
    ] + literal(rows) + ["Windows", "-------", "", "The post script's lines of each run, with the windows that end about 0.25, 0.5, 1, 1.5 and 2 us after release.", ""]
    for name, printed in runs.items():
        text += [name, ""] + literal(printed)
    text += ["Printed by signoff sim", "----------------------", ""] + literal(lines)
    path.write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/wake_long", help="folder for the runs, emptied first")
    parser.add_argument("--page", default="doc/wake_long.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    arguments = parser.parse_args()

    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    out = pathlib.Path(arguments.out)
    status, lines = simulate(arguments.jobs, out)
    page = pathlib.Path(arguments.page)
    write_page(page, date, status, lines, run_lines(out))
    print(f"wake long: {page} written")
    if status != 0:
        print("wake long: a run missed a row or could not run", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
