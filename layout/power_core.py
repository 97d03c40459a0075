# ============================================================================
# power_core.py   Drawn power core from the kit's PCells
# ============================================================================

import os
import re

import pya

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout", "power_core.gds")

lib = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("power_core")

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
L = {name: layout.layer(*number) for name, number in LAYERS.items()}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut: size, space, enclosure below, enclosure above
CUT_RULES = {
    "Cont":    (0.16, 0.20, 0.07, 0.05),
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}


def dbu(value):
    return 5 * int(round(value * 200))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def cuts(cell, cut, x1, y1, x2, y2, inset=None):
    size, space, below, above = CUT_RULES[cut]
    inset = max(below, above) if inset is None else inset
    x1, x2, y1, y2 = x1 + inset, x2 - inset, y1 + inset, y2 - inset
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = round(((x1 + x2) - (nx * pitch - space)) / 2, 3)
    y0 = round(((y1 + y2) - (ny * pitch - space)) / 2, 3)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(cell, x1, y1, x2, y2, low, high):
    """Metal from layer low to layer high over one rectangle, with via arrays between."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cuts(cell, CUTS[level], x1, y1, x2, y2)


def via_point(cell, x, y, low, high):
    """A single via column at a point, with small landing pads."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    for level in range(first, last):
        size = CUT_RULES[CUTS[level]][0]
        rect(cell, CUTS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    cell.shapes(layout.layer(number, 2)).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(name, pya.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found")
    return cell


def shapes_of(cell, layer):
    return sorted((polygon.bbox() for polygon in pya.Region(cell.begin_shapes_rec(L[layer])).each()), key=lambda box: box.left)


# ---------------------------------------------------------------- schematic
def read_subcircuits(path):
    text = open(path).read().replace("\n+", " ")
    circuits = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        words = match[2].split()
        ports = [word for word in words if "=" not in word]
        defaults = dict(word.split("=") for word in words if "=" in word)
        lines = [line.split() for line in match[3].splitlines() if line.strip() and line[0] in "Xx"]
        circuits[match[1]] = (ports, defaults, lines)
    return circuits


def value(text, scope):
    text = text.strip("{}")
    text = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1e-6)", text)
    return eval(text, {}, dict(scope))


def flatten(circuits, name, nets, scope, path, out):
    ports, defaults, lines = circuits[name]
    local = {key: value(text, {}) for key, text in defaults.items()}
    local.update(scope)
    for words in lines:
        instance = words[0]
        pins = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        model = pins.pop()
        mapped = [nets.get(pin, f"{path}{pin}") for pin in pins]
        if model in circuits:
            child_ports = circuits[model][0]
            scope_child = {key: value(text, local) for key, text in params.items()}
            flatten(circuits, model, dict(zip(child_ports, mapped)), scope_child, f"{path}{instance}/", out)
        else:
            sizes = {key: value(text, local) for key, text in params.items() if key in ("w", "l", "ng")}
            out.append((f"{path}{instance}", model, mapped, sizes))


# ---------------------------------------------------------------- transistor tile
TILES = {}


def mos(model, w, l, ng, power=False):
    """One transistor with its gate bar above, source bar below and drain strap over the fingers."""
    key = (model, round(w * 1e9), round(l * 1e9), ng, power)
    if key in TILES:
        return TILES[key]
    name = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV",
            "sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[model]
    device = pcell(name, w=f"{w * 1e6:.4g}u", l=f"{l * 1e6:.4g}u", ng=ng)
    tile = layout.create_cell(f"{model}_w{w * 1e6:.4g}_l{l * 1e6:.4g}_ng{ng}{'_power' if power else ''}")
    tile.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    columns = [((box.left + box.right) / 2000) for box in shapes_of(device, "Cont")]
    columns = sorted({round(x, 3) for x in columns})
    merged = []
    for x in columns:
        if not merged or x - merged[-1] > 0.3:
            merged.append(x)
    columns = merged
    active = pya.Region(device.begin_shapes_rec(L["Activ"])).bbox()
    height = active.top / 1000
    polys = [(box.left / 1000, box.right / 1000) for box in shapes_of(device, "GatPoly")]

    # gate bar
    bar_low, bar_high = height + 0.30, height + 0.62
    left = min(p[0] for p in polys)
    right = max(p[1] for p in polys)
    if right - left < 0.32:
        middle = (left + right) / 2
        left, right = middle - 0.16, middle + 0.16
    for p in polys:
        rect(tile, "GatPoly", p[0], height, p[1], bar_high)
    rect(tile, "GatPoly", left, bar_low, right, bar_high)
    cuts(tile, "Cont", left, bar_low, right, bar_high, inset=0.08)
    gate_x = columns[-1] + (0.65 if not power else 0.0)
    rect(tile, "Metal1", min(left, columns[0]) - 0.05, bar_low, max(right, gate_x + 0.15) + 0.05, bar_high)

    # source bar
    source_columns = columns[0::2]
    drain_columns = columns[1::2]
    # Wide straps need 0.6 um to the drain plate (M3.f), so the power bar sits lower.
    bar, drop = (2.0, 0.7) if power else (0.5, 0.3)
    for x in columns:
        rect(tile, "Metal1", x - 0.15, 0.0, x + 0.15, height)
    for x in source_columns:
        rect(tile, "Metal1", x - 0.15, -drop, x + 0.15, 0.0)
    rect(tile, "Metal1", source_columns[0] - 0.15, -drop - bar, source_columns[-1] + 0.15, -drop)

    # drain strap
    if height >= 0.49:
        low, high = 0.05, height - 0.05
    else:
        low, high = height / 2 - 0.145, height / 2 + 0.145
    for x in drain_columns:
        cuts(tile, "Via1", x - 0.15, low, x + 0.15, high, inset=0.05)
    rect(tile, "Metal2", drain_columns[0] - 0.15, low, drain_columns[-1] + 0.15, high)

    info = {
        "cell": tile, "height": height, "columns": columns,
        "source": (source_columns[0] - 0.15, -drop - bar, source_columns[-1] + 0.15, -drop),
        "drain": (drain_columns[0] - 0.15, low, drain_columns[-1] + 0.15, high),
        "gate": (min(left, columns[0]) - 0.05, bar_low, max(right, gate_x + 0.15) + 0.05, bar_high),
        "bbox": tile.dbbox(),
    }
    if not power:
        info["stubs"] = {
            "S": (source_columns[0], -drop - bar / 2),
            "D": (drain_columns[-1] if len(drain_columns) == 1 else drain_columns[0], high - 0.15),
            "G": (gate_x, (bar_low + bar_high) / 2),
        }
        info["left"] = 0.0
        info["right"] = gate_x + 0.45
    TILES[key] = info
    return info


def place(cell, child, x, y):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))


