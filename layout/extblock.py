"""Adds the EXTBlock layer (111/0) that Magic leaves out of its rppd cells."""

import sys

import klayout.db as db

PSD, SALBLOCK, EXTBLOCK = (14, 0), (28, 0), (111, 0)


def add_extblock(layout):
    """Covers pSD and SalBlock of every rppd cell with EXTBlock; returns the cells changed."""
    psd, salblock = layout.layer(*PSD), layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    changed = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        area = (db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))).merged()
        if area.is_empty():
            raise ValueError(f"{cell.name} has no pSD or SalBlock to cover")
        cell.shapes(extblock).insert(area)
        changed.append(cell.name)
    return changed


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    if not add_extblock(layout):
        raise SystemExit(f"{source}: no rppd cell found")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
