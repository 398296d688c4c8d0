import sys

import klayout.db as db

# SIZES (um), as in cells/lna.sp, cells/buf.sp and cells/bias_sw.sp
# MOSFETs: total width, fingers, and for the multi-row header the rows it is split into.
M1 = {"w": 200, "nf": 40}
LNA_HEADER = {"w": 420, "nf": 84, "rows": 2}
FOLLOWER = {"w": 100, "nf": 20}
BUF_HEADER = {"w": 100, "nf": 20}
SINK = {"w": 120, "nf": 24}
# Transmission gates: switch and charge dummy widths. The dummy is half the switch and is drawn
# as one finger on each side of a four-finger switch, so every finger is a quarter of the switch.
TG1_N = {"w": 16, "dummy": 8, "low_vt": True}
TG1_P = {"w": 16, "dummy": 8}
TG2_N = {"w": 8, "dummy": 4}
TG2_P = {"w": 16, "dummy": 8}
BYPASS = {"w": 8, "dummy": 4, "low_vt": True}   # sink filter bypass across Rf
# MIM capacitors, capm w x l. Top plates (met4): Cin on the pad, Cf on gate1, Cc2 on gate2, Cfs on
# sgate; Cf and Cc2 have their bottom plates on the drain.
CIN = {"w": 23, "l": 23}
CF = {"w": 4.5, "l": 4.5}
CC2 = {"w": 18, "l": 18}
CFS = {"w": 16, "l": 16}
# res_high_po: poly width and marker length
RL = {"w": 5.73, "l": 3.3, "units": 2}
RB1 = {"w": 0.35, "l": 27}
RB2 = {"w": 0.35, "l": 50}
RFS = {"w": 1.41, "l": 16}

