# Word-line driver layout

import math
import os

import pya

OUTPUT = globals().get("output", "build/layout/inuwel_driver.gds")

# kit layers
POLY, CONT, METAL1, VIA1, METAL2 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL, PSD = (29, 0), (30, 0), (31, 0), (14, 0)
METAL2_PIN, METAL2_LABEL = (10, 2), (10, 25)

PORTS = ["sel", "wid0", "wid1", "wid2", "wid3", "wl", "vdd", "vsm", "vss"]
TRACK = 0.26
WIDE = {"wl": 0.6, "vsm": 0.6, "vdd": 0.6, "vss": 0.6}
TRACK_GAP = 0.5
RISER_PITCH = 1.0

# unit row, left to right
# Leg 0's twins sit side by side at the centre (positions 14 and 15), which is the nearest to a
# shared centroid that a single row allows. Every other leg's twins are mirrored about the centre.
# Change a source to the other rail, or a drain to False, to plant a fault in one unit.
UNITS = [
    # twin    source  drain     position
    ("vsm3", "vsm", True),    # 0
    ("vdd3", "vdd", True),    # 1
    ("vsm2", "vsm", True),    # 2
    ("vdd2", "vdd", True),    # 3
    ("vdd3", "vdd", True),    # 4
    ("vsm3", "vsm", True),    # 5
    ("vdd1", "vdd", True),    # 6
    ("vsm1", "vsm", True),    # 7
    ("vsm3", "vsm", True),    # 8
    ("vdd3", "vdd", True),    # 9
    ("vdd2", "vdd", True),    # 10
    ("vsm2", "vsm", True),    # 11
    ("vdd3", "vdd", True),    # 12
    ("vsm3", "vsm", True),    # 13
    ("vdd0", "vdd", True),    # 14
    ("vsm0", "vsm", True),    # 15
    ("vsm3", "vsm", True),    # 16
    ("vdd3", "vdd", True),    # 17
    ("vsm2", "vsm", True),    # 18
    ("vdd2", "vdd", True),    # 19
    ("vdd3", "vdd", True),    # 20
    ("vsm3", "vsm", True),    # 21
    ("vsm1", "vsm", True),    # 22
    ("vdd1", "vdd", True),    # 23
    ("vsm3", "vsm", True),    # 24
    ("vdd3", "vdd", True),    # 25
    ("vdd2", "vdd", True),    # 26
    ("vsm2", "vsm", True),    # 27
    ("vdd3", "vdd", True),    # 28
    ("vsm3", "vsm", True),    # 29
]
UNIT_W, UNIT_L = 0.5, 0.6


# device rows
# A device is (name, type, w, l, drain, gate, source, bulk) in um. A column holds one device, a
# pMOS over an nMOS of the same l, taps, a gap or a strap. Every terminal drops to the channel
# between the pMOS and nMOS rows of its band.
def unit_row():
    """The units' sources rise to the vdd track and the well strip above the row, so that only wl
    and the gates share the channel below it. Each dummy's gate and drain reach the strip through
    the strap beside it."""
    row = [("strap", "tie_left"), ("dummy_left", "p", UNIT_W, UNIT_L, "tie_left", "tie_left", "vsm", "vsm")]
    for position, (twin, source, drain) in enumerate(UNITS):
        row.append((f"u{position}_{twin}", "p", UNIT_W, UNIT_L, "wl" if drain else None, f"gate_{twin}", source, "vsm"))
    return row + [("dummy_right", "p", UNIT_W, UNIT_L, "tie_right", "tie_right", "vsm", "vsm"), ("strap", "tie_right")]


def nand(twin, leg, wn, wp):
    """The VSM twins' pMOS on sel_vsm is three times the enable pMOS, in two halves where it would pass 2 um."""
    gate, enable, middle = f"gate_{twin}{leg}", f"en_{twin}{leg}", f"mid_{twin}{leg}"
    wb = 3 * wp if twin == "vsm" else wp
    halves = 2 if wb > 2 else 1
    columns = [((f"mp_{twin}{leg}a", "p", wp, 0.13, gate, enable, "vsm", "vsm"),
                (f"mn_{twin}{leg}a", "n", wn, 0.13, gate, enable, middle, "vss")),
               ((f"mp_{twin}{leg}b", "p", wb / halves, 0.13, gate, "sel_vsm", "vsm", "vsm"),
                (f"mn_{twin}{leg}b", "n", wn, 0.13, middle, "sel_vsm", "vss", "vss"))]
    return columns + [(f"mp_{twin}{leg}b{k}", "p", wb / halves, 0.13, gate, "sel_vsm", "vsm", "vsm") for k in range(1, halves)]


