#!/usr/bin/env python3
# ldo_core layout

import argparse
import math
import os
import sys

import gdstk

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
         "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49, "Metal4": 50,
         "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
WIRE = 0.38

kit = kdb.Layout()
kit.technology_name = "sg13g2"
library = gdstk.Library("ldo_core")
top = library.new_cell("ldo_core")
devices = {}


def pcell(name, **params):
    key = name + "".join(f"_{k}{v}" for k, v in params.items()).replace(".", "p")
    if key not in devices:
        source = kit.create_cell(name, "SG13_dev", params)
        cell = library.new_cell(key)

        # copy drawn shapes only, pins and labels belong to the top cell
        for index in kit.layer_indexes():
            info = kit.get_info(index)
            if info.datatype != 0:
                continue
            for polygon in kdb.Region(source.begin_shapes_rec(index)).each():
                points = [(p.x * kit.dbu, p.y * kit.dbu) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, info.layer))
        devices[key] = cell
    return devices[key]


def um(value):
    return f"{round(value, 3):g}u"


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x0, y0, x1, y1, width=WIRE):
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        square(CUTS[level], x, y, 0.42 if CUTS[level] == "TopVia1" else 0.19)
    for level in range(first, last + 1):
        size = {"Metal1": 0.29, "TopMetal1": 1.64}.get(METALS[level], WIRE)
        if METALS[level] == "Metal5" and last == 5:
            size = 0.62
        square(METALS[level], x, y, size)


def riser(x, y0, y1, lower="Metal2", upper="Metal2"):
    """Metal3 from a via on lower at y0 to a via on upper at y1."""
    via(x, y0, *sorted([lower, "Metal3"], key=METALS.index))
    wire("Metal3", x, y0, x, y1)
    via(x, y1, *sorted([upper, "Metal3"], key=METALS.index))


def pin(net, x, y0, y1):
    """Metal3 stub from y0 to y1 carrying the port's pin and label."""
    wire("Metal3", x, y0, x, y1)
    box = gdstk.rectangle((x - WIRE / 2, y1 - 0.8), (x + WIRE / 2, y1 + WIRE / 2), layer=30, datatype=2)
    top.add(box)
    top.add(gdstk.Label(net, (x, y1 - 0.3), layer=30, texttype=25))


