# caulkrail_detector layout

import os
import sys

import gdstk

import sky130 as kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "caulkrail_detector.gds")

# band of logic and matched pairs: pfet row over an nfet row around one channel.
# Each stack is (devices, finger width, strips and gates, rail or well net, lvt).
PFETS = [
    ("XMq4p XMq3p", 4, "vdd bandb q4 phb ph", "vdd", False),
    ("XMq2p", 1, "vdd phr phb", "vdd", False),
    ("XMq1p", 0.42, "vdd s2 phr", "vdd", False),
    ("XMp4p", 2, "vdd s3 s4", "vdd", False),
    ("XMp3p", 0.84, "vdd s2:0.35 s3", "vdd", True),
    ("XMp1p XMp2p", 0.84, "s1 z:0.35 vquiet s1:0.35 s2", "vquiet", True),
    ("XMcfp", 4, "cflow band:0.35 y", "vquiet", True),
    ("XM1p XM2p", 4, "y x:0.7 vquiet y:0.7 g y:0.7 vquiet x:0.7 y", "vquiet", True),
    ("XMb1p", 2, "vdd g:0.35 d1", "vdd", True),
    ("XMb2p", 2, "vdd d1 d2", "vdd", False),
    ("XMnpl XMnpp", 4, "vdd s4 nor d2 det d2 nor s4 vdd", "vdd", False),
    ("XMbp", 1, "vdd band bandb", "vdd", False),
    ("XMhp", 4, "hplow band filt band hplow band filt band hplow band filt", "vdd", False),
]
NFETS = [
    ("XMq3n XMq4n", 2, "ph phb vss bandb ph", "vss", False),
    ("XMq2n", 0.5, "vss phr phb", "vss", False),
    ("XMq1n", 0.42, "vss s2 phr", "vss", False),
    ("XMp4n", 0.42, "vss s3:1 s4", "vss", False),
    ("XMp3n", 0.42, "vss s2:0.5 s3", "vss", True),
    ("XMp1n XMp2n", 0.42, "s1 z:0.5 vss s1:0.5 s2", "vss", True),
    ("XMcfn", 2, "cflow bandb y", "vss", True),
    ("XM1n XM2n", 2, "y x:0.7 vss y:0.7 g y:0.7 vss x:0.7 y", "vss", True),
    ("XMb1n", 1, "vss g d1", "vss", True),
    ("XMb2n", 1, "vss d1 d2", "vss", False),
    ("XMndl XMndp", 1, "det d2 vss s4 det", "vss", False),
    ("XMbn", 0.5, "vss band bandb", "vss", False),
    ("XMs2", 0.5, "i2 trim2 node_a", "vss", True),
    ("XMs0 XMs1", 0.5, "i0 trim0 node_a trim1 i1", "vss", True),
    ("XMc1", 2.5, "c1low bandb vss bandb c1low bandb vss bandb c1low", "vss", False),
    ("XMcp", 2.5, "cplow bandb vss bandb cplow bandb vss bandb cplow", "vss", False),
]

# stacks that line up across the channel, so their gates and outputs join straight across:
# the matched pairs (first and gain stage ABBA, phase inverters) and the inverters
ALIGN = [("XMq4p XMq3p", "XMq3n XMq4n"), ("XMq2p", "XMq2n"), ("XMq1p", "XMq1n"), ("XM1p XM2p", "XM1n XM2n"), ("XMp1p XMp2p", "XMp1n XMp2n"), ("XMp3p", "XMp3n"),
         ("XMp4p", "XMp4n"), ("XMb1p", "XMb1n"), ("XMb2p", "XMb2n"), ("XMnpl XMnpp", "XMndl XMndp"),
         ("XMbp", "XMbn")]

BAND_PORTS = ["band", "trim0", "trim1", "trim2", "det"]

# nets that pick their verticals first, so their tracks stay short
PRIORITY = ["g", "x", "y", "s1", "z", "s2", "node_a", "d1", "d2", "s3", "s4"]
FAR_COLUMN = ["y"]
# the first stage's input and output: a track between them, since their coupling adds to the
# 4.5 fF of designed feedback
APART = [("x", "y")]

# offset current units: two rows of eight diffusions, each two L = 8 um fingers
# around a shared vdd source. One row of all 27 units and its dummies would be
# 240 um long, past the core's 200 um, so the row is folded in two: the lower
# row is the upper one turned through 180 degrees, which puts every group's
# centroid in the middle. i0 has a single unit, so the lower row holds a dummy
# in its place.
OFFSET_UPPER = ["vdd", "ioff", "ioff", "ioff", "ioff", "i2", "node_a", "i0",
                "i1", "node_a", "i2", "ioff", "ioff", "ioff", "ioff", "vdd"]
OFFSET_LOWER = [net if net != "i0" else "vdd" for net in reversed(OFFSET_UPPER)]
OFFSET_W = 1
OFFSET_L = 8
OFFSET_RAIL = 0.8

# channel: met2 tracks, met1 down from the rows, met3 verticals
TRACK = 0.28
TRACK_PITCH = 0.44
END = 0.2
VERTICAL = 0.33
VERTICAL_SPACE = 0.75
RAIL = 1.6
MARGIN = 0.5
LVT_GAP = 0.9
WELL_GAP = 2.1
# extra room between the halves, where pins of both rows can share an x
HALF_GAP = 0.1

# quiet-supply MOS capacitor: 8 rows of 9 fingers of 20 x 20 um
QUIET_ROWS = 8
QUIET_FINGERS = 9
QUIET_SIDE = 20.0
QUIET_GAP = 1.43
QUIET_STRAP = 0.8

# corridor over the top of the capacitor: met4 trunks, met3 drops
TRUNK = 0.4
TRUNK_PITCH = 1.0
MIM_CLEARANCE = 1.6
MIM_SPACE = 2.4
MIM_START = 48.0

# MIMs left to right under the corridor: name, side, top plate net, bottom plate net. The
# high-pass capacitors put node_a on the top plate, so the met3 bottom plate's parasitic to
# the quiet capacitor's straps under it loads the stiff filt and hplow instead
MIMS = [
    ("XCpb", 20, "p", "cplow"),
    ("XCc", 32, "p", "z"),
    ("XC1", 11.1, "filt", "vss"),
    ("XC1b", 13, "filt", "c1low"),
    ("XChp", 15.8, "node_a", "filt"),
    ("XChpb", 19, "node_a", "hplow"),
]

