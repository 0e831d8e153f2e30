"""The drawn core of rovcco (OTA, CMFB, V-I pair): klayout.db writes build/gds/core.gds.

Devices come from a few small functions (MOS finger rows, poly resistor segments, MIM plates), placed and wired
by hand-written coordinates on met2 tracks, which nets of separate spans share. Matching as the architecture gives it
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
# Horizontal met2 tracks; devices above and below reach them by met3 drops.  Nets whose spans do not
# overlap share a track (checked when the tracks are drawn).  The CMFB sense node VCMS runs between the
# two supply tracks, away from the Miller nodes.
PORTS = ["VDDA", "VSS", "INP", "INN", "OUTP", "OUTN", "SP", "SN", "ICP", "ICN", "VCM", "VBP", "VCMFB", "VLG"]
TRACKS = [("VDDA",), ("VCMS",), ("VSS",), ("SP", "INP", "VCM", "ST"), ("SN", "INN", "CT"), ("OUTP",), ("OUTN",),
          ("ICP", "ZN", "VCMFB", "STC", "SON"), ("ICN", "ZP", "VLG", "E1"), ("CS",), ("A1",), ("A2",), ("SL1",),
          ("SL2",), ("SOP",), ("E2",), ("DR", "SK1", "SK2"), ("SD", "VBP"), ("SDR",)]
NETS = [net for track in TRACKS for net in track]
PITCH = 0.8
track_y = {net: 0.5 + PITCH * k for k, track in enumerate(TRACKS) for net in track}
CHANNEL_TOP = 1.0 + PITCH * len(TRACKS)
track_x = {net: [] for net in NETS}
drops = []


def via_stack(x, y, via1):
    if via1:
        square("via1", x, y, 0.15)
    square("m2", x, y, 0.4)
    square("via2", x, y, 0.2)


def hit(net, x, y):
    """The drop that a new drop of net at (x, y) would meet, or None."""
    low, high = sorted((y, track_y[net]))
    for other, other_x, other_low, other_high in drops:
        same = other == net and abs(other_x - x) < 0.01
        if abs(other_x - x) < 0.7 and low < other_high + 0.5 and other_low < high + 0.5 and not same:
            return other, other_x
    return None


def drop(net, x, y, via1=False, pad=True):
    """met3 from a met2 point (met1 with via1; met3 itself without pad) at (x, y) to the net's track."""
    low, high = sorted((y, track_y[net]))
    # drops that meet are refused here; place() looks for a free point along the strap
    other = hit(net, x, y)
    if other:
        raise ValueError(f"drop {net} at x={x:.3f} hits drop {other[0]} at x={other[1]:.3f}")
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
    """Drop from a device's strap (or gate strap) to the channel, at x or, where another drop is in
    the way, at the nearest free point along the same strap within 3 um."""
    xs = row["gates"][net] if gate else row["strips"][net]
    y = row["level"][net] if gate else row["strap"][net]
    for k in range(13):
        for x_try in (x + 0.25 * k, x - 0.25 * k):
            if min(xs) - 0.1 <= x_try <= max(xs) + 0.1 and not hit(net, x_try, y):
                drop(net, x_try, y, via1=gate)
                return
    drop(net, x, y, via1=gate)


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


def res_array(x0, y_top, w, body, count, chains, slide=0.0):
    """Series chains of equal segments: one chain, or a pair interleaved A B A B with a dummy at each
    end; chains are (first net, last net).  A chain starts at a top head; with an odd count it ends at
    a bottom head, led out sideways on met2 (A to the left, B to the right).  With slide, the array
    moves right in 0.25 um steps until its drops meet no other."""
    pitch = w + RES_SPACE
    pair = len(chains) == 2
    order = ([None] + [c for k in range(count) for c in (0, 1)] + [None]) if pair else [0] * count

    def plan(x0):
        heads = {c: [] for c in range(len(chains))}
        for p, c in enumerate(order):
            xc = x0 + p * pitch + w / 2
            lift = OFFSET if pair and (c == 1 or (c is None and p == 0)) else 0.0
            if c is not None:
                heads[c].append((xc, y_top + lift + 1.04, y_top + lift - body - 1.04))
        x_end = x0 + len(order) * pitch - RES_SPACE
        planned = []
        for c, (first, last) in enumerate(chains):
            links = heads[c]
            planned.append((first, links[0][0], links[0][1]))
            if count % 2 == 0:
                planned.append((last, links[-1][0], links[-1][1]))
            else:
                side = x0 - 1.5 if c == 0 and pair else x_end + 1.5
                planned.append((last, side, links[-1][2]))
        return heads, x_end, planned

    for k in range(int(slide / 0.25) + 1):
        heads, x_end, planned = plan(x0 + 0.25 * k)
        if not any(hit(net, x, y) for net, x, y in planned):
            x0 += 0.25 * k
            break
    dummies = []
    polys = []
    for p, c in enumerate(order):
        xc = x0 + p * pitch + w / 2
        lift = OFFSET if pair and (c == 1 or (c is None and p == 0)) else 0.0
        top, bottom = segment(xc, y_top + lift - body, y_top + lift, w)
        polys.append(db.DBox(xc - w / 2, y_top + lift - body - HEAD, xc + w / 2, y_top + lift + HEAD))
        if c is None:
            dummies.append((xc, top))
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


