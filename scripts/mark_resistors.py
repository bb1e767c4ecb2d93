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


# Magic leaves the resistor body and its heads without pSD and EXTBlock
def mark_rppd(layout, cell):
    body = body_of(layout, cell)
    if body.is_empty():
        return False
    grow(layout, cell, PSD, body, PSD_MARGIN_UM)
    grow(layout, cell, EXTBLOCK, body, EXTBLOCK_MARGIN_UM)
    return True


# Magic leaves rhigh without nSD and EXTBlock. Both take the same outline, because the kit wants
# pSD and nSD identical over the resistor (Rhi.b), and the margin merges them across a row (EXTB.b).
def mark_rhigh(layout, cell):
    body = body_of(layout, cell)
    if body.is_empty():
        return False
    grow(layout, cell, NSD, body, RHIGH_MARGIN_UM)
    grow(layout, cell, EXTBLOCK, body, RHIGH_MARGIN_UM)
    return True


MARKERS = {"rppd": mark_rppd, "rhigh": mark_rhigh}


def mark(source, target, kinds):
    layout = db.Layout()
    layout.read(source)
    for kind in kinds:
        if kind not in MARKERS:
            sys.exit(f"no marking for resistor kind {kind}")
        marked = 0
        for cell in layout.each_cell():
            if cell.name.startswith(kind) and MARKERS[kind](layout, cell):
                marked += 1
        if marked == 0:
            sys.exit(f"no {kind} cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: mark_resistors.py SOURCE.gds TARGET.gds [KIND ...]")
    mark(sys.argv[1], sys.argv[2], sys.argv[3:])
