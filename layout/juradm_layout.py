#!/usr/bin/env python3
"""juradm block layout"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL = Path(__file__).resolve().parent / "pcell.py"
DEVICES = [ROOT / "build" / "gds" / "devices"]

# Placement: rows from bottom to top, caps to the left of the net spines.
# XNAME.K is the K-th unit of XNAME, which is split into as many equal units
# as the rows name (fingers of a MOS, series segments of a resistor). A dummy
# copies the nearest MOS unit with every terminal on that MOS's rail, and a
# tie is the body tap of the nearest MOS (ntap1 beside a pmos, otherwise
# ptap1). A row may mix nmos, pmos and resistors, and each run of pmos units
# and their ties gets its own well. gap=N leaves N um empty. A mirrored row
# has its gates below and its sources and drains above. A leading ^ turns one
# MOS over within its row, or swaps the ends of one resistor segment. A + joins
# the gate bar of a MOS to that of the MOS before it on Metal1, and the group
# then keeps one gate pin, or none if it holds a strapped diode. With
# "shared", the rows above and below a channel both reach its tracks, so a
# net between neighbouring rows needs no spine. The nets in "near" take the
# tracks next to the row that holds most of their pins, "spines" fixes the
# position of some spines, and "drain_metal" keeps the Metal1 of a device's
# drain strips only over that many um next to their pins.
#
# Substrate ties stand between the long tail devices of the comparator's
# bottom row, so that every part of their 13 um fingers lies within the 20 um
# of the kit's latch-up rule LU.b of a tie (18.7 um at the worst, from
# layout/latchup.py). A tie sits at the row's channel edge, 12.5 um above the
# fingers' far ends, so ties stand at most about 31 um apart along the row.
#
# The comparator runs its signal up through the rows and back. The first pair
# (two-finger units, which share each drain strip and so halve the junction
# area on a1p and a1n) sits with its loads above the tails. The row above
# holds the hysteresis switches, A2, A3, the last pair and the bleeds, with
# each pair turned against the one before it, so that every stage meets the
# next in one channel. The diode and cross-coupled loads sit above the last
# pair, and the single-ended stage and the inverters return to the left end,
# above the hysteresis switches that Q and QB drive. The supplies, tails and
# bias nets ("rails") run on Metal5 over their rows, clear of the channels.
#
# In the fourth row, left and right reach only the channel below and single
# and mirror only the channel above, because each cross-coupled device and
# the mirror's output device share the gate bar of their diode. The supply
# spines stand beside this row's wells, so that its rails reach them without
# crossing each other and its channels keep only a short VDD stub. The first
# pair's drain strips carry Metal1 over their lower 4 um only, because over
# the whole 10 um finger they coupled 3 fF from each of a1p and a1n to a1tail.
PLACEMENT = {
    "juradm_rc": {
        "rows": ["tie xdummy1 xrfb8 xrin8 xrfb7 xrin7 xrfb6 xrin6 xrfb5 xrin5"
                 " xrfb4 xrin4 xrfb3 xrin3 xrfb2 xrin2 xrfb1 xrin1 xdummy2 tie"],
        "caps": ["xcint"],
    },
    "juradm_ota": {
        "rows": ["mirror xrz tie dummy xinp.1 xinn.1 xinn.2 xinp.2 xinp.3 xinn.3 xinn.4 xinp.4 dummy"
                 " tie xtail xsink tie",
                 "tie dummy xdiode.1 xmirror.1 xmirror.2 xdiode.2 dummy tie xdrive tie"],
        "caps": ["xcc"],
    },
    "juradm_cmp": {
        "rows": ["mirror tie xhystail xa1tail tie xa2tail tie xa3tail xtail xlowdiode tie tie xlowsource tie",
                 "mirror tie ^xa1loadp dummy xa1p.1 xa1n.1 xa1n.2 xa1p.2 dummy xa1loadn xa1top tie"
                 " xa3loadp.1 xa3loadp.2 xa3top ^xa3loadn.2 xa3loadn.1",
                 "gap=4 tie xhysn ^xa2p ^xa2n xhysp xa2loadn.3 xa2loadn.2 xa2loadn.1 xa2top"
                 " xa2loadp.1 xa2loadp.2 xa2loadp.3 xa3n xa3p gap=0.2"
                 " ^xlastp ^xlastn ^xbleedl ^xbleedr tie",
                 "tie xinv3n ^xinv2n xinv1n ^xmirrors ^+xmirrord tie gap=0.4"
                 " tie ^xsourcer ^xsourcel xinv1p ^xinv2p xinv3p xdiodel +xcrossr xcrossl +xdioder tie",
                 "gap=9 xfeedback.3 xfeedback.2 xfeedback.1 ^xfeedback.6 xfeedback.5 xfeedback.4"],
        "caps": [],
        "shared": True,
        "clearance": 0.3,
        "pitch": 1.0,
        "rails": ("VDD", "VSS", "a1tail", "a2tail", "a3tail", "tail", "hystail", "VBN", "low"),
        "near": ("single", "mirror", "a2p", "a2n"),
        "spines": {"VSS": 13.6, "VDD": 18.1, "a2tail": 34.6},
        "drain_metal": {"xa1p": 4.0, "xa1n": 4.0},
        "diode_strap": True,
    },
}

# Layers (layer, datatype)
GATPOLY, CONT, METAL1 = (5, 0), (6, 0), (8, 0)
METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
NWELL = (31, 0)
METAL4_TEXT = (50, 25)

# Pitches and widths in um
UNIT_GAP = 0.6
WELL_GAP = 2.0
WELL_MARGIN = 1.5
STRAP = 0.2
TRACK = 0.2
TRACK_PITCH = 0.8
SPINE = 0.3
SPINE_PITCH = 1.5
CHANNEL_CLEARANCE = 1.0
ROW_GAP = 1.2

GRID = 0.005

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def microns(text):
    number, suffix = re.fullmatch(r"([-+0-9.e]+)([munp]?)", text.lower()).groups()
    return float(number) * SCALE[suffix]


def on_grid(value):
    """The nearest point of the kit's 5 nm drawing grid, so that a device of odd size keeps its neighbours on it."""
    snapped = round(round(value / GRID) * GRID, 4)
    return value if abs(value - snapped) < 1e-6 else snapped


