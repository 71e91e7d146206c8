# Process sensor layout

import math
import os

import pya

OUTPUT = globals().get("output", "build/layout/inuwel_sensor.gds")

# kit layers
POLY, CONT, METAL1, VIA1, METAL2 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL, PSD = (29, 0), (30, 0), (31, 0), (14, 0)
METAL2_PIN, METAL2_LABEL = (10, 2), (10, 25)

PORTS = ["osc_en", "ro_off", "ro_hold", "ro_n", "ro_p", "vdd", "vss"]
TRACK = 0.26
WIDE = {"vring": 0.6, "vdd": 0.6, "vss": 0.6}
TRACK_GAP = 0.4
TRACK_END_GAP = 0.25
RISER_PITCH = 1.0

# ring stages, in ring order after the enable gate
# Each stage is (name, strong device w, switch w, limiter w). The strong device is the pull-up of
# inuwel_ro_n and the pull-down of inuwel_ro_p; the limiter is 4 in series of ng=4 at that total w.
RO_N_STAGES = [("slow1", 4.0, 1.0, 0.6), ("fast2", 3.0, 1.0, 1.2), ("slow3", 4.0, 1.0, 0.6), ("fast4", 3.0, 1.0, 1.2),
               ("slow5", 4.0, 1.0, 0.6), ("fast6", 3.0, 1.0, 1.2), ("slow7", 4.0, 1.0, 0.6), ("fast8", 3.0, 1.0, 1.2)]
RO_P_STAGES = [("slow1", 1.5, 0.6, 0.6), ("fast2", 1.0, 0.6, 1.2), ("slow3", 1.5, 0.6, 0.6), ("fast4", 1.0, 0.6, 1.2),
               ("slow5", 1.5, 0.6, 0.6), ("fast6", 1.0, 0.6, 1.2), ("slow7", 1.5, 0.6, 0.6), ("fast8", 1.0, 0.6, 1.2),
               ("slow9", 1.5, 0.6, 0.6), ("fast10", 1.0, 0.6, 1.2)]
NAND_LIMITER_W = 0.6

# limiter row
# Each limiter is a stack of its four devices in the same orientation, whose fingers run through
# all four actives into one poly bar on the gate rail. A dummy stack on the gate rail closes each
# end of the row.
LIMITER_PITCH = 3.0
LIMITER_ROOM = 5.7


def mos(name, kind, w, l, drain, gate, source, bulk, ng=1):
    return (name, kind, w, l, drain, gate, source, bulk, ng)


