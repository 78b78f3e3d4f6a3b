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
SPINE_PITCH = 0.6
GATE_Y = -0.38      # gate contact centre below the device origin
ROW_GAP = 1.2       # last track to the next row's origin

# nets packed first, in this order, on the tracks nearest their devices
QUIET = ["tm.rbl", "tm.ng", "tm.up", "tm.co", "tm.dn", "tm.db", "tm.cs", "BL", "BLB"]

# sense amplifier: left nets and their right partners, and the net on the axis
PAIRS = {"sa.sl": "sa.sr", "sa.outl": "sa.outr", "BL": "BLB", "sa.q": "sa.qb", "sa.sq": "sa.rq"}
MIRROR = {**PAIRS, **{right: left for left, right in PAIRS.items()}}
AXIS = ["SAE"]
GUARD = ("VSS", 0.5)    # net and offset of the Metal3 guards beside a stub on the axis

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


def pad(cell, layer, x, y, half_w, half_h=0.145):
    rect(cell, layer, x - half_w, y - half_h, x + half_w, y + half_h)


def via(cell, x, y, lower, upper):
    # Pads of the layers in between carry no wire, so they are widened along
    # x for the minimum area rules; Metal2 ends lie on 0.2 um tracks.
    layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for layer in layers[1:]:
        cut, size = CUTS[layer]
        pad(cell, cut, x, y, size / 2, size / 2)
    for layer in layers:
        if layer == "poly":
            pad(cell, layer, x, y, 0.15, 0.15)
        elif layer in (lower, upper):
            pad(cell, layer, x, y, 0.145, 0.1 if layer == "m2" else 0.145)
        else:
            pad(cell, layer, x, y, 0.2 if layer == "m1" else 0.28)


def joint(cell, x, y):
    # Metal2 track to Metal4 spine, the Via3 set above the Via2 so that the
    # Metal3 between them stays narrow.
    pad(cell, "via2", x, y, 0.095, 0.095)
    rect(cell, "m3", x - 0.145, y - 0.145, x + 0.145, y + 0.355)
    pad(cell, "via3", x, y + 0.21, 0.095, 0.095)


def label(cell, layer, text, x, y):
    pin = layout.layer(LAYERS[layer][0], 2)
    cell.shapes(pin).insert(pya.Box(round((x - 0.1) * UM), round((y - 0.1) * UM),
                                    round((x + 0.1) * UM), round((y + 0.1) * UM)))
    cell.shapes(pin).insert(pya.Text(text, round(x * UM), round(y * UM)))


def place(cell, child, x, y):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(round(x * UM), round(y * UM))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def boxes(cell, layer):
    found = {(s.shape().box.transformed(s.trans())) for s in
             cell.begin_shapes_rec(layout.layer(*LAYERS[layer])) if s.shape().is_box()}
    return sorted((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM) for b in found)


# Items draw themselves at (x0, 0) in a row cell and return width, top and pins.
# A pin is (net, x, y, layer): Metal1 for source and drain strips, Metal3 for
# gates and the spine joints of a block's ports, Metal4 for plates.

def mos(cell, x0, kind, w, l, ng, d, g, s, joined=False, mirrored=False):
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    width = max(b[2] for b in boxes(device, "activ"))

    def flip(found):
        return [(width - b[2], b[1], width - b[0], b[3]) for b in reversed(found)] if mirrored else found

    if mirrored:
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.M90, round((x0 + width) * UM), 0)))
    else:
        place(cell, device, x0, 0)
    gates = flip(boxes(device, "poly"))
    strips = boxes(device, "m1")
    pins = [(s if index % 2 == 0 else d, x0 + (strip[0] + strip[2]) / 2, strip[1], "m1")
            for index, strip in zip(range(len(strips) - 1, -1, -1) if mirrored else range(len(strips)),
                                    flip(strips))]

    # Gates joined by a poly bar below the active, one contact at the first
    # gate. A joined device's bar runs on into its neighbour's on the left
    # and has no contact of its own, so a mirror's units share one.
    first = gates[-1] if mirrored else gates[0]
    x_gate = x0 + (first[0] + first[2]) / 2
    for gate in gates:
        rect(cell, "poly", x0 + gate[0], GATE_Y - 0.15, x0 + gate[2], gate[1])
    left = x0 - 1.0 if joined else x0 + gates[0][0]
    rect(cell, "poly", left, GATE_Y - 0.15, x0 + gates[-1][2], GATE_Y + 0.15)
    if not joined:
        via(cell, x_gate, GATE_Y, "poly", "m3")
        pins.append((g, x_gate, GATE_Y, "m3"))
    return width, max(b[3] for b in gates), pins