# ---------------------------------------------------------------- flying capacitor half
CAP_PITCH = 70.0
CAP = pcell("cmim", w="68.3u", l="68.3u")
AXIS_GAP = 3.0


def cap_array(cell, x0, y0, columns, rows):
    """Units with merged Metal5 bottom plates. Returns the top plate rectangles."""
    plates = []
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * CAP_PITCH, y0 + j * CAP_PITCH
            cell.insert(pya.DCellInstArray(CAP.cell_index(), pya.DTrans(x, y)))
            plates.append((x + 0.13, y + 0.13, x + 68.17, y + 68.17))
    rect(cell, "Metal5", x0 - 0.6, y0 - 0.6, x0 + (columns - 1) * CAP_PITCH + 68.9, y0 + (rows - 1) * CAP_PITCH + 68.9)
    return plates


# ---------------------------------------------------------------- power switches
def switch(cell, model, w, l, ng, right, y, cut_to):
    """A power switch left of x = right, gate bar on top. Returns its rectangles in cell coordinates."""
    tile = mos(model, w, l, ng, power=True)
    box = tile["bbox"]
    x = right - box.right
    place(cell, tile["cell"], x, y)
    moved = lambda r: (r[0] + x, r[1] + y, r[2] + x, r[3] + y)
    drain, source, gate = moved(tile["drain"]), moved(tile["source"]), moved(tile["gate"])
    stack(cell, *drain, "Metal2", cut_to)
    stack(cell, *source, "Metal1", "Metal3")
    rect(cell, "Metal2", gate[0], gate[1] - 0.01, gate[2], gate[3] + 0.01)
    cuts(cell, "Via1", gate[0], gate[1], gate[2], gate[3], inset=0.06)
    return {"left": box.left + x, "right": right, "drain": drain, "source": source, "gate": gate,
            "active": (x, y, x + tile["columns"][-1] + 0.3, y + tile["height"])}


