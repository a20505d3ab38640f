#!/usr/bin/env python3
"""Receiver model parameters from block simulations, and the model's figures"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import netlist, raw, signal  # noqa: E402

BIT_S = 0.8e-9


def ngspice(folder, name, text):
    """Run one deck in the folder and return its log; any ngspice error fails the extraction."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", done.stdout + done.stderr):
        raise signal.MeasureError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def run_deck(folder, name, body):
    """Simulate the transistor blocks with the corner's header and the cells' netlist."""
    print(f"model: simulating {name}", flush=True)
    return ngspice(folder, name, f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")


FRONT_END = """
vsupply vdd 0 {vdd}
vbias_pd vpd 0 3.3
cpd vpd pda 250f
rpd pda inp 15
iibias vdd ibias 50u
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vfast fast 0 {fast * vdd}
vfastb fastb 0 {(1 - fast) * vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
xbias ibias pdi pdib ib_tia ib_la1 ib_la2 ib_la3 ib_cml ib_az ib_pk ib_dac vdd 0 bias
xtia inp inn top ton vgp vgn ib_tia pdi pdib vdd 0 tia_core
xla1 top ton l1p l1n ib_la1 vdd 0 la_stage pair=15 tail=60 rlength=4.2
xla2 l1p l1n l2p l2n ib_la2 vdd 0 la_stage pair=30 tail=80 rlength=2.0
xla3 l2p l2n lop lon ib_la3 vdd 0 la_stage pair=80 tail=100 rlength=0.55
xaz lop lon top vgp vgn fast fastb hold holdb ib_az pdi pdib vdd 0 az_loop
rcml_p lop 0 1meg
rcml_n lon 0 1meg
cload_p lop 0 40f
cload_n lon 0 40f
rib_cml ib_cml 0 30k
rib_pk ib_pk 0 30k
rib_dac ib_dac 0 30k
"""


def closed_loop(folder):
    """Sink law from the closed loop, and the transimpedance of the front end.

    The deck leaves the HSPICE mode before its sweep, because that mode solves every sweep
    point afresh through gmin stepping. ngspice reads the mode again whenever it reads a file,
    so sourcing /dev/null after the change clears it.
    """
    body = FRONT_END + """
.param fast=0
iph vpd pda dc 0 ac 1
.control
set ngbehavior=a
source /dev/null
option klu
dc iph 0 500u 25u
write sink.raw v(vgp) v(vgn) v(top) v(ton) v(lop) v(lon)
op
write op.raw v(top) v(ton) v(lop) v(lon) v(vgp) v(vgn)
ac dec 40 1meg 10g
write zt.raw v(top) v(ton)
.endc
"""
    run_deck(folder, "closed_loop", body)
    sink = raw.read(folder / "sink.raw", "dc")
    point = raw.read(folder / "op.raw")
    zt = raw.read(folder / "zt.raw", "ac")
    return sink, point, zt


def limiter(folder, common):
    """DC transfer and bandwidth of the three limiter stages."""
    body = f"""
vsupply vdd 0 {{vdd}}
iib1 vdd ib1 100u
iib2 vdd ib2 100u
iib3 vdd ib3 100u
vcm cm 0 {common:.6g}
vin d 0 0 ac 1
bp top 0 v = v(cm) + v(d) / 2
bn ton 0 v = v(cm) - v(d) / 2
xla1 top ton l1p l1n ib1 vdd 0 la_stage pair=15 tail=60 rlength=4.2
xla2 l1p l1n l2p l2n ib2 vdd 0 la_stage pair=30 tail=80 rlength=2.0
xla3 l2p l2n lop lon ib3 vdd 0 la_stage pair=80 tail=100 rlength=0.55
cload_p lop 0 40f
cload_n lon 0 40f
.control
dc vin -0.1 0.1 0.001
write la_dc.raw v(lop) v(lon)
ac dec 40 1meg 20g
write la_ac.raw v(lop) v(lon)
.endc
"""
    run_deck(folder, "limiter", body)
    return raw.read(folder / "la_dc.raw", "dc"), raw.read(folder / "la_ac.raw", "ac")


def transconductor(folder, common, standing):
    """Differential output current of the loop's transconductor against its input, in both modes."""
    curves = {}
    for mode in (0, 1):
        body = f"""
vsupply vdd 0 {{vdd}}
iib vdd ib 25u
vfast fast 0 {{{mode} * vdd}}
vfastb fastb 0 {{{1 - mode} * vdd}}
vhold hold 0 0
vholdb holdb 0 {{vdd}}
vpdi pdi 0 0
vpdib pdib 0 {{vdd}}
vcm cm 0 {common:.6g}
vin d 0 0
bp lop 0 v = v(cm) + v(d) / 2
bn lon 0 v = v(cm) - v(d) / 2
vgp_hold vgp 0 {standing:.6g}
vgn_hold vgn 0 {standing:.6g}
* the TIA output at the supply, so the acquisition hold is off
vtop top 0 {{vdd}}
xaz lop lon top vgp vgn fast fastb hold holdb ib pdi pdib vdd 0 az_loop
.control
dc vin -0.4 0.4 0.01
write gm_{mode}.raw i(vgp_hold) i(vgn_hold)
.endc
"""
        run_deck(folder, f"transconductor_{mode}", body)
        plot = raw.read(folder / f"gm_{mode}.raw", "dc")
        sweep = plot.vectors.get("v-sweep", plot.vectors.get("vin"))
        if sweep is None:
            sweep = np.linspace(-0.4, 0.4, len(plot["i(vgp_hold)"]))
        # a source's current flows into its + node from the circuit: current delivered to vgp is +i
        curves[mode] = (np.asarray(sweep).real, (plot["i(vgp_hold)"] - plot["i(vgn_hold)"]).real)
    return curves


def integrator_capacitance(folder):
    """Sum of the MIM capacitors on VGP inside az_loop, simulated at the corner."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    block = re.search(r"(?ims)^\.subckt az_loop\b.*?^\.ends", text)
    if not block:
        raise signal.MeasureError("the netlist has no az_loop")
    caps = re.findall(r"(?im)^x\S* +(\S+) +(\S+) +sky130_fd_pr__cap_mim_m3_1\b(.*)$", block[0])
    lines = []
    for index, (top, bottom, rest) in enumerate(caps):
        if "vgp" in (top.lower(), bottom.lower()):
            lines.append(f"xc{index} a 0 sky130_fd_pr__cap_mim_m3_1 {rest.strip()}")
    if not lines:
        raise signal.MeasureError("az_loop has no MIM capacitor on VGP")
    body = "vin a 0 dc 0 ac 1\n" + "\n".join(lines) + "\n.control\nac lin 1 1meg 1meg\nwrite cint.raw i(vin)\n.endc\n"
    run_deck(folder, "integrator_capacitance", body)
    current = raw.read(folder / "cint.raw", "ac")["i(vin)"][0]
    return abs(current.imag) / (2 * np.pi * 1e6)


def fit_biquad(frequency, response):
    """Transimpedance, natural frequency and Q of a second-order low-pass fitted to a complex response."""
    keep = frequency >= 30e6
    best = None
    reference = float(np.interp(100e6, frequency, np.abs(response)))
    for f0 in np.geomspace(200e6, 5e9, 120):
        for q in np.linspace(0.4, 1.5, 56):
            s = 1j * frequency[keep] / f0
            shape = 1 / (1 + s / q + s * s)
            gain = np.vdot(shape, response[keep]).real / np.vdot(shape, shape).real
            error = np.sum(np.abs(np.log(np.abs(gain * shape) / np.abs(response[keep]))) ** 2)
            if best is None or error < best[0]:
                best = (error, gain, f0, q)
    _, gain, f0, q = best
    return abs(gain), f0, q, reference


def fit_sink(vgate, current, standing):
    """Smoothed square law of the sink above the standing gate level."""
    ut = 0.02585
    best = None
    for vth in np.linspace(0.2, 0.9, 71):
        for slope in (1.2, 1.4, 1.6, 1.8):
            law = (slope * ut * np.log1p(np.exp((vgate - vth) / (2 * slope * ut)))) ** 2
            base = (slope * ut * np.log1p(np.exp((standing - vth) / (2 * slope * ut)))) ** 2
            shape = law - base
            beta = float(np.dot(shape, current) / np.dot(shape, shape))
            error = float(np.sum((beta * shape - current) ** 2))
            if beta > 0 and (best is None or error < best[0]):
                best = (error, beta, vth, slope)
    return best[1:]


def model_deck(params, osdi, body):
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return f".control\npre_osdi {osdi}\n.endc\n.model rx bourx_rx {values}\n{body}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", default="build/model/bourx_rx.osdi")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pathlib.Path(arguments.osdi).resolve()
    if not osdi.is_file():
        sys.exit(f"model: {osdi} is missing; run make model")

    try:
        # transistor blocks at this corner
        kind = netlist.core_kind(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        if kind is None:
            raise signal.MeasureError("the netlist has no tia_core")
        print(f"model: the TIA core is simulated from its {kind}")
        sink, point, zt = closed_loop(folder)
        common_top = float(point["v(top)"][0])
        common_lo = float((point["v(lop)"][0] + point["v(lon)"][0]) / 2)
        standing = float(point["v(vgn)"][0])
        la_dc, la_ac = limiter(folder, common_top)
        curves = transconductor(folder, common_lo, standing)
        cint = integrator_capacitance(folder)

        # fit the model's parameters
        frequency = zt["frequency"].real
        response = zt["v(ton)"] - zt["v(top)"]
        zt_fit, f0, q, zt_transistor = fit_biquad(frequency, response)
        photocurrent = np.linspace(0, 500e-6, len(sink["v(vgp)"]))
        beta, vth, slope = fit_sink(sink["v(vgp)"].real, photocurrent, standing)
        swing = (la_dc["v(lon)"] - la_dc["v(lop)"]).real
        vin = np.linspace(-0.1, 0.1, len(swing))
        vlim = float(np.max(np.abs(swing)))
        middle = len(vin) // 2
        # a one drives TOP down and LON up, so the model's gain is that of LON - LOP against TON - TOP
        gain_la = -float((swing[middle + 1] - swing[middle - 1]) / (vin[middle + 1] - vin[middle - 1]))
        la_gain = np.abs(la_ac["v(lon)"] - la_ac["v(lop)"])
        fla = float(la_ac["frequency"].real[np.flatnonzero(la_gain < la_gain[0] / np.sqrt(2))[0]])
        params = {"zt": zt_fit, "f0": f0, "q": q, "gain_la": gain_la, "vlim": vlim, "fla": fla, "cint": cint,
                  "beta": beta, "vth": vth, "slope": slope, "vstand": standing}
        for mode, name in ((0, "track"), (1, "fast")):
            sweep, current = curves[mode]
            # the model's current leaves the integrator node, so it is minus the delivered current
            odd = np.polyfit(sweep, -current, 5)
            params[f"{name}1"], params[f"{name}3"], params[f"{name}5"] = odd[4], odd[2], odd[0]
        print("model: parameters " + ", ".join(f"{name} {value:.4g}" for name, value in params.items()))
        (folder / "parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))

        # transimpedance of the model against the transistors at 100 MHz
        ac_body = """
iph 0 inp dc 0 ac 1
vbrst brst 0 0
n1 inp lo vg brst inj rx
.control
ac dec 40 1k 10g
write RAWFILE v(lo) v(inj)
.endc
"""
        run_model(folder, "model_ac", model_deck(params, osdi, ac_body.replace("RAWFILE", "model_ac.raw")))
        model_ac = raw.read(folder / "model_ac.raw", "ac")
        model_lo = np.abs(model_ac["v(lo)"]) / gain_la
        zt_model = float(np.interp(100e6, model_ac["frequency"].real, model_lo))
        print(f"model: transimpedance at 100 MHz, transistors {20 * np.log10(zt_transistor):.2f} dBohm, model {20 * np.log10(zt_model):.2f} dBohm")
        print(f"zt_model_dbohm = {20 * np.log10(zt_model):.4g}")
        print(f"zt_error_db = {abs(20 * np.log10(zt_model / zt_transistor)):.4g}")

        # low-frequency cutoff in track mode, worst of both levels
        cutoffs = []
        for level in (50e-6, 500e-6):
            body = ac_body.replace("iph 0 inp dc 0 ac 1", f"iph 0 inp dc {level:.6g} ac 1").replace(
                "RAWFILE", f"model_lf_{int(level * 1e6)}.raw")
            run_model(folder, f"model_lf_{int(level * 1e6)}", model_deck(params, osdi, body))
            plot = raw.read(folder / f"model_lf_{int(level * 1e6)}.raw", "ac")
            frequency, magnitude = plot["frequency"].real, np.abs(plot["v(lo)"])
            mid = float(np.interp(100e6, frequency, magnitude))
            low = np.flatnonzero((magnitude < mid / np.sqrt(2)) & (frequency < 100e6))
            if not len(low):
                raise signal.MeasureError("the model's response has no low-frequency cutoff")
            cutoffs.append(frequency[low[-1]] / 1e3)
        print(f"lf_cutoff_khz = {signal.worst(cutoffs, 'max'):.4g}")

        # baseline wander over a long burst in track mode
        bits = "".join("1" if bit else "0" for bit in _prbs(25000))
        points = []
        for index, bit in enumerate(bits):
            points.append(f"{index * BIT_S + 0.04e-9:.6e} {1 if bit == '1' else 0}")
            points.append(f"{(index + 1) * BIT_S - 0.04e-9:.6e} {1 if bit == '1' else 0}")
        (folder / "long_data.inc").write_text("vdata data 0 pwl(\n+ " + "\n+ ".join(points) + " )\n")
        wander_body = """
.include long_data.inc
biph 0 inp i = 500u + 100u * (v(data) - 0.5)
vbrst brst 0 pwl(0 1 50n 1 50.1n 0)
n1 inp lo vg brst inj rx
.control
tran 50p 20u 0 50p
write model_wander.raw v(inj) v(lo)
.endc
"""
        run_model(folder, "model_wander", model_deck(params, osdi, wander_body))
        plot = raw.read(folder / "model_wander.raw", "tran")
        late = plot["time"] >= 5e-6
        injection = plot["v(inj)"][late]
        print(f"wander_mv = {(injection.max() - injection.min()) * zt_fit * 1e3:.4g}")
    except (raw.RawError, signal.MeasureError) as error:
        sys.exit(f"model: {error}")


def run_model(folder, name, text):
    """Simulate the Verilog-A model."""
    print(f"model: running the model, {name}", flush=True)
    ngspice(folder, name, text)


def _prbs(count):
    from benches.stimuli import prbs7
    return prbs7(count)


if __name__ == "__main__":
    main()