def tap(cell, x0, kind, net):
    # ntap1 1 um wide for NBL.a
    place(cell, pcell(kind, w="1u", l="1u"), x0, 0)
    return 1.0, 1.0, [(net, x0 + 0.5, 0.1, "m1")]


def cmim(cell, x0, w, l, top_net, bottom_net):
    # Metal5 is the bottom plate and reaches 0.6 um past the MIM; the top
    # plate leaves downwards on TopMetal1 to a Metal5 island below it. Both
    # pins face down on Metal4, to the channel under the row.
    x_top, y_top = x0 + 0.6 + w / 2, 0.65
    x, y = x0 + 0.6, y_top + 1.21
    device = pcell("cmim", w=f"{w}u", l=f"{l}u")
    place(cell, device, x, y)
    via(cell, x - 0.3, y - 0.3, "m4", "m5")
    plate = boxes(device, "topmetal1")[0]
    # TopMetal1 is at least 1.64 um wide, wider than a small cap's own plate
    top = y + (plate[1] if plate[2] - plate[0] >= 1.64 else plate[3])
    rect(cell, "topmetal1", x_top - 0.82, y_top - 0.65, x_top + 0.82, top)
    pad(cell, "m5", x_top, y_top, 0.31, 0.31)
    pad(cell, "topvia1", x_top, y_top, 0.21, 0.21)
    via(cell, x_top, y_top, "m4", "m5")
    pins = [(top_net, x_top, y_top, "m4"), (bottom_net, x - 0.3, y - 0.3, "m4")]
    return w + 1.2, y + l + 0.6, pins


def space_to(cell, x0, x):
    return max(0.0, x - x0), 0.0, []


def block(cell, x0, sub, nets, mirrored, raised=0.0):
    # A raised block sits higher in its row, so that its ports reach the
    # channel above on short stubs.
    child, ports, width, top = sub
    if mirrored:
        cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Trans.M90, round((x0 + width) * UM), 0)))
        return width, top, [(nets[port], x0 + width - x, y, "m3") for port, (x, y) in ports.items()]
    place(cell, child, x0, raised)
    return width, top + raised, [(nets[port], x0 + x, y + raised, "m3") for port, (x, y) in ports.items()]


# Rows: one line an item, "prefix name kind args"; lower-case nets take the
# prefix, a device or block kind with a leading * is mirrored, a block kind
# with a trailing ^Y is raised by Y um, and "- gap to X" moves on to x = X.
# Two "- edge axis" lines enclose a run drawn in mirror order, and build()
# aligns the centres of such runs. Transistors of one well class sit 0.6 um
# apart, other items 1 um.

def parse(line):
    prefix, name, kind, *args = line.split()

    def net(token):
        return token if token.isupper() or prefix == "-" else f"{prefix}.{token}"

    if kind.lstrip("*") in ("nmos", "pmos"):
        w, l, ng, d, g, s = args
        joined = g.startswith("=")
        return (mos, kind.lstrip("*"), float(w), float(l), int(ng), net(d), net(g.lstrip("=")), net(s),
                joined, kind.startswith("*"))
    if kind in ("ptap1", "ntap1"):
        return (tap, kind, net(args[0]))
    if kind == "cmim":
        return (cmim, float(args[0]), float(args[1]), net(args[2]), net(args[3]))
    if kind == "to":
        return (space_to, float(args[0]))
    if kind == "axis":
        return (None,)
    kind, _, raised = kind.partition("^")
    sub = BLOCKS[kind.lstrip("*")]
    return (block, sub, {port: net(token) for port, token in zip(sub[1], args)}, kind[0] == "*",
            float(raised or 0))


