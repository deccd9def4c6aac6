import os

import pya

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0),
}
LAYER = {name: LAYOUT.layer(*number) for name, number in LAYERS.items()}
PIN = {metal: LAYOUT.layer(LAYERS[metal][0], 2) for metal in ("Metal1", "Metal2", "Metal3", "Metal4")}

PCELLS = {}


# PRIMITIVES

def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(cell, name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = LAYOUT.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(PCELLS[key].cell_index(), pya.DTrans(x, y)))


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
# A single-finger MOS at (x, y) has its active area from (x, y) to
# (x + l + 0.68, y + w), a source or drain strip centred 0.15 in from each side
# and its gate from x + 0.34 to x + 0.34 + l.

def mos(cell, kind, x, y, w, l):
    pcell(cell, kind, x, y, w=f"{w:.3f}u", l=f"{l:.3f}u", ng="1")
    return {"left": x + 0.15, "right": x + l + 0.53, "gate": (x + 0.34, x + 0.34 + l),
            "bottom": y, "top": y + w, "mid": snap(y + w / 2)}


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
LINE = {"fp": 3.0, "lp": 3.0, "outp": 3.68, "outn": 4.4, "fn": 5.08, "ln": 5.08,
        "cs": 6.5, "inp": 5.75, "inn": 2.4}
BAR_X = 2.4                     # via stacks of the bias gates
PAIR_X = 2.5
CASCODE_X = (2.85, 4.25)

Y_SC = 1.4
Y_SINK = Y_SC + 2 * 1.12 + 0.3 + 0.6
Y_SINK_TOP = Y_SINK + 2 * sum(SINK_FINGERS) + 11 * 0.3
Y_CN = Y_SINK_TOP + 1.4
Y_PAIR = Y_CN + 2.0 + 0.7
Y_PAIR_TOP = Y_PAIR + 3.0
Y_CP = Y_PAIR_TOP + 2.42
Y_LOAD = Y_CP + 2.0 + 0.54
Y_LOAD_TOP = Y_LOAD + 4 * 3.9 + 2 * 4.0 + 5 * 0.3
Y_VDD = Y_LOAD_TOP + 0.75
UNIT_HEIGHT = Y_VDD + 0.6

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
    inp_y = gate_bar(cell, [pair[0]["gate"], pair[3]["gate"]], Y_PAIR_TOP, 1)
    inn_y = gate_bar(cell, [pair[1]["gate"], pair[2]["gate"]], Y_PAIR_TOP, 1, level=2, extend=[x + LINE["inn"]])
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
        rect(cell, "Metal1", x + PAIR_X, Y_PAIR, x + 7.7, Y_PAIR_TOP + 1.0)
        rect(cell, "Metal1", x + 6.0, Y_PAIR, x + 7.7, Y_CP - 0.6)
        return

    # FOLDING NODES
    line = {name: x + offset for name, offset in LINE.items()}
    for name, device in fingers:
        strip_to(cell, device["right"], device["mid"], line["f" + name[-1]])
    for device, node in ((cnp, "fp"), (cnn, "fn")):
        side = "left" if node == "fp" else "right"
        strip_to(cell, device[side], device["mid"], line[node])
    wire(cell, 3, line["fp"], sc[0]["mid"], line["fp"], Y_PAIR + 1.5)
    wire(cell, 3, line["fn"], sc[1]["mid"], line["fn"], Y_PAIR + 2.5)

    # PAIR WIRING
    for index, (node, y) in enumerate((("fp", 1.5), ("cs", 0.5), ("fn", 2.5), ("cs", 0.5), ("fp", 1.5))):
        via(cell, 1, strips[index], Y_PAIR + y)
    wire(cell, 2, strips[0], Y_PAIR + 1.5, strips[4], Y_PAIR + 1.5, width=0.29)
    wire(cell, 2, strips[2], Y_PAIR + 2.5, line["fn"], Y_PAIR + 2.5, width=0.29)
    via(cell, 2, line["fp"], Y_PAIR + 1.5)
    via(cell, 2, line["fn"], Y_PAIR + 2.5)
    wire(cell, 2, strips[1], Y_PAIR + 0.5, x + 7.3, Y_PAIR + 0.5, width=0.29)
    via(cell, 1, x + 7.3, Y_PAIR + 0.5)
    via(cell, 2, line["cs"], Y_PAIR + 0.5)

    # OUTPUTS
    for lower, upper, node, side in ((cnp, cpp, "outp", "right"), (cnn, cpn, "outn", "left")):
        strip_to(cell, lower[side], lower["mid"], line[node])
        strip_to(cell, upper[side], upper["mid"], line[node])
        wire(cell, 3, line[node], lower["mid"], line[node], upper["mid"])
        via(cell, 3, line[node], TRACK[nets[node]])

    # LOADS AND TAIL
    for name, device in loads:
        strip_to(cell, device["right"], device["mid"], line[name])
    strip_to(cell, cpp["left"], cpp["mid"], line["lp"])
    strip_to(cell, cpn["right"], cpn["mid"], line["ln"])
    for name in ("lp", "ln"):
        ends = [device["mid"] for node, device in loads if node == name]
        wire(cell, 3, line[name], (cpp if name == "lp" else cpn)["mid"], line[name], max(ends))
    tails = [device["mid"] for node, device in loads if node == "cs"]
    wire(cell, 3, line["cs"], Y_PAIR + 0.5, line["cs"], max(tails))

    # GATES TO THE TRACKS
    for y in (vcm_y, vbnf_y, vcn_y, vcp_y, vbp_y):
        stack(cell, x + BAR_X, y, 1, 4)
    for node, bar_y in (("inp", inp_y), ("inn", inn_y)):
        jump(cell, line[node], bar_y)
        wire(cell, 3, line[node], bar_y, line[node], TRACK[nets[node]])
        via(cell, 3, line[node], TRACK[nets[node]])


def tracks(cell, x0, x1, names):
    for name in names:
        wire(cell, 4, x0, TRACK[name], x1, TRACK[name], width=0.3)
