import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
GROW_UM = 0.18


def main():
    source, target = sys.argv[1:3]
    layout = db.Layout()
    layout.read(source)
    grow = round(GROW_UM / layout.dbu)
    resistors = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        shapes = lambda pair: cell.shapes(layout.layer(*pair))
        body = db.Region(shapes(GATPOLY)) + db.Region(shapes(POLYRES))
        shapes(EXTBLOCK).insert(body.merged().sized(grow))
        # Magic writes rhigh with pSD only; the kit's cell has nSD on the same area.
        if kind == "rhigh":
            shapes(NSD).insert(db.Region(shapes(PSD)))
        resistors += 1
    if not resistors:
        sys.exit(f"extblock: no rppd or rhigh cell in {source}")
    layout.write(target)
    print(f"extblock: {resistors} resistor cells marked in {target}")


if __name__ == "__main__":
    main()