def well_class(item):
    if item[0] in (mos, tap):
        return "p" if item[1] in ("pmos", "ntap1") else "n"
    return "space" if item[0] is space_to else item[0].__name__


def draw_row(name, lines):
    cell = layout.create_cell(name)
    x, top, pins, obstacles, previous, last = 0.0, 0.0, [], [], None, None
    runs = []       # runs of p-class items: [(kind, x, width, top)]
    edges = []      # outer edges of the mirrored run
    for line in filter(str.strip, lines.splitlines()):
        item = parse(line)
        if item[0] is None:
            edges.append(x if edges else None)
            continue
        group = well_class(item)
        if previous is not None:
            # A tap sits 0.6 um after a transistor of its class only in a
            # mirrored run, where it must match the one before.
            close = item[0] is mos or (len(edges) == 1 and last is mos)
            x += 0.6 if group == previous and close else 1.0
        if edges == [None]:
            edges[0] = x
        width, item_top, item_pins = item[0](cell, x, *item[1:])
        if group == "p":
            if previous != "p":
                runs.append([])
            runs[-1].append((item[1], x, width, item_top))
        if item[0] in (cmim, block):
            obstacles.append((x, x + width))
        pins += item_pins
        top = max(top, item_top)
        x += width
        previous, last = group, item[0]

    # one n-well a run, p+ over its devices and their gate contacts
    for run in runs:
        run_top = max(item[3] for item in run)
        rect(cell, "nwell", run[0][1] - 0.31, -0.31, run[-1][1] + run[-1][2] + 0.31, run_top + 0.13)
        devices = []
        for item in run + [("ntap1",)]:
            if item[0] == "pmos":
                devices.append(item)
            elif devices:
                rect(cell, "psd", devices[0][1] - 0.18, GATE_Y - 0.25,
                     devices[-1][1] + devices[-1][2] + 0.18, run_top + 0.12)
                devices = []
    return cell, x, top, pins, obstacles, (edges[0] + edges[1]) / 2 if edges else None


def spine_x(net, rows, span, pins_x, taken, partner=None, centre=0.0):
    # Nearest free column to the net's pins: clear of Metal3 stubs where it
    # joins a channel, of plates and blocks on its way, and of other spines.
    # A column right on one of the net's own stubs comes first. A partner
    # takes the mirrored column, so the net's own lies left of the axis.
    low, high = span
    target = sorted(pins_x)[len(pins_x) // 2]
    limit = centre - SPINE_PITCH / 2 if partner else 1e9
    own = [px for _, _, pins, _ in rows[low:high + 1] for pn, px, _, layer in pins
           if pn == net and layer != "m1"]
    scan = [min(target, limit) + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1) for step in range(1000)]

    def clear(net, x):
        free = all(abs(x - other) >= SPINE_PITCH for other, (lo, hi) in taken
                   if lo <= high and hi >= low)
        for index in range(low, high + 1):
            _, _, pins, obstacles = rows[index]
            if any(pn == net for pn, *_ in pins):
                free &= all(abs(x - px) >= 0.5 or (pn == net and abs(x - px) < 0.001)
                            for pn, px, _, layer in pins if layer != "m1")
            if index > low:
                free &= all(x < left - 0.5 or x > right + 0.5 for left, right in obstacles)
        return free

    for x in sorted(own, key=lambda px: abs(px - target)) + scan:
        if x <= limit and clear(net, x) and (partner is None or clear(partner, 2 * centre - x)):
            return x
    raise RuntimeError(f"no column for the spine of {net}")