SWITCH_GAP = 4.0
# TopMetal2 lines wider than 5 um need 5 um of space over a run of 50 um
# (TM2.bR), so the rails are 5 um wide, which that rule leaves out, and 3 um apart.
BAND = {"VIN": (-10.0, -5.0), "VSS": (-18.0, -13.0), "VDIG": (-26.0, -21.0), "VANA": (-34.0, -29.0)}
TRANSITION = -38.5
CAP_Y = 30.0
CAP_ROWS = 3
TOP_BUS = (14.0, 26.0)
TAP_Y = (-4.2, -3.2)

# Axis to outer edge in cell A, with the plate each drain reaches and the rail
# of its source.
SWITCHES = [
    ("S4",  "sg13_hv_nmos", 105e-6,   0.45e-6, 10, "BOT", "VSS"),
    ("S2D", "sg13_hv_nmos", 298.1e-6, 0.45e-6, 31, "BOT", "VDIG"),
    ("S2A", "sg13_hv_nmos", 298.1e-6, 0.45e-6, 31, "BOT", "VANA"),
    ("S3D", "sg13_hv_nmos", 240e-6,   0.45e-6, 24, "TOP", "VDIG"),
    ("S3A", "sg13_hv_nmos", 240e-6,   0.45e-6, 24, "TOP", "VANA"),
    ("S1",  "sg13_hv_pmos", 310e-6,   0.40e-6, 31, "TOP", "VIN"),
]


