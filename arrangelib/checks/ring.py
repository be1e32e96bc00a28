from __future__ import annotations

import argparse
import math
import os
import sys
import tempfile
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..geometry import Rect, layer_polygons
from ..kit import GRID, LABELS, SKY130_RULES
from ..primitives import GENERATORS, generator_for
from ..primitives.tile import KINDS

SUPPLIES = ("vdd", "vss")

# the supply each kind of ring ties, and the implant of a device that does not belong inside it
RAILS = {"ptap": "vss", "ntap": "vdd"}
FOREIGN = {"ptap": ("psdm", "pfet"), "ntap": ("nsdm", "nfet")}

# the layer that marks each kind of device body, and what a body of it is called
BODIES = {"diff": "device diffusion", "polyres": "resistor body", "capm": "MIM plate"}
NOTHING = "no device diffusion, resistor body or MIM plate to check"
IMPLANT_KINDS = {implant: kind for kind, (implant, _) in KINDS.items()}

# box edges taken from the file and from gdstk's booleans can differ in the last bit, so box comparisons allow this
SLACK = 1e-6

# gdstk's boolean joins taps that meet at a single point, so a hole counts only if the taps still close it when
# each is narrowed by a quarter grid step less than half the kit's tap width. A neck of 0.15 um then keeps a
# sliver of tap, while a neck one grid step narrower, or a shared corner, comes apart.
NARROWING = SKY130_RULES.width["tap"] / 2 - GRID / 4


class RingError(ValueError):
    pass


@dataclass
class RingReport:
    """What the ring check found in one sensitive cell, and every reason it fails."""

    cell: str
    bodies: int = 0
    noun: str = "device diffusion"
    kind: str | None = None
    supply: str | None = None
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures

    def summary(self) -> str:
        if self.failures:
            return "; ".join(self.failures)
        return (f"{self.kind} ring tied to {self.supply}, contacted on four sides, "
                f"around {counted(self.bodies, self.noun)}")


def plural(noun: str) -> str:
    return f"{noun[:-1]}ies" if noun.endswith("y") else f"{noun}s"


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {plural(noun)}"


def point(x: float, y: float) -> str:
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"({round(x, 6) + 0.0}, {round(y, 6) + 0.0})"


def bounds(polygon: gdstk.Polygon) -> Rect:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Rect(x0, y0, x1, y1)


def within(inner: gdstk.Polygon, outer: gdstk.Polygon) -> bool:
    return not gdstk.boolean(inner, outer, "not")