def build(name, rows, ports=(), order=None):
    # A row given as ("below", lines) has its pins on the channel under it,
    # which must carry no gate stubs, since its Metal4 joints need Metal3.
    # An order (the sense amplifier's) lists each channel's lowest tracks and
    # turns on the mirror rules: rows aligned on their axes, partner spines
    # at mirrored columns, partner stubs rising equally high.
    cell = layout.create_cell(name)
    mirror = order is not None
    below = [isinstance(row, tuple) for row in rows]
    drawn = [draw_row(f"{name}_row{index}", row[1] if below[index] else row)
             for index, row in enumerate(rows)]
    centre = max((row[5] for row in drawn if row[5] is not None), default=0.0)
    shifts = [0.0 if row[5] is None else centre - row[5] for row in drawn]
    right = max(row[1] + shift for row, shift in zip(drawn, shifts))
    channels = [[] for _ in rows]
    for index, (_, _, _, pins, _, _) in enumerate(drawn):
        channels[index - 1 if below[index] else index] += [
            (net, x + shifts[index], y, layer, index) for net, x, y, layer in pins]

    # The quad puts the gates of one input next to the axis, so a stub on the
    # axis runs between grounded guards up to the channel's last shield, in
    # each channel that has shields.
    for channel, tracks_listed in zip(channels, order) if mirror else ():
        if GUARD[0] not in tracks_listed.split():
            continue
        channel += [(GUARD[0], x + side * GUARD[1], y, "guard", index)
                    for net, x, y, layer, index in list(channel)
                    if net in AXIS and layer == "m3" and abs(x - centre) < 0.001 for side in (-1, 1)]
    rows = [(row_cell, top, [pin[:4] for pin in channel], [(left + shift, end + shift) for left, end in obstacles])
            for (row_cell, _, top, _, obstacles, _), channel, shift in zip(drawn, channels, shifts)]

    # Ports of a block leave upwards at its right, on a Metal4 spine where they
    # join more than one channel; every other net that does runs near its pins.
    # Under the mirror rules a port with a partner, or on the axis, joins its
    # port column in its highest channel only and has a spine of its own below.
    spans = {}
    for index, (_, _, pins, _) in enumerate(rows):
        for net, *_ in pins:
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
    spines, taken, port_x = {}, [], {}
    local = {port for port in ports if mirror and (port in MIRROR or port in AXIS)}
    for index, port in enumerate(ports):
        port_x[port] = right + 0.5 + SPINE_PITCH * index
        taken.append((port_x[port], (0, len(rows))))
        if port not in local:
            spines[port] = port_x[port]
    for net in AXIS if mirror else ():
        if spans[net][1] > spans[net][0]:
            spines[net] = centre
            taken.append((centre, spans[net]))
    for net, (low, high) in sorted(spans.items(), key=lambda item: (
            QUIET.index(item[0]) if item[0] in QUIET else len(QUIET))):
        if net in spines or high == low:
            continue
        pins_x = [x for _, _, pins, _ in rows for pn, x, _, _ in pins if pn == net]
        partner = MIRROR.get(net) if mirror else None
        if partner in spans and spans[partner][1] > spans[partner][0]:
            left, partner = (partner, net) if partner in PAIRS else (net, partner)
            pins_x = [x for _, _, pins, _ in rows for pn, x, _, _ in pins if pn == left]
            low, high = min(low, spans[partner][0]), max(high, spans[partner][1])
            spans[left] = spans[partner] = (low, high)
            spines[left] = spine_x(left, rows, (low, high), pins_x, taken, partner, centre)
            spines[partner] = 2 * centre - spines[left]
            taken += [(spines[left], (low, high)), (spines[partner], (low, high))]
        else:
            spines[net] = spine_x(net, rows, (low, high), pins_x, taken)
            taken.append((spines[net], (low, high)))

    # channels: each net's track spans its pins and spine, packed left to right
    origins, reach, tracks, pending = [0.0], {}, [], []
    for index, (row_cell, top, pins, _) in enumerate(rows):
        y0 = origins[index]
        place(cell, row_cell, shifts[index], y0)
        spans_x, joins = {}, {}
        for net, x, _, _ in pins:
            spans_x.setdefault(net, []).append(x)
        for net in spans_x:
            joins[net] = ([spines[net]] if net in spines else []) + (
                [port_x[net]] if net in local and index == spans[net][1] else [])

        # Under the mirror rules partners whose tracks both cross the axis
        # span mirrored extents: the quad puts the drains of sl outside those
        # of sr, so without this sl would lie under an empty track on one side.
        # Partner ports that leave in this channel start at the same x, since
        # their tracks run on to different port columns. A track that crosses
        # one spine of a pair crosses the other too, unless it has a partner
        # of its own.
        extents = {net: xs + joins[net] for net, xs in spans_x.items()}
        inner = {net: xs + [x for x in joins[net] if x != port_x.get(net)] for net, xs in spans_x.items()}
        for net, xs in inner.items():
            partner = MIRROR.get(net) if mirror else None
            if partner in inner and all(min(each) < centre < max(each) for each in (xs, inner[partner])):
                extents[net] += [2 * centre - x for x in inner[partner]]
            if partner in inner and net in local and index == spans[net][1]:
                extents[net].append(min(inner[partner] + [2 * centre - x for x in inner[partner]]))
        for net, xs in extents.items():
            for left, partner in PAIRS.items() if mirror and net not in MIRROR else ():
                crossed = [spines[each] for each in (left, partner)
                           if each in spines and spans[each][0] <= index <= spans[each][1]]
                if len(crossed) == 2 and sum(min(xs) <= x <= max(xs) for x in crossed) == 1:
                    xs += crossed

        ends, track_of, first = [], {}, len(tracks)

        def lay(net, xs, slot):
            y = y0 + top + 0.6 + TRACK_PITCH * slot
            low, high = min(xs), max(min(xs) + 0.6, max(xs))
            if mirror and max(xs) - min(xs) < 0.6:
                low, high = (min(xs) + max(xs)) / 2 - 0.3, (min(xs) + max(xs)) / 2 + 0.3
            rect(cell, "m2", low - 0.15, y - 0.1, high + 0.15, y + 0.1)
            tracks.append((net, min(xs), y))
            for x in joins[net]:
                if x == spines.get(net) and spans[net][1] > spans[net][0]:
                    joint(cell, x, y)
                else:
                    via(cell, x, y, "m2", "m3")
                low, high = reach.get((net, x), (y, y))
                reach[(net, x)] = (min(low, y), max(high, y))
            return y

        # listed nets first, a net listed again being a shield across the channel
        listed = [[token if token.isupper() else f"sa.{token}" for token in height.split("|")]
                  for height in (order[index].split() if mirror else [])]
        everything = [x for xs in spans_x.values() for x in xs]
        for slot, names in enumerate(listed):
            taken_x = []
            for net in names:
                xs = extents[net] if net not in track_of else [min(everything)] + joins[net]
                if len(xs) < 2:
                    raise RuntimeError(f"shield {net} of {name} has no spine to join")
                if any(min(xs) < end + 0.6 and max(xs) > start - 0.6 for start, end in taken_x):
                    raise RuntimeError(f"{net} overlaps its neighbour on track {slot} of {name}")
                taken_x.append((min(xs), max(xs)))
                y = lay(net, xs, slot)
                track_of.setdefault(net, y)
            ends.append(1e9)
        order_rest = sorted(((net, xs) for net, xs in extents.items() if net not in track_of),
                            key=lambda item: (QUIET.index(item[0]) if item[0] in QUIET else len(QUIET),
                                              min(spans_x[item[0]] + [spines.get(item[0], 1e9)])))
        for net, xs in order_rest:
            slot = next((t for t, end in enumerate(ends) if end + 1.0 <= min(xs)), len(ends))
            if slot == len(ends):
                ends.append(0.0)
            ends[slot] = max(xs)
            track_of[net] = lay(net, xs, slot)
        origins.append(y0 + top + 0.6 + TRACK_PITCH * len(ends) + ROW_GAP)
        for pin in channels[index]:
            partner = MIRROR.get(pin[0]) if mirror else None
            y_top = max(track_of[pin[0]], track_of.get(partner, 0.0))
            if pin[3] == "guard":
                axis_y = max(track_of[net] for net in AXIS if net in track_of)
                y_top = max(y for net, _, y in tracks[first:] if net == pin[0] and y < axis_y)
                via(cell, pin[1], y_top, "m2", "m3")
            pending.append((pin, track_of[pin[0]], y_top))

    # stubs from every pin to its track, a partner's pins rising as high
    for (net, x, y, layer, row), y_track, y_top in pending:
        y += origins[row]
        if layer == "m1":
            rect(cell, "m1", x - 0.08, y, x + 0.08, max(y_track, y_top))
            via(cell, x, y_track, "m1", "m2")
        elif layer == "m4":
            rect(cell, "m4", x - 0.1, min(y, y_track), x + 0.1, max(y, y_track))
            joint(cell, x, y_track)
        else:
            rect(cell, "m3", x - 0.1, min(y, y_track), x + 0.1, max(y, y_track, y_top))
            via(cell, x, y_track, "m2", "m3")

    # spines, a partner's as long as its pair's
    for (net, x), (low, high) in reach.items():
        partner = MIRROR.get(net) if mirror else None
        if (partner, spines.get(partner)) in reach and x == spines.get(net):
            other = reach[(partner, spines[partner])]
            low, high = min(low, other[0]), max(high, other[1])
        if high > low:
            rect(cell, "m4", x - 0.1, low - 0.2, x + 0.1, high + 0.4)
    width = right + 0.5 + SPINE_PITCH * len(ports)
    height = origins[-1] - ROW_GAP - TRACK_PITCH + 0.5
    return cell, {port: (port_x[port], reach[(port, port_x[port])][1]) for port in ports}, width, height, tracks