# ring bands
# A ring's band is its strong row, its channel and its switch row, with the limiter row outside
# the switch row: below inuwel_ro_n and above inuwel_ro_p, so that both rings are wired alike.
def ring_columns(ring):
    """The columns of one ring, left to right: output buffer, enable gate, then the stages, and
    the index of the column above or below each limiter, at least one limiter pitch apart."""
    stages = RO_N_STAGES if ring == "n" else RO_P_STAGES
    net = lambda name: f"{ring}_{name}"
    strong, weak = ("p", "n") if ring == "n" else ("n", "p")
    rail = {"p": "vring", "n": "vss"}
    last = net(f"node{len(stages)}")

    def inverter(name, w_n, w_p, out, inp):
        return (mos(f"{ring}_{name}_p", "p", w_p, 0.13, out, inp, "vring", "vring"),
                mos(f"{ring}_{name}_n", "n", w_n, 0.13, out, inp, "vss", "vss"))

    columns = [("taps", "vring"),
               inverter("buf3", 1.5, 3.0, f"ro_{ring}", net("buf2")),
               inverter("buf2", 0.7, 1.4, net("buf2"), net("buf1")),
               inverter("buf1", 0.3, 0.6, net("buf1"), net("node0")),
               ("taps", "vring")]

    # enable gate, whose limiter starts under the device that feeds it
    if ring == "n":
        columns += [(mos("n_nand_p1", "p", 3.0, 0.13, net("node0"), "osc_en", "vring", "vring"),
                         mos("n_nand_n1", "n", 1.0, 0.13, net("node0"), "osc_en", net("nand_mid"), "vss")),
                    (mos("n_nand_p2", "p", 3.0, 0.13, net("node0"), last, "vring", "vring"),
                         mos("n_nand_n2", "n", 1.0, 0.13, net("nand_mid"), last, net("nand_limit"), "vss"))]
        groups = {len(columns) - 1: (net("nand"), NAND_LIMITER_W)}
    else:
        columns += [(mos("p_nand_p1", "p", 0.6, 0.13, net("node0"), "osc_en", net("nand_limit"), "vring"),
                         mos("p_nand_n1", "n", 1.0, 0.13, net("node0"), "osc_en", net("nand_mid"), "vss")),
                    (mos("p_nand_p2", "p", 0.6, 0.13, net("node0"), last, net("nand_limit"), "vring"),
                         mos("p_nand_n2", "n", 1.0, 0.13, net("nand_mid"), last, "vss", "vss"))]
        groups = {len(columns) - 2: (net("nand"), NAND_LIMITER_W)}

    # stages, strong device over or under its switch in one column
    for index, (name, w_strong, w_switch, w_limiter) in enumerate(stages):
        inp, out = net(f"node{index}"), net(f"node{index + 1}")
        devices = {strong: mos(f"{ring}_{name}_{strong}", strong, w_strong, 0.13, out, inp, rail[strong], rail[strong]),
                   weak: mos(f"{ring}_{name}_{weak}", weak, w_switch, 0.13, out, inp, net(f"{name}_limit"), rail[weak])}
        columns += [("taps", "vring"), (devices["p"], devices["n"])]
        groups[len(columns) - 1] = (net(name), w_limiter)
    columns.append(("taps", "vring"))

    # Pad each limiter's column out to one limiter pitch after the one before.
    padded, limiters, x, previous = [], [], 0.0, None
    for i, entry in enumerate(columns):
        if i in groups:
            if previous is not None and x < previous + LIMITER_PITCH:
                padded.append(("space", round(previous + LIMITER_PITCH - x, 3)))
                x = previous + LIMITER_PITCH
            previous = x
            limiters.append((*groups[i], len(padded)))
        padded.append(entry)
        x += advance(entry)
    return padded, limiters


SUPPLY = [("taps", "vdd"),
          # output clamps
          mos("clamp_n", "n", 0.3, 0.13, "ro_n", "ro_hold", "vss", "vss"),
          mos("clamp_p", "n", 0.3, 0.13, "ro_p", "ro_hold", "vss", "vss"),
          ("taps", "vdd"),
          # header gate buffer
          (mos("off_p", "p", 0.6, 0.13, "off_b", "ro_off", "vdd", "vdd"),
           mos("off_n", "n", 0.3, 0.13, "off_b", "ro_off", "vss", "vss")),
          mos("gate_p", "p", 2.0, 0.13, "header_gate", "off_b", "vdd", "vdd"),
          mos("gate_n", "n", 0.15, 1.0, "header_gate", "off_b", "vss", "vss"),
          ("taps", "vdd"),
          # ring supply header, 6 fingers of 10 um
          mos("header", "p", 60.0, 0.25, "vring", "header_gate", "vdd", "vdd", 6),
          ("taps", "vdd")]


# column geometry
def finger(part):
    return part[2] / part[8]


def device_frame(part):
    """Source and drain contact x, alternating from the source, gate contact x and right edge of a
    device whose active starts at 0. Fingers under 0.3 um get the PCell's wider contact pads."""
    l, ng = part[3], part[8]
    narrow = finger(part) < 0.3
    pitch = (0.44 if narrow else 0.38) + l
    contacts = [round(0.15 + i * pitch, 3) for i in range(ng + 1)]
    poly = 0.37 if narrow else 0.34
    # Take the gate contact out beside the last contact when the gate is too short to hold it.
    gate = poly + l / 2 if l >= 0.5 and ng == 1 else contacts[-1] + 0.42
    return contacts, poly, pitch, gate, max(contacts[-1] + 0.15, gate + 0.15)


