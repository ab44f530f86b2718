# caulkrail_driver layout

import os
import sys

import gdstk

import sky130 as kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "caulkrail_driver.gds")

# pfet row, left to right: devices, finger width, strips and gates along the diffusion
PFETS = [
    ("Mo1 Mo2", 1, "vdd fire o1 sn open"),
    ("Mo5 Ml1 Ml2", 1, "openb open vdd en l1 openb enlb"),
    ("Mk1 Mk2", 0.42, "vdd enl:0.5 k1 open enlb"),
    ("Me1", 4, "vdd enlb enl"),
    ("Mg1 Mg2", 3, "vdd fire gob enl vdd"),
    ("Ma4 Ma5 Ma6", 4, "vdd fire a2 sn ph1 sn a2 enl vdd"),
    ("Mi2", 2, "vdd ph phn"),
    ("Mb4 Mb5 Mb6 Mb8", 3, "pn ph b3 sn b2 fire vdd enl b2"),
    ("Mc1", 8, "vdd gob go gob vdd"),
    ("Mc3", 6, "vdd ph1 ph1b ph1 vdd"),
    ("Mc5 Mc11", 8, "vdd ph1 pp ph1 vdd phn pp phn vdd"),
    ("Md9 Md10", 4, "vdd go s1b ph1b vdd"),
    ("Mr2", 1, "vdd d db"),
    ("Mr4", 2, "vdd db dd"),
    ("Md3 Md4", 8, "hn ph1b d1 db vdd"),
    ("Mc8", 2, "vdd dd hp"),
    ("Mc7", 8, "vdd" + " ph1 hp ph1 vdd" * 6),
    ("Md5 Md13 Md14", 8, "vdd go sp go vdd" + " hp sp hp vdd" * 4 + " pp sp pp vdd" * 2),
    ("Mf1 Mf2", 8, "vdd" + " s1b f1 hn sn hn f1 s1b vdd" * 5),
]

# nfet row, left to right
NFETS = [
    ("Mo3 Mo4 Mo6", 0.42, "openb open vss fire open sn vss"),
    ("Ml3 Ml4", 0.42, "enlb open l2 en vss"),
    ("Mk3 Mk4", 0.42, "enlb openb k2 enl:0.5 vss"),
    ("Me2", 2, "vss enlb enl"),
    ("Mg3 Mg4", 6, "gob fire g1 enl vss"),
    ("Ma1 Ma2", 5, "ph1" + " fire a1 enl vss enl a1 fire ph1" * 2),
    ("Ma3", 6, "vss sn ph1"),
    ("Mi1", 1, "vss ph phn"),
    ("Mb1 Mb2 Mb3 Mb7", 3, "pn fire b1 enl vss sn pn ph vss"),
    ("Mc2", 4, "vss gob go"),
    ("Mc4", 3, "vss ph1 ph1b"),
    ("Mc6 Mc12", 4, "pp ph1 c2 phn vss"),
    ("Md11 Md12 Md1", 8, "s1b go d4 ph1b vss ph1b hn ph1b vss"),
    ("Mr1 Mr5", 1, "d ph1b vss db dd"),
    ("Mr3", 0.42, "vss d db"),
    ("Md2", 1, "vss db hn"),
    ("Mc9 Mc10", 8, "hp ph1 c1 dd vss"),
    ("Md6 Md7 Md8", 7.5, "sp" + " hp d2 pp d3 go vss go d3 pp d2 hp sp" * 2),
    ("Mf3", 6, "vss s1b sn s1b vss"),
    ("Mf4", 8, "sn" + " hn vss hn sn" * 2 + " hn vss"),
]

# nfet stacks that start no further left than a pfet stack, so each output stage lines up
ALIGN = {"Mc9 Mc10": "Mc7", "Md6 Md7 Md8": "Md5 Md13 Md14", "Mf3": "Mf1 Mf2"}

INPUTS = ["fire", "en", "ph"]
OUTPUTS = ["sn", "sp", "pn", "pp", "hn", "hp"]

# channel: met2 tracks, met1 down from the rows, met3 between the two halves
TRACK = 0.28
TRACK_PITCH = 0.44
END = 0.2
VERTICAL = 0.33
VERTICAL_SPACE = 0.75
RAIL = 1.6
MARGIN = 0.5
# extra room between the halves, where an upper and a lower pin near one x drop onto
# neighbouring tracks
HALF_GAP = 0.1