# replica cell: the bitcell's six devices with QB tied to VDD; the substrate
# ties are the row's. RBL leaves on the outer column, so that two cells
# placed back to back share a short RBL.
REPLICA = ["""
- xdown nmos 0.3 0.13 1 q VDD VSS
- xdownb nmos 0.3 0.13 1 VDD q VSS
- xaccessb nmos 0.15 0.9 1 VDD RWL VDD
- xaccess nmos 0.15 0.9 1 RBL RWL q
""", """
- tap ntap1 VDD
- xup pmos 0.15 0.5 1 q VDD VDD
- xupb pmos 0.15 0.5 1 VDD q VDD
"""]
BLOCKS = {"replica_cell": build("replica_cell", REPLICA, ["RWL", "VDD", "VSS", "RBL"])[:4]}


def interleave(kind, w, l, groups):
    # Units of every group spread evenly, so that each group is centred.
    slots = sorted(((index + 0.5) / count, order, name, index)
                   for order, (name, (count, nets)) in enumerate(groups.items())
                   for index in range(count))
    lines = []
    for _, _, name, index in slots:
        drain, gate, source = groups[name][1].split()
        lines.append(f"tm {name}{index + 1} {kind} {w} {l} 1 {drain} {'=' if lines else ''}{gate} {source}")
    return lines