def half_cell():
    """Cell A left of the axis. Cell B is its mirror image."""
    half = layout.create_cell("power_half")
    cursor = -AXIS_GAP / 2 - 0.5
    gates = {}
    placed = {}
    for name, model, w, l, ng, plate, rail in SWITCHES:
        gap = SWITCH_GAP + (2.0 if name == "S1" else 0.0)
        gate_x = cursor - gap / 2
        sw = switch(half, model, w, l, ng, cursor - gap, 0.0, "TopMetal1" if plate == "TOP" else "Metal5")
        placed[name] = sw
        cursor = sw["left"]

        # gate line down the gap to the transition zone
        g = sw["gate"]
        rect(half, "Metal2", g[0], g[1] - 0.01, gate_x + 0.3, g[3] + 0.01)
        rect(half, "Metal2", gate_x - 0.3, TRANSITION - 0.4, gate_x + 0.3, g[3] + 0.01)
        gates[name] = gate_x

        # source strap down to its rail
        s = sw["source"]
        low, high = BAND[rail]
        rect(half, "Metal3", s[0], low, s[2], s[3])
        stack(half, s[0], low, s[2], high, "Metal3", "TopMetal2")

        # drain up to its plate
        d = sw["drain"]
        if plate == "TOP":
            stack(half, d[0], d[1], d[2], d[3], "TopMetal1", "TopMetal2")
            rect(half, "TopMetal2", d[0], d[1], d[2], TOP_BUS[0])
        else:
            rect(half, "Metal5", d[0], d[1], d[2], CAP_Y - 0.6)

    # body ties
    s1 = placed["S1"]
    a = s1["active"]
    tap = pcell("ntap1", w=f"{a[2] - a[0]:.3f}u", l="1u")
    half.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(a[0], TAP_Y[0])))
    rect(half, "NWell", a[0] - 0.8, TAP_Y[0] - 0.8, a[2] + 0.8, a[3] + 0.62)
    rect(half, "Metal1", s1["source"][0], TAP_Y[1] - 0.3, s1["source"][2], s1["source"][1])
    # The strip stops 0.2 um short of the axis, because the contacts of the
    # mirrored strips would otherwise sit closer than Cnt.b.
    start = placed["S3A"]["left"] - 0.5
    tap = pcell("ptap1", w=f"{-0.2 - start:.3f}u", l="1u")
    half.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(start, TAP_Y[0])))
    s4 = placed["S4"]["source"]
    rect(half, "Metal1", s4[0], TAP_Y[1] - 0.3, s4[2], s4[1])

    # flying capacitor and its top plate straps
    x0 = -AXIS_GAP / 2 - (4 * CAP_PITCH + 68.9)
    plates = cap_array(half, x0, CAP_Y, 5, CAP_ROWS)
    rect(half, "TopMetal2", x0 - 0.6, TOP_BUS[0], -AXIS_GAP / 2, TOP_BUS[1])
    for i in range(5):
        middle = x0 + i * CAP_PITCH + 34.15
        rect(half, "TopMetal2", middle - 10, TOP_BUS[0], middle + 10, CAP_Y + (CAP_ROWS - 1) * CAP_PITCH + 68.3)
        for j in range(CAP_ROWS):
            p = plates[i * CAP_ROWS + j]
            cuts(half, "TopVia2", middle - 10, p[1], middle + 10, p[3])
    return half, gates, cursor


half, gate_lines, switch_edge = half_cell()
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))
GATE_LINES = {}
for name, x in gate_lines.items():
    GATE_LINES[f"G{name[1:]}A"] = x
    GATE_LINES[f"G{name[1:]}B"] = -x

# ---------------------------------------------------------------- input decoupling
# Each unit has a Metal5 tab on its left, where the VSS rail reaches its bottom plate.
# Its plate keeps 0.7 um below the flying capacitor's, because two plates
# wider than 10 um need 0.6 um (M5.f).
DECOUPLING_Y = -40.2


def decoupling(x):
    top.insert(pya.DCellInstArray(CAP.cell_index(), pya.DTrans(x, DECOUPLING_Y)))
    rect(top, "Metal5", x - 6.0, BAND["VSS"][0], x, BAND["VSS"][1])
    stack(top, x - 5.6, BAND["VSS"][0], x - 1.9, BAND["VSS"][1], "Metal5", "TopMetal2")
    cuts(top, "TopVia2", x + 0.13, BAND["VIN"][0], x + 68.17, BAND["VIN"][1])
    return x - 6.0, x + 68.9


edge = switch_edge - 6.0
units = [decoupling(edge - 68.9), decoupling(edge - 2 * 68.9 - 7.0), decoupling(-edge + 7.0)]
left_end = min(u[0] for u in units)
right_end = max(u[1] for u in units)
VIN_TAPS = [switch_edge - 3.0, -switch_edge + 3.0]
VSS_TAPS = [0.0]

# ---------------------------------------------------------------- rails
for net, (low, high) in BAND.items():
    if net in ("VIN", "VSS"):
        x1, x2 = left_end, right_end
    else:
        x1, x2 = switch_edge - 1.0, -switch_edge + 1.0
    rect(top, "TopMetal2", x1, low, x2, high)
    label(top, "TopMetal2", net, x1 + 1, low + 1, x1 + 5, high - 1)