def size(value):
    return f"{round(value, 4):g}u"


def read_netlist(path, cell):
    """Ports and devices of one .subckt; wire loads are left out."""
    ports, devices, inside = None, {}, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model = nodes.pop()
            if model == "cparasitic":
                continue
            devices[fields[0].lower()] = {"model": model, "nodes": nodes, "params": params}
    if ports is None:
        raise SystemExit(f"layout: {path} has no .subckt {cell}")
    return ports, devices


def pcell(name, params):
    """One kit PCell as a flat gdstk cell, made by KLayout once and cached."""
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    tag = re.sub(r"[^A-Za-z0-9]+", "", tag.replace(".", "p"))
    path = DEVICES[0] / f"{name}_{tag}.gds"
    if not path.exists():
        DEVICES[0].mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ)
        environment.setdefault("KLAYOUT_PATH",
                               os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
        # Give each KLayout run its own temporary folder, because the kit's PCell
        # library writes and deletes fixed file names there and two layout runs
        # at once break each other.
        scratch = DEVICES[0] / "tmp"
        scratch.mkdir(parents=True, exist_ok=True)
        environment["TMPDIR"] = tempfile.mkdtemp(dir=scratch)
        command = ["klayout", "-zz", "-r", str(PCELL), "-rd", f"name={name}",
                   "-rd", f"params={json.dumps(params)}", "-rd", f"cell={path.stem}",
                   "-rd", f"out={path.with_suffix('.part.gds')}"]
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        print(result.stdout.strip())
        if result.returncode != 0 or not path.with_suffix(".part.gds").exists():
            raise SystemExit(f"layout: KLayout failed on {name} {params}\n{result.stderr}")
        os.replace(path.with_suffix(".part.gds"), path)
    return gdstk.read_gds(str(path)).top_level()[0]


def shapes(cell, layer):
    boxes = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes)


def via(bottom, top, rotate=False):
    cell = pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    return cell, (math.pi / 2 if rotate else 0)


class Unit:
    """One placed device and its pins (x, y, side, net, turned via)."""

    def __init__(self, cell, pins, extra=(), well=False):
        self.cell, self.pins, self.extra, self.mirror, self.well = cell, pins, list(extra), False, well
        self.shift = 0.0
        self.rail_ok, self.railed, self.depth = False, set(), 0.0
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box() or ((0, 0), (0, 0))
        for shape in self.extra:
            (x0, y0), (x1, y1) = shape[1]
            self.x0, self.y0, self.x1, self.y1 = min(self.x0, x0), min(self.y0, y0), max(self.x1, x1), max(self.y1, y1)

    def turn(self, middle):
        """Reflect the unit about the height middle, swapping its up and down pins."""
        twice = on_grid(2 * middle)
        self.mirror, self.shift = not self.mirror, twice - self.shift
        self.y0, self.y1 = twice - self.y1, twice - self.y0
        self.pins = [(x, twice - y, "up" if side == "down" else "down", net, rotate)
                     for x, y, side, net, rotate in self.pins]
        self.extra = [(layer, ((x0, twice - y1), (x1, twice - y0)))
                      for layer, ((x0, y0), (x1, y1)) in self.extra]