# trunk order from the top of the corridor down, None for an empty track: the sensitive
# nets apart from each other, the copies of the rail together, and the drivers' phase
# copy ph last, a track below the static band nodes, out to its port at the right edge
TRUNKS = ["vquiet", "i0", "i1", "i2", "node_a", None, "z", "p", "filt", "hplow", "c1low", "cplow", None, "ph"]


def check(condition, message):
    if not condition:
        raise ValueError(f"caulkrail_detector: {message}")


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
    kit.box(cell, "met4", x - TRUNK / 2, y - TRUNK / 2, x + TRUNK / 2, y + TRUNK / 2)


def stack_up(cell, x, y):
    """Cuts from met1 up to met3 at one point, with their pads."""
    kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    kit.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    kit.box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    kit.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    kit.box(cell, "met3", x - VERTICAL / 2, y - 0.19, x + VERTICAL / 2, y + 0.19)


def middle(rect):
    return kit.snap((rect[0] + rect[2]) / 2), kit.snap((rect[1] + rect[3]) / 2)


# two rows around a routing channel

def inner_nets(rows, ports):
    """Series nodes on one strip, which need no contact, and nets on several strips of one stack only."""
    count, stacks, gates = {}, {}, set()
    for row in rows:
        for stack in row:
            strips, names, _ = kit.parse_stack(stack[2])
            for net in strips:
                count[net] = count.get(net, 0) + 1
                stacks.setdefault(net, set()).add(stack[0])
            gates.update(names)
    inner = {net for net in count if net not in gates and net not in ports and len(stacks[net]) == 1}
    floating = {net for net in inner if count[net] == 1}
    return floating, inner - floating


def place_row(row, kind, inner, x_start, minimum):
    """Plan every stack of a row and set their left edges so that pins, wells and lvt keep apart."""
    plans = []
    x = x_start
    previous = None
    for devices, width, items, rail, lvt in row:
        plan = kit.stack_plan(kind, width, items, rail, *inner)
        plan.update(devices=devices, well=rail, lvt=lvt)
        if previous is not None:
            slots = int(previous["slots"]["right"]) + int(plan["slots"]["left"])
            separation = max(0.62, kit.PIN_PITCH * (1 + slots))
            if previous["well"] != plan["well"]:
                separation = max(separation, WELL_GAP)
            if previous["lvt"] != plan["lvt"]:
                separation = max(separation, LVT_GAP)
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
    """Channel pins of a planned row; a dummy's gate pin on its rail net is tied where it sits."""
    pins = []
    for plan in plans:
        for centre, net, role in zip(plan["centres"], plan["strips"], plan["role"]):
            if role == "pin":
                pins.append((net, kit.snap(plan["x"] + centre)))
        for net, x in plan["gate_pins"].items():
            if net != plan["well"]:
                pins.append((net, kit.snap(plan["x"] + x)))
    return pins


def spans(pins):
    result = {}
    for net, x in pins:
        low, high = result.get(net, (x, x))
        result[net] = (min(low, x), max(high, x))
    return result


def free_x(low, high, taken, left, right):
    """The x nearest the middle of (low, high), inside it if it can, clear of every taken x."""
    middle_x = (low + high) / 2
    candidates = [kit.snap(left + 0.05 * index) for index in range(int((right - left) / 0.05) + 1)]
    candidates = [x for x in candidates if all(abs(x - other) >= VERTICAL_SPACE for other in taken)]
    check(candidates, "no room for a vertical")
    inside = [x for x in candidates if low <= x <= high]
    return min(inside or candidates, key=lambda value: abs(value - middle_x))


def slide(low, high, prefer, taken):
    """The x in (low, high) nearest prefer that keeps a vertical's spacing from every taken x, or None."""
    options = [kit.snap(low + 0.05 * index) for index in range(int((high - low) / 0.05 + 1e-6) + 1)]
    options = [x for x in options if all(abs(x - other) >= VERTICAL_SPACE for other in taken)]
    return min(options, key=lambda value: abs(value - prefer)) if options else None


def assign_tracks(extents):
    """Left-edge track assignment; extents maps each net to its x range on the track.

    A net of an APART pair never takes a track next to its partner's where their ranges
    overlap, so at least one track lies between them.
    """
    tracks = []
    assigned = {}
    for net in sorted(extents, key=lambda name: extents[name][0]):
        low, high = extents[net]
        partners = [other for pair in APART if net in pair for other in pair if other != net and other in assigned]
        near = {assigned[other] + step for other in partners for step in (-1, 0, 1)
                if extents[other][0] - END < high + END and low - END < extents[other][1] + END}
        for index, right in enumerate(tracks):
            if right + 0.14 <= low - END and index not in near:
                tracks[index] = high + END
                assigned[net] = index
                break
        else:
            while len(tracks) in near:
                tracks.append(-1e9)
            tracks.append(high + END)
            assigned[net] = len(tracks) - 1
    return assigned, len(tracks)


