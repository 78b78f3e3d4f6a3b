# Draws the core (spice/core.spice) from SG13_dev PCells into build/gds/core.gds.
import os
import pya

UM = 1000
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
STACK = ["poly", "m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": ("cont", 0.16), "m2": ("via1", 0.19), "m3": ("via2", 0.19),
        "m4": ("via3", 0.19), "m5": ("via4", 0.19)}

TRACK_PITCH = 0.6
SPINE_PITCH = 0.7
GATE_Y = -0.38      # gate contact centre below the device origin
ROW_GAP = 1.2       # last track to the next row's origin

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


def pad(cell, layer, x, y, half_w, half_h=0.145):
    rect(cell, layer, x - half_w, y - half_h, x + half_w, y + half_h)


def via(cell, x, y, lower, upper):
    # Isolated pads on Metal2 to Metal4 are widened along x for the minimum area rule.
    for layer in STACK[STACK.index(lower) + 1:STACK.index(upper) + 1]:
        cut, size = CUTS[layer]
        pad(cell, cut, x, y, size / 2, size / 2)
        below = STACK[STACK.index(layer) - 1]
        for metal in (below, layer):
            if metal == "poly":
                pad(cell, metal, x, y, 0.15, 0.15)
            elif metal == "m1":
                pad(cell, metal, x, y, 0.2 if lower == "poly" else 0.145)
            else:
                pad(cell, metal, x, y, 0.28)


def label(cell, layer, text, x, y):
    pin = layout.layer(LAYERS[layer][0], 2)
    cell.shapes(pin).insert(pya.Box(round((x - 0.1) * UM), round((y - 0.1) * UM),
                                    round((x + 0.1) * UM), round((y + 0.1) * UM)))
    cell.shapes(pin).insert(pya.Text(text, round(x * UM), round(y * UM)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def boxes(cell, layer):
    found = {(s.shape().box.transformed(s.trans())) for s in
             cell.begin_shapes_rec(layout.layer(*LAYERS[layer])) if s.shape().is_box()}
    return sorted((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM) for b in found)


# Items: each draws itself at (x0, y0) and returns its width, top and pins.
# A pin is (net, x, y, layer); Metal1 pins are source and drain strips.

def mos(cell, x0, y0, kind, w, l, ng, d, g, s):
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(round(x0 * UM), round(y0 * UM))))
    active = boxes(device, "activ")
    x_end = max(b[2] for b in active)
    gates = boxes(device, "poly")
    pins = []
    for index, strip in enumerate(boxes(device, "m1")):
        pins.append((s if index % 2 == 0 else d, x0 + (strip[0] + strip[2]) / 2, y0 + strip[1], "m1"))

    # gates joined by a poly bar below the active, one contact at the first gate
    x_gate = x0 + (gates[0][0] + gates[0][2]) / 2
    y_gate = y0 + GATE_Y
    for gate in gates:
        rect(cell, "poly", x0 + gate[0], y_gate - 0.15, x0 + gate[2], y0 + gate[1])
    rect(cell, "poly", x0 + gates[0][0], y_gate - 0.15, x0 + gates[-1][2], y_gate + 0.15)
    via(cell, x_gate, y_gate, "poly", "m3")
    pins.append((g, x_gate, y_gate, "m3"))
    top = y0 + max(b[3] for b in boxes(device, "poly"))
    return x_end, top, pins


def tap(cell, x0, y0, kind, net):
    # ntap1 1 um wide for NBL.a
    device = pcell(kind, w="1u", l="1u")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(round(x0 * UM), round(y0 * UM))))
    return 1.0, y0 + 1.0, [(net, x0 + 0.5, y0 + 0.1, "m1")]


