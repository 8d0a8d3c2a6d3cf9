# hb_comparator layout

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/hb_comparator.gds"

# device sizes (um), as in spice/hb_comparator.spice
PAIR_W, PAIR_L = 240, 0.8
NEUT_W = 120
ROW_FINGER = 20  # drawn finger width in the input row
ROW_DUMMIES = 2  # dummy fingers at each end of the input row
TAIL_W, TAIL_L, TAIL_NG, TAIL_M = 20, 1, 2, 10
BIASDIODE_W, BIASDIODE_NG = 20, 2
NBIASFEED_W = 5
SWITCH_PL, SWITCH_NL = 0.5, 0.6
BIASPASS_W, BIASOFF_W, NBIASOFF_W = 2, 1, 1
NBIASDIODE_W, NBIAS_L = 2, 2
LOAD_W, LOAD_L, LOAD_NG = 27, 9, 4
AVG_W, AVG_L = 1, 42
BYPASS_W, BYPASS_L = 2, 2
SECOND_W, SECOND_L, SECOND_NG = 36, 0.6, 4
SECONDTAIL_W, SECONDTAIL_M = 4, 6
MIRROR_W, MIRROR_L = 3, 0.7
LOADMIRROR_W, LOADMIRROR_L = 4.2, 1  # twice the nmos mirror's area, for second-stage flicker
SECONDLOAD_W, SECONDLOAD_L = 1, 60
THIRDFEED_W = 1.95
THIRD_W, THIRD_L, THIRDLOAD_M = 1, 0.5, 6
SECONDOFF_W, THIRDOFF_W = 1, 0.5
ENB_PW, ENB_NW = 1, 0.5
INV_PW, INV_NW = 1, 0.5
GATE_PW, GATE_NW = 2, 2
OUT_PW, OUT_NW = 8, 4

# layers and checks
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hb_comparator")
LAYER = {name: layout.layer(*spec) for name, spec in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
NETS = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)
    if net:
        NETS.setdefault(net, {}).setdefault(layer, db.Region()).insert(box.to_itype(layout.dbu))
    return box


def note(net, cell, trans):
    """Record an instance's metal under a net, for the short check at the end."""
    for layer in METALS:
        shapes = db.Region(cell.begin_shapes_rec(LAYER[layer])).transformed(trans.to_itype(layout.dbu))
        if not shapes.is_empty():
            NETS.setdefault(net, {}).setdefault(layer, db.Region()).insert(shapes)


def pcell(name, params, x, y, rotation=0, net=None):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if net:
        note(net, cell, trans)
    return cell, trans


def via(bottom, upper, x, y, net, columns=1, rows=1):
    pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}, x, y, net=net)
    # A one-via stack leaves its middle metals under the minimum area, so lengthen them.
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        if layer != "Metal5":
            rect(layer, x - 0.145, y - 0.3, x + 0.145, y + 0.3, net)


