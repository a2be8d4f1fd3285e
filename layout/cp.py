# ----------------------------------------------------------------------------
# cp.py  layout of the current-compensated charge pump
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db
import pya  # noqa: F401  the kit's PCell library imports it
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN3, TEXT3 = (30, 2), (30, 25)

SD = 0.34           # source or drain strip beside the gate
CUT = 0.16          # contact
CUT_PITCH = 0.36    # contacts along a strip
VIA_SIZE = 0.19
PAD = 0.31          # Metal1 landing of a via
STUB = 0.2          # Metal2 drop to a track
FINGER_GAP = 0.45
DUMMIES = 2         # at each row end
RING = 0.5          # guard ring strip
RING_CLEAR = 1.2
TRACK = 0.3
WIDE = 1.0          # out and the supplies
TRACK_GAP = 0.35
WIDE_NETS = {"out", "vdd", "vss"}

PORTS = ("up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up frc frc_sel1 frc_sel0 "
         "vfrc_lo vfrc_mid vfrc_hi ib out vdd vss").split()


def um(text):
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.e]+)([munp]?)", text.lower())
    return float(match[1]) * scale[match[2]]


# ----------------------------------------------------------------------------
# Flat device list from the schematic
# ----------------------------------------------------------------------------

def read_subcircuits(path):
    found, name, lines = {}, None, []
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split("*")[0].split() if not line.startswith("*") else []
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports, lines = words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], []
        elif words[0].lower() == ".ends" and name:
            found[name] = (ports, lines)
            name = None
        elif name:
            lines.append(words)
    return found


def flatten(circuits, name, nets, prefix=""):
    ports, lines = circuits[name]
    local = dict(zip(ports, nets))
    devices = []
    for words in lines:
        plain = [w for w in words if "=" not in w]
        values = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        model, pins = plain[-1].lower(), [local.get(n.lower(), prefix + n.lower()) for n in plain[1:-1]]
        label = prefix + words[0].lower()
        if model == "cparasitic":
            continue
        if model in circuits:
            devices += flatten(circuits, model, pins, label + ".")
        elif model.startswith("sg13_lv_"):
            devices.append(dict(name=label, kind=model[-4:], d=pins[0], g=pins[1], s=pins[2], b=pins[3],
                                w=um(values["w"]), l=um(values["l"]), ng=int(values.get("ng", 1)), m=int(values.get("m", 1))))
        else:
            devices.append(dict(name=label, kind=model, a=pins[0], b=pins[1], w=um(values["w"]), l=um(values["l"])))
    return devices


