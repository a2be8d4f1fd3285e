# ----------------------------------------------------------------------------
# cp.py  layout of the current-compensated charge pump
# ----------------------------------------------------------------------------

import itertools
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
SPREAD_GAP = 0.8    # between fingers whose sources or drains carry a fast net
REACH = 1.0         # contacted length of a finger between the mirrors
DUMMIES = 2         # at each row end
RING = 0.5          # guard ring strip
RING_CLEAR = 1.2
TRACK = 0.3
WIDE = 1.0          # the supplies
TRACK_GAP = 0.35
FAST_GAP = 1.0      # clearance around a fast track or spine
ROW_GAP = 2.0       # between rows side by side
WIDE_NETS = {"vdd", "vss"}

# Nets that move within a reference cycle. Their rows sit next to each other,
# and their tracks and spines keep FAST_GAP from every other wire.
FAST_NETS = {"out", "x", "pu", "nd", "nb", "vcp", "vcn", "ku", "kd", "pcal", "no0", "no0c", "no1", "no1c",
             "sw_upb", "st_up", "sw_dn", "st_dnb", "gu1", "gu2", "gd1", "ua1", "ua2", "ua3", "da1", "da2", "da3", "ru", "rud", "rd", "rdb", "rdd"}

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


def mos_finger(x, kind, width, length, drain, gate, source, row, reach=None):
    """One gate finger with its source left of the gate and its drain right of it. With reach,
    the source and drain are contacted only over that length at the terminal end."""
    bottom = max(0.0, width - reach) if reach else 0.0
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
        box(METAL[1], strip, bottom, strip + CUT, width + 0.36)
        cuts(strip, bottom, strip + CUT, width)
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
drivers = [name for name in logic if name.startswith(("xg_up", "xg_dn"))]
control = [name for name in logic if name not in drivers]

# Tiers from the bottom up, each a list of (kind, items, flipped, reached).
# The rows of a tier sit side by side and share the channels below and above
# it. A flipped row has its sources and drains at the bottom and its gates at
# the top. The follower, the switches and the gates that drive them sit
# between the two mirrors, each mirror turned so its drains face the
# switches, and the rows are ordered so out and x stay near the joins. Every
# device keeps the schematic's finger width, because the compensator's
# currents moved when its diodes were cut into narrower fingers. Its 8 um
# sense and diode devices stand in rows of their own, so the switch rows stay
# short.
TIERS = [
    [("nmos", plain_row([n for n in control if DEVICES[n]["kind"] == "nmos"]), False, False),
     ("nmos", plain_row(["xb_diode", "xb_copy", "xref_tail", "xref_n1", "xref_n2", "xref_pass", "xc_diode"]), False, False),
     ("nmos", plain_row(["xr_dn", "xr_dnc", "xr_upd"]), False, False)],
    [("pmos", plain_row([n for n in control if DEVICES[n]["kind"] == "pmos"]), False, False),
     ("pmos", plain_row(["xb_pdiode", "xref_p1", "xref_p2", "xref_diode", "xc_src", "xd_fix", "xd_b5", "xd_b4",
                         "xd_b3", "xd_b2", "xd_b1", "xd_b0", "xs_fix", "xs_b5", "xs_b4", "xs_b3", "xs_b2", "xs_b1",
                         "xs_b0"]), False, False)],
    [("nmos", mirror_row(DOWN_MIRROR)[0::2], False, True)],
    [("nmos", mirror_row(DOWN_MIRROR)[1::2], False, True)],
    [("nmos", plain_row(["xab.xf_pcas", "xab.xf_p", "xab.xf_nd", "xab.xp_db", "xab.xp_da", "xab.xn_tail", "xab.xn_in2",
                         "xab.xo_nq", "xab.xo_pa", "xab.xn_in1"]), True, True),
     ("nmos", plain_row(["xr_dnst", "xr_dnsw", "xr_dncas", "xdn_st", "xdn_cas", "xdn_sw", "xdn_dummy", "xk_up", "xo0_sw", "xo1_sw", "xf_lo_n", "xf_mid_n",
                         "xf_hi_n", "xo0_cas", "xo1_cas", "xt_ncas"]), True, True),
     ("nmos", plain_row(["xk_dnd", "xt_ccas"]), True, True),
     ("nmos", plain_row([n for n in drivers if DEVICES[n]["kind"] == "nmos"]), True, False)],
    [("pmos", plain_row(["xab.xf_pd", "xab.xf_ncas", "xab.xf_n", "xab.xn_db", "xab.xn_da", "xab.xp_tail", "xab.xp_in2",
                         "xab.xo_pq", "xab.xo_na", "xab.xp_in1"]), False, True),
     ("pmos", plain_row(["xr_upst", "xr_upsw", "xup_st", "xup_sw", "xup_dummy", "xcal_sw", "xf_lo_p", "xf_mid_p", "xf_hi_p"]), False, True),
     ("pmos", plain_row(["xr_up", "xr_upc"]), False, True),
     ("pmos", plain_row(["xk_dn", "xk_upd", "xr_dnd"]), False, True),
     ("pmos", plain_row([n for n in drivers if DEVICES[n]["kind"] == "pmos"]), False, False)],
    [("pmos", mirror_row(UP_MIRROR)[0::2], True, True)],
    [("pmos", mirror_row(UP_MIRROR)[1::2], True, True)],
    [("res", ["xk_upr", "xk_dnr", "xrref_a", "xrref_b"], False, False)],
    [("cap", ["xab_cx", "xt_cp", "xt_cn", "xref_cc"], False, False)],
]