def mos_unit(model, w, l, ng, nets, diode_strap=False, drain_metal=None):
    """A MOS with a poly bar over its gates; source and drain strips go down, the gate up."""
    kind = "nmos" if model.endswith("nmos") else "pmos"
    cell = pcell(kind, {"w": size(w), "l": size(l), "ng": ng})
    drain, gate, source = nets[0], nets[1], nets[2]
    strips = sorted({box[0] for box in shapes(cell, METAL1)})
    height = max(box[3] for box in shapes(cell, METAL1))
    fingers = [box for box in shapes(cell, GATPOLY) if box[3] > height]
    centers = [(box[0] + box[2]) / 2 for box in fingers]

    # Cut the drain strips' Metal1 and contacts to their lower end. The
    # silicided drain carries the current the rest of the way, and the strip
    # no longer runs beside the source strips over the whole finger.
    if drain_metal is not None:
        cell = cell.copy(f"{cell.name}_drain{round(drain_metal * 1000)}")
        cut = on_grid(min(box[1] for box in shapes(cell, METAL1)) + drain_metal)
        drains = [(x0, x1) for x0, y0, x1, y1 in shapes(cell, METAL1) if strips.index(x0) % 2]
        for polygon in list(cell.polygons):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if not any(left - 1e-6 <= x0 and x1 <= right + 1e-6 for left, right in drains):
                continue
            if polygon.layer == METAL1[0] and y1 > cut:
                cell.remove(polygon)
                cell.add(gdstk.rectangle((x0, y0), (x1, cut), layer=polygon.layer, datatype=polygon.datatype))
            elif (polygon.layer, polygon.datatype) == CONT and y1 > cut - 0.06:
                cell.remove(polygon)

    # Gate bar on poly and Metal1
    left = min(min(box[0] for box in fingers), centers[0] - 0.15)
    right = max(max(box[2] for box in fingers), centers[-1] + 0.15)
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    bar = height + 0.18
    extra = [(GATPOLY, ((left, bar), (right, bar + 0.36))),
             (METAL1, ((left, bar + 0.05), (right, bar + 0.31)))]
    extra += [(CONT, ((x - 0.08, bar + 0.1), (x + 0.08, bar + 0.26))) for x in centers]
    pins = [((left + right) / 2, bar + 0.18, "up", gate, False)]

    # Join a diode's gate bar to its drain strips on Metal1, so that its gate needs no track
    strapped = diode_strap and gate == drain
    if strapped:
        pins = []
        for x0, y0, x1, y1 in shapes(cell, METAL1):
            if strips.index(x0) % 2:
                extra.append((METAL1, ((x0, y1 - 0.1), (x1, bar + 0.1))))
                extra.append((METAL1, ((min(left, x0), bar + 0.05), (max(right, x1), bar + 0.31))))

    # Lengthen short strips downwards to the minimum Metal1 area (M1.d)
    for x0, y0, x1, y1 in shapes(cell, METAL1):
        if (x1 - x0) * (y1 - y0) < 0.1:
            extra.append((METAL1, ((x0, y1 - 0.1 / (x1 - x0)), (x1, y1))))

    # Source and drain strips alternate from the left
    for index, x0 in enumerate(strips):
        net = source if index % 2 == 0 else drain
        pins.append((x0 + 0.08, 0.2, "down", net, True))
    unit = Unit(cell, pins, extra, well=kind == "pmos")
    unit.rail_ok, unit.depth = height >= 1.0, height - 0.95
    unit.gate, unit.gate_pin, unit.strapped = gate, not strapped, strapped
    return unit


def rppd_unit(w, l, nets, flip):
    cell = pcell("rppd", {"w": size(w), "l": size(l), "b": 0, "Calculate": "R"})
    pads = shapes(cell, METAL1)
    low, high = pads[0], pads[-1]
    bottom, top = (nets[1], nets[0]) if flip else (nets[0], nets[1])
    pins = [((low[0] + low[2]) / 2, (low[1] + low[3]) / 2, "down", bottom, True),
            ((high[0] + high[2]) / 2, (high[1] + high[3]) / 2, "up", top, True)]
    return Unit(cell, pins)


def tie_unit(kind, net):
    cell = pcell(kind, {"w": "1u", "l": "1u"})
    unit = Unit(cell, [(0.5, 0.5, "down", net, True)], well=kind == "ntap1")
    unit.rail_ok = True
    return unit


def nearest_mos(tokens, position, devices):
    """The MOS nearest to a token of a row, the right one first at equal distance."""
    for distance in range(1, len(tokens)):
        for index in (position + distance, position - distance):
            if 0 <= index < len(tokens):
                name = tokens[index].split(".")[0]
                if name in devices and devices[name]["model"].startswith("sg13"):
                    return name
    return None


