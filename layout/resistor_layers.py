# ==============================================================================
# resistor_layers.py  add EXTBlock and nSD to Magic's resistors
# ==============================================================================
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # Magic writes the resistor's pSD over its whole body; the kit's PCells
    # put EXTBlock, and on rhigh nSD too, over exactly that area.
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"resistor cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        count += 1

    layout.write(target)
    print(f"{target}: EXTBlock added to {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resistor_layers.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
