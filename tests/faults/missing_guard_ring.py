# -----------------------------------------------------------------------------
# missing_guard_ring.py      deliberate test bug: drops a PMOS ntap ring
# -----------------------------------------------------------------------------
# Deliberate test bug. signoff runs this in a copy of the project after the
# build; it deletes the ntap ring of the mirror node from the OTA layout, so
# that the n-well of the mirrors and cascodes has no tie and lvs must fail.

import sys

import klayout.db as db

RING = "ota_ring_mirror"


def main(argv):
    if len(argv) != 2:
        print("usage: missing_guard_ring.py OTA_GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.cell("ota")
    ring = layout.cell(RING)
    if top is None or ring is None:
        print(f"missing_guard_ring: {argv[1]} has no cell ota or {RING}", file=sys.stderr)
        return 1
    instances = [instance for instance in top.each_inst() if instance.cell_index == ring.cell_index()]
    if not instances:
        print(f"missing_guard_ring: ota places no {RING}", file=sys.stderr)
        return 1
    for instance in instances:
        instance.delete()
    layout.write(argv[1])
    print(f"missing_guard_ring: deleted {len(instances)} instance of {RING}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