def build_row(tokens, devices, placed_sides, mirror, turned=(), diode_strap=False, drain_metal=None):
    """Units of one row, left to right, with the row's nets on each side."""
    counts = {}
    for token in tokens:
        name = token.split(".")[0]
        counts[name] = counts.get(name, 0) + 1

    # Sides are kept as drawn, after a mirrored row has been turned over
    def drawn(side):
        return {"up": "down", "down": "up"}[side] if mirror else side

    units = []
    for position, token in enumerate(tokens):
        name = token.split(".")[0]
        if token.startswith("gap="):
            units.append(Unit(gdstk.Cell(f"gap{position}"), []))
            units[-1].x1 = float(token[4:])
            continue
        neighbour = nearest_mos(tokens, position, devices)
        pmos = neighbour is not None and devices[neighbour]["model"].endswith("pmos")
        rail = "VDD" if pmos else "VSS"
        if token == "tie":
            units.append(tie_unit("ntap1" if pmos else "ptap1", rail))
            continue
        if token == "dummy":
            name = neighbour
            device = devices[name]
            nets = [rail] * 4
        else:
            device = devices[name]
            nets = device["nodes"]
        params = {key: microns(value) if key != "ng" else int(value) for key, value in device["params"].items()}
        if device["model"].startswith("sg13_lv_"):
            parts = counts[name]
            ng = params.get("ng", 1)
            if ng % parts:
                raise SystemExit(f"layout: {name} has ng = {ng}, not divisible into {parts} units")
            finger = params["w"] / ng
            if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise SystemExit(f"layout: {name} has a finger of {finger:g} um, which the kit's PCell cannot draw")
            units.append(mos_unit(device["model"], params["w"] / parts, params["l"], ng // parts, nets,
                                  diode_strap, (drain_metal or {}).get(name)))
            if position in turned:
                units[-1].turn((units[-1].y0 + units[-1].y1) / 2)
        elif device["model"] == "rppd":
            if nets[2] != "VSS":
                raise SystemExit(f"layout: {name} has its substrate on {nets[2]}, not VSS")
            # Split a long resistor into equal segments in series, which LVS merges
            parts = counts[name]
            index = int(token.split(".")[1]) if "." in token else 1
            ends = [nets[0]] + [f"{name}_{k}" for k in range(1, parts)] + [nets[1]]
            segment = [ends[index - 1], ends[index], nets[2]]
            flip = (placed_sides.get(segment[0]) == drawn("up")
                    or placed_sides.get(segment[1]) == drawn("down"))
            if position in turned:
                flip = not flip
            # Round each segment to 10 nm, because the PCell draws an off-grid body otherwise
            length = round(params["l"] / parts, 2)
            if index == 1 and abs(length * parts - params["l"]) > 1e-6:
                print(f"layout: {name} drawn as {parts} segments of {length:g} um,"
                      f" {length * parts:g} um for {params['l']:g} um")
            units.append(rppd_unit(params["w"], length, segment, flip))
        else:
            raise SystemExit(f"layout: {name} ({device['model']}) cannot be placed in a row")
        for pin in units[-1].pins:
            placed_sides.setdefault(pin[3], drawn(pin[2]))
    return units


def pack(intervals):
    """Track assignment, intervals (net, left, right) -> {net: track}.

    Short nets take the tracks next to the row, so that the straps of signal
    pins stay short and the long bias and supply tracks lie farther out.
    """
    used, tracks = [], {}
    for net, left, right in sorted(intervals, key=lambda item: (item[2] - item[1], item[1])):
        for index, spans in enumerate(used):
            if all(right + 0.6 < other_left or other_right + 0.6 < left for other_left, other_right in spans):
                spans.append((left, right))
                tracks[net] = index
                break
        else:
            tracks[net] = len(used)
            used.append([(left, right)])
    return tracks


def pack_between(intervals, lower, upper, near=()):
    """Track assignment in a channel that two rows share, counted from the lower row.

    A strap that rises from the lower row and one that falls from the upper row
    at the same place would touch, so the lower one's net must take the lower
    track (lower and upper are pins (x, net)). The nets in near take the tracks
    next to the row that holds most of their pins, ahead of all others.
    """
    below = {net: set() for net, _, _ in intervals}
    for x_low, net_low in lower:
        for x_high, net_high in upper:
            if net_low != net_high and abs(x_low - x_high) < STRAP + 0.3:
                below[net_high].add(net_low)
    # Nets of the lower row alone go low, short ones first, and nets of the
    # upper row alone go high, short ones last
    lower_nets = {net for _, net in lower}
    upper_nets = {net for _, net in upper}

    def order(item):
        net, left, right = item
        group = (net not in lower_nets) - (net not in upper_nets)
        if net in near:
            pins_low = sum(pin_net == net for _, pin_net in lower)
            pins_high = sum(pin_net == net for _, pin_net in upper)
            group = -2 if pins_low >= pins_high else 2
        return (group, (right - left) * (-1 if group > 0 else 1), left)

    tracks, index = {}, 0
    waiting = sorted(intervals, key=order)
    while waiting:
        spans, placed = [], []
        for net, left, right in waiting:
            if placed and order((net, left, right))[0] != order((placed[0], 0, 0))[0]:
                break
            if below[net] <= set(tracks) and all(right + 0.6 < other_left or other_right + 0.6 < left
                                                 for other_left, other_right in spans):
                spans.append((left, right))
                placed.append(net)
        if not placed:
            raise SystemExit(f"layout: the straps of {sorted(net for net, _, _ in waiting)} cross in a shared channel")
        tracks.update((net, index) for net in placed)
        waiting = [item for item in waiting if item[0] not in tracks]
        index += 1
    return tracks


