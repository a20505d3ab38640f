#!/usr/bin/env python3
"""Datasheet plots from sign-off runs"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import bench, raw, signal  # noqa: E402

BIT_S = bench.BIT_S


def finish(figure, axis, path, labels, note=""):
    """Label, lay out and save one figure."""
    xlabel, ylabel, title = labels
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plots: wrote {path}{note}")


def transimpedance(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in ("tt", "ss_hot", "ss_cold", "ff_hot"):
        path = runs / "ac" / corner / "ac.raw"
        if not path.is_file():
            sys.exit(f"plots: {path} is missing")
        plot = raw.read(path, "ac")
        frequency = plot["frequency"].real
        zt = 20 * np.log10(np.abs(plot["v(xdut.top)"] - plot["v(xdut.ton)"]))
        axis.semilogx(frequency, zt, label=corner)
    axis.set_xscale("log")
    axis.axhline(68, color="grey", linestyle=":", label="68 dBohm")
    axis.set_xlim(1e6, 1e10)
    axis.set_ylim(40, 80)
    axis.legend(fontsize=8)
    finish(figure, axis, out / "transimpedance.png", ("frequency (Hz)", "Zt (dBohm)", "Differential transimpedance with the photodiode model"))


def eye(runs, out, iavg):
    folder = runs / "burst" / f"tt_iavg_{iavg}"
    plot = raw.read(folder / "burst.raw", "tran")
    time, volts = plot["time"], plot["v(outp)"] - plot["v(outn)"]
    bits = bench.bits_of("burst")
    delay, height, _ = signal.align(time, volts, bits, 0.0, BIT_S, bench.BURST_JUDGED_FROM_BIT, bench.BURST_JUDGED_BITS, bench.MAX_LATENCY_S)
    start = bench.BURST_JUDGED_FROM_BIT * BIT_S + delay
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for index in range(bench.BURST_JUDGED_BITS - 2):
        left = start + index * BIT_S - BIT_S
        window = (time >= left) & (time <= left + 2 * BIT_S)
        axis.plot((time[window] - left) * 1e12, volts[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    title = f"Eye at tt, {float(iavg) * 1e6:.0f} uA average"
    finish(figure, axis, out / f"eye_{float(iavg) * 1e6:.0f}ua.png", ("time (ps)", "OUTP - OUTN (mV)", title), f" (eye {height * 1e3:.0f} mV)")


def wake(runs, out, iavg):
    folder = runs / "wake" / f"tt_iavg_{iavg}"
    plot = raw.read(folder / "wake_ones.raw", "tran")
    time, volts = plot["time"], plot["v(xdut.lon)"] - plot["v(xdut.lop)"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e9, volts * 1e3, linewidth=0.4)
    title = f"Wake into {float(iavg) * 1e6:.0f} uA at tt, PD released at {bench.wake_releases()['ones'] * 1e9:.1f} ns"
    finish(figure, axis, out / f"wake_{float(iavg) * 1e6:.0f}ua.png", ("time (ns)", "LON - LOP (mV)", title))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a sign-off run's spec folder, such as build/signoff/bourx/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    runs, out = pathlib.Path(arguments.runs), pathlib.Path(arguments.out)
    transimpedance(runs, out)
    eye(runs, out, "0.0005")
    wake(runs, out, "0.0005")


if __name__ == "__main__":
    main()