def leg_enables(leg, wn, wp):
    return nand("vsm", leg, wn, wp) + nand("vdd", leg, wn, wp)


# The select buffer is a NOR2 of sel_latchb and pd_gate, its 6 um devices in 3 um fingers, so that the band grows
# by 1 um over its 2 um NAND2 devices rather than 4 um. 2 um fingers widened the band, and their longer tracks
# slowed the deselect more than the shorter risers sped it (doc/notes/driver.rst).
LOGIC = [("taps", "vsm"),
         *[((f"mp_selfast{k}", "p", 3, 0.13, "selp", "pd_gate", "vsm", "vsm"),
            (f"mn_selfast{k}", "n", 3, 0.13, "sel_vsm", "pd_gate", "vss", "vss")) for k in range(2)],
         (("mp_sel0", "p", 3, 0.13, "sel_vsm", "sel_latchb", "selp", "vsm"),
          ("mn_sel", "n", 1, 0.13, "sel_vsm", "sel_latchb", "vss", "vss")),
         ("mp_sel1", "p", 3, 0.13, "sel_vsm", "sel_latchb", "selp", "vsm"),
         *leg_enables(0, 0.5, 0.3), *leg_enables(1, 0.5, 0.3), ("taps", "vsm"),
         *leg_enables(2, 1, 0.6), *leg_enables(3, 2, 1.2), ("taps", "vsm")]

# level shifters: input, output, inverted output
SHIFTERS = [("sel", "sel_latch", "sel_latchb"), ("wid0", "en_vsm0", "en_vdd0"), ("wid1", "en_vsm1", "en_vdd1"),
            ("wid2", "en_vsm2", "en_vdd2"), ("wid3", "en_vsm3", "en_vdd3")]


def shifter_input(port, out, outb):
    return [((f"mp1_{port}", "p", 1, 0.13, f"inb_{port}", port, "vdd", "vdd"),
             (f"mn1_{port}", "n", 0.5, 0.13, f"inb_{port}", port, "vss", "vss"))]


def shifter_latch(port, out, outb):
    return [((f"mp2_{port}", "p", 0.3, 0.13, outb, out, "vsm", "vsm"),
             (f"mn2_{port}", "n", 1, 0.13, outb, port, "vss", "vss")),
            ((f"mp3_{port}", "p", 0.3, 0.13, out, outb, "vsm", "vsm"),
             (f"mn3_{port}", "n", 1, 0.13, out, f"inb_{port}", "vss", "vss"))]


# Put the input inverters' VDD well between the latches, behind a 3 um gap on each side, because
# wells of two nets need 1.8 um of substrate between them.
SHIFTER_ROW = [("taps", "vsm"), *[column for shifter in SHIFTERS[:2] for column in shifter_latch(*shifter)],
               ("gap", 3.0), ("taps", "vdd"), *[column for shifter in SHIFTERS for column in shifter_input(*shifter)],
               (("mp_pdinv", "p", 4, 0.13, "pd_gate", "sel", "vdd", "vdd"), ("mn_pdinv", "n", 2, 0.13, "pd_gate", "sel", "vss", "vss")),
               ("gap", 3.0), ("taps", "vsm"), *[column for shifter in SHIFTERS[2:] for column in shifter_latch(*shifter)],
               ("taps", "vsm")]