# restore delay: five res_high_po segments in a serpentine, and the MIM
RESISTOR_LENGTH = 26
RESISTOR_PITCH = 0.8
RESISTOR_HEAD = 2.0
MIM_SIDE = 14
MIM_CLEARANCE = 1.6


def inner_nets():
    """Series nodes on one strip, which need no contact, and nets on several strips of one stack only."""
    count = {}
    stacks = {}
    gates = set()
    for row in (PFETS, NFETS):
        for devices, _, items in row:
            strips, names, _ = kit.parse_stack(items)
            for net in strips:
                count[net] = count.get(net, 0) + 1
                stacks.setdefault(net, set()).add(devices)
            gates.update(names)
    ports = set(INPUTS + OUTPUTS + ["vdd", "vss"])
    inner = {net for net in count if net not in gates and net not in ports and len(stacks[net]) == 1}
    floating = {net for net in inner if count[net] == 1}
    return floating, inner - floating


def place_row(row, kind, rail, inner, x_start, minimum=None):
    """Plan every stack of a row and set their left edges so that pins and diffusions keep apart."""
    minimum = minimum or {}
    plans = []
    x = x_start
    previous = None
    for devices, width, items in row:
        plan = kit.stack_plan(kind, width, items, rail, *inner)
        plan["devices"] = devices
        if previous is not None:
            slots = int(previous["slots"]["right"]) + int(plan["slots"]["left"])
            separation = max(0.62, kit.PIN_PITCH * (1 + slots))
            last = previous["x"] + previous["centres"][-1]
            x = kit.snap(last + separation - plan["centres"][0])
        elif plan["slots"]["left"]:
            x = kit.snap(x + kit.PIN_PITCH)
        x = max(x, minimum.get(devices, x))
        plan["x"] = x
        plans.append(plan)
        previous = plan
    right = previous["x"] + previous["centres"][-1] + kit.PIN_PITCH * (1 + int(previous["slots"]["right"]))
    return plans, kit.snap(right)


def pin_positions(plans):
    """Channel pin x positions of a planned row, the same ones stack_draw returns."""
    pins = []
    for plan in plans:
        for centre, net, role in zip(plan["centres"], plan["strips"], plan["role"]):
            if role == "pin":
                pins.append((net, kit.snap(plan["x"] + centre)))
        for net, x in plan["gate_pins"].items():
            pins.append((net, kit.snap(plan["x"] + x)))
    return pins


def spans(pins):
    result = {}
    for net, x in pins:
        low, high = result.get(net, (x, x))
        result[net] = (min(low, x), max(high, x))
    return result


def choose_verticals(upper, lower, reserved, left, right):
    """Pick the x of each met3 vertical that joins a net's upper and lower tracks."""
    chosen = {}
    taken = list(reserved)
    cross = sorted(set(upper) & set(lower), key=lambda net: min(upper[net][1], lower[net][1]) - max(upper[net][0], lower[net][0]))
    for net in cross:
        low = max(upper[net][0], lower[net][0])
        high = min(upper[net][1], lower[net][1])
        middle = (low + high) / 2
        candidates = [kit.snap(left + 0.05 * index) for index in range(int((right - left) / 0.05) + 1)]
        candidates = [x for x in candidates if all(abs(x - other) >= VERTICAL_SPACE for other in taken)]
        inside = [x for x in candidates if low <= x <= high]
        pool = inside if inside else candidates
        x = min(pool, key=lambda value: abs(value - middle))
        chosen[net] = x
        taken.append(x)
    return chosen


def assign_tracks(extents):
    """Left-edge track assignment; extents maps each net to its x range on the track."""
    tracks = []
    assigned = {}
    for net in sorted(extents, key=lambda name: extents[name][0]):
        low, high = extents[net]
        for index, right in enumerate(tracks):
            if right + 0.14 <= low - END:
                tracks[index] = high + END
                assigned[net] = index
                break
        else:
            tracks.append(high + END)
            assigned[net] = len(tracks) - 1
    return assigned, len(tracks)