class Mos:
    """A placed MOS PCell: its active box, contact columns and gates in top-cell um."""

    def __init__(self, kind, w, l, ng, x, y):
        self.cell, trans = pcell(kind, {"w": round(w * 1e-6, 12), "l": round(l * 1e-6, 12), "ng": ng}, x, y)
        self.kind = kind

        def boxes(layer):
            region = db.Region(self.cell.begin_shapes_rec(LAYER[layer])).merged()
            return sorted((trans * p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)

        self.activ = boxes("Activ")[0]
        self.cols = boxes("Metal1")
        self.gates = boxes("GatPoly")
        self.top, self.bottom = self.activ.top, self.activ.bottom

    def x(self, column):
        return snap(self.cols[column].center().x)

    def gate_x(self, gate):
        return snap(self.gates[gate].center().x)

    def column(self, column, net):
        box = self.cols[column]
        NETS.setdefault(net, {}).setdefault("Metal1", db.Region()).insert(box.to_itype(layout.dbu))

    def extend(self, column, y, net):
        """Stretch a contact column in Metal1 to a rail or bus at height y."""
        box = self.cols[column]
        self.column(column, net)
        rect("Metal1", box.left, box.bottom if y < box.bottom else box.top, box.right, y, net)

    def bus(self, gates, side, net, level=0, left=0.0, right=0.0):
        """Contact gates beyond one end of the active area and join them in Metal1."""
        edge = self.top if side > 0 else self.bottom
        centre = snap(edge + side * (0.35 + 0.8 * level))
        for gate in gates:
            box = self.gates[gate]
            end = box.top if side > 0 else box.bottom
            rect("GatPoly", box.left, end - side * 0.05, box.right, centre + side * 0.15)
            x = self.gate_x(gate)
            rect("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        x1 = min(self.gate_x(g) for g in gates) - 0.13 - left
        x2 = max(self.gate_x(g) for g in gates) + 0.13 + right
        rect("Metal1", x1, centre - 0.15, x2, centre + 0.15, net)
        return centre


# channel tracks in Metal4, joined to pins by Metal3 drops
TRACK = {"A": {}, "B": {}}
SPAN = {}
LANDINGS = {}


def drop(x, y, net, bottom="Metal1", channel=None):
    """Stack from a pin at (x, y) to Metal3 and run straight to the net's track."""
    if channel is None:
        (channel,) = [name for name, tracks in TRACK.items() if net in tracks]
    track = TRACK[channel][net]
    if METALS.index(bottom) > METALS.index("Metal3"):
        via("Metal3", bottom, x, y, net)
    else:
        via(bottom, "Metal3", x, y, net)
    rect("Metal3", x - 0.145, min(y, track) - 0.1, x + 0.145, max(y, track) + 0.1, net)
    # A drop from the other side that lands within 0.1 um shares the first one's via.
    nearest = min((abs(other - x) for other in LANDINGS.get((channel, net), [])), default=1.0)
    if nearest < 0.1:
        return
    if nearest < 0.5:
        print(f"clash: drops of {net} too close at x = {x:.2f}")
    LANDINGS.setdefault((channel, net), []).append(x)
    via("Metal3", "Metal4", x, track, net)
    low, high = SPAN.get((channel, net), (x, x))
    SPAN[(channel, net)] = (min(low, x), max(high, x))


def tracks():
    for (channel, net), (low, high) in SPAN.items():
        rect("Metal4", low - 0.4, TRACK[channel][net] - 0.2, high + 0.4, TRACK[channel][net] + 0.2, net)


def contacts(x1, y1, x2, y2):
    """Fill a diffusion strip with a row or column of contacts at 0.4 um pitch."""
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.3) / 0.4) + 1
    start = (length - (count - 1) * 0.4) / 2
    for index in range(count):
        position = (x1 if horizontal else y1) + start + index * 0.4
        if horizontal:
            cx, cy = position, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, position
        rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def ring(x1, y1, x2, y2, width, net, p_type):
    """Diffusion guard ring with its contacts and Metal1, inner edge at the given box."""
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for index, (a, b, c, d) in enumerate(sides):
        rect("Activ", a, b, c, d)
        rect("Metal1", a, b, c, d, net)
        if index < 2:
            contacts(a + 0.2, b, c - 0.2, d)
        else:
            contacts(a, b + 0.3, c, d - 0.3)
        if p_type:
            rect("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)


def label(layer, x, y, text):
    top.shapes(LAYER[layer + ".text"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# input pair row
# One common-centroid row: each unit holds two fingers of each input device and one of each
# neutralization dummy, and every other unit is mirrored, so all four devices share one centroid.
# Two TAIL-tied dummy fingers at each end keep the outer fingers' edges like the inner ones.
# Fingers near ROW_FINGER, wider than the schematic's, cut the devices that the extracted netlist
# simulates one by one.
UNITS = max(2, 2 * round(NEUT_W / ROW_FINGER / 2))
FINGER = NEUT_W / UNITS
assert abs(PAIR_W - 2 * NEUT_W) < 1e-9 and abs(FINGER / 0.005 - round(FINGER / 0.005)) < 1e-6
UNIT = [("INP", "DRAINP"), ("INN", "DRAINP"), ("INP", "TAIL"), ("INN", "DRAINN"), ("INP", "DRAINN"), ("INN", "TAIL")]
MIRRORED = [("INN", "DRAINN"), ("INP", "DRAINN"), ("INN", "TAIL"), ("INP", "DRAINP"), ("INN", "DRAINP"), ("INP", "TAIL")]
fingers = [("TAIL", "TAIL")] * ROW_DUMMIES
for unit in range(UNITS):
    fingers += MIRRORED if unit % 2 else UNIT
fingers += [("TAIL", "TAIL")] * ROW_DUMMIES
gate_nets = [gate for gate, _ in fingers]
column_nets = ["TAIL"] + [column for _, column in fingers]
pair = Mos("pmosHV", FINGER * len(fingers), PAIR_L, len(fingers), 0, 0)
WIDTH = pair.activ.width()
first_unit = ROW_DUMMIES


def unit_column(unit, index):
    return first_unit + 6 * unit + index + 1


# drain and tail straps in Metal2, each drain nearest its own gate bus
strap = min(4.0, (FINGER - 2.0) / 3)
STRAPS = {"DRAINN": 0.4, "TAIL": (FINGER - strap) / 2, "DRAINP": FINGER - 0.4 - strap}
rows = int((strap - 0.1 + 0.22) / 0.41)
for net, bottom in STRAPS.items():
    rect("Metal2", -1.6 if net == "TAIL" else pair.x(0) - 0.2, bottom,
         WIDTH + 1.6 if net == "TAIL" else pair.x(len(fingers)) + 0.2, bottom + strap, net)
for column, net in enumerate(column_nets):
    pair.column(column, net)
    via("Metal1", "Metal2", pair.x(column), STRAPS[net] + strap / 2, net, rows=rows)

# gate buses: INP above, INN below, end dummies to TAIL
inp_gates = [g for g, net in enumerate(gate_nets) if net == "INP"]
inn_gates = [g for g, net in enumerate(gate_nets) if net == "INN"]
INP_BUS = pair.bus(inp_gates, +1, "INP")
INN_BUS = pair.bus(inn_gates, -1, "INN")
for gates, columns in ((range(ROW_DUMMIES), range(ROW_DUMMIES + 1)),
                       (range(len(fingers) - ROW_DUMMIES, len(fingers)), range(len(fingers) - ROW_DUMMIES, len(fingers) + 1))):
    dummy_bus = pair.bus(list(gates), -1, "TAIL", left=0.2, right=0.2)
    for column in columns:
        pair.extend(column, dummy_bus - 0.15, "TAIL")

# n+ ring on TAIL inside the pair's own well, p+ ring on AGND around it
ring(-1.0, -1.0, WIDTH + 1.0, FINGER + 1.0, 0.6, "TAIL", False)
for x in (-1.3, WIDTH + 1.3):
    via("Metal1", "Metal2", x, STRAPS["TAIL"] + strap / 2, "TAIL", rows=rows)
rect("NWell", -2.0, -2.0, WIDTH + 2.0, FINGER + 2.0)
ring(-2.6, -2.6, WIDTH + 2.6, FINGER + 2.6, 0.6, "AGND", True)
FRONT_TOP, FRONT_BOTTOM, FRONT_RIGHT = FINGER + 3.2, -3.2, WIDTH + 3.2

# channels
# Swinging nets alternate with quiet ones and each stage's input and output sit apart, to keep
# coupling between the tracks low. Both drains have tracks on both sides of the pair.
CHANNEL_A = ["INP", None, "TAIL", None, "DRAINP", "PBIAS", "DRAINN", None, "LEFT", "IBIAS", "RIGHT", "NBIAS",
             "TURN", "EN", "SECOND", "THIRDBIAS", None, "THIRD", None, "RESULT", "ENABLEB", "GATED", None, "OUT"]
CHANNEL_B = ["INN", None, "DRAINP", "AVERAGE", "DRAINN", None, "AGND"]
for index, net in enumerate(CHANNEL_A):
    if net:
        TRACK["A"][net] = snap(FRONT_TOP + 1.2 + 0.8 * index)
for index, net in enumerate(CHANNEL_B):
    if net:
        TRACK["B"][net] = snap(FRONT_BOTTOM - 1.2 - 0.8 * index)
CHANNEL_A_TOP = FRONT_TOP + 1.2 + 0.8 * len(CHANNEL_A) - 0.3
CHANNEL_B_BOTTOM = FRONT_BOTTOM - 1.2 - 0.8 * len(CHANNEL_B) + 0.3

# pair drops, on units placed symmetrically about the middle
# Each drain crosses the tail strap on the way to the far channel equally often.
for unit in (0, UNITS - 1):
    mirrored = unit % 2
    drop(pair.x(unit_column(unit, 3 if mirrored else 1)), STRAPS["DRAINP"] + strap / 2, "DRAINP", "Metal2", "B")
    drop(pair.x(unit_column(unit, 0 if mirrored else 4)), STRAPS["DRAINN"] + strap / 2, "DRAINN", "Metal2", "B")
for unit in (1, UNITS - 2):
    mirrored = unit % 2
    drop(pair.x(unit_column(unit, 4 if mirrored else 0)), STRAPS["DRAINP"] + strap / 2, "DRAINP", "Metal2", "A")
    drop(pair.x(unit_column(unit, 0 if mirrored else 4)), STRAPS["DRAINN"] + strap / 2, "DRAINN", "Metal2", "A")
for unit in (UNITS // 2 - 1, UNITS // 2):
    mirrored = unit % 2
    drop(pair.x(unit_column(unit, 1 if mirrored else 3)), INP_BUS, "INP")
    drop(pair.x(unit_column(unit, 2)), INN_BUS, "INN")
    drop(pair.x(unit_column(unit, 2)), STRAPS["TAIL"] + strap / 2, "TAIL", "Metal2")

# rails
ROW_P_TOP = snap(CHANNEL_A_TOP + 3.5 + TAIL_W / TAIL_NG)
RAIL_P = ROW_P_TOP + 1.5
ROW_N_TOP = FRONT_TOP - 1.8
RAIL_N = snap(ROW_N_TOP - max(SECOND_W / SECOND_NG, OUT_NW, SECONDTAIL_W, MIRROR_W) - 1.6)


def placed_pmos(w, l, ng, x):
    return Mos("pmosHV", w, l, ng, x, ROW_P_TOP - w / ng)


def placed_nmos(w, l, ng, x):
    return Mos("nmosHV", w, l, ng, x, ROW_N_TOP - w / ng)


def rail_of(mos):
    """Rail height, supply and the side that faces the channel."""
    return (RAIL_P, "VDDH", -1) if mos.kind == "pmosHV" else (RAIL_N, "AGND", +1)


def pin_y(mos):
    return mos.bottom + 0.25 if mos.kind == "pmosHV" else mos.top - 0.25


def single(kind, w, l, x, drain, gate):
    """One finger: source to the rail, gate contacted on the channel side and dropped above the source."""
    mos = placed_pmos(w, l, 1, x) if kind == "pmosHV" else placed_nmos(w, l, 1, x)
    rail, supply, side = rail_of(mos)
    mos.extend(0, rail, supply)
    mos.column(1, drain)
    bus = mos.bus([0], side, gate, left=mos.gate_x(0) - mos.x(0) + 0.02)
    drop(mos.x(0), bus, gate)
    drop(mos.x(1), pin_y(mos), drain)
    return mos.activ.right


def mirror(kind, w, l, x, diode, copy):
    """Diode and copy sharing their source column, gates on the diode's drain."""
    mos = placed_pmos(2 * w, l, 2, x) if kind == "pmosHV" else placed_nmos(2 * w, l, 2, x)
    rail, supply, side = rail_of(mos)
    mos.extend(1, rail, supply)
    bus = mos.bus([0, 1], side, diode, left=mos.gate_x(0) - mos.x(0))
    mos.extend(0, bus, diode)
    mos.column(2, copy)
    drop(mos.x(0), pin_y(mos), diode)
    drop(mos.x(2), pin_y(mos), copy)
    return mos.activ.right


# tail source row
# The bias diode sits in the middle of the tail fingers, so the ten-to-one mirror shares its centroid;
# one VDDH-tied dummy finger closes each end.
half = TAIL_NG * TAIL_M // 2
assert half % 2 == 0 and BIASDIODE_NG % 2 == 0 and BIASDIODE_W / BIASDIODE_NG == TAIL_W / TAIL_NG
tail_gates = ["VDDH"] + ["PBIAS"] * half + ["IBIAS"] * BIASDIODE_NG + ["PBIAS"] * half + ["VDDH"]
tail_columns = ["VDDH", "VDDH"] + ["TAIL", "VDDH"] * (half // 2) + ["IBIAS", "VDDH"] * (BIASDIODE_NG // 2) \
    + ["TAIL", "VDDH"] * (half // 2) + ["VDDH"]
TAIL_FINGER = TAIL_W / TAIL_NG
tail = placed_pmos(TAIL_FINGER * len(tail_gates), TAIL_L, len(tail_gates), 0)
tail_strap = (tail.bottom + 3.0, tail.top - 3.5)
rect("Metal2", tail.x(2) - 0.2, tail_strap[0], tail.x(len(tail_columns) - 3) + 0.2, tail_strap[1], "TAIL")
for column, net in enumerate(tail_columns):
    if net == "VDDH":
        tail.extend(column, RAIL_P, "VDDH")
    elif net == "TAIL":
        tail.column(column, net)
        via("Metal1", "Metal2", tail.x(column), sum(tail_strap) / 2, net, rows=int((tail_strap[1] - tail_strap[0]) / 0.41))
for end in (0, len(tail_gates) - 1):
    tail.bus([end], +1, "VDDH", left=0.5, right=0.5)
diode_gates = [g for g, net in enumerate(tail_gates) if net == "IBIAS"]
tail.extend(tail_columns.index("IBIAS"), tail.bus(diode_gates, +1, "IBIAS"), "IBIAS")
pbias_bus = tail.bus([g for g, net in enumerate(tail_gates) if net == "PBIAS"], -1, "PBIAS")
last = len(tail_columns) - 1
for column in (9, last - 9):
    drop(tail.x(column), sum(tail_strap) / 2, "TAIL", "Metal2")
for column in (3, last - 3):
    drop(tail.x(column), pbias_bus, "PBIAS")
drop(tail.x(tail_columns.index("IBIAS")), pin_y(tail), "IBIAS")

# bias pmos beside the tail row
x = tail.activ.right + 2.0
x = single("pmosHV", NBIASFEED_W, TAIL_L, x, "NBIAS", "PBIAS") + 2.0
x = single("pmosHV", BIASOFF_W, SWITCH_PL, x, "PBIAS", "EN") + 2.5
biaspass = placed_pmos(BIASPASS_W, SWITCH_PL, 1, x)
biaspass.column(0, "IBIAS")
biaspass.column(1, "PBIAS")
drop(biaspass.x(0), pin_y(biaspass), "IBIAS")
drop(biaspass.x(1), pin_y(biaspass), "PBIAS")
bus = biaspass.bus([0], -1, "ENABLEB", left=1.2)
drop(biaspass.x(0) - 0.9, bus, "ENABLEB")
x = biaspass.activ.right + 2.0
x = single("pmosHV", ENB_PW, SWITCH_PL, x, "ENABLEB", "EN") + 2.0
BIAS_RIGHT = x

# second stage pair
# A A B B B B A A with the sources shared, so both halves share a centroid, and a SECONDTAIL-tied
# dummy finger at each end.
SECOND_FINGER = SECOND_W / SECOND_NG
assert SECOND_NG % 4 == 0
second_gates = ["SECONDTAIL"]
second_columns = ["SECONDTAIL"]
for gate, drain in [("DRAINP", "LEFT"), ("DRAINN", "RIGHT"), ("DRAINN", "RIGHT"), ("DRAINP", "LEFT")] * (SECOND_NG // 4):
    second_gates += [gate, gate]
    second_columns += ["SECONDTAIL", drain]
second_gates += ["SECONDTAIL"]
second_columns += ["SECONDTAIL", "SECONDTAIL"]
XR = FRONT_RIGHT + 2.5
second = placed_nmos(SECOND_FINGER * len(second_gates), SECOND_L, len(second_gates), XR)
strap = (SECOND_FINGER - 2.0) / 3
SECOND_STRAPS = {"SECONDTAIL": ROW_N_TOP - 0.4 - strap, "LEFT": ROW_N_TOP - 1.0 - 2 * strap,
                 "RIGHT": ROW_N_TOP - 1.6 - 3 * strap}
assert SECOND_STRAPS["SECONDTAIL"] > ROW_N_TOP - SECONDTAIL_W + 0.3
rows = int((strap - 0.1 + 0.22) / 0.41)
for column, net in enumerate(second_columns):
    second.column(column, net)
    via("Metal1", "Metal2", second.x(column), SECOND_STRAPS[net] + strap / 2, net, rows=rows)
last = len(second_columns) - 1
for net in ("LEFT", "RIGHT"):
    rect("Metal2", second.x(1) - 0.2, SECOND_STRAPS[net], second.x(last - 1) + 0.2, SECOND_STRAPS[net] + strap, net)
for end, column in ((0, 0), (last - 1, last - 1)):
    dummy_bus = second.bus([end], -1, "SECONDTAIL", left=second.gate_x(end) - second.x(column),
                           right=second.x(column + 1) - second.gate_x(end))
    for tied in (column, column + 1):
        second.extend(tied, dummy_bus - 0.15, "SECONDTAIL")
middle = len(second_gates) // 2
drop(second.x(middle - 1), SECOND_STRAPS["LEFT"] + strap / 2, "LEFT", "Metal2")
drop(second.x(middle + 1), SECOND_STRAPS["RIGHT"] + strap / 2, "RIGHT", "Metal2")
drainn_bus = second.bus([g for g, net in enumerate(second_gates) if net == "DRAINN"], +1, "DRAINN")
drainp_bus = second.bus([g for g, net in enumerate(second_gates) if net == "DRAINP"], +1, "DRAINP", level=1)
drop(second.x(middle - 2), drainp_bus, "DRAINP", channel="A")
drop(second.x(middle), drainn_bus, "DRAINN", channel="A")

# second-stage tail, sharing the source strap
secondtail = placed_nmos(SECONDTAIL_W * SECONDTAIL_M, NBIAS_L, SECONDTAIL_M, second.activ.right + 1.5)
assert SECONDTAIL_M % 2 == 0
for column in range(SECONDTAIL_M + 1):
    if column % 2:
        secondtail.extend(column, RAIL_N, "AGND")
    else:
        secondtail.column(column, "SECONDTAIL")
        via("Metal1", "Metal2", secondtail.x(column), SECOND_STRAPS["SECONDTAIL"] + strap / 2, "SECONDTAIL", rows=rows)
rect("Metal2", second.x(0) - 0.2, SECOND_STRAPS["SECONDTAIL"], secondtail.x(SECONDTAIL_M) + 0.2,
     SECOND_STRAPS["SECONDTAIL"] + strap, "SECONDTAIL")
bus = secondtail.bus(list(range(SECONDTAIL_M)), +1, "NBIAS")
drop(secondtail.x(1), bus, "NBIAS")

# nmos bias beside the second-stage tail that it mirrors, then the logic under its pmos partners
NMOS_AT = {}
x = secondtail.activ.right + 2.0
nbias = placed_nmos(NBIASDIODE_W, NBIAS_L, 1, x)
nbias.extend(0, RAIL_N, "AGND")
nbias.extend(1, nbias.bus([0], +1, "NBIAS", right=nbias.x(1) - nbias.gate_x(0)), "NBIAS")
drop(nbias.x(1), pin_y(nbias), "NBIAS")
x = nbias.activ.right + 2.0
NMOS_AT["third"] = x
x = single("nmosHV", THIRDFEED_W, NBIAS_L, x, "THIRDBIAS", "NBIAS") + 2.0
x = mirror("nmosHV", MIRROR_W, MIRROR_L, x, "TURN", "SECOND") + 2.0
x = single("nmosHV", MIRROR_W, MIRROR_L, x, "THIRD", "SECOND") + 2.0
x = single("nmosHV", SECONDOFF_W, SWITCH_NL, x, "SECOND", "ENABLEB") + 2.0
x = single("nmosHV", THIRDOFF_W, SWITCH_NL, x, "THIRD", "ENABLEB") + 2.0
NMOS_AT["inverter"] = x
x = single("nmosHV", INV_NW, SWITCH_NL, x, "RESULT", "THIRD") + 3.0

# output gate: series pair, enable at the grounded end
NMOS_AT["gate"] = x
stack = placed_nmos(2 * GATE_NW, SWITCH_NL, 2, x)
stack.column(0, "GATED")
stack.column(1, "STACK")
stack.extend(2, RAIL_N, "AGND")
drop(stack.x(0), pin_y(stack), "GATED")
bus = stack.bus([0], +1, "RESULT", left=1.2)
drop(stack.x(0) - 0.78, bus, "RESULT")
bus = stack.bus([1], +1, "EN", right=stack.x(2) - stack.gate_x(1) + 0.02)
drop(stack.x(2), bus, "EN")
NMOS_AT["enable"] = NMOS_AT["gate"] + stack.x(2) - stack.x(0)
x = stack.activ.right + 3.6
NMOS_AT["output"] = x
x = single("nmosHV", OUT_NW, SWITCH_NL, x, "OUT", "GATED") + 2.0
x = single("nmosHV", NBIASOFF_W, SWITCH_NL, x, "NBIAS", "ENABLEB") + 2.0
x = single("nmosHV", ENB_NW, SWITCH_NL, x, "ENABLEB", "EN") + 2.0
ROW_N_RIGHT = x

# pmos mirrors and logic, each over its nmos partner
x = max(BIAS_RIGHT, XR)
x = mirror("pmosHV", LOADMIRROR_W, LOADMIRROR_L, x, "LEFT", "TURN") + 2.0
x = mirror("pmosHV", LOADMIRROR_W, LOADMIRROR_L, x, "RIGHT", "SECOND") + 2.0

# third-stage load: its diode is the first of seven equal fingers
x = max(x, NMOS_AT["third"])
third = placed_pmos(THIRD_W * (THIRDLOAD_M + 1), THIRD_L, THIRDLOAD_M + 1, x)
for column in range(1, THIRDLOAD_M + 2, 2):
    third.extend(column, RAIL_P, "VDDH")
third.extend(0, third.bus(list(range(THIRDLOAD_M + 1)), -1, "THIRDBIAS", left=third.gate_x(0) - third.x(0)), "THIRDBIAS")
drop(third.x(0), pin_y(third), "THIRDBIAS")
third_drains = range(2, THIRDLOAD_M + 1, 2)
for column in third_drains:
    third.column(column, "THIRD")
    via("Metal1", "Metal2", third.x(column), pin_y(third), "THIRD")
rect("Metal2", third.x(third_drains[0]) - 0.145, pin_y(third) - 0.15, third.x(third_drains[-1]) + 0.145, pin_y(third) + 0.15, "THIRD")
drop(third.x(third_drains[len(third_drains) // 2]), pin_y(third), "THIRD", "Metal2")
# Shift each single pmos by half the difference of the rated lengths, so that its gate and drain
# drops both land within 0.05 um of its nmos partner's and share their vias.
ALIGN = (SWITCH_NL - SWITCH_PL) / 2
x = max(third.activ.right + 2.0, NMOS_AT["inverter"] + ALIGN)
x = single("pmosHV", INV_PW, SWITCH_PL, x, "RESULT", "THIRD") + 2.0
x = max(x, NMOS_AT["gate"] - 0.78)
x = single("pmosHV", GATE_PW, SWITCH_PL, x, "GATED", "RESULT") + 2.0
x = max(x, NMOS_AT["enable"] + 0.6)
x = single("pmosHV", GATE_PW, SWITCH_PL, x, "GATED", "EN") + 2.0
x = max(x, NMOS_AT["output"] + ALIGN)
x = single("pmosHV", OUT_PW, SWITCH_PL, x, "OUT", "GATED") + 2.0
ROW_P_RIGHT = x


# second-stage load resistor, one straight bar down the right edge with SECOND at its top
# (the kit's LVS deck reports more than the drawn length for a bent bar)
RHIGH_X = max(ROW_N_RIGHT, ROW_P_RIGHT) + 1.0
cell, trans = pcell("rhigh", {"w": SECONDLOAD_W * 1e-6, "l": SECONDLOAD_L * 1e-6, "b": 0},
                    RHIGH_X, FRONT_TOP - 0.5 - SECONDLOAD_L)
pads = sorted((trans * p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(LAYER["Metal1"])).merged().each()),
              key=lambda b: b.bottom)
drop(snap(pads[1].center().x), snap(pads[1].center().y), "SECOND")
rect("Metal1", pads[0].left, pads[0].bottom, pads[0].right + 1.5, pads[0].top, "TURN")
drop(snap(pads[0].right + 1.2), snap(pads[0].center().y), "TURN")

# loads, A A B B B B A A with the sources shared, in their own p+ ring
# Every finger has a source on each side, so an AGND-tied dummy closes each end.
LOAD_FINGER = LOAD_W / LOAD_NG
assert LOAD_NG % 4 == 0
load_gates = ["AGND"] + ["AVERAGE"] * 2 * LOAD_NG + ["AGND"]
load_columns = ["AGND"]
for device in ["DRAINP", "DRAINN", "DRAINN", "DRAINP"] * (LOAD_NG // 4):
    load_columns += ["AGND", device]
load_columns += ["AGND", "AGND"]
load_top = CHANNEL_B_BOTTOM - 2.6
load = Mos("nmosHV", len(load_gates) * LOAD_FINGER, LOAD_L, len(load_gates), 0.0, load_top - LOAD_FINGER)
ring(load.activ.left - 1.0, load.bottom - 1.0, load.activ.right + 1.0, load.top + 1.0, 0.6, "AGND", True)
for column, net in enumerate(load_columns):
    if net == "AGND":
        load.extend(column, load.bottom - 1.0, "AGND")
    else:
        load.column(column, net)
        drop(load.x(column), load.top - 0.3, net, channel="B")
for end, column in ((0, 0), (len(load_gates) - 1, len(load_gates) - 1)):
    load.bus([end], -1, "AGND", left=load.gate_x(end) - load.x(column), right=load.x(column + 1) - load.gate_x(end))
middle = len(load_gates) // 2
drop(load.x(middle), load.bus(list(range(1, len(load_gates) - 1)), +1, "AVERAGE"), "AVERAGE")
drop(load.x(middle) + 0.8, load.top + 1.3, "AGND")

# averaging resistors under the loads, side by side with the same orientation
bars = []
for index in range(2):
    cell, trans = pcell("rppd", {"w": AVG_W * 1e-6, "l": AVG_L * 1e-6, "b": 0},
                        load.activ.left - 1.0 + AVG_L, load.bottom - 4.0 - 2.0 * index, rotation=1)
    bars.append(sorted((trans * p.bbox().to_dtype(layout.dbu)
                        for p in db.Region(cell.begin_shapes_rec(LAYER["Metal1"])).merged().each()), key=lambda b: b.left))
rect("Metal1", bars[1][0].left, bars[1][0].bottom, bars[0][0].right, bars[0][0].top, "AVERAGE")
drop(snap(bars[0][0].center().x), snap(bars[0][0].center().y), "AVERAGE")
drainp_column = len(load_columns) - 3
rect("Metal1", bars[0][1].left, bars[0][1].bottom, load.x(drainp_column) + 0.3, bars[0][1].top, "DRAINP")
drop(load.x(drainp_column), snap(bars[0][1].center().y), "DRAINP", channel="B")
rect("Metal1", bars[1][1].left, bars[1][1].bottom, bars[1][1].right + 2.9, bars[1][1].top, "DRAINN")
drop(snap(bars[1][1].right + 2.6), snap(bars[1][1].center().y), "DRAINN", channel="B")

# bypass capacitors beside the loads, top plate on the drain
x = load.activ.right + 6.0
for net in ("DRAINP", "DRAINN"):
    cell, trans = pcell("cmim", {"w": BYPASS_W * 1e-6, "l": BYPASS_L * 1e-6}, x, load_top - BYPASS_L)
    centre = load_top - BYPASS_L / 2
    rect("Metal5", x - 1.6, centre - 0.35, x - 0.5, centre + 0.35, "AVERAGE")
    drop(x - 1.3, centre, "AVERAGE", "Metal5")
    rect("TopMetal1", x + 0.37, centre - 0.82, x + BYPASS_W + 3.4, centre + 0.82, net)
    drop(x + BYPASS_W + 2.6, centre, net, "TopMetal1", "B")
    x += BYPASS_W + 8.0
drop(-2.2, FRONT_BOTTOM + 0.3, "AGND")

# VDDH rail over n-well taps
ROW_P_BOTTOM = min(tail.bottom, ROW_P_TOP - NBIASFEED_W, ROW_P_TOP - OUT_PW)
rect("Metal1", -1.0, RAIL_P - 0.5, ROW_P_RIGHT, RAIL_P + 0.5, "VDDH")
for x in range(0, int(ROW_P_RIGHT - 1), 8):
    pcell("ntap1", {"w": 1e-6, "l": 1e-6}, x, RAIL_P - 0.5, net="VDDH")
rect("NWell", -1.5, ROW_P_BOTTOM - 1.5, ROW_P_RIGHT + 0.5, RAIL_P + 1.0)
rect("ThickGateOx", -0.62, ROW_P_BOTTOM - 0.62, ROW_P_RIGHT - 2.0 + 0.62, ROW_P_TOP + 0.62)

# AGND rail over substrate taps, joined to the front end's ring
pcell("ptap1", {"w": round((ROW_N_RIGHT - XR + 1.5) * 1e-6, 12), "l": 1e-6}, XR - 1.5, RAIL_N - 0.5, net="AGND")
rect("Metal1", FRONT_RIGHT - 0.6, RAIL_N - 0.5, XR - 1.0, RAIL_N + 0.5, "AGND")
rect("ThickGateOx", XR - 0.62, RAIL_N + 0.9, ROW_N_RIGHT - 2.0 + 0.62, ROW_N_TOP + 0.62)

# tracks and ports
tracks()
for channel, net in (("A", "INP"), ("B", "INN")):
    label("Metal4", SPAN[(channel, net)][0] - 0.2, TRACK[channel][net], net)
for net in ("EN", "IBIAS", "OUT"):
    label("Metal4", SPAN[("A", net)][1] + 0.2, TRACK["A"][net], net)
label("Metal1", 0.5, RAIL_P, "VDDH")
label("Metal1", -2.9, FINGER / 2, "AGND")

# check for shorts and spacing between nets on each metal
names = sorted(NETS)
clashes = 0
for layer in METALS:
    distance = int(SPACING[layer] * 1000) - 1
    for index, first in enumerate(names):
        one = NETS[first].get(layer)
        if one is None:
            continue
        for second in names[index + 1:]:
            other = NETS[second].get(layer)
            if other is not None and not (one.sized(distance) & other).is_empty():
                box = (one.sized(distance) & other).bbox().to_dtype(layout.dbu)
                print(f"clash on {layer}: {first} / {second} at {box}")
                clashes += 1

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"hb_comparator: {bounds.width():.1f} x {bounds.height():.1f} um, {clashes} clashes, written to {OUTPUT}")