placed = {name: 0 for name in DEVICES}


def mos_row(kind, fingers, row, reach=None):
    """Fingers left to right with dummies at both ends, a guard ring, and the well for PMOS.
    The gap beside a finger whose source or drain is a fast net is widened."""
    rail = "vss" if kind == "nmos" else "vdd"
    width = fingers[0][1]
    length = DEVICES[fingers[0][0]]["l"]
    tall = max(w for _, w in fingers)
    x0 = RING + RING_CLEAR + 0.3
    line = [(None, width, length)] * DUMMIES + [(n, w, DEVICES[n]["l"]) for n, w in fingers]
    line += [(None, fingers[-1][1], DEVICES[fingers[-1][0]]["l"])] * DUMMIES
    fast = [name is not None and (DEVICES[name]["d"] in FAST_NETS or DEVICES[name]["s"] in FAST_NETS) for name, _, _ in line]
    spacing = [SPREAD_GAP if any(fast[index:index + 2]) else FINGER_GAP for index in range(len(line))]
    x = x0
    for (name, w, l), gap in zip(line, spacing):
        if name is None:
            x += mos_finger(x, kind, w, l, rail, rail, rail, row, reach) + gap
            continue
        device = DEVICES[name]
        placed[name] += 1
        x += mos_finger(x, kind, w, l, device["d"], device["g"], device["s"], row, reach) + gap
    if kind == "pmos":
        box(PSD, x0 - 0.18, -0.3, x - gap + 0.18, tall + 0.3)
    right = x - gap + RING_CLEAR + 0.3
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
    found, last = {}, None
    for net in nets:
        width = track_width(net)
        if last is not None and (net in FAST_NETS or last in FAST_NETS):
            y += FAST_GAP - TRACK_GAP
        found[net] = y + width / 2
        y += width + TRACK_GAP
        last = net
    return found, y


# Each row is drawn at its own origin into a cell of its own (the drawing
# helpers write into whatever cell is bound to top). A tier places its rows
# side by side above the tracks of the channel below.
stacked = []
for tier, rows in enumerate(TIERS):
    drawn = []
    for kind, items, flip, reached in rows:
        saved, top = top, layout.create_cell(f"row{tier}_{len(drawn)}")
        first = len(terminals)
        if kind in ("nmos", "pmos"):
            span = mos_row(kind, items, tier, REACH if reached else None)
        elif kind == "res":
            span = res_row(items, tier)
        else:
            span = cap_row(items, tier)
        if flip:
            for index in range(first, len(terminals)):
                net, x, yy, way, row = terminals[index]
                terminals[index] = (net, x, -yy, "down" if way == "up" else "up", row)
            span = (span[0], -span[3], span[2], -span[1])
        drawn.append((top, span, flip, first, len(terminals)))
        top = saved
    stacked.append(drawn)

channels = [[] for _ in range(len(TIERS) + 1)]  # nets wanted in each channel, lower group then upper group
for tier, drawn in enumerate(stacked):
    for body, span, flip, first, last in drawn:
        for net, x, yy, way, _ in terminals[first:last]:
            group = channels[tier + 1] if way == "up" else channels[tier]
            group.append((0 if way == "up" else 1, net))


def tier_width(drawn):
    return sum(span[2] - span[0] for _, span, _, _, _ in drawn) + ROW_GAP * (len(drawn) - 1)