PORTS = "pad out drain vb1 vb2 vbsink en_b bypass bypass_b vdd vss".split()

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between METALS[k] and METALS[k + 1]: layer, size, space, enclosure on both sides
CUTS = [("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.085), ("via2", 0.2, 0.2, 0.085),
        ("via3", 0.2, 0.2, 0.09)]

# DEVICE RULES
GATE_L = 0.15
PITCH = 0.5          # gate to gate; 0.35 between gates holds a contact 0.09 from each
END = 0.275          # diffusion past the outer gates
DUMMY_GAP = 0.36     # outer gate to dummy poly, 0.085 from the diffusion
COMB = (0.5, 1.0)    # strap comb bar, from the diffusion edge outward
RAIL_EXT = 2.2       # gate rails run this far past the diffusion, for the via stacks

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layer_index[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return (x1, y1, x2, y2)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def label(layer, text, x, y):
    top.shapes(label_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(layer, rect, size, space):
    """An array of square cuts centred in rect."""
    x1, y1, x2, y2 = rect
    count_x = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    count_y = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round((start_x + i * (size + space)) / 0.005) * 0.005
            y = round((start_y + j * (size + space)) / 0.005) * 0.005
            box(layer, x, y, x + size, y + size)


def stack(rect, low, high):
    """Metal from METALS[low] to METALS[high] on rect, with cuts between each pair."""
    for level in range(low, high + 1):
        box(METALS[level], *rect)
    for level in range(low, high):
        layer, size, space, enclosure = CUTS[level]
        cuts(layer, grow(rect, -enclosure), size, space)


def column_cuts(layer, x, y1, y2, size, pitch, margin):
    """Cuts of one column at x, evenly spread between y1 and y2."""
    count = int((y2 - y1 - 2 * margin - size + 1e-6) // pitch) + 1
    start = round(((y1 + y2) / 2 - ((count - 1) * pitch + size) / 2) / 0.005) * 0.005
    for j in range(count):
        box(layer, x - size / 2, start + j * pitch, x + size / 2, start + j * pitch + size)
    return start, start + (count - 1) * pitch + size


# MOSFET
def mos(x0, y0, kind, width, columns, gates, tie=None, low_vt=False, padded=()):
    """A multi-finger device with its diffusion's lower left corner at (x0, y0).
    columns: the net of each source/drain column, left to right; gates: (net, ends) of each finger,
    ends being "top", "bottom" or "both". The first column's net is strapped to a comb on the left,
    the other net to a comb on the right; tie joins one of them to the taps above and below.
    The columns of a padded net have met1 only under their own straps, which takes the met1
    sidewall between neighbouring columns off that net."""
    fingers = len(gates)
    assert len(columns) == fingers + 1
    dl = x0
    dr = x0 + 2 * END + fingers * GATE_L + (fingers - 1) * (PITCH - GATE_L)
    yb, yt = y0, y0 + width
    gate_x = [dl + END + i * PITCH for i in range(fingers)]
    column_x = [dl + END - 0.055 - 0.085] + [g + GATE_L + (PITCH - GATE_L) / 2 for g in gate_x[:-1]]
    column_x.append(dr - END + 0.055 + 0.085)
    box("diff", dl, yb, dr, yt)

    # source and drain columns
    for x, net in zip(column_x, columns):
        low, high = column_cuts("licon", x, yb, yt, 0.17, 0.34, 0.06)
        box("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
        if net not in padded:
            column_cuts("mcon", x, max(low - 0.08, yb + 0.06), min(high + 0.08, yt - 0.06), 0.17, 0.36, 0)
            box("met1", x - 0.13, yb, x + 0.13, yt)

    # gates, contact heads and rails
    rails = {}
    for end, sign in (("top", 1), ("bottom", -1)):
        edge = yt if sign > 0 else yb
        contacted = [i for i, (net, ends) in enumerate(gates) if ends in (end, "both")]
        nets = {gates[i][0] for i in contacted}
        assert len(nets) <= 1, f"one gate net at the {end} end"
        for i in contacted:
            center = gate_x[i] + GATE_L / 2
            box("poly", center - 0.135, edge + sign * 0.13, center + 0.135, edge + sign * 0.5)
            box("licon", center - 0.085, edge + sign * 0.25, center + 0.085, edge + sign * 0.42)
            box("mcon", center - 0.085, edge + sign * 0.25, center + 0.085, edge + sign * 0.42)
        if contacted:
            first = gate_x[contacted[0]] + GATE_L / 2
            last = gate_x[contacted[-1]] + GATE_L / 2
            box("li", first - 0.165, edge + sign * 0.25, last + 0.165, edge + sign * 0.42)
            box("npc", first - 0.235, edge + sign * 0.15, last + 0.235, edge + sign * 0.52)
            rails[end] = (nets.pop(), box("met1", dl - RAIL_EXT, edge + sign * 0.19, dr + RAIL_EXT,
                                          edge + sign * 0.48))
    for i, (_, ends) in enumerate(gates):
        low = yb - (0.5 if ends in ("bottom", "both") else 0.13)
        high = yt + (0.5 if ends in ("top", "both") else 0.13)
        box("poly", gate_x[i], low, gate_x[i] + GATE_L, high)
    box("poly", gate_x[0] - DUMMY_GAP - GATE_L, yb - 0.13, gate_x[0] - DUMMY_GAP, yt + 0.13)
    box("poly", gate_x[-1] + GATE_L + DUMMY_GAP, yb - 0.13, gate_x[-1] + 2 * GATE_L + DUMMY_GAP,
        yt + 0.13)

    # straps and combs
    nets = list(dict.fromkeys(columns))
    count = max(2, round(width / 1.3))
    step = round(width / count / 0.01) * 0.01
    combs = {}
    left = (dl - COMB[1], dr + 0.1)
    right = (dl - 0.1, dr + COMB[1])
    strap_boxes = []
    for k in range(count):
        net = nets[k % len(nets)]
        y1, y2 = yb + k * step + 0.1, yb + (k + 1) * step - 0.1
        x1, x2 = left if net == nets[0] else right
        strap_boxes.append(box("met2", x1, y1, x2, y2))
        for x, column_net in zip(column_x, columns):
            if column_net == net:
                cuts("via1", (x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085), 0.15, 0.17)
                if net in padded:
                    box("met1", x - 0.13, y1, x + 0.13, y2)
                    column_cuts("mcon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.36, 0)
    low = min(b[1] for b in strap_boxes)
    high = max(b[3] for b in strap_boxes)

    # taps above and below
    well_tap = kind == "p"
    taps = {}
    for end, edge, sign in (("top", yt, 1), ("bottom", yb, -1)):
        tap = box("tap", dl - COMB[1], edge + sign * 0.75, dr + COMB[1], edge + sign * 1.16)
        row = (tap[1] + tap[3]) / 2
        cuts("licon", (tap[0] + 0.1, row - 0.085, tap[2] - 0.1, row + 0.085), 0.17, 0.17)
        box("li", tap[0] + 0.02, row - 0.085, tap[2] - 0.02, row + 0.085)
        cuts("mcon", (tap[0] + 0.1, row - 0.085, tap[2] - 0.1, row + 0.085), 0.17, 0.33)
        taps[end] = box("met1", tap[0], row - 0.145, tap[2], row + 0.145)
        box("nsdm" if well_tap else "psdm", *grow(tap, 0.125))
    box("psdm" if well_tap else "nsdm", *grow((dl, yb, dr, yt), 0.125))
    if well_tap:
        box("nwell", *grow((dl - COMB[1], yb - 1.16, dr + COMB[1], yt + 1.16), 0.18))
    if low_vt:
        box("lvtn", *grow((dl, yb, dr, yt), 0.18))

    for k, net in enumerate(nets):
        x1, x2 = (dl - COMB[1], dl - COMB[0]) if k == 0 else (dr + COMB[0], dr + COMB[1])
        if net == tie:
            combs[net] = box("met2", x1, taps["bottom"][1], x2, taps["top"][3])
            for end in ("top", "bottom"):
                cuts("via1", (x1 + 0.085, taps[end][1] + 0.07, x2 - 0.085, taps[end][3] - 0.07),
                     0.15, 0.17)
        else:
            combs[net] = box("met2", x1, low, x2, high)
    return {"diff": (dl, yb, dr, yt), "combs": combs, "rails": rails, "taps": taps,
            "outline": (dl - COMB[1] - 0.125, yb - 1.285, dr + COMB[1] + 0.125, yt + 1.285)}


def alternate(fingers, first, second):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def gate_stack(device, end, side):
    """A via stack from a gate rail up to met3 at its left or right end."""
    net, rail = device["rails"][end]
    x1 = rail[0] if side == "left" else rail[2] - 0.8
    rect = (x1, rail[1] - 0.05, x1 + 0.8, rail[3] + 0.06)
    stack(rect, 1, 3)
    return rect


def pad(rect, least=0.8):
    """rect grown about its centre to at least least in each direction, for a via stack."""
    x1, y1, x2, y2 = rect
    dx = max(0, (least - (x2 - x1)) / 2)
    dy = max(0, (least - (y2 - y1)) / 2)
    return (x1 - dx, y1 - dy, x2 + dx, y2 + dy)


def comb_up(device, net, low=2, high=3):
    """Cuts from a comb bar (met2) up to met3 on the same footprint."""
    rect = device["combs"][net]
    stack(rect, low, high)
    return rect


# RESISTOR
def resistor(x0, y0, width, length, vertical=True):
    """res_high_po with its body from (x0, y0), running up (or right) for length. Returns the
    met1 of the two heads, low end first."""
    def oriented(a1, b1, a2, b2):
        return (x0 + b1, y0 + a1, x0 + b2, y0 + a2) if vertical else (x0 + a1, y0 + b1, x0 + a2, y0 + b2)

    head = 2.16
    box("polyres", *oriented(0, 0, length, width))
    box("poly", *oriented(-head, 0, length + head, width))
    side = max(0.29, (1.27 - width) / 2 + 0.005)
    box("rpm", *oriented(-head - 0.2, -side, length + head + 0.2, width + side))
    box("psdm", *oriented(-head - 0.05, -0.11, length + head + 0.05, width + 0.11))
    box("npc", *oriented(-head - 0.035, -0.095, length + head + 0.035, width + 0.095))
    slots = max(1, int((width - 0.16 + 0.52) // 0.71))
    start = (width - slots * 0.19 - (slots - 1) * 0.52) / 2
    heads = []
    for a1, a2 in ((-head, 0), (length, length + head)):
        for k in range(slots):
            b = start + k * 0.71
            box("licon", *oriented(a1 + 0.08, b, a2 - 0.08, b + 0.19))
        box("li", *oriented(a1, 0, a2, width))
        if width >= 0.6:
            cuts("mcon", oriented(a1 + 0.06, 0.03, a2 - 0.06, width - 0.03), 0.17, 0.19)
            heads.append(box("met1", *oriented(a1, 0, a2, width)))
        else:
            cuts("mcon", oriented(a1 + 0.06, width / 2 - 0.085, a2 - 0.06, width / 2 + 0.085), 0.17, 0.19)
            heads.append(box("met1", *oriented(a1, width / 2 - 0.145, a2, width / 2 + 0.145)))
    return heads


# MIM CAPACITOR
def mim(x0, y0, size):
    """cap_mim_m3_1: capm from (x0, y0), met3 bottom plate around it, met4 top plate over it."""
    plate = box("capm", x0, y0, x0 + size["w"], y0 + size["l"])
    bottom = box("met3", *grow(plate, 0.3))
    cuts("via3", grow(plate, -0.14), 0.2, 0.2)
    top_plate = box("met4", *plate)
    return {"capm": plate, "bottom": bottom, "top": top_plate}


def tg(x0, y0, kind, size, switch_gate, dummy_gate):
    """A four-finger switch between vb and gate with a dummy finger at each end, symmetric about
    the centre gate-node column. The switch gates are contacted at the top, the dummies at the
    bottom."""
    finger = size["w"] / 4
    assert abs(size["dummy"] - 2 * finger) < 1e-9
    columns = ["gate", "gate", "vb", "gate", "vb", "gate", "gate"]
    gates = [(dummy_gate, "bottom")] + [(switch_gate, "top")] * 4 + [(dummy_gate, "bottom")]
    device = mos(x0, y0, kind, finger, columns, gates, low_vt=size.get("low_vt", False))
    device["bottom"] = gate_stack(device, "bottom", "left")
    device["top"] = gate_stack(device, "top", "right")
    return device


def snap(value):
    return round(value / 0.005) * 0.005


def main(out):
    # PLACEMENT (um), from the RF input outward; x0, y0 of a device is its diffusion's lower left
    cin = mim(3.0, 3.0, CIN)
    cin_right, cin_top = cin["capm"][2], cin["capm"][3]
    cin_middle = snap((cin["capm"][1] + cin_top) / 2)

    finger = M1["w"] / M1["nf"]
    m1_x = cin_right + 3.8
    # M1's drain columns carry met1 only under the drain straps. That takes about 12 fF of
    # sidewall off the drain, and the li between the straps adds well under an ohm against RL.
    m1 = mos(m1_x, snap(cin_middle - finger / 2), "n", finger, alternate(M1["nf"], "vss", "drain"),
             [("gate1", "both")] * M1["nf"], tie="vss", padded=("drain",))
    cf = mim(m1_x + 1.2, 3.0, CF)
    drain_x = m1["combs"]["drain"][0]
    cc2 = mim(drain_x + 3.5, 3.0, CC2)
    # rtop leaves RL's upper head on met3, which must clear Cc2's plate by 1.34
    rl_y = max(m1["outline"][3] + 3.0, cc2["capm"][3] + 1.2 - RL["l"])
    # the units run leftward from the drain bus, their heads joined on met1 at each end
    units = [resistor(drain_x + 1.03 - RL["w"] - k * (RL["w"] + 1.5), rl_y, RL["w"], RL["l"])
             for k in range(RL["units"])]
    for end in (0, 1):
        box("met1", units[-1][end][0], units[-1][end][1], units[0][end][2], units[0][end][3])
    rl = units[0]

    finger = LNA_HEADER["w"] / LNA_HEADER["nf"]
    per_row = LNA_HEADER["nf"] // LNA_HEADER["rows"]
    rows = []
    for row in range(LNA_HEADER["rows"]):
        y = rl[1][3] + 2.44 + row * (finger + 3.0)
        rows.append(mos(m1_x + 2.2, y, "p", finger, alternate(per_row, "vdd", "rtop"),
                        [("en_b", "both")] * per_row, tie="vdd"))
    for lower, upper in zip(rows, rows[1:]):
        box("nwell", lower["outline"][0] - 0.055, lower["outline"][3] - 0.2,
            lower["outline"][2] + 0.055, upper["outline"][1] + 0.2)

    tg1_y = cin_top + 3.5
    tg1_p = tg(cin_right - 6.5, tg1_y, "p", TG1_P, "bypass_b", "bypass")
    tg1_n = tg(cin_right - 15.0, tg1_y, "n", TG1_N, "bypass", "bypass_b")
    tg2_x = rows[0]["diff"][2] + 5.8
    tg2_n = tg(tg2_x, cc2["capm"][3] + 3.0, "n", TG2_N, "bypass", "bypass_b")
    tg2_p = tg(tg2_x + 8.0, cc2["capm"][3] + 3.0, "p", TG2_P, "bypass_b", "bypass")

    buf_x = max(tg2_x + 18.0, cc2["capm"][2] + 6.8)
    finger = SINK["w"] / SINK["nf"]
    sink = mos(buf_x, 3.5, "n", finger, alternate(SINK["nf"], "vss", "out"),
               [("sgate", "both")] * SINK["nf"], tie="vss")
    y = 3.5 + finger + 4.0
    finger = FOLLOWER["w"] / FOLLOWER["nf"]
    follower = mos(buf_x, y, "n", finger, alternate(FOLLOWER["nf"], "ftop", "out"),
                   [("gate2", "both")] * FOLLOWER["nf"])
    y += finger + 4.0
    finger = BUF_HEADER["w"] / BUF_HEADER["nf"]
    buf_header = mos(buf_x, y, "p", finger, alternate(BUF_HEADER["nf"], "ftop", "vdd"),
                     [("en_b", "both")] * BUF_HEADER["nf"], tie="vdd")
    cfs = mim(sink["diff"][2] + 3.8, 3.0, CFS)
    rfs = resistor(cfs["capm"][0] + 0.5, cfs["capm"][3] + 5.5, RFS["w"], RFS["l"])
    bypass = tg(cfs["capm"][0] + 6.0, cfs["capm"][3] + 3.0, "n", BYPASS, "bypass", "bypass_b")

    devices = (rows[-1], tg1_n, tg1_p, tg2_n, tg2_p, buf_header, bypass)
    rb1_y = snap(max(device["outline"][3] for device in devices) + 1.2)
    rb1 = resistor(2.3 + 2.16, rb1_y, RB1["w"], RB1["l"], vertical=False)
    rb2 = resistor(3.2 + 2.16, rb1_y + 2.5, RB2["w"], RB2["l"], vertical=False)

    # OUTLINE, GROUND RING AND CHANNEL
    channel_y = rb1_y + 5.0
    width, height = cfs["capm"][2] + 3.0, channel_y + 11.5
    ring = (0.2, 0.2, width - 0.2, height - 0.2)
    sides = [(ring[0], ring[1], ring[2], ring[1] + 0.6), (ring[0], ring[3] - 0.6, ring[2], ring[3]),
             (ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6),
             (ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6)]
    for k, side in enumerate(sides):
        box("tap", *side)
        box("li", *grow(side, -0.1))
        inner = grow(side, -0.2) if k < 2 else grow(side, -0.2, -0.4)
        cuts("licon", inner, 0.17, 0.34)
        cuts("mcon", inner, 0.17, 0.34)
        box("met1", *side)
        box("psdm", *grow(side, 0.125))
    box("boundary", 0, 0, width, height)
    # bypass and bypass_b switch in opposite directions, so vdd runs between them; the bias
    # lines keep clear of both
    channel = {}
    y = channel_y
    for net, line_width in (("vb1", 0.4), ("vb2", 0.4), ("vbsink", 0.4), ("en_b", 0.4), ("bypass", 0.4),
                            ("vdd", 1.2), ("bypass_b", 0.4)):
        channel[net] = box("met2", 1.0, y, width - 1.0, y + line_width)
        y += line_width + 1.0

    def up(x1, x2, y, net):
        """A met3 line from y up to a channel line, with cuts onto it. Signal lines are narrow,
        for less load on the switch lines; vdd keeps the full width."""
        line = channel[net]
        if net != "vdd":
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.2, middle + 0.2
        box("met3", x1, y, x2, line[3])
        cuts("via2", (x1 + 0.085, line[1] + 0.085, x2 - 0.085, line[3] - 0.085), 0.2, 0.2)

    # RF INPUT: PAD, CIN, GATE
    box("met4", 0.0, cin_middle - 3.0, cin["capm"][0], cin_middle + 3.0)
    gate1_y = tg1_y + 1.5
    gate_region = box("met3", cin["bottom"][2], cin["bottom"][1], m1_x - 1.4, gate1_y + 1.5)
    for end in ("top", "bottom"):
        gate_stack(m1, end, "left")

    # CF: BOTTOM PLATE ON THE DRAIN, TOP PLATE TO THE GATE
    middle = (cf["capm"][1] + cf["capm"][3]) / 2
    box("met4", cin_right + 0.6, middle - 1.0, cf["capm"][0], middle + 1.0)
    cuts("via3", (cin_right + 0.6, middle - 0.8, m1_x - 1.6, middle + 0.8), 0.2, 0.2)

    # DRAIN
    comb_up(m1, "drain")
    box("met3", drain_x, 3.5, drain_x + 1.0, rl[0][3] - 0.1)
    box("met3", cf["bottom"][2], 3.5, drain_x + 1.0, 5.5)
    box("met3", drain_x + 1.0, cc2["bottom"][1] + 1.0, cc2["bottom"][0], cc2["bottom"][3] - 1.0)
    stack((drain_x + 0.1, rl[0][1] + 0.1, drain_x + 0.9, rl[0][3] - 0.1), 1, 3)

    # LOAD AND LNA HEADER
    for row in rows:
        comb_up(row, "rtop")
        stack(row["combs"]["vdd"], 2, 3)
        enable = gate_stack(row, "bottom", "left")
        gate_stack(row, "top", "left")
        if row is rows[0]:
            up(enable[0], enable[2], enable[1], "en_b")
    rtop_x = rows[0]["combs"]["rtop"][0]
    box("met3", rtop_x, rl[1][1] + 0.2, rtop_x + 1.0, rows[-1]["combs"]["rtop"][3])
    box("met3", rl[1][2] - 2.4, rl[1][1] + 0.2, rtop_x + 1.0, rl[1][1] + 1.8)
    stack((rl[1][2] - 2.4, rl[1][1] + 0.1, rl[1][2] - 0.13, rl[1][3] - 0.1), 1, 3)
    vdd_comb = rows[0]["combs"]["vdd"]
    up(vdd_comb[0], vdd_comb[2], vdd_comb[1], "vdd")

    # GROUND STRAPS FROM THE DEVICES TO THE RING
    for x in (m1_x - 0.8, cf["bottom"][2] + 1.2, drain_x - 2.5):
        box("met1", x, ring[1], x + 1.0, m1["taps"]["bottom"][3])
    box("met1", buf_x + 0.5, ring[1], buf_x + 1.5, sink["taps"]["bottom"][3])

    # BUFFER
    gate2_low = gate_stack(follower, "bottom", "left")
    gate2_high = gate_stack(follower, "top", "left")
    box("met3", gate2_low[0], gate2_low[1], gate2_low[2], gate2_high[3])
    middle = (follower["diff"][1] + follower["diff"][3]) / 2
    cuts("via3", (gate2_low[0] + 0.1, middle - 0.9, gate2_low[2] - 0.1, middle + 0.9), 0.2, 0.2)
    box("met4", cc2["capm"][2], middle - 1.0, gate2_low[2], middle + 1.0)
    ftop_low = comb_up(follower, "ftop")
    ftop_high = comb_up(buf_header, "ftop")
    box("met3", ftop_low[0], ftop_low[1], ftop_low[2], ftop_high[3])
    out_low = comb_up(sink, "out")
    out_high = comb_up(follower, "out")
    box("met3", out_high[0], out_low[3] - 0.5, out_low[2], out_high[1] + 0.5)
    sgate_low = gate_stack(sink, "bottom", "right")
    sgate_high = gate_stack(sink, "top", "right")
    box("met3", sgate_low[0], sgate_low[1], sgate_low[2], sgate_high[3])
    middle = (sink["diff"][1] + sink["diff"][3]) / 2
    cuts("via3", (sgate_low[0] + 0.1, middle - 0.9, sgate_low[2] - 0.1, middle + 0.9), 0.2, 0.2)
    box("met4", sgate_low[0], middle - 1.0, cfs["capm"][0], middle + 1.0)
    enable = gate_stack(buf_header, "bottom", "left")
    gate_stack(buf_header, "top", "left")
    up(enable[0], enable[2], enable[1], "en_b")
    vdd_comb = buf_header["combs"]["vdd"]
    stack(vdd_comb, 2, 3)
    up(vdd_comb[0], vdd_comb[2], vdd_comb[1], "vdd")

    # SINK FILTER
    low, high = rfs
    stack(low, 1, 4)
    box("met4", low[0], cfs["capm"][3] - 1.0, low[2], low[3])
    stack(high, 1, 3)
    up(high[0], high[2], high[1], "vbsink")
    box("met3", cfs["bottom"][0] + 3.0, ring[1], cfs["bottom"][2] - 3.0, cfs["bottom"][1])
    stack((cfs["bottom"][0] + 3.0, ring[1], cfs["bottom"][2] - 3.0, ring[1] + 0.6), 1, 3)

    # BIAS SWITCHES
    switches = [(tg1_n, "vb1", "n"), (tg1_p, "vb1", "p"), (tg2_n, "vb2", "n"), (tg2_p, "vb2", "p"),
                (bypass, "vbsink", "n")]
    for device, bias, kind in switches:
        stack(device["combs"]["gate"], 2, 4)
        stack(device["combs"]["vb"], 2, 3)
        switch, dummy = ("bypass", "bypass_b") if kind == "n" else ("bypass_b", "bypass")
        up(device["top"][0], device["top"][2], device["top"][1], switch)
        up(device["bottom"][0], device["bottom"][2], device["bottom"][1], dummy)
        up(device["combs"]["vb"][0], device["combs"]["vb"][2], device["combs"]["vb"][1], bias)
    # sgate from the bypass switch down to the top plate of Cfs
    comb = bypass["combs"]["gate"]
    box("met4", comb[0], cfs["capm"][3] - 1.0, comb[2], comb[3])
    # gate1 on met4 from both gates and RB1 to the gate region
    box("met4", rb1[0][0], gate1_y, gate_region[2], gate1_y + 1.0)
    cuts("via3", (gate_region[0] + 0.1, gate1_y + 0.1, gate_region[2] - 0.1, gate1_y + 0.9), 0.2, 0.2)
    stack(pad(rb1[0]), 1, 4)
    box("met4", rb1[0][0], gate1_y, rb1[0][2], rb1[0][3])
    # vb1 is the lowest channel line, so RB1 reaches it on met2, clear of the header's vdd line
    head = pad(rb1[1])
    stack(head, 1, 2)
    box("met2", head[0], head[1], head[2], channel["vb1"][3])
    # gate2 on met4 from both gates down to Cc2's top plate, RB2 on met2
    for device in (tg2_n, tg2_p):
        comb = device["combs"]["gate"]
        box("met4", comb[0], cc2["capm"][3] - 1.0, comb[2], comb[3])
    comb = tg2_n["combs"]["gate"]
    stack(pad(rb2[1]), 1, 2)
    box("met2", comb[0], comb[1], comb[2], rb2[1][3])
    box("met2", comb[0], rb2[1][1], rb2[1][2], rb2[1][3])
    stack(pad(rb2[0]), 1, 3)
    up(rb2[0][0], rb2[0][2], rb2[0][1], "vb2")
    # wells of the PMOS halves to vdd
    for device in (tg1_p, tg2_p):
        tap = device["taps"]["top"]
        middle = (tap[0] + tap[2]) / 2
        rect = (middle - 0.4, tap[1] - 0.05, middle + 0.4, tap[3] + 0.05)
        stack(rect, 1, 3)
        up(rect[0], rect[2], rect[1], "vdd")

    # PORT LABELS
    spots = {"pad": ("met4", 0.5, cin_middle), "out": ("met3", out_low[0] + 0.25, out_low[3]),
             "drain": ("met3", drain_x + 0.5, m1["diff"][3]), "vss": ("met1", ring[0] + 0.3, height / 2)}
    for net, line in channel.items():
        spots[net] = ("met2", line[0] + 0.5, (line[1] + line[3]) / 2)
    assert sorted(spots) == sorted(PORTS)
    for net, (layer, x, y) in spots.items():
        label(layer, net, x, y)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUT.gds")
    main(sys.argv[1])