circuits = read_subcircuits(ROOT / "analog/cp.sp")
kit_cells = read_subcircuits(KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
circuits.update({key: value for key, value in kit_cells.items() if key.startswith("sg13g2_")})
DEVICES = {device["name"]: device for device in flatten(circuits, "cp", circuits["cp"][0])}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cp")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(x1, y1, x2, y2):
    """Contacts along a strip, centred in it."""
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = max(1, int((length - 0.14 - CUT) / CUT_PITCH) + 1)
    start = (length - (count - 1) * CUT_PITCH) / 2
    for index in range(count):
        position = snap(start + index * CUT_PITCH)
        if along_x:
            square(CONT, x1 + position, (y1 + y2) / 2, CUT)
        else:
            square(CONT, (x1 + x2) / 2, y1 + position, CUT)


# ----------------------------------------------------------------------------
# Terminals: every device pin drops on Metal2 to a track of its net
# ----------------------------------------------------------------------------

terminals = []  # (net, x, y at the Metal2 landing, "up" or "down", row)


def mos_finger(x, kind, width, length, drain, gate, source, row):
    """One gate finger with its source left of the gate and its drain right of it."""
    total = 2 * SD + length
    box(ACTIV, x, 0, x + total, width)
    box(GATPOLY, x + SD, -0.18, x + SD + length, width + 0.18)
    centre = x + SD + length / 2
    half = max(0.15, length / 2)
    box(GATPOLY, centre - half, -0.62, centre + half, -0.18)
    square(CONT, centre, -0.47, CUT)
    square(METAL[1], centre, -0.47, PAD)
    square(VIA[1], centre, -0.47, VIA_SIZE)
    terminals.append((gate, centre, -0.47, "down", row))
    for strip, net in ((x + 0.07, source), (x + SD + length + 0.11, drain)):
        middle = strip + CUT / 2
        box(METAL[1], strip, 0, strip + CUT, width + 0.36)
        cuts(strip, 0.0, strip + CUT, width)
        square(METAL[1], middle, width + 0.205, PAD)
        square(VIA[1], middle, width + 0.205, VIA_SIZE)
        terminals.append((net, middle, width + 0.205, "up", row))
    return total


def ring(x1, y1, x2, y2, kind, row):
    """Substrate (p+) or well (n+) guard ring around a row, tied on its top corners."""
    for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        box(ACTIV, a, b, c, d)
        box(METAL[1], a, b, c, d)
        cuts(a, b, c, d) if c - a > d - b else cuts(a, b + RING, c, d - RING)
    if kind == "nmos":
        for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    net = "vss" if kind == "nmos" else "vdd"
    for x in (x1 + RING / 2, x2 - RING / 2):
        square(VIA[1], x, y2 - RING / 2, VIA_SIZE)
        terminals.append((net, x, y2 - RING / 2, "up", row))


# ----------------------------------------------------------------------------
# Placement: rows of fingers, bottom to top
# ----------------------------------------------------------------------------

def fingers_of(name):
    device = DEVICES[name]
    count = device["ng"] * device["m"]
    return [(name, snap(device["w"] / device["ng"]))] * count


def interleave(groups, centre=()):
    """Common-centroid order: each group spread evenly over both halves, mirrored about the centre."""
    half = []
    for name, count in groups:
        half += [(name, (index + 0.5) / (count / 2)) for index in range(count // 2)]
    order = [name for name, _ in sorted(half, key=lambda item: item[1])]
    return order + list(centre) + order[::-1]


UP_MIRROR = interleave([("xup_fix", 32), ("xt_pdiode", 8)], ["xup_comp", "xcal_fix"])
DOWN_MIRROR = interleave([("xdn_fix", 32), ("xt_ncopy", 8), ("xt_ndiode", 4), ("xo1_fix", 2)], ["xo0_fix", "xdn_comp"])


def mirror_row(order):
    """Unit fingers in the given order; a device's width is shared among its fingers. The
    even and odd places of the mirrored order make two rows that are each other's reverse,
    which cross-couples the pair."""
    return [(name, snap(DEVICES[name]["w"] * DEVICES[name]["m"] / order.count(name))) for name in order]


def plain_row(names):
    return [finger for name in names for finger in fingers_of(name)]


follower = [name for name in DEVICES if name.startswith("xab.")]
logic = [name for name in DEVICES if name.startswith(("xi_", "xg_"))]

ROWS = [
    ("nmos", plain_row([n for n in logic if DEVICES[n]["kind"] == "nmos"])),
    ("pmos", plain_row([n for n in logic if DEVICES[n]["kind"] == "pmos"])),
    ("nmos", plain_row(["xb_diode", "xb_copy", "xref_tail", "xref_n1", "xref_n2", "xref_pass", "xc_diode", "xk_dnd"])),
    ("pmos", plain_row(["xb_pdiode", "xref_p1", "xref_p2", "xk_upd", "xref_diode", "xc_src", "xd_fix", "xd_b5", "xd_b4",
                        "xd_b3", "xd_b2", "xd_b1", "xd_b0", "xs_fix", "xs_b5", "xs_b4", "xs_b3", "xs_b2", "xs_b1", "xs_b0"])),
    ("nmos", mirror_row(DOWN_MIRROR)[0::2]),
    ("nmos", mirror_row(DOWN_MIRROR)[1::2]),
    ("nmos", plain_row(["xt_ncas", "xt_ccas", "xo0_cas", "xo1_cas", "xdn_cas", "xdn_st", "xo0_sw", "xo1_sw", "xdn_sw",
                        "xdn_dummy", "xf_lo_n", "xf_mid_n", "xf_hi_n", "xk_up"])),
    ("pmos", plain_row(["xup_st", "xcal_sw", "xup_sw", "xup_dummy", "xf_lo_p", "xf_mid_p", "xf_hi_p", "xk_dn"])),
    ("nmos", plain_row([n for n in follower if DEVICES[n]["kind"] == "nmos"])),
    ("pmos", plain_row([n for n in follower if DEVICES[n]["kind"] == "pmos"])),
    ("pmos", mirror_row(UP_MIRROR)[0::2]),
    ("pmos", mirror_row(UP_MIRROR)[1::2]),
    ("res", ["xrref_a", "xrref_b", "xk_upr", "xk_dnr"]),
    ("cap", ["xref_cc", "xt_cp", "xt_cn", "xab_cx"]),
]

placed = {name: 0 for name in DEVICES}


def mos_row(kind, fingers, row):
    """Fingers left to right with dummies at both ends, a guard ring, and the well for PMOS."""
    rail = "vss" if kind == "nmos" else "vdd"
    width = fingers[0][1]
    length = DEVICES[fingers[0][0]]["l"]
    tall = max(w for _, w in fingers)
    x0 = RING + RING_CLEAR + 0.3
    line = [(None, width, length)] * DUMMIES + [(n, w, DEVICES[n]["l"]) for n, w in fingers]
    line += [(None, fingers[-1][1], DEVICES[fingers[-1][0]]["l"])] * DUMMIES
    x = x0
    for name, w, l in line:
        if name is None:
            x += mos_finger(x, kind, w, l, rail, rail, rail, row) + FINGER_GAP
            continue
        device = DEVICES[name]
        placed[name] += 1
        x += mos_finger(x, kind, w, l, device["d"], device["g"], device["s"], row) + FINGER_GAP
    if kind == "pmos":
        box(PSD, x0 - 0.18, -0.3, x - FINGER_GAP + 0.18, tall + 0.3)
    right = x - FINGER_GAP + RING_CLEAR + 0.3
    low, high = -0.62 - RING_CLEAR, tall + 0.36 + RING_CLEAR
    ring(x0 - RING_CLEAR - RING - 0.3, low - RING, right + RING, high + RING, kind, row)
    if kind == "pmos":
        box(NWELL, x0 - RING_CLEAR - RING - 0.6, low - RING - 0.3, right + RING + 0.3, high + RING + 0.3)
    return (0, low - RING - 0.3, right + RING + 0.3, high + RING + 0.3)


def res_row(names, row):
    """Each resistor as 28 um segments in series, joined head to head."""
    x = 2.0
    for name in names:
        device = DEVICES[name]
        pieces = max(1, round(device["l"] / 28))
        piece = snap(device["l"] / pieces)
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{device['w']:g}u", "l": f"{piece:g}u"})
        pitch = device["w"] + 1.2
        for index in range(pieces):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x + index * pitch, 0)))
            if index:
                at_top = index % 2 == 1
                y1, y2 = (piece + 0.13, piece + 0.43) if at_top else (-0.43, -0.13)
                box(METAL[1], x + (index - 1) * pitch + 0.02, y1, x + index * pitch + device["w"] - 0.02, y2)
        first = x + device["w"] / 2
        last = x + (pieces - 1) * pitch + device["w"] / 2
        square(VIA[1], first, -0.28, VIA_SIZE)
        terminals.append((device["a"], first, -0.28, "down", row))
        end_y = piece + 0.28 if pieces % 2 else -0.28
        square(VIA[1], last, end_y, VIA_SIZE)
        terminals.append((device["b"], last, end_y, "up" if pieces % 2 else "down", row))
        placed[name] = 1
        x += pieces * pitch + 2.0
    return (0, -1.0, x, max(DEVICES[n]["l"] / max(1, round(DEVICES[n]["l"] / 28)) for n in names) + 1.0)


