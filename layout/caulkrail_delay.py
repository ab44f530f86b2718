# caulkrail_delay layout

import os
import sys

import gdstk

import sky130 as kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "caulkrail_delay.gds")


def stage(index, source):
    """Inner pair, band load and delay-trim loads of one starved stage, all lvt.

    Each stack is (devices, finger width, strips and gates, x offset, gates facing the middle).
    The load gates face the outer tracks, so only the output crosses the middle. The offsets
    put each load's pfet and nfet strips on one x (e1's nfet strip lies 0.4 um short).
    """
    s, h, f, c = f"s{index}", f"h{index}", f"f{index}", f"c{index}"
    e0, e1, e2 = (f"e{index}{bit}" for bit in range(3))
    pfets = [
        ("XMp", 6, f"{h} {source}:0.35 {s}", 0.0, True),
        ("XTp XTpd1", 4, f"{c} band:0.35 {s} dtrim1n:0.35 {e1}", 1.3, False),
        ("XTpd2", 4, f"{e2} dtrim2n:0.35 {s} dtrim2n:0.35 {e2}", 3.7, False),
        ("XTpd0", 2, f"{e0} dtrim0n:0.35 {s}", 5.8, False),
    ]
    nfets = [
        ("XMn", 2, f"{f} {source} {s}", 0.0, True),
        ("XTn XTnd1", 2, f"{c} bandn {s} dtrim1 {e1}", 1.3, False),
        ("XTnd2", 2, f"{e2} dtrim2 {s} dtrim2 {e2}", 3.7, False),
        ("XTnd0", 1, f"{e0} dtrim0 {s}", 5.8, False),
    ]
    return pfets, nfets


STAGE_GAP = 0.5

# band and delay-trim inverters: input gates on the rail strip's x, outputs beside it
CONTROLS = ["band", "dtrim0", "dtrim1", "dtrim2"]
CONTROL_PITCH = 2.0

# buffer chain: pfet, nfet, lvt, gap to the next pair
BUFFERS = [
    (("vdd s2:0.35 b1", 5), ("vss s2 b1", 1.5), True, 0.9),
    (("vdd b1 b2", 2.5), ("vss b1 b2", 1), False, 0.62),
    (("vdd b2 fintb", 5), ("vss b2 fintb", 2), False, 0.62),
    (("vdd fintb fire fintb vdd fintb fire fintb vdd", 5), ("vss fintb fire fintb vss fintb fire fintb vss", 2), False, 0.0),
]

# nets taken up to the headers or down to the footers, by row
HEADS = {"h1": 0, "h2": 1}
FEET = {"f1": 0, "f2": 1}

# outer tracks for the load gates: pfet gates above the pfet row, nfet gates below the nfet row
UPPER = ["band", "dtrim0n", "dtrim1n", "dtrim2n"]
LOWER = ["bandn", "dtrim0", "dtrim1", "dtrim2"]

# MIM loads, side in um; the band load takes band_cap_side from the schematic
BAND_CAP_SIDE = 9.0
LOADS = {"c1": BAND_CAP_SIDE, "e10": 2.9, "e11": 4.1, "e12": 5.8,
         "c2": BAND_CAP_SIDE, "e20": 2.9, "e21": 4.1, "e22": 5.8}

# middle gap between the rows: the pfet-side strap, the det track and the nfet-side strap
STRAP_P = -0.95
MIDDLE = -1.45
STRAP_N = -1.95
N_EDGE = -2.5

TRACK = 0.28
TRACK_PITCH = 0.44
VERTICAL = 0.33

# matched header and footer rows: 15 copies and a dummy at each end, at the bias mirror's pitch
COPIES = 15
COPY_PITCH = 2.18
HEADER = (4, 1)
FOOTER = (2, 1)
EDGE_RAIL = 1.6
INNER_RAIL = 0.8
BIAS_X = 1.75

# MIM row: via3 levels above it for the met4 runs onto the top plates
LEVEL_PITCH = 0.75
MIM_SPACE = 1.0
MIM_CLEARANCE = 1.5


def check(condition, message):
    if not condition:
        raise ValueError(f"caulkrail_delay: {message}")