# ---------------------------------------------------------------- gate drive devices
circuits = read_subcircuits(os.path.join(ROOT, "spice", "gate_drive.spice"))
ports = circuits["gate_drive"][0]
devices = []
flatten(circuits, "gate_drive", {port: port for port in ports}, {}, "", devices)

groups = {}
for device in devices:
    groups.setdefault(device[0].rsplit("/", 1)[0] if "/" in device[0] else device[0], []).append(device)

CELL_ORDER = ["XOFS", "XOFP", "XN1", "XD1", "XG1", "XN3A", "XG3A", "XN3D", "XG3D",
              "XN2A", "XG2A", "XN2D", "XG2D", "XN4", "XG4"]
SHARED_A = ["XIEN", "XLEN", "XHLD", "XIPA", "XISLA", "XCDAB", "XCAAB", "XCDA", "XCAA", "XLPA", "XLDA", "XLAA"]
SHARED_B = ["XDTC", "XDTP", "XDTN", "XDT1", "XDT2", "XIPB", "XISLB", "XCDBB", "XCABB", "XCDB", "XCAB", "XLPB", "XLDB", "XLAB"]
ORDER = SHARED_A + [f"XCELA/{name}" for name in CELL_ORDER] \
    + [f"XCELB/{name}" for name in reversed(CELL_ORDER)] + list(reversed(SHARED_B))
assert sorted(ORDER) == sorted(groups), set(groups) ^ set(ORDER)

# ---------------------------------------------------------------- row placement
# A group starts with the polarity that the group before it ended on, so runs
# of one polarity share a well and a tie strip. Each run keeps a slot at its
# start for the stub of its tie.
RUN_GAP = 1.5
DOMAIN_GAP = 3.0
segments = []
last = "pmos"
for name in ORDER:
    members = groups[name]
    if members[0][1] == "cap_cmim":
        segments.append((name, "cap", False, members))
        continue
    for polarity in (last, "nmos" if last == "pmos" else "pmos"):
        chosen = [d for d in members if polarity in d[1]]
        if chosen:
            segments.append((name, polarity, "_hv_" in chosen[0][1], chosen))
            last = polarity

runs = []
placements = []
starts, ends = {}, {}
cursor = 0.0
kind = None
for name, polarity, hv, chosen in segments:
    starts.setdefault(name, cursor)
    if polarity == "cap":
        cursor += DOMAIN_GAP
        placements.append((chosen[0], cursor + 6.3))
        cursor += 12.0
        kind = "cap"
        ends[name] = cursor
        continue
    if kind != (polarity, hv):
        if kind is not None:
            cursor += RUN_GAP if kind != "cap" and kind[1] == hv else DOMAIN_GAP
        rail = {"pmos": "VIN" if hv else "VDD12", "nmos": "VSS"}[polarity]
        runs.append({"start": cursor, "pmos": polarity == "pmos", "hv": hv, "height": 0.0, "rail": rail})
        cursor += 1.7
        kind = (polarity, hv)
    for device in chosen:
        tile = mos(device[1], device[3]["w"], device[3]["l"], int(device[3].get("ng", 1)))
        placements.append((device, cursor - tile["left"]))
        cursor += tile["right"] - tile["left"]
        runs[-1]["height"] = max(runs[-1]["height"], tile["height"])
    runs[-1]["end"] = cursor
    ends[name] = cursor

shift = -(ends[f"XCELA/{CELL_ORDER[-1]}"] + starts[f"XCELB/{CELL_ORDER[-1]}"]) / 2
for run in runs:
    run["start"] += shift
    run["end"] += shift
placements = [(device, x + shift) for device, x in placements]
row_left, row_right = shift, cursor + shift

