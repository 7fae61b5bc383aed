import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# BITCELL GRID (nm)
PITCH_X, PITCH_Y = 3700, 1160
GATE_LOW, MIDDLE, GATE_HIGH = 290, 580, 870
NMOS_X, SPLIT_X, PMOS_X = 450, 900, 1400           # left strips and the left VSS line
ACCESS_L, PULLDOWN_L = 140, 130                     # the loads share the pull-down gate
ROWS, COLUMNS = 16, 8

# SELECTOR
FINGER_MAX = 1500        # every n-well stays under 3 um across, where the deck would grow nBuLay
TRACK = 420
STAGES = [("XH@VA", ""), ("XP@11", "XN@11"), ("XP@10", "XN@10"), ("XP@8 XP@9", "XN@8 XN@9"),
          ("XP@2 XP@1", "XN@2 XN@1"), ("X@LS.XP2 X@LS.XP1 XP@H X@LS.XPI", "X@LS.XN2 X@LS.XN1 X@LS.XNI"),
          ("XP@3 XP@4 XP@5", "XN@4 XN@3 XN@5"), ("XP@6", "XN@6"), ("XP@7", "XN@7"), ("XP@12 XP@14", "XN@12 XN@14"), ("XH@MX", "XN@13")]
RAILS = {("VSS", False): -800, ("VAOK", False): -1220,                   # under the nMOS row
         ("VMAX", True): 700, ("VA", True): 1120, ("VAOK", True): 1540, ("VMC", True): 2380, ("VWL", True): 2380}
LONG = 4000              # nets longer than this keep the tracks beside them clear
TIE_REACH = 18000        # nMOS Activ to the nearest substrate tie, under the 20 um latch-up rule
WEAKEST = ["H", "NV", "NVB", "STOP", "N3B", "N3", "REP", "GMX", "GVA"]   # by driver strength, first served nearest its devices
STRAPS = {"VSS": -600, "VMAX": -1100, "VMC": -1600, "VA": -2100, "VAOK": -2600}

layout = db.Layout()
layout.dbu = 0.001


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(x, y)))


# BITCELL