def parts(entry):
    """The devices and taps of a column."""
    if len(entry) == 9:
        return [entry]
    if entry[0] == "taps":
        return [("ntap", entry[1]), ("ptap", "vss")]
    if entry[0] in ("gap", "space"):
        return []
    if entry[0][3] != entry[1][3]:
        raise ValueError(f"{entry[0][0]} and {entry[1][0]} share a column but differ in l")
    return list(entry)


def row_of(part):
    return "p" if part[0] == "ntap" or len(part) == 9 and part[1] == "p" else "n"


def advance(entry):
    if entry[0] in ("gap", "space"):
        return entry[1]
    widths = [1.5 if len(part) == 2 else math.ceil((device_frame(part)[4] + 0.45) / 0.1 - 1e-6) * 0.1
              for part in parts(entry)]
    return max(widths, default=1.0)


def height(part):
    return max(finger(part), 0.3)


def shared(entry):
    """Whether a column is an inverter pair, whose gates share one poly line across the channel and
    whose drains share one Metal1 strap."""
    if len(entry) != 2 or len(entry[0]) != 9:
        return False
    p, n = entry
    # A source stub into the middle of the channel would cross the gate contact beside it.
    apart = all(part[6] in WIDE or part[6].endswith("_limit") for part in entry)
    return apart and p[4] == n[4] and p[5] == n[5] and p[8] == n[8] == 1 and device_frame(p)[:3] == device_frame(n)[:3]


class Band:
    def __init__(self, name, entries, limiters=None, side=None, rail_below=None):
        self.name, self.side, self.rail_below = name, side, rail_below
        self.columns, x = [], 0.0
        for entry in entries:
            self.columns.append((round(x, 3), entry))
            x += advance(entry)
        self.width = round(x, 3)
        heads = {f"{prefix}_limit" for prefix, _, _ in limiters or []}
        # terminals: (x, net, row, offset from the row's channel edge)
        self.terminals, self.above = [], set()
        for x, entry in self.columns:
            column = {}
            if shared(entry):
                contacts, poly, _, _, _ = device_frame(entry[0])
                self.terminals.append((round(x + contacts[1], 3), entry[0][4], "strap", 0))
                self.terminals.append((round(x + 0.1, 3), entry[0][5], "gate", (x + poly, entry[0][3])))
            for part in parts(entry):
                row, inward = row_of(part), 1 if row_of(part) == "p" else -1
                if len(part) == 9 and shared(entry):
                    found = [(device_frame(part)[0][0], part[6], 0.1)]
                elif len(part) == 9:
                    contacts, _, _, xg, _ = device_frame(part)
                    found = [(xc, part[6] if i % 2 == 0 else part[4], 0.1) for i, xc in enumerate(contacts)]
                    found.append((xg, part[5], -0.32))
                else:
                    found = [(0.5, part[1], 0.5)]
                for at, net, offset in found:
                    if net in heads:
                        self.terminals.append((round(x + at, 3), net, "out" + row, 0))
                    elif row == "n" and net == rail_below:
                        self.terminals.append((round(x + at, 3), net, "below", 0))
                    else:
                        self.terminals.append((round(x + at, 3), net, row, offset * inward))
                        column.setdefault(at, {})[row] = net
            # A pMOS stub and an nMOS stub at one x must meet tracks in that order.
            for nets in column.values():
                if len(nets) == 2 and nets["p"] != nets["n"]:
                    self.above.add((nets["p"], nets["n"]))
        self.limiters = [(prefix, w, self.columns[index][0]) for prefix, w, index in limiters or []]
        self.vias = {}
        for x, net, row, _ in self.terminals:
            if not row.startswith("out"):
                self.vias.setdefault(net, []).append(x)


# layout
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("inuwel_sensor")
pcells = {}


