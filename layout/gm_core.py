import os

import pya

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
LAYER = {name: LAYOUT.layer(*number) for name, number in LAYERS.items()}
PIN = {metal: LAYOUT.layer(LAYERS[metal][0], 2) for metal in ("Metal1", "Metal2", "Metal3", "Metal4")}

PCELLS = {}


# PRIMITIVES

def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(cell, name, x, y, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = LAYOUT.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(PCELLS[key].cell_index(), pya.DTrans(rotation, False, x, y)))


def via(cell, level, x, y, pad=0.145):
    """One cut between metal level and level + 1, with a square pad on both."""
    cut = ["Via1", "Via2", "Via3", "Via4"][level - 1]
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        rect(cell, f"Metal{metal}", x - pad, y - pad, x + pad, y + pad)


def stack(cell, x, y, low, high):
    """Vias from Metal low to Metal high; the inner pads meet the minimum area."""
    for level in range(low, high):
        via(cell, level, x, y)
    for metal in range(low + 1, high):
        rect(cell, f"Metal{metal}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, metal, x0, y0, x1, y1, width=0.2):
    """A straight wire between two points on one axis."""
    half = width / 2
    if x0 == x1:
        rect(cell, f"Metal{metal}", x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        rect(cell, f"Metal{metal}", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def label(cell, metal, x, y, text):
    cell.shapes(PIN[f"Metal{metal}"]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(PIN[f"Metal{metal}"]).insert(pya.DText(text, x, y))


# DEVICES

def shapes(layout_cell, layer):
    region = pya.Region(layout_cell.begin_shapes_rec(LAYER[layer])).merged()
    return sorted((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                  for box in (polygon.bbox() for polygon in region.each()))


def mos(cell, kind, x, y, w, l, ng=1):
    """A MOS PCell with its active area's lower left corner at (x, y).

    Returns where the kit drew it: the source and drain strip centres from
    left to right, each gate's x range, and the active area's extent.
    """
    params = dict(w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
    pcell(cell, kind, x, y, **params)
    drawn = PCELLS[(kind, tuple(sorted(params.items())))]
    strips = [x + (x0 + x1) / 2 for x0, y0, x1, y1 in shapes(drawn, "Metal1")]
    gates = [(x + x0, x + x1) for x0, y0, x1, y1 in shapes(drawn, "GatPoly")]
    metal = shapes(drawn, "Metal1")[0]
    active = pya.Region(drawn.begin_shapes_rec(LAYER["Activ"])).bbox()
    return {"strips": strips, "gates": gates, "left": strips[0], "right": strips[-1], "gate": gates[0],
            "bottom": y + active.bottom * 0.001, "top": y + active.top * 0.001,
            "end": x + active.right * 0.001, "mid": snap(y + (metal[1] + metal[3]) / 2)}


def gate_bar(cell, gates, edge, direction, level=1, extend=()):
    """Contacts on each gate beyond the active edge, joined by a Metal1 bar.

    The bar sits 0.22 to 0.52 um past the edge (level 1) or 0.70 to 1.00 um
    (level 2), so it clears the strips, and a level-1 bar may cross gates that
    go on to level 2. extend adds x positions that the bar must also reach.
    """
    near, far = (0.22, 0.52) if level == 1 else (0.70, 1.00)
    y_near, y_far = sorted((edge + direction * near, edge + direction * far))
    y_cont = (y_near + y_far) / 2
    ends = []
    for x0, x1 in gates:
        rect(cell, "GatPoly", x0, edge, x1, edge + direction * far)
        inset = 0.2 if x1 - x0 > 1 else 0.0
        ends += [x0 + inset, x1 - inset]
        if inset:
            x = x0 + inset + 0.07
            while x + 0.16 <= x1 - inset - 0.07 + 1e-6:
                rect(cell, "Cont", x, y_cont - 0.08, x + 0.16, y_cont + 0.08)
                x += 0.34
        else:
            middle = (x0 + x1) / 2
            rect(cell, "Cont", middle - 0.08, y_cont - 0.08, middle + 0.08, y_cont + 0.08)
    ends += [x + sign * 0.2 for x in extend for sign in (-1, 1)]
    rect(cell, "Metal1", min(ends), y_near, max(ends), y_far)
    return y_cont


def jump(cell, x, y):
    """Metal1 to Metal3 in one place; the Metal2 pad is long enough for its minimum area."""
    via(cell, 1, x, y)
    via(cell, 2, x, y)
    rect(cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def strip_to(cell, strip_x, y, line_x):
    """A device strip to a vertical Metal3 line through Metal2."""
    if abs(strip_x - line_x) < 1e-6:
        jump(cell, strip_x, y)
    else:
        via(cell, 1, strip_x, y)
        wire(cell, 2, strip_x, y, line_x, y, width=0.29)
        via(cell, 2, line_x, y)


# UNIT
# One gm_unit is a column UNIT_WIDTH wide: the NMOS sinks and cascodes at the
# bottom, the input pair in its own n-well over them, then the PMOS cascodes,
# loads and tail under the vdd rail. Every unit is drawn the same, so the
# nets it shares with the row run on Metal4 tracks at the heights in TRACK.

UNIT_WIDTH = 9.0
STACK_X = 1.75                  # left edge of the stacked devices
SINK_FINGERS = [1.085, 1.085, 1.085, 1.085, 1.08, 1.08]   # 6.5 um in six fingers on the 5 nm grid
LINE = {"fp": 3.0, "lp": 3.0, "outp": 3.68, "fn": 4.4, "ln": 4.4, "outn": 5.08,
        "cs": 6.5, "inp": 3.15, "inn": 5.75}
BAR_X = 2.4                     # via stacks of the bias gates
PAIR_X = 2.5
CASCODE_X = (2.85, 4.25)

Y_SC = 1.4
Y_SINK = Y_SC + 2 * 1.12 + 0.3 + 0.6
Y_SINK_TOP = Y_SINK + 2 * sum(SINK_FINGERS) + 11 * 0.3
Y_CN = Y_SINK_TOP + 1.4
Y_PAIR = Y_CN + 2.0 + 0.9
Y_PAIR_TOP = Y_PAIR + 3.0
Y_CP = Y_PAIR_TOP + 2.42
Y_LOAD = Y_CP + 2.0 + 0.54
Y_LOAD_TOP = Y_LOAD + 4 * 3.9 + 2 * 4.0 + 5 * 0.3
Y_VDD = Y_LOAD_TOP + 0.75

TRACK = {"vcm": Y_SC - 0.37, "vbnf": Y_SINK_TOP + 0.37, "vcn": Y_CN - 0.37,
         "eqp": Y_PAIR + 0.45, "ap": Y_PAIR + 1.1, "an": Y_PAIR + 1.75, "eqn": Y_PAIR + 2.4,
         "vcp": Y_CP - 0.37, "vbp": Y_LOAD_TOP + 0.37}


def unit(cell, x, nets=None):
    """One gm_unit at x. nets maps inp, inn, outp, outn to their tracks; None draws a dummy."""
    dummy = nets is None

    # SUPPLY RAILS AND TAPS
    rect(cell, "Metal1", x, 0, x + UNIT_WIDTH, 0.6)
    rect(cell, "Metal1", x, Y_VDD, x + UNIT_WIDTH, Y_VDD + 0.6)
    pcell(cell, "ptap1", x + 0.3, 0, w="1u", l=f"{Y_CN + 2.0:.3f}u")
    tap_bottom = Y_PAIR_TOP + 2.75
    pcell(cell, "ntap1", x + 0.3, tap_bottom, w="1u", l=f"{Y_VDD + 0.6 - tap_bottom:.3f}u")
    rect(cell, "NWell", x, Y_PAIR_TOP + 2.11, x + UNIT_WIDTH, Y_VDD + 0.84)
    rect(cell, "Metal1", x + 0.46, 0, x + STACK_X + 0.23, Y_SINK_TOP)
    rect(cell, "Metal1", x + 0.46, Y_LOAD, x + STACK_X + 0.23, Y_VDD + 0.6)

    # NMOS SINKS
    sx = x + STACK_X
    fingers, y = [], Y_SC
    for name in ("scp", "scn"):
        fingers.append((name, mos(cell, "nmos", sx, y, 1.12, 4.5)))
        y += 1.12 + 0.3
    y += 0.3
    order = "pnnppnnppnnp"
    for index, side in enumerate(order):
        w = SINK_FINGERS[order[:index].count(side)]
        fingers.append(("sf" + side, mos(cell, "nmos", sx, y, w, 6.0)))
        y += w + 0.3
    sc = [device for name, device in fingers if name.startswith("sc")]
    sinks = [device for name, device in fingers if name.startswith("sf")]
    for upper, lower in zip(fingers[1:], fingers[:-1]):
        if upper[0][:2] == lower[0][:2]:
            rect(cell, "GatPoly", *upper[1]["gate"][:1], lower[1]["top"], upper[1]["gate"][1], upper[1]["bottom"])
    vcm_y = gate_bar(cell, [sc[0]["gate"]], Y_SC, -1, extend=[x + BAR_X])
    vbnf_y = gate_bar(cell, [sinks[-1]["gate"]], Y_SINK_TOP, 1, extend=[x + BAR_X])

    # NMOS CASCODES
    cnp = mos(cell, "nmos", x + CASCODE_X[0], Y_CN, 2.0, 0.3)
    cnn = mos(cell, "nmos", x + CASCODE_X[1], Y_CN, 2.0, 0.3)
    vcn_y = gate_bar(cell, [cnp["gate"], cnn["gate"]], Y_CN, -1, extend=[x + BAR_X])

    # INPUT PAIR
    # Four fingers A B B A share their diffusions: the pitch l + 0.38 lays each
    # strip exactly over its neighbour's.
    pair = [mos(cell, "pmos", x + PAIR_X + 0.88 * k, Y_PAIR, 3.0, 0.5) for k in range(4)]
    strips = [pair[0]["left"]] + [device["right"] for device in pair]
    # inp contacts below the pair and inn above, so the two gate bars never run side by side
    inp_y = gate_bar(cell, [pair[0]["gate"], pair[3]["gate"]], Y_PAIR, -1)
    inn_y = gate_bar(cell, [pair[1]["gate"], pair[2]["gate"]], Y_PAIR_TOP, 1, extend=[x + LINE["inn"]])
    pcell(cell, "ntap1", x + 6.8, Y_PAIR, w="1u", l="1u")
    rect(cell, "NWell", x + PAIR_X - 0.31, Y_PAIR - 0.31, x + 8.44, Y_PAIR_TOP + 0.31)

    # PMOS CASCODES
    cpp = mos(cell, "pmos", x + CASCODE_X[0], Y_CP, 2.0, 0.3)
    cpn = mos(cell, "pmos", x + CASCODE_X[1], Y_CP, 2.0, 0.3)
    vcp_y = gate_bar(cell, [cpp["gate"], cpn["gate"]], Y_CP, -1, extend=[x + BAR_X])
    rect(cell, "pSD", x + CASCODE_X[0] - 0.18, Y_CP - 0.3, x + CASCODE_X[1] + 1.16, Y_CP + 2.3)

    # PMOS LOADS AND TAIL
    loads, y = [], Y_LOAD
    for name in ("lp", "ln", "cs", "cs", "ln", "lp"):
        w, l = (4.0, 2.0) if name == "cs" else (3.9, 4.0)
        loads.append((name, mos(cell, "pmos", sx, y, w, l)))
        y += w + 0.3
    for (_, lower), (_, upper) in zip(loads[:-1], loads[1:]):
        width = min(lower["gate"][1], upper["gate"][1]) - lower["gate"][0]
        rect(cell, "GatPoly", lower["gate"][0], lower["top"], lower["gate"][0] + width, upper["bottom"])
    vbp_y = gate_bar(cell, [loads[-1][1]["gate"]], Y_LOAD_TOP, 1, extend=[x + BAR_X])

    if dummy:
        # Every terminal of a dummy goes to the supply of its well, so LVS drops it.
        rect(cell, "Metal1", x + 0.46, 0, x + 8.45, Y_CN + 2.0)
        rect(cell, "Metal1", x + 0.46, Y_CP - 0.6, x + 6.45, Y_VDD + 0.6)
        rect(cell, "Metal1", x + PAIR_X, Y_PAIR - 0.6, x + 7.7, Y_PAIR_TOP + 0.6)
        rect(cell, "Metal1", x + 6.0, Y_PAIR, x + 7.7, Y_CP - 0.6)
        return

    # FOLDING NODES
    line = {name: x + offset for name, offset in LINE.items()}
    for name, device in fingers:
        strip_to(cell, device["right"], device["mid"], line["f" + name[-1]])
    for device, node in ((cnp, "fp"), (cnn, "fn")):
        strip_to(cell, device["left"], device["mid"], line[node])
    wire(cell, 3, line["fp"], sc[0]["mid"], line["fp"], cnp["mid"])
    wire(cell, 3, line["fn"], sc[1]["mid"], line["fn"], cnn["mid"])

    # PAIR WIRING
    # fp and fn go on from the cascode sources to the pair on Metal2, so no
    # folding line runs beside the Metal3 outputs. cs crosses the pair at its top.
    for index, (node, y) in enumerate((("fp", 1.5), ("cs", 2.5), ("fn", 0.5), ("cs", 2.5), ("fp", 1.5))):
        via(cell, 1, strips[index], Y_PAIR + y)
    wire(cell, 2, strips[0], Y_PAIR + 1.5, strips[4], Y_PAIR + 1.5, width=0.29)
    riser_x = strips[0] - 0.1      # clears the inp jump on Metal2
    wire(cell, 2, riser_x, cnp["mid"], cnp["left"], cnp["mid"], width=0.5)
    wire(cell, 2, riser_x, cnp["mid"], riser_x, Y_PAIR + 1.5, width=0.29)
    wire(cell, 2, line["fn"], cnn["mid"], line["fn"], Y_PAIR + 0.5, width=0.29)
    wire(cell, 2, strips[1], Y_PAIR + 2.5, x + 7.3, Y_PAIR + 2.5, width=0.29)
    wire(cell, 2, x + 7.3, Y_PAIR + 0.5, x + 7.3, Y_PAIR + 2.5, width=0.29)
    via(cell, 1, x + 7.3, Y_PAIR + 0.5)
    via(cell, 2, line["cs"], Y_PAIR + 2.5)

    # OUTPUTS
    for lower, upper, node, side in ((cnp, cpp, "outp", "right"), (cnn, cpn, "outn", "right")):
        strip_to(cell, lower[side], lower["mid"], line[node])
        strip_to(cell, upper[side], upper["mid"], line[node])
        wire(cell, 3, line[node], lower["mid"], line[node], upper["mid"])
        via(cell, 3, line[node], TRACK[nets[node]])

    # LOADS AND TAIL
    for name, device in loads:
        strip_to(cell, device["right"], device["mid"], line[name])
    strip_to(cell, cpp["left"], cpp["mid"], line["lp"])
    strip_to(cell, cpn["left"], cpn["mid"], line["ln"])
    for name in ("lp", "ln"):
        ends = [device["mid"] for node, device in loads if node == name]
        wire(cell, 3, line[name], (cpp if name == "lp" else cpn)["mid"], line[name], max(ends))
    tails = [device["mid"] for node, device in loads if node == "cs"]
    wire(cell, 3, line["cs"], Y_PAIR + 2.5, line["cs"], max(tails))

    # GATES TO THE TRACKS
    for y in (vcm_y, vbnf_y, vcn_y, vcp_y, vbp_y):
        stack(cell, x + BAR_X, y, 1, 4)
    for node, bar_y in (("inp", inp_y), ("inn", inn_y)):
        jump(cell, line[node], bar_y)
        wire(cell, 3, line[node], bar_y, line[node], TRACK[nets[node]])
        via(cell, 3, line[node], TRACK[nets[node]])




# CMFB SENSE PAIR
# The sense and reference devices of gm_cmfb sit at the row's left end at the
# height of the unit pairs, so eqp and eqn reach their gates in a few microns.
# Fingers sp ref ref sn share diffusions like a unit pair.

SENSE_X = -6.0


def sense(cell, links):
    x = SENSE_X
    fingers = [mos(cell, "pmos", x + 0.88 * k, Y_PAIR, 4.0, 0.5) for k in range(4)]
    strips = [fingers[0]["left"]] + [finger["right"] for finger in fingers]
    top = fingers[0]["top"]
    vref_y = gate_bar(cell, [fingers[1]["gate"], fingers[2]["gate"]], top, 1)
    eqp_y = gate_bar(cell, [fingers[0]["gate"]], top, 1, level=2, extend=[x - 0.45])
    eqn_y = gate_bar(cell, [fingers[3]["gate"]], top, 1, level=2, extend=[x + 4.27])
    pcell(cell, "ntap1", x - 1.6, Y_PAIR + 0.7, w="1u", l="1u")
    rect(cell, "NWell", x - 2.24, Y_PAIR - 0.31, x + 4.13, top + 0.31)

    # gates on eqp and eqn
    for jump_x, bar_y, net in ((x - 0.45, eqp_y, "eqp"), (x + 4.27, eqn_y, "eqn")):
        jump(cell, jump_x, bar_y)
        wire(cell, 3, jump_x, bar_y, jump_x, TRACK[net])
        via(cell, 3, jump_x, TRACK[net])

    # drains and sources
    for index, y in ((0, 2.0), (1, 1.2), (2, 3.0), (3, 1.2), (4, 2.0)):
        via(cell, 1, strips[index], Y_PAIR + y)
    wire(cell, 2, strips[0], Y_PAIR + 2.0, strips[4], Y_PAIR + 2.0, width=0.29)
    wire(cell, 2, x - 1.1, Y_PAIR + 1.2, strips[3], Y_PAIR + 1.2, width=0.29)
    via(cell, 1, x - 1.1, Y_PAIR + 1.2)

    # to the links
    for net, stub_x, y in (("sd", strips[0], Y_PAIR + 2.0), ("ct", strips[1], Y_PAIR + 1.2),
                           ("vcm", strips[2], Y_PAIR + 3.0), ("vref", strips[2], vref_y)):
        stack(cell, stub_x, y, 1 if net == "vref" else 2, 4)
        if net == "vcm":
            rect(cell, "Metal2", stub_x - 0.15, y - 0.25, stub_x + 0.15, y + 0.25)
        wire(cell, 4, LINK[net], y, stub_x, y, width=0.3)
        links[net].append(y)


# BIAS BLOCK
# bias_gen and the rest of gm_cmfb sit under the row in three bands. A band
# is a row of devices, a channel of Metal4 tracks and a second row, with the
# gates facing the channel. The upper row comes down to the tracks on Metal3
# and the lower row goes up on Metal5, so their risers never meet. A source
# on a supply goes straight to its row's tap strip on Metal2.

# name: (kind, l, [(fingers, total width)], drain, gate, source)
DEVICES = {
    "cmfb_tail": ("pmos", 2.0, [(8, 32.0)], "ct", "vbp", "vdd"),
    "cmfb_dis": ("nmos", 3.0, [(8, 8.0)], "sd", "sd", "vss"),
    "cmfb_dio": ("nmos", 3.0, [(8, 8.0)], "vcm", "vcm", "vss"),
    "gm1": ("pmos", 0.5, [(2, 6.0)], "vbg", "vbg", "vdd"),
    "gm4": ("pmos", 0.5, [(8, 24.0)], "gd4", "vbg", "src"),
    "pc4": ("pmos", 0.5, [(1, 4.0)], "vbn", "vcp", "gd4"),
    "mn1": ("nmos", 3.0, [(1, 5.0)], "vbg", "vbn", "sn1"),
    "mb1": ("nmos", 10.0, [(1, 5.0)], "sn1", "vbn", "vss"),
    "mn2": ("nmos", 3.0, [(1, 5.0)], "vbn", "vbn", "sn2"),
    "mb2": ("nmos", 10.0, [(1, 5.0)], "sn2", "vbn", "vss"),
    "mn3": ("nmos", 3.0, [(1, 5.0)], "vbp", "vbn", "sn3"),
    "mb3": ("nmos", 10.0, [(1, 5.0)], "sn3", "vbn", "vss"),
    "pb": ("pmos", 2.0, [(1, 4.0)], "vbp", "vbp", "vdd"),
    "pf": ("pmos", 2.0, [(1, 4.0)], "vbnf", "vbp", "vdd"),
    "nf": ("nmos", 6.0, [(4, 4.0)], "vbnf", "vbnf", "vss"),
    "pcn": ("pmos", 2.0, [(1, 4.0)], "vcn", "vbp", "vdd"),
    "ncn": ("nmos", 0.3, [(1, 2.0)], "vcn", "vcn", "vcx"),
    "ncp": ("nmos", 3.0, [(1, 5.0)], "vcp", "vbn", "snc"),
    "nbp": ("nmos", 10.0, [(1, 5.0)], "snc", "vbn", "vss"),
    "pcp": ("pmos", 4.0, [(1, 1.0)], "vcp", "vcp", "vdd"),
    "hold": ("pmos", 40.0, [(1, 0.15)], "vcp", "vss", "vdd"),
    "pr": ("pmos", 2.0, [(1, 4.0)], "vref", "vbp", "vdd"),
    "nr": ("nmos", 2.0, [(1, 1.75)], "vref", "vref", "vss"),
    "sf": ("pmos", 2.0, [(6, 26.1)], "sfc", "vbp", "vdd"),
    "sfc": ("pmos", 0.5, [(4, 16.0)], "ib_sf", "vcp", "sfc"),
    # 13.24 um in ten fingers is drawn exactly as eight of 1.325 um and two of 1.32 um
    "amp": ("nmos", 6.0, [(8, 10.6), (2, 2.64)], "ampc", "vbnf", "vss"),
    "ampc": ("nmos", 0.5, [(4, 16.0)], "ib_amp", "vcn", "ampc"),
    "slc": ("nmos", 6.0, [(8, 10.6), (2, 2.64)], "slcc", "vbnf", "vss"),
    "slcc": ("nmos", 0.5, [(4, 16.0)], "ib_slc", "vcn", "slcc"),
    "pu": ("pmos", 40.0, [(1, 0.15)], "kick", "vss", "vdd"),
    "pd": ("nmos", 1.0, [(1, 2.0)], "kick", "vbn", "vss"),
    "inj": ("nmos", 1.0, [(1, 1.0)], "vbg", "kick", "vbn"),
}

LINK = {net: -9.0 - 0.6 * index for index, net in enumerate(
    ["vss", "vdd", "vbp", "vcp", "vcn", "vbnf", "vcm", "vref", "ct", "sd", "vbn", "vbg", "src", "kick", "vcx"])}
BIAS_X = -6.0


def riser(cell, x, y, track_y, metal, start):
    """From a pad on Metal start at (x, y) to a channel track on Metal4."""
    stack(cell, x, y, start, metal)
    wire(cell, metal, x, y, x, track_y)
    via(cell, metal - 1 if metal == 5 else 3, x, track_y)


def device(cell, x, edge, facing, name, rail_y, channel, reach):
    """One device of DEVICES at x; returns the x where the next may start."""
    kind, l, parts, drain, gate, source = DEVICES[name]
    drawn = []
    for fingers, width in parts:
        y = edge if facing < 0 else edge - width / fingers
        drawn.append(mos(cell, kind, x, y, width, l, fingers))
        x = drawn[-1]["end"] + 0.3
    roles = [(strip, "s" if index % 2 == 0 else "d") for part in drawn for index, strip in enumerate(part["strips"])]
    metal = 3 if facing < 0 else 5

    # SOURCE AND DRAIN LINES
    if len(roles) == 2:
        line_y = {"s": drawn[0]["mid"], "d": drawn[0]["mid"]}
    elif facing < 0:
        line_y = {"s": min(part["top"] for part in drawn) - 0.25, "d": edge + 0.25}
    else:
        line_y = {"s": max(part["bottom"] for part in drawn) + 0.25, "d": edge - 0.25}
    for role in "sd":
        xs = [strip for strip, each in roles if each == role]
        for strip in xs:
            via(cell, 1, strip, line_y[role])
            if drawn[0]["top"] - drawn[0]["bottom"] < 0.5:
                # a narrow finger's strip is too small an area on its own
                rect(cell, "Metal1", strip - 0.145, line_y[role] - 0.145, strip + 0.145, line_y[role] - facing * 0.25)
        if len(xs) == 1:
            rect(cell, "Metal2", xs[0] - 0.15, line_y[role] - 0.25, xs[0] + 0.15, line_y[role] + 0.25)
        else:
            wire(cell, 2, xs[0], line_y[role], xs[-1], line_y[role], width=0.29)
    first = {role: next(strip for strip, each in roles if each == role) for role in "sd"}
    if source in ("vdd", "vss"):
        wire(cell, 2, first["s"], line_y["s"], first["s"], rail_y)
        via(cell, 1, first["s"], rail_y)
    else:
        riser(cell, first["s"], line_y["s"], channel[source], metal, 2)
        reach[source].append(first["s"])
    riser(cell, first["d"], line_y["d"], channel[drain], metal, 2)
    reach[drain].append(first["d"])

    # GATE
    gate_x = drawn[-1]["end"] + 0.45
    bar_y = gate_bar(cell, [g for part in drawn for g in part["gates"]], edge, facing, extend=[gate_x])
    riser(cell, gate_x, bar_y, channel[gate], metal, 1)
    reach[gate].append(gate_x)
    return gate_x + 0.7


# name: (length, one end, other end); w = 0.5 um, no bends
RESISTORS = {"res": (48.0, "vdd", "src"), "rcx": (138.0, "vcx", "vss")}


def resistor(cell, x, edge, facing, name, rail_y, channel, reach):
    """An rppd turned to lie along the row, its body on the channel side of edge."""
    length, one, other = RESISTORS[name]
    y = edge if facing < 0 else edge - 0.5
    pcell(cell, "rppd", x + length + 0.61, y, rotation=1, w="0.5u", l=f"{length:.1f}u", b="0")
    metal = 3 if facing < 0 else 5
    for head_x, net in ((x + 0.33, one), (x + length + 0.89, other)):
        riser(cell, head_x, y + 0.25, channel[net], metal, 1)
        reach[net].append(head_x)
    return x + length + 1.22 + 0.7


def finger_height(name):
    return max(width / fingers for fingers, width in DEVICES[name][2]) if name in DEVICES else 0.5


def band(cell, top, upper, lower, nets, links, upper_rail=True):
    """Two rows of devices around a channel of Metal4 tracks; returns the band's bottom and its tracks."""
    reach = {net: [] for net in nets}
    height = max(finger_height(name) for name in upper)
    upper_edge = top - 1.6 - max(height, 0.3) if upper_rail else top - 0.5
    channel = {net: upper_edge - 1.2 - 0.6 * index for index, net in enumerate(nets)}
    lower_edge = min(channel.values()) - 1.2
    lower_rail = lower_edge - max(finger_height(name) for name in lower) - 1.1

    for names, edge, facing, rail_y in ((upper, upper_edge, -1, top - 0.5), (lower, lower_edge, 1, lower_rail)):
        x = BIAS_X
        end = None
        for name in names:
            if name == "|":
                # past this gap a PMOS whose bulk is its source gets its own well and tap
                end, x = x, x + 3.0
                continue
            place = resistor if name in RESISTORS else device
            start, x = x, place(cell, x, edge, facing, name, rail_y, channel, reach)
        if end is not None:
            source_y = edge + finger_height(name) - 0.25
            tap_x = x - 0.2
            pcell(cell, "ntap1", tap_x, source_y - 0.5, w="1u", l="1u")
            wire(cell, 2, x - 1.3, source_y, tap_x + 0.5, source_y, width=0.29)
            via(cell, 1, tap_x + 0.5, source_y)
            rect(cell, "NWell", start - 0.31, edge - 0.31, tap_x + 1.64, source_y + 1.14)
        if facing < 0 and not upper_rail:
            continue
        end = x if end is None else end
        tap = "ntap1" if facing < 0 else "ptap1"
        pcell(cell, tap, BIAS_X, rail_y - 0.5, w=f"{end - BIAS_X:.3f}u", l="1u")
        rail = "vdd" if facing < 0 else "vss"
        rect(cell, "Metal1", LINK[rail], rail_y - 0.3, BIAS_X + 0.5, rail_y + 0.3)
        stack(cell, LINK[rail], rail_y, 1, 5)
        links[rail].append(rail_y)
        if facing < 0:
            rect(cell, "NWell", BIAS_X - 0.31, edge - 0.31, end + 0.24, top + 0.24)

    for net, y in channel.items():
        xs = reach[net] + [LINK[net] if net in LINK else BIAS_X]
        wire(cell, 4, min(xs), y, max(xs), y, width=0.3)
        if net in LINK:
            links[net].append(y)
    return lower_rail - 0.5, channel


# ASSEMBLY

GM2 = {"inp": "eqp", "inn": "eqn", "outp": "eqp", "outn": "eqn"}
GM1 = {"inp": "an", "inn": "ap", "outp": "eqp", "outn": "eqn"}
ROW = [None] + [GM2] * 6 + [GM1] + [GM2] * 6 + [None]


def gm_core():
    cell = LAYOUT.create_cell("gm_core")
    links = {net: [] for net in LINK}
    right = UNIT_WIDTH * len(ROW)

    # UNIT ROW
    # gm1 in the middle, six gm2 on each side, a dummy at each end
    for index, nets in enumerate(ROW):
        unit(cell, UNIT_WIDTH * index, nets)
    last = UNIT_WIDTH * (len(ROW) - 1)
    for net in ("vcm", "vbnf", "vcn", "vcp", "vbp"):
        wire(cell, 4, LINK[net], TRACK[net], last, TRACK[net], width=0.3)
        links[net].append(TRACK[net])
    center = UNIT_WIDTH * ROW.index(GM1)
    # ap,an end at gm1: the follower's wires to the bank and to gm1 belong to the level above
    for net in ("ap", "an"):
        wire(cell, 4, center + 2.2, TRACK[net], center + 6.0, TRACK[net], width=0.3)
    wire(cell, 4, SENSE_X - 0.6, TRACK["eqp"], right, TRACK["eqp"], width=0.3)
    wire(cell, 4, SENSE_X + 4.12, TRACK["eqn"], right, TRACK["eqn"], width=0.3)
    for rail, y in (("vss", 0.3), ("vdd", Y_VDD + 0.3)):
        rect(cell, "Metal1", LINK[rail], y - 0.3, 0, y + 0.3)
        stack(cell, LINK[rail], y, 1, 5)
        links[rail].append(y)
    sense(cell, links)

    # BIAS BANDS
    # band C: the cascode bias resistor over the exported NMOS mirrors
    bottom, channel_c = band(cell, -2.0, ["rcx"], ["amp", "ampc", "slc", "slcc"],
                                ["vcx", "vss", "ampc", "slcc", "vbnf", "vcn", "ib_amp", "ib_slc"], links,
                                upper_rail=False)
    # band A: PMOS mirrors and the gm devices over the CMFB sinks and start-up
    bottom, channel_a = band(cell, bottom - 1.0,
                                   ["cmfb_tail", "pr", "pb", "pf", "pcn", "sf", "sfc", "pcp", "pc4", "gm1", "|", "gm4"],
                                   ["cmfb_dis", "cmfb_dio", "nf", "ncn", "nr", "pd", "inj"],
                                   ["ct", "sd", "vcm", "vref", "vbp", "vbnf", "vcn", "vcp", "sfc", "ib_sf", "gd4",
                                    "vbn", "vbg", "src", "kick", "vcx"], links)
    # band B: the long pull-ups over the beta multiplier's NMOS and its resistor
    bottom, _ = band(cell, bottom - 1.0, ["hold", "pu"],
                                ["mn1", "mn2", "mn3", "ncp", "mb1", "mb2", "mb3", "nbp", "res"],
                                ["vcp", "vss", "kick", "vbg", "vbn", "sn1", "sn2", "sn3", "snc", "vbp", "vdd", "src"],
                                links)

    # LINKS
    for net, ys in links.items():
        wire(cell, 5, LINK[net], min(ys), LINK[net], max(ys))
        for y in ys:
            via(cell, 4, LINK[net], y)

    # PORTS
    for net in ("eqp", "eqn"):
        label(cell, 4, right - 0.3, TRACK[net], net)
    for net in ("ap", "an"):
        label(cell, 4, center + 4.0, TRACK[net], net)
    label(cell, 4, BIAS_X + 0.5, channel_a["ib_sf"], "ib_sf")
    label(cell, 4, BIAS_X + 0.5, channel_c["ib_amp"], "ib_amp")
    label(cell, 4, BIAS_X + 0.5, channel_c["ib_slc"], "ib_slc")
    label(cell, 1, right - 0.3, 0.3, "vss")
    label(cell, 1, right - 0.3, Y_VDD + 0.3, "vdd")
    return cell


# MAIN

if __name__ == "__main__":
    gm_core()
    os.makedirs("build/gds", exist_ok=True)
    LAYOUT.write("build/gds/gm_core.gds")
