import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
PSD_MARGIN_UM = 0.18
EXTBLOCK_MARGIN_UM = 0.38
RHIGH_MARGIN_UM = 0.38


def body_of(layout, cell):
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    return (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()


def grow(layout, cell, layer, region, margin_um):
    target = layout.layer(*layer)
    merged = (db.Region(cell.shapes(target)) + region.sized(round(margin_um / layout.dbu))).merged()
    cell.shapes(target).clear()
    cell.shapes(target).insert(merged)


# Layers that Magic leaves off each resistor kind, with their margins around the body
# rppd: pSD and EXTBlock over the body and its heads.
# rhigh: nSD and EXTBlock on one outline, because the kit wants pSD and nSD identical over the
# resistor (Rhi.b), and the margin merges them across a row (EXTB.b).
MARKERS = {
    "rppd": [(PSD, PSD_MARGIN_UM), (EXTBLOCK, EXTBLOCK_MARGIN_UM)],
    "rhigh": [(NSD, RHIGH_MARGIN_UM), (EXTBLOCK, RHIGH_MARGIN_UM)],
}


def mark_cell(layout, cell, layers):
    body = body_of(layout, cell)
    if body.is_empty():
        return False
    for layer, margin_um in layers:
        grow(layout, cell, layer, body, margin_um)
    return True


def mark(source, target, kinds):
    layout = db.Layout()
    layout.read(source)
    for kind in kinds:
        if kind not in MARKERS:
            sys.exit(f"no marking for resistor kind {kind}")
        marked = 0
        for cell in layout.each_cell():
            if cell.name.startswith(kind) and mark_cell(layout, cell, MARKERS[kind]):
                marked += 1
        if marked == 0:
            sys.exit(f"no {kind} cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: mark_resistors.py SOURCE.gds TARGET.gds [KIND ...]")
    mark(sys.argv[1], sys.argv[2], sys.argv[3:])