# power-up protection
# These are the schematic's clamp, pull-down and detector groups. Edit them here alone: the band
# sits below the unit row and has free room on its right.
POWER_UP = [("taps", "vsm"),
            # VSM twin gate clamps
            ("mp_vsmclamp0", "p", 0.5, 0.3, "gate_vsm0", "vdd", "vsm", "vsm"),
            ("mp_vsmclamp1", "p", 0.5, 0.3, "gate_vsm1", "vdd", "vsm", "vsm"),
            ("mp_vsmclamp2", "p", 0.5, 0.3, "gate_vsm2", "vdd", "vsm", "vsm"),
            ("mp_vsmclamp3", "p", 0.5, 0.3, "gate_vsm3", "vdd", "vsm", "vsm"),
            # VDD twin gate clamps
            ("mp_vddclamp0", "p", 3, 0.13, "gate_vdd0", "vsm", "vdd", "vsm"),
            ("mp_vddclamp1", "p", 3, 0.13, "gate_vdd1", "vsm", "vdd", "vsm"),
            ("mp_vddclamp2", "p", 3, 0.13, "gate_vdd2", "vsm", "vdd", "vsm"),
            ("mp_vddclamp3", "p", 3, 0.13, "gate_vdd3", "vsm", "vdd", "vsm"),
            # VDD-loss detector on VSM
            (("mp_det", "p", 1, 0.6, "det", "vdd", "vsm", "vsm"), ("mn_det", "n", 1, 0.6, "det", "vdd", "vss", "vss")),
            ("mp_boot1", "p", 4, 4, "vsm", "det", "vsm", "vsm"),
            ("mp_boot2", "p", 4, 4, "vsm", "det", "vsm", "vsm"),
            ("mn_force", "n", 1, 0.13, "sel_latch", "det", "vss", "vss"),
            ("mn_hold", "n", 1, 2, "wl", "det", "vss", "vss"),
            ("taps", "vsm"),
            # pull-down from VDD logic; its inverter sits with the shifters' input inverters
            ("mn_pd0", "n", 2, 0.13, "wl", "pd_gate", "vss", "vss"), ("mn_pd1", "n", 2, 0.13, "wl", "pd_gate", "vss", "vss")]


# column geometry
def device_frame(l):
    """Source, drain and gate contact x, and the right edge, of a device whose active starts at 0."""
    source, drain = 0.15, 0.53 + l
    # Take the gate contact out beside the drain when the gate is too short to hold it.
    gate = 0.34 + l / 2 if l >= 0.5 else drain + 0.42
    return source, drain, gate, max(0.68 + l, gate + 0.15)


def parts(entry):
    """The devices and taps of a column."""
    if len(entry) == 8:
        return [entry]
    if entry[0] == "taps":
        return [("ntap", entry[1]), ("ptap", "vss")]
    if entry[0] in ("ntap", "ptap"):
        return [entry]
    if entry[0] in ("gap", "strap"):
        return []
    if entry[0][3] != entry[1][3]:
        raise ValueError(f"{entry[0][0]} and {entry[1][0]} share a column but differ in l")
    return list(entry)


def row_of(part):
    return "p" if part[0] == "ntap" or len(part) == 8 and part[1] == "p" else "n"


def advance(entry):
    if entry[0] == "gap":
        return entry[1]
    widths = [1.5 if len(part) == 2 else math.ceil((device_frame(part[3])[3] + 0.45) / 0.1 - 1e-6) * 0.1
              for part in parts(entry)]
    return max(widths, default=1.0)


class Band:
    def __init__(self, name, entries, strip=None):
        self.name, self.strip = name, strip
        self.columns, x = [], 0.0
        for entry in entries:
            self.columns.append((round(x, 3), entry))
            x += advance(entry)
        self.width = round(x, 3)
        # terminals: (x, net, row, offset from the row's channel edge)
        self.terminals, self.above = [], set()
        for x, entry in self.columns:
            column = {}
            for part in parts(entry):
                row, inward = row_of(part), 1 if row_of(part) == "p" else -1
                if len(part) == 8:
                    xs, xd, xg, _ = device_frame(part[3])
                    found = ((xs, part[6], 0.1, strip), (xd, part[4], 0.1, None), (xg, part[5], -0.32, None))
                else:
                    found = ((0.5, part[1], 0.5, None),)
                for at, net, offset, rises in found:
                    if net and rises:
                        self.terminals.append((round(x + at, 3), net, "up", -0.1))
                    elif net:
                        self.terminals.append((round(x + at, 3), net, row, offset * inward))
                        column.setdefault(at, {})[row] = net
            # A pMOS stub and an nMOS stub at one x must meet tracks in that order.
            for nets in column.values():
                if len(nets) == 2 and nets["p"] != nets["n"]:
                    self.above.add((nets["p"], nets["n"]))
            if entry[0] == "strap":
                self.terminals.append((x + 0.5, entry[1], "strip", 0))
        self.vias, self.up = {}, {}
        for x, net, row, _ in self.terminals:
            (self.up if row == "up" else self.vias).setdefault(net, []).append(x)
        assert not set(self.up) & set(self.vias) and len(set(self.up) - {strip}) <= 1