def bitcell():
    """The left half is drawn, and turned by 180 degrees about the centre for the right half."""
    cell = layout.create_cell("bitcell")
    half = []

    def add(layer, x1, y1, x2, y2):
        half.append((layer, x1, y1, x2, y2))

    # pull-down and access strip, VSS below and the bitline above
    add(ACTIV, NMOS_X - 180, -150, NMOS_X + 180, MIDDLE + 150)
    add(ACTIV, NMOS_X - 100, MIDDLE + 150, NMOS_X + 100, PITCH_Y - 150)
    add(ACTIV, NMOS_X - 150, PITCH_Y - 150, NMOS_X + 150, PITCH_Y + 150)

    # load strip, VMC below
    add(ACTIV, PMOS_X - 150, -150, PMOS_X + 150, 150)
    add(ACTIV, PMOS_X - 75, 150, PMOS_X + 75, MIDDLE - 150)
    add(ACTIV, PMOS_X - 150, MIDDLE - 150, PMOS_X + 150, MIDDLE + 150)

    # inverter gate, contacted beside the other load
    gate_contact = PITCH_X - PMOS_X - 370
    add(POLY, NMOS_X - 360, GATE_LOW - PULLDOWN_L // 2, gate_contact, GATE_LOW + PULLDOWN_L // 2)
    add(POLY, gate_contact - 150, GATE_LOW - 150, gate_contact + 150, GATE_LOW + 150)

    # access gate, joined at the cell edge to the mirrored neighbour's
    add(POLY, 0, GATE_HIGH - ACCESS_L // 2, NMOS_X + 280, GATE_HIGH + ACCESS_L // 2)
    add(POLY, -150, GATE_HIGH - 150, 150, GATE_HIGH + 150)

    for x, y in [(NMOS_X, 0), (NMOS_X, MIDDLE), (NMOS_X, PITCH_Y), (PMOS_X, 0), (PMOS_X, MIDDLE),
                 (gate_contact, GATE_LOW), (0, GATE_HIGH)]:
        add(CONT, x - 80, y - 80, x + 80, y + 80)

    # storage node and pads
    add(METAL1, NMOS_X - 80, MIDDLE - 130, NMOS_X + 80, MIDDLE + 130)
    add(METAL1, NMOS_X - 80, MIDDLE - 80, PMOS_X + 80, MIDDLE + 80)
    add(METAL1, PMOS_X - 80, MIDDLE - 130, PMOS_X + 80, GATE_HIGH + 80)
    add(METAL1, PMOS_X - 80, GATE_HIGH - 80, PITCH_X - gate_contact + 130, GATE_HIGH + 80)
    add(METAL1, NMOS_X - 130, -105, SPLIT_X + 145, 105)
    add(METAL1, PMOS_X - 130, -180, PMOS_X + 130, 180)
    add(METAL1, NMOS_X - 105, PITCH_Y - 225, NMOS_X + 105, PITCH_Y + 225)
    add(METAL1, -105, GATE_HIGH - 240, 105, GATE_HIGH + 195)

    # column lines and the wordline riser
    for x, y in [(SPLIT_X, 0), (PMOS_X, 0), (NMOS_X, PITCH_Y), (0, GATE_HIGH)]:
        add(VIA1, x - 95, y - 95, x + 95, y + 95)
    for x in (NMOS_X, SPLIT_X, PMOS_X):
        add(METAL2, x - 100, 0, x + 100, PITCH_Y)
    add(METAL2, -100, MIDDLE - 285, 100, GATE_HIGH + 145)
    add(VIA2, -95, MIDDLE - 95, 95, MIDDLE + 95)

    for layer, x1, y1, x2, y2 in half:
        rect(cell, layer, x1, y1, x2, y2)
        rect(cell, layer, PITCH_X - x1, PITCH_Y - y1, PITCH_X - x2, PITCH_Y - y2)

    rect(cell, NWELL, PMOS_X - 460, 0, PITCH_X - PMOS_X + 460, PITCH_Y)
    rect(cell, PSD, PMOS_X - 460, 0, PITCH_X - PMOS_X + 460, PITCH_Y)
    return cell


# ARRAY AND MESH

def array(top):
    cell = bitcell()
    width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y
    turns = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
    for row in range(ROWS):
        for column in range(COLUMNS):
            flip = (column % 2, row % 2)
            place = db.Trans(turns[flip], (column + flip[0]) * PITCH_X, (row + flip[1]) * PITCH_Y)
            top.insert(db.CellInstArray(cell.cell_index(), place))

    # column lines, with BL and BLB swapped in mirrored columns
    lines = {"BL": [], "BLB": [], "VSS": [], "VMC": []}
    for column in range(COLUMNS):
        left = column * PITCH_X
        near, far = ("BL", "BLB") if column % 2 == 0 else ("BLB", "BL")
        lines[near].append(left + NMOS_X)
        lines[far].append(left + PITCH_X - NMOS_X)
        lines["VSS"] += [left + SPLIT_X, left + PITCH_X - SPLIT_X]
        lines["VMC"] += [left + PMOS_X, left + PITCH_X - PMOS_X]

    # well bands with VMAX ties, then substrate ties to VSS, above and below the array
    for edge, outward in [(0, -1), (height, 1)]:
        ntap, ptap = edge + outward * 850, edge + outward * 1630
        rect(top, NWELL, 600, ntap - 390, width - 600, ntap + 390)
        rect(top, ACTIV, 840, ntap - 150, width - 840, ntap + 150)
        rect(top, ACTIV, 0, ptap - 150, width, ptap + 150)
        rect(top, PSD, -100, ptap - 200, width + 100, ptap + 200)
        for x in lines["VMC"][::2]:
            rect(top, NWELL, x - 460, edge, x + PITCH_X - 2 * PMOS_X + 460, ntap)
            rect(top, PSD, x - 460, edge, x + PITCH_X - 2 * PMOS_X + 460, edge + outward * 350)
        for x in range(1000, width - 900, 500):
            square(top, CONT, x, ntap, 80)
        for x in range(160, width, 500):
            square(top, CONT, x, ptap, 80)
        rect(top, METAL1, STRAPS["VMAX"] - 145, ntap - 130, width - 790, ntap + 130)
        rect(top, METAL1, STRAPS["VSS"] - 145, ptap - 130, width + 50, ptap + 130)
        for x in lines["VSS"] + [STRAPS["VSS"]]:
            square(top, VIA1, x, ptap, 95)
            rect(top, METAL2, x - 100, edge, x + 100, ptap + outward * 145)
        square(top, VIA1, STRAPS["VMAX"], ntap, 95)
        for x in lines["VMC"]:
            rect(top, METAL2, x - 100, edge, x + 100, edge + outward * 200)
        for x in lines["BL"] + lines["BLB"]:
            rect(top, METAL2, x - 100, edge, x + 100, edge + outward * (2100 if outward > 0 else 200))

    # supply lines up the left side, joining both edges
    rect(top, METAL2, STRAPS["VSS"] - 100, -1775, STRAPS["VSS"] + 100, height + 1775)
    rect(top, METAL2, STRAPS["VMAX"] - 100, -1445, STRAPS["VMAX"] + 100, height + 995)
    square(top, VIA2, STRAPS["VSS"], -1300, 95)
    square(top, VIA2, STRAPS["VMAX"], -1300, 95)

    # VMC mesh rows on three edges only, because each row beside two wordline straps costs VMC about 10 fF
    for edge in (0, ROWS // 2, ROWS):
        start = STRAPS["VMC"] - 100 if edge == 0 else -300
        rect(top, METAL3, start, edge * PITCH_Y - 100, width + 300, edge * PITCH_Y + 100)
        for x in lines["VMC"]:
            square(top, VIA2, x, edge * PITCH_Y, 95)
    for row in range(ROWS):
        y = row * PITCH_Y + MIDDLE
        rect(top, METAL3, -800, y - 100, width + 300, y + 100)
        label(top, METAL3, f"LWL{row}", -700, y)
    for index in range(COLUMNS):
        label(top, METAL2, f"BL{index}", lines["BL"][index], height + 1950)
        label(top, METAL2, f"BLB{index}", lines["BLB"][index], height + 1950)
    label(top, METAL3, "VMC", STRAPS["VMC"], 0)
    label(top, METAL2, "VSS", STRAPS["VSS"], height // 2)
    label(top, METAL2, "VMAX", STRAPS["VMAX"], height // 2)


# SUPPLY SELECTOR

def flatten(name, nets=None, prefix=""):
    """Transistors of a subcircuit in cells/ as (name, kind, drain, gate, source, body, w, l), sizes in nm."""
    text = (ROOT / "cells" / f"{name}.sp").read_text()
    ports, body = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S).groups()
    mapping = dict(zip(ports.split(), nets or ports.split()))
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        net = [mapping.get(word, prefix + word) for word in words[1:]]
        if words[5].startswith("sg13_"):
            size = {key: round(float(value.rstrip("u")) * 1000) for key, value in (word.split("=") for word in words[6:])
                    if key in ("w", "l")}
            found.append((prefix + words[0], words[5][-4], *net[:4], size["w"], size["l"]))
        else:
            found += flatten(words[-1], net[:-1], prefix + words[0] + ".")
    return found


def transistor(cell, part, left, base, flip):
    """A transistor from its left Activ edge, its gate contact towards the channel. Returns its wire ends
    [(net, x, y)], where a net that has a rail on this side is keyed with the side."""
    _, kind, drain, gate, source, _, width, length = part
    y = (lambda value: base + width - value) if flip else (lambda value: base + value)
    box = lambda layer, x1, y1, x2, y2: rect(cell, layer, x1, y(y1), x2, y(y2))
    first, middle, last = left + 150, left + 150 + reach(part), left + 150 + 2 * reach(part)
    if width >= 300:
        box(ACTIV, left, 0, last + 150, width)
        count = 1 + (width - 300) // 340
        rows = [width // 2 + 340 * index - 170 * (count - 1) for index in range(count)]
    else:
        box(ACTIV, first, 0, last, width)
        for x in (first, last):
            box(ACTIV, x - 150, width // 2 - 150, x + 150, width // 2 + 150)
        rows = [width // 2]
    pad = max(300, length) // 2
    box(POLY, middle - length // 2, -180, middle + length // 2, width + 100)
    box(POLY, middle - pad, width + 100, middle + pad, width + 400)
    box(CONT, middle - 80, width + 170, middle + 80, width + 330)
    railed = lambda net: (net, flip) if (net, flip) in RAILS else net
    ends = [(railed(gate), middle, y(width + (380 if (gate, flip) in RAILS else 120)))]
    for x, net in ((first, source), (last, drain)):
        for row in rows:
            box(CONT, x - 80, row - 80, x + 80, row + 80)
        ends.append((railed(net), x, y(rows[-1] + 130 if (net, flip) in RAILS else rows[0] - 130)))
    return ends


def reach(part):
    return max(420, 5 * math.ceil((part[7] // 2 + 200) / 5))


def selector_half(name, parts, straps):
    """pMOS over nMOS, each stage's pair one above the other, with a shared channel of Metal2 tracks between the rows."""
    cell = layout.create_cell(name)
    scratch = layout.create_cell(name + "_scratch")
    named = {part[0]: part for part in parts}
    pick = lambda keys: [named[part] for key in keys.split() for part in sorted(named)
                         if re.fullmatch(re.escape(key).replace("@", "[RW]") + r"(#\d+)?", part)]
    stages = [(pick(upper), pick(lower)) for upper, lower in STAGES]
    assert sorted(part for stage in stages for row in stage for part in row) == sorted(parts), "each transistor once"

    # placement, keeping each nMOS channel wire clear of the pMOS wires of other nets
    placed, ties, wells = [], [(False, 0, "VSS")], []
    upper_x, lower_x, body, tie_end = 0, 750, None, 300
    for upper, lower in stages:
        upper_x = lower_x = max(upper_x, lower_x)
        for part in upper:
            if part[5] != body:
                if body:
                    wells.append((well_start, upper_x - 250))
                    ties.append((True, upper_x + 200, body))
                    upper_x += 200 + 300 + 2 * 310 + 1800
                body, well_start = part[5], upper_x
                ties.append((True, upper_x, body))
                upper_x += 750
            placed.append((part, upper_x, True))
            upper_x += 2 * reach(part) + 550
        taken = [(x, net) for part, left, flip in placed if flip
                 for net, x, _ in transistor(scratch, part, left, 0, True) if isinstance(net, str)]
        for part in lower:
            if lower_x + 2 * reach(part) + 300 - tie_end > TIE_REACH:
                ties.append((False, lower_x + 200, "VSS"))
                tie_end, lower_x = lower_x + 500, lower_x + 950
            while any(isinstance(net, str) and abs(x - other) < 390 and (net, x) != (other_net, other)
                      for net, x, _ in transistor(scratch, part, lower_x, 0, False) for other, other_net in taken):
                lower_x += 10
            placed.append((part, lower_x, False))
            lower_x += 2 * reach(part) + 550
    wells.append((well_start, upper_x - 250))
    ties += [(True, upper_x + 200, body), (False, max(upper_x, lower_x) + 200, "VSS")]

    # channel tracks
    # Nets mostly on pMOS are packed down from the top and the rest up from the bottom, the weakest
    # driven first. A long net keeps the tracks beside it clear where it runs, to halve its coupling.
    ends = [(net, x, flip) for part, left, flip in placed for net, x, _ in transistor(scratch, part, left, 0, flip)
            if isinstance(net, str)]
    layout.delete_cell(scratch.cell_index())
    spans = {}
    for net, x, _ in ends:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, straps.get(net, x)), max(high, x))
    spans = {net: (low, max(high, low + 430)) for net, (low, high) in spans.items()}
    leaning = {net: sum(1 if flip else -1 for other, _, flip in ends if other == net) > 0 for net in spans}
    rank = lambda net: WEAKEST.index(net[1:]) if net[1:] in WEAKEST else len(WEAKEST)
    slots, counts = {}, {}
    for side in (False, True):
        tracks = [[], [], [], []]
        for net, (low, high) in sorted(spans.items(), key=lambda item: (rank(item[0]), item[1][1] - item[1][0])):
            if leaning[net] != side:
                continue
            long = high - low > LONG
            apart = lambda index, margin, near: all(low > end + margin or high < start - margin
                                                    for start, end, other in tracks[index] if not near or long or other)
            slot = next(index for index in range(len(tracks) - 1) if apart(index, 500, False)
                        and apart(index + 1, 0, True) and (index == 0 or apart(index - 1, 0, True)))
            tracks[slot].append((low, high, long))
            tracks += [[] for _ in range(slot + 4 - len(tracks))]
            slots[net] = (side, slot)
        counts[side] = max([slot + 1 for where, slot in slots.values() if where == side], default=0)
    total = counts[False] + counts[True]
    lower_top = max((part[6] for part, _, flip in placed if not flip), default=0)
    upper_top = max(part[6] for part, _, flip in placed if flip)
    upper_base = lower_top + 700 + TRACK * (total - 1) + 700
    levels = {net: lower_top + 700 + TRACK * (total - 1 - slot if side else slot) for net, (side, slot) in slots.items()}
    levels |= {key: upper_base + upper_top + offset if key[1] else offset for key, offset in RAILS.items()}

    # devices, ties and wells
    wires = []
    for part, left, flip in placed:
        wires += transistor(cell, part, left, upper_base if flip else 0, flip)
    for flip, x, net in ties:
        base = upper_base if flip else 0
        rect(cell, ACTIV, x, base, x + 300, base + 600)
        square(cell, CONT, x + 150, base + 300, 80)
        if not flip:
            rect(cell, PSD, x - 100, -100, x + 400, 700)
        wires.append(((net, flip), x + 150, base + (170 if flip else 430)))
    for left, right in wells:
        rect(cell, NWELL, left - 310, upper_base - 385, right + 750 + 310, upper_base + upper_top + 310)
        rect(cell, PSD, left + 450, upper_base - 375, right + 300, upper_base + upper_top + 300)

    # tracks and rails, each reaching its strap
    for key in RAILS.keys() & {key for key, *_ in wires}:
        xs = [x for other, x, _ in wires if other == key]
        spans[key] = (min(xs + [straps.get(key[0], xs[0])]), max(xs))
    for key, (low, high) in spans.items():
        net = key if isinstance(key, str) else key[0]
        rect(cell, METAL2, low - 145, levels[key] - 100, high + 145, levels[key] + 100)
        if net in straps:
            square(cell, VIA2, straps[net], levels[key], 95)
    for key, x, y in wires:
        rect(cell, METAL1, x - 80, y, x + 80, levels[key])
        rect(cell, METAL1, x - 105, levels[key] - 145, x + 105, levels[key] + 145)
        square(cell, VIA1, x, levels[key], 95)
    reached = {}
    for key, (low, _) in spans.items():
        reached.setdefault(key if isinstance(key, str) else key[0], []).append((levels[key], low))
    return cell, reached


def selector(top):
    parts = []
    for part in flatten("supply_selector"):
        count = math.ceil(part[6] / FINGER_MAX)
        parts += [(part[0] + f"#{index}" * (count > 1),) + part[1:6] + (part[6] // count, part[7]) for index in range(count)]
    side = lambda part: re.match(r"X[PNH]?([RW])", part[0])[1]
    shared = {net: STRAPS[net] for net in ("VSS", "VMAX", "VA", "VAOK")}
    read, read_nets = selector_half("selector_read", [p for p in parts if side(p) == "R"], shared | {"VMC": STRAPS["VMC"]})
    write, write_nets = selector_half("selector_write", [p for p in parts if side(p) == "W"], shared)

    # the read half under the array, the write half under it
    heights = lambda nets: [y for pieces in nets.values() for y, _ in pieces]
    read_y = -2200 - max(heights(read_nets))
    write_y = read_y + min(heights(read_nets)) - 800 - max(heights(write_nets))
    top.insert(db.CellInstArray(read.cell_index(), db.Trans(0, read_y)))
    top.insert(db.CellInstArray(write.cell_index(), db.Trans(0, write_y)))
    pieces = {net: [(read_y + y, x) for y, x in read_nets.get(net, [])] + [(write_y + y, x) for y, x in write_nets.get(net, [])]
              for net in read_nets.keys() | write_nets.keys()}

    # straps between the halves and up to the array
    for net, x in STRAPS.items():
        ends = [y for y, _ in pieces[net]]
        upper = {"VSS": -1300, "VMAX": -1300, "VMC": 0}.get(net, max(ends))
        rect(top, METAL3, x - 100, min(ends) - 145, x + 100, upper + 145 if upper < 0 else 100)
    for net in ("VA", "VAOK"):
        label(top, METAL3, net, STRAPS[net], min(pieces[net])[0])
    for net in ("RD", "WR", "VWL", "RDYB"):
        y, x = pieces[net][0]
        label(top, METAL2, net, x, y)


def main(path):
    top = layout.create_cell("cell_block")
    array(top)
    selector(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "gds" / "cell_block.gds"))