def via_stack(x, y, upper):
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": upper})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def cap_row(names, row):
    """MIM capacitors, each plate brought down to Metal2 by a via stack beside it."""
    x = 2.0
    for name in names:
        device = DEVICES[name]
        w, l = device["w"], device["l"]
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
        base = 3.0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, base)))
        # bottom plate: Metal5 tab below the plate
        box((67, 0), x, base - 2.4, x + 1.6, base - 0.6)
        via_stack(x + 0.8, base - 1.5, "Metal5")
        terminals.append((device["b"], x + 0.8, base - 1.5, "down", row))
        # top plate: TopMetal1 tab to the right of the plate
        box((126, 0), x + w - 2.0, base + l / 2 - 1.0, x + w + 3.6, base + l / 2 + 1.0)
        via_stack(x + w + 2.6, base + l / 2, "TopMetal1")
        terminals.append((device["a"], x + w + 2.6, base + l / 2, "down", row))
        placed[name] = 1
        x += w + 6.0
    return (0, 0, x, base + max(DEVICES[n]["l"] for n in names) + 1.0)


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------

def track_width(net):
    return WIDE if net in WIDE_NETS else TRACK


def channel_tracks(nets, y):
    """Tracks from y upwards, one a net; returns {net: y} and the top."""
    found = {}
    for net in nets:
        width = track_width(net)
        found[net] = y + width / 2
        y += width + TRACK_GAP
    return found, y


# Each row is drawn at its own origin into a cell of its own (the drawing
# helpers write into whatever cell is bound to top), then stacked above the
# tracks of the channel below it.
stacked = []
for row, (kind, items) in enumerate(ROWS):
    saved, top = top, layout.create_cell(f"row{row}")
    first = len(terminals)
    if kind in ("nmos", "pmos"):
        span = mos_row(kind, items, row)
    elif kind == "res":
        span = res_row(items, row)
    else:
        span = cap_row(items, row)
    stacked.append((top, span, first, len(terminals)))
    top = saved