def channel_plan(upper_row, lower_row, kinds, x_start, exits, edges, taken=(), rail_exits=(), drops=None):
    """Place two rows and route their channel, relative to the upper row's channel edge at y = 0.

    exits are the nets that leave through the bottom on a met3 vertical, edges maps nets to
    the side ("left" or "right") where their track ends, rail_exits are wells whose upper rail
    leaves on a vertical of its own at the given x, and drops maps nets to the x of a vertical
    that comes down from over the upper row onto the net's upper track. Returns the plan with
    every relative y.
    """
    drops = drops or {}
    rail_exits = dict(rail_exits)
    ports = set(exits) | set(edges) | {"vdd", "vss", "vquiet"}
    inner = inner_nets([upper_row, lower_row], ports)

    # place both rows, then line up the matched pairs from either side
    upper_min, lower_min = {}, {}
    for _ in range(6):
        upper, upper_right = place_row(upper_row, kinds[0], inner, x_start, upper_min)
        lower, lower_right = place_row(lower_row, kinds[1], inner, x_start, lower_min)
        at = {plan["devices"]: plan["x"] for plan in upper + lower}
        moved = False
        for top, bottom in ALIGN:
            if top in at and bottom in at and at[top] != at[bottom]:
                target = max(at[top], at[bottom])
                upper_min[top] = lower_min[bottom] = target
                moved = True
        if not moved:
            break
    check(not moved, "the aligned stacks do not line up")
    left = x_start - MARGIN
    right = kit.snap(max(upper_right, lower_right) + MARGIN)

    # a pin of one net at the same x in both rows is a column, joined straight across in met1;
    # the other pins go to tracks, which also reach the net's columns
    pins = {"upper": pin_positions(upper), "lower": pin_positions(lower)}
    shared = set(pins["upper"]) & set(pins["lower"])
    columns = {}
    for net, x in sorted(shared):
        columns.setdefault(net, []).append(x)

    # one column joins the halves; the others go to tracks, which are shorter than a column.
    # y keeps the column at the stack's end, away from the gain stage's output g.
    for net, xs in columns.items():
        if len(xs) > 1:
            spread = spans([pin for half in pins.values() for pin in half if pin[0] == net])[net]
            keep = min(xs, key=lambda x: abs(x - (spread[0] + spread[1]) / 2))
            if net in FAR_COLUMN:
                keep = max(xs)
            for x in xs:
                if x != keep:
                    shared.discard((net, x))
            columns[net] = [keep]
    halves = {half: spans([pin for pin in pins[half] if pin not in shared]) for half in pins}
    for net, xs in columns.items():
        present = [half for half in halves if net in halves[half]]
        if not present and (len(xs) > 1 or net in exits or net in edges or net in drops):
            present = ["lower" if net in exits else "upper"]
            halves[present[0]][net] = (min(xs), max(xs))
        for half in present:
            low, high = halves[half][net]
            halves[half][net] = (min(low, min(xs)), max(high, max(xs)))
    for net, x in drops.items():
        check(net in halves["upper"], f"{net} has no upper track for its drop")
        low, high = halves["upper"][net]
        halves["upper"][net] = (min(low, x), max(high, x))

    # verticals, the sensitive nets first. A net that leaves through the bottom and also has
    # both halves takes one vertical for both; columns already join the halves of theirs.
    both = {net for net in set(halves["upper"]) & set(halves["lower"]) if net not in columns}
    needed = list(exits) + [net for net in both if net not in exits]
    order = [net for net in PRIORITY if net in needed] + [net for net in exits if net not in PRIORITY]
    order += sorted((net for net in both if net not in order),
                    key=lambda net: min(halves["upper"][net][1], halves["lower"][net][1]) - max(halves["upper"][net][0], halves["lower"][net][0]))
    taken = list(taken) + list(drops.values()) + list(rail_exits.values())
    exit_x, joints = {}, {}
    for net in order:
        if net in both:
            low = max(halves["upper"][net][0], halves["lower"][net][0])
            high = min(halves["upper"][net][1], halves["lower"][net][1])
            x = free_x(min(low, high), max(low, high), taken, left + 0.6, right - 0.6)
            joints[net] = x
            if net in exits:
                exit_x[net] = (x, "lower")
        else:
            half = "lower" if net in halves["lower"] else "upper"
            low, high = halves[half][net]
            x = free_x(low, high, taken, left + 0.6, right - 0.6)
            exit_x[net] = (x, half)
        taken.append(x)
    for net, x in rail_exits.items():
        exit_x[net] = (x, None)

    # stretch the tracks over their verticals and out to the port edges
    for net, x in joints.items():
        for half in halves.values():
            low, high = half[net]
            half[net] = (min(low, x), max(high, x))
    for net, (x, half) in exit_x.items():
        if half:
            low, high = halves[half][net]
            halves[half][net] = (min(low, x), max(high, x))
    edge_half = {}
    for net, side in edges.items():
        side, _, wanted = side.partition(":")
        if wanted and net not in halves[wanted]:
            column = columns[net][0]
            halves[wanted][net] = (column, column)
        options = [wanted] if wanted else [name for name in ("upper", "lower") if net in halves[name]]
        if side == "left":
            name = min(options, key=lambda h: halves[h][net][0])
            halves[name][net] = (left + END, halves[name][net][1])
        else:
            name = max(options, key=lambda h: halves[h][net][1])
            halves[name][net] = (halves[name][net][0], right - END)
        edge_half[net] = name
    upper_track, upper_count = assign_tracks(halves["upper"])
    lower_track, lower_count = assign_tracks(halves["lower"])

    # rows and tracks along y, from the upper row's channel edge at y = 0 down
    p_depth = kit.stack_depth(kinds[0], max(len(plan["rows"]) for plan in upper))
    n_depth = kit.stack_depth(kinds[1], max(len(plan["rows"]) for plan in lower))
    upper_y = {net: kit.snap(-p_depth - 0.3 - TRACK_PITCH * index) for net, index in upper_track.items()}
    upper_bottom = -p_depth - 0.3 - TRACK_PITCH * (upper_count - 1)
    lower_top = upper_bottom - TRACK_PITCH - HALF_GAP
    n_edge = kit.snap(lower_top - TRACK_PITCH * (lower_count - 1) - 0.3 - n_depth)
    lower_y = {net: kit.snap(n_edge + n_depth + 0.3 + TRACK_PITCH * index) for net, index in lower_track.items()}
    p_height = max(plan["w"] for plan in upper)
    n_height = max(plan["w"] for plan in lower)
    return {
        "upper": upper, "lower": lower, "left": left, "right": right,
        "halves": halves, "exits": exit_x, "joints": joints, "columns": columns, "drops": drops,
        "edges": edges, "edge_half": edge_half,
        "upper_y": upper_y, "lower_y": lower_y, "n_edge": n_edge,
        "upper_tap": kit.snap(p_height + 0.45), "lower_tap": kit.snap(n_edge - n_height - 0.45 - 0.41),
    }


