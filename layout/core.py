"""The drawn core of rovcco (OTA, CMFB, V-I pair): klayout.db writes build/gds/core.gds.

Devices come from a few small functions (MOS finger rows, poly resistor segments, MIM plates), placed and wired
by hand-written coordinates; every net runs on its own met2 track. Matching as the architecture gives it
(section Drawn core): the input pair interdigitated with end dummies, the V-I pair a cross-quad of four wells,
loads with the CMFB diode interdigitated, resistor pairs interleaved, capacitor pairs mirrored.
"""
import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "m2label": (69, 5),
}
MERGED = ("psdm", "nsdm", "nwell", "lvtn", "rpm", "npc")    # drawn as merged regions at the end
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
regions = {name: db.Region() for name in MERGED}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if layer in regions:
        regions[layer].insert(box.to_itype(layout.dbu))
    else:
        core.shapes(index[layer]).insert(box)
    return box


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def region(boxes):
    return db.Region([box.to_itype(layout.dbu) for box in boxes])


def cuts(layer, x1, y1, x2, y2, pitch):
    """A line of 0.17 um cuts along the longer side of a box."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    along_x = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.17) / pitch) + 1
    for k in range(count):
        offset = (k - (count - 1) / 2) * pitch
        if along_x:
            square(layer, (x1 + x2) / 2 + offset, (y1 + y2) / 2, 0.17)
        else:
            square(layer, (x1 + x2) / 2, (y1 + y2) / 2 + offset, 0.17)


# CHANNEL
# Every net runs on its own horizontal met2 track; devices above and below reach it by met3 drops.
# The CMFB sense node VCMS runs between the two supply tracks, away from the Miller nodes.
PORTS = ["VDDA", "VSS", "INP", "INN", "OUTP", "OUTN", "SP", "SN", "ICP", "ICN", "VCM", "VBP", "VCMFB", "VLG"]
NETS = ["VDDA", "VCMS", "VSS"] + PORTS[2:] + ["CS", "ST", "A1", "A2", "SK1", "SK2", "SL1", "SL2", "SOP", "SON",
                                            "ZP", "ZN", "CT", "STC", "E1", "E2", "DR", "SD", "SDR"]
PITCH = 0.8
track_y = {net: 0.5 + PITCH * k for k, net in enumerate(NETS)}
CHANNEL_TOP = 1.0 + PITCH * len(NETS)
track_x = {net: [] for net in NETS}
drops = []


def via_stack(x, y, via1):
    if via1:
        square("via1", x, y, 0.15)
    square("m2", x, y, 0.4)
    square("via2", x, y, 0.2)


def drop(net, x, y, via1=False, pad=True):
    """met3 from a met2 point (met1 with via1; met3 itself without pad) at (x, y) to the net's track."""
    low, high = sorted((y, track_y[net]))
    # drops that meet are refused, not moved aside
    for other, other_x, other_low, other_high in drops:
        if abs(other_x - x) < 0.7 and low < other_high + 0.5 and other_low < high + 0.5:
            raise ValueError(f"drop {net} at x={x:.3f} hits drop {other} at x={other_x:.3f}")
    drops.append((net, x, low, high))
    if pad:
        via_stack(x, y, via1)
    rect("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    square("via2", x, track_y[net], 0.2)
    track_x[net].append(x)


# MOS ROW
SD = 0.5        # source/drain strip between gates
GAP = 0.6       # between diffusion islands
TAP_W = 0.6
TAP_GAP = 0.4


def nets_of(group):
    return (group,) if isinstance(group, str) else group


def mos_row(x0, s, width, length, kind, islands, straps, levels, lift=0.0, gap=GAP):
    """Fingers with W along y, in diffusion islands; ("tap", net) is a body tap.  s=+1 sits above the
    channel: met2 straps below the diffusion, gate straps above it; s=-1 is the mirror below the
    channel.  straps and levels list nets (or tuples of nets side by side) nearest first."""
    strap_u = {net: -(1.0 + PITCH * k) for k, group in enumerate(straps) for net in nets_of(group)}
    level_u = {net: width + 0.6 + PITCH * k for k, group in enumerate(levels) for net in nets_of(group)}
    far = 1.0 + PITCH * (len(straps) - 1) + 0.4
    yd = (CHANNEL_TOP + far + 0.5 if s > 0 else -far - 0.5) + lift

    def y(u):
        return yd + s * u

    strips = {net: [] for net in strap_u}
    gates = {net: [] for net in level_u}
    diffs, taps, channels = [], [], []

    def strip(net, xc):
        cuts("licon", xc, y(0.1), xc, y(width - 0.1), 0.34)
        rect("li", xc - 0.085, y(0.0), xc + 0.085, y(width))
        cuts("mcon", xc, y(0.1), xc, y(width - 0.1), 0.68)
        rect("m1", xc - 0.15, y(strap_u[net] - 0.2), xc + 0.15, y(width - 0.02))
        square("via1", xc, y(strap_u[net]), 0.15)
        strips[net].append(xc)

    x = x0
    for island in islands:
        if island[0] == "tap":
            taps.append(rect("tap", x, y(0), x + TAP_W, y(width)))
            strip(island[1], x + TAP_W / 2)
            x += TAP_W + TAP_GAP
            continue
        start = x
        for k, net in enumerate(island):
            if k % 2 == 0:
                strip(net, x + SD / 2)
                x += SD
                continue
            rect("poly", x, y(-0.2), x + length, y(level_u[net] + 0.25))
            channels.append(db.DBox(x, min(y(0), y(width)), x + length, max(y(0), y(width))))
            xc = x + length / 2
            square("licon", xc, y(level_u[net]), 0.17)
            square("npc", xc, y(level_u[net]), 0.37)
            square("li", xc, y(level_u[net]), 0.33)
            square("mcon", xc, y(level_u[net]), 0.17)
            gates[net].append(xc)
            x += length
        diffs.append(rect("diff", start, y(0), x, y(width)))
        x += gap

    for net, xs in strips.items():
        if xs:
            rect("m2", min(xs) - 0.7, y(strap_u[net] - 0.2), max(xs) + 0.7, y(strap_u[net] + 0.2))
    for net, xs in gates.items():
        if xs:
            rect("m1", min(xs) - 0.3, y(level_u[net] - 0.2), max(xs) + 0.3, y(level_u[net] + 0.2))

    # IMPLANTS AND WELL
    tap_region = region(taps)
    diff_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    regions[diff_implant].insert(db.Region(region(diffs).bbox()).sized(125) - tap_region.sized(200))
    regions[tap_implant].insert(tap_region.sized(200))
    if kind != "n":
        regions["nwell"].insert(db.Region((region(diffs) + tap_region).bbox()).sized(300))
    if kind == "plvt":
        regions["lvtn"].insert(db.Region(region(channels).bbox()).sized(180))
    return {"strips": strips, "gates": gates, "end": x - gap,
            "strap": {net: y(u) for net, u in strap_u.items()},
            "level": {net: y(u) for net, u in level_u.items()}}


def place(net, row, x, gate=False):
    """Drop from a device's strap (or gate strap) to the channel."""
    if gate:
        drop(net, x, row["level"][net], via1=True)
    else:
        drop(net, x, row["strap"][net])


# POLY RESISTORS
HEAD = 2.08
OFFSET = 3.0    # the B chain sits higher, so that each chain's head links pass over the other's bodies
RES_SPACE = 0.55
res_psdm = []


def segment(xc, y1, y2, w):
    rect("poly", xc - w / 2, y1 - HEAD, xc + w / 2, y2 + HEAD)
    rect("polyres", xc - w / 2, y1, xc + w / 2, y2)
    for low, high in ((y2, y2 + 2.0), (y1 - 2.0, y1)):
        rect("licon", xc - 0.095, low, xc + 0.095, high)
        rect("li", xc - w / 2, low - 0.08, xc + w / 2, high + 0.08)
        cuts("mcon", xc, low + 0.09, xc, high - 0.02, 0.36)
        rect("m1", xc - 0.15, low - 0.055, xc + 0.15, high + 0.05)
    return y2 + 1.04, y1 - 1.04


def res_array(x0, y_top, w, body, count, chains):
    """Series chains of equal segments: one chain, or a pair interleaved A B A B with a dummy at each
    end; chains are (first net, last net).  A chain starts at a top head; with an odd count it ends at
    a bottom head, led out sideways on met2 (A to the left, B to the right)."""
    pitch = w + RES_SPACE
    pair = len(chains) == 2
    order = ([None] + [c for k in range(count) for c in (0, 1)] + [None]) if pair else [0] * count
    heads = {c: [] for c in range(len(chains))}
    dummies = []
    polys = []
    for p, c in enumerate(order):
        xc = x0 + p * pitch + w / 2
        lift = OFFSET if pair and (c == 1 or (c is None and p == 0)) else 0.0
        top, bottom = segment(xc, y_top + lift - body, y_top + lift, w)
        polys.append(db.DBox(xc - w / 2, y_top + lift - body - HEAD, xc + w / 2, y_top + lift + HEAD))
        if c is None:
            dummies.append((xc, top))
        else:
            heads[c].append((xc, top, bottom))
    x_end = x0 + len(order) * pitch - RES_SPACE
    for c, (first, last) in enumerate(chains):
        links = heads[c]
        for k in range(len(links) - 1):
            y_link = links[k][2] if k % 2 == 0 else links[k][1]
            rect("m1", links[k][0] - 0.15, y_link - 0.25, links[k + 1][0] + 0.15, y_link + 0.25)
        drop(first, links[0][0], links[0][1], via1=True)
        if count % 2 == 0:
            drop(last, links[-1][0], links[-1][1], via1=True)
        else:
            xc, y_bottom = links[-1][0], links[-1][2]
            side = x0 - 1.5 if c == 0 and pair else x_end + 1.5
            square("via1", xc, y_bottom, 0.15)
            rect("m2", xc, y_bottom - 0.2, side, y_bottom + 0.2)
            rect("m2", xc - 0.2, y_bottom - 0.2, xc + 0.2, y_bottom + 0.2)
            drop(last, side, y_bottom)
    outline = region(polys).bbox()
    regions["rpm"].insert(db.Region(outline.enlarged(460, 200)))
    regions["npc"].insert(db.Region(outline.enlarged(95, 95)))
    res_psdm.append(outline.enlarged(660, 400))
    return dummies, x_end


# MIM CAPACITORS
def mim(x, near, size, top_net, bottom_net, x_top, x_bottom):
    """A MIM square below the channel, its upper edge at near; its bottom plate (met3) and its top
    plate (met4, brought up beside it through via3) rise to the channel at x_bottom and x_top."""
    y = near - size
    rect("capm", x, y, x + size, near)
    rect("m3", x - 0.2, y - 0.2, x + size + 0.2, near + 0.2)
    rect("m4", x + 0.195, y + 0.195, x + size - 0.195, near - 0.195)
    count = int((size - 0.8) / 1.0) + 1
    for i in range(count):
        for j in range(count):
            square("via3", x + 0.4 + i * 1.0, y + 0.4 + j * 1.0, 0.2)
    pad_y = near + 3.0
    rect("m4", x_top - 0.2, near - 1.0, x_top + 0.2, pad_y + 0.2)
    square("via3", x_top, pad_y, 0.2)
    drop(top_net, x_top, pad_y, pad=False)
    drop(bottom_net, x_bottom, near + 0.2, pad=False)


# INPUT PAIR
# ABBA x5 two-finger units on one common source, each ABBA in its own section between CS taps (for
# latch-up) with a dummy gate on CS at both ends
islands = [("tap", "CS")]
for section in range(5):
    fingers = ["CS", "CS", "CS"]
    for unit in "ABBA":
        gate, drain = ("INP", "A1") if unit == "A" else ("INN", "A2")
        fingers += [gate, drain, gate, "CS"]
    islands += [fingers + ["CS", "CS"], ("tap", "CS")]
pair = mos_row(0.0, +1, 20.0, 2.0, "plvt", islands, ["CS", "A1", "A2"], ["INP", "INN", "CS"], gap=TAP_GAP)
place("CS", pair, pair["gates"]["INP"][9])
place("A1", pair, pair["gates"]["INP"][8])
place("A2", pair, pair["gates"]["INN"][10])
place("INP", pair, pair["strips"]["A1"][4], gate=True)
place("INN", pair, pair["strips"]["A2"][5], gate=True)
place("CS", pair, pair["strips"]["CS"][12], gate=True)

# CMFB ERROR PAIR
error = mos_row(pair["end"] + 3.0, +1, 8.0, 4.0, "plvt",
                [("tap", "CT"), ["E1", "VCMS", "VCMFB"], ["E2", "VCM", "DR"], ("tap", "CT")],
                ["CT", ("E1", "E2"), ("VCMFB", "DR")], [("VCMS", "VCM")])
left, right = error["gates"]["VCMS"][0], error["gates"]["VCM"][0]
place("CT", error, error["strips"]["CT"][1] - 0.45)
place("E1", error, error["strips"]["E1"][0] + 0.45)
place("VCMFB", error, error["strips"]["VCMFB"][0] - 0.45)
place("E2", error, error["strips"]["E2"][0] + 0.45)
place("DR", error, error["strips"]["DR"][0] - 0.45)
place("VCMS", error, left, gate=True)
place("VCM", error, right, gate=True)

# PMOS UNITS
# tails, keep-alive and output-stage sources, all of 16/8 fingers, mirrored about the CMFB tail
units = mos_row(error["end"] + 3.0, +1, 16.0, 8.0, "p",
                [("tap", "VDDA"),
                 ["SOP", "VBP", "OUTP", "VBP", "SOP", "VBP", "OUTP"], ("tap", "VDDA"),
                 ["SK1", "VBP", "A1"], ("tap", "VDDA"),
                 ["ST", "VBP", "CS", "VBP", "ST"], ("tap", "VDDA"),
                 ["STC", "VBP", "CT", "VBP", "STC"], ("tap", "VDDA"),
                 ["ST", "VBP", "CS", "VBP", "ST"], ("tap", "VDDA"),
                 ["SK2", "VBP", "A2"], ("tap", "VDDA"),
                 ["OUTN", "VBP", "SON", "VBP", "OUTN", "VBP", "SON"], ("tap", "VDDA")],
                ["VDDA", ("SOP", "SK1", "STC", "SK2", "SON"), ("OUTP", "A1", "CT", "A2", "OUTN"),
                 "ST", "CS"],
                ["VBP"], gap=TAP_GAP)
gates = units["gates"]["VBP"]
place("VDDA", units, units["strips"]["VDDA"][0] + 1.0)
place("SOP", units, gates[0] - 1.0)
place("OUTP", units, gates[1])
place("SK1", units, units["strips"]["SK1"][0] + 0.45)
place("A1", units, units["strips"]["A1"][0] - 0.45)
place("ST", units, gates[4] - 1.0)
place("CS", units, gates[5])
place("STC", units, gates[6] - 1.0)
place("CT", units, units["strips"]["CT"][0] + 0.45)
place("VBP", units, gates[7], gate=True)
place("SK2", units, units["strips"]["SK2"][0] + 0.45)
place("A2", units, units["strips"]["A2"][0] - 0.45)
place("OUTN", units, gates[12])
place("SON", units, gates[13] + 1.0)

# NMOS LOADS
# loads, CMFB diode and its dummy, one finger each, common centroid (6:6:2:2)
kinds = {"1": ["SL1", "VLG", "A1"], "2": ["SL2", "VLG", "A2"],
         "D": ["SD", "VCMFB", "VCMFB"], "R": ["SDR", "DR", "DR"]}
islands = [("tap", "VSS")]
for two in ("12", "21", "D1", "2R", "R2", "1D", "12", "21"):
    islands += [kinds[two[0]], kinds[two[1]], ("tap", "VSS")]
loads = mos_row(0.0, -1, 2.0, 8.0, "n", islands,
                ["VSS", "SL1", "SL2", "A1", "A2", "SD", "SDR", "VCMFB", "DR"], ["VLG", "VCMFB", "DR"])
g = loads["gates"]
place("VSS", loads, loads["strips"]["VSS"][0] + 1.0)
place("SL1", loads, g["VLG"][0] - 1.0)
place("SL2", loads, g["VLG"][1] - 1.0)
place("A1", loads, loads["strips"]["A1"][0] + 0.45)
place("A2", loads, loads["strips"]["A2"][0] + 0.45)
place("VLG", loads, g["VLG"][5], gate=True)
place("SD", loads, g["VCMFB"][0] - 1.0)
place("VCMFB", loads, loads["strips"]["VCMFB"][0] + 0.45)
place("VCMFB", loads, g["VCMFB"][0], gate=True)
place("SDR", loads, g["DR"][0] - 1.0)
place("DR", loads, loads["strips"]["DR"][0] + 0.45)
place("DR", loads, g["DR"][0], gate=True)

# OUTPUT STAGE
outputs = mos_row(loads["end"] + 3.0, -1, 5.0, 1.0, "n",
                  [("tap", "VSS"),
                   ["VSS", "A1", "OUTP", "A1", "VSS", "A1", "OUTP", "A1", "VSS", "A1", "OUTP", "A1", "VSS",
                    "A2", "OUTN", "A2", "VSS", "A2", "OUTN", "A2", "VSS", "A2", "OUTN", "A2", "VSS"],
                   ("tap", "VSS")],
                  ["VSS", ("OUTP", "OUTN")], [("A1", "A2")])
g = outputs["gates"]
place("VSS", outputs, outputs["strips"]["VSS"][4] + 0.45)
place("OUTP", outputs, g["A1"][1])
place("OUTN", outputs, g["A2"][4])
place("A1", outputs, outputs["strips"]["OUTP"][1], gate=True)
place("A2", outputs, outputs["strips"]["OUTN"][1], gate=True)

# V-I PAIR
# two halves a device, each in its own well tied to its source, as a cross-quad A B / B A below the
# NMOS rows
def vi_half(x0, tier, device):
    source, drain, gate = device
    fingers = [source]
    for k in range(10):
        fingers += [gate, drain if k % 2 == 0 else source]
    islands = [("tap", source), fingers, ("tap", source)]
    half = mos_row(x0, -1, 20.0, 1.0, "plvt", islands, [source, drain], [gate], lift=-18.0 - 23.5 * tier,
                   gap=TAP_GAP)
    g = half["gates"][gate]
    d = half["strips"][drain]
    if tier == 0:
        place(source, half, g[1])
        place(drain, half, g[3])
        place(gate, half, d[2], gate=True)
    else:
        place(source, half, g[6])
        place(drain, half, g[9])
        place(gate, half, d[0], gate=True)
    return half


MVP = ("SP", "ICP", "OUTN")
MVN = ("SN", "ICN", "OUTP")
vi_left = 0.0
vi_right = vi_left + 20.5
vi_half(vi_left, 0, MVP)
vi_half(vi_left, 1, MVN)
vi_half(vi_right, 0, MVN)
vi_half(vi_right, 1, MVP)

# MILLER AND SENSE CAPACITORS
# each pair mirrored about its own axis, below the NMOS rows
MILLER = 37.0
axis = 84.5
mim(axis - 1.5 - MILLER, -18.0, MILLER, "ZP", "OUTP", axis - 2.5, axis - 1.5 - MILLER / 2)
mim(axis + 1.5, -18.0, MILLER, "ZN", "OUTN", axis + 2.5, axis + 1.5 + MILLER / 2)
axis += 55.0
mim(axis - 11.5, -18.0, 10.0, "OUTP", "VCMS", axis - 4.0, axis - 6.0)
mim(axis + 1.5, -18.0, 10.0, "OUTN", "VCMS", axis + 4.0, axis + 6.0)

# RESISTORS
# Magic extracts each segment with l equal to its drawn body, and each one adds a head resistance, so
# the bodies split the difference: a chain's summed l falls short of the schematic's l by as much
# (0.5 to 0.7 %) as its extra heads add to its resistance.  The w = 0.35 chains extract as the
# fixed-width res_high_po_0p35, whose card gives the generic one's resistance at that width.
Y_TOP = -6.5
x = outputs["end"] + 8.0
dummies = []
for w, body, count, chains in [
        (0.35, 73.685, 48, [("OUTP", "VCMS"), ("OUTN", "VCMS")]),     # XRS1, XRS2
        (1.0, 52.705, 2, [("CT", "E1"), ("CT", "E2")]),                # XRE1, XRE2
        (1.0, 76.055, 4, [("SD", "VSS"), ("SDR", "VSS")]),             # XRD, XRDR
        (1.0, 50.705, 2, [("SL1", "VSS"), ("SL2", "VSS")]),            # XRL1, XRL2
        (1.0, 76.555, 4, [("VDDA", "SK1"), ("VDDA", "SK2")]),          # XRK1, XRK2
        (3.0, 76.52, 4, [("VDDA", "SOP"), ("VDDA", "SON")]),           # XRP2P, XRP2N
        (0.5, 31.0, 1, [("A1", "ZP"), ("A2", "ZN")]),                  # XRZP, XRZN
        (4.0, 76.515, 4, [("VDDA", "ST")]),                            # XRT (OTA tail)
        (2.0, 76.53, 4, [("VDDA", "STC")])]:                           # XRT (CMFB tail)
    new, end = res_array(x, Y_TOP, w, body, count, chains)
    dummies += new
    x = end + 4.0
res_end = x - 4.0

# SUBSTRATE TAP
y_tap = Y_TOP - 77.0 - HEAD - 2.5     # under the longest body
tap_left = outputs["end"] + 3.0
rect("tap", tap_left, y_tap - 0.3, res_end, y_tap + 0.3)
cuts("licon", tap_left + 0.2, y_tap, res_end - 0.2, y_tap, 0.34)
rect("li", tap_left + 0.1, y_tap - 0.2, res_end - 0.1, y_tap + 0.2)
cuts("mcon", tap_left + 0.2, y_tap, res_end - 0.2, y_tap, 0.68)
rect("m1", tap_left, y_tap - 0.25, res_end, y_tap + 0.25)
res_psdm.append(db.DBox(tap_left - 0.2, y_tap - 0.5, res_end + 0.2, y_tap + 0.5).to_itype(layout.dbu))
for xc, top in dummies:
    rect("m1", xc - 0.15, y_tap, xc + 0.15, top + 1.0)
drop("VSS", tap_left + 1.0, y_tap, via1=True)

# TRACKS AND PORTS
for net in NETS:
    xs = track_x[net]
    assert xs, f"net {net} has no drop"
    rect("m2", min(xs) - 0.3, track_y[net] - 0.2, max(xs) + 0.3, track_y[net] + 0.2)
    if net in PORTS:
        core.shapes(index["m2label"]).insert(db.DText(net, db.DTrans(db.DVector(min(xs), track_y[net]))))

for name, shapes in regions.items():
    if name == "psdm":
        shapes = shapes + db.Region(res_psdm)
    core.shapes(index[name]).insert(shapes.merged())

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
