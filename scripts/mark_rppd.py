import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
PSD_MARGIN_UM = 0.18
EXTBLOCK_MARGIN_UM = 0.38


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # Magic leaves the resistor body and its heads without pSD and EXTBlock
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
        if body.is_empty():
            continue
        implant = body.sized(round(PSD_MARGIN_UM / layout.dbu))
        merged = (db.Region(cell.shapes(psd)) + implant).merged()
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(merged)
        cell.shapes(extblock).insert(body.sized(round(EXTBLOCK_MARGIN_UM / layout.dbu)))
        marked += 1
    if marked == 0:
        sys.exit(f"no rppd cell in {source}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mark_rppd.py SOURCE.gds TARGET.gds")
    mark(sys.argv[1], sys.argv[2])