# layout
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("inuwel_driver")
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


def draw_device(device, x, edge):
    """Draw a device whose active meets the channel side at y = edge, with its gate contact."""
    name, kind, w, l, *_ = device
    if kind == "p":
        place(pcell("pmos", w=w, l=l, ng="1"), x, edge + w, mirror=True)
    else:
        place(pcell("nmos", w=w, l=l, ng="1"), x, edge - w)
    _, _, xg, _ = device_frame(l)
    out = -1 if kind == "p" else 1
    shape(POLY, x + 0.34, edge, x + 0.34 + l, edge + out * 0.6)
    shape(POLY, x + 0.34, edge + out * 0.3, x + xg + 0.15, edge + out * 0.6)
    shape(CONT, x + xg - 0.08, edge + out * 0.37, x + xg + 0.08, edge + out * 0.53)
    return (x, min(edge, edge - out * w), x + 0.68 + l, max(edge, edge - out * w))


def stub(x, y_start, y_track):
    """Metal1 from a terminal to its track, with a via onto the track."""
    shape(METAL1, x - 0.08, y_start, x + 0.08, y_track)
    shape(METAL1, x - 0.105, y_track - 0.145, x + 0.105, y_track + 0.145)
    shape(VIA1, x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)


def via2(x, y):
    shape(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# bands, top to bottom
print("inuwel_driver: placing the unit row, the power-up band, the logic and the level shifters")
bands = [Band("units", unit_row(), strip="vsm"), Band("power_up", POWER_UP), Band("logic", LOGIC),
         Band("shifters", SHIFTER_ROW)]
block_width = max(band.width for band in bands)
for band in bands:
    band.x = round((block_width - band.width) / 2, 1) if band.name == "units" else 0.0
    band.vias = {net: [round(band.x + x, 3) for x in xs] for net, xs in band.vias.items()}
    band.up = {net: [round(band.x + x, 3) for x in xs] for net, xs in band.up.items()}

# wl shield
# Run a vss track between wl and the gate tracks below the unit row, because the VSM twins' gates
# follow VSM while VDD is off and their tracks would couple the ramp into wl.
bands[0].vias["vss"] = [min(bands[0].vias["wl"]), max(bands[0].vias["wl"])]

# risers
# Join each net's tracks in different bands by one Metal3 riser, in the first free slot nearest
# to where the tracks overlap.
risers = {}
for net in sorted({net for band in bands for net in [*band.vias, *band.up]}):
    present = [i for i, band in enumerate(bands) if net in band.vias or net in band.up]
    if len(present) < 2:
        continue
    spans = [(min((bands[i].vias | bands[i].up)[net]), max((bands[i].vias | bands[i].up)[net])) for i in present]
    low, high = max(s[0] for s in spans), min(s[1] for s in spans)
    want = (low + high) / 2 if low <= high else sum(s[0] + s[1] for s in spans) / 2 / len(spans)
    reach = (present[0], present[-1])
    for step in range(400):
        slot = round((round(want / RISER_PITCH) + (step + 1) // 2 * (1 if step % 2 else -1)) * RISER_PITCH, 3)
        if slot > 0.5 and not any(abs(x - slot) < 0.01 and r[0] <= reach[1] and reach[0] <= r[1] for x, r in risers.values()):
            break
    risers[net] = (slot, reach)
    for i in range(reach[0], reach[1] + 1):
        for found in (bands[i].vias, bands[i].up):
            if net in found:
                found[net].append(slot)

# channel tracks
# Give wl, vsm and vdd wide rows next to the pMOS row and vss one next to the nMOS row. Rank the
# other nets so that a pMOS stub always meets its track above the nMOS stub below it, then pack
# each rank's nets into rows, left edge first.
for band in bands:
    # Give each track at least 0.6 um, so that a net with two near terminals meets the Metal2 area rule (M2.d).
    spans = sorted((min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4), net) for net, xs in band.vias.items())
    wide_top = [net for net in ("wl", "vsm", "vdd") if net in band.vias]
    rank = {net: 0 for _, _, net in spans if net not in WIDE}
    for _ in range(len(rank) + 1):
        raised = [(upper, lower) for upper, lower in band.above if upper in rank and rank.get(lower, 99) <= rank[upper]]
        for upper, lower in raised:
            rank[lower] = rank[upper] + 1
        if not raised:
            break
    height = {net: i for i, net in enumerate(wide_top)} | {net: 10 + r for net, r in rank.items()} | {"vss": 999}
    for upper, lower in band.above:
        if height[upper] >= height[lower]:
            raise RuntimeError(f"{band.name}: a column needs {upper} above {lower} in its channel")
    rows = [[WIDE[net], [(x0, x1, net)]] for net in wide_top for x0, x1, name in spans if name == net]
    for level in sorted(set(rank.values())):
        packed = []
        for x0, x1, net in spans:
            if rank.get(net) != level:
                continue
            for row in packed:
                if row[1][-1][1] + 0.4 <= x0:
                    row[1].append((x0, x1, net))
                    break
            else:
                packed.append([TRACK, [(x0, x1, net)]])
        rows += packed
    vss = [[WIDE[net], [(x0, x1, net)]] for x0, x1, net in spans if net == "vss"]
    band.track_rows = rows[:1] + vss + rows[1:] if band.name == "units" else rows + vss

y = 0.0
for band in bands:
    devices = [part for _, entry in band.columns for part in parts(entry)]
    wp = max([d[2] for d in devices if len(d) == 8 and d[1] == "p"] + [1.0 * any(d[0] == "ntap" for d in devices)])
    wn = max([d[2] for d in devices if len(d) == 8 and d[1] == "n"] + [1.0 * any(d[0] == "ptap" for d in devices)])
    band.edge_p = y - 2.6 - wp if band.strip else y - 0.8 - wp
    band.strip_y = (y - 1.0, y)
    band.tracks = {}
    for net, xs in band.up.items():
        if net == band.strip:
            band.tracks[net] = (y - 0.5, WIDE[net], band.x + 0.1, band.x + band.width - 0.1)
        else:
            band.tracks[net] = (round(band.edge_p + wp + 0.8, 3), WIDE[net], min(xs) - 0.2, max(xs) + 0.2)
    track_y = band.edge_p - 1.0
    for width, members in band.track_rows:
        track_y -= width / 2
        for x0, x1, net in members:
            band.tracks[net] = (round(track_y, 3), width, x0, x1)
        track_y -= width / 2 + TRACK_GAP
    band.edge_n = track_y + TRACK_GAP - 1.0
    y = round(band.edge_n - wn - 1.2, 3) if wn else round(track_y - 0.7, 3)

# devices, taps and wells
# Bridge the pSD gap between neighbouring pMOS, because the kit's PCells leave only 0.16 um where
# a long gate holds its contact in its middle (pSD.b).
print("inuwel_driver: drawing the devices and wells")
for band in bands:
    wells, implant = [], None
    for x, entry in band.columns:
        x += band.x
        if entry[0] == "gap":
            wells.append((None, None))
        for part in parts(entry):
            if len(part) == 8:
                box = draw_device(part, x, band.edge_p if part[1] == "p" else band.edge_n)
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
    if band.strip:
        place(pcell("ntap1", w=band.width, l=1), band.x, band.strip_y[0])
        wells = [(band.strip, (band.x, band.strip_y[0], band.x + band.width, band.strip_y[1]))] + wells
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

# wiring
print("inuwel_driver: wiring the channels and risers")
for band in bands:
    for x, net, row, offset in band.terminals:
        start = {"p": band.edge_p, "n": band.edge_n, "strip": band.strip_y[0] + 0.5, "up": band.edge_p + UNIT_W}[row]
        if row == "up" and net == band.strip:
            shape(METAL1, band.x + x - 0.08, start + offset, band.x + x + 0.08, band.strip_y[0] + 0.5)
        else:
            stub(band.x + x, start + offset, band.tracks[net][0])
    for net, (track_y, width, x0, x1) in band.tracks.items():
        shape(METAL2, x0, track_y - width / 2, x1, track_y + width / 2)
    if band.strip:
        for i in range(int(band.width / 2)):
            via_x = band.x + 1.0 + 2 * i
            shape(VIA1, via_x - 0.095, band.strip_y[0] + 0.405, via_x + 0.095, band.strip_y[0] + 0.595)

for net, (x, (first, last)) in risers.items():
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
print(f"inuwel_driver: {box.width():.2f} x {box.height():.2f} um, {sum(1 for _ in top.each_inst())} instances")
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"inuwel_driver: wrote {OUTPUT}")