def place(cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


def tap(kind, x0, y0, x1, y1):
    place(pcell(kind, w=um(x1 - x0), l=um(y1 - y0)), x0, y0)
    rect("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


class Row:
    """MOS units of one size side by side, sharing a diffusion wherever the nets allow."""

    def __init__(self, kind, w, l, x, y, units, gap=0.6):
        self.w, self.l, self.y, self.top, self.x0 = w, l, y, y + w, x
        self.columns, self.units = [], []
        device = pcell(kind, w=um(w), l=um(l), ng=1)
        for left, gate, right in units:
            # step back onto the last diffusion so that both contact columns coincide
            if self.columns and self.columns[-1][1] == left:
                x -= 0.30
            elif self.columns:
                x += gap
            x = round(x, 3)
            place(device, x, y)
            left_x, right_x = round(x + 0.15, 3), round(x + l + 0.53, 3)
            if not self.columns or self.columns[-1][0] != left_x:
                self.columns.append((left_x, left))
            self.columns.append((right_x, right))
            self.units.append((left_x, right_x, gate))
            x += l + 0.68
        self.x1 = x

    def contacts(self, index, side=1):
        """Poly pad and contacts beyond the Activ edge, returns the poly's x span."""
        left, right, _ = self.units[index]
        x0, x1 = left + 0.19, right - 0.19
        edge = self.top if side > 0 else self.y
        rect("GatPoly", x0, edge, x1, edge + side * 0.48)
        count = int((x1 - x0 - 0.14 + 0.18) / 0.34 + 1e-6)
        start = (x0 + x1) / 2 - (count * 0.34 - 0.18) / 2
        for k in range(count):
            rect("Cont", start + k * 0.34, edge + side * 0.245, start + k * 0.34 + 0.16, edge + side * 0.405)
        return x0, x1

    def gate_bus(self, net, side=1):
        """Metal1 bus over the contacts of every gate on net, returns its y."""
        spans = [self.contacts(k, side) for k, unit in enumerate(self.units) if unit[2] == net]
        edge = self.top if side > 0 else self.y
        rect("Metal1", spans[0][0], edge + side * 0.18, spans[-1][1], edge + side * 0.47)
        return edge + side * 0.325

    def tie(self, index, rail=None, column=None):
        """Dummy gate tied on Metal1, to its own outer diffusion or up to a rail."""
        left, right, _ = self.units[index]
        x0, x1 = self.contacts(index)
        for x in {"left": [left], "right": [right], "both": [left, right]}.get(column, []):
            x0, x1 = min(x0, x - 0.08), max(x1, x + 0.08)
            rect("Metal1", x - 0.08, self.top - 0.2, x + 0.08, self.top + 0.3)
        rect("Metal1", x0, self.top + 0.18, x1, self.top + 0.47)
        if rail is not None:
            rect("Metal1", (x0 + x1) / 2 - 0.15, self.top + 0.3, (x0 + x1) / 2 + 0.15, rail)

    def stretch(self, net, y):
        """Vias from every diffusion of net to Metal2 at y, with Metal1 stretched there if outside."""
        xs = [x for x, n in self.columns if n == net]
        for x in xs:
            if y < self.y:
                rect("Metal1", x - 0.08, y, x + 0.08, self.y + 0.2)
            elif y > self.top:
                rect("Metal1", x - 0.08, self.top - 0.2, x + 0.08, y)
            via(x, y, "Metal1", "Metal2")
        return xs


def bus(net, y, rows, ends=()):
    xs = [x for row in rows for x in row.stretch(net, y)] + list(ends)
    wire("Metal2", min(xs), y, max(xs), y)


def draw():
    # place the divider along x, r1 in row 6 beside the band, dummies in rows 0 and 7
    xd = 1.5
    rows = [1.6 + 2.0 * k for k in range(8)]
    unit = pcell("rhigh", w="1u", l="135u")
    for y in rows:
        place(unit, xd, y + 1, rotation=-math.pi / 2)
    left, right = xd - 0.28, xd + 135.28
    tap("ptap1", 0.5, 0.0, 137.5, 0.6)

    # chain r1 down to r6 at alternate ends, tie the dummies to both rails
    for x, k in [(left, 5), (left, 3), (left, 1), (right, 4), (right, 2), (right, 0)]:
        rect("Metal1", x - 0.13, rows[k] + 0.02, x + 0.13, rows[k + 1] + 0.98)
    for x in (left, right):
        rect("Metal1", x - 0.13, 0.3, x + 0.13, rows[0] + 0.5)
        rect("Metal1", x - 0.13, rows[7] + 0.5, x + 0.13, 17.9)
    rect("Metal1", 0.58, 0.3, 0.84, 17.9)

    # lay the substrate rails
    y0 = 18.95
    tap("ptap1", 0.5, y0 - 1.35, 137.5, y0 - 0.75)
    rail = y0 + 13.25
    tap("ptap1", 1.0, rail, 40.5, rail + 0.6)
    rect("Metal1", 0.6, y0 - 1.2, 1.4, rail + 0.5)

    # Cover the whole band with one thick-oxide area. Separate units would leave gaps under the
    # 0.86 um ThickGateOx spacing.
    rect("ThickGateOx", 0.2, y0 - 1.7, 118.2, y0 + 11.7)
    rect("ThickGateOx", 0.2, y0 - 1.7, 41.0, rail + 0.95)
    rect("ThickGateOx", 0.2, y0 - 1.7, 137.8, y0 - 0.4)

    # place the input pair ABBAABBA between two dummies, then the cascodes
    units = [("d1", "vss", "d1")]
    for k, name in enumerate("ABBAABBA"):
        gate, drain = ("vfb", "d1") if name == "A" else ("vref", "d2")
        units.append((drain, gate, "tail") if k % 2 == 0 else ("tail", gate, drain))
    units.append(("d1", "vss", "d1"))
    pair = Row("nmosHV", 12.5, 2, 2.0, y0, units)
    cascode = Row("nmosHV", 10, 1, 31.6, y0, [("vss", "vss", "vss"), ("d1", "vin", "mir"),
                                                ("pg", "vin", "d2"), ("vss", "vss", "vss")])
    vfb_y = pair.gate_bus("vfb")
    vref_y = pair.gate_bus("vref", side=-1)
    cascode_gate_y = cascode.gate_bus("vin")
    for row, k in [(pair, 0), (pair, 9), (cascode, 0), (cascode, 3)]:
        row.tie(k, rail + 0.3, column="both" if row is cascode else None)
    bus("tail", y0 + 1.0, [pair])
    bus("d1", y0 + 3.0, [pair, cascode])
    bus("d2", y0 + 5.0, [pair, cascode])

    # route the cascode drains and gates up to the channel
    track_mir, track_vin, track_x, track_pg = y0 + 12.0, y0 + 12.8, y0 + 12.0, y0 + 14.4
    riser(cascode.columns[3][0], y0 + 7.0, track_mir, lower="Metal1")
    riser(cascode.columns[4][0], y0 + 9.0, track_pg, lower="Metal1")
    riser(37.2, cascode_gate_y, track_vin, lower="Metal1")

    # place the PMOS mirror in its n-well on vin
    ym = y0 + 2.7
    rect("NWell", 41.0, ym - 2.8, 63.0, ym + 5.2)
    mirror = Row("pmosHV", 4, 4, 42.2, ym, [("vin", "vin", "vin"), ("mir", "mir", "vin"),
                                             ("vin", "mir", "pg"), ("vin", "vin", "vin")])

    # Draw pSD over each PMOS row as one box, since the units' own pSD would leave gaps under 0.31 um.
    rect("pSD", mirror.x0 - 0.18, ym - 0.4, mirror.x1 + 0.18, ym + 4.4)
    tap("ntap1", 42.2, ym - 1.8, mirror.x1, ym - 0.8)

    # wire the mirror, its dummies and its well tie
    mirror_gate_y = mirror.gate_bus("mir")
    mirror.tie(0, column="left")
    mirror.tie(3, column="right")
    bus("mir", ym + 0.7, [mirror], ends=[48.3])
    bus("vin", ym + 2.0, [mirror])
    bus("pg", ym + 3.3, [mirror])
    for x, net in mirror.columns:
        if net == "vin":
            rect("Metal1", x - 0.08, ym - 1.0, x + 0.08, ym + 0.2)
    riser(48.3, ym + 0.7, track_mir)
    via(48.3, mirror_gate_y, "Metal1", "Metal3")
    riser(44.5, ym + 2.0, track_vin)
    riser(mirror.columns[-3][0], ym + 3.3, track_pg)
    wire("Metal2", cascode.columns[3][0], track_mir, 48.3, track_mir)
    wire("Metal2", 37.2, track_vin, 44.5, track_vin)
    wire("Metal2", cascode.columns[4][0], track_pg, mirror.columns[-3][0], track_pg)

    # place MRC with the replica in the middle, and the bypass PMOS, in one n-well on vout
    yr = y0 + 4.5
    rect("NWell", 65.0, yr - 4.5, 115.4, yr + 5.1)
    half = [("vout", "rsink", "x"), ("x", "rsink", "vout")] * 2 + [("vout", "rsink", "x")]
    dummy = ("vout", "vout", "vout")
    units = [dummy] + half + [("vout", "rsink", "rsink")] + [u[::-1] for u in half[::-1]] + [dummy]
    mrc = Row("pmosHV", 1, 3, 66.2, yr, units)
    bypass_p = Row("pmosHV", 4, 0.5, 113.0, yr, [("vout", "boost_b", "xg")])
    rect("pSD", mrc.x0 - 0.18, yr - 0.4, mrc.x1 + 0.18, yr + 1.4)
    rect("pSD", bypass_p.x0 - 0.18, yr - 0.4, bypass_p.x1 + 0.18, yr + 4.4)
    tap("ntap1", 66.2, yr - 3.6, bypass_p.x1, yr - 2.6)

    # join the replica's drain to the gates, tie the dummies to vout
    rsink_y = mrc.gate_bus("rsink")
    replica = mrc.columns[len(half) + 3][0]
    rect("Metal1", replica - 0.08, mrc.top - 0.2, replica + 0.08, mrc.top + 0.3)
    mrc.tie(0, column="left")
    mrc.tie(len(units) - 1, column="right")
    boost_b_y = bypass_p.gate_bus("boost_b")

    # place the bypass NMOS and resistor, take x, xg and vout across
    bypass_n = Row("nmosHV", 4, 0.5, 116.4, y0, [("xg", "boost_hv", "vout")])
    boost_hv_y = bypass_n.gate_bus("boost_hv")
    resistor = pcell("rhigh", w="1u", l="13.5u")
    place(resistor, 119.0, y0 + 3.78)
    via(119.5, y0 + 3.5, "Metal1", "Metal2")
    bus("x", yr - 1.0, [mrc], ends=[100.0])
    bus("xg", yr - 1.0, [bypass_p, bypass_n], ends=[119.5])
    bus("vout", yr - 1.9, [mrc, bypass_p, bypass_n], ends=[right])
    for row in (mrc, bypass_p):
        for x, net in row.columns:
            if net == "vout":
                rect("Metal1", x - 0.08, yr - 2.7, x + 0.08, yr - 1.9)
    riser(right, yr - 1.9, rows[6] + 0.5, upper="Metal1")
    riser(100.0, yr - 1.0, track_x)
    riser(119.5, y0 + 3.78 + 13.78, track_x, lower="Metal1")
    wire("Metal2", 100.0, track_x, 119.5, track_x)

    # place CC as two MIM plates, join the top plates on TopMetal1 and take both plates down
    yc = y0 + 16.72
    plate = pcell("cmim", w="57.7u", l="57.7u")
    place(plate, 1.0, yc)
    place(plate, 59.9, yc)
    rect("TopMetal1", 50.0, yc - 3.14, 64.0, yc - 1.5)
    rect("TopMetal1", 50.0, yc - 3.14, 53.0, yc + 2.0)
    rect("TopMetal1", 61.0, yc - 3.14, 64.0, yc + 2.0)
    via(52.0, track_pg, "Metal2", "TopMetal1")
    via(100.0, track_x, "Metal3", "Metal5")
    rect("Metal5", 99.0, track_x - 0.3, 101.0, yc)

    # label the ports
    via(10.0, vfb_y, "Metal1", "Metal3")
    pin("vfb", 10.0, vfb_y, y0 + 14.0)
    riser(14.0, vref_y, y0 + 15.6, lower="Metal1", upper="Metal3")
    pin("vref", 14.0, y0 + 12.0, y0 + 15.6)
    riser(18.0, y0 + 1.0, y0 + 13.2, upper="Metal3")
    pin("tail", 18.0, y0 + 12.0, y0 + 13.2)
    riser(1.0, y0 + 5.0, y0 + 13.2, lower="Metal1", upper="Metal3")
    pin("vss", 1.0, y0 + 12.0, y0 + 13.2)
    via(41.0, track_vin, "Metal2", "Metal3")
    pin("vin", 41.0, track_vin, y0 + 14.0)
    via(39.0, track_pg, "Metal2", "Metal3")
    pin("pg", 39.0, track_pg, y0 + 15.5)
    via(88.0, rsink_y, "Metal1", "Metal3")
    pin("rsink", 88.0, rsink_y, y0 + 13.2)
    via(bypass_p.units[0][0] + 0.44, boost_b_y, "Metal1", "Metal3")
    pin("boost_b", bypass_p.units[0][0] + 0.44, boost_b_y, y0 + 13.2)
    via(bypass_n.units[0][0] + 0.44, boost_hv_y, "Metal1", "Metal3")
    pin("boost_hv", bypass_n.units[0][0] + 0.44, boost_hv_y, y0 + 14.8)
    pin("vout", right, y0 - 4.0, y0 - 2.0)
    via(left, 13.1, "Metal1", "Metal3")
    pin("vfb_div", left, 13.1, 14.6)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.dirname(KIT) + "/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 700)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/ldo_core.gds")
    parser.add_argument("--png", help="also draw the layout into this picture")
    args = parser.parse_args()

    print("drawing ldo_core")
    draw()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    library.write_gds(args.gds)
    print(f"wrote {args.gds}")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")


main()
