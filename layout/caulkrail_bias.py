# caulkrail_bias layout

import os
import sys

import gdstk

import sky130 as kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "caulkrail_bias.gds")

LEFT = -1.0
RIGHT = 46.0
ROUTE_IOFF = 16.2
ROUTE_M2 = 17.0
RESISTOR_Y = 14.0


def middle(rect):
    return kit.snap((rect[0] + rect[2]) / 2), kit.snap((rect[1] + rect[3]) / 2)


def extend(cell, column, y):
    """Stretch a source or drain li column to height y."""
    x0, y0, x1, y1 = column["li"]
    kit.box(cell, "li", x0, min(y0, y), x1, max(y1, y))


def via_at(cell, x, y, bottom, top):
    kit.vias(cell, x - 0.075, y - 0.075, x + 0.075, y + 0.075, bottom, top)


def edge_port(cell, net, layer, rect):
    kit.port(cell, net, layer, (LEFT, rect[1], LEFT + 1.0, rect[3]))


def draw():
    cell = gdstk.Cell("caulkrail_bias")

    # tap the substrate along the bottom, under the vss rail
    rail = kit.tap(cell, LEFT, 0.0, 42.45, 0.41, "p")
    vss = kit.box(cell, "met1", LEFT, rail["met1"][1], 42.45, rail["met1"][3])
    edge_port(cell, "vss", "met1", vss)

    # draw the vbn hold capacitors as four 10 x 10 fingers, source and drain on vss
    hold_n = kit.mosfet(cell, 0.0, 1.0, "n", 10, 10, fingers=4, lvt=True, gate="top", gate_metal=True)
    for column in hold_n["sd"]:
        extend(cell, column, rail["li"][3])
    vbn = hold_n["gate_met1"]
    vbn = kit.box(cell, "met1", LEFT, vbn[1], vbn[2], vbn[3])
    edge_port(cell, "vbn", "met1", vbn)

    # place the mirror row, every device on its own diffusion with its source on the left
    mirror_tap = kit.tap(cell, 15.2, 12.0, 26.25, 12.41, "p")
    names = ["dummy_left", "XMoff", "XMref", "XMnp", "dummy_right"]
    mirror = {}
    for index, name in enumerate(names):
        dummy = name.startswith("dummy")
        device = kit.mosfet(cell, 15.575 + index * 2.18, 13.0, "n", 2, 1, lvt=True, gate="top",
                            sd_metal=() if dummy else (1,))
        mirror[name] = device
        extend(cell, device["sd"][0], mirror_tap["li"][3])
        if dummy:
            # tie gate, source and drain to vss through one li comb
            extend(cell, device["sd"][1], mirror_tap["li"][3])
            strip = device["gate_li"]
            for column in device["sd"]:
                extend(cell, column, strip[1])
            kit.box(cell, "li", device["sd"][0]["li"][0], strip[1], device["sd"][1]["li"][2], strip[3])
    strip = mirror["XMoff"]["gate_li"]
    ibias_li = kit.box(cell, "li", strip[0], strip[1], mirror["XMnp"]["gate_li"][2], strip[3])

    # strap the mirror tap down to the vss rail on met2, across the vbn gates
    strap_x = 20.7
    via_at(cell, strap_x, middle(rail["met1"])[1], "met1", "met2")
    via_at(cell, strap_x, middle(mirror_tap["met1"])[1], "met1", "met2")
    kit.wire(cell, "met2", strap_x, middle(rail["met1"])[1], strap_x, middle(mirror_tap["met1"])[1], 0.32)

    # join the XMref drain to the gate strip, and take ibias to the left edge on met2
    ref_drain = mirror["XMref"]["sd"][1]
    kit.cuts(cell, "mcon", ref_drain["x"] - 0.085, ibias_li[1], ref_drain["x"] + 0.085, ibias_li[3])
    kit.wire(cell, "met1", ref_drain["x"], ref_drain["met1"][1], ref_drain["x"], ROUTE_M2, 0.23)
    via_at(cell, ref_drain["x"], ROUTE_M2, "met1", "met2")
    ibias = kit.wire(cell, "met2", LEFT + 0.15, ROUTE_M2, ref_drain["x"], ROUTE_M2, 0.3)
    edge_port(cell, "ibias", "met2", ibias)

    # take the offset current to the left edge on met1
    off_drain = mirror["XMoff"]["sd"][1]
    kit.wire(cell, "met1", off_drain["x"], off_drain["met1"][1], off_drain["x"], ROUTE_IOFF, 0.23)
    ioff = kit.wire(cell, "met1", LEFT + 0.15, ROUTE_IOFF, off_drain["x"], ROUTE_IOFF, 0.3)
    edge_port(cell, "ioff", "met1", ioff)

    # place XRvbn beside the vbn hold capacitors, vbn end down to their gates
    vbn_end, ibias_end = kit.res_high_po(cell, 5.0, RESISTOR_Y, 3.5)
    x, y = middle(vbn_end)
    kit.wire(cell, "met1", x, y, x, vbn[1], 0.3)
    x, y = middle(ibias_end)
    via_at(cell, x, y, "met1", "met2")
    kit.wire(cell, "met2", x, y, x, ROUTE_M2, 0.3)

    # place XRvbp beside the vbp hold capacitors, xhead end up to the met2 route
    vbp_end, xhead_end = kit.res_high_po(cell, 30.0, RESISTOR_Y, 3.5)
    x, y = middle(xhead_end)
    via_at(cell, x, y, "met1", "met2")
    kit.wire(cell, "met2", x, y, x, ROUTE_M2, 0.3)
    np_drain = mirror["XMnp"]["sd"][1]
    kit.wire(cell, "met1", np_drain["x"], np_drain["met1"][1], np_drain["x"], ROUTE_M2, 0.23)
    via_at(cell, np_drain["x"], ROUTE_M2, "met1", "met2")

    # draw the vbp hold capacitors in the well, source and drain on vdd, gates along the bottom
    hold_p = kit.mosfet(cell, 0.0, 18.5, "p", 10, 10, fingers=4, lvt=True, gate="bottom", gate_metal=True)
    vbp = hold_p["gate_met1"]
    vbp = kit.box(cell, "met1", LEFT, vbp[1], vbp[2], vbp[3])
    edge_port(cell, "vbp", "met1", vbp)
    x, y = middle(vbp_end)
    kit.wire(cell, "met1", x, y, x, middle(vbp)[1], 0.3)

    # place the XMhead diode at the right end of the well and close the xhead route
    head = kit.mosfet(cell, 43.0, 18.5, "p", 4, 1, lvt=True, gate="bottom", sd_metal=(1,))
    head_drain = head["sd"][1]
    gate = head["gate_li"]
    gate = kit.box(cell, "li", gate[0], gate[1], head_drain["li"][2], gate[3])
    kit.cuts(cell, "mcon", head_drain["x"] - 0.085, gate[1], head_drain["x"] + 0.085, gate[3])
    kit.wire(cell, "met1", head_drain["x"], head_drain["met1"][3], head_drain["x"], ROUTE_M2, 0.23)
    via_at(cell, head_drain["x"], ROUTE_M2, "met1", "met2")
    kit.wire(cell, "met2", np_drain["x"], ROUTE_M2, head_drain["x"], ROUTE_M2, 0.3)

    # tap the well along the top, under the vdd rail
    well_tap = kit.tap(cell, LEFT, 29.1, RIGHT, 29.51, "n")
    for column in hold_p["sd"] + [head["sd"][0]]:
        extend(cell, column, well_tap["li"][1])
    vdd = kit.box(cell, "met1", LEFT, well_tap["met1"][1], RIGHT, well_tap["met1"][3])
    edge_port(cell, "vdd", "met1", vdd)
    kit.box(cell, "nwell", LEFT - 0.4, 17.9, RIGHT + 0.4, 29.81)

    kit.finish(cell)
    return cell


def main():
    return kit.build(draw, OUTPUT, ROOT)


if __name__ == "__main__":
    sys.exit(main())