# TAPS AND GUARDS
def tap_bar(x1, y1, x2, y2, implant, metal=True):
    """A straight 0.6 um tap bar with its contacts; metal=False leaves it on li, so that met1 strips
    of the devices inside a ring can cross it."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    along_x = (x2 - x1) > (y2 - y1)
    box = rect("tap", x1, y1, x2, y2)
    regions[implant].insert(region([box]).sized(125))
    # cuts stop short of the ends, clear of a crossing bar's cuts
    if along_x:
        cuts("licon", x1 + 0.3, y1, x2 - 0.3, y2, 0.34)
        rect("li", x1, (y1 + y2) / 2 - 0.2, x2, (y1 + y2) / 2 + 0.2)
    else:
        cuts("licon", x1, y1 + 0.9, x2, y2 - 0.9, 0.34)
        rect("li", (x1 + x2) / 2 - 0.2, y1, (x1 + x2) / 2 + 0.2, y2)
    if metal:
        if along_x:
            cuts("mcon", x1 + 0.3, y1, x2 - 0.3, y2, 0.68)
            rect("m1", x1, (y1 + y2) / 2 - 0.25, x2, (y1 + y2) / 2 + 0.25)
        else:
            cuts("mcon", x1, y1 + 0.9, x2, y2 - 0.9, 0.68)
            rect("m1", (x1 + x2) / 2 - 0.25, y1, (x1 + x2) / 2 + 0.25, y2)


def guard_ring(box, open_side, top=True):
    """VSS p+ ring around a box of wells; open_side ("top" or "bottom", the side the devices' met1
    strips cross) is drawn on li only; top=False leaves the top side to a longer strip.  Returns the
    ring's outer box."""
    x1, y1, x2, y2 = box.left - 1.2, box.bottom - 1.2, box.right + 1.2, box.top + 1.2
    tap_bar(x1, y1, x2, y1 + 0.6, "psdm", metal=open_side != "bottom")
    if top:
        tap_bar(x1, y2 - 0.6, x2, y2, "psdm", metal=open_side != "top")
    tap_bar(x1, y1, x1 + 0.6, y2, "psdm")
    tap_bar(x2 - 0.6, y1, x2, y2, "psdm")
    return db.DBox(x1, y1, x2, y2)


def well_box(before):
    """The bounding box of the n-well drawn since the snapshot before."""
    return (regions["nwell"] - before).bbox().to_dtype(layout.dbu)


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
wells = regions["nwell"].dup()
pair = mos_row(0.0, +1, 20.0, 2.0, "plvt", islands, ["CS", "A1", "A2"], ["INP", "INN", "CS"], gap=TAP_GAP)
place("CS", pair, pair["gates"]["INP"][9])
place("A1", pair, pair["gates"]["INP"][8])
place("A2", pair, pair["gates"]["INN"][10])
place("INP", pair, pair["strips"]["A1"][4], gate=True)
place("INN", pair, pair["strips"]["A2"][5], gate=True)
place("CS", pair, pair["strips"]["CS"][12], gate=True)
# the ring encloses the gate straps above the well
pair_well = well_box(wells)
pair_ring = guard_ring(db.DBox(pair_well.left, pair_well.bottom, pair_well.right, pair["level"]["CS"] + 0.6),
                       "bottom", top=False)