def cmim(cell, x0, y0, w, l, top_net, bottom_net):
    # Metal5 is the bottom plate and reaches 0.6 um past the MIM; the top
    # plate leaves upwards on TopMetal1 to a Metal5 island above it.
    x, y = x0 + 0.6, y0 + 0.6
    device = pcell("cmim", w=f"{w}u", l=f"{l}u")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(round(x * UM), round(y * UM))))
    via(cell, x - 0.3, y + l + 0.3, "m3", "m5")
    plate = boxes(device, "topmetal1")[0]
    x_top, y_top = x + w / 2, y + l + 1.21
    half = min(0.82, (plate[2] - plate[0]) / 2)
    rect(cell, "topmetal1", x_top - half, y + plate[3] - 0.5, x_top + half, y_top + 0.65)
    pad(cell, "m5", x_top, y_top, 0.31, 0.31)
    pad(cell, "topvia1", x_top, y_top, 0.21, 0.21)
    via(cell, x_top, y_top, "m3", "m5")
    pins = [(top_net, x_top, y_top, "m3"), (bottom_net, x - 0.3, y + l + 0.3, "m3")]
    return w + 1.2, y_top + 0.65, pins


def block(cell, x0, y0, sub, nets):
    child, ports, width, top = sub
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(round(x0 * UM), round(y0 * UM))))
    pins = [(nets[port], x0 + x, y0 + y, "m4") for port, (x, y) in ports.items()]
    return width, y0 + top, pins


# Rows: one line an item, "prefix name kind args"; lower-case nets take the prefix.

def parse(line):
    prefix, name, kind, *args = line.split()

    def net(token):
        return token if token.isupper() or prefix == "-" else f"{prefix}.{token}"

    if kind in ("nmos", "pmos"):
        w, l, ng, d, g, s = args
        return (mos, kind, float(w), float(l), int(ng), net(d), net(g), net(s))
    if kind in ("ptap1", "ntap1"):
        return (tap, kind, net(args[0]))
    if kind == "cmim":
        return (cmim, float(args[0]), float(args[1]), net(args[2]), net(args[3]))
    sub = BLOCKS[kind]
    return (block, sub, {port: net(token) for port, token in zip(sub[1], args)})