def dummy(kind, w, l):
    rail = "VDD" if kind == "pmos" else "VSS"
    return f"tm dummy {kind} {w} {l} 1 {rail} {rail} {rail}"


# Mirrors: every unit of one gate side by side on a shared gate, each
# group centred, a dummy at each end.
# The rising ramp's source sits at the end next to the NMOS row's comparator,
# because every femtofarad on its short ramp node lengthens the pulse.
PMOS_MIRROR = "\n".join([dummy("pmos", 1, 0.16)] + interleave("pmos", 1, 0.16, {
    "xdiode": (4, "rbl rbl VDD"), "xfeed": (1, "ng rbl VDD")})
    + ["tm xsrcup1 pmos 1 0.16 1 up =rbl VDD", dummy("pmos", 1, 0.16)])
NMOS_MIRROR = "\n".join([dummy("nmos", 0.4, 0.3)] + interleave("nmos", 0.4, 0.3, {
    "xndiode": (1, "ng ng VSS"), "xsinkdn": (1, "dn ng VSS")}) + [dummy("nmos", 0.4, 0.3)])

# Sense amplifier and precharge, rows from the bottom, each drawn in mirror
# order about one axis: the input pair as a common-centroid quad, each side's
# device in two halves, with the tail in the middle; the NMOS of the latch,
# with the cross-coupled pair on the axis and the NAND latch outside it; their
# PMOS in the same order, with the SL and SR equalizer in the middle;
# precharge. Only the output driver, on qb, sits outside the mirrored runs.
# The cross-coupled pair next to the axis keeps outl and outr short, since
# they swing on every read.
SENSE_AMP = ["""
- edge axis
- tap ptap1 VSS
sa dummy nmos 6.2 0.13 2 VSS VSS VSS
sa xinl_a nmos 6.2 0.13 2 sl BL cs
sa xinr_a nmos 6.2 0.13 2 sr BLB cs
sa xtail nmos 2 0.13 1 cs SAE VSS
sa xinr_b *nmos 6.2 0.13 2 sr BLB cs
sa xinl_b *nmos 6.2 0.13 2 sl BL cs
sa dummy *nmos 6.2 0.13 2 VSS VSS VSS
- tap ptap1 VSS
- edge axis
""", """
- edge axis
- tap ptap1 VSS
sa xsn2 nmos 1.5 0.13 1 q qb sq
sa xsn1 nmos 1.5 0.13 1 sq outl VSS
sa xnl nmos 2 0.3 2 outl outr sl
sa xnr *nmos 2 0.3 2 outr outl sr
sa xrn1 *nmos 1.5 0.13 1 rq outr VSS
sa xrn2 *nmos 1.5 0.13 1 qb q rq
- tap ptap1 VSS
- edge axis
sa xoutn nmos 1 0.13 1 DOUT qb VSS
- tap ptap1 VSS
""", """
- edge axis
- tap ntap1 VDD
sa xsp2 pmos 0.3 0.13 1 q qb VDD
sa xsp1 pmos 1.6 0.13 1 q outl VDD
sa xrstl pmos 0.5 0.13 1 outl SAE VDD
sa xpl pmos 0.6 0.15 1 outl outr VDD
sa xeqs pmos 0.3 0.13 1 sr SAE sl
sa xpr *pmos 0.6 0.15 1 outr outl VDD
sa xrstr *pmos 0.5 0.13 1 outr SAE VDD
sa xrp1 *pmos 1.6 0.13 1 qb outr VDD
sa xrp2 *pmos 0.3 0.13 1 qb q VDD
- tap ntap1 VDD
- edge axis
sa xoutp pmos 2 0.13 1 DOUT qb VDD
- tap ntap1 VDD
""", """
- edge axis
- tap ntap1 VDD
pc xpull pmos 0.4 0.13 1 BL PREB VDD
pc xeq pmos 0.2 0.13 1 BLB =PREB BL
pc xpullb *pmos 0.4 0.13 1 BLB PREB VDD
- tap ntap1 VDD
- edge axis
"""]