def via1(cell, x, y):
    kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    kit.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    kit.box(cell, "met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)


def via2(cell, x, y):
    kit.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    kit.box(cell, "met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    kit.box(cell, "met3", x - VERTICAL / 2, y - 0.185, x + VERTICAL / 2, y + 0.185)


def check(condition, message):
    if not condition:
        raise ValueError(f"caulkrail_driver: {message}")


def draw():
    cell = gdstk.Cell("caulkrail_driver")
    inner = inner_nets()

    # place both rows along x
    pfets, p_right = place_row(PFETS, "p", "vdd", inner, MARGIN)
    starts = {plan["devices"]: plan["x"] for plan in pfets}
    nfets, n_right = place_row(NFETS, "n", "vss", inner, MARGIN, {name: starts[other] for name, other in ALIGN.items()})
    left = 0.0
    right = kit.snap(max(p_right, n_right) + MARGIN)

    # resistor heads in x: d at the left end, ph1 at the right
    bank_x = kit.snap(left + MARGIN + 0.3 + RESISTOR_HEAD)
    d_x = kit.snap(bank_x - RESISTOR_HEAD + 0.3)
    ph1_x = kit.snap(bank_x + RESISTOR_LENGTH + RESISTOR_HEAD - 0.3)

    # spans of every net in each half of the channel, ports out to their edge
    upper = spans(pin_positions(pfets))
    lower = spans(pin_positions(nfets))
    for net, x in (("d", d_x), ("ph1", ph1_x)):
        low, high = lower[net]
        lower[net] = (min(low, x), max(high, x))
    verticals = choose_verticals(upper, lower, [d_x, ph1_x], left + 1.0, right - 1.0)
    for net, x in verticals.items():
        for half in (upper, lower):
            low, high = half[net]
            half[net] = (min(low, x), max(high, x))
    for net in INPUTS + OUTPUTS:
        half = min((h for h in (upper, lower) if net in h), key=lambda h: h[net][0] if net in INPUTS else -h[net][1])
        low, high = half[net]
        half[net] = (left + END, high) if net in INPUTS else (low, right - END)
    upper_track, upper_count = assign_tracks(upper)
    lower_track, lower_count = assign_tracks(lower)

    # rows and tracks along y, from the pfet row's channel edge at y = 0 down
    p_depth = kit.stack_depth("p", max(len(plan["rows"]) for plan in pfets))
    n_depth = kit.stack_depth("n", max(len(plan["rows"]) for plan in nfets))
    upper_y = {net: kit.snap(-p_depth - 0.3 - TRACK_PITCH * index) for net, index in upper_track.items()}
    upper_bottom = -p_depth - 0.3 - TRACK_PITCH * (upper_count - 1)
    lower_top = upper_bottom - TRACK_PITCH - HALF_GAP
    n_edge = kit.snap(lower_top - TRACK_PITCH * (lower_count - 1) - 0.3 - n_depth)
    lower_y = {net: kit.snap(n_edge + n_depth + 0.3 + TRACK_PITCH * index) for net, index in lower_track.items()}

    p_height = max(plan["w"] for plan in pfets)
    n_height = max(plan["w"] for plan in nfets)
    well_tap_y = kit.snap(p_height + 0.45)
    substrate_tap_y = kit.snap(n_edge - n_height - 0.45 - 0.41)

    # rails over their taps, the full width
    well_tap = kit.tap(cell, left + 0.3, well_tap_y, right - 0.3, well_tap_y + 0.41, "n")
    vdd = kit.box(cell, "met1", left, well_tap["met1"][1], right, well_tap["met1"][1] + RAIL)
    kit.port(cell, "vdd", "met1", (left, vdd[1], left + 1.0, vdd[3]))
    substrate_tap = kit.tap(cell, left + 0.3, substrate_tap_y, right - 0.3, substrate_tap_y + 0.41, "p")
    vss = kit.box(cell, "met1", left, substrate_tap["met1"][3] - RAIL, right, substrate_tap["met1"][3])
    kit.port(cell, "vss", "met1", (left, vss[1], left + 1.0, vss[3]))
    kit.box(cell, "nwell", left, -0.3, right, well_tap_y + 0.41 + 0.5)

    # draw the rows
    pins = {"upper": [], "lower": []}
    for plan in pfets:
        drawn = kit.stack_draw(cell, plan, plan["x"], 0.0, -1, well_tap["met1"][1])
        pins["upper"] += drawn["pins"]
    for plan in nfets:
        drawn = kit.stack_draw(cell, plan, plan["x"], n_edge, 1, substrate_tap["met1"][3])
        pins["lower"] += drawn["pins"]
    for half, plans in (("upper", pfets), ("lower", nfets)):
        check(sorted(pin_positions(plans)) == sorted((net, x) for net, x, _ in pins[half]), f"{half} pins differ from their plan")

    # tracks, met1 from each pin to its track, met3 between the halves
    for half, track_y, extents in (("upper", upper_y, upper), ("lower", lower_y, lower)):
        for net, y in track_y.items():
            low, high = extents[net]
            kit.box(cell, "met2", low - END, y - TRACK / 2, high + END, y + TRACK / 2)
        for net, x, y in pins[half]:
            target = track_y[net]
            kit.box(cell, "met1", x - 0.13, min(y, target), x + 0.13, max(y, target))
            via1(cell, x, target)
    for net, x in verticals.items():
        top, bottom = upper_y[net], lower_y[net]
        via2(cell, x, top)
        via2(cell, x, bottom)
        kit.box(cell, "met3", x - VERTICAL / 2, bottom, x + VERTICAL / 2, top)

    # ports on their tracks at the edges
    for net in INPUTS + OUTPUTS:
        edges = []
        for track_y, extents in ((upper_y, upper), (lower_y, lower)):
            if net in track_y:
                low, high = extents[net]
                y = track_y[net]
                if net in INPUTS and abs(low - (left + END)) < 1e-6:
                    edges.append((left, y - TRACK / 2, left + 1.0, y + TRACK / 2))
                if net in OUTPUTS and abs(high - (right - END)) < 1e-6:
                    edges.append((right - 1.0, y - TRACK / 2, right, y + TRACK / 2))
        check(edges, f"{net} reaches no edge")
        kit.port(cell, net, "met2", edges[0])

    # restore delay resistors below the vss rail, R1 on top, joined end to end
    heads = []
    for index in range(5):
        y = kit.snap(vss[1] - 0.8 - index * RESISTOR_PITCH)
        heads.append(kit.res_high_po(cell, bank_x, y, RESISTOR_LENGTH))
    for upper_index, side in ((0, 0), (1, 1), (2, 0), (3, 1)):
        first, second = heads[upper_index][side], heads[upper_index + 1][side]
        kit.box(cell, "met1", first[0], second[1], first[2], first[3])
    for net, head, x in (("ph1", heads[0][1], ph1_x), ("d", heads[4][0], d_x)):
        y = kit.snap((head[1] + head[3]) / 2)
        kit.vias(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, "met1", "met3")
        via2(cell, x, lower_y[net])
        kit.box(cell, "met3", x - VERTICAL / 2, y - 0.2, x + VERTICAL / 2, lower_y[net])

    # MIM over the resistors and the vss rail, clear of the channel's met3
    lowest = min(lower_y.values())
    mim_x = kit.snap(d_x + VERTICAL / 2 + MIM_CLEARANCE)
    mim_y = kit.snap(lowest - 0.185 - MIM_CLEARANCE - MIM_SIDE)
    cap = kit.mim(cell, mim_x, mim_y, MIM_SIDE, MIM_SIDE)

    # top plate over to the d vertical, bottom plate onto the vss rail
    middle = kit.snap(mim_y + MIM_SIDE / 2)
    rail_y = kit.snap((vss[1] + vss[3]) / 2)
    check(heads[4][0][1] < middle < lower_y["d"], "the d vertical misses the MIM's top plate")
    check(mim_y + 1.0 < rail_y < mim_y + MIM_SIDE - 1.0, "the MIM's bottom plate misses the vss rail")
    check(ph1_x - VERTICAL / 2 - cap["capm"][2] >= MIM_CLEARANCE, "the ph1 vertical is too near the MIM")
    kit.box(cell, "met4", d_x - 0.2, middle - 0.5, cap["top"][0] + 0.5, middle + 0.5)
    kit.box(cell, "via3", d_x - 0.1, middle - 0.1, d_x + 0.1, middle + 0.1)
    tab_x0 = cap["bottom"][2]
    kit.box(cell, "met3", tab_x0 - 0.2, rail_y - 0.4, tab_x0 + 0.9, rail_y + 0.4)
    kit.vias(cell, tab_x0 + 0.25, rail_y - 0.2, tab_x0 + 0.65, rail_y + 0.2, "met1", "met3")

    kit.finish(cell)
    return cell


def main():
    return kit.build(draw, OUTPUT, ROOT)


if __name__ == "__main__":
    sys.exit(main())