def via1(cell, x, y):
    kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    kit.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    kit.box(cell, "met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)


def via2(cell, x, y):
    kit.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    kit.box(cell, "met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    kit.box(cell, "met3", x - VERTICAL / 2, y - 0.185, x + VERTICAL / 2, y + 0.185)


def via3(cell, x, y):
    kit.box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    kit.box(cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    kit.box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def rail(cell, left, right, tap_y, kind, height, upward):
    """Tap strip under a met1 rail that grows from the tap's met1 away from the rows it faces."""
    strip = kit.tap(cell, left + 0.3, tap_y, right - 0.3, tap_y + 0.41, kind)
    met1 = strip["met1"]
    if upward:
        met1 = kit.box(cell, "met1", left, met1[1], right, met1[1] + height)
    else:
        met1 = kit.box(cell, "met1", left, met1[3] - height, right, met1[3])
    return {"li": strip["li"], "met1": met1, "tap": strip}


def matched_row(cell, x0, y, kind, source_edge, reach):
    """Copies of one bias diode on their own diffusions, each with its source on the left.

    y is the diffusion's lower edge. Pfets have their gates below, nfets above, and sources
    run in li to y = source_edge. The drain strap reaches x = reach, where the stage's drop
    lands. Returns the active gates' li bar and the drain strap.
    """
    w, l = HEADER if kind == "p" else FOOTER
    devices = []
    for index in range(COPIES + 2):
        dummy = index in (0, COPIES + 1)
        device = kit.mosfet(cell, x0 + index * COPY_PITCH, y, kind, w, l, lvt=True,
                            gate="bottom" if kind == "p" else "top", sd_metal=() if dummy else (1,))
        devices.append(device)
        source = device["sd"][0]["li"]
        kit.box(cell, "li", source[0], min(source[1], source_edge), source[2], max(source[3], source_edge))
        if dummy:
            # tie gate, drain and source to the rail through one li comb
            strip = device["gate_li"]
            level = strip[3] if kind == "p" else strip[1]
            for column in device["sd"]:
                x_0, y_0, x_1, y_1 = column["li"]
                kit.box(cell, "li", x_0, min(y_0, level, source_edge), x_1, max(y_1, level, source_edge))
            kit.box(cell, "li", device["sd"][0]["li"][0], strip[1], device["sd"][1]["li"][2], strip[3])
    active = devices[1:-1]
    first, last = active[0]["gate_li"], active[-1]["gate_li"]
    bar = kit.box(cell, "li", first[0], first[1], last[2], first[3])
    strap_y = kit.snap(y + w / 2)
    drains = [device["sd"][1]["x"] for device in active]
    for x in drains:
        via1(cell, x, strap_y)
    strap_x0 = min(drains[0], reach) - 0.2
    strap_x1 = max(drains[-1], reach) + 0.2
    strap = kit.box(cell, "met2", strap_x0, strap_y - TRACK / 2, strap_x1, strap_y + TRACK / 2)
    return {"bar": bar, "strap": strap, "y": strap_y, "first_gate": kit.snap((first[0] + first[2]) / 2)}


def bias_tap(cell, row, x_bias):
    """Take a row's gate bar out to the bias vertical in met1."""
    bar = row["bar"]
    gate_x = row["first_gate"]
    y = kit.snap((bar[1] + bar[3]) / 2)
    kit.box(cell, "mcon", gate_x - 0.085, bar[1], gate_x + 0.085, bar[3])
    kit.box(cell, "met1", x_bias - 0.13, bar[1] - 0.03, gate_x + 0.145, bar[3] + 0.03)
    via1(cell, x_bias, y)
    return y


def level_order(ends):
    """Stack the met4 runs from the via3 levels onto the MIMs so that none crosses another.

    ends maps each net to (vertical x, MIM x). Runs going left take the top levels, the
    leftmost target first, and runs going right follow, the rightmost target first.
    """
    leftward = sorted((net for net, (xv, xm) in ends.items() if xm <= xv), key=lambda net: ends[net][1])
    rightward = sorted((net for net, (xv, xm) in ends.items() if xm > xv), key=lambda net: -ends[net][1])
    return {net: index for index, net in enumerate(leftward + rightward)}


def strip_column(cell, x, y0, y1):
    """li over a source or drain strip centred on x, with its licons."""
    licons = kit.extent(kit.cuts(cell, "licon", x - 0.085, y0 + 0.065, x + 0.085, y1 - 0.065))
    return kit.box(cell, "li", x - 0.085, licons[1] - 0.08, x + 0.085, licons[3] + 0.08)


def strip_drop(cell, column, top, target):
    """One mcon at the end of a strip's li that faces the middle gap, and met1 on to y = target."""
    x = kit.snap((column[0] + column[2]) / 2)
    y0, y1 = (column[3] - 0.17, column[3]) if top else (column[1], column[1] + 0.17)
    kit.box(cell, "mcon", x - 0.085, y0, x + 0.085, y1)
    low, high = (y0 - 0.06, max(y1 + 0.06, target + 0.13)) if top else (min(y0 - 0.06, target - 0.13), y1 + 0.06)
    kit.box(cell, "met1", x - 0.13, low, x + 0.13, high)


def stack_to_met3(cell, x, y, from_li=True):
    """Cuts from li (or met1) up to met3 at one point, with their pads."""
    if from_li:
        kit.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    kit.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    kit.box(cell, "met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    kit.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    kit.box(cell, "met3", x - VERTICAL / 2, y - 0.19, x + VERTICAL / 2, y + 0.19)


def vertical(cell, layer, x, y0, y1, width):
    low, high = sorted((y0, y1))
    return kit.box(cell, layer, x - width / 2, low, x + width / 2, high)


def pin_of(pins, net):
    found = [(x, y) for name, x, y in pins if name == net]
    check(len(found) == 1, f"{net} has {len(found)} pins in its stack")
    return found[0]


def plan_pairs():
    """Stack plans of the control inverters, the two stages and the buffer chain."""
    controls = []
    for net in CONTROLS:
        pfet = kit.stack_plan("p", 1, f"vdd {net}:0.35 {net}n", "vdd")
        nfet = kit.stack_plan("n", 0.5, f"vss {net} {net}n", "vss")
        controls.append((net, pfet, nfet))
    stages = []
    for index, source in ((1, "det"), (2, "s1")):
        stacks = []
        for kind, row in zip("pn", stage(index, source)):
            for _, width, items, dx, inward in row:
                strips = set(kit.parse_stack(items)[0])
                plan = kit.stack_plan(kind, width, items, "none", strips)
                if inward:
                    # the input gate's pin sits under the head or foot strip, clear of the output's drop
                    plan["gate_pins"][source] = plan["centres"][0]
                stacks.append({"kind": kind, "plan": plan, "dx": dx, "inward": inward})
        stages.append({"index": index, "source": source, "stacks": stacks})
    buffers = []
    offset = 0.0
    for (p_items, p_width), (n_items, n_width), lvt, gap in BUFFERS:
        pfet = kit.stack_plan("p", p_width, p_items, "vdd")
        nfet = kit.stack_plan("n", n_width, n_items, "vss")
        buffers.append({"p": pfet, "n": nfet, "lvt": lvt, "dx": offset})
        offset = kit.snap(offset + max(pfet["width"], nfet["width"]) + gap)
    return controls, stages, buffers, offset


def stage_edge(stack):
    """Channel-side edge and side for stack_draw: inner pairs face the middle, loads face out."""
    width = stack["plan"]["w"]
    if stack["kind"] == "p":
        return (0.0, -1) if stack["inward"] else (width, 1)
    return (N_EDGE, 1) if stack["inward"] else (N_EDGE - width, -1)


def draw_controls(cell, controls, x0, rails, upper_y, lower_y):
    """Control inverters, input and output joined across the middle, then up or down in met3.

    Returns the x where each control net lands on its outer track.
    """
    landings = []
    for index, (net, pfet, nfet) in enumerate(controls):
        x = kit.snap(x0 + index * CONTROL_PITCH)
        p_drawn = kit.stack_draw(cell, pfet, x, 0.0, -1, rails[0])
        n_drawn = kit.stack_draw(cell, nfet, x, N_EDGE, 1, rails[1])
        for drawn in (p_drawn, n_drawn):
            kit.box(cell, "lvtn", *kit.grow(drawn["diff"], 0.18))
        gate_x, gate_top = pin_of(p_drawn["pins"], net)
        gate_n, gate_bottom = pin_of(n_drawn["pins"], net)
        check(gate_n == gate_x, f"the {net} inverter's gates are not in line")
        vertical(cell, "met1", gate_x, gate_top, gate_bottom, 0.26)
        out_p, out_top = pin_of(p_drawn["pins"], f"{net}n")
        out_n, out_bottom = pin_of(n_drawn["pins"], f"{net}n")
        vertical(cell, "met1", out_p, out_top, MIDDLE, 0.26)
        vertical(cell, "met1", out_n, out_bottom, MIDDLE, 0.26)
        kit.box(cell, "met1", min(out_p, out_n) - 0.13, MIDDLE - 0.13, max(out_p, out_n) + 0.13, MIDDLE + 0.13)
        for name, x_point in ((net, gate_x), (f"{net}n", out_n if f"{net}n" in LOWER else out_p)):
            up = name in UPPER
            y = STRAP_P if up else STRAP_N
            target = upper_y[name] if up else lower_y[name]
            stack_to_met3(cell, x_point, y, from_li=False)
            vertical(cell, "met3", x_point, y, target, VERTICAL)
            via2(cell, x_point, target)
            landings.append((name, x_point))
    return landings


def draw_stage(cell, entry, origin):
    """One starved stage: kit gates and gate rows, its strips drawn here.

    Returns the load gate pins, the points where the head, foot and load strips go up to
    met3, and the output's drops on each side of the middle.
    """
    out = f"s{entry['index']}"
    pins, heads, feet, loads = [], {}, {}, {}
    drops = {"p": [], "n": []}
    gates = []
    for stack in entry["stacks"]:
        plan, kind = stack["plan"], stack["kind"]
        x = kit.snap(origin + stack["dx"])
        edge, side = stage_edge(stack)
        drawn = kit.stack_draw(cell, plan, x, edge, side, 0.0)
        kit.box(cell, "lvtn", *kit.grow(drawn["diff"], 0.18))
        y0, y1 = drawn["diff"][1], drawn["diff"][3]
        if stack["inward"]:
            gates.append(pin_of(drawn["pins"], entry["source"]))
        else:
            pins += drawn["pins"]
        for centre, net in zip(plan["centres"], plan["strips"]):
            cx = kit.snap(x + centre)
            column = strip_column(cell, cx, y0, y1)
            if net == out:
                drops[kind].append(cx)
                strip_drop(cell, column, kind == "n", STRAP_P if kind == "p" else STRAP_N)
                continue
            if net in HEADS:
                y = kit.snap(y0 + 1.0)
                heads[net] = (cx, y)
            elif net in FEET:
                y = kit.snap(y1 - 1.2)
                feet[net] = (cx, y)
            else:
                check(net in LOADS, f"{net} is no stage net")
                if kind == "p":
                    y = kit.snap(y0 + (2.4 if plan["w"] >= 4 else 1.2))
                else:
                    y = kit.snap(y1 - (1.2 if plan["w"] >= 2 else 0.75))
                loads.setdefault(net, []).append((cx, y))
            stack_to_met3(cell, cx, y)

    # the input joins the inner pair's gates across the middle
    check(gates[0][0] == gates[1][0], f"stage {entry['index']}'s inner gates are not in line")
    vertical(cell, "met1", gates[0][0], gates[0][1], gates[1][1], 0.26)
    return {"pins": pins, "heads": heads, "feet": feet, "loads": loads, "drops": drops, "input": gates[0][0]}


def draw_buffers(cell, buffers, x0, rails):
    """Buffer chain: each pair's input and outputs joined across the middle.

    Returns each pair's input x and its output x on the pfet side.
    """
    inputs, outputs = [], []
    for entry in buffers:
        x = kit.snap(x0 + entry["dx"])
        p_drawn = kit.stack_draw(cell, entry["p"], x, 0.0, -1, rails[0])
        n_drawn = kit.stack_draw(cell, entry["n"], x, N_EDGE, 1, rails[1])
        if entry["lvt"]:
            for drawn in (p_drawn, n_drawn):
                kit.box(cell, "lvtn", *kit.grow(drawn["diff"], 0.18))
        p_pins, n_pins = p_drawn["pins"], n_drawn["pins"]
        gate_net = entry["p"]["gates"][0]
        gate_x, gate_top = pin_of(p_pins, gate_net)
        gate_n, gate_bottom = pin_of(n_pins, gate_net)
        check(gate_n == gate_x, f"the {gate_net} buffer's gates are not in line")
        vertical(cell, "met1", gate_x, gate_top, gate_bottom, 0.26)
        inputs.append(gate_x)
        out_net = [net for net, role in zip(entry["p"]["strips"], entry["p"]["role"]) if role == "pin"][0]
        p_out = sorted((px, py) for net, px, py in p_pins if net == out_net)
        n_out = sorted((nx, ny) for net, nx, ny in n_pins if net == out_net)
        for (px, py), (nx, ny) in zip(p_out, n_out):
            vertical(cell, "met1", px, py, MIDDLE, 0.26)
            vertical(cell, "met1", nx, ny, MIDDLE, 0.26)
            kit.box(cell, "met1", min(px, nx) - 0.13, MIDDLE - 0.13, max(px, nx) + 0.13, MIDDLE + 0.13)
        outputs.append([px for px, _ in p_out])
    return inputs, outputs


def draw_loads(cell, loads, bottom_rail, left, right):
    """MIMs under the footers in the order of their verticals, each reached by a met4 run.

    loads maps each net to its vertical's x and top. One vss bottom plate lies under all
    of them and is tied up to the bottom rail at both ends.
    """
    span = sum(LOADS.values()) + MIM_SPACE * (len(LOADS) - 1)
    order = sorted(LOADS, key=lambda net: loads[net][0])
    centre = sum(loads[net][0] for net in order) / len(order)
    mim_x = kit.snap(min(max(left + 2.5, centre - span / 2), right - 2.5 - span))
    targets = {}
    x = mim_x
    for net in order:
        targets[net] = (x, kit.snap(x + LOADS[net] / 2))
        x = kit.snap(x + LOADS[net] + MIM_SPACE)
    levels = level_order({net: (loads[net][0], targets[net][1]) for net in order})
    level_y = {net: kit.snap(bottom_rail[1] - 0.8 - LEVEL_PITCH * index) for net, index in levels.items()}
    mim_top = kit.snap(min(level_y.values()) - 0.19 - MIM_CLEARANCE - 0.14)
    caps = {net: kit.mim(cell, targets[net][0], mim_top - LOADS[net], LOADS[net], LOADS[net]) for net in order}

    # shared bottom plate and its ties
    deepest = min(cap["bottom"][1] for cap in caps.values())
    plate = kit.box(cell, "met3", mim_x - 0.14, deepest, mim_x + span + 0.14, mim_top + 0.14)
    for tie_x in (plate[0] + 0.6, plate[2] - 0.6):
        check(all(abs(tie_x - loads[net][0]) > 1.0 for net in LOADS), "a bottom-plate tie meets a vertical")
        kit.box(cell, "met3", tie_x - 0.4, plate[3] - 0.2, tie_x + 0.4, bottom_rail[3])
        kit.vias(cell, tie_x - 0.3, bottom_rail[1] + 0.2, tie_x + 0.3, bottom_rail[3] - 0.2, "met1", "met3")

    # verticals down to their levels, met4 over to each top plate
    for net in order:
        xv, top = loads[net]
        y = level_y[net]
        kit.box(cell, "met3", xv - VERTICAL / 2, y, xv + VERTICAL / 2, top)
        via3(cell, xv, y)
        middle = targets[net][1]
        kit.box(cell, "met4", min(xv, middle) - 0.2, y - 0.2, max(xv, middle) + 0.2, y + 0.2)
        kit.box(cell, "met4", middle - 0.2, caps[net]["top"][3] - 0.3, middle + 0.2, y)


def draw():
    cell = gdstk.Cell("caulkrail_delay")
    left = 0.0
    controls, stages, buffers, buffer_width = plan_pairs()

    # the MIM row sets the width, and the logic and the matched rows are centred in it
    stage_width = max(stack["dx"] + stack["plan"]["width"] for stack in stages[0]["stacks"])
    control_width = len(CONTROLS) * CONTROL_PITCH
    logic_width = control_width + 2 * stage_width + 2 * STAGE_GAP + buffer_width
    row_width = (COPIES + 1) * COPY_PITCH + HEADER[1] + 2 * kit.SD
    span = sum(LOADS.values()) + MIM_SPACE * (len(LOADS) - 1)
    right = kit.snap(max(logic_width + 2 * (BIAS_X + 0.9), row_width + 2 * (BIAS_X + 0.9), span + 5.0))
    x_control = kit.snap((right - logic_width) / 2)
    stage_x = [kit.snap(x_control + control_width + STAGE_GAP * 0.5 + index * (stage_width + STAGE_GAP)) for index in range(2)]
    x_buffer = kit.snap(stage_x[1] + stage_width + STAGE_GAP)
    row_x = kit.snap((right - row_width) / 2)

    # outer tracks above the pfet row and below the nfet row, clear of the load gate rows
    reach = {"p": [plan["w"] for _, plan, _ in controls] + [entry["p"]["w"] for entry in buffers],
             "n": [plan["w"] for _, _, plan in controls] + [entry["n"]["w"] for entry in buffers]}
    for stack in stages[0]["stacks"]:
        plan = stack["plan"]
        outer = 0.0 if stack["inward"] else kit.stack_depth(stack["kind"], len(plan["rows"]))
        reach[stack["kind"]].append(plan["w"] + outer)
    upper_y = {net: kit.snap(max(reach["p"]) + 0.5 + TRACK_PITCH * index) for index, net in enumerate(UPPER)}
    lower_y = {net: kit.snap(N_EDGE - max(reach["n"]) - 0.5 - TRACK_PITCH * index) for index, net in enumerate(LOWER)}

    # header block: the logic row's rail, then each stage's header row under a rail of its own
    header_gate = kit.GATE_CONTACT_GAP["p"] + 0.17
    logic_rail = rail(cell, left, right, kit.snap(max(upper_y.values()) + 0.6), "n", INNER_RAIL, True)
    headers = []
    below = logic_rail["met1"][3]
    for index in range(2):
        y = kit.snap(below + 0.35 + header_gate)
        tap_y = kit.snap(y + HEADER[0] + 0.6)
        above = rail(cell, left, right, tap_y, "n", EDGE_RAIL if index == 1 else INNER_RAIL, True)
        headers.append((y, above))
        below = above["met1"][3]
    vdd_rails = [logic_rail] + [entry[1] for entry in headers]
    kit.box(cell, "nwell", left, -0.3, right, vdd_rails[-1]["tap"]["li"][3] + 0.5)

    # footer block, mirrored: the logic row's rail, then each stage's footer row over a rail
    footer_gate = kit.GATE_CONTACT_GAP["n"] + 0.17
    logic_floor = rail(cell, left, right, kit.snap(min(lower_y.values()) - 0.6 - 0.41), "p", INNER_RAIL, False)
    footers = []
    above = logic_floor["met1"][1]
    for index in range(2):
        y = kit.snap(above - 0.35 - footer_gate - FOOTER[0])
        tap_y = kit.snap(y - 0.6 - 0.41)
        below_rail = rail(cell, left, right, tap_y, "p", EDGE_RAIL if index == 1 else INNER_RAIL, False)
        footers.append((y, below_rail))
        above = below_rail["met1"][1]
    vss_rails = [logic_floor] + [entry[1] for entry in footers]
    logic_rails = (logic_rail["tap"]["met1"][1], logic_floor["tap"]["met1"][3])

    # rails joined at both ends, vdd and vss labelled at the left edge
    for rails in (vdd_rails, vss_rails):
        low = min(r["met1"][1] for r in rails)
        high = max(r["met1"][3] for r in rails)
        kit.box(cell, "met1", left, low, left + 0.8, high)
        kit.box(cell, "met1", right - 0.8, low, right, high)
    kit.port(cell, "vdd", "met1", (left, vdd_rails[-1]["met1"][1], left + 1.0, vdd_rails[-1]["met1"][3]))
    kit.port(cell, "vss", "met1", (left, vss_rails[-1]["met1"][1], left + 1.0, vss_rails[-1]["met1"][3]))

    # the logic band
    landings = draw_controls(cell, controls, x_control, logic_rails, upper_y, lower_y)
    drawn = [draw_stage(cell, entry, origin) for entry, origin in zip(stages, stage_x)]
    inputs, outputs = draw_buffers(cell, buffers, x_buffer, logic_rails)

    # stage outputs: a met1 strap on each side of the middle, onto the next input
    for stage_drawn, target in zip(drawn, [drawn[1]["input"], inputs[0]]):
        for kind, y in (("p", STRAP_P), ("n", STRAP_N)):
            xs = stage_drawn["drops"][kind]
            kit.box(cell, "met1", min(xs) - 0.13, y - 0.13, target + 0.13, y + 0.13)

    # det in on the middle track from the left edge
    det_x = drawn[0]["input"]
    det = kit.box(cell, "met2", left, MIDDLE - TRACK / 2, det_x + 0.16, MIDDLE + TRACK / 2)
    via1(cell, det_x, MIDDLE)
    kit.port(cell, "det", "met2", (left, det[1], left + 1.0, det[3]))

    # jumpers along the chain: met1 where the way is clear, met2 over the last pair's fingers
    kit.box(cell, "met1", outputs[0][0] - 0.13, STRAP_P - 0.13, inputs[1] + 0.13, STRAP_P + 0.13)
    kit.box(cell, "met1", outputs[1][0] - 0.13, MIDDLE - 0.13, inputs[2] + 0.13, MIDDLE + 0.13)
    via1(cell, outputs[2][0], STRAP_N)
    via1(cell, inputs[3], STRAP_N)
    kit.box(cell, "met2", outputs[2][0] - 0.16, STRAP_N - TRACK / 2, inputs[3] + 0.16, STRAP_N + TRACK / 2)
    for x in outputs[3]:
        via1(cell, x, STRAP_P)
    fire = kit.box(cell, "met2", outputs[3][0] - 0.16, STRAP_P - TRACK / 2, right, STRAP_P + TRACK / 2)
    kit.port(cell, "fire", "met2", (right - 1.0, fire[1], right, fire[3]))

    # outer tracks: load gate pins up or down to them, band and dtrim ports at the left edge
    outer_pins = [pin for stage_drawn in drawn for pin in stage_drawn["pins"]]
    for net, y in list(upper_y.items()) + list(lower_y.items()):
        xs = [x for name, x, _ in outer_pins if name == net] + [x for name, x in landings if name == net]
        low = left if net in CONTROLS else min(xs) - 0.2
        track = kit.box(cell, "met2", low, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        if net in CONTROLS:
            kit.port(cell, net, "met2", (left, track[1], left + 1.0, track[3]))
    for net, x, y in outer_pins:
        target = upper_y.get(net, lower_y.get(net))
        vertical(cell, "met1", x, y, target, 0.26)
        via1(cell, x, target)

    # matched rows, each stage's head and foot landing on its own row's strap
    heads = {net: point for stage_drawn in drawn for net, point in stage_drawn["heads"].items()}
    feet = {net: point for stage_drawn in drawn for net, point in stage_drawn["feet"].items()}
    drops = sorted(HEADS, key=HEADS.get)
    header_rows = [matched_row(cell, row_x, y, "p", above["li"][1], heads[net][0])
                   for net, (y, above) in zip(drops, reversed(headers))]
    drops = sorted(FEET, key=FEET.get)
    footer_rows = [matched_row(cell, row_x, y, "n", below_rail["li"][3], feet[net][0])
                   for net, (y, below_rail) in zip(drops, footers)]
    for points, rows, table in ((heads, header_rows, HEADS), (feet, footer_rows, FEET)):
        for net, (x, y) in points.items():
            row = rows[table[net]]
            via2(cell, x, row["y"])
            vertical(cell, "met3", x, y, row["y"], VERTICAL)

    # bias gates: each block's bars onto a met2 vertical, out to the left edge
    for net, rows in (("vbp", header_rows), ("vbn", footer_rows)):
        ys = [bias_tap(cell, row, BIAS_X) for row in rows]
        kit.box(cell, "met2", BIAS_X - 0.15, min(ys) - 0.14, BIAS_X + 0.15, max(ys) + 0.14)
        port_y = ys[0]
        kit.box(cell, "met2", left, port_y - TRACK / 2, BIAS_X, port_y + TRACK / 2)
        kit.port(cell, net, "met2", (left, port_y - TRACK / 2, left + 1.0, port_y + TRACK / 2))

    # each load's vertical runs down from its first pfet strip, and met3 stubs bring the rest
    loads = {}
    for net in LOADS:
        found = [point for stage_drawn in drawn for point in stage_drawn["loads"].get(net, [])]
        xv = min(x for x, y in found if y > 0)
        for x, y in found:
            if x != xv:
                kit.box(cell, "met3", min(x, xv) - VERTICAL / 2, y - 0.19, max(x, xv) + VERTICAL / 2, y + 0.19)
        loads[net] = (xv, max(y for _, y in found))
    draw_loads(cell, loads, vss_rails[-1]["met1"], left, right)

    kit.finish(cell)
    return cell


def main():
    return kit.build(draw, OUTPUT, ROOT)


if __name__ == "__main__":
    sys.exit(main())
