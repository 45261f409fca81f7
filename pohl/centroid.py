# -----------------------------------------------------------------------------
# centroid.py      common-centroid finger patterns with shared diffusion
# -----------------------------------------------------------------------------
# Along a row the diffusions alternate between source and drain. A drain
# between two fingers may only be shared by two fingers of the same device,
# a source by any two, and a row may end on a drain. Each end dummy sits
# between the row's last diffusion and an outer diffusion on the supply.

from dataclasses import dataclass

from pohl.errors import DesignError

SOURCE = ""
DUMMY = None
OUTER = None        # a dummy's outer diffusion, on the supply


@dataclass
class Row:
    fingers: list       # device per finger, DUMMY for a dummy finger
    diffusions: list    # device whose drain it is, SOURCE or OUTER


# -----------------------------------------------------------------------------
# Building blocks
# -----------------------------------------------------------------------------

def interleave(counts):
    """Spread the units of each device evenly along a sequence."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for step in range(total):
        device = max(counts, key=lambda key: counts[key] * (step + 1) / total - placed[key])
        placed[device] += 1
        order.append(device)
    return order


def assemble(units, start=None, end=None):
    """Fingers and diffusions of drain-sharing pairs between optional end singles."""
    fingers, diffusions = [], []
    if start is not None:
        fingers.append(start)
        diffusions.append(start)
    diffusions.append(SOURCE)
    for device in units:
        fingers += [device, device]
        diffusions += [device, SOURCE]
    if end is not None:
        fingers.append(end)
        diffusions.append(end)
    return Row(fingers, diffusions)


def pad(fingers, diffusions, dummies):
    """Dummy fingers at both ends, between the end diffusion and the supply."""
    return ([DUMMY] * dummies + list(fingers) + [DUMMY] * dummies,
            [OUTER] * dummies + list(diffusions) + [OUTER] * dummies)


def naming(counts):
    return ", ".join(f"{device}={count}" for device, count in counts.items())


# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

def mirrored_row(counts, drain_ends=False):
    """One palindromic row, or None where the counts allow none."""
    if any(count % 2 for count in counts.values()):
        return None
    half = {device: count // 2 for device, count in counts.items()}

    # source at both ends first, then a drain of each device in turn, largest first
    ends = [None] + sorted((device for device in half if half[device]), key=lambda key: -half[key])
    for end in ends[1:] if drain_ends else ends:
        pairs = dict(half)
        if end is not None:
            pairs[end] -= 1
        odd = [device for device in pairs if pairs[device] % 2]
        if len(odd) > 1:
            continue
        side = interleave({device: pairs[device] // 2 for device in pairs if pairs[device] >= 2})
        units = side + odd + side[::-1]
        return assemble(units, end, end)
    return None


def plain_row(counts):
    """One row in any legal order, or None where the counts allow none."""
    odd = [device for device in counts if counts[device] % 2]
    if len(odd) > 2:
        return None
    pairs = {device: counts[device] // 2 for device in counts if counts[device] >= 2}
    start = odd[0] if odd else None
    end = odd[1] if len(odd) > 1 else None
    return assemble(interleave(pairs), start, end)


def swapped(row, first, second):
    swap = {first: second, second: first}
    return Row([swap.get(device, device) for device in row.fingers],
               [swap.get(device, device) for device in row.diffusions])


def drain_ended_rows(counts):
    """Two rows that end on drains at every count: a point-symmetric pair
    where half the count is odd, else a palindrome ending on the first
    device and its copy with the devices exchanged."""
    if len(counts) != 2 or len(set(counts.values())) != 1:
        return None
    first, second = counts
    half = counts[first] // 2
    if counts[first] % 2:
        return None
    if half % 2:
        row = plain_row({first: half, second: half})
        return [row, Row(row.fingers[::-1], row.diffusions[::-1])]
    side = interleave({first: (half - 2) // 4, second: half // 4})
    middle = [first] if (half - 2) // 2 % 2 else [second]
    row = assemble(side + middle + side[::-1], first, first)
    return [row, swapped(row, first, second)]


def arrange(counts, rows=None, dummies=1, drain_ends=False):
    """Common-centroid rows for finger counts per device.

    rows is 1 (a mirror-symmetric row), 2 (a row and its point-symmetric
    copy) or None for the first of those that fits. With drain_ends every
    row ends on a drain, so that its end dummies keep the same nets at every
    count; two rows then need two devices of equal, even count.
    """
    counts = dict(counts)
    if not counts or any(not isinstance(count, int) or count < 1 for count in counts.values()):
        raise DesignError(f"centroid: counts {naming(counts)} must be whole numbers of at least 1")
    if not isinstance(dummies, int) or dummies < 1:
        raise DesignError(f"centroid: dummies = {dummies} is below the minimum 1 at each end")
    if rows not in (None, 1, 2):
        raise DesignError(f"centroid: rows = {rows} is not 1 or 2")

    pattern = None
    if rows in (None, 1):
        row = mirrored_row(counts, drain_ends)
        pattern = [row] if row else None
    if pattern is None and rows in (None, 2) and drain_ends:
        pattern = drain_ended_rows(counts)
    elif pattern is None and rows in (None, 2) and not any(count % 2 for count in counts.values()):
        row = plain_row({device: count // 2 for device, count in counts.items()})
        if row:
            pattern = [row, Row(row.fingers[::-1], row.diffusions[::-1])]
    if pattern is None:
        where = {None: "one or two rows", 1: "one row", 2: "two rows"}[rows]
        ends = " ending on drains" if drain_ends else ""
        raise DesignError(f"centroid: counts {naming(counts)} cannot be centred in {where}{ends} "
                          f"with drains shared only by fingers of one device")
    return [Row(*pad(row.fingers, row.diffusions, dummies)) for row in pattern]


def centroids(pattern):
    """Centroid of each device in finger pitches and rows, origin at the array centre."""
    sums = {}
    for index, row in enumerate(pattern):
        y = index - (len(pattern) - 1) / 2
        for position, device in enumerate(row.fingers):
            if device is DUMMY:
                continue
            x = position - (len(row.fingers) - 1) / 2
            total = sums.setdefault(device, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}
