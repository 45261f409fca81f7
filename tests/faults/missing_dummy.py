# -----------------------------------------------------------------------------
# missing_dummy.py      deliberate test bug: deletes an end dummy finger
# -----------------------------------------------------------------------------
# Deliberate test bug. signoff runs this in a copy of the project after the
# build; it deletes the left end dummy of the OTA's mirror row, the lower
# row of ota_mirror_node, from the built layout and writes it in place, so
# that pohl.matching must fail. The gate poly of the finger and the contact
# on its head are deleted. The diffusion is left whole, so the dummy's outer
# diffusion on vdd runs into the output drain beside it.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl.tech import default_tech  # noqa: E402

CELL = "ota_mirror_node"


def end_finger(layout, cell_name, row=0, end="left", tech=None):
    """Gate, poly shapes and head contacts of the finger at one end of a row
    of a cell, rows counted from the bottom."""
    tech = tech or default_tech()
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"the layout has no cell {cell_name}")
    poly_shapes = cell.shapes(layout.layer(tech.layer("GatPoly")))
    poly = db.Region(poly_shapes)
    rows = sorted(db.Region(cell.shapes(layout.layer(tech.layer("Activ")))).merged().interacting(poly).each(),
                  key=lambda polygon: polygon.bbox().bottom)
    if row >= len(rows):
        raise ValueError(f"{cell_name} has {len(rows)} rows, so it has no row {row}")
    gates = sorted((db.Region(rows[row]) & poly).merged().each(), key=lambda gate: gate.bbox().left)
    gate = gates[0] if end == "left" else gates[-1]

    # poly shapes joined to the gate
    finger = db.Region(gate)
    chosen = []
    while True:
        found = [shape for shape in poly_shapes.each() if shape not in chosen
                 and not (db.Region(shape.polygon) & finger.sized(1)).is_empty()]
        if not found:
            break
        chosen += found
        for shape in found:
            finger += db.Region(shape.polygon)
    if (finger & db.Region(rows[row])).merged().count() != 1:
        raise ValueError(f"the {end} end finger of row {row} of {cell_name} shares its poly with other fingers")

    contacts = cell.shapes(layout.layer(tech.layer("Cont")))
    heads = [shape for shape in contacts.each() if (db.Region(shape.polygon) - finger).is_empty()]
    return gate, chosen, heads


def delete_finger(layout, cell_name, row=0, end="left", tech=None):
    """Delete the gate poly and head contacts of an end finger; returns the
    gate's box in um."""
    gate, poly, heads = end_finger(layout, cell_name, row, end, tech)
    for shape in poly + heads:
        shape.delete()
    return gate.bbox().to_dtype(layout.dbu)


def main(argv):
    if len(argv) != 2:
        print("usage: missing_dummy.py OTA_GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    try:
        gate = delete_finger(layout, CELL)
    except ValueError as error:
        print(f"missing_dummy: {argv[1]}: {error}", file=sys.stderr)
        return 1
    layout.write(argv[1])
    print(f"missing_dummy: deleted the left end dummy of the mirror row of {CELL}, gate at {gate}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
