# =============================================================================
# decoupling_drawn.py  MIM fingers and output wiring of a top cell
# =============================================================================

import pya

# KLayout's batch mode passes -rd NAME=VALUE as globals; the cell below
# the top named by core is left out, since the core carries its own wiring.
GDS_FILE = globals().get("gds", "")
TOP_NAME = globals().get("top", "")
CORE_NAME = globals().get("core", "")
OUTPUTS = [name for name in globals().get("outputs", "").split(",") if name]
GROUND = globals().get("ground", "")

# sky130 GDS layers
METAL3 = (70, 20)
METAL3_LABEL = (70, 5)
METAL4 = (71, 20)
METAL4_LABEL = (71, 5)
CAPM = (89, 44)


# ---------------------------------------------------------------- reading

def flat(layout, top, core, layer, merged):
    shapes = top.begin_shapes_rec(layout.layer(*layer))
    shapes.unselect_cells([core.cell_index()])
    region = pya.Region(shapes)
    if merged:
        return region.merged()
    region.merged_semantics = False
    return region


def labelled(layout, top, region, layer, name):
    points = []
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text() and shape.text.string == name:
            points.append(shape.text.trans.disp)
    if len(points) != 1:
        raise RuntimeError(f"{len(points)} labels '{name}' on {layer[0]}/{layer[1]} in {top.name}, not one")
    point = points[0]
    probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    net = region.interacting(probe)
    if net.is_empty():
        raise RuntimeError(f"the label '{name}' in {top.name} lies on no shape of {layer[0]}/20")
    return net


# ---------------------------------------------------------------- main

def main():
    if not GDS_FILE or not TOP_NAME or not CORE_NAME or not OUTPUTS or not GROUND:
        raise RuntimeError("usage: klayout -b -r decoupling_drawn.py -rd gds=FILE -rd top=CELL "
                           "-rd core=CELL -rd outputs=NET,NET -rd ground=NET")
    layout = pya.Layout()
    layout.read(GDS_FILE)
    top = layout.cell(TOP_NAME)
    if top is None:
        raise RuntimeError(f"no cell {TOP_NAME} in {GDS_FILE}")
    core = layout.cell(CORE_NAME)
    if core is None or core.cell_index() not in top.each_child_cell():
        raise RuntimeError(f"no cell {CORE_NAME} inside {TOP_NAME} in {GDS_FILE}")
    unit = layout.dbu

    metal3 = flat(layout, top, core, METAL3, True)
    metal4 = flat(layout, top, core, METAL4, True)
    fingers = flat(layout, top, core, CAPM, False)
    ground = labelled(layout, top, metal3, METAL3_LABEL, GROUND)

    owners = {}
    lines = []
    for output in OUTPUTS:
        net = labelled(layout, top, metal4, METAL4_LABEL, output)
        for polygon in fingers.overlapping(net).each():
            if not polygon.is_box():
                raise RuntimeError(f"a MIM finger of {output} at {polygon.bbox()} is no rectangle")
            box = polygon.bbox()
            if box in owners:
                raise RuntimeError(f"the MIM finger at {box} lies under {owners[box]} and {output}")
            owners[box] = output
            lines.append(f"finger {output} {box.width() * unit:.4f} {box.height() * unit:.4f}")
        overlap = (net & ground).area() * unit * unit
        edge = net.edges().inside_part(ground).length() * unit
        lines.append(f"overlap {output} {overlap:.4f}")
        lines.append(f"edge {output} {edge:.4f}")

    if len(owners) != fingers.count():
        raise RuntimeError(f"{fingers.count() - len(owners)} of {fingers.count()} MIM fingers of "
                           f"{TOP_NAME} lie under none of {', '.join(OUTPUTS)}")
    print("\n".join(lines))


main()
