# -----------------------------------------------------------------------------
# matching.py      end dummies and guard rings of matched arrays
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from pohl.capacitor import MODEL as CAPACITOR
from pohl.errors import DesignError
from pohl.mos import SUPPLY
from pohl.primitive import MODELS
from pohl.resistor import MODEL as RESISTOR
from pohl.route import CUT_ABOVE, METALS
from pohl.tech import default_tech

BUILD      = Path("build")
DEVICES    = {model: device for device, model in MODELS.items()}
TERMINALS  = {**dict.fromkeys(MODELS.values(), 4), CAPACITOR: 2, RESISTOR: 3}
CONDUCTORS = [*METALS, "TopMetal1"]
CUTS       = {**CUT_ABOVE, "Metal5": "TopVia1"}
SCALE      = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9, "meg": 1e12}   # to um
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.I)
TOLERANCE  = 1e-3       # relative, as the rendered netlists give sizes to 4 digits
UNITS      = {CAPACITOR: "active units", RESISTOR: "active segments"}


class MatchingError(DesignError):
    """A layout or netlist that is missing, garbled or holds nothing to check."""


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: list
    path: Path
    lines: list = field(default_factory=list)      # (line number, fields)


@dataclass
class Device:
    name: str           # instance path
    model: str
    nets: list          # flat net names
    w: float            # um
    l: float            # um
    count: int