def shape(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, **params):
    """A kit PCell, with sizes in um. Stop on an empty one, since KLayout goes on after a PCell error."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: v if k == "ng" else f"{v:g}u" for k, v in params.items()})
        if cell is None or cell.bbox_per_layer(layout.layer(*CONT)).empty():
            raise RuntimeError(f"the kit's {name} PCell drew nothing for {params}")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))))


def transistor(kind, w, l, ng):
    return pcell("pmos" if kind == "p" else "nmos", w=w, l=l, ng=str(ng))


def draw_device(device, x, edge, arm=True):
    """Draw a device whose active meets the channel side at y = edge, with its own gate contact
    unless its gate is shared."""
    name, kind, w, l, *_, ng = device
    h = height(device)
    if kind == "p":
        place(transistor(kind, w, l, ng), x, edge + h, mirror=True)
    else:
        place(transistor(kind, w, l, ng), x, edge - h)
    contacts, poly, pitch, xg, _ = device_frame(device)
    out = -1 if kind == "p" else 1
    if not arm:
        return (x, min(edge, edge - out * h), x + contacts[-1] + 0.15, max(edge, edge - out * h))
    for i in range(ng):
        shape(POLY, x + poly + i * pitch, edge, x + poly + i * pitch + l, edge + out * 0.6)
    shape(POLY, x + poly, edge + out * 0.3, x + xg + 0.15, edge + out * 0.6)
    shape(CONT, x + xg - 0.08, edge + out * 0.37, x + xg + 0.08, edge + out * 0.53)
    return (x, min(edge, edge - out * h), x + contacts[-1] + 0.15, max(edge, edge - out * h))


def stub(x, y_start, y_track):
    """Metal1 from a terminal to its track, with a via onto the track."""
    shape(METAL1, x - 0.08, y_start, x + 0.08, y_track)
    shape(METAL1, x - 0.105, y_track - 0.145, x + 0.105, y_track + 0.145)
    shape(VIA1, x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)


def via1(x, y):
    shape(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    shape(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# bands, top to bottom
print("inuwel_sensor: placing inuwel_ro_p, inuwel_ro_n and the supply band")
ring_p, limiters_p = ring_columns("p")
ring_n, limiters_n = ring_columns("n")
# Take inuwel_ro_p's vss rail out of the channel to below its nMOS row, which shortens the channel
# that every stage's drain strap and gate line cross. Its node capacitance sets its frequency.
bands = [Band("ro_p", ring_p, limiters_p, "above", rail_below="vss"), Band("ro_n", ring_n, limiters_n, "below"),
         Band("supply", SUPPLY)]

# limiter rails
# Each limiter row has a rail for its far net over the stacks' tail straps and one over its poly
# bar, each joined to its channel by a Metal3 riser beyond the row's right end.
risers = {}
for band in bands:
    if not band.limiters:
        continue
    band.gate_net, band.far_net = ("vss", "vring") if band.side == "above" else ("vring", "vss")
    band.row_start = band.limiters[0][2] - LIMITER_PITCH
    band.row_end = band.limiters[-1][2] + 2 * LIMITER_PITCH
    band.rail_x = {band.far_net: math.ceil(band.row_end) + 1.0, band.gate_net: math.ceil(band.row_end) + 2.0}
    for net, x in band.rail_x.items():
        band.vias.setdefault(net, []).append(x)
        risers[f"{band.name}_{net}"] = (x, (bands.index(band), bands.index(band)))
    band.width = max(band.width, band.rail_x[band.gate_net] + 1.0)

# risers
# Join each net's tracks in different bands by one Metal3 riser, in the first free slot nearest
# to where the tracks overlap.
for net in sorted({net for band in bands for net in band.vias}):
    present = [i for i, band in enumerate(bands) if net in band.vias]
    if len(present) < 2:
        continue
    spans = [(min(bands[i].vias[net]), max(bands[i].vias[net])) for i in present]
    low, high = max(s[0] for s in spans), min(s[1] for s in spans)
    want = (low + high) / 2 if low <= high else sum(s[0] + s[1] for s in spans) / 2 / len(spans)
    # Keep the ring outputs' risers at the left edge, where their tracks leave the block.
    if net in ("ro_n", "ro_p"):
        want = RISER_PITCH
    reach = (present[0], present[-1])
    for step in range(400):
        slot = round((round(want / RISER_PITCH) + (step + 1) // 2 * (1 if step % 2 else -1)) * RISER_PITCH, 3)
        if slot > 0.5 and not any(abs(x - slot) < 0.01 and r[0] <= reach[1] and reach[0] <= r[1] for x, r in risers.values()):
            break
    risers[net] = (slot, reach)
    for i in range(reach[0], reach[1] + 1):
        if net in bands[i].vias:
            bands[i].vias[net].append(slot)

# Run each ring output's track out to the block's left edge.
for band in bands:
    for net in ("ro_n", "ro_p"):
        if net in band.vias and band.name != "supply":
            band.vias[net].append(0.2)

# channel tracks
# Give vring and vdd wide rows next to the pMOS row and vss one next to the nMOS row. Rank the
# other nets so that a pMOS stub always meets its track above the nMOS stub below it, then pack
# each rank's nets into rows, left edge first.
for band in bands:
    # Keep every track at least 0.6 um long for the Metal2 area rule.
    spans = sorted((min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45), net) for net, xs in band.vias.items())
    wide_top = [net for net in ("vring", "vdd") if net in band.vias]
    rank = {net: 0 for _, _, net in spans if net not in WIDE}
    for _ in range(len(rank) + 1):
        raised = [(upper, lower) for upper, lower in band.above if upper in rank and rank.get(lower, 99) <= rank[upper]]
        for upper, lower in raised:
            rank[lower] = rank[upper] + 1
        if not raised:
            break
    level_of = {net: i for i, net in enumerate(wide_top)} | {net: 10 + r for net, r in rank.items()} | {"vss": 999}
    for upper, lower in band.above:
        if band.rail_below not in (upper, lower) and level_of[upper] >= level_of[lower]:
            raise RuntimeError(f"{band.name}: a column needs {upper} above {lower} in its channel")
    rows = [[WIDE[net], [(x0, x1, net)]] for net in wide_top for x0, x1, name in spans if name == net]
    for level in sorted(set(rank.values())):
        packed = []
        for x0, x1, net in spans:
            if rank.get(net) != level:
                continue
            for row in packed:
                if row[1][-1][1] + TRACK_END_GAP <= x0:
                    row[1].append((x0, x1, net))
                    break
            else:
                packed.append([TRACK, [(x0, x1, net)]])
        rows += packed
    band.track_rows = rows + [[WIDE[net], [(x0, x1, net)]] for x0, x1, net in spans if net == "vss" != band.rail_below]
    band.rail_span = [(x0, x1) for x0, x1, net in spans if net == band.rail_below]

y = 0.0
for band in bands:
    devices = [part for _, entry in band.columns for part in parts(entry)]
    wp = max([height(d) if d[1] == "p" else 0 for d in devices if len(d) == 9] + [1.0 * any(d[0] == "ntap" for d in devices)])
    wn = max([height(d) if d[1] == "n" else 0 for d in devices if len(d) == 9] + [1.0 * any(d[0] == "ptap" for d in devices)])
    if band.side == "above":
        y -= LIMITER_ROOM
    band.edge_p = y - 0.8 - wp
    band.tracks = {}
    track_y = band.edge_p - 1.0
    for width, members in band.track_rows:
        track_y -= width / 2
        for x0, x1, net in members:
            band.tracks[net] = (round(track_y, 3), width, x0, x1)
        track_y -= width / 2 + TRACK_GAP
    band.edge_n = track_y + TRACK_GAP - 1.0
    band.outer = {"above": band.edge_p + wp, "below": band.edge_n - wn}.get(band.side)
    y = round(band.edge_n - wn - 1.2, 3)
    if band.rail_below:
        (x0, x1), = band.rail_span
        band.tracks[band.rail_below] = (round(band.edge_n - wn - 0.7, 3), WIDE[band.rail_below], x0, x1)
        y -= 1.0
    if band.side == "below":
        y -= LIMITER_ROOM

# devices, taps and wells
# Bridge the pSD gap between neighbouring pMOS, because the kit's PCells leave less than pSD.b
# between short devices in adjacent columns.
print("inuwel_sensor: drawing the devices and wells")
for band in bands:
    wells, implant = [], None
    for x, entry in band.columns:
        if entry[0] == "gap":
            wells.append((None, None))
        for part in parts(entry):
            if len(part) == 9:
                box = draw_device(part, x, band.edge_p if part[1] == "p" else band.edge_n, not shared(entry))
                if part[1] == "p":
                    wells.append((part[7], box))
                    if implant and box[0] - 0.18 - implant[0] < 0.31:
                        shape(PSD, implant[0], band.edge_p - 0.3, box[0] - 0.18, min(implant[1], box[3]) + 0.3)
                    implant = (box[2] + 0.18, box[3])
            elif part[0] == "ntap":
                place(pcell("ntap1", w=1, l=1), x, band.edge_p)
                wells.append((part[1], (x, band.edge_p, x + 1, band.edge_p + 1)))
            else:
                place(pcell("ptap1", w=1, l=1), x, band.edge_n - 1)
    islands = []
    for net, box in wells:
        if islands and net == islands[-1][0] and box:
            islands[-1][1].append(box)
        else:
            islands.append((net, [box] if box else []))
    for net, boxes in islands:
        if boxes:
            shape(NWELL, min(b[0] for b in boxes) - 0.5, min(b[1] for b in boxes) - 0.5,
                  max(b[2] for b in boxes) + 0.5, max(b[3] for b in boxes) + 0.5)


# limiter rows
def limiter_frame(w):
    device = mos("", "", w, 0.13, "", "", "", "", 4)
    contacts, poly, pitch, _, _ = device_frame(device)
    return contacts, poly, pitch


def draw_limiter_row(band):
    """Stacks at LIMITER_PITCH along the row, measured outward from the switch row: the head strap at
    0.5 to 0.7 um, the four actives from 0.97 um at a pitch of 0.9 um with a strap in each gap, the
    tail strap at 4.22 to 4.42 um and the poly bar at 4.72 to 5.08 um. The side of each device that
    faces its neighbour meets the strap between them."""
    kind = "p" if band.side == "above" else "n"
    sign = 1 if band.side == "above" else -1
    at = lambda u: band.outer + sign * u
    stacks = [(band.row_start, band.limiters[0][1], None)]
    stacks += [(x, w, prefix) for prefix, w, x in band.limiters]
    stacks.append((band.row_end - LIMITER_PITCH, band.limiters[-1][1], None))
    active = [0.97 + i * 0.9 for i in range(4)]
    straps = [0.6, *[u + 0.6 for u in active[:3]], 4.32]

    bar = []
    for x, w, prefix in stacks:
        for u in active:
            place(transistor(kind, w, 0.13, 4), x, min(at(u), at(u + 0.3)))
        contacts, poly, pitch = limiter_frame(w)
        for i in range(4):
            shape(POLY, x + poly + i * pitch, at(1.0), x + poly + i * pitch + 0.13, at(4.8))
        bar.append(x + contacts[2])

        # Tie a dummy's every terminal to the poly bar.
        if prefix is None:
            for xc in contacts:
                shape(METAL1, x + xc - 0.08, at(active[0] + 0.1), x + xc + 0.08, at(straps[-1]))
            shape(METAL1, x + contacts[0] - 0.08, at(straps[-1] - 0.1), x + contacts[-1] + 0.08, at(straps[-1] + 0.1))
            shape(METAL1, x + contacts[2] - 0.08, at(straps[-1]), x + contacts[2] + 0.08, at(4.9))
            continue

        # Run ends and middles to the straps on either side, alternately.
        for k, u in enumerate(active):
            for j, xc in enumerate(contacts):
                inward = (j % 2 == 0) == (k % 2 == 0)
                end = straps[k] if inward else straps[k + 1]
                shape(METAL1, x + xc - 0.08, at(u + 0.15), x + xc + 0.08, at(end))
        for k, u in enumerate(straps):
            chosen = contacts[0::2] if k % 2 == 0 else contacts[1::2]
            shape(METAL1, x + chosen[0] - 0.08, at(u - 0.1), x + chosen[-1] + 0.08, at(u + 0.1))

        # Join the tail strap to the far net's rail.
        shape(METAL1, x + contacts[2] - 0.145, at(straps[-1] - 0.145), x + contacts[2] + 0.145, at(straps[-1] + 0.145))
        via1(x + contacts[2], at(straps[-1]))
    shape(METAL2, band.row_start, at(4.17), band.rail_x[band.far_net] + 0.2, at(4.47))

    # Join the poly bar to its rail at every stack.
    shape(POLY, band.row_start + 0.2, at(4.72), band.row_end - 0.2, at(5.08))
    for xc in bar:
        shape(CONT, xc - 0.08, at(4.82), xc + 0.08, at(4.98))
        shape(METAL1, xc - 0.15, at(4.74), xc + 0.15, at(5.06))
        via1(xc, at(4.9))
    shape(METAL2, band.row_start, at(4.72), band.rail_x[band.gate_net] + 0.2, at(5.08))

    # Run each rail's riser to its channel track.
    for net, u in ((band.far_net, 4.32), (band.gate_net, 4.9)):
        x, track_y = band.rail_x[net], band.tracks[net][0]
        shape(METAL3, x - TRACK / 2, min(track_y, at(u)) - 0.145, x + TRACK / 2, max(track_y, at(u)) + 0.145)
        via2(x, track_y)
        via2(x, at(u))

    # Cover the row with one implant and, for pMOS, one well on vring.
    low, high = sorted((at(active[0]), at(active[-1] + 0.3)))
    if kind == "p":
        shape(PSD, band.row_start - 0.3, low - 0.3, band.row_end + 0.3, high + 0.3)
        shape(NWELL, band.row_start - 0.6, band.outer, band.row_end + 0.6, at(LIMITER_ROOM - 0.3))
    return len(stacks)


print("inuwel_sensor: drawing the limiter rows")
for band in bands:
    if band.limiters:
        count = draw_limiter_row(band)
        print(f"inuwel_sensor: {band.name} limiter row, {count} stacks of which 2 dummies")

# wiring
print("inuwel_sensor: wiring the channels and risers")
for band in bands:
    for x, net, row, offset in band.terminals:
        if row == "strap":
            track_y = band.tracks[net][0]
            shape(METAL1, x - 0.08, band.edge_p + 0.1, x + 0.08, band.edge_n - 0.1)
            shape(METAL1, x - 0.105, track_y - 0.145, x + 0.105, track_y + 0.145)
            via1(x, track_y)
        elif row == "gate":
            track_y, (poly_x, l) = band.tracks[net][0], offset
            shape(POLY, poly_x, band.edge_p, poly_x + l, band.edge_n)
            shape(POLY, x - 0.15, track_y - 0.15, poly_x + l, track_y + 0.15)
            shape(CONT, x - 0.08, track_y - 0.08, x + 0.08, track_y + 0.08)
            shape(METAL1, x - 0.145, track_y - 0.16, x + 0.145, track_y + 0.16)
            via1(x, track_y)
        elif row == "below":
            stub(x, band.edge_n - 0.1, band.tracks[net][0])
        elif row.startswith("out"):
            device_edge = band.edge_p + 0.1 if row == "outp" else band.edge_n - 0.1
            near_strap = band.outer + (0.6 if band.side == "above" else -0.6)
            shape(METAL1, x - 0.08, device_edge, x + 0.08, near_strap)
        else:
            start = {"p": band.edge_p, "n": band.edge_n}[row]
            stub(x, start + offset, band.tracks[net][0])
    for net, (track_y, width, x0, x1) in band.tracks.items():
        shape(METAL2, x0, track_y - width / 2, x1, track_y + width / 2)

for net, (x, (first, last)) in risers.items():
    if first == last:
        continue
    top_y, bottom_y = bands[first].tracks[net][0], bands[last].tracks[net][0]
    shape(METAL3, x - TRACK / 2, top_y + 0.145, x + TRACK / 2, bottom_y - 0.145)
    for band in bands[first:last + 1]:
        if net in band.tracks:
            via2(x, band.tracks[net][0])

# port labels
for port in PORTS:
    band = next(band for band in bands if port in band.tracks)
    track_y, width, x0, x1 = band.tracks[port]
    shape(METAL2_PIN, x0, track_y - width / 2, x0 + 0.4, track_y + width / 2)
    top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText(port, x0 + 0.2, track_y))

box = top.dbbox()
print(f"inuwel_sensor: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
      f"{sum(1 for _ in top.each_inst())} instances")
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"inuwel_sensor: wrote {OUTPUT}")