def channel_draw(cell, plan, dy, upper_rail, lower_rail):
    """Draw a planned channel shifted by dy; rails are the met1 y each row's rail strips run to.

    Returns the exits (net, x, track y) and the track ends at the edges (net, rect, track y).
    """
    pins = {"upper": [], "lower": []}
    n_edge = plan["n_edge"] + dy
    for half, edge, side, rail in (("upper", dy, -1, upper_rail), ("lower", n_edge, 1, lower_rail)):
        for row in plan[half]:
            drawn = kit.stack_draw(cell, row, row["x"], edge, side, rail)
            for net, x, y in drawn["pins"]:
                if net == row["well"]:
                    # a dummy's gate pin sits under a rail strip: close the gap up to its met1,
                    # on the lower row to the middle of the tap's met1, clear of its edge
                    inside = edge - side * (0.5 if side < 0 else 0.7)
                    kit.box(cell, "met1", x - 0.13, min(y, inside), x + 0.13, max(y, inside))
                else:
                    pins[half].append((net, x, y))
            if row["lvt"]:
                kit.box(cell, "lvtn", *kit.grow(drawn["diff"], 0.18))
    for half, rows in (("upper", plan["upper"]), ("lower", plan["lower"])):
        check(sorted(pin_positions(rows)) == sorted((net, x) for net, x, _ in pins[half]), f"{half} pins differ from their plan")

    track_y = {"upper": {net: y + dy for net, y in plan["upper_y"].items()},
               "lower": {net: y + dy for net, y in plan["lower_y"].items()}}
    for half in ("upper", "lower"):
        for net, y in track_y[half].items():
            low, high = plan["halves"][half][net]
            kit.box(cell, "met2", low - END, y - TRACK / 2, high + END, y + TRACK / 2)
        for net, x, y in pins[half]:
            if x in plan["columns"].get(net, []):
                continue
            target = track_y[half][net]
            kit.box(cell, "met1", x - 0.13, min(y, target), x + 0.13, max(y, target))
            via1(cell, x, target)

    # columns straight across, with a via onto each track of their net
    ends = {}
    for half in ("upper", "lower"):
        for net, x, y in pins[half]:
            ends.setdefault((net, x), []).append(y)
    for net, xs in plan["columns"].items():
        for x in xs:
            y0, y1 = sorted(ends[(net, x)])
            kit.box(cell, "met1", x - 0.13, y0, x + 0.13, y1)
            for half in ("upper", "lower"):
                if net in track_y[half]:
                    via1(cell, x, track_y[half][net])
    for net, x in plan["joints"].items():
        top, bottom = track_y["upper"][net], track_y["lower"][net]
        via2(cell, x, top)
        via2(cell, x, bottom)
        kit.box(cell, "met3", x - VERTICAL / 2, bottom, x + VERTICAL / 2, top)

    exits = []
    for net, (x, half) in plan["exits"].items():
        if half:
            y = track_y[half][net]
            via2(cell, x, y)
            exits.append((net, x, y))
    edges = []
    for net, side in plan["edges"].items():
        side = side.partition(":")[0]
        half = plan["edge_half"][net]
        y = track_y[half][net]
        if side == "left":
            rect = (plan["left"], y - TRACK / 2, plan["left"] + 1.0, y + TRACK / 2)
        else:
            rect = (plan["right"] - 1.0, y - TRACK / 2, plan["right"], y + TRACK / 2)
        edges.append((net, rect, y))
    return {"exits": exits, "edges": edges}


def well_groups(plans):
    """Runs of neighbouring upper stacks on one well net, with their diffusions' x range."""
    groups = []
    for plan in plans:
        x0, x1 = plan["x"], plan["x"] + plan["width"]
        if groups and groups[-1]["net"] == plan["well"]:
            groups[-1]["x1"] = x1
        else:
            groups.append({"net": plan["well"], "x0": x0, "x1": x1})
    return groups


# band

BAND_EXITS = ["node_a", "i0", "i1", "i2", "filt", "hplow", "c1low", "cplow", "ph"]
# det keeps its track in the upper half, away from the trim tracks
BAND_EDGES = dict({net: "right" for net in BAND_PORTS}, x="left", y="left", det="right:upper")

# feedback MIMs over the vquiet pfets, x from the left diffusion edge of that well: the vquiet
# exit, XCf, the x vertical between them and XCfb, each unrelated met3 clear of a MIM by capm.11
QUIET_EXIT = 0.15
CF_X = 1.85
CF_SIDE = 1.5
CFB_SIDE = 3.5
CAPM_CLEAR = 1.35
MIM_LIFT = 0.5

# the phase inverters' s1 and z come up out of the band left of the vquiet well and run
# in met4 to XRfb, which keeps them off the corridor: x of each drop from the well's left
# diffusion edge, and the height of its met4 run over the pfet row
PHASE_DROPS = {"z": (-0.6, 0.9), "s1": (-1.35, 3.3)}


def feedback_mims(x0):
    """x of XCf, XCfb and the vquiet exit over a vquiet well starting at x0, and of every drop onto the upper tracks."""
    cf = kit.snap(x0 + CF_X)
    via = kit.snap(cf + CF_SIDE + CAPM_CLEAR + 0.19)
    cfb = kit.snap(via + 0.19 + CAPM_CLEAR)
    return {
        "cf": cf, "cfb": cfb, "quiet": kit.snap(x0 + QUIET_EXIT),
        "drops": dict({"y": kit.snap(cf - 0.14 + VERTICAL / 2), "x": via,
                       "cflow": kit.snap(cfb - 0.14 + VERTICAL / 2)},
                      **{net: kit.snap(x0 + dx) for net, (dx, _) in PHASE_DROPS.items()}),
    }


def band_plan(x_start, taken):
    """Place the band once for its wells, then route it around the feedback MIMs' drops."""
    first = channel_plan(PFETS, NFETS, ("p", "n"), x_start, BAND_EXITS, BAND_EDGES, taken)
    quiet = [group for group in well_groups(first["upper"]) if group["net"] == "vquiet"]
    check(len(quiet) == 1, "the band needs one vquiet well")
    mims = feedback_mims(quiet[0]["x0"])
    plan = channel_plan(PFETS, NFETS, ("p", "n"), x_start, BAND_EXITS, BAND_EDGES, taken,
                        rail_exits={"vquiet": mims["quiet"]}, drops=mims["drops"])
    plan["mims"] = mims
    return plan


