"""TIA core layout."""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

SD = 0.36          # contacted source/drain width
BAR = 0.25         # gate bar offset above the diffusion
PITCH = 0.6        # met2 track pitch
TRUNK = 0.9        # met3 trunk pitch
ISLAND_GAP = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_core")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
wires = []


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text, pin=False):
    ld = PINS[layer] if pin else LABELS[layer]
    number = layout.layer(*ld)
    if pin:
        top.shapes(number).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(number).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via1(x, y):
    square("via1", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.4)
    square("met3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


def column(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    span = (count - 1) * pitch + size
    first = start + (stop - start - span) / 2 + size / 2
    return [first + i * pitch for i in range(count)]


class Tracks:
    """Parallel met2 tracks beside a block, nearest first."""

    def __init__(self, y0, step, nets):
        self.y0, self.step = y0, step
        self.nets = [line if isinstance(line, list) else [line] for line in nets]
        self.spans = {}
        self.terminals = []
        self.taps = []

    def y(self, net):
        for i, line in enumerate(self.nets):
            if net in line:
                return self.y0 + i * self.step
        raise KeyError(net)

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def add(self, net, x, y_from):
        self.terminals.append((net, x, y_from))
        self.reach(net, x)

    def tap(self, kind, x1, x2):
        net = self.nets[-1][0]
        self.taps.append((kind, x1, x2, self.y(net), net))
        self.reach(net, x1)
        self.reach(net, x2)

    def draw(self):
        # Run each terminal's strip to its track
        placed = {}
        for net, x, y_from in self.terminals:
            y = self.y(net)
            end = y + (0.16 if y > y_from else -0.16)
            box("met1", x - 0.16, y_from, x + 0.16, end)
            wires.append(("met1", net, db.DBox(x - 0.16, min(y_from, end), x + 0.16, max(y_from, end))))

            # Skip a via whose strip already overlaps a neighbour's, to keep the cut spacing
            vias = placed.setdefault(y, [])
            if all(abs(x - other) >= 0.32 for other in vias):
                via1(x, y)
                vias.append(x)

        # Draw each net's segment, from its first to its last reach
        for i, line in enumerate(self.nets):
            y = self.y0 + i * self.step
            segments = []
            for net in line:
                if net in self.spans:
                    segments.append((min(self.spans[net]) - 0.2, max(self.spans[net]) + 0.2, net))
            segments.sort()
            for (a1, a2, n1), (b1, b2, n2) in zip(segments, segments[1:]):
                if b1 - a2 < 0.3:
                    raise RuntimeError(f"tracks {n1} and {n2} collide at y={y:.2f}")
            for x1, x2, net in segments:
                box("met2", x1, y - 0.2, x2, y + 0.2)
                wires.append(("met2", net, db.DBox(x1, y - 0.2, x2, y + 0.2)))

        # Contact the tap under the outermost track
        for kind, x1, x2, y, net in self.taps:
            tap_strip(kind, x1, x2, y)
            for x in column(x1, x2, 0.15, 1.0):
                if all(abs(x - other) >= 0.5 for other in placed.get(y, [])):
                    via1(x, y)


def check_wires():
    """Stop on two nets' wires that touch or sit closer than the metal spacing."""
    for i, (layer, net, shape) in enumerate(wires):
        for other_layer, other_net, other in wires[i + 1:]:
            if layer == other_layer and net != other_net and shape.enlarged(0.07, 0.07).overlaps(other.enlarged(0.07, 0.07)):
                raise RuntimeError(f"{net} and {other_net} meet on {layer} near {shape.center()}")


def tap_strip(kind, x1, x2, y):
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    for x in column(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
        square("licon", x, y, 0.17)
    box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    for x in column(x1 + 0.04, x2 - 0.04, 0.17, 0.36):
        square("mcon", x, y, 0.17)
    box("met1", x1, y - 0.17, x2, y + 0.17)


# transistors

def island_width(island):
    gates = island["seq"][1::2]
    return (len(gates) + 1) * SD + len(gates) * island["l"]


def mos_row(y0, flip, kind, islands, sd_tracks, gate_tracks, x0=None):
    """Draw islands of fingers on one base line and return the row's x extent."""
    gaps = []
    for a, b in zip(islands, islands[1:]):
        gaps.append(1.2 if a.get("lvt") != b.get("lvt") else ISLAND_GAP)
    width = sum(island_width(i) for i in islands) + sum(gaps)
    x = -width / 2 if x0 is None else x0
    start = x
    sign = -1 if flip else 1

    def Y(v):
        return y0 + sign * v

    implant = "nsdm" if kind == "n" else "psdm"
    tall = max(i["w"] for i in islands)
    box(implant, start - 0.125, Y(-0.125), start + width + 0.125, Y(tall + 0.125))
    lvt_runs = []
    for n, island in enumerate(islands):
        w, l, seq = island["w"], island["l"], island["seq"]
        sd_nets, gate_nets = seq[0::2], seq[1::2]
        left = x
        box("diff", left, Y(0), left + island_width(island), Y(w))
        if island.get("lvt"):
            if lvt_runs and abs(lvt_runs[-1][1] - left) < 1.3:
                lvt_runs[-1][1] = left + island_width(island)
            else:
                lvt_runs.append([left, left + island_width(island), w])
            lvt_runs[-1][2] = max(lvt_runs[-1][2], w)
        box("npc", left - 0.05, Y(w + BAR - 0.02), left + island_width(island) + 0.05, Y(w + BAR + 0.35))

        # Contact every source and drain
        sd_x = [left + i * (SD + l) + SD / 2 for i in range(len(sd_nets))]
        licons = column(0.06, w - 0.06, 0.17, 0.34)
        li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
        mcons = column(li_low, li_high, 0.17, 0.36)
        tracks = gate_tracks if island.get("sd_to_gates") else sd_tracks
        for net, xc in zip(sd_nets, sd_x):
            for yc in licons:
                square("licon", xc, Y(yc), 0.17)
            box("li", xc - 0.085, Y(li_low), xc + 0.085, Y(li_high))
            for yc in mcons:
                square("mcon", xc, Y(yc), 0.17)
            far = mcons[-1] + 0.145 if tracks is sd_tracks else mcons[0] - 0.145
            near = mcons[0] - 0.145 if tracks is sd_tracks else mcons[-1] + 0.145
            box("met1", xc - 0.16, Y(far), xc + 0.16, Y(near))
            tracks.add(net, xc, Y(far))

        # Draw the gates, joining two neighbours of one net under one bar
        gate_x = [left + SD + i * (SD + l) for i in range(len(gate_nets))]
        for gx in gate_x:
            box("poly", gx, Y(-0.13), gx + l, Y(w + BAR))
        i = 0
        while i < len(gate_nets):
            if i + 1 < len(gate_nets) and gate_nets[i + 1] == gate_nets[i]:
                x1, x2 = gate_x[i], gate_x[i + 1] + l
                xc = sd_x[i + 1]
                step = 2
            else:
                half = max(l, 0.27) / 2
                xc = gate_x[i] + l / 2
                x1, x2 = xc - half, xc + half
                step = 1
            box("poly", x1, Y(w + BAR), x2, Y(w + BAR + 0.33))
            square("licon", xc, Y(w + BAR + 0.165), 0.17)
            box("li", xc - 0.085, Y(w + BAR), xc + 0.085, Y(w + BAR + 0.33))
            square("mcon", xc, Y(w + BAR + 0.165), 0.17)
            box("met1", xc - 0.16, Y(w + BAR + 0.02), xc + 0.16, Y(w + BAR + 0.31))
            gate_tracks.add(gate_nets[i], xc, Y(w + BAR + 0.02))
            i += step

        # Merge a dummy's strips into one plate, as its long gate leaves slivers between them
        if island.get("sd_to_gates"):
            edge = gate_tracks.y(sd_nets[0]) - sign * 0.16
            box("met1", sd_x[0] - 0.16, Y(w + BAR + 0.02), sd_x[-1] + 0.16, edge)
        x = left + island_width(island) + (gaps[n] if n < len(gaps) else 0)
    for x1, x2, w in lvt_runs:
        box("lvtn", x1 - 0.18, Y(-0.18), x2 + 0.18, Y(w + 0.18))
    return start, start + width


def mos_tracks(y0, flip, tall, sd_nets, gate_nets):
    sign = -1 if flip else 1
    sd = Tracks(y0 - sign * 0.9, -sign * PITCH, sd_nets)
    gate = Tracks(y0 + sign * (tall + 1.2), sign * PITCH, gate_nets)
    return sd, gate


# resistors and capacitor

HEAD = 2.08


def resistor(x, y, w, l):
    """res_high_po strip from (x, y) upward; returns the two head centres."""
    top_end = y + l + 2 * HEAD
    box("poly", x, y, x + w, top_end)
    box("polyres", x, y + HEAD, x + w, y + HEAD + l)
    slots = column(x + 0.255, x + w - 0.255, 0.19, 0.71)
    for y1 in (y + 0.08, y + HEAD + l):
        for xc in slots:
            box("licon", xc - 0.095, y1, xc + 0.095, y1 + 2.0)
    heads = []
    for y1, y2 in ((y, y + HEAD + 0.08), (y + HEAD + l - 0.08, top_end)):
        box("li", x, y1, x + w, y2)
        for yc in column(y1 + 0.06, y2 - 0.06, 0.17, 0.36):
            for xc in column(x + 0.06, x + w - 0.06, 0.17, 0.36):
                square("mcon", xc, yc, 0.17)
        box("met1", x + 0.05, y1 + 0.03, x + w - 0.05, y2 - 0.03)
        heads.append((x + w / 2, (y1 + y2) / 2))
    return heads


def resistor_marks(x1, y1, x2, y2):
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mim(x, y, size):
    """cap_mim_m3_1 with its lower-left capm corner at (x, y)."""
    box("capm", x, y, x + size, y + size)
    box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    box("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    for xc in column(x + 0.45, x + size - 0.45, 0.2, 0.4):
        for yc in column(y + 0.45, y + size - 0.45, 0.2, 0.4):
            square("via3", xc, yc, 0.2)


# deep n-well tub

def tub(x1, y1, x2, y2):
    """Deep n-well tub around the p-well box; returns the n-tap ring."""
    box("dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
    outer = 1.43
    box("nwell", x1 - outer, y1 - outer, x1, y2 + outer)
    box("nwell", x2, y1 - outer, x2 + outer, y2 + outer)
    box("nwell", x1, y1 - outer, x2, y1)
    box("nwell", x1, y2, x2, y2 + outer)

    # Contact the n-tap ring all round
    r = ring = (x1 - 0.81, y1 - 0.81, x2 + 0.81, y2 + 0.81)
    for side in ((r[0], r[1], r[0] + 0.41, r[3]), (r[2] - 0.41, r[1], r[2], r[3]),
                 (r[0], r[1], r[2], r[1] + 0.41), (r[0], r[3] - 0.41, r[2], r[3])):
        box("tap", *side)
        box("nsdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    for xc in (r[0] + 0.205, r[2] - 0.205):
        for yc in column(r[1] + 0.12, r[3] - 0.12, 0.17, 0.34):
            square("licon", xc, yc, 0.17)
        box("li", xc - 0.085, r[1] + 0.04, xc + 0.085, r[3] - 0.04)
    for yc in (r[1] + 0.205, r[3] - 0.205):
        for xc in column(r[0] + 0.5, r[2] - 0.5, 0.17, 0.34):
            square("licon", xc, yc, 0.17)
        box("li", r[0] + 0.04, yc - 0.085, r[2] - 0.04, yc + 0.085)
    return ring


def ring_via(x, y):
    square("mcon", x, y, 0.17)
    via1(x, y)


# floorplan

def device(w, l, seq, lvt=False, dummy=False):
    return {"w": w, "l": l, "seq": seq, "lvt": lvt, "sd_to_gates": dummy}


def pairs(source, gate, drain, count):
    """Fingers in pairs around shared drains: S G D G S G D G S ..."""
    seq = [source]
    for _ in range(count):
        seq += [gate, drain, gate, source]
    return seq


def trunk(net, x, *ends):
    """Vertical met3 joining the net's tracks in the given track sets."""
    ys = []
    for tracks in ends:
        y = tracks.y(net)
        tracks.reach(net, x)
        via2(x, y)
        ys.append(y)
    box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    wires.append(("met3", net, db.DBox(x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)))
    return (min(ys) + max(ys)) / 2


def head_track(net, x, y):
    """One-net track through a resistor head, for a trunk to reach."""
    tracks = Tracks(y, PITCH, [[net]])
    tracks.add(net, x, y)
    return tracks


# Rf half length, as in the schematic
RF_HALF_LENGTH = 6.76

# Sink gates: VGP drives the P sink's fingers and VGN the N sink's fingers
SINK_P_GATE = "VGP"
SINK_N_GATE = "VGN"


def build():
    all_tracks = []

    def keep(*tracks):
        all_tracks.extend(tracks)
        return tracks

    # Place the PMOS loads and bias devices in one n-well
    print("tia_core: loads and PMOS bias")
    y_p = 0.0
    p_islands = [
        device(10, 0.15, pairs("VDD", "PDI", "SP", 2)),
        device(4, 0.18, pairs("VDD", "VBP", "TOP", 4)),
        device(1, 0.15, ["VDD", "PDIB", "VBP"]),
        device(4, 0.18, pairs("VDD", "VBP", "VBP", 1)),
        device(4, 0.18, ["VDD", "VBP", "VCAS"]),
        device(1, 0.15, ["VDD", "PDIB", "CLAMP"]),
        device(4, 0.18, pairs("VDD", "VBP", "TON", 4)),
        device(10, 0.15, pairs("VDD", "PDI", "SN", 2)),
    ]
    p_sd, p_gate = keep(*mos_tracks(y_p, False, 10, [["TOP", "TON"], ["SP", "SN"], "VBP", "VCAS", "CLAMP", "VDD"],
                                    ["VBP", "PDI", "PDIB", "VDD"]))
    p_left, p_right = mos_row(y_p, False, "p", p_islands, p_sd, p_gate)
    p_gate.tap("n", p_left, p_right)
    box("nwell", p_left - 0.6, y_p - 0.6, p_right + 0.6, p_gate.y("VDD") + 0.6)

    # Put the load resistors beside the loads
    rl_top = p_sd.y("SP") - 0.5
    rl_heads = {}
    for side, x in ((-1, p_left - 2.0 - 1.41), (1, p_right + 2.0)):
        heads = resistor(x, rl_top - 2.6 - 2 * HEAD, 1.41, 2.6)
        resistor_marks(x, rl_top - 2.6 - 2 * HEAD, x + 1.41, rl_top)
        p_sd.add("SP" if side < 0 else "SN", heads[1][0], rl_top - 0.03)
        rl_heads[side] = keep(head_track("TOP" if side < 0 else "TON", *heads[0]))[0]

    # Interleave the cascodes ABBA ABBA between dummies
    print("tia_core: cascodes and input pair")
    y_c = p_sd.y("VDD") - 8.7
    a_group = pairs("DP", "VCAS", "TOP", 1)
    b_group = pairs("DN", "VCAS", "TON", 1)
    aa_group = pairs("DP", "VCAS", "TOP", 2)
    bb_group = pairs("DN", "VCAS", "TON", 2)
    dummy = ["VSS", "VSS", "VSS"]
    c_islands = [device(6, 0.15, s, lvt=True, dummy=(s is dummy))
                 for s in (dummy, a_group, bb_group, aa_group, bb_group, a_group, dummy)]
    c_sd, c_gate = keep(*mos_tracks(y_c, False, 6, ["TOP", "TON", "DP", "DN"], ["VCAS", "VSS"]))
    c_left, c_right = mos_row(y_c, False, "n", c_islands, c_sd, c_gate)
    c_gate.tap("p", c_left, c_right)

    # Interleave the input devices ABBA ABBA on one diffusion
    y_i = c_sd.y("DN") - 0.9 - 2.0
    seq = ["VSS", "VSS"]
    for group in "ABBAABBA":
        gate, drain = ("INP", "DP") if group == "A" else ("INN", "DN")
        seq += ["VSS", gate, drain, gate]
    seq += ["VSS", "VSS", "VSS"]
    i_sd, i_gate = keep(*mos_tracks(y_i, True, 6, ["DP", "DN", "VSS"], ["INP", "INN", "VSS"]))
    i_left, i_right = mos_row(y_i, True, "n", [device(6, 0.15, seq, lvt=True)], i_sd, i_gate)
    i_gate.tap("p", i_left, i_right)

    # Lay out Rf as dummy, P1, N1, N2, P2, dummy
    print("tia_core: feedback resistors")
    rf_top = i_gate.y("VSS") - 3.3
    rf_length = RF_HALF_LENGTH + 2 * HEAD
    rf_bottom = rf_top - rf_length
    names = [("VSS", "VSS"), ("FP", "RMP"), ("FN", "RMN"), ("INN", "RMN"), ("INP", "RMP"), ("VSS", "VSS")]
    rf_width = 6 * 1.41 + 5 * 1.0
    rf_hi = keep(Tracks(rf_top + 0.9, PITCH, [["FP", "FN"], "INP", "INN"]))[0]
    rf_lo = keep(Tracks(rf_bottom - 0.9, -PITCH, ["RMN", "RMP", "VSS"]))[0]
    for n, (upper, lower) in enumerate(names):
        x = -rf_width / 2 + n * 2.41
        heads = resistor(x, rf_bottom, 1.41, RF_HALF_LENGTH)
        (i_gate if upper == "VSS" else rf_hi).add(upper, heads[1][0], rf_top - 0.03)
        rf_lo.add(lower, heads[0][0], rf_bottom + 0.03)
    resistor_marks(-rf_width / 2, rf_bottom, rf_width / 2, rf_top)
    rf_lo.tap("p", -rf_width / 2, rf_width / 2)

    # Interleave the injection sinks ABBA ABBA ABBA between dummies
    print("tia_core: injection sinks")
    y_s = rf_lo.y("VSS") - 3.9
    a_sink = pairs("GP", SINK_P_GATE, "INP", 1)
    b_sink = pairs("GN", SINK_N_GATE, "INN", 1)
    aa_sink = pairs("GP", SINK_P_GATE, "INP", 2)
    bb_sink = pairs("GN", SINK_N_GATE, "INN", 2)
    s_islands = [device(6, 0.15, pairs("VSS", "PDIB", "KP", 2)), device(4, 0.5, dummy, dummy=True)]
    s_islands += [device(4, 0.5, s) for s in (a_sink, bb_sink, aa_sink, bb_sink, aa_sink, bb_sink, a_sink)]
    s_islands += [device(4, 0.5, dummy, dummy=True), device(6, 0.15, pairs("VSS", "PDIB", "KN", 2))]
    s_sd, s_gate = keep(*mos_tracks(y_s, True, 6, ["INP", "INN", "GP", "GN", ["KP", "KN"], "VSS"],
                                    ["VGP", "VGN", "PDIB", "VSS"]))
    s_left, s_right = mos_row(y_s, True, "n", s_islands, s_sd, s_gate)
    s_gate.tap("p", s_left, s_right)

    # Place clamps, switches and the NMOS bias devices in one row
    print("tia_core: clamps and NMOS bias")
    y_b = s_gate.y("VSS") - 0.9 - 10.2
    b_islands = [
        device(6, 0.15, pairs("VSS", "CLAMP", "INP", 1)),
        device(1, 0.15, ["TOP", "PDI", "VSS"]),
        device(2, 0.15, ["FP", "INP", "INP"], lvt=True),
        device(2, 0.25, ["IB", "IB", "VSS"]),
        device(1, 0.15, ["VSS", "PDI", "IB"]),
        device(1.5, 0.25, pairs("VSS", "IB", "VBP", 1)),
        device(1, 1.0, ["CLAMP", "IB", "VSS"]),
        device(1, 0.15, ["VSS", "PDI", "VCAS"]),
        device(2, 0.15, ["VCAS", "VCAS", "XCAS", "XCAS", "VSS"], lvt=True),
        device(2, 0.15, ["INN", "INN", "FN"], lvt=True),
        device(1, 0.15, ["VSS", "PDI", "TON"]),
        device(6, 0.15, pairs("VSS", "CLAMP", "INN", 1)),
    ]
    b_sd, b_gate = keep(*mos_tracks(y_b, False, 6, [["FP", "FN"], ["INP", "INN"], ["TOP", "TON"], "IB", "VBP",
                                                    "CLAMP", "VCAS", "XCAS", "VSS"],
                                    ["IB", "CLAMP", "PDI", ["INP", "INN"], "VCAS", "XCAS"]))
    b_left, b_right = mos_row(y_b, False, "n", b_islands, b_sd, b_gate)
    b_sd.tap("p", b_left, b_right)

    # Put the degeneration resistors beside the bias row
    rs_tracks = {}
    for side, x in ((-1, b_left - 1.5 - 5.73), (1, b_right + 1.5)):
        heads = resistor(x, y_b, 5.73, 2.3)
        resistor_marks(x, y_b, x + 5.73, y_b + 2.3 + 2 * HEAD)
        g, k = ("GP", "KP") if side < 0 else ("GN", "KN")
        rs_tracks[side] = keep(head_track(g, *heads[1]), head_track(k, *heads[0]))

    # Run the input, cascode source and sink source trunks close beside their rows
    left = {"DP": -rf_width / 2 - 0.7, "INP": -rf_width / 2 - 1.6, "GP": b_left - 0.6, "KP": b_left - 1.5}
    right = {net.replace("P", "N"): -x for net, x in left.items()}

    # Open the trunk channels outside the widest row
    half = max(-s_left, s_right, -b_left + 8.0, -p_left + 4.0) + 1.5
    for n, net in enumerate(["VCAS", "VBP", "PDI", "TOP", "FP", "IB", "VSS", "VDD"]):
        left[net] = -half - n * TRUNK
    for n, net in enumerate(["CLAMP", "PDIB", "XCAS", "TON", "FN", "IB", "VSS", "VDD"]):
        right[net] = half + n * TRUNK
    channel = half + 8 * TRUNK

    # Put each follower in its own tub, with its current source below
    print("tia_core: followers in deep n-well")
    f_width = 25 * SD + 24 * 0.15
    y_f = i_gate.y("VSS")
    tubs = {}
    for side in (-1, 1):
        x0 = -channel - 4.0 - f_width if side < 0 else channel + 4.0
        src, top_net, vdd = ("FP", "TOP", "VDD") if side < 0 else ("FN", "TON", "VDD")
        f_sd, f_gate = keep(*mos_tracks(y_f, False, 8, [vdd, src], [top_net]))
        mos_row(y_f, False, "n", [device(8, 0.15, pairs(src, top_net, "VDD", 12), lvt=True)], f_sd, f_gate, x0=x0)
        f_sd.tap("p", x0, x0 + f_width)
        ring = tub(x0 - 0.6, f_sd.y(src) - 0.9, x0 + f_width + 0.6, y_f + 8 + BAR + 0.8)
        ring_x = ring[2] - 0.205 if side < 0 else ring[0] + 0.205
        ring_via(ring_x, f_sd.y(vdd))
        f_sd.reach(vdd, ring_x)

        y_m = ring[1] - 2.5 - 0.62 - 12.8
        m_sd, m_gate = keep(*mos_tracks(y_m, False, 11, [src, "VSS"], ["IB"]))
        m_left, m_right = mos_row(y_m, False, "n", [device(11, 0.25, pairs("VSS", "IB", src, 2))], m_sd, m_gate,
                                  x0=x0 + f_width / 2 - 1.4)
        m_sd.tap("p", m_left, m_right)
        tubs[side] = (f_sd, f_gate, m_sd, m_gate)

    # Put the photodiode replica below the N half
    print("tia_core: replica capacitor and trunks")
    cap_x = right["INN"] - 0.2 - 1.2 - 0.2 - 11.1 - 2.0
    cap_y = b_sd.y("VSS") - 3.0 - 11.1
    mim(cap_x, cap_y, 11.1)
    plate_y = cap_y + 11.1 / 2
    box("met4", cap_x + 11.1 - 1.0, plate_y - 1.0, right["INN"] + 0.2, plate_y + 1.0)
    via3(right["INN"], plate_y)
    box("met3", right["INN"] - 0.2, plate_y - 0.2, right["INN"] + 0.2, b_sd.y("INN"))
    bottom = keep(Tracks(cap_y - 0.5, PITCH, [["VSS"]]))[0]
    for x in column(cap_x, cap_x + 11.1, 0.2, 1.0):
        via2(x, cap_y - 0.5)
    box("met3", cap_x - 0.2, cap_y - 0.7, cap_x + 11.3, cap_y)
    bottom.reach("VSS", cap_x)
    bottom.reach("VSS", cap_x + 11.1)

    # Join every net's tracks with its trunks
    fp_sd, fp_gate, mp_sd, mp_gate = tubs[-1]
    fn_sd, fn_gate, mn_sd, mn_gate = tubs[1]
    mid = {}
    mid["INP"] = trunk("INP", left["INP"], i_gate, rf_hi, s_sd, b_sd, b_gate)
    mid["INN"] = trunk("INN", right["INN"], i_gate, rf_hi, s_sd, b_sd, b_gate)
    mid["TOP"] = trunk("TOP", left["TOP"], p_sd, rl_heads[-1], c_sd, b_sd, fp_gate)
    mid["TON"] = trunk("TON", right["TON"], p_sd, rl_heads[1], c_sd, b_sd, fn_gate)
    mid["FP"] = trunk("FP", left["FP"], rf_hi, b_sd, fp_sd, mp_sd)
    mid["FN"] = trunk("FN", right["FN"], rf_hi, b_sd, fn_sd, mn_sd)
    trunk("DP", left["DP"], c_sd, i_sd)
    trunk("DN", right["DN"], c_sd, i_sd)
    trunk("GP", left["GP"], s_sd, rs_tracks[-1][0])
    trunk("GN", right["GN"], s_sd, rs_tracks[1][0])
    trunk("KP", left["KP"], s_sd, rs_tracks[-1][1])
    trunk("KN", right["KN"], s_sd, rs_tracks[1][1])
    mid["IB"] = trunk("IB", left["IB"], b_gate, b_sd, mp_gate)
    trunk("IB", right["IB"], b_gate, b_sd, mn_gate)
    trunk("VCAS", left["VCAS"], p_sd, c_gate, b_sd, b_gate)
    trunk("VBP", left["VBP"], p_gate, p_sd, b_sd)
    mid["PDI"] = trunk("PDI", left["PDI"], p_gate, b_gate)
    trunk("CLAMP", right["CLAMP"], p_sd, b_gate, b_sd)
    mid["PDIB"] = trunk("PDIB", right["PDIB"], p_gate, s_gate)
    trunk("XCAS", right["XCAS"], b_sd, b_gate)
    vss_sets = [c_gate, i_sd, i_gate, rf_lo, s_sd, s_gate, b_sd]
    mid["VSS"] = trunk("VSS", left["VSS"], *vss_sets, mp_sd)
    trunk("VSS", right["VSS"], *vss_sets, mn_sd, bottom)
    mid["VDD"] = trunk("VDD", left["VDD"], p_gate, p_sd, fp_sd)
    trunk("VDD", right["VDD"], p_gate, p_sd, fn_sd)

    # Draw every track and check the wires against each other
    for tracks in all_tracks:
        tracks.draw()
    check_wires()

    # Label the ports and the nets the stability bench probes
    print("tia_core: labels")
    for net in ("INP", "TOP", "IB", "PDI", "VSS", "VDD"):
        label("met3", left[net], mid[net], net, pin=True)
    for net in ("INN", "TON", "PDIB"):
        label("met3", right[net], mid[net], net, pin=True)
    label("met2", 0.0, s_gate.y("VGP"), "VGP", pin=True)
    label("met2", 0.0, s_gate.y("VGN"), "VGN", pin=True)
    label("met3", left["FP"], mid["FP"], "FP")
    label("met3", right["FN"], mid["FN"], "FN")
    label("met2", 0.0, rf_lo.y("RMP"), "RMP")
    label("met2", 0.0, rf_lo.y("RMN"), "RMN")

    bbox = top.dbbox()
    box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    return bbox


def render(path):
    """Write a plot of the cell with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    width = 800
    view.save_image(path, width, int(width * bbox.height() / bbox.width()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    bbox = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"tia_core: {bbox.width():.2f} x {bbox.height():.2f} um written to {args.gds}")
    if args.png:
        render(args.png)
        print(f"tia_core: plot written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