# Lowest tracks of each channel, bottom up; "a|b" share a height. Every
# track of a pair has the same neighbours, and the nets of the latch are
# packed above them. outl and outr run on either side of a shield, because
# side by side they coupled 3.4 fF, which the latch sees twice while it turns.
SENSE_AMP_TRACKS = [
    "cs VSS sl sr VSS BL BLB VSS SAE",
    "sl|sr VSS outl VSS outr VSS",
    "VDD outr VDD outl VDD SAE",
    "PREB VDD BL BLB VDD",
]

# Sense timer, a block of its own so that its rows stay as low as its own
# devices: the four replica cells right under the PMOS mirror, so that RBL
# stays short, then the NMOS mirror with the comparator, then the ramp
# capacitors above the comparator, wired down to a channel of their own.
TIMER = ["""
- tap ptap1 VSS
tm xrep1 replica_cell BIASEN VDD VSS rbl
tm xrep2 *replica_cell BIASEN VDD VSS rbl
- tap ptap1 VSS
""", """
- tap ptap1 VSS
tm xrep3 replica_cell BIASEN VDD VSS rbl
tm xrep4 *replica_cell BIASEN VDD VSS rbl
- tap ptap1 VSS
""", """
- tap ntap1 VDD
tm xkickp pmos 0.3 0.13 1 kick biasenb VDD
tm xrblrst pmos 0.3 0.13 1 rbl BIASEN VDD
""" + PMOS_MIRROR + """
tm xdnrst pmos 0.6 0.13 1 dn RWL VDD
tm xloada pmos 0.8 0.13 1 co db VDD
tm xloadb pmos 0.8 0.13 1 db db VDD
tm xrwlinvp pmos 0.6 0.13 1 rwlb RWL VDD
tm xbiasinvp pmos 0.6 0.13 1 biasenb BIASEN VDD
tm xcorst pmos 0.3 0.13 1 co resetb VDD
tm xcinvp pmos 2 0.13 1 cmp co VDD
tm xsetp1 pmos 0.5 0.13 1 setb cmp VDD
tm xsetp2 pmos 0.5 0.13 1 setb RWL VDD
- tap ntap1 VDD
tm xdonep1 pmos 3 0.13 2 DONE setb VDD
tm xdonep2 pmos 0.5 0.13 1 DONE hold VDD
tm xholdp1 pmos 0.3 0.13 1 hold DONE VDD
tm xholdp2 pmos 0.3 0.13 1 hold resetb VDD
tm xrnor4 pmos 0.6 0.13 1 resetb STBY rmid
tm xrnor3 pmos 0.6 0.13 1 rmid RST VDD
- tap ntap1 VDD
""", """
- tap ptap1 VSS
tm xkickn nmos 0.6 0.13 1 kick biasenb VSS
tm xngrst nmos 0.3 0.13 1 ng =biasenb VSS
""" + NMOS_MIRROR + """
tm xinb nmos 2 0.2 1 db dn cs
tm xtail nmos 1 0.3 1 cs RWL tail
tm xtailoff nmos 1 0.13 1 tail hold VSS
tm xina nmos 2 0.2 1 co up cs
tm xuprst nmos 0.3 0.13 1 up rwlb VSS
tm xrwlinvn nmos 0.6 0.13 1 rwlb RWL VSS
tm xbiasinvn nmos 0.3 0.13 1 biasenb BIASEN VSS
tm xcinvn nmos 0.3 0.13 1 cmp co VSS
tm xsetn1 nmos 1.5 0.13 1 setb cmp smid
tm xsetn2 nmos 1.5 0.13 1 smid RWL VSS
- tap ptap1 VSS
tm xdonen1 nmos 0.5 0.13 1 DONE setb dmid
tm xdonen2 nmos 0.5 0.13 1 dmid hold VSS
tm xholdn1 nmos 0.3 0.13 1 hold DONE hmid
tm xholdn2 nmos 0.3 0.13 1 hmid resetb VSS
tm xrnor2 nmos 0.3 0.13 1 resetb STBY VSS
tm xrnor1 nmos 0.3 0.13 1 resetb RST VSS
- tap ptap1 VSS
""", ("below", """
- gap to 1.4
tm xckick cmim 1.6 1.6 ng kick
- gap to 6.6
tm xcdn cmim 4.6 4.6 dn VSS
tm xcup cmim 1.3 1.3 up VSS
""")]