def draw_band(cell, plan, dy, lower_rail, top):
    """Band with its split upper rail: vdd wells reach the top rail, the vquiet well keeps clear of it."""
    tap_y = kit.snap(plan["upper_tap"] + dy)
    rail_bottom = kit.snap(top - RAIL)
    groups = well_groups(plan["upper"])
    for index, group in enumerate(groups):
        x0, x1 = group["x0"], group["x1"]
        strip = kit.tap(cell, x0, tap_y, x1, tap_y + 0.41, "n")
        kit.box(cell, "nwell", x0 - 0.2, dy - 0.3, x1 + 0.2, tap_y + 0.41 + 0.3)
        if group["net"] == "vquiet":
            group["rail"] = kit.box(cell, "met1", x0 - 0.2, strip["met1"][1], x1 + 0.2, rail_bottom - 0.3)
        else:
            # vdd segments run out to the band's edges and to the gaps beside the vquiet well
            left = plan["left"] if index == 0 else x0 - 0.6
            right = plan["right"] if index == len(groups) - 1 else x1 + 0.6
            group["rail"] = kit.box(cell, "met1", left, strip["met1"][1], right, top)
    upper_rail = kit.snap(tap_y + 0.09)
    drawn = channel_draw(cell, plan, dy, upper_rail, lower_rail)

    # vquiet leaves its rail on a met3 vertical of its own
    quiet = [group for group in groups if group["net"] == "vquiet"][0]
    x, _ = plan["exits"]["vquiet"]
    y = middle(quiet["rail"])[1]
    stack_up(cell, x, y)
    drawn["exits"].append(("vquiet", x, y))

    # XCf and XCfb over the vquiet pfets, top plates joined in met4 onto the x drop
    mims = plan["mims"]
    bottom = kit.snap(dy + MIM_LIFT)
    cf = kit.mim(cell, mims["cf"], bottom, CF_SIDE, CF_SIDE)
    cfb = kit.mim(cell, mims["cfb"], bottom, CFB_SIDE, CFB_SIDE)
    strap_y = kit.snap(bottom + CF_SIDE / 2)
    kit.box(cell, "met4", middle(cf["top"])[0], strap_y - 0.3, middle(cfb["top"])[0], strap_y + 0.3)
    track_y = {net: y + dy for net, y in plan["upper_y"].items()}
    drawn["phase"] = {}
    for net, x in mims["drops"].items():
        target = track_y[net]
        if net in PHASE_DROPS:
            run_y = kit.snap(dy + PHASE_DROPS[net][1])
            via3(cell, x, run_y)
            kit.box(cell, "met3", x - VERTICAL / 2, target, x + VERTICAL / 2, run_y)
            drawn["phase"][net] = (x, run_y)
        elif net == "x":
            via3(cell, x, strap_y)
            kit.box(cell, "met3", x - VERTICAL / 2, target, x + VERTICAL / 2, strap_y)
        else:
            plate = cf["bottom"] if net == "y" else cfb["bottom"]
            kit.box(cell, "met3", x - VERTICAL / 2, target, x + VERTICAL / 2, plate[1] + 0.3)
        via2(cell, x, target)
    return drawn


# feedback resistors: XRf folded in two under XRt, their x heads joined at the right end
RF_LENGTH = 30
RF_PITCH = 1.6
RT_LENGTH = 12.3
RT_Y = 4.05
FEEDBACK_HEIGHT = RT_Y + 1.0
BAND_GAP = 5.4
# heights of the x and y runs over XRfb's heads, above its top segment and under the offset
# rows' lower rail, and their lanes up to the band: y at the offset rows' edge, x beside the
# band, with XRfb's met4 risers for s1 and z between them
X_RUN = 3.75
Y_RUN = 4.95
LANE_X = 3.0
LANE_Y = 0.85
LANE_WIDTH = 3.4


def draw_feedback(cell, x_right, y_low, ends, lanes):
    """XRf and XRt left of XRfb, x and y over to the lanes beside the band and up to its tracks.

    ends maps x and y to the (x, y) where their band track stops at its left edge, and lanes
    maps them to the x of their met3 vertical between XRfb and the band. x runs in met2 and y
    in met3, a micron apart in height over XRfb's heads, so the two nodes of the first stage's
    feedback keep their coupling small. Returns the node_a head.
    """
    body_end = kit.snap(x_right - HEAD - 0.28)
    rf = [kit.res_high_po(cell, body_end - RF_LENGTH, kit.snap(y_low + 0.5 + index * RF_PITCH), RF_LENGTH, w=1)
          for index in range(2)]
    rt = kit.res_high_po(cell, body_end - RT_LENGTH, kit.snap(y_low + RT_Y), RT_LENGTH, w=2)

    # the fold at the left, the x heads joined at the right
    a, b = rf[0][0], rf[1][0]
    kit.box(cell, "met1", min(a[0], b[0]), a[1], max(a[2], b[2]), b[3])
    a, b = rf[1][1], rt[1]
    kit.box(cell, "met1", max(a[0], b[0]), a[1], min(a[2], b[2]), b[3])

    # x: up to met2 at its head, along its run, then up the lane in met3
    x_end, x_track = ends["x"]
    column = kit.snap(body_end + 1.5)
    head_y = middle(rf[1][1])[1]
    run_y = kit.snap(y_low + X_RUN)
    via1(cell, column, head_y)
    kit.box(cell, "met2", column - 0.185, head_y, column + 0.185, run_y + TRACK / 2)
    kit.box(cell, "met2", column - 0.185, run_y - TRACK / 2, lanes["x"] + 0.185, run_y + TRACK / 2)
    via2(cell, lanes["x"], run_y)
    kit.box(cell, "met3", lanes["x"] - VERTICAL / 2, run_y, lanes["x"] + VERTICAL / 2, x_track)
    via2(cell, lanes["x"], x_track)
    kit.box(cell, "met2", lanes["x"] - 0.185, x_track - TRACK / 2, x_end, x_track + TRACK / 2)

    # y: up to met3 at its head, along its run in met4 a micron over x's, down to met3 before
    # XRfb's met4 risers, then up its own lane
    y_end, y_track = ends["y"]
    column = kit.snap(body_end + 0.5)
    head_y = middle(rf[0][1])[1]
    run_y = kit.snap(y_low + Y_RUN)
    stack_up(cell, column, head_y)
    kit.box(cell, "met3", column - VERTICAL / 2, head_y, column + VERTICAL / 2, run_y)
    via3(cell, column, run_y)
    kit.box(cell, "met4", column, run_y - TRUNK / 2, lanes["y_down"], run_y + TRUNK / 2)
    via3(cell, lanes["y_down"], run_y)
    kit.box(cell, "met3", lanes["y_down"] - 0.19, run_y - VERTICAL / 2, lanes["y"] + VERTICAL / 2, run_y + VERTICAL / 2)
    kit.box(cell, "met3", lanes["y"] - VERTICAL / 2, run_y, lanes["y"] + VERTICAL / 2, y_track)
    via2(cell, lanes["y"], y_track)
    kit.box(cell, "met2", lanes["y"] - 0.185, y_track - TRACK / 2, y_end, y_track + TRACK / 2)
    return rt[0]


# offset current rows