# ---------------------------------------------------------------- stubs
# Every pin gets a Metal3 stub straight up into the channel, at an x of its own.
RAILS = ("VSS", "VIN", "VDD12")
pins = []
for device, x in placements:
    name, model, nets, sizes = device
    if model == "cap_cmim":
        pins.append((nets[0], x - 4.75, 1.5, "cap_top"))
        pins.append((nets[1], x + 4.5, 0.5, "cap_bottom"))
        continue
    tile = mos(model, sizes["w"], sizes["l"], int(sizes.get("ng", 1)))
    drain, gate, source, body = nets
    assert body == ("VSS" if "nmos" in model else ("VIN" if "_hv_" in model else "VDD12")), name
    for terminal, net in (("S", source), ("D", drain), ("G", gate)):
        px, py = tile["stubs"][terminal]
        pins.append((net, x + px, py, terminal))
for run in runs:
    pins.append((run["rail"], run["start"] + 1.2, -1.6, "tap"))

count = {}
for net, *_ in pins:
    count[net] = count.get(net, 0) + 1
PORTS = ("EN", "PA", "PB", "GA", "GB", "SEL")
pins = [pin for pin in pins if count[pin[0]] > 1 or pin[0] in PORTS or pin[0] in GATE_LINES]

# ---------------------------------------------------------------- tracks
spans = {}
for net, x, *_ in pins:
    if net in RAILS:
        continue
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
for net, x in GATE_LINES.items():
    low, high = spans[net]
    spans[net] = (min(low, x), max(high, x))
for net in PORTS:
    low, high = spans[net]
    spans[net] = (low - 2.0, max(high, low + 2.0))

# At 0.8 um, in span order, the efficiency at ss_hot was 2.5 points lower.
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.4
tracks = []
track_of = {}
for net in sorted(spans, key=lambda net: spans[net][0]):
    low, high = spans[net]
    for index, last in enumerate(tracks):
        if last < low - 1.0:
            tracks[index] = high
            track_of[net] = index
            break
    else:
        track_of[net] = len(tracks)
        tracks.append(high)

# ---------------------------------------------------------------- track order
# Neighbouring tracks couple over the length they share. A gate's input and
# its output swing in opposite directions, which doubles the charge that
# their coupling takes, and the enable and detector nets do not swing while
# the cells run, so they make the cheapest neighbours.
QUIET = {"EN", "ENB", "ENVB", "RUN", "HOLD", "VOK", "VLOW", "DET"}
opposed = set()
for name, model, nets, sizes in devices:
    if model != "cap_cmim":
        opposed.add(frozenset((nets[0], nets[1])))


def coupling(first, second):
    cost = 0.0
    for a in first:
        for b in second:
            if a in QUIET or b in QUIET:
                continue
            shared = min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0])
            if shared > 0:
                cost += shared * (2.0 if frozenset((a, b)) in opposed else 1.0)
    return cost


members = [[net for net, index in track_of.items() if index == track] for track in range(len(tracks))]
pair_cost = [[coupling(a, b) for b in members] for a in members]


def order_cost(order):
    return sum(pair_cost[order[i]][order[i + 1]] for i in range(len(order) - 1))


# reverse stretches while the cost falls
order = list(range(len(tracks)))
improved = True
while improved:
    improved = False
    for i in range(len(order) - 1):
        for j in range(i + 2, len(order) + 1):
            trial = order[:i] + order[i:j][::-1] + order[j:]
            if order_cost(trial) < order_cost(order) - 1e-9:
                order, improved = trial, True
position = {track: slot for slot, track in enumerate(order)}
track_of = {net: position[index] for net, index in track_of.items()}

CHANNEL_TOP = -42.0
track_y = {net: CHANNEL_TOP - 0.5 - index * TRACK_PITCH for net, index in track_of.items()}
bottom = CHANNEL_TOP - 0.5 - len(tracks) * TRACK_PITCH
RAIL_WIDTH = {"VDD12": 1.0, "VIN": 2.4, "VSS": 2.4}
rail_band = {}
for net in ("VDD12", "VIN", "VSS"):
    rail_band[net] = (bottom - RAIL_WIDTH[net], bottom)
    track_y[net] = bottom - RAIL_WIDTH[net] / 2
    bottom -= RAIL_WIDTH[net] + 0.6