PORTS = "BL BLB PREB SAE DOUT BIASEN RWL RST STBY DONE VDD VSS".split()
# The bitlines' spines sit between supply spines, so that neither couples to
# PREB or SAE more than the other.
SA_PORTS = ["PREB", "SAE", "DOUT", "VDD", "BL", "VSS", "BLB"]
TIMER_PORTS = ["BIASEN", "RWL", "RST", "STBY", "DONE", "VDD", "VSS"]

BLOCKS["sense_amp"] = build("sense_amp", SENSE_AMP, SA_PORTS, SENSE_AMP_TRACKS)[:4]
BLOCKS["sense_timer"] = build("sense_timer", TIMER, TIMER_PORTS)[:4]
# The sense amplifier is raised to the timer's top, so that DOUT, SAE, PREB
# and the bitlines leave it on short wires, as they would under the array.
RAISE = BLOCKS["sense_timer"][3] - BLOCKS["sense_amp"][3]
TOP = f"""
- xsa sense_amp^{RAISE:.2f} PREB SAE DOUT VDD BL VSS BLB
- xtimer sense_timer BIASEN RWL RST STBY DONE VDD VSS
"""

core, _, _, _, tracks = build("core", [TOP])
for port in PORTS:
    _, x, y = next(track for track in tracks if track[0] == port)
    label(core, "m2", port, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