# every tier is centred on the widest
widest = max(tier_width(drawn) for drawn in stacked)
placed_terminals = []
y = 0.0
track_at = {}  # (channel, group, net): y
for index in range(len(TIERS) + 1):
    groups = {0: [], 1: []}
    for group, net in channels[index]:
        if net not in groups[group]:
            groups[group].append(net)
    for group in (0, 1):
        # fast tracks nearest their row, to keep the drops short
        order = sorted(groups[group], key=lambda net: ((net in FAST_NETS) == (group == 1), net))
        found, y = channel_tracks(order, y + 0.5)
        for net, at in found.items():
            track_at[index, group, net] = at
    if index == len(TIERS):
        break
    # rows stand on the tier's floor, but an upright row shorter than the
    # tallest hangs from its ceiling, so its sources and drains stay close to
    # their tracks
    bottom, left = y + 1.0, snap((widest - tier_width(stacked[index])) / 2)
    height = max(span[3] - span[1] for _, span, _, _, _ in stacked[index])
    for body, span, flip, first, last in stacked[index]:
        shift = bottom - span[1] + (0 if flip else height - (span[3] - span[1]))
        dx = left - span[0]
        trans = db.DTrans(db.DTrans.M0, dx, shift) if flip else db.DTrans(dx, shift)
        top.insert(db.DCellInstArray(body.cell_index(), trans))
        for net, x, yy, way, row in terminals[first:last]:
            placed_terminals.append((net, x + dx, yy + shift, way, row))
        left += span[2] - span[0] + ROW_GAP
    y = bottom + height + 1.0

# ----------------------------------------------------------------------------
# Wiring: Metal2 drops, Metal3 tracks, Metal4 spines
# ----------------------------------------------------------------------------

spans = {}
for net, x, yy, way, row in placed_terminals:
    index, group = (row + 1, 0) if way == "up" else (row, 1)
    ty = track_at[index, group, net]
    box(METAL[2], x - STUB / 2, min(yy, ty) - 0.145, x + STUB / 2, max(yy, ty) + 0.145)
    square(VIA[2], x, ty, VIA_SIZE)
    spans.setdefault((ty, net), []).append(x)

by_net = {}
for (ty, net), xs in spans.items():
    by_net.setdefault(net, []).append((ty, min(xs), max(xs)))

# A net with more than one track gets a Metal4 spine, where possible inside
# the span that all its tracks share, so no track is drawn longer than its
# drops, and otherwise where the tracks need the least extension. The spine
# moves outwards while it comes too close to one already placed. Fast nets
# are placed first, so theirs are the straightest.
spine_at, taken = {}, []
for net in sorted(by_net, key=lambda net: (net not in FAST_NETS, net)):
    pieces = by_net[net]
    if len(pieces) == 1:
        continue
    width = track_width(net)
    clear = FAST_GAP if net in FAST_NETS else TRACK_GAP
    low, high = min(p[0] for p in pieces) - 1.0, max(p[0] for p in pieces) + 1.0
    left, right = max(p[1] for p in pieces), min(p[2] for p in pieces)
    if left <= right:
        home = snap((left + right) / 2)
    else:
        ends = [edge for p in pieces for edge in p[1:]]
        home = snap(min(ends, key=lambda at: sum(max(0, p[1] - at, at - p[2]) for p in pieces)))
    for step in itertools.count():
        x = snap(home + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
        if not any(x - width / 2 - max(clear, other) < right_edge and x + width / 2 + max(clear, other) > left_edge
                   and low < top_edge and high > bottom_edge
                   for left_edge, right_edge, bottom_edge, top_edge, other in taken):
            break
    spine_at[net] = x
    taken.append((x - width / 2, x + width / 2, low, high, clear))

for net, pieces in by_net.items():
    width = track_width(net)
    for ty, x1, x2 in pieces:
        end = spine_at.get(net, x2)
        box(METAL[3], min(x1, end) - 0.3, ty - width / 2, max(x2, end) + 0.3, ty + width / 2)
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
    box(PIN3, x1 - 0.3, ty - width / 2, x1 + 0.3, ty + width / 2)
    top.shapes(layout.layer(*TEXT3)).insert(db.DText(port, db.DTrans(x1, ty)))

missing = [name for name, count in placed.items() if not count]
if missing:
    sys.exit(f"devices not placed: {missing}")

out = ROOT / "build/gds/cp.gds"
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
box_um = top.dbbox()
print(f"{out.relative_to(ROOT)}: {box_um.width():.1f} x {box_um.height():.1f} um, {len(placed_terminals)} terminals")