# CMFB ERROR PAIR
error = mos_row(pair_ring.right + 2.0, +1, 8.0, 4.0, "plvt",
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

# TOP TAP STRIP
# along the top of the n-wells, joined to the input pair's ring
y_strip = pair_ring.top
tap_bar(pair_ring.left, y_strip - 0.6, units["end"] + 1.5, y_strip, "psdm")

# V-I PAIR
# two halves a device, each in its own well tied to its source, as a cross-quad A B / B A at the
# left end, below the channel, in its own guard ring
def vi_half(x0, tier, device):
    source, drain, gate = device
    fingers = [source]
    for k in range(10):
        fingers += [gate, drain if k % 2 == 0 else source]
    islands = [("tap", source), fingers, ("tap", source)]
    half = mos_row(x0, -1, 20.0, 1.0, "plvt", islands, [source, drain], [gate], lift=-1.5 - 23.5 * tier,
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
vi_left = pair_ring.left + 1.5
vi_right = vi_left + 20.5
wells = regions["nwell"].dup()
vi_half(vi_left, 0, MVP)
vi_half(vi_left, 1, MVN)
vi_half(vi_right, 0, MVN)
low = vi_half(vi_right, 1, MVP)
quad_well = well_box(wells)
quad_ring = guard_ring(db.DBox(quad_well.left, low["level"]["OUTN"] - 0.6, quad_well.right, quad_well.top),
                       "top")

# RING SIDE N-WELL GUARD
# the rings sit on the left, where ICP and ICN leave the core: an n-well tied to VDDA along that edge
x_guard = pair_ring.left - 2.6

# MILLER CAPACITORS AND NULLING RESISTORS
# the pair mirrored about the nulling resistors between them, below the V-I quad, each with its drops
# at its inner edge; the right one reaches under the loads and the sense capacitors.  ROOM is the space
# each is given, so that the rest of the cell does not move with the capacitor's size.
MILLER = 37.0
ROOM = 37.0
near = quad_ring.bottom - 4.0
x_null = quad_ring.right + 3.6
# MIM to unrelated met3: 1.34 um
x_miller = x_null - 3.1 - MILLER
mim(x_miller, near, MILLER, "ZP", "OUTP", x_null - 4.6, x_null - 6.4)
dummies, end = res_array(x_null, near - 1.0, 0.5, 31.0, 1, [("A1", "ZP"), ("A2", "ZN")])   # XRZP, XRZN
x_miller_n = end + 3.1
mim(x_miller_n, near, MILLER, "ZN", "OUTN", x_miller_n + 1.5, x_miller_n + 3.3)
y_bottom = near - ROOM - 0.2

# NMOS LOADS
# loads, CMFB diode and its dummy, one finger each, common centroid (6:6:2:2)
kinds = {"1": ["SL1", "VLG", "A1"], "2": ["SL2", "VLG", "A2"],
         "D": ["SD", "VCMFB", "VCMFB"], "R": ["SDR", "DR", "DR"]}
islands = [("tap", "VSS")]
for two in ("12", "21", "D1", "2R", "R2", "1D", "12", "21"):
    islands += [kinds[two[0]], kinds[two[1]], ("tap", "VSS")]
x_loads = quad_ring.right + 2.0
loads = mos_row(x_loads, -1, 1.5, 6.0, "n", islands,
                ["VSS", "SL1", "SL2", "A1", "A2", "SD", "SDR", "VCMFB", "DR"], ["VLG", "VCMFB", "DR"])
# OUTPUT STAGE
outputs = mos_row(loads["end"] + 3.0, -1, 5.0, 1.0, "n",
                  [("tap", "VSS"),
                   ["VSS", "A1", "OUTP", "A1", "VSS", "A1", "OUTP", "A1", "VSS", "A1", "OUTP", "A1", "VSS",
                    "A2", "OUTN", "A2", "VSS", "A2", "OUTN", "A2", "VSS", "A2", "OUTN", "A2", "VSS"],
                   ("tap", "VSS")],
                  ["VSS", ("OUTP", "OUTN")], [("A1", "A2")])
# SENSE CAPACITORS
# mirrored about their own axis, under the loads and over the right Miller capacitor
SENSE = 15.0
sense_near = loads["level"]["DR"] - 6.0
axis = x_miller_n + 0.5 + SENSE + 1.5


def sense_blocked(axis):
    """A drop of the sense pair meets another, or a drop from below crosses one of its plates."""
    if any(hit(net, axis + dx, sense_near + 3.0) for net, dx in
           (("OUTP", -4.0), ("VCMS", -6.0), ("OUTN", 4.0), ("VCMS", 6.0))):
        return True
    x1, x2 = axis - 1.5 - SENSE - 1.6, axis + 1.5 + SENSE + 1.6
    return any(x1 < x < x2 and low < sense_near for _, x, low, _ in drops)


while sense_blocked(axis):
    axis += 0.25
mim(axis - 1.5 - SENSE, sense_near, SENSE, "OUTP", "VCMS", axis - 4.0, axis - 6.0)
mim(axis + 1.5, sense_near, SENSE, "OUTN", "VCMS", axis + 4.0, axis + 6.0)

# RESISTORS
# Magic extracts each segment with l equal to its drawn body, and each one adds a head resistance, so
# the bodies split the difference: a chain's summed l falls short of the schematic's l by as much
# (0.5 to 0.7 %) as its extra heads add to its resistance.  The w = 0.35 sense chains extract as the
# fixed-width res_high_po_0p35 (about 1112 Ohm/um, against the generic card's 317 Ohm/sq, about 14 %
# above it at w = 0.35), so the schematic uses that model and its l.  Arrays below the sense
# capacitors start lower, with shorter bodies.
Y_TOP = loads["level"]["DR"] - 7.0
x = x_miller_n + ROOM + 4.0
for w, body, count, chains in [
        (0.35, 78.13, 40, [("OUTP", "VCMS"), ("OUTN", "VCMS")]),      # XRS1, XRS2
        (1.0, 76.055, 4, [("SD", "VSS"), ("SDR", "VSS")]),            # XRD, XRDR
        (1.0, 76.555, 4, [("VDDA", "SK1"), ("VDDA", "SK2")]),         # XRK1, XRK2
        (1.0, 52.705, 2, [("CT", "E1"), ("CT", "E2")]),               # XRE1, XRE2
        (1.0, 50.705, 2, [("SL1", "VSS"), ("SL2", "VSS")]),           # XRL1, XRL2
        (2.0, 76.53, 4, [("VDDA", "STC")]),                           # XRT (CMFB tail)
        (4.0, 76.515, 4, [("VDDA", "ST")]),                           # XRT (OTA tail)
        (3.0, 76.52, 4, [("VDDA", "SOP"), ("VDDA", "SON")])]:         # XRP2P, XRP2N
    new, end = res_array(x, Y_TOP, w, body, count, chains, slide=4.0)
    dummies += new
    x = end + 3.0
res_end = x - 3.0

# LOAD AND OUTPUT-STAGE DROPS
# placed last, each free to move along its strap past the drops of the arrays below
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
g = outputs["gates"]
place("VSS", outputs, outputs["strips"]["VSS"][4] + 0.45)
place("OUTP", outputs, g["A1"][1])
place("OUTN", outputs, g["A2"][4])
place("A1", outputs, outputs["strips"]["OUTP"][1], gate=True)
place("A2", outputs, outputs["strips"]["OUTN"][1], gate=True)

# SUBSTRATE TAP
y_tap = min(y_bottom, Y_TOP - 78.13 - HEAD - 2.5)
# it reaches left under the right Miller capacitor to the nulling resistors' dummies
tap_left = x_null - 1.0
rect("tap", tap_left, y_tap - 0.3, res_end, y_tap + 0.3)
cuts("licon", tap_left + 0.2, y_tap, res_end - 0.2, y_tap, 0.34)
rect("li", tap_left + 0.1, y_tap - 0.2, res_end - 0.1, y_tap + 0.2)
cuts("mcon", tap_left + 0.2, y_tap, res_end - 0.2, y_tap, 0.68)
rect("m1", tap_left, y_tap - 0.25, res_end, y_tap + 0.25)
res_psdm.append(db.DBox(tap_left - 0.2, y_tap - 0.5, res_end + 0.2, y_tap + 0.5).to_itype(layout.dbu))
for xc, top in dummies:
    rect("m1", xc - 0.15, y_tap, xc + 0.15, top + 1.0)
drop("VSS", x_miller_n + ROOM + 3.0, y_tap, via1=True)

# GUARD CONNECTIONS
y_low_edge = min(y_tap - 1.0, y_bottom - 1.0)
regions["nwell"].insert(region([db.DBox(x_guard - 1.0, y_low_edge, x_guard + 1.0, y_strip)]))
tap_bar(x_guard - 0.3, y_low_edge + 0.5, x_guard + 0.3, y_strip - 0.5, "nsdm")
drop("VDDA", x_guard, track_y["VDDA"] - 1.0, via1=True)
drop("VSS", pair_ring.left + 0.3, pair_ring.bottom + 2.0, via1=True)
drop("VSS", quad_ring.left + 0.3, quad_ring.top - 2.0, via1=True)

# TRACKS AND PORTS
for track in TRACKS:
    spans = sorted((min(track_x[net]), max(track_x[net]), net) for net in track)
    for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
        assert left - right > 1.0, f"{net} and {other} overlap on their shared track"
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
print(f"core: {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um, {core.dbbox().area():.0f} um^2")
