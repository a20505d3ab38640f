#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import argparse
import concurrent.futures
import datetime
import pathlib
import shutil
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"

BENCHES = [
    ("tia_ac", "TIA core and bias"),
    ("bias_dc", "Bias"),
    ("la_ac", "Limiting amplifier and output buffer"),
    ("pk_tran", "Signal-level monitor"),
    ("dac_dc", "Test injector"),
    ("az_ac", "Auto-zero loop"),
]

REASONS = {
    "ss_cold_high_supply": "Slow and cold at the highest supply.",
    "ff_hot_low_supply": "Fast and hot at the lowest supply.",
    "ss_low_rc": "Slow devices with low passives, cold at low supply, where the TIA load has the least headroom.",
    "ff_high_rc": "Fast devices with high passives, hot at low supply, where the TIA bandwidth is lowest.",
}

PASSIVES = {"high": "high", "low": "low", None: "typical"}


def crossing_corners(config):
    """The corners that the crossing configuration adds to the block configuration."""
    corners = tomllib.loads(pathlib.Path(config).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{config} adds no corner")
    unknown = [corner["name"] for corner in corners if corner["name"] not in REASONS]
    if unknown:
        raise SystemExit(f"{config}: no reason is written for corner {', '.join(unknown)}")
    return corners


def simulate(bench, corner, out_root):
    """One signoff sim run; its exit status and every line it printed."""
    folder = out_root / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return None, [f"signoff sim could not be started: {error}"]
    return done.returncode, done.stdout.splitlines()


def stream(command, prefix):
    """Run a command, echoing each line it prints; its exit status and every line it printed."""
    print(f"{prefix}: " + " ".join(command), flush=True)
    try:
        done = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return None, [f"{command[0]} could not be started: {error}"]
    lines = []
    for line in done.stdout:
        print(f"{prefix}: | {line.rstrip()}", flush=True)
        lines.append(line.rstrip("\n"))
    return done.wait(), lines


def outcome(status):
    if status is None:
        return "not started"
    if status == 0:
        return "exit status 0"
    return f"failed, exit status {status}"


def literal(lines):
    if not lines:
        return ["   The run printed nothing.", ""]
    return ["   ::", ""] + [f"      {line}" if line.strip() else "" for line in lines] + [""]


def write_page(path, date, corners, results):
    text = [
        "Corner crossings",
        "================",
        "",
        "The blocks are judged at four sign-off corners that pair slow devices with low supply and high passives, and fast devices with high supply and low passives.",
        "The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, outside CI.",
        "``signoff sim`` judges every figure against the block's design rows, and its lines are copied here as it printed them, failures included.",
        "",
        f"You can repeat the run with ``make crossings``, which rewrites this page. The figures below are from the run of {date}, on the schematic.",
        "",
        "Corners",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Resistors and capacitors",
        "     - Reason",
    ]
    for corner in corners:
        text += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']:g} V",
            f"     - {corner['temp']:g} °C",
            f"     - {PASSIVES[corner.get('res')]}",
            f"     - {REASONS[corner['name']]}",
        ]
    text += [
        "",
        "Runs",
        "----",
        "",
        "The exit status is that of ``signoff sim``, which is non-zero when a row is missed or the bench cannot run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Blocks",
    ] + [f"     - {corner['name']}" for corner in corners]
    for bench, blocks in BENCHES:
        text += [f"   * - {bench}", f"     - {blocks}"]
        text += [f"     - {outcome(results[bench, corner['name']][0])}" for corner in corners]
    text.append("")

    for bench, blocks in BENCHES:
        title = f"{blocks} ({bench})"
        text += [title, "-" * len(title), ""]
        for corner in corners:
            status, lines = results[bench, corner["name"]]
            text += [corner["name"], f"   Result: {outcome(status)}.", ""]
            text += literal(lines)
    path.write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--page", default="doc/crossings.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="runs at once")
    arguments = parser.parse_args()

    corners = crossing_corners(CONFIG)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    out_root = pathlib.Path(arguments.out)
    runs = [(bench, corner["name"]) for bench, _ in BENCHES for corner in corners]
    print(f"crossings: {len(runs)} runs, {arguments.jobs} at once, into {out_root}", flush=True)

    # run the benches
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        started = {pool.submit(simulate, bench, corner, out_root): (bench, corner) for bench, corner in runs}
        for count, future in enumerate(concurrent.futures.as_completed(started), start=1):
            bench, corner = started[future]
            results[bench, corner] = future.result()
            print(f"crossings: [{count}/{len(runs)}] {bench} at {corner}: {outcome(results[bench, corner][0])}", flush=True)

    # write the page
    page = pathlib.Path(arguments.page)
    write_page(page, date, corners, results)
    print(f"crossings: {page} written")
    failed = [run for run in runs if results[run][0] != 0]
    if failed:
        print(f"crossings: {len(failed)} of {len(runs)} runs failed or missed a row", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
