# VCO layout

import heapq
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "vco.gds")
PITCH = 0.5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "m1_label": (68, 5), "m1_pin": (68, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def grid_above(value):
    return math.ceil(value / PITCH - 1e-9) * PITCH


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Read the schematic's devices
def read_schematic():
    devices = {}
    with open(os.path.join(ROOT, "circuits", "vco.sp")) as source:
        for line in source:
            words = line.split()
            if not words or not words[0].startswith("X") or len(words) < 6:
                continue
            params = dict(re.findall(r"(\w+)=([\d.]+)", line))
            devices[words[0]] = {"nets": words[1:5], "w": float(params["w"]), "l": float(params["l"]),
                                 "nf": int(params.get("nf", 1))}
    return devices


DEVICES = read_schematic()

# Pins for the router, one grid node each, by net
pins = {}
fixed = {}


def pin(net, x, y):
    node = (round(x / PITCH), round(y / PITCH))
    assert abs(node[0] * PITCH - x) < 1e-6 and abs(node[1] * PITCH - y) < 1e-6, (net, x, y)
    pins.setdefault(net, []).append(node)
    return node


# Contact stacks
def licon_column(x, y1, y2):
    count = max(1, int((y2 - y1 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y1 + y2) / 2 - (count - 1) * 0.17)
    centres = [snap(start + k * 0.34) for k in range(count)]
    for y in centres:
        square("licon", x, y, 0.17)
    return centres[0] - 0.085, centres[-1] + 0.085


def pad(net, x, y):
    square("mcon", x, y, 0.17)
    square("m1", x, y, 0.32)
    return pin(net, x, y)


def poly_contact(net, x, y, routed=True):
    square("licon", x, y, 0.17)
    square("poly", x, y, 0.33)
    rect("li", x - 0.125, y - 0.165, x + 0.125, y + 0.165)
    square("npc", x, y, 0.37)
    return pad(net, x, y) if routed else None


def sd_width(length):
    return round(grid_above(length + 0.35) - length, 3)


# Transistor with vertical fingers
# The gate contact lies 0.35 um off the diffusion, which keeps the poly licon clear of psdm.
def fet(name, x, gate_y, up):
    device = DEVICES[name]
    drain, gate, source, _ = device["nets"]
    w, l, nf = device["w"] / device["nf"], device["l"], device["nf"]
    sd = sd_width(l)
    bottom = gate_y + 0.35 if up else gate_y - 0.35 - w
    centres = [x + k * (l + sd) for k in range(nf + 1)]
    nets = [source if k % 2 == 0 else drain for k in range(nf + 1)]
    rect("diff", centres[0] - sd / 2, bottom, centres[-1] + sd / 2, bottom + w)

    # Fingers and the gate bar
    gate_x = centres[0]
    for k in range(nf):
        left = centres[k] + sd / 2
        if up:
            rect("poly", left, gate_y, left + l, bottom + w + 0.15)
        else:
            rect("poly", left, bottom - 0.15, left + l, gate_y)
    rect("poly", min(centres[0] + sd / 2, gate_x - 0.165), gate_y - 0.165,
         max(centres[-1] - sd / 2, gate_x + 0.165), gate_y + 0.165)
    poly_contact(gate, gate_x, gate_y)

    # Source and drain contacts
    for centre, net in zip(centres, nets):
        sd_contact(net, centre, bottom, bottom + w)
    return centres[-1] + sd / 2, bottom, bottom + w


# Contact column with its pad on the grid row nearest the middle
def sd_contact(net, x, bottom, top):
    low, high = licon_column(x, bottom + 0.125, top - 0.125)
    middle = round((bottom + top) / 2 / PITCH) * PITCH
    rect("li", x - 0.085, min(low - 0.09, middle - 0.085), x + 0.085, max(high + 0.09, middle + 0.085))
    return pad(net, x, middle)


# Tap strip along x, with one pad for the router unless a rail covers it
def tap_strip(net, kind, x1, x2, y, pad_x=None):
    implant = "nsdm" if kind == "n" else "psdm"
    rect("tap", x1, y - 0.25, x2, y + 0.25)
    rect(implant, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    count = int((x2 - x1 - 0.41) / 0.34 + 1e-6) + 1
    start = snap((x1 + x2) / 2 - (count - 1) * 0.17)
    for k in range(count):
        square("licon", start + k * 0.34, y, 0.17)
    rect("li", x1 + 0.035, y - 0.165, x2 - 0.035, y + 0.165)
    if pad_x is not None:
        pad(net, pad_x, y)


# Supply rail over a tap strip, three grid rows of metal
def rail(net, kind, x1, x2, y):
    tap_strip(net, kind, x1, x2, y)
    count = int((x2 - x1 - 0.37) / 0.36 + 1e-6) + 1
    start = snap((x1 + x2) / 2 - (count - 1) * 0.18)
    for k in range(count):
        square("mcon", start + k * 0.36, y, 0.17)
    first, last = round(x1 / PITCH), round(x2 / PITCH)
    rect("m1", first * PITCH - 0.18, y - PITCH - 0.18, last * PITCH + 0.18, y + PITCH + 0.18)
    row = round(y / PITCH)
    fixed.setdefault(net, set()).update((ix, iy) for ix in range(first, last + 1) for iy in (row - 1, row, row + 1))


# Spread each group over the slots so that every group's share grows evenly
def interleave(groups, slots):
    placed = {name: 0 for name in groups}
    order = []
    for slot in range(slots):
        name = max(groups, key=lambda g: (groups[g] * (slot + 1) / slots - placed[g], groups[g]))
        placed[name] += 1
        order.append(name)
    return order


# Mirror array, L = 4 um fingers of 0.5 um in rows of four
# The gates share four poly columns. Each row has two diffusions, each with one source
# between two drains, and the sources go up to the rail on li spines. The dummy rows at both
# ends get poly of their own on vdd, because netgen drops a dummy only when every terminal
# is on one net. A count one short of a whole row leaves the last slot without diffusion.
def mirror_array(left, gate_y, rail_y):
    groups = {name: DEVICES[name]["nf"] for name in ("XMD", "XMT", "XMB")}
    groups.update({f"u{bit}": 2 ** bit for bit in range(5)})
    count = sum(groups.values())
    units = {f"u{bit}": [] for bit in range(5)}
    for name, device in DEVICES.items():
        if name.startswith("XMU"):
            units[device["nets"][0]].append(name)
    drains = {"XMD": "ib_vco", "XMT": "tail", "XMB": "sum"}
    slots = []
    for group in interleave(groups, count):
        if group in units:
            unit = units[group].pop(0)
            slots.append((unit, DEVICES[unit]["nets"][0]))
        else:
            slots.append((group, drains[group]))
    assert count % 4 in (0, 3), "an empty slot must fall at the right end of a row"
    slots += [("empty", None)] * (-count % 4)
    rows = [slots[k:k + 4] for k in range(0, len(slots), 4)]
    dummy_rows = (gate_y - 1.0, gate_y + len(rows) + 1.5)
    dummy_gates = (gate_y - 2.0, gate_y + len(rows) + 2.5)

    for side in range(2):
        drain_l = left + side * 10.5
        source, drain_r = drain_l + 4.5, drain_l + 9.0
        columns = (drain_l + 0.25, source + 0.25)
        rect("li", source - 0.085, gate_y - 3.0, source + 0.085, rail_y)

        # Active rows on four shared gate columns
        for x in columns:
            rect("poly", x, gate_y - 0.165, x + 4.0, gate_y + len(rows) + 0.4)
        poly_contact("ib_vco", drain_l + 2.0, gate_y)
        poly_contact("ib_vco", source + 2.5, gate_y)
        for number, row in enumerate(rows):
            y = gate_y + 1.0 + number
            right_end = source + 0.175 if row[2 * side + 1][0] == "empty" else drain_r + 0.25
            rect("diff", drain_l - 0.25, y - 0.25, right_end, y + 0.25)
            square("licon", source, y, 0.17)
            for x, (name, net) in zip((drain_l, drain_r), row[2 * side:2 * side + 2]):
                if name == "empty":
                    continue
                square("licon", x, y, 0.17)
                rect("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
                pad(net, x, y)

        # Dummy rows with every terminal on vdd
        for y, gate in zip(dummy_rows, dummy_gates):
            rect("diff", drain_l - 0.25, y - 0.25, drain_r + 0.25, y + 0.25)
            for x in (drain_l, source, drain_r):
                square("licon", x, y, 0.17)
            rect("li", drain_l - 0.085, y - 0.175, drain_r + 0.085, y + 0.175)
            low, high = (gate - 0.165, y + 0.625) if gate < y else (y - 0.625 - 0.225, gate + 0.165)
            for x in columns:
                rect("poly", x, low, x + 4.0, high)
            rect("poly", columns[0], gate - 0.165, columns[1] + 4.0, gate + 0.165)
            poly_contact("vdd", drain_l + 2.0, gate, routed=False)
            rect("li", drain_l + 1.875, gate - 0.165, source + 0.085, gate + 0.165)
    right = left + 19.75
    tap_strip("vdd", "n", left - 0.25, right, gate_y - 3.0)
    rect("psdm", left - 0.375, dummy_rows[0] - 0.375, right + 0.125, dummy_rows[0] + 0.375)
    rect("psdm", left - 0.375, gate_y + 0.625, right + 0.125, dummy_rows[1] + 0.375)
    return right, dummy_rows[1] + 0.25


# Tuning pair, fingers A B B A, with the A gates contacted above and the B gates below
def pair(x, gate_y):
    a, b = DEVICES["XMPA"], DEVICES["XMPB"]
    w, l = a["w"] / 2, a["l"]
    sd = sd_width(l)
    bottom, top = gate_y + 0.35, gate_y + 0.35 + w
    upper_y = gate_y + 1.5
    centres = [x + k * (l + sd) for k in range(5)]
    nets = [a["nets"][0], a["nets"][2], b["nets"][0], b["nets"][2], a["nets"][0]]
    rect("diff", centres[0] - sd / 2, bottom, centres[-1] + sd / 2, top)
    for k, device in enumerate((a, b, b, a)):
        left = centres[k] + sd / 2
        if device is a:
            rect("poly", left, bottom - 0.15, left + l, upper_y)
            poly_contact(device["nets"][1], centres[k] + 1.0, upper_y)
        else:
            rect("poly", left, gate_y, left + l, top + 0.15)
            poly_contact(device["nets"][1], centres[k] + 1.0, gate_y)
    for centre, net in zip(centres, nets):
        sd_contact(net, centre, bottom, top)
    left, right = centres[0] - sd / 2, centres[-1] + sd / 2
    rect("psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    rect("lvtn", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)

    # Well of its own on the tail
    tap_y = gate_y + 2.5
    tap_strip(a["nets"][3], "n", left, right, tap_y, pad_x=centres[2])
    rect("nwell", left - 0.18, bottom - 0.18, right + 0.18, tap_y + 0.43)
    return right


# Row of devices from grid x, each placed where the last one leaves room
def place(names, x, gate_y, up, gap=0.6):
    edges = []
    for name in names:
        sd = sd_width(DEVICES[name]["l"])
        x = grid_above(x + gap + sd / 2) if edges else x
        right, bottom, top = fet(name, x, gate_y, up)
        edges.append((x - sd / 2, right, bottom, top))
        x = right
    return edges


# Grid router on met1 and met2
# Each net grows a tree from its fixed metal or its first pin and joins the nearest pin
# next, by Dijkstra over free nodes. met1 prefers horizontal runs and met2 vertical ones.
def route(columns, rows):
    owner = {}
    for net, nodes in list(fixed.items()) + list(pins.items()):
        for node in nodes:
            key = (0,) + node
            assert owner.get(key, net) == net, (net, node, owner.get(key))
            owner[key] = net
    order = sorted(pins, key=lambda net: (net in ("vdd", "vss"), len(pins[net])))
    paths = {}
    for net in order:
        tree = {(0,) + node for node in fixed.get(net, [])} or {(0,) + pins[net][0]}
        targets = {(0,) + node for node in pins[net]} - tree
        edges = []
        while targets:
            cost = {node: 0 for node in tree}
            parent = {}
            queue = [(0, node) for node in tree]
            heapq.heapify(queue)
            found = None
            while queue:
                here_cost, here = heapq.heappop(queue)
                if here_cost > cost[here]:
                    continue
                if here in targets:
                    found = here
                    break
                layer, ix, iy = here
                steps = [((layer, ix + 1, iy), 1 if layer == 0 else 3), ((layer, ix - 1, iy), 1 if layer == 0 else 3),
                         ((layer, ix, iy + 1), 3 if layer == 0 else 1), ((layer, ix, iy - 1), 3 if layer == 0 else 1),
                         ((1 - layer, ix, iy), 4)]
                for there, step in steps:
                    if not (0 <= there[1] <= columns and 0 <= there[2] <= rows):
                        continue
                    if owner.get(there, net) != net:
                        continue
                    if there[0] != layer and owner.get((layer, ix, iy), net) != net:
                        continue
                    total = here_cost + step
                    if total < cost.get(there, 1e18):
                        cost[there] = total
                        parent[there] = here
                        heapq.heappush(queue, (total, there))
            if found is None:
                sys.exit(f"cannot route {net}: {len(targets)} pins left")
            node = found
            while node not in tree:
                edges.append((parent[node], node))
                tree.add(node)
                owner[node] = net
                node = parent[node]
            targets -= tree
        paths[net] = edges
    return paths


def draw_paths(paths):
    for net, edges in paths.items():
        for (layer_a, xa, ya), (layer_b, xb, yb) in edges:
            if layer_a == layer_b:
                name = "m1" if layer_a == 0 else "m2"
                rect(name, min(xa, xb) * PITCH - 0.1, min(ya, yb) * PITCH - 0.1,
                     max(xa, xb) * PITCH + 0.1, max(ya, yb) * PITCH + 0.1)
            else:
                x, y = xa * PITCH, ya * PITCH
                square("via", x, y, 0.15)
                square("m1", x, y, 0.32)
                square("m2", x, y, 0.32)


def label(net, node):
    x, y = node[0] * PITCH, node[1] * PITCH
    top.shapes(index["m1_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    square("m1_pin", x, y, 0.32)


# Floorplan
VSS_Y, GATE_N, GATE_P, VDD_Y = 0.5, 8.5, 15.0, 38.5

# Mirror array and the PMOS row beside it
print("placing devices")
array_right, _ = mirror_array(2.0, GATE_P, VDD_Y)
STAGES_X = 26.0
STAGE_PITCH = 7.5
BUFFERS_X = STAGES_X + 5 * STAGE_PITCH
pmos = place(["XMR"], 23.0, GATE_P, True)
nmos = place(["XSU0", "XSU1", "XSU2", "XSU3", "XSU4", "XMS", "XMC"], 2.0, GATE_N, False)

# Five ring stages, stage 1 with the extra NAND devices at the end of its slot
for stage in range(1, 6):
    x = STAGES_X + (stage - 1) * STAGE_PITCH
    upper = [f"XP{stage}S", f"XP{stage}"] if stage > 1 else ["XP1S", "XP1A", "XP1B"]
    lower = [f"XN{stage}", f"XN{stage}S"] if stage > 1 else ["XN1A", "XN1S", "XN1B"]
    pmos += place(upper, x, GATE_P, True)
    nmos += place(lower, x, GATE_N, False)

# Output and tap buffers, P above N
for number, stem in enumerate(["OB1", "OB2", "OB3", "TB1", "TB2", "TB3"]):
    x = BUFFERS_X + number * 1.5
    pmos += place([f"X{stem}P"], x, GATE_P, True)
    nmos += place([f"X{stem}N"], x, GATE_N, False)
right = max(edge[1] for edge in pmos + nmos)

# Pair in the gap above the PMOS row
pair(STAGES_X, 22.5)

# Wells, implants, taps and rails
pmos_top = max(edge[3] for edge in pmos)
rect("psdm", pmos[0][0] - 0.125, GATE_P + 0.225, right + 0.125, pmos_top + 0.125)
rect("nsdm", nmos[0][0] - 0.125, min(edge[2] for edge in nmos) - 0.125, right + 0.125, GATE_N - 0.225)
rect("nwell", 1.57, GATE_P - 3.43, array_right + 0.18, VDD_Y + 0.43)
rect("nwell", 1.57, GATE_P + 0.17, right + 0.18, pmos_top + 1.1)
rect("nwell", 1.57, VDD_Y - 0.43, right + 0.18, VDD_Y + 0.43)
tap_strip("vdd", "n", pmos[0][0], right, grid_above(pmos_top + 0.6), pad_x=STAGES_X)
rail("vdd", "n", 2.0, right, VDD_Y)
rail("vss", "p", 1.5, right, VSS_Y)

# Ports at the edges
EDGE = grid_above(right + 1.0)
ports = {"vctrl": (0, 20), "vmid": (0, 21), "trim4": (0, 22), "trim3": (0, 23), "trim2": (0, 24), "trim1": (0, 25),
         "trim0": (0, 26), "vco_en": (0, 27), "ib_vco": (0, 28), "vco_out": (EDGE, 22), "tap": (EDGE, 23)}
for net, (x, row) in ports.items():
    square("m1", x, row * PITCH, 0.32)
    label(net, pin(net, x, row * PITCH))

print(f"routing {len(pins)} nets")
draw_paths(route(round(EDGE / PITCH), round((VDD_Y + 1.0) / PITCH)))
label("vdd", (round(3.0 / PITCH), round(VDD_Y / PITCH)))
label("vss", (round(3.0 / PITCH), round(VSS_Y / PITCH)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}, {right + 1.0:.1f} x {VDD_Y + 1.2:.1f} um")

# Render a picture for the documents when asked
if len(sys.argv) == 3 and sys.argv[1] == "--png":
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1200, 700)
    print(f"wrote {sys.argv[2]}")
