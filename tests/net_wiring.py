import os
import sys

import klayout.db as db

USAGE = "usage: net_wiring.py LAYOUT.gds MAGIC.tech NET CELL:LABEL..."

# drawn layer, label datatype and Magic's type of each conductor that is traced
CONDUCTORS = [
    ("poly", (66, 20), None, "*poly"),
    ("li1", (67, 20), 5, "allli"),
    ("met1", (68, 20), 5, "allm1"),
    ("met2", (69, 20), 5, "allm2"),
    ("met3", (70, 20), 5, "allm3"),
]
CUTS = [
    ("licon", (66, 44), "poly", "li1"),
    ("mcon", (67, 44), "li1", "met1"),
    ("via", (68, 44), "met1", "met2"),
    ("via2", (69, 44), "met2", "met3"),
]
DIFFUSION = (65, 20)


def fail(message):
    sys.exit(f"net_wiring.py: {message}")


# Area (aF/um2) and fringe (aF/um) capacitance to substrate of each conductor, from
# the Magic technology file "SkyWater SKY130: Open Source rules and DRC" (tech sky130A),
# section extract, style ngspice, nominal capacitances: the defaultareacap and
# defaultperimeter lines, which name no layer between the conductor and the substrate.
def substrate_capacitances(tech):
    try:
        with open(tech) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{tech}: cannot read: {error.strerror}")

    # the lines of the extract section that apply to the nominal variant ()
    inside = nominal = False
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "extract" and len(words) == 1:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            variants = "".join(words[1:]).split(",")
            nominal = "*" in variants or "()" in variants
            continue
        if nominal and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            key = (words[0], words[1])
            if key in found:
                fail(f"{tech}: line {number}: {words[0]} {words[1]}: given twice for the nominal variant")
            try:
                found[key] = float(words[3])
            except ValueError:
                fail(f"{tech}: line {number}: {words[0]} {words[1]}: {words[3]} is not a number")

    table = {}
    for name, _, _, magic in CONDUCTORS:
        values = []
        for kind in ("defaultareacap", "defaultperimeter"):
            if (kind, magic) not in found:
                fail(f"{tech}: extract: no nominal {kind} of {magic} ({name})")
            values.append(found[(kind, magic)])
        table[name] = values
    return table


def labels(layout, top, wanted):
    """Each CELL:LABEL as (layer name, point in top coordinates), one per placement."""
    found = {text: [] for text in wanted}
    for name, drawn, label, _ in CONDUCTORS:
        if label is None:
            continue
        index = layout.find_layer(drawn[0], label)
        if index is None:
            continue
        shapes = db.RecursiveShapeIterator(layout, top, index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text
            key = f"{shapes.cell().name}:{text.string}"
            if key in found:
                found[key].append((name, shapes.trans() * text.position()))
            shapes.next()
    return found


def main(arguments):
    if len(arguments) < 4 or any(":" not in text for text in arguments[3:]):
        fail(USAGE)
    gds, tech, net_name, wanted = arguments[0], arguments[1], arguments[2], arguments[3:]
    if not os.path.isfile(gds):
        fail(f"{gds}: no such layout")
    capacitances = substrate_capacitances(tech)

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"{gds}: cannot read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]

    # labels are read before the flattening, which drops the cells they name
    placed = labels(layout, top, wanted)
    for text, points in placed.items():
        if not points:
            fail(f"{gds}: no label {text.split(':', 1)[1]} in cell {text.split(':', 1)[0]}")
    layout.flatten(top.cell_index(), -1, True)

    # connectivity from poly to met3
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, (number, datatype), _, _ in CONDUCTORS + [(c[0], c[1], None, None) for c in CUTS]:
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        regions[name] = extractor.make_layer(index, name)
    for name, *_ in CONDUCTORS:
        extractor.connect(regions[name])
    for cut, _, below, above in CUTS:
        extractor.connect(regions[cut])
        extractor.connect(regions[cut], regions[below])
        extractor.connect(regions[cut], regions[above])
    extractor.extract_netlist()

    nets = []
    for text, points in placed.items():
        for layer, point in points:
            net = extractor.probe_net(regions[layer], point)
            if net is None:
                fail(f"{gds}: label {text} at {point} lies on no {layer} shape")
            nets.append((text, net))
    first = nets[0][1]
    for text, net in nets[1:]:
        if net.cluster_id != first.cluster_id:
            fail(f"{gds}: labels {nets[0][0]} and {text} of net {net_name} are not joined")

    # Every shape is counted over bare substrate. Left out are the coupling to neighbours
    # at close spacing, the overlap onto lower conductors of other nets, which Magic
    # counts in place of the substrate below them, and the shielding of fringe by upper
    # metals. Gate poly belongs to the device models, so only poly off the diffusion is
    # wiring.
    index = layout.find_layer(*DIFFUSION)
    diffusion = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    micron = layout.dbu
    total = 0.0
    print(f"net {net_name}: {' '.join(wanted)}")
    for name, _, _, _ in CONDUCTORS:
        shapes = extractor.shapes_of_net(first, regions[name], True).merged()
        edges = shapes.edges()
        if name == "poly":
            shapes = (shapes - diffusion).merged()
            edges = shapes.edges() - (shapes.edges() & diffusion.edges())
        area = shapes.area() * micron * micron
        perimeter = edges.length() * micron
        per_area, per_edge = capacitances[name]
        femtofarads = (area * per_area + perimeter * per_edge) * 1e-3
        total += femtofarads
        print(
            f"{name} {area:.3f} um2 at {per_area:g} aF/um2, "
            f"{perimeter:.3f} um at {per_edge:g} aF/um: {femtofarads:.3f} fF"
        )
    print(f"wiring {net_name} {total:.3f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