def micrometres(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MatchingError(f"{where}: {text!r} is not a length")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def whole(text, where):
    if not text.isdigit() or int(text) < 1:
        raise MatchingError(f"{where}: {text!r} is not a whole number of at least 1")
    return int(text)


def read_netlist(path):
    """Subcircuits of a SPICE file by name; anything but comments, .subckt,
    .ends and X lines inside a subcircuit is refused."""
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"netlist {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchingError(f"netlist {path} cannot be read: {error}") from error

    # logical lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise MatchingError(f"netlist {path} line {number} continues no line")
            lines[-1][1].extend(" ".join(words)[1:].split())
            continue
        lines.append((number, words))

    subcircuits, current = {}, None
    for number, words in lines:
        where = f"netlist {path} line {number}"
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 1 and not any("=" in word for word in words):
            current = Subcircuit(words[1], words[2:], path)
        elif keyword == ".ends" and current is not None:
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            current.lines.append((number, words))
        else:
            raise MatchingError(f"{where} is not understood: {' '.join(words)}")
    if current is not None:
        raise MatchingError(f"netlist {path}: subcircuit {current.name} has no .ends")
    return subcircuits


class Netlist:
    """A cell's subcircuit flattened to device lines. A subcircuit that the
    file does not hold is read from NAME.spice in the same folder."""

    def __init__(self, path, cell):
        self.files, self.devices, self.problems = {}, [], []
        top = self.read(Path(path)).get(cell)
        if top is None:
            raise MatchingError(f"netlist {path} has no subcircuit {cell}")
        self.expand(top, {port: port for port in top.ports}, "", [cell])

    def read(self, path):
        if path not in self.files:
            self.files[path] = read_netlist(path)
        return self.files[path]

    def subcircuit(self, name, path):
        if name in self.read(path):
            return self.read(path)[name]
        beside = path.parent / f"{name}.spice"
        if beside != path and beside.is_file():
            return self.read(beside).get(name)
        return None

    def expand(self, subcircuit, nets, prefix, stack):
        for number, words in subcircuit.lines:
            where = f"netlist {subcircuit.path} line {number}"
            positional = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise MatchingError(f"{where} is not an instance: {' '.join(words)}")
            name, model, local = positional[0], positional[-1], positional[1:-1]
            flat = [nets.get(net, f"{prefix}{net}") for net in local]

            if model in TERMINALS:
                if len(local) != TERMINALS[model]:
                    raise MatchingError(f"{where}: {model} takes {TERMINALS[model]} nets, not {len(local)}")
                missing = [key for key in ("w", "l") if key not in values]
                if missing:
                    raise MatchingError(f"{where}: {name} has no {' or '.join(missing)}")
                count = whole(values.get("m", "1"), where) * whole(values.get("ng", "1"), where)
                self.devices.append(Device(prefix + name, model, flat, micrometres(values["w"], where),
                                           micrometres(values["l"], where), count))
                rail = SUPPLY.get(DEVICES.get(model))
                if rail and name.upper().startswith("XD") and local[1] != rail:
                    self.problems.append(f"dummy {name} of {subcircuit.name} in {subcircuit.path.name} has its "
                                         f"gate on {local[1]}, not on {rail}")
                continue

            child = self.subcircuit(model, subcircuit.path)
            if child is None:
                raise MatchingError(f"{where}: {model} is neither a device nor a subcircuit of "
                                    f"{subcircuit.path} or {subcircuit.path.parent / (model + '.spice')}")
            if model in stack:
                raise MatchingError(f"{where}: subcircuit {model} holds itself")
            if len(local) != len(child.ports):
                raise MatchingError(f"{where}: {model} has {len(child.ports)} ports, not {len(local)}")
            self.expand(child, dict(zip(child.ports, flat)), f"{prefix}{name}/", stack + [model])


# -----------------------------------------------------------------------------
# Layout connectivity
# -----------------------------------------------------------------------------

def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"layout {path} cannot be read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise MatchingError(f"layout {path} has no cell {cell}")
    return layout, top


class Extraction:
    """Flat nets of a layout, named by the labels on its metals."""

    def __init__(self, layout, top, tech):
        self.layout, self.top, self.tech = layout, top, tech
        self.placed = {name: self.placements(name) for name in ("Activ", "MIM", "PolyRes")}

        # A hierarchical extraction would give each placed cell nets of its
        # own, so the cell is flattened first.
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def polygons(name):
            return l2n.make_polygon_layer(self.index(name), name)

        self.active, self.nwell, self.psd = polygons("Activ"), polygons("NWell"), polygons("pSD")
        self.mim, self.cont = polygons("MIM"), polygons("Cont")

        # An rppd body is a resistor, not a wire, so it splits the poly.
        self.poly = polygons("GatPoly") - polygons("PolyRes")
        self.diffusion = self.active - self.poly
        l2n.register(self.poly, "poly")
        l2n.register(self.diffusion, "diffusion")
        self.metal = {name: polygons(name) for name in CONDUCTORS}

        # conductors from diffusion and poly up to TopMetal1, and the MIM
        for layer in (self.poly, self.diffusion):
            l2n.connect(layer)
            l2n.connect(layer, self.cont)
        l2n.connect(self.cont)
        l2n.connect(self.cont, self.metal["Metal1"])
        for lower, cut_name in CUTS.items():
            upper = CONDUCTORS[CONDUCTORS.index(lower) + 1]
            cut = polygons(cut_name)
            l2n.connect(cut)
            l2n.connect(self.metal[lower], cut)
            l2n.connect(cut, self.metal[upper])
        vmim = polygons("Vmim")
        for layer in (self.mim, vmim):
            l2n.connect(layer)
        l2n.connect(self.mim, vmim)
        l2n.connect(vmim, self.metal["TopMetal1"])

        # net names from the labels
        for name, layer in self.metal.items():
            l2n.connect(layer)
            l2n.connect(layer, l2n.make_text_layer(self.index(self.tech.label_layer(name)), f"{name}.text"))
        l2n.extract_netlist()

    def index(self, layer):
        info = self.tech.layer(layer) if isinstance(layer, str) else layer
        found = self.layout.find_layer(info)
        return self.layout.layer(info) if found is None else found

    def net(self, layer, polygon):
        return self.l2n.probe_net(layer, inside(polygon).to_dtype(self.layout.dbu))

    def placements(self, name):
        """Merged shapes of a layer per placed cell, as (cell name, region)."""
        groups = {}
        shapes = self.layout.begin_shapes(self.top, self.index(name))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                key = (shapes.cell().name, str(shapes.trans()))
                groups.setdefault(key, db.Region()).insert(shape.polygon.transformed(shapes.trans()))
            shapes.next()
        return [(cell, region.merged()) for (cell, _), region in groups.items()]


def inside(polygon):
    """A point inside a polygon, off its edges."""
    for part in polygon.decompose_trapezoids():
        centre = part.bbox().center()
        if part.inside(centre) and not part.bbox().empty():
            return centre
    return polygon.bbox().center()


def names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def shown(net):
    return net.expanded_name() if net is not None else "no net"


def same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def where(extraction, shape):
    box = shape.bbox().to_dtype(extraction.layout.dbu)
    return f"({box.left:.2f}, {box.bottom:.2f}) um"


def along_x(outline, parts):
    """Whether parts of an outline lie side by side in x: the spread of
    their centres, or for one part the room the outline leaves beside it."""
    if len(parts) == 1:
        part = parts[0].bbox()
        return outline.bbox().width() - part.width() >= outline.bbox().height() - part.height()
    xs, ys = [part.bbox().center().x for part in parts], [part.bbox().center().y for part in parts]
    return max(xs) - min(xs) >= max(ys) - min(ys)


def in_order(parts, horizontal):
    return sorted(parts, key=lambda part: part.bbox().center().x if horizontal else part.bbox().center().y)


def ends(horizontal):
    return zip(("left", "right") if horizontal else ("bottom", "top"), (0, -1))


# -----------------------------------------------------------------------------
# Tally of devices against the netlist
# -----------------------------------------------------------------------------

class Tally:
    """Devices and dummies of each model and size, drawn and listed."""

    def __init__(self):
        self.kinds = []

    def add(self, model, w, l, side, dummy, count=1):
        # The block netlists leave out the shorted dummy units and segments,
        # as the kit's LVS drops them, so only the active ones are counted.
        if model in UNITS and dummy:
            return
        if model == CAPACITOR:
            w, l = sorted((w, l))
        for kind in self.kinds:
            if kind["model"] == model and all(math.isclose(a, b, rel_tol=TOLERANCE, abs_tol=TOLERANCE)
                                              for a, b in ((kind["w"], w), (kind["l"], l))):
                break
        else:
            kind = dict(model=model, w=w, l=l, drawn=0, listed=0, drawn_dummies=0, listed_dummies=0)
            self.kinds.append(kind)
        kind[side] += count
        kind[f"{side}_dummies"] += count if dummy else 0

    def problems(self):
        found = []
        for kind in self.kinds:
            model, what = kind["model"], UNITS.get(kind["model"], "fingers")
            size = f"{model} w={kind['w']:g} l={kind['l']:g} um"
            if kind["drawn"] != kind["listed"]:
                found.append(f"{size}: the netlist lists {kind['listed']} {what}, the layout draws {kind['drawn']}")
            elif kind["drawn_dummies"] != kind["listed_dummies"]:
                found.append(f"{size}: the netlist gates {kind['listed_dummies']} of its fingers on "
                             f"{SUPPLY[DEVICES[model]]}, the layout {kind['drawn_dummies']}")
        return found


# -----------------------------------------------------------------------------
# MOS rows
# -----------------------------------------------------------------------------

def tap_rings(extraction, nwell):
    """Closed tap rings on Metal1 with contacts, as (tap, ring, hole)."""
    taps = extraction.active.merged().not_interacting(extraction.poly)
    metal1 = extraction.metal["Metal1"]
    kinds = {"ptap": (taps & extraction.psd) - nwell, "ntap": (taps & nwell) - extraction.psd}
    rings = []
    for tap, region in kinds.items():
        for ring in (region & metal1).merged().interacting(extraction.cont).each():
            for hole in range(ring.holes()):
                rings.append((tap, ring, db.Polygon(list(ring.each_point_hole(hole)))))
    return rings


def mos_rows(extraction, tally):
    problems = []
    nwell = extraction.nwell.merged()
    rings = tap_rings(extraction, nwell)
    found = 0
    for owner, region in extraction.placed["Activ"]:
        for row in region.interacting(extraction.poly).each():
            row_region = db.Region(row)
            device = "pmos" if row_region.interacting(nwell).count() else "nmos"
            rail = SUPPLY[device]
            name = f"{device} row of {owner} at {where(extraction, row)}"

            # fingers in order along the row
            gates = list((row_region & extraction.poly).merged().each())
            if not gates:
                continue
            horizontal = along_x(row, gates)
            gates = in_order(gates, horizontal)
            nets = [extraction.net(extraction.poly, gate) for gate in gates]
            dummies = [rail in names(net) for net in nets]
            found += 1
            for gate, dummy in zip(gates, dummies):
                size = gate.bbox().to_dtype(extraction.layout.dbu)
                length, width = (size.width(), size.height()) if horizontal else (size.height(), size.width())
                tally.add(MODELS[device], round(width, 4), round(length, 4), "drawn", dummy)

            # end dummies
            if not all(dummies):
                for side, index in ends(horizontal):
                    if not dummies[index]:
                        problems.append(f"{name}: its {side} end finger is gated by {shown(nets[index])}, "
                                        f"not a dummy on {rail}")

            # guard ring
            tap = "ntap" if device == "pmos" else "ptap"
            around = [ring for kind, ring, hole in rings if kind == tap and (row_region - db.Region(hole)).is_empty()]
            if not around:
                problems.append(f"{name} lies in no closed {tap} ring")
            elif device == "pmos":
                well = nwell.interacting(row_region)
                if not any((db.Region(ring) - well).is_empty() for ring in around):
                    problems.append(f"{name}: its n-well has no ntap ring of its own around the row")
    return found, problems


# -----------------------------------------------------------------------------
# Capacitor arrays and resistor strings
# -----------------------------------------------------------------------------

def capacitor_arrays(extraction, tally):
    problems = []
    found = 0
    dbu = extraction.layout.dbu
    for owner, region in extraction.placed["MIM"]:
        units = {}
        name = f"capacitor array of {owner} at {where(extraction, region.bbox())}"
        for unit in region.each():
            found += 1
            top = extraction.net(extraction.mim, unit)
            bottom = extraction.net(extraction.metal["Metal5"], unit)
            if bottom is None:
                problems.append(f"{name}: the unit at {where(extraction, unit)} has no Metal5 bottom plate")
                continue
            dummy = same(top, bottom)
            size = unit.bbox().to_dtype(dbu)
            tally.add(CAPACITOR, round(size.width(), 4), round(size.height(), 4), "drawn", dummy)
            centre = unit.bbox().center()
            units[(centre.x, centre.y)] = (dummy, top, bottom)

        # dummy ring around the active units
        columns = sorted({x for x, _ in units})
        rows = sorted({y for _, y in units})
        if all(dummy for dummy, _, _ in units.values()):
            continue
        for row, y in enumerate(rows, 1):
            for column, x in enumerate(columns, 1):
                edge = row in (1, len(rows)) or column in (1, len(columns))
                if (x, y) not in units:
                    what = "dummy unit of its ring" if edge else "unit"
                    problems.append(f"{name} lacks the {what} at column {column}, row {row}")
                elif edge and not units[(x, y)][0]:
                    _, top, bottom = units[(x, y)]
                    problems.append(f"{name}: the unit at column {column}, row {row} on its edge is not a "
                                    f"dummy (plates on {shown(top)} and {shown(bottom)})")
    return found, problems


def resistor_strings(extraction, tally):
    problems = []
    found = 0
    dbu = extraction.layout.dbu
    for owner, region in extraction.placed["PolyRes"]:
        name = f"resistor string of {owner} at {where(extraction, region.bbox())}"
        bars = list(region.each())
        found += len(bars)
        horizontal = along_x(region.bbox(), bars)
        bars = in_order(bars, horizontal)
        terminals = []
        for bar in bars:
            heads = list(extraction.poly.interacting(db.Region(bar).sized(1)).each())
            if len(heads) != 2:
                problems.append(f"{name}: the segment at {where(extraction, bar)} has {len(heads)} poly heads, "
                                f"not 2")
                terminals.append(None)
                continue
            first, second = (extraction.net(extraction.poly, head) for head in heads)
            size = bar.bbox().to_dtype(dbu)
            width, length = (size.width(), size.height()) if horizontal else (size.height(), size.width())
            tally.add(RESISTOR, round(width, 4), round(length, 4), "drawn", same(first, second))
            terminals.append((same(first, second), first, second))
        if all(end is not None and end[0] for end in terminals):
            continue
        for side, index in ends(horizontal):
            if terminals[index] is not None and not terminals[index][0]:
                _, first, second = terminals[index]
                problems.append(f"{name}: its {side} end segment joins {shown(first)} and {shown(second)}, "
                                f"not a dummy")
    return found, problems


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(cell, gds, netlist, tech=None):
    """Problems of one cell, each naming its array; an empty list passes."""
    tech = tech or default_tech()
    listed = Netlist(netlist, cell)
    layout, top = read_layout(gds, cell)
    extraction = Extraction(layout, top, tech)

    tally = Tally()
    problems = []
    found = 0
    for part in (mos_rows, capacitor_arrays, resistor_strings):
        count, found_here = part(extraction, tally)
        found += count
        problems += found_here
    if not found:
        raise MatchingError(f"layout {gds} holds no MOS row, MIM unit or rppd segment in {cell}")

    for device in listed.devices:
        if device.model in DEVICES:
            dummy = device.nets[1] == SUPPLY[DEVICES[device.model]]
        else:
            dummy = device.nets[0] == device.nets[1]
        tally.add(device.model, device.w, device.l, "listed", dummy, device.count)
    return problems + listed.problems + tally.problems()


def verdict(cell, gds, netlist, tech=None):
    """One line for a cell, and whether it passed."""
    try:
        problems = check(cell, gds, netlist, tech)
    except (DesignError, RuntimeError) as error:
        problems = [str(error)]
    if problems:
        return f"matching {cell}: FAIL, {'; '.join(problems)}", False
    return f"matching {cell}: PASS", True


def built_cells(build):
    return sorted({path.stem for folder, suffix in (("gds", ".gds"), ("netlist", ".spice"))
                   for path in (Path(build) / folder).glob(f"*{suffix}")})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pohl.matching",
                                     description="End dummies and guard rings of every matched array of a cell.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--build", default=str(BUILD), help="folder of gds/CELL.gds and netlist/CELL.spice")
    parser.add_argument("--every", action="store_true", help="also every cell with a layout or netlist there")
    parser.add_argument("--gds", help="layout of the one cell named")
    parser.add_argument("--netlist", help="netlist of the one cell named")
    options = parser.parse_args(argv)
    cells = list(dict.fromkeys(options.cells + (built_cells(options.build) if options.every else [])))
    if not cells:
        parser.error("no cell to check")
    if (options.gds or options.netlist) and len(cells) != 1:
        parser.error("--gds and --netlist need exactly one cell")

    build = Path(options.build)
    passed = True
    for cell in cells:
        line, ok = verdict(cell, options.gds or build / "gds" / f"{cell}.gds",
                           options.netlist or build / "netlist" / f"{cell}.spice")
        print(line)
        passed &= ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