def offset_rows():
    rows = []
    for nets in (OFFSET_UPPER, OFFSET_LOWER):
        row = []
        for index in range(len(nets) // 2):
            left, right = nets[2 * index], nets[2 * index + 1]
            gates = ["vdd" if net == "vdd" else "ioff" for net in (left, right)]
            items = f"{left} {gates[0]}:{OFFSET_L} vdd {gates[1]}:{OFFSET_L} {right}"
            row.append((f"unit{index}", OFFSET_W, items, "vdd", True))
        rows.append(row)
    return rows


def offset_plan(x_start, taken):
    upper, lower = offset_rows()
    return channel_plan(upper, lower, ("p", "p"), x_start, ["node_a", "i0", "i1", "i2"], {"ioff": "left"}, taken)


def draw_offset(cell, plan, dy, top):
    """Both rows in one well, the upper rail joining the block's top rail and the lower one growing down."""
    upper_tap = kit.snap(plan["upper_tap"] + dy)
    lower_tap = kit.snap(plan["lower_tap"] + dy)
    x0, x1 = plan["left"] + 0.3, plan["right"] - 0.3
    upper = kit.tap(cell, x0, upper_tap, x1, upper_tap + 0.41, "n")
    lower = kit.tap(cell, x0, lower_tap, x1, lower_tap + 0.41, "n")
    kit.box(cell, "met1", plan["left"], upper["met1"][1], plan["right"], top)
    rail = kit.box(cell, "met1", plan["left"], lower["met1"][3] - OFFSET_RAIL, plan["right"], lower["met1"][3])
    kit.box(cell, "nwell", plan["left"], lower_tap - 0.3, plan["right"], upper_tap + 0.41 + 0.3)
    drawn = channel_draw(cell, plan, dy, upper["met1"][1], lower["met1"][3])
    drawn["rail"] = rail
    return drawn


# quiet-supply capacitor

def draw_quiet(cell, x0, y0):
    """XCq as rows of fingers, a substrate tap under each row and over the top one.

    Source and drain strips drop in met1 onto the tap below their row; the gate bars and the
    taps are joined by met2 straps, vss and vquiet in turn. Returns the straps and the taps.
    """
    width = QUIET_FINGERS * QUIET_SIDE + (QUIET_FINGERS + 1) * kit.SD
    taps, bars, tap_y = [], [], []
    y = y0
    for _ in range(QUIET_ROWS):
        tap = kit.tap(cell, x0, y, x0 + width, y + 0.41, "p")
        taps.append(tap)
        tap_y.append(y)
        diff_y = kit.snap(y + 0.41 + 0.27)
        device = kit.mosfet(cell, x0, diff_y, "n", QUIET_SIDE, QUIET_SIDE, fingers=QUIET_FINGERS, gate="top",
                            sd_metal=tuple(range(QUIET_FINGERS + 1)), gate_metal=True)
        for column in device["sd"]:
            m = column["met1"]
            kit.box(cell, "met1", m[0], tap["met1"][1], m[2], m[3])
        bars.append(device["gate_met1"])
        y = kit.snap(diff_y + QUIET_SIDE + QUIET_GAP - 0.68)
    taps.append(kit.tap(cell, x0, y, x0 + width, y + 0.41, "p"))
    tap_y.append(y)

    # straps over the middle of each finger
    straps = {"vss": [], "vquiet": []}
    low, high = taps[0]["met1"][1] - 0.2, taps[-1]["met1"][3] + 0.2
    for index in range(QUIET_FINGERS):
        net = "vss" if index % 2 == 0 else "vquiet"
        x = kit.snap(x0 + kit.SD + QUIET_SIDE / 2 + index * (QUIET_SIDE + kit.SD))
        kit.box(cell, "met2", x - QUIET_STRAP / 2, low, x + QUIET_STRAP / 2, high)
        for rect in [tap["met1"] for tap in taps] if net == "vss" else bars:
            y_mid = middle(rect)[1]
            kit.box(cell, "met1", x - 0.3, y_mid - 0.16, x + 0.3, y_mid + 0.16)
            for dx in (-0.16, 0.16):
                kit.box(cell, "via", x + dx - 0.075, y_mid - 0.075, x + dx + 0.075, y_mid + 0.075)
        straps[net].append(x)
    return {"straps": straps, "taps": taps, "tap_y": tap_y, "bars": bars, "width": width}


# resistors, left to right: name, width, segment length, segments, nets at the first and last
# head, and the end where the first head sits
RESISTORS = [
    ("XRp", 2, 12.3, 1, ("vdd", "p"), "left"),
    ("XRq", 4, 1.2, 1, ("vdd", "vquiet"), "left"),
    ("XR1", 2, 2.46, 1, ("vdd", "filt"), "left"),
]
# XRfb beside the feedback resistors, both heads at its right end
PHASE_RESISTOR = ("XRfb", 0.35, 50, 4, ("z", "s1"), "right")
RESISTOR_PITCH = {0.35: 0.8}
RESISTOR_GAP = 1.2
HEAD = 2.0


def draw_resistors(cell, x_start, y_low, resistors=RESISTORS):
    """Each resistor a straight run or a serpentine of equal segments joined head to head in met1.

    Returns the terminal heads as (net, met1 rect).
    """
    terminals = []
    x = x_start
    for name, w, length, segments, (first, last), start in resistors:
        body_x = kit.snap(x + HEAD + 0.28)
        pitch = RESISTOR_PITCH.get(w, w + 1.0)
        heads = [kit.res_high_po(cell, body_x, kit.snap(y_low + w / 2 + index * pitch), length, w=w)
                 for index in range(segments)]

        # segment k leaves on the side it did not enter, where the next one picks up
        side = 0 if start == "left" else 1
        terminals.append((first, heads[0][side]))
        for index in range(segments - 1):
            side = 1 - side
            a, b = heads[index][side], heads[index + 1][side]
            kit.box(cell, "met1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        side = 1 - side
        terminals.append((last, heads[-1][side]))
        x = kit.snap(body_x + length + HEAD + 0.28 + RESISTOR_GAP)
    return terminals, x


# MIM capacitors and the corridor

def draw_mims(cell, x_start, x_limit, y_top, taken):
    """The MIM row from x_start with every top edge at y_top, each MIM moved right until its drops clear taken.

    Returns the drop points (net, x, y) where a met3 drop starts upwards, one for each plate
    but the vss bottom plate, which is returned apart.
    """
    drops = []
    vss_plate = None
    x = x_start
    for name, side, top_net, bottom_net in MIMS:
        while True:
            capm = (x, y_top - side, x + side, y_top)
            plate_x0 = capm[0] - 0.14
            tab_x = slide(plate_x0 + VERTICAL / 2, plate_x0 + VERTICAL / 2 + max(side / 2 - 0.5, 0), plate_x0, taken)
            if bottom_net == "vss":
                tab_x = plate_x0
            stub_x = None
            if tab_x is not None:
                stub_x = slide(capm[0] + side / 2, capm[2] - 0.25, capm[2], taken + [tab_x])
            if stub_x is not None:
                break
            x = kit.snap(x + 0.25)
        cap = kit.mim(cell, x, y_top - side, side, side)

        # top plate: a met4 stub up past the clearance, then down to met3 for the drop
        stub_y = kit.snap(capm[3] + MIM_CLEARANCE + 0.2)
        kit.box(cell, "met4", stub_x - TRUNK / 2, cap["top"][3] - 0.4, stub_x + TRUNK / 2, stub_y + TRUNK / 2)
        via3(cell, stub_x, stub_y)
        drops.append((top_net, stub_x, stub_y))
        taken = taken + [stub_x]

        # bottom plate: a met3 tab up from near its left end
        plate = cap["bottom"]
        if bottom_net == "vss":
            vss_plate = plate
        else:
            kit.box(cell, "met3", tab_x - VERTICAL / 2, plate[3] - 0.2, tab_x + VERTICAL / 2, plate[3] + 0.2)
            drops.append((bottom_net, tab_x, plate[3]))
            taken = taken + [tab_x]
        x = kit.snap(x + side + MIM_SPACE)
    check(x - MIM_SPACE <= x_limit, f"the MIM row ends at {x - MIM_SPACE}, past {x_limit}")
    return drops, vss_plate


def route_corridor(cell, terminals, top_y, fixed=()):
    """met4 trunks in TRUNKS order from top_y down, and a met3 drop from every terminal to its trunk.

    terminals are (net, x, y): a drop runs from y to the trunk. fixed are (net, x) stacks that sit
    on the trunk itself. Returns the trunk y of each net.
    """
    trunk_y = {net: kit.snap(top_y - index * TRUNK_PITCH) for index, net in enumerate(TRUNKS) if net}
    drops = []
    for net, x, y in terminals:
        check(net in trunk_y, f"{net} has no trunk")
        drops.append((net, x, min(y, trunk_y[net]), max(y, trunk_y[net])))
    for net, x in fixed:
        drops.append((net, x, trunk_y[net], trunk_y[net]))
        kit.box(cell, "met3", x - 0.25, trunk_y[net] - 0.25, x + 0.25, trunk_y[net] + 0.25)
        # a drop of the same net closer than a drop's spacing is joined to it in met3
        for other, x2, _ in terminals:
            if other == net and 0 < abs(x2 - x) < VERTICAL_SPACE + 0.5:
                kit.box(cell, "met3", min(x, x2) - 0.25, trunk_y[net] - 0.25, max(x, x2) + 0.25, trunk_y[net] + 0.25)

    # no two drops of different nets may share a column where they overlap
    for index, (net, x, low, high) in enumerate(drops):
        for other, x2, low2, high2 in drops[index + 1:]:
            if other != net and abs(x - x2) < VERTICAL_SPACE and low < high2 + 0.5 and low2 < high + 0.5:
                raise ValueError(f"caulkrail_detector: drops of {net} at {x} and {other} at {x2} collide")

    # trunks across their drops, one via3 onto each
    for net, y in trunk_y.items():
        xs = [x for name, x, _, _ in drops if name == net]
        check(xs, f"the {net} trunk has no drop")
        kit.box(cell, "met4", min(xs) - TRUNK / 2, y - TRUNK / 2, max(xs) + TRUNK / 2, y + TRUNK / 2)
    for net, x, low, high in drops:
        y = trunk_y[net]
        via3(cell, x, y)
        if high > low:
            kit.box(cell, "met3", x - VERTICAL / 2, low, x + VERTICAL / 2, high)
    return trunk_y


def draw():
    cell = gdstk.Cell("caulkrail_detector")
    left = 0.0

    # quiet-supply capacitor along the bottom, over a vss rail the top level can strap
    quiet = draw_quiet(cell, left + 0.5, RAIL)
    right = kit.snap(left + 0.5 + quiet["width"] + 0.5)
    bottom_tap = quiet["taps"][0]["met1"]
    vss = kit.box(cell, "met1", left, 0.0, right, bottom_tap[3])
    kit.port(cell, "vss", "met1", (left, vss[1], left + 1.0, vss[3]))
    top_tap = quiet["taps"][-1]

    # resistors over the capacitor's top tap, clear of its diffusion
    resistor_low = kit.snap(top_tap["li"][3] + 0.75)
    resistors, resistor_right = draw_resistors(cell, left + 0.5, resistor_low)
    resistor_top = resistor_low + max(w + (segments - 1) * RESISTOR_PITCH.get(w, w + 1.0) for _, w, _, segments, _, _ in RESISTORS)
    resistor_top = max(resistor_top, resistor_low + FEEDBACK_HEIGHT)

    # drops down from the resistor heads, clear of the vquiet straps and of each other
    quiet_x = quiet["straps"]["vquiet"]
    drops = []
    vdd_heads = []
    for net, head in resistors:
        if net == "vdd":
            vdd_heads.append(head)
            continue
        x = slide(head[0] + 0.3, head[2] - 0.3, middle(head)[0], quiet_x + [other for _, other, _ in drops])
        check(x is not None, f"no room for the {net} drop on its head")
        drops.append((net, x, middle(head)[1]))

    # offset rows at the top left, band at the top right, XRfb beside the band so that the
    # weak phase inverter's output s1 reaches it in a few microns, and the feedback resistors
    # left of XRfb. The offset rows' width does not depend on their verticals.
    offset_right = offset_plan(left + 1.0, [])["right"]
    band_x = kit.snap(offset_right + BAND_GAP)
    phase_length = PHASE_RESISTOR[2] + 2 * (HEAD + 0.28)
    phase_x = kit.snap(band_x - MARGIN - LANE_WIDTH - phase_length)
    feedback_right = kit.snap(phase_x - RESISTOR_GAP)
    feedback_left = kit.snap(feedback_right - 2 * (HEAD + 0.28) - RF_LENGTH)
    lanes = {"x": kit.snap(offset_right + LANE_X), "y": kit.snap(offset_right + LANE_Y),
             "y_down": kit.snap(phase_x + phase_length - HEAD - 1.2)}
    check(resistor_right < feedback_left, "the resistors reach the feedback resistors")
    phase_heads, _ = draw_resistors(cell, phase_x, resistor_low, [PHASE_RESISTOR])
    phase_heads = dict(phase_heads)
    columns = {"s1": kit.snap(phase_heads["s1"][0] + 0.5), "z": kit.snap(phase_heads["z"][0] + 1.5)}
    drops.append(("z", columns["z"], middle(phase_heads["z"])[1]))
    # node_a drops from XRt's left head, which draw_feedback puts here; the offset rows and
    # the band then keep their verticals clear of it
    rt_head = kit.snap(feedback_right - HEAD - 0.28 - RT_LENGTH)
    node_a_x = slide(rt_head - HEAD + 0.3, rt_head - 0.3, rt_head - HEAD / 2, quiet_x + [x for _, x, _ in drops])
    check(node_a_x is not None, "no room for the node_a drop on its head")
    taken = [x for _, x, _ in drops] + quiet_x + [columns["s1"], lanes["y_down"], node_a_x]
    offset = offset_plan(left + 1.0, taken)
    band = band_plan(band_x, taken)
    band_dy = kit.snap(quiet["tap_y"][-1] - band["lower_tap"])

    # the top rail sits over the taller of the band and the offset rows over the resistors
    offset_height = RAIL + 0.09 + offset["upper_tap"] - offset["lower_tap"] + 0.3
    top = kit.snap(max(band["upper_tap"] + band_dy + 0.41 + 0.51 + RAIL, resistor_top + 1.0 + offset_height))
    right = max(right, band["right"])
    drawn_band = draw_band(cell, band, band_dy, top_tap["met1"][3], top)
    offset_dy = kit.snap(top - RAIL - 0.09 - offset["upper_tap"])
    drawn_offset = draw_offset(cell, offset, offset_dy, top)
    check(drawn_offset["rail"][1] > resistor_top + 0.4, "the resistors reach the offset rows")

    # top vdd rail, with the offset rows' lower rail joined to it at both ends
    kit.box(cell, "met1", left, top - RAIL, right, top)
    kit.port(cell, "vdd", "met1", (left, top - RAIL, left + 1.0, top))
    for x0 in (offset["left"], offset["right"] - 0.6):
        kit.box(cell, "met1", x0, drawn_offset["rail"][1], x0 + 0.6, top)
    for head in vdd_heads:
        x, y = middle(head)
        kit.box(cell, "met1", x - 0.3, y, x + 0.3, drawn_offset["rail"][1] + 0.2)

    # the feedback resistors meet x and y where their tracks leave the band
    ends = {net: (rect[0], y) for net, rect, y in drawn_band["edges"] if net in ("x", "y")}
    node_a_head = draw_feedback(cell, feedback_right, resistor_low, ends, lanes)
    check(node_a_head[0] < node_a_x < node_a_head[2], "the node_a drop misses XRt's head")
    x = node_a_x
    drops.append(("node_a", x, middle(node_a_head)[1]))

    # s1 and z from over the band in met4 to XRfb's heads
    for net in ("s1", "z"):
        x0, run_y = drawn_band["phase"][net]
        x = columns[net]
        y = middle(phase_heads[net])[1]
        if net == "s1":
            stack_up(cell, x, y)
            kit.box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via3(cell, x, y)
        kit.box(cell, "met4", x - TRUNK / 2, run_y - TRUNK / 2, x0 + TRUNK / 2, run_y + TRUNK / 2)
        kit.box(cell, "met4", x - TRUNK / 2, y, x + TRUNK / 2, run_y)

    # ports on their tracks: ioff at the left edge, the band's at the right edge
    for net, rect, y in drawn_offset["edges"] + drawn_band["edges"]:
        if net in ("x", "y"):
            continue
        if rect[2] < right - 1.0 and rect[0] > left + 1.0:
            kit.box(cell, "met2", rect[0], rect[1], right, rect[3])
            rect = (right - 1.0, rect[1], right, rect[3])
        kit.port(cell, net, "met2", rect)

    # resistor head stacks
    terminals = []
    for net, x, y in drops:
        stack_up(cell, x, y)
        terminals.append((net, x, y))
    terminals += [(net, x, y) for net, x, y in drawn_band["exits"] + drawn_offset["exits"]]

    # corridor over the capacitor's top row, MIMs under it
    corridor_top = kit.snap(top_tap["met1"][1] - 0.6)
    lowest = corridor_top - TRUNK_PITCH * (len(TRUNKS) - 1)
    mim_top = kit.snap(lowest - TRUNK / 2 - 0.3 - MIM_CLEARANCE - 0.2 - TRUNK / 2)
    above = [x for _, x, _ in terminals]
    mim_drops, vss_plate = draw_mims(cell, MIM_START, right - 1.0, mim_top, above)
    terminals += mim_drops

    # vquiet onto the capacitor's straps under its trunk
    quiet_terminals = [x for net, x, _ in terminals if net == "vquiet"]
    fixed = []
    for x in quiet_x:
        if min(quiet_terminals) - 1.0 <= x <= max(quiet_terminals) + 1.0:
            fixed.append(("vquiet", x))
    trunk_y = route_corridor(cell, terminals, corridor_top, fixed)

    # ph on its trunk out to the right edge, where the drivers take it
    exit_x = [x for net, x, _ in terminals if net == "ph"]
    y = trunk_y["ph"]
    kit.box(cell, "met4", min(exit_x) - TRUNK / 2, y - TRUNK / 2, right, y + TRUNK / 2)
    kit.port(cell, "ph", "met4", (right - 1.0, y - TRUNK / 2, right, y + TRUNK / 2))
    for net, x in fixed:
        kit.box(cell, "via2", x - 0.1, trunk_y[net] - 0.1, x + 0.1, trunk_y[net] + 0.1)
        kit.box(cell, "met2", x - 0.3, trunk_y[net] - 0.3, x + 0.3, trunk_y[net] + 0.3)

    # the vss bottom plate down onto the capacitor's nearest tap below it, clear of the straps
    bar = max((tap["met1"] for tap in quiet["taps"] if tap["met1"][3] < vss_plate[1]), key=lambda rect: rect[3])
    bar_y = middle(bar)[1]
    straps = quiet["straps"]["vss"] + quiet["straps"]["vquiet"]
    clear = [strap + dx for strap in straps for dx in (-0.8, 0.0, 0.75)]
    x = slide(vss_plate[0] + 0.6, vss_plate[2] - 1.6, (vss_plate[0] + vss_plate[2]) / 2, clear)
    check(x is not None, "no room to tie the vss MIM down")
    kit.box(cell, "met3", x - 0.2, bar_y - 0.19, x + 1.0, vss_plate[1] + 0.2)
    for dx in (0.0, 0.8):
        stack_up(cell, x + dx, bar_y)

    kit.finish(cell)
    return cell


def main():
    return kit.build(draw, OUTPUT, ROOT)


if __name__ == "__main__":
    sys.exit(main())
