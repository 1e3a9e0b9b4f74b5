# klayout -zz -r layout/floorplan.py -rd gds=build/gds -rd out=build/gds/gaylux_lane_floorplan.gds -rd png=PNG
import pya

# route layers over the substrate: GDS layer, width in um, and Magic's sky130A extraction values
# (area in aF/um2, perimeter in aF/um)
METALS = {"metal3": ((70, 20), 0.34, 12.37, 40.99), "metal4": ((71, 20), 0.3, 8.42, 36.68)}
GAP = 0.5

layout = pya.Layout()
layout.dbu = 0.005
cells = {}
for name in ("gaylux_core", "gaylux_srlatch", "gaylux_outbuf"):
    layout.read(f"{gds}/{name}.gds")
for name in ("gaylux_core", "gaylux_srlatch", "gaylux_outbuf"):
    cells[name] = layout.cell(name)
top = layout.create_cell("gaylux_lane_floorplan")


def labels(cell):
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return found


# the SR latch sits over the core's outputs, mirrored so that SETP faces OUTP, and the buffer beside it
core = cells["gaylux_core"].dbbox()
latch = cells["gaylux_srlatch"].dbbox()
buffer = cells["gaylux_outbuf"].dbbox()
base = core.top + GAP - latch.bottom
placements = {
    "gaylux_core": pya.DCplxTrans(1, 0, False, 0, 0),
    "gaylux_srlatch": pya.DCplxTrans(1, 180, True, 0, base),
    "gaylux_outbuf": pya.DCplxTrans(1, 0, False, latch.right + GAP - buffer.left, core.top + GAP - buffer.bottom),
}
for name, placement in placements.items():
    top.insert(pya.DCellInstArray(cells[name].cell_index(), placement))


def pin(cell, name):
    x, y = labels(cells[cell])[name]
    point = placements[cell] * pya.DPoint(x, y)
    return point.x, point.y


# the core brings each output up to its top edge on a metal3 riser, OUTP on the right
metal3 = layout.layer(70, 20)
risers = {}
for polygon in pya.Region(cells["gaylux_core"].begin_shapes_rec(metal3)).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    if box.top > core.top - 1 and abs(box.center().x) < 6 and box.height() > 2:
        risers["OUTP" if box.center().x > 0 else "OUTN"] = (box.center().x, box.top)
if sorted(risers) != ["OUTN", "OUTP"]:
    raise RuntimeError(f"floorplan: the core's output risers were not found ({sorted(risers)})")

# the outputs rise on metal3 beside the SR latch, and Q and DOUT cross the blocks on metal4
routes = {
    "OUTP": ("metal3", [risers["OUTP"], pin("gaylux_srlatch", "SETP")]),
    "OUTN": ("metal3", [risers["OUTN"], pin("gaylux_srlatch", "RSTP")]),
    "Q": ("metal4", [pin("gaylux_srlatch", "Q"), pin("gaylux_outbuf", "A")]),
}
outline = pya.DBox()
for name, placement in placements.items():
    outline += placement * cells[name].dbbox()
edge = outline.top
output = pin("gaylux_outbuf", "Y")
routes["DOUT"] = ("metal4", [output, (output[0], edge)])

print(f"{'net':6s} {'layer':7s} {'length_um':>10s} {'cap_ff':>8s}")
for net, (metal, ((x1, y1), (x2, y2))) in routes.items():
    (number, datatype), width, area, perimeter = METALS[metal]
    index = layout.layer(number, datatype)

    # one bend, vertical first
    half = width / 2
    route = pya.Region()
    for box in (pya.DBox(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half),
                pya.DBox(min(x1, x2) - half, y2 - half, max(x1, x2) + half, y2 + half)):
        route.insert(box.to_itype(layout.dbu))
    route.merge()

    # the route may meet only its own net's metal, the pieces under its two ends
    blocks = pya.Region()
    for name, placement in placements.items():
        shapes = pya.Region(cells[name].begin_shapes_rec(index))
        blocks += shapes.transformed(placement.to_itrans(layout.dbu))
    blocks.merge()
    ends = pya.Region()
    for x, y in ((x1, y1), (x2, y2)):
        ends.insert(pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu))
    others = blocks.interacting(route).not_interacting(ends)
    if not others.is_empty():
        raise RuntimeError(f"floorplan: the {net} route on {metal} crosses other metal of the blocks")

    length = abs(x2 - x1) + abs(y2 - y1)
    cap = length * (width * area + 2 * perimeter) * 1e-3
    print(f"{net:6s} {metal:7s} {length:10.2f} {cap:8.3f}")
    top.shapes(index).insert(route)

print(f"outline {outline.width():.2f} by {outline.height():.2f} um")
layout.write(out)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(out, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 600)
