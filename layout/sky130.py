# sky130 layers and primitive devices

import math

import os

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size and pitch, and the metal enclosure of each cut
CUT = {
    "licon": (0.17, 0.34),
    "mcon": (0.17, 0.36),
    "via": (0.15, 0.32),
    "via2": (0.20, 0.40),
    "via3": (0.20, 0.40),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
ENCLOSURE = {
    ("li", "mcon"): 0.0,
    ("met1", "mcon"): 0.06,
    ("met1", "via"): 0.085,
    ("met2", "via"): 0.085,
    ("met2", "via2"): 0.085,
    ("met3", "via2"): 0.085,
    ("met3", "via3"): 0.09,
    ("met4", "via3"): 0.065,
}

# implant and well gaps that are closed, as the kit's own generators do
BRIDGE = {"nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "npc": 0.27, "rpm": 0.84, "nwell": 1.27}
OPPOSITE = {"nsdm": "psdm", "psdm": "nsdm"}

# MOSFET source and drain strip width, and poly contact to diffusion (licon.9 with
# psdm.5a asks 0.235 on P+ where N+ takes 0.19)
SD = 0.29
GATE_CONTACT_GAP = {"n": 0.19, "p": 0.235}
POLY_ENDCAP = 0.13
POLY_PAD = 0.27


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def cut_positions(start, stop, size, pitch):
    if stop - start < size - 1e-9:
        return []
    count = int(math.floor((stop - start - size) / pitch + 1e-6)) + 1
    span = (count - 1) * pitch + size
    first = snap(start + (stop - start - span) / 2)
    return [snap(first + index * pitch) for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1):
    size, pitch = CUT[layer]
    placed = []
    for x in cut_positions(x0, x1, size, pitch):
        for y in cut_positions(y0, y1, size, pitch):
            placed.append(box(cell, layer, x, y, x + size, y + size))
    if not placed:
        raise ValueError(f"no {layer} fits in ({x0}, {y0}, {x1}, {y1})")
    return placed


def extent(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def vias(cell, x0, y0, x1, y1, bottom, top):
    """Cuts from layer bottom up to layer top inside the given area, with every metal pad."""
    names = [entry[0] for entry in STACK] + [STACK[-1][2]]
    first, last = names.index(bottom), names.index(top)
    for lower, cut, upper in STACK[first:last]:
        placed = extent(cuts(cell, cut, x0, y0, x1, y1))
        for metal in (lower, upper):
            pad = grow(placed, ENCLOSURE[(metal, cut)])
            pad = min_area(pad, metal)
            box(cell, metal, *pad)


MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def min_area(rect, layer):
    """Stretch a small pad along its longer side until it meets the minimum area."""
    x0, y0, x1, y1 = rect
    width, height = x1 - x0, y1 - y0
    need = MIN_AREA.get(layer, 0.0)
    if width * height >= need:
        return rect
    if width >= height:
        extra = math.ceil((need / height - width) / 2 / GRID) * GRID
        return (x0 - extra, y0, x1 + extra, y1)
    extra = math.ceil((need / width - height) / 2 / GRID) * GRID
    return (x0, y0 - extra, x1, y1 + extra)


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire from (x0, y0) to (x1, y1), squared off half a width past each end."""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        return box(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x1 - x0) < 1e-9:
        return box(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("wires run straight")


def port(cell, net, layer, rect):
    """Pin shape and text label of a port, on the metal that carries it."""
    pin_layer, pin_type = PIN[layer]
    text_layer, text_type = TEXT[layer]
    x0, y0, x1, y1 = rect
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer, datatype=pin_type))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer, texttype=text_type))


def tap(cell, x0, y0, x1, y1, kind, metal=True):
    """Substrate (kind p) or well (kind n) tap strip; returns its li and met1 areas."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", *grow((x0, y0, x1, y1), 0.125))
    margin = 0.12 if y1 - y0 >= 0.41 else 0.04
    placed = extent(cuts(cell, "licon", x0 + 0.12, y0 + margin, x1 - 0.12, y1 - margin))
    li = box(cell, "li", *grow(placed, 0.08))
    result = {"li": li}
    if metal:
        mcons = extent(cuts(cell, "mcon", *li))
        result["met1"] = box(cell, "met1", *grow(mcons, 0.06, 0.03))
    return result


def mosfet(cell, x, y, kind, w, l, fingers=1, lvt=False, gate="top", sd_metal=(), gate_metal=False):
    """Multi-finger MOSFET on one diffusion, fingers vertical, lower left of the diffusion at (x, y).

    Every source and drain strip gets a licon column and li; the strips listed in sd_metal
    also get met1. The gates are joined by one li strip on the side named by gate.
    """
    width = fingers * l + (fingers + 1) * SD
    diffusion = box(cell, "diff", x, y, x + width, y + w)
    box(cell, "nsdm" if kind == "n" else "psdm", *grow(diffusion, 0.125))
    if lvt:
        box(cell, "lvtn", *grow(diffusion, 0.18))

    # source and drain strips
    columns = []
    for index in range(fingers + 1):
        centre = x + SD / 2 + index * (l + SD)
        licons = extent(cuts(cell, "licon", centre - 0.085, y + 0.065, centre + 0.085, y + w - 0.065))
        li = (centre - 0.085, licons[1] - 0.08, centre + 0.085, max(licons[3] + 0.08, licons[1] + 0.26))
        li = box(cell, "li", *li)
        column = {"x": snap(centre), "li": li}
        if index in sd_metal:
            mcons = extent(cuts(cell, "mcon", *li))
            met1 = grow(mcons, 0.03, 0.06)
            met1 = min_area(met1, "met1")
            column["met1"] = box(cell, "met1", *met1)
        columns.append(column)

    # gates and their contact strip
    gates = []
    side = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    contact_near = edge + side * GATE_CONTACT_GAP[kind]
    contact_far = contact_near + side * 0.17
    for index in range(fingers):
        gx0 = x + SD + index * (l + SD)
        gx1 = gx0 + l
        gates.append((snap(gx0), snap(gx1)))
        far_end = contact_far + side * 0.08
        near_end = y - POLY_ENDCAP if gate == "top" else y + w + POLY_ENDCAP
        box(cell, "poly", gx0, near_end, gx1, far_end)
        if l < POLY_PAD:
            middle = (gx0 + gx1) / 2
            box(cell, "poly", middle - POLY_PAD / 2, contact_near - side * 0.05, middle + POLY_PAD / 2, far_end)
        licon_x0, licon_x1 = (gx0 + 0.08, gx1 - 0.08) if l >= 0.33 else ((gx0 + gx1) / 2 - 0.085, (gx0 + gx1) / 2 + 0.085)
        placed = extent(cuts(cell, "licon", licon_x0, min(contact_near, contact_far), licon_x1, max(contact_near, contact_far)))
        box(cell, "npc", *grow(placed, 0.1))
    strip_x0 = min(gates[0][0], gates[0][0] + l / 2 - 0.165)
    strip_x1 = max(gates[-1][1], gates[-1][1] - l / 2 + 0.165)
    gate_li = box(cell, "li", strip_x0, contact_near, strip_x1, contact_far)
    result = {"diff": diffusion, "sd": columns, "gates": gates, "gate_li": gate_li}
    if gate_metal:
        mcons = extent(cuts(cell, "mcon", *gate_li))
        result["gate_met1"] = box(cell, "met1", *grow(mcons, 0.06, 0.03))
    return result


def res_high_po(cell, x, y, l, w=0.35, vertical=False):
    """res_high_po whose body starts at (x, y) and runs along x, or along y when vertical.

    Each head holds 2 um licon slots as the kit's generator draws them, so the extracted l is
    the drawn body. Returns the met1 areas of the two heads, the start first.
    """
    head = 2.0
    slot_size, slot_space = 0.19, 0.52
    count = int(math.floor((w - 0.16 + slot_space) / (slot_size + slot_space) + 1e-6))
    span = count * slot_size + (count - 1) * slot_space

    def place(layer, u0, v0, u1, v1):
        if vertical:
            return box(cell, layer, x + v0, y + u0, x + v1, y + u1)
        return box(cell, layer, x + u0, y + v0, x + u1, y + v1)

    poly_start, poly_stop = -head - 0.08, l + head + 0.08
    place("poly", poly_start, -w / 2, poly_stop, w / 2)
    place("polyres", 0, -w / 2, l, w / 2)
    rpm_half = max(w + 0.4, 1.27) / 2
    place("rpm", poly_start - 0.2, -rpm_half, poly_stop + 0.2, rpm_half)
    place("psdm", poly_start - 0.11, -w / 2 - 0.11, poly_stop + 0.11, w / 2 + 0.11)
    place("npc", poly_start - 0.095, -w / 2 - 0.095, poly_stop + 0.095, w / 2 + 0.095)

    heads = []
    for u0, u1 in ((-head, 0.0), (l, l + head)):
        mcons = []
        for index in range(count):
            v0 = -span / 2 + index * (slot_size + slot_space)
            place("licon", u0, v0, u1, v0 + slot_size)
            middle = v0 + slot_size / 2
            for u in cut_positions(u0, u1, 0.17, 0.36):
                mcons.append(place("mcon", u, middle - 0.085, u + 0.17, middle + 0.085))
        place("li", u0 - 0.08, -span / 2 - 0.08, u1 + 0.08, span / 2 + 0.08)
        met1 = grow(extent(mcons), 0.04, 0.065) if vertical else grow(extent(mcons), 0.065, 0.04)
        heads.append(box(cell, "met1", *met1))
    return heads


def bridge(polygons, gap, layer):
    number, datatype = LAYER[layer]
    grown = gdstk.offset(polygons, gap / 2, join="miter", use_union=True)
    return gdstk.offset(grown, -gap / 2, join="miter", use_union=True, layer=number, datatype=datatype)


def finish(cell):
    """Merge each layer, and close implant and well gaps narrower than their spacing rule."""
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    names = {value: key for key, value in LAYER.items()}
    original = {names.get(key): value for key, value in by_layer.items()}
    cell.remove(*cell.polygons)
    for key, polygons in by_layer.items():
        name = names.get(key)
        if name in BRIDGE:
            merged = bridge(polygons, BRIDGE[name], name)
            if name in OPPOSITE and OPPOSITE[name] in original:
                merged = gdstk.boolean(merged, original[OPPOSITE[name]], "not", layer=key[0], datatype=key[1])
        else:
            merged = gdstk.boolean(polygons, [], "or", layer=key[0], datatype=key[1])
        cell.add(*[gdstk.Polygon([(snap(px), snap(py)) for px, py in polygon.points], layer=key[0], datatype=key[1]) for polygon in merged])


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


# gate contact rows below or above a stack, one row for each gate net
ROW_PITCH = 0.5
PIN_PITCH = 0.44


def parse_stack(items):
    """Split "vdd fire o1 sn:0.5 open" into strip nets, gate nets and gate lengths."""
    words = items.split()
    strips = words[0::2]
    gates, lengths = [], []
    for word in words[1::2]:
        net, _, length = word.partition(":")
        gates.append(net)
        lengths.append(float(length) if length else 0.15)
    return strips, gates, lengths


def stack_plan(kind, w, items, rail, floating=(), local=()):
    """Geometry of a stack relative to its diffusion's left edge, before anything is drawn.

    Strips on the rail net are tied to the rail, strips in floating get no contact, strips
    in local are joined by a met2 strap over the stack, and every other strip is a channel
    pin. Each gate net gets a contact row and one pin, placed over a rail or floating strip
    where it can, otherwise in a slot past either end.
    """
    strips, gates, lengths = parse_stack(items)
    centres, fingers = [], []
    cursor = 0.0
    for index, net in enumerate(strips):
        centres.append(snap(cursor + SD / 2))
        cursor += SD
        if index < len(gates):
            fingers.append((snap(cursor), snap(cursor + lengths[index])))
            cursor += lengths[index]
    role = ["rail" if net == rail else "floating" if net in floating else "strap" if net in local else "pin" for net in strips]

    rows = {}
    for net in gates:
        rows.setdefault(net, len(rows))

    # gate pins, nearest free place to the middle of each net's fingers
    free = [centre for centre, what in zip(centres, role) if what in ("rail", "floating")]
    slots = {"left": snap(centres[0] - PIN_PITCH), "right": snap(centres[-1] + PIN_PITCH)}
    free += list(slots.values())
    taken = [centre for centre, what in zip(centres, role) if what in ("pin", "strap")]
    gate_pins = {}
    for net in rows:
        middle = sum((a + b) / 2 for (a, b), gate in zip(fingers, gates) if gate == net)
        middle /= gates.count(net)
        options = [x for x in free if all(abs(x - other) > PIN_PITCH - 0.05 for other in taken)]
        if not options:
            raise ValueError(f"no place for the {net} gate pin in {items}")
        best = min(options, key=lambda x: abs(x - middle))
        gate_pins[net] = best
        taken.append(best)
    used = {side: any(abs(x - slots[side]) < 1e-6 for x in gate_pins.values()) for side in slots}
    return {
        "kind": kind, "w": w, "items": items, "strips": strips, "gates": gates, "lengths": lengths,
        "centres": centres, "fingers": fingers, "role": role, "rows": rows, "gate_pins": gate_pins,
        "width": snap(cursor), "slots": used,
    }


def stack_draw(cell, plan, x, edge, side, rail_edge):
    """Draw a planned stack with its diffusion's left edge at x and its channel-side edge at y = edge.

    side is -1 when the channel lies below the stack (pfets, diffusion above edge) and +1 when
    it lies above (nfets). Rail strips run met1 to y = rail_edge. Returns the pins as
    (net, x, y), where y is the channel-most end of the met1 already drawn.
    """
    kind, w = plan["kind"], plan["w"]

    def span(u0, u1):
        """y range of the distances u0 and u1 from edge, positive towards the channel."""
        return sorted((edge + side * u0, edge + side * u1))

    y0, y1 = span(0, -w)
    diffusion = box(cell, "diff", x, y0, x + plan["width"], y1)
    box(cell, "nsdm" if kind == "n" else "psdm", *grow(diffusion, 0.125))

    # heights of the met2 straps over the stack, one for each net that stays inside it
    strapped = sorted({net for net, role in zip(plan["strips"], plan["role"]) if role == "strap"})
    strap_y = {net: snap(y0 + (y1 - y0) * (index + 1) / (len(strapped) + 1)) for index, net in enumerate(strapped)}
    straps = {net: [] for net in strapped}

    # source and drain strips
    pins = []
    final = len(plan["strips"]) - 1
    for index, (centre, net, role) in enumerate(zip(plan["centres"], plan["strips"], plan["role"])):
        if role == "floating":
            continue
        cx = x + centre
        if role == "strap" and 0 < index < final:
            # current crosses a series strip from finger to finger, so one contact joins it
            y = strap_y[net]
            box(cell, "licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
            box(cell, "li", cx - 0.085, y - 0.175, cx + 0.085, y + 0.175)
            box(cell, "mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
            straps[net].append(cx)
            continue
        licons = extent(cuts(cell, "licon", cx - 0.085, y0 + 0.065, cx + 0.085, y1 - 0.065))
        low, high = licons[1] - 0.08, licons[3] + 0.08
        if high - low < 0.34:
            if side > 0:
                low = high - 0.34
            else:
                high = low + 0.34
        area = (cx - 0.085, low, cx + 0.085, high)
        if role == "rail":
            # keep the rail's met1 clear of a gate pin that may sit below it in the channel
            if side < 0:
                area = (area[0], area[1] + 0.2, area[2], max(area[3], area[1] + 0.4))
                low, high = low, area[3]
            else:
                area = (area[0], min(area[1], area[3] - 0.4), area[2], area[3] - 0.2)
                low, high = area[1], high
        li = box(cell, "li", cx - 0.085, low, cx + 0.085, high)
        mcons = extent(cuts(cell, "mcon", *area))
        met1 = grow(mcons, 0.045, 0.06)
        if role == "rail":
            met1 = (met1[0], min(met1[1], rail_edge), met1[2], max(met1[3], rail_edge))
            box(cell, "met1", *met1)
        elif role == "strap":
            box(cell, "met1", *met1)
            straps[net].append(cx)
        else:
            met1 = box(cell, "met1", *met1)
            pins.append((net, snap(cx), met1[1] if side < 0 else met1[3]))

    # join each inner net's strips over the stack in met2
    for net, xs in straps.items():
        y = strap_y[net]
        for cx in xs:
            box(cell, "via", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
            box(cell, "met1", cx - 0.13, y - 0.16, cx + 0.13, y + 0.16)
        box(cell, "met2", min(xs) - 0.16, y - 0.14, max(xs) + 0.16, y + 0.14)

    # gates, each run of equal neighbours joined by one poly pad in the net's row
    gap = GATE_CONTACT_GAP[kind]
    runs = []
    for index, net in enumerate(plan["gates"]):
        if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    licons_of = {}
    for net, first, last in runs:
        row = plan["rows"][net]
        near = gap + ROW_PITCH * row
        for index in range(first, last + 1):
            gx0, gx1 = plan["fingers"][index]
            poly_y0, poly_y1 = span(-w - POLY_ENDCAP, near + 0.25)
            box(cell, "poly", x + gx0, poly_y0, x + gx1, poly_y1)
        left = plan["fingers"][first]
        right = plan["fingers"][last]
        pad_half = max(POLY_PAD, plan["lengths"][first]) / 2
        px0 = x + (left[0] + left[1]) / 2 - pad_half
        pad_half = max(POLY_PAD, plan["lengths"][last]) / 2
        px1 = x + (right[0] + right[1]) / 2 + pad_half
        pad_y0, pad_y1 = span(near - 0.08, near + 0.25)
        box(cell, "poly", px0, pad_y0, px1, pad_y1)
        for index in range(first, last + 1):
            gx0, gx1 = plan["fingers"][index]
            middle = x + (gx0 + gx1) / 2
            ly0, ly1 = span(near, near + 0.17)
            licon = box(cell, "licon", middle - 0.085, ly0, middle + 0.085, ly1)
            licons_of.setdefault(net, []).append(licon)

    # one npc over every gate row, so rows offset in x leave no diagonal gaps
    box(cell, "npc", *grow(extent([licon for licons in licons_of.values() for licon in licons]), 0.1))

    # gate rows in li, each out to its pin
    for net in plan["rows"]:
        placed = extent(licons_of[net])
        px = x + plan["gate_pins"][net]
        bar_x0 = min(placed[0] - 0.08, px - 0.085)
        bar_x1 = max(placed[2] + 0.08, px + 0.085)
        if bar_x1 - bar_x0 < 0.36:
            bar_x1 = bar_x0 + 0.36
        box(cell, "li", bar_x0, placed[1], bar_x1, placed[3])
        box(cell, "mcon", px - 0.085, placed[1], px + 0.085, placed[3])
        pad = box(cell, "met1", px - 0.13, placed[1] - 0.06, px + 0.13, placed[3] + 0.06)
        pins.append((net, snap(px), pad[1] if side < 0 else pad[3]))
    return {"diff": diffusion, "pins": pins}


def stack_depth(kind, rows):
    """Distance from a stack's channel-side edge to the far side of its last gate row."""
    return GATE_CONTACT_GAP[kind] + ROW_PITCH * (rows - 1) + 0.27


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l um with its lower left at (x, y): met3 bottom plate, via3 array and met4 top plate."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = box(cell, "met3", *grow(capm, 0.14))
    placed = extent(cuts(cell, "via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14))
    top = box(cell, "met4", *grow(placed, 0.065))
    return {"capm": capm, "bottom": bottom, "top": top}


def build(draw, output, root):
    """Draw a block, write it to output and report its size."""
    os.makedirs(os.path.dirname(output), exist_ok=True)
    cell = draw()
    write(cell, output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {os.path.relpath(output, root)}")
    return 0