channels = [[] for _ in range(len(ROWS) + 1)]  # nets wanted in each channel, lower group then upper group
for row, (body, span, first, last) in enumerate(stacked):
    for net, x, yy, way, _ in terminals[first:last]:
        group = channels[row + 1] if way == "up" else channels[row]
        group.append((0 if way == "up" else 1, net))

placed_terminals = []
y = 0.0
track_at = {}  # (channel, group, net): y
for index in range(len(ROWS) + 1):
    groups = {0: [], 1: []}
    for group, net in channels[index]:
        if net not in groups[group]:
            groups[group].append(net)
    for group in (0, 1):
        found, y = channel_tracks(sorted(groups[group]), y + 0.5)
        for net, at in found.items():
            track_at[index, group, net] = at
    if index == len(ROWS):
        break
    body, span, first, last = stacked[index]
    shift = y + 1.0 - span[1]
    top.insert(db.DCellInstArray(body.cell_index(), db.DTrans(0, shift)))
    for net, x, yy, way, row in terminals[first:last]:
        placed_terminals.append((net, x, yy + shift, way, row))
    y = shift + span[3] + 1.0

# ----------------------------------------------------------------------------
# Wiring: Metal2 drops, Metal3 tracks, Metal4 spines
# ----------------------------------------------------------------------------

spans = {}
for net, x, yy, way, row in placed_terminals:
    index, group = (row + 1, 0) if way == "up" else (row, 1)
    ty = track_at[index, group, net]
    box(METAL[2], x - STUB / 2, min(yy, ty) - 0.145, x + STUB / 2, max(yy, ty) + 0.145)
    square(VIA[2], x, ty, VIA_SIZE)
    spans.setdefault((index, group, net), []).append(x)

by_net = {}
for (index, group, net), xs in spans.items():
    by_net.setdefault(net, []).append((track_at[index, group, net], min(xs), max(xs)))

# Each net that has more than one track gets a spine just right of its last
# drop, moved further right while it would overlap a spine already placed.
# The output and the switched mirror drains are placed first, so theirs are
# the shortest.
FIRST = ("out", "pu", "nd", "nb", "x")
spine_at, taken = {}, []
for net in sorted(by_net, key=lambda net: (net not in FIRST, net)):
    pieces = by_net[net]
    if len(pieces) == 1:
        continue
    width = track_width(net)
    low, high = min(p[0] for p in pieces) - 1.0, max(p[0] for p in pieces) + 1.0
    x = snap(max(p[2] for p in pieces) + 1.5)
    while any(x - width / 2 - TRACK_GAP < right_edge and x + width / 2 + TRACK_GAP > left_edge and low < top_edge and high > bottom_edge
              for left_edge, right_edge, bottom_edge, top_edge in taken):
        x = snap(x + 0.1)
    spine_at[net] = x
    taken.append((x - width / 2, x + width / 2, low, high))

for net, pieces in by_net.items():
    width = track_width(net)
    for ty, x1, x2 in pieces:
        end = spine_at.get(net, x2)
        box(METAL[3], x1 - 0.3, ty - width / 2, max(x2, end) + 0.3 if net in spine_at else x2 + 0.3, ty + width / 2)
        if net in spine_at:
            square(VIA[3], spine_at[net], ty, VIA_SIZE)
    if net in spine_at:
        low = min(p[0] for p in pieces)
        high = max(p[0] for p in pieces)
        box(METAL[4], spine_at[net] - width / 2, low - 0.3, spine_at[net] + width / 2, high + 0.3)

# ----------------------------------------------------------------------------
# Port labels on Metal3
# ----------------------------------------------------------------------------

for port in PORTS:
    ty, x1, _ = sorted(by_net[port])[0]
    width = track_width(port)
    box(PIN3, x1 - 0.3, ty - width / 2, x1 + 0.5, ty + width / 2)
    top.shapes(layout.layer(*TEXT3)).insert(db.DText(port, db.DTrans(x1, ty)))

missing = [name for name, count in placed.items() if not count]
if missing:
    sys.exit(f"devices not placed: {missing}")

out = ROOT / "build/gds/cp.gds"
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
box_um = top.dbbox()
print(f"{out.relative_to(ROOT)}: {box_um.width():.1f} x {box_um.height():.1f} um, {len(placed_terminals)} terminals")