def build(name, rows, ports):
    cell = layout.create_cell(name)
    placed = []         # (pins, channel track y by net)
    y0, right = 0.0, 0.0
    for well, lines in rows:
        x, top, pins, pmos_boxes = 0.0, y0, [], []
        for line in lines.strip().splitlines():
            item = parse(line)
            gap = 1.0 if item[0] in (tap, cmim, block) else 0.6
            width, item_top, item_pins = item[0](cell, x, y0, *item[1:])
            if item[0] in (mos, tap) and well == "p":
                pmos_boxes.append((x, width, item_top, item[1]))
            pins += item_pins
            top = max(top, item_top)
            x += width + gap
        if pmos_boxes:
            # one well and one p+ region a row, the p+ over the gate contacts too
            well_top = max(box[2] for box in pmos_boxes)
            rect(cell, "nwell", pmos_boxes[0][0] - 0.31, y0 - 0.31,
                 max(box[0] + box[1] for box in pmos_boxes) + 0.31, well_top + 0.13)
            devices = [box for box in pmos_boxes if box[3] == "pmos"]
            rect(cell, "psd", devices[0][0] - 0.18, y0 + GATE_Y - 0.25,
                 devices[-1][0] + devices[-1][1] + 0.18, well_top + 0.12)
        right = max(right, x)
        tracks = {}
        for net, *_ in pins:
            tracks.setdefault(net, top + 0.6 + TRACK_PITCH * len(tracks))
        placed.append((pins, tracks))
        y0 = top + 0.6 + TRACK_PITCH * len(tracks) + ROW_GAP

    # a Metal4 spine at the right for every net in more than one channel, and for ports
    count = {}
    for _, tracks in placed:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    spine_nets = [net for net in count if count[net] > 1 or net in ports]
    spines = {net: right + 0.5 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}

    # tracks, stubs and spine joints
    reach = {}
    for pins, tracks in placed:
        for net, y in tracks.items():
            xs = [x for pin_net, x, _, _ in pins if pin_net == net]
            x_end = spines.get(net, max(xs))
            rect(cell, "m2", min(xs) - 0.3, y - 0.15, x_end + 0.3, y + 0.15)
            if net in spines:
                via(cell, x_end, y, "m2", "m4")
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))
        for net, x, y, layer in pins:
            y_track = tracks[net]
            if layer == "m1":
                rect(cell, "m1", x - 0.08, y, x + 0.08, y_track)
                via(cell, x, y_track, "m1", "m2")
            else:
                if layer == "m4":
                    via(cell, x, y, "m3", "m4")
                rect(cell, "m3", x - 0.1, y, x + 0.1, y_track)
                via(cell, x, y_track, "m2", "m3")
    ends = {}
    for net, x in spines.items():
        low, high = reach[net]
        rect(cell, "m4", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
        ends[net] = (x, high)
    width = right + 0.5 + SPINE_PITCH * len(spines)
    return cell, {port: ends[port] for port in ports}, width, y0


# replica cell: the bitcell's devices with QB tied to VDD
REPLICA = [
    ("n", """
- tap ptap1 VSS
- xaccess nmos 0.15 0.9 1 RBL RWL q
- xaccessb nmos 0.15 0.9 1 VDD RWL VDD
- xdown nmos 0.3 0.13 1 q VDD VSS
- xdownb nmos 0.3 0.13 1 VDD q VSS
"""),
    ("p", """
- tap ntap1 VDD
- xup pmos 0.15 0.5 1 q VDD VDD
- xupb pmos 0.15 0.5 1 VDD q VDD
"""),
]
BLOCKS = {}
BLOCKS["replica_cell"] = build("replica_cell", REPLICA, ["RBL", "RWL", "VDD", "VSS"])


def interleave(kind, w, l, units):
    # Units of every group spread evenly, so each group is centred on the row.
    slots = sorted(((index + 0.5) / count, order, name, index)
                   for order, (name, (count, nets)) in enumerate(units.items())
                   for index in range(count))
    dummy = f"tm dummy {kind} {w} {l} 1 " + ("VDD VDD VDD" if kind == "pmos" else "VSS VSS VSS")
    lines = [dummy]
    for _, _, name, index in slots:
        lines.append(f"tm {name}{index + 1} {kind} {w} {l} 1 {units[name][1]}")
    return "\n".join(lines + [dummy])


PMOS_MIRROR = interleave("pmos", 0.7, 0.13, {
    "xdiode": (4, "rbl rbl VDD"), "xsrcup": (2, "up rbl VDD"), "xfeed": (4, "ng rbl VDD")})
NMOS_MIRROR = interleave("nmos", 0.3, 0.13, {
    "xndiode": (4, "ng ng VSS"), "xsinkdn": (2, "dn ng VSS"), "xtail": (6, "cs ng VSS")})

# Input pair as a common-centroid quad, each side's device in two halves.
SENSE_PAIR = """
- tap ptap1 VSS
sa dummy nmos 6 0.15 1 VSS VSS VSS
sa xinl_a nmos 6 0.15 1 sl BL cs
sa xinr_a nmos 6 0.15 1 sr BLB cs
sa xinr_b nmos 6 0.15 1 sr BLB cs
sa xinl_b nmos 6 0.15 1 sl BL cs
sa dummy nmos 6 0.15 1 VSS VSS VSS
sa xtail nmos 0.5 0.13 1 cs SAE VSS
sa xnl nmos 3 0.5 2 outl outr sl
sa xnr nmos 3 0.5 2 outr outl sr
- tap ptap1 VSS
"""

SENSE_PMOS = """
- tap ntap1 VDD
sa xpl pmos 1 0.3 1 outl outr VDD
sa xpr pmos 1 0.3 1 outr outl VDD
sa xrstl pmos 0.5 0.13 1 outl SAE VDD
sa xrstr pmos 0.5 0.13 1 outr SAE VDD
sa xrstsl pmos 0.3 0.13 1 sl SAE VDD
sa xrstsr pmos 0.3 0.13 1 sr SAE VDD
sa xbuflp pmos 0.3 0.13 1 setl outl VDD
sa xbufrp pmos 0.3 0.13 1 resr outr VDD
sa xqbp1 pmos 0.8 0.13 1 qbm setl VDD
sa xqbp2 pmos 0.8 0.13 1 qb q qbm
sa xqp1 pmos 0.8 0.13 1 qm resr VDD
sa xqp2 pmos 0.8 0.13 1 q qb qm
sa xoutp pmos 1.2 0.13 1 DOUT qb VDD
pc xpull pmos 0.5 0.13 1 BL PREB VDD
pc xpullb pmos 0.5 0.13 1 BLB PREB VDD
pc xeq pmos 0.3 0.13 1 BL PREB BLB
- tap ntap1 VDD
"""

LOGIC_NMOS = """
- tap ptap1 VSS
sa xbufln nmos 0.6 0.13 1 setl outl VSS
sa xbufrn nmos 0.6 0.13 1 resr outr VSS
sa xqbn1 nmos 0.3 0.13 1 qb setl VSS
sa xqbn2 nmos 0.3 0.13 1 qb q VSS
sa xqn1 nmos 0.3 0.13 1 q resr VSS
sa xqn2 nmos 0.3 0.13 1 q qb VSS
sa xoutn nmos 0.6 0.13 1 DOUT qb VSS
- tap ptap1 VSS
tm xrnor1 nmos 0.3 0.13 1 resetb RST VSS
tm xrnor2 nmos 0.3 0.13 1 resetb STBY VSS
tm xrinvn nmos 0.3 0.13 1 reset resetb VSS
tm xrwlinvn nmos 0.3 0.13 1 rwlb RWL VSS
tm xuprst nmos 0.3 0.13 1 up rwlb VSS
tm xcinvn nmos 0.3 0.13 1 cmp co VSS
tm xsetn1 nmos 1 0.13 1 setb cmp smid
tm xsetn2 nmos 1 0.13 1 smid RWL VSS
tm xdonen1 nmos 0.5 0.13 1 DONE setb dmid
tm xdonen2 nmos 0.5 0.13 1 dmid hold VSS
tm xholdn1 nmos 0.3 0.13 1 hold DONE hmid
tm xholdn2 nmos 0.3 0.13 1 hmid resetb VSS
- tap ptap1 VSS
"""

LOGIC_PMOS = """
- tap ntap1 VDD
tm xrnor3 pmos 0.6 0.13 1 rmid RST VDD
tm xrnor4 pmos 0.6 0.13 1 resetb STBY rmid
tm xrinvp pmos 0.6 0.13 1 reset resetb VDD
tm xrblrst pmos 0.3 0.13 1 rbl resetb VDD
tm xrwlinvp pmos 0.6 0.13 1 rwlb RWL VDD
tm xdnrst pmos 0.6 0.13 1 dn RWL VDD
tm xloadb pmos 0.8 0.13 1 db db VDD
tm xloada pmos 0.8 0.13 1 co db VDD
tm xcorst pmos 0.3 0.13 1 co resetb VDD
tm xcinvp pmos 1.2 0.13 1 cmp co VDD
tm xsetp1 pmos 0.5 0.13 1 setb cmp VDD
tm xsetp2 pmos 0.5 0.13 1 setb RWL VDD
tm xdonep1 pmos 1.5 0.13 1 DONE setb VDD
tm xdonep2 pmos 0.5 0.13 1 DONE hold VDD
tm xholdp1 pmos 0.3 0.13 1 hold DONE VDD
tm xholdp2 pmos 0.3 0.13 1 hold resetb VDD
- tap ntap1 VDD
"""

COMPARATOR = """
- tap ptap1 VSS
tm xngrst nmos 0.3 0.13 1 ng reset VSS
tm xina nmos 1 0.13 1 co up cs
tm xinb nmos 1 0.13 1 db dn cs
"""

REPLICAS = """
tm xrep1 replica_cell rbl BIASEN VDD VSS
tm xrep2 replica_cell rbl BIASEN VDD VSS
tm xrep3 replica_cell rbl BIASEN VDD VSS
tm xrep4 replica_cell rbl BIASEN VDD VSS
"""

CAPACITORS = """
tm xcup cmim 2.6 2.6 up VSS
tm xcdn cmim 4.9 4.9 dn VSS
"""

CORE_ROWS = [
    ("n", SENSE_PAIR),
    ("p", SENSE_PMOS),
    ("n", LOGIC_NMOS),
    ("p", LOGIC_PMOS),
    ("n", COMPARATOR + NMOS_MIRROR + "\n- tap ptap1 VSS"),
    ("p", "- tap ntap1 VDD\n" + PMOS_MIRROR + "\n- tap ntap1 VDD"),
    ("-", REPLICAS),
    ("-", CAPACITORS),
]
PORTS = "BL BLB PREB SAE DOUT BIASEN RWL RST STBY DONE VDD VSS".split()

core, ends, _, _ = build("core", CORE_ROWS, PORTS)
for port, (x, y) in ends.items():
    label(core, "m4", port, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