def merged(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    return gdstk.boolean(layer_polygons(cell, layer), [], "or")


def enclosed(shapes: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    if not shapes:
        return []
    extent = Rect.bounding(bounds(shape) for shape in shapes)
    frame = extent.grow(1.0)
    outside = gdstk.boolean(gdstk.rectangle((frame.x0, frame.y0), (frame.x1, frame.y1)), shapes, "not")
    return [region for region in outside if extent.grow(SLACK).contains(bounds(region))]


def holes_of(taps: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    """The regions that the taps close off from the outside with tap no narrower than the kit's tap width."""
    # gdstk returns a ring as one polygon cut through to its hole, and offsetting that polygon on its own
    # opens the cut, so the taps are merged again inside the offset
    cores = gdstk.offset(taps, -NARROWING, use_union=True)
    closed = enclosed(cores)
    return [hole for hole in enclosed(taps) if hole_around(hole, closed) is not None]


def tap_holes(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    """The regions that the merged tap layer closes off from the outside."""
    return holes_of(merged(cell, "tap"))


def hole_around(body: gdstk.Polygon, holes: list[gdstk.Polygon]) -> int | None:
    box = bounds(body)
    for index, hole in enumerate(holes):
        if bounds(hole).grow(SLACK).contains(box) and within(body, hole):
            return index
    return None


def ring_around(hole: gdstk.Polygon, taps: list[gdstk.Polygon]) -> int | None:
    """The tap polygon that closes the hole: the smallest one that spans the hole and borders it."""
    box = bounds(hole)
    # half a grid step reaches the bordering tap and is not lost in the booleans' 1 nm rounding
    border = gdstk.offset(hole, GRID / 2)
    candidates = [index for index, tap in enumerate(taps)
                  if bounds(tap).grow(SLACK).contains(box) and gdstk.boolean(border, tap, "and")]
    if not candidates:
        return None
    return min(candidates, key=lambda index: bounds(taps[index]).width * bounds(taps[index]).height)


def device_bodies(cell: gdstk.Cell) -> tuple[list[gdstk.Polygon], str]:
    """Every device body of the cell, merged by layer and ordered from the bottom left, and what to call them."""
    found = {layer: merged(cell, layer) for layer in BODIES}
    kinds = [layer for layer, bodies in found.items() if bodies]
    noun = BODIES[kinds[0]] if len(kinds) == 1 else "device body"
    bodies = [body for layer in kinds for body in found[layer]]
    return sorted(bodies, key=lambda polygon: (bounds(polygon).y0, bounds(polygon).x0)), noun


def unringed_devices(cell: gdstk.Cell) -> list[Rect]:
    """Every device body that does not lie in a hole of a closed tap ring."""
    bodies, _ = device_bodies(cell)
    if not bodies:
        raise RingError(f"{cell.name} has {NOTHING}")
    holes = tap_holes(cell)
    return [bounds(body) for body in bodies if hole_around(body, holes) is None]


def side_strips(ring: Rect, hole: Rect) -> dict[str, Rect]:
    """The part of the ring's extent beside each side of the hole, corners left out."""
    return {
        "bottom": Rect(hole.x0, ring.y0, hole.x1, hole.y0),
        "top": Rect(hole.x0, hole.y1, hole.x1, ring.y1),
        "left": Rect(ring.x0, hole.y0, hole.x0, hole.y1),
        "right": Rect(hole.x1, hole.y0, ring.x1, hole.y1),
    }


def cuts_on(cuts: list[gdstk.Polygon], ring: gdstk.Polygon) -> list[gdstk.Polygon]:
    extent = bounds(ring).grow(SLACK)
    return [cut for cut in cuts if extent.contains(bounds(cut)) and within(cut, ring)]


def ring_kinds(cell: gdstk.Cell, ring: gdstk.Polygon) -> list[str]:
    """The kinds whose implant covers part of the ring; a sound ring has exactly one."""
    return [kind for implant, kind in IMPLANT_KINDS.items() if gdstk.boolean(ring, layer_polygons(cell, implant), "and")]


def diffusions_in(cell: gdstk.Cell, hole: gdstk.Polygon, implant: str) -> tuple[list, list]:
    """Every device diffusion inside the hole, and those of them under one implant."""
    inside = [diffusion for diffusion in merged(cell, "diff") if within(diffusion, hole)]
    shapes = layer_polygons(cell, implant)
    return inside, [diffusion for diffusion in inside if gdstk.boolean(diffusion, shapes, "and")]


def foreign_devices(cell: gdstk.Cell, hole: gdstk.Polygon, kind: str) -> list[str]:
    """Why devices of the other polarity, whose body the ring does not tie, sit inside it."""
    implant, device = FOREIGN[kind]
    inside, found = diffusions_in(cell, hole, implant)
    if not found:
        return []
    what = f"is {'an' if device == 'nfet' else 'a'} {device}" if len(found) == 1 else f"are {device}s"
    return [f"{len(found)} of {counted(len(inside), 'device diffusion')} {what} inside "
            f"{'an' if kind == 'ntap' else 'a'} {kind} ring"]


def well_failures(cell: gdstk.Cell, ring: gdstk.Polygon, hole: gdstk.Polygon, kind: str) -> list[str]:
    """Why the ring does not tie the body its devices sit in: an n-tap ring needs one n-well holding it and every
    pfet inside, and a p-tap ring in an n-well taps no substrate."""
    wells = [well for well in merged(cell, "nwell") if gdstk.boolean(well, ring, "and")]
    if kind == "ptap":
        return ["the ptap ring overlaps an n-well"] if wells else []
    if not wells:
        return ["the ntap ring sits in no n-well"]
    home = next((well for well in wells if within(ring, well)), None)
    if home is None:
        return ["part of the ntap ring lies outside its n-well"]

    # a pfet is a diffusion under p+ implant
    _, pfets = diffusions_in(cell, hole, "psdm")
    outside = [pfet for pfet in pfets if not within(pfet, home)]
    if not outside:
        return []
    verb = "lies" if len(outside) == 1 else "lie"
    return [f"{len(outside)} of {counted(len(pfets), 'pfet diffusion')} {verb} outside the ring's n-well"]


def tied_supplies(cell: gdstk.Cell, mcons: list[gdstk.Polygon]) -> tuple[list[gdstk.Label], set[str]]:
    """The cell's own supply labels on met1 text, and the names of those that sit on met1 reaching the mcons."""
    text = LABELS["met1"][0]
    labels = [label for label in cell.labels if (label.layer, label.texttype) == text and label.text in SUPPLIES]
    if not labels or not mcons:
        return labels, set()
    metal = [shape for shape in merged(cell, "met1") if gdstk.boolean(shape, mcons, "and")]
    return labels, {label.text for label in labels if any(shape.contain(label.origin) for shape in metal)}


def check_cell(cell: gdstk.Cell) -> RingReport:
    """Whether the cell's devices, flattened, sit in one closed ring on the right well, contacted on four sides and
    tied to a supply."""
    report = RingReport(cell.name)
    bodies, report.noun = device_bodies(cell)
    report.bodies = len(bodies)
    if not bodies:
        report.failures.append(NOTHING)
        return report

    # devices in one hole
    taps = merged(cell, "tap")
    holes = holes_of(taps)
    found = [hole_around(body, holes) for body in bodies]
    outside = [body for body, hole in zip(bodies, found) if hole is None]
    if outside:
        first = bounds(outside[0])
        verb = "lies" if len(outside) == 1 else "lie"
        report.failures.append(f"{len(outside)} of {counted(len(bodies), report.noun)} {verb} in no closed "
                               f"tap ring, the first from {point(first.x0, first.y0)} to {point(first.x1, first.y1)}")
    used = sorted({hole for hole in found if hole is not None})
    if not used:
        return report
    rings = {ring_around(holes[hole], taps) for hole in used}
    if None in rings:
        report.failures.append(f"no tap polygon borders the hole around the {plural(report.noun)}")
        return report
    if len(rings) > 1:
        report.failures.append(f"the {plural(report.noun)} are split over {len(rings)} tap rings")
        return report
    if len(used) > 1:
        report.failures.append(f"the {plural(report.noun)} are split over {len(used)} holes of one tap ring")
        return report
    ring, hole = taps[rings.pop()], holes[used[0]]
    kinds = ring_kinds(cell, ring)
    if len(kinds) != 1:
        report.kind = "tap"
        report.failures.append("the ring has neither n+ nor p+ implant" if not kinds
                               else "the ring has both n+ and p+ implant")
    else:
        report.kind = kinds[0]
        report.failures += well_failures(cell, ring, hole, report.kind)
        report.failures += foreign_devices(cell, hole, report.kind)

    # contacts beside every side of the hole
    licons, mcons = cuts_on(layer_polygons(cell, "licon"), ring), cuts_on(layer_polygons(cell, "mcon"), ring)
    for side, strip in side_strips(bounds(ring), bounds(hole)).items():
        reach = strip.grow(SLACK)
        missing = [name for name, cuts in (("licon", licons), ("mcon", mcons))
                   if not any(reach.contains(bounds(cut)) for cut in cuts)]
        if missing:
            report.failures.append(f"the {side} band has no {' and no '.join(missing)}")

    # supply label on the ring's metal
    labels, supplies = tied_supplies(cell, mcons)
    if not labels:
        report.failures.append("no vdd or vss label on met1")
    elif not supplies:
        report.failures.append("no vdd or vss label on met1 that reaches the ring's mcons")
    elif len(supplies) > 1:
        report.failures.append("the ring's met1 carries both vdd and vss labels")
    else:
        report.supply = supplies.pop()
        rail = RAILS.get(report.kind)
        if rail is not None and report.supply != rail:
            report.failures.append(f"the {report.kind} ring is tied to {report.supply}, not {rail}")
    return report


def is_sensitive(name: str) -> bool:
    generator = generator_for(name)
    return generator is not None and GENERATORS[generator].sensitive


Transform = tuple[float, float, float, float, float, float]
IDENTITY: Transform = (1.0, 0.0, 0.0, 1.0, 0.0, 0.0)


def placed(outer: Transform, reference: gdstk.Reference, offset) -> Transform:
    """The transform from a placed cell to the top cell, applied as gdstk does: reflect, scale, rotate, move."""
    a, b, c, d, e, f = outer
    cos, sin = math.cos(reference.rotation), math.sin(reference.rotation)
    scale = reference.magnification
    flip = -1.0 if reference.x_reflection else 1.0
    p, q, r, s = scale * cos, -scale * sin * flip, scale * sin, scale * cos * flip
    x, y = reference.origin[0] + offset[0], reference.origin[1] + offset[1]
    return (a * p + b * r, a * q + b * s, c * p + d * r, c * q + d * s, a * x + b * y + e, c * x + d * y + f)


def sensitive_placements(top: gdstk.Cell) -> list[tuple[str, gdstk.Cell]]:
    """Every sensitive instance under the top cell, the top cell itself included, named by path and origin."""
    found = [(top.name, top)] if is_sensitive(top.name) else []

    def visit(cell: gdstk.Cell, path: tuple[str, ...], transform: Transform) -> None:
        for reference in cell.references:
            child = reference.cell
            if isinstance(child, str):
                raise RingError(f"{'/'.join(path)} places cell {child}, which the GDS does not hold")
            if child.name in path:
                raise RingError(f"the hierarchy loops back on itself at {'/'.join(path + (child.name,))}")
            offsets = reference.repetition.get_offsets() if reference.repetition.size else [(0.0, 0.0)]
            for offset in offsets:
                local = placed(transform, reference, offset)
                here = path + (child.name,)
                if is_sensitive(child.name):
                    found.append((f"{'/'.join(here)} at {point(local[4], local[5])}", child))
                visit(child, here, local)

    visit(top, (top.name,), IDENTITY)
    return found


def read_library(path: Path) -> gdstk.Library:
    if not path.exists():
        raise RingError(f"{path} does not exist")
    if not path.is_file():
        raise RingError(f"{path} is not a file")

    # gdstk reports what it cannot read on the C stderr stream and in Python warnings, and may still return a
    # partial library, so both are caught and anything said on either fails the read
    with tempfile.TemporaryFile() as said, warnings.catch_warnings(record=True) as warned:
        warnings.simplefilter("always")
        sys.stderr.flush()
        saved = os.dup(2)
        os.dup2(said.fileno(), 2)
        failure = None
        try:
            library = gdstk.read_gds(str(path), unit=1e-6)
        except OSError as error:
            failure = error
        finally:
            sys.stderr.flush()
            os.dup2(saved, 2)
            os.close(saved)
        said.seek(0)
        notes = said.read().decode(errors="replace").replace("[GDSTK]", "").splitlines()
    notes = [" ".join(note.split()) for note in notes + [str(warning.message) for warning in warned]]
    message = "; ".join(dict.fromkeys(note for note in notes if note))
    if failure is not None or message:
        raise RingError(f"{path} cannot be read as GDS: {message or failure}")
    return library


def read_top(path: Path, name: str | None = None) -> gdstk.Cell:
    library = read_library(path)
    if name is not None:
        for cell in library.cells:
            if cell.name == name:
                return cell
        raise RingError(f"{path} holds no cell {name}")
    tops = library.top_level()
    if not tops:
        raise RingError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingError(f"{path} has {len(tops)} top cells ({names}); name the one to check")
    return tops[0]


class Arguments(argparse.ArgumentParser):
    def error(self, message: str):
        raise RingError(message)


def main(argv: list[str] | None = None) -> int:
    parser = Arguments(prog="python3 -m arrangelib.checks.ring",
                       description="Prove that every sensitive primitive under a cell sits in its own closed guard "
                                   "ring, contacted on four sides and tied to a supply.")
    parser.add_argument("gds", type=Path, help="GDS file to check")
    parser.add_argument("cell", nargs="?", help="cell to check, by default the file's only top cell")
    try:
        arguments = parser.parse_args(argv)
        top = read_top(arguments.gds, arguments.cell)
        placements = sensitive_placements(top)
    except RingError as error:
        print(f"ring: error: {error}", file=sys.stderr)
        return 2

    if not placements:
        print(f"ring: FAIL {top.name}: no sensitive instance to check")
        print("ring: FAIL 0 sensitive instances")
        return 1
    reports: dict[str, RingReport] = {}
    failed = 0
    for place, cell in placements:
        if cell.name not in reports:
            reports[cell.name] = check_cell(cell)
        report = reports[cell.name]
        failed += not report.passed
        print(f"ring: {'pass' if report.passed else 'FAIL'} {place}: {report.summary()}")
    total = counted(len(placements), "sensitive instance")
    if failed:
        print(f"ring: FAIL {failed} of {total}")
        return 1
    print(f"ring: PASS {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