def draw(cell_name, netlist):
    ports, devices = read_netlist(netlist, cell_name)
    placement = PLACEMENT[cell_name]
    top = gdstk.Cell(cell_name)

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(cell, x, y, rotation=0, mirror=False):
        top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))

    def stack(bottom, top_layer, x, y, rotate=False):
        cell, rotation = via(bottom, top_layer, rotate)
        place(cell, x, y, rotation)

    # Check the table against the netlist
    placed = {token.lstrip("^+").split(".")[0] for row in placement["rows"] for token in row.split()
              if not token.startswith("gap=")}
    placed = (placed - {"tie", "dummy", "mirror"}) | set(placement["caps"])
    if placed != set(devices):
        raise SystemExit(f"layout: {cell_name}: devices not placed {sorted(set(devices) - placed)},"
                         f" placed but not in the netlist {sorted(placed - set(devices))}")

    # Build the rows
    rows, sides = [], {}
    for text in placement["rows"]:
        tokens = text.split()
        mirror = tokens[0] == "mirror"
        tokens = tokens[1:] if mirror else tokens
        turned = {position for position, token in enumerate(tokens) if "^" in token[:2]}
        joined = {position for position, token in enumerate(tokens) if "+" in token[:2]}
        tokens = [token.lstrip("^+") for token in tokens]
        units = build_row(tokens, devices, sides, mirror, turned, placement.get("diode_strap", False),
                          placement.get("drain_metal"))
        for position in joined:
            first, second = units[position - 1], units[position]
            if getattr(first, "gate", None) is None or getattr(second, "gate", None) != first.gate:
                raise SystemExit(f"layout: {cell_name}: {tokens[position]} cannot share a gate bar with"
                                 f" {tokens[position - 1]}")
            second.join = first
        if mirror:
            for unit in units:
                unit.mirror, unit.shift = not unit.mirror, -unit.shift
                unit.y0, unit.y1 = -unit.y1, -unit.y0
                unit.pins = [(x, -y, "up" if side == "down" else "down", net, turn)
                             for x, y, side, net, turn in unit.pins]
                unit.extra = [(layer, ((x0, -y1), (x1, -y0))) for layer, ((x0, y0), (x1, y1)) in unit.extra]
        rows.append(units)

        # Drop the gate pins that a joined gate bar makes redundant
        groups = []
        for unit in units:
            if getattr(unit, "join", None) is not None:
                groups[-1].append(unit)
            else:
                groups.append([unit])
        for group in groups:
            if len(group) < 2:
                continue
            keep = not any(unit.strapped for unit in group)
            for unit in group:
                if unit.gate_pin and not keep:
                    unit.pins = [pin for pin in unit.pins if pin[3] != unit.gate or pin[4]]
                    unit.gate_pin = False
                    # A short device with no gate strap can take its supplies to the rails
                    unit.rail_ok = True
                keep = keep and not unit.gate_pin

    # Place the units of each row left to right, with room for the well's edge.
    # With shared channels, the rows above and below a channel both reach it.
    shared = placement.get("shared", False)
    clearance = placement.get("clearance", CHANNEL_CLEARANCE)
    pitch = placement.get("pitch", TRACK_PITCH)
    gap = placement.get("unit_gap", UNIT_GAP)

    def row_channels(index):
        return (channels[index], channels[index + 1]) if shared else (channels[2 * index], channels[2 * index + 1])

    channels = []
    for units in rows:
        x = 0.0
        for index, unit in enumerate(units):
            if index and unit.well != units[index - 1].well:
                x += WELL_GAP
            unit.origin = on_grid(x - unit.x0)
            unit.pins = [(unit.origin + px, py, side, net, turn) for px, py, side, net, turn in unit.pins]
            x = unit.origin + unit.x1 + gap
        for step in (-1, 1):
            pins = [pin for unit in units for pin in unit.pins if (pin[2] == "up") == (step > 0)]
            if shared and step < 0 and channels:
                channels[-1]["lower_pins"], channels[-1]["upper_pins"] = list(channels[-1]["pins"]), pins
                channels[-1]["lower"] = [(pin[0], pin[3]) for pin in channels[-1]["pins"]]
                channels[-1]["upper"] = [(pin[0], pin[3]) for pin in pins]
                channels[-1]["pins"] += pins
            else:
                channels.append({"step": step, "pins": pins})

    # Metal1 between joined gate bars. Where one device is shorter, the link
    # rises beside its bar to the height of the taller one's bar, because the
    # taller device's strips lie beside the shorter one's bar.
    for units in rows:
        for unit in units:
            first = getattr(unit, "join", None)
            if first is None:
                continue
            (ax0, ay0), (ax1, ay1) = first.extra[1][1]
            (bx0, by0), (bx1, by1) = unit.extra[1][1]
            ax0, ax1 = ax0 + first.origin, ax1 + first.origin
            bx0, bx1 = bx0 + unit.origin, bx1 + unit.origin
            links = []
            if min(ay1, by1) - max(ay0, by0) >= 0.26:
                links.append((ax1 - 0.1, max(ay0, by0), bx0 + 0.1, min(ay1, by1)))
            elif unit.y0 <= ay0 and ay1 <= unit.y1:
                links.append((ax1 - 0.26, min(ay0, by0), ax1, max(ay1, by1)))
                links.append((ax1 - 0.26, by0, bx0 + 0.1, by1))
            else:
                links.append((bx0, min(ay0, by0), bx0 + 0.26, max(ay1, by1)))
                links.append((ax1 - 0.1, ay0, bx0 + 0.26, ay1))
            for x0, y0, x1, y1 in links:
                unit.extra.append((METAL1, ((x0 - unit.origin, y0), (x1 - unit.origin, y1))))

    # Nets that leave a channel run on a vertical Metal4 spine
    caps = [devices[name] for name in placement["caps"]]
    seen = {}
    for index, channel in enumerate(channels):
        for pin in channel["pins"]:
            seen.setdefault(pin[3], set()).add(index)
    spine_nets = [net for cap in caps for net in cap["nodes"]]
    spine_nets += [net for net in ports if net not in spine_nets]
    spine_nets += [net for net, where in seen.items() if len(where) > 1 and net not in spine_nets]

    # Each spine sits at the median of its pins, pushed right of any spine
    # that shares one of its channels; cap nets reach the caps past every row
    pins_x = {}
    for channel in channels:
        for pin in channel["pins"]:
            pins_x.setdefault(pin[3], []).append(pin[0])
    wanted = {net: sorted(pins_x[net])[len(pins_x[net]) // 2] if net in pins_x else -2.0
              for net in spine_nets}
    wanted.update((net, x) for net, x in placement.get("spines", {}).items() if net in wanted)
    cap_nets = {net for cap in caps for net in cap["nodes"]}
    reach = {net: (0, len(channels)) if net in cap_nets or net not in seen
             else (min(seen[net]), max(seen[net])) for net in spine_nets}
    spine_x = {}
    for net in sorted(spine_nets, key=lambda net: wanted[net]):
        low, high = reach[net]
        x, moved = wanted[net], True
        while moved:
            moved = False
            for other, other_x in spine_x.items():
                if reach[other][0] <= high and low <= reach[other][1] and abs(x - other_x) < SPINE_PITCH - 1e-6:
                    x, moved = other_x + SPINE_PITCH, True
        spine_x[net] = x
    spine_span = {net: [] for net in spine_nets}

    # Supply and tail pins rise on a via stack to a Metal5 rail over their row,
    # which reaches the net's spine, so that these nets leave the signal channels.
    # A pin keeps its strap where another spine crosses the row close to it, and
    # a rail net's spine may cross every row that holds its pins.
    rail_nets = placement.get("rails", ())
    row_nets = [{pin[3] for unit in units for pin in unit.pins} for units in rows]

    def crosses(net, index):
        low, high = reach[net]
        return low <= index < high or (net in rail_nets and net in row_nets[index])

    rails = []
    for index, units in enumerate(rows):
        groups = {}
        for unit in units:
            if not unit.rail_ok:
                continue
            for position, (px, py, side, net, turn) in enumerate(unit.pins):
                if net not in rail_nets or net not in spine_x:
                    continue
                if any(abs(px - other_x) < (0.7 if other == net else 0.5)
                       for other, other_x in spine_x.items() if crosses(other, index)):
                    continue
                groups.setdefault((net, round(py, 3), side), []).append((unit, position))

        # Merge the groups of one net whose pins lie at nearly the same height
        merged = []
        for (net, py, side), members in sorted(groups.items(), key=lambda item: item[0][1]):
            if merged and merged[-1]["net"] == net and abs(py - merged[-1]["ys"][-1]) < 0.8:
                merged[-1]["members"] += members
                merged[-1]["ys"].append(py)
            else:
                merged.append({"net": net, "ys": [py], "members": members, "row": index})
        for rail in merged:
            rail["y"] = on_grid(sum(rail["ys"]) / len(rail["ys"]))
            xs = [unit.pins[position][0] for unit, position in rail["members"]] + [spine_x[rail["net"]]]
            rail["left"], rail["right"], rail["spine"] = min(xs), max(xs), True
        merged.sort(key=lambda rail: -len(rail["members"]))

        # Check a rail against the rails of other nets in its row
        def clear(rail, others):
            return all(rail["net"] == other["net"] or abs(rail["y"] - other["y"]) > 1.2
                       or rail["right"] + 0.5 < other["left"] or other["right"] + 0.5 < rail["left"]
                       for other in others)

        # Rails of different nets in one row take different heights along the
        # strips. A rail that finds no free height keeps the pins on one side of
        # the rails in its way, and the pin nearest its spine keeps its strap.
        kept = []
        for rail in merged:
            rail["offset"] = 0.0
            direction = 1 if rail["members"][0][0].pins[rail["members"][0][1]][2] == "down" else -1
            # A gate pin stays on its bar
            depth = min(unit.depth if unit.pins[position][4] else 0.0 for unit, position in rail["members"])
            level = [dict(rail, y=rail["y"] + direction * 0.8 * k, offset=direction * 0.8 * k)
                     for k in range(int(depth / 0.8) + 1)]
            level = [candidate for candidate in level if clear(candidate, kept)]
            if level:
                kept.append(level[0])
                continue
            for keep in (lambda x, block: x < block[0] - 0.5, lambda x, block: x > block[1] + 0.5):
                blocks = [(other["left"], other["right"]) for other in kept
                          if other["net"] != rail["net"] and abs(rail["y"] - other["y"]) <= 1.2]
                members = [(unit, position) for unit, position in rail["members"]
                           if all(keep(unit.pins[position][0], block) for block in blocks)]
                if len(members) < 2:
                    continue
                xs = [unit.pins[position][0] for unit, position in members]
                part = dict(rail, members=members, left=min(xs), right=max(xs), spine=False)
                if clear(part, kept):
                    nearest = min(members, key=lambda member: abs(member[0].pins[member[1]][0]
                                                                  - spine_x[rail["net"]]))
                    part["strapped"] = nearest
                    kept.append(part)
        for rail in kept:
            for unit, position in rail["members"]:
                if rail.get("strapped") != (unit, position):
                    unit.railed.add(position)
        rails += kept

    # Take railed pins out of the channels
    railed = {id(unit.pins[position]) for rail in rails for unit, position in rail["members"]
              if position in unit.railed}
    for channel in channels:
        channel["pins"] = [pin for pin in channel["pins"] if id(pin) not in railed]
        for key in ("lower", "upper"):
            if key in channel:
                channel[key] = [(pin[0], pin[3]) for pin in channel[key + "_pins"] if id(pin) not in railed]

    # Share tracks between nets whose spans do not overlap
    for channel in channels:
        spans = {}
        for px, py, side, net, turn in channel["pins"]:
            left, right = spans.get(net, (px, px))
            spans[net] = (min(left, px), max(right, px))
        channel["intervals"] = [(net, min(left, spine_x.get(net, left)) - 0.4,
                                 max(right, spine_x.get(net, right)) + 0.4)
                                for net, (left, right) in spans.items()]
        if channel.get("lower"):
            channel["tracks"] = pack_between(channel["intervals"], channel["lower"], channel["upper"],
                                             placement.get("near", ()))
        else:
            channel["tracks"] = pack(channel["intervals"])
        channel["depth"] = (max(channel["tracks"].values()) + 1) * pitch if channel["tracks"] else 0.0

    # Stack the rows with their channels
    y = 0.0
    for index, units in enumerate(rows):
        below, above = row_channels(index)
        low = min(unit.y0 for unit in units)
        high = max(unit.y1 for unit in units)
        if shared and index:
            y_base = on_grid(below["edge"] + below["depth"] + clearance - low)
        else:
            y_base = on_grid(y + below["depth"] + clearance - low)
            below["edge"] = y_base + low - clearance
        above["edge"] = y_base + high + clearance
        y = above["edge"] + above["depth"] + ROW_GAP
        print(f"layout: {cell_name}: row {index + 1}, {len(units)} units, tracks"
              f" {below['depth'] / pitch:.0f} below and {above['depth'] / pitch:.0f} above")
        for unit in units:
            place(unit.cell, unit.origin, y_base + unit.shift, mirror=unit.mirror)
            for layer, ((x0, y0), (x1, y1)) in unit.extra:
                box(layer, unit.origin + x0, y_base + y0, unit.origin + x1, y_base + y1)
            unit.row_y = [py for _, py, _, _, _ in unit.pins]
            unit.pins = [(px, y_base + py, side, net, turn) for px, py, side, net, turn in unit.pins]

        # Keep the well 1.5 um beyond every device, so that the buried layer that
        # the DRC deck derives from it covers the ntap1's own (NBL.a)
        groups = []
        for position, unit in enumerate(units):
            if unit.well:
                if position and units[position - 1].well:
                    groups[-1].append(unit)
                else:
                    groups.append([unit])
        for group in groups:
            box(NWELL, min(u.origin + u.x0 for u in group) - WELL_MARGIN,
                y_base + min(u.y0 for u in group) - WELL_MARGIN,
                max(u.origin + u.x1 for u in group) + WELL_MARGIN,
                y_base + max(u.y1 for u in group) + WELL_MARGIN)

    # Tracks, straps and vias in each channel
    for channel in channels:
        channel["pins"] = []
    for index, units in enumerate(rows):
        below, above = row_channels(index)
        for unit in units:
            for position, pin in enumerate(unit.pins):
                if position not in unit.railed:
                    (above if pin[2] == "up" else below)["pins"].append(pin)

    # Rails on Metal5, with Metal2 to Metal4 pads that meet the minimum area
    spine_vias = {}
    for rail in rails:
        rail_y = rail["y"] + min(unit.pins[position][1] - unit.row_y[position] for unit, position in rail["members"])
        for unit, position in rail["members"]:
            px, py, side, net, turn = unit.pins[position]
            py += rail["offset"]
            stack("Metal1", "Metal5", px, py, turn)
            reach = (py - 0.145, py + 0.605) if side == "down" else (py - 0.605, py + 0.145)
            for layer in (METAL2, METAL3, METAL4):
                box(layer, px - 0.1, reach[0], px + 0.1, reach[1])
            box(METAL5, px - 0.1, min(py, rail_y), px + 0.1, max(py, rail_y))
        box(METAL5, rail["left"] - 0.15, rail_y - 0.15, rail["right"] + 0.15, rail_y + 0.15)

        # Join two rails of one net that meet its spine close together on Metal5
        if rail["spine"]:
            x = spine_x[rail["net"]]
            near = [y for y in spine_vias.get(rail["net"], []) if abs(y - rail_y) < 1.0]
            if near:
                box(METAL5, x - 0.15, min(near[0], rail_y) - 0.15, x + 0.15, max(near[0], rail_y) + 0.15)
                continue
            stack("Metal4", "Metal5", x, rail_y)
            spine_vias.setdefault(rail["net"], []).append(rail_y)
            spine_span[rail["net"]].append(rail_y)

    # Draw each channel's tracks, straps and vias
    for channel in channels:
        track_y = {net: channel["edge"] + channel["step"] * (0.3 + index * pitch)
                   for net, index in channel["tracks"].items()}
        for net, left, right in channel["intervals"]:
            ty = track_y[net]
            box(METAL3, left, ty - TRACK / 2, right, ty + TRACK / 2)
            if net in spine_x:
                stack("Metal3", "Metal4", spine_x[net], ty)
                spine_span[net].append(ty)
        vias = {}
        for px, py, side, net, turn in channel["pins"]:
            ty = track_y[net]
            stack("Metal1", "Metal2", px, py, turn)
            box(METAL2, px - STRAP / 2, min(py, ty), px + STRAP / 2, max(py, ty))

            # Join straps of one net that meet the track from both rows at one place
            near = [x for x in vias.get(net, []) if abs(x - px) < 0.5]
            if near:
                box(METAL2, min(px, near[0]) - STRAP / 2, ty - 0.145, max(px, near[0]) + STRAP / 2, ty + 0.145)
                continue
            vias.setdefault(net, []).append(px)
            stack("Metal2", "Metal3", px, ty, True)

    # Caps left of the spines: bottom plate on Metal5, top plate on TopMetal1
    x_right = min(spine_x.values(), default=0.0) - 3.0
    y_cap = 0.0
    for cap in caps:
        params = {key: microns(value) for key, value in cap["params"].items()}
        cell = pcell("cmim", {"w": size(params["w"]), "l": size(params["l"]), "Calculate": "C"})
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        origin = (x_right - cx1, y_cap - cy0)
        place(cell, *origin)
        topnet, bottomnet = cap["nodes"]
        plate = [b for b in shapes(cell, TOPMETAL1)][0]
        y_top = origin[1] + (plate[1] + plate[3]) / 2 + (plate[3] - plate[1]) / 4
        y_bottom = origin[1] + (plate[1] + plate[3]) / 2 - (plate[3] - plate[1]) / 4
        box(TOPMETAL1, origin[0] + plate[2] - 2.0, y_top - 0.82, spine_x[topnet] + 0.82, y_top + 0.82)
        stack("Metal4", "TopMetal1", spine_x[topnet], y_top)
        box(METAL5, origin[0] + cx1 - 1.0, y_bottom - 0.5, spine_x[bottomnet] + 0.3, y_bottom + 0.5)
        stack("Metal4", "Metal5", spine_x[bottomnet], y_bottom)
        spine_span[topnet].append(y_top)
        spine_span[bottomnet].append(y_bottom)
        x_right = origin[0] + cx0 - 3.0

    # Spines and port labels; a port that no device uses keeps a short stub
    for net, ys in spine_span.items():
        if not ys:
            if net not in ports:
                raise SystemExit(f"layout: net {net} of {cell_name} reaches no device")
            ys = [channels[0]["edge"] - 2.0, channels[0]["edge"]]
        x = spine_x[net]
        box(METAL4, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)
        if net in ports:
            top.add(gdstk.Label(net, (x, (min(ys) + max(ys)) / 2), layer=METAL4_TEXT[0],
                                texttype=METAL4_TEXT[1]))

    # Write one flat cell
    top.flatten()
    flat = gdstk.Library(unit=1e-6, precision=1e-9)
    flat.add(top)
    return flat, top


def main():
    parser = argparse.ArgumentParser(description="draw juradm blocks from their SPICE sizes")
    parser.add_argument("cells", nargs="*", default=list(PLACEMENT))
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of CELL.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    arguments = parser.parse_args()
    DEVICES[0] = Path(arguments.out) / "devices"
    for cell in arguments.cells:
        library, top = draw(cell, Path(arguments.spice) / f"{cell}.spice")
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        path = Path(arguments.out) / f"{cell}.gds"
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: {cell}: {x1 - x0:.1f} x {y1 - y0:.1f} um -> {path}")


if __name__ == "__main__":
    sys.exit(main())