tallest = max(TILES[key]["height"] for key in TILES if not key[-1])
row_y = bottom - 1.0 - (tallest + 0.62)

for net, (low, high) in spans.items():
    y = track_y[net]
    rect(top, "Metal4", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
for net, (low, high) in rail_band.items():
    rect(top, "Metal4", row_left, low, row_right, high)
for net in PORTS:
    low, high = spans[net]
    y = track_y[net]
    label(top, "Metal4", net, low - 0.3, y - TRACK_WIDTH / 2, low + 0.7, y + TRACK_WIDTH / 2)
label(top, "Metal4", "VDD12", row_left, rail_band["VDD12"][0], row_left + 2.0, rail_band["VDD12"][1])

for net, x, y, kind in pins:
    y = row_y + y
    target = track_y[net]
    if kind in ("S", "G", "tap"):
        rect(top, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        via_point(top, x, y, "Metal1", "Metal3")
    elif kind == "D":
        via_point(top, x, y, "Metal2", "Metal3")
    else:
        via_point(top, x, y, "Metal3", "Metal5")
    rect(top, "Metal3", x - 0.1, y - 0.145, x + 0.1, target + 0.145)
    via_point(top, x, target, "Metal3", "Metal4")

# ---------------------------------------------------------------- switch gates
# Gate lines cross the channel on Metal5, above the stubs and tracks, so each
# one meets only its own track.
for net, x in GATE_LINES.items():
    via_point(top, x, TRANSITION, "Metal2", "Metal5")
    rect(top, "Metal5", x - 0.3, track_y[net] - 0.3, x + 0.3, TRANSITION + 0.25)
    via_point(top, x, track_y[net], "Metal4", "Metal5")

# ---------------------------------------------------------------- supply connectors
for net, xs in (("VIN", VIN_TAPS), ("VSS", VSS_TAPS)):
    low, high = BAND[net]
    for x in xs:
        stack(top, x - 1.0, low, x + 1.0, high, "Metal5", "TopMetal2")
        rect(top, "Metal5", x - 0.8, rail_band[net][0], x + 0.8, high)
        stack(top, x - 0.8, rail_band[net][0], x + 0.8, rail_band[net][1], "Metal4", "Metal5")

# ---------------------------------------------------------------- row devices
for device, x in placements:
    name, model, nets, sizes = device
    if model == "cap_cmim":
        y = row_y
        unit = pcell("cmim", w="3u", l="3u")
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x - 1.5, y)))
        rect(top, "Metal5", x + 2.0, y + 0.2, x + 4.8, y + 0.8)
        rect(top, "TopMetal2", x - 5.9, y + 0.5, x + 1.0, y + 2.5)
        rect(top, "TopVia2", x - 0.45, y + 1.05, x + 0.45, y + 1.95)
        stack(top, x - 5.9, y + 0.35, x - 3.6, y + 2.65, "Metal5", "TopMetal2")
        continue
    tile = mos(model, sizes["w"], sizes["l"], int(sizes.get("ng", 1)))
    place(top, tile["cell"], x, row_y)

for run in runs:
    x1, x2 = run["start"], run["end"]
    tie = pcell("ntap1" if run["pmos"] else "ptap1", w=f"{x2 - x1 - 1.4:.3f}u", l="1u")
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x1 + 0.7, row_y - 2.1)))
    if run["pmos"]:
        rect(top, "NWell", x1, row_y - 2.1 - 0.7, x2, row_y + run["height"] + 0.62)
    if run["hv"]:
        rect(top, "ThickGateOx", x1 - 0.8, row_y - 2.1 - 0.8, x2 + 0.8, row_y + run["height"] + 1.0)

# ---------------------------------------------------------------- output
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"power_core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
