"""Guard ring check"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from . import BUILD, kit

IMPLANTS = {"p": kit.PSDM, "n": kit.NSDM}
IMPLANT_NAMES = {"p": "psdm", "n": "nsdm"}
OPPOSITE = {"p": "n", "n": "p"}

# The kit module names no deep n-well, so its layer is given here.
DNWELL = (64, 18)

CONDUCTORS = (kit.LI, kit.MET1, kit.MET2, kit.MET3)
VIAS = ((kit.LI, kit.MCON, kit.MET1), (kit.MET1, kit.VIA1, kit.MET2), (kit.MET2, kit.VIA2, kit.MET3))

# text layers that can name a net on each conductor: label, pin and drawing
TEXTS = {conductor: (kit.LABEL[conductor], (conductor[0], 16), conductor) for conductor in CONDUCTORS}

# cut rows and their least pitch in nm
CUTS = (("licon", kit.LICON, kit.LICON_SIZE + kit.LICON_SPACE), ("mcon", kit.MCON, kit.MCON_SIZE + kit.MCON_SPACE))

PLACES = 4  # places listed in one finding
SIDES = ("left", "bottom", "right", "top")


class CannotCheck(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Label:
    """One text as drawn, on its layer, in top cell coordinates, with the cell that holds it."""

    pair: tuple
    string: str
    position: db.Point
    owner: str


@dataclasses.dataclass(frozen=True)
class Finding:
    """One break, as a subject (a statement, or a cell and ring) and a sentence that names its place."""

    subject: str
    text: str

    def __str__(self):
        return f"{self.subject}: {self.text}"


class View:
    """The flattened top cell of one layout, with merged regions read on demand."""

    def __init__(self, path, name):
        self.path = path
        self.name = name
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CannotCheck(f"layout {path} cannot be read: {str(error).splitlines()[0]}") from None
        if not self.layout.has_cell(name):
            tops = ", ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise CannotCheck(f"layout {path} has no cell {name} (top cells: {tops})")
        self.cell = self.layout.cell(name)

        # read the labels before flattening, while each one still lies in its own cell
        self.labels = self.read_labels()
        self.cell.flatten(True)
        self.dbu = self.layout.dbu
        self.regions = {}
        self.netlist = None

    def index(self, pair):
        return self.layout.layer(*pair)

    def region(self, pair):
        if pair not in self.regions:
            self.regions[pair] = db.Region(self.cell.begin_shapes_rec(self.index(pair))).merged()
        return self.regions[pair]

    def read_labels(self):
        labels = []
        for pair in sorted({pair for pairs in TEXTS.values() for pair in pairs}):
            shapes = self.cell.begin_shapes_rec(self.index(pair))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    labels.append(Label(pair, text.string, text.position(), self.layout.cell(shapes.cell_index()).name))
                shapes.next()
        return labels

    def box(self, values):
        left, bottom, right, top = (round(value / self.dbu) for value in values)
        return db.Box(left, bottom, right, top)

    def nm(self, value):
        return value * 0.001 / self.dbu

    def nets(self):
        """The cell's conductors from li to met3, extracted once."""
        if self.netlist is None:
            extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
            layers = {}
            for pair in CONDUCTORS + tuple(cut for _, cut, _ in VIAS):
                layers[pair] = extractor.make_layer(self.index(pair), f"{pair[0]}_{pair[1]}")
            for pair in CONDUCTORS:
                extractor.connect(layers[pair])
            for lower, cut, upper in VIAS:
                extractor.connect(layers[lower], layers[cut])
                extractor.connect(layers[cut], layers[upper])
            extractor.extract_netlist()
            self.netlist = (extractor, layers)
        return self.netlist

    def um(self, value):
        return f"{round(value * self.dbu, 4) + 0.0:.4f}".rstrip("0").rstrip(".")

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def span(self, box):
        return f"from {self.point(box.left, box.bottom)} to {self.point(box.right, box.top)}"

    def places(self, region):
        """Centres of a region's pieces, largest first, as text in um."""
        pieces = sorted(region.merged().each(), key=lambda polygon: (-polygon.area(), polygon.bbox().center().x, polygon.bbox().center().y))
        spots = [self.point(piece.bbox().center().x, piece.bbox().center().y) for piece in pieces[:PLACES]]
        more = f" and {len(pieces) - PLACES} more" if len(pieces) > PLACES else ""
        return f"{', '.join(spots)}{more} um"


def hull_of(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def hole_of(polygon, number):
    return db.Polygon(list(polygon.each_point_hole(number)))


def crossings(uncovered, hull, hole):
    """The pieces of uncovered that cut a loop across its width, from its hole to its outside."""
    outside = hull.sized(2) - hull
    found = db.Region()
    for piece in uncovered.merged().each():
        grown = db.Region(piece).sized(1)
        if not (grown & hole).is_empty() and not (grown & outside).is_empty():
            found.insert(piece)
    return found


def closes(region, hole):
    """Whether region holds a loop whose hole contains hole."""
    for polygon in region.merged().each():
        for number in range(polygon.holes()):
            if (hole - db.Region(hole_of(polygon, number))).is_empty():
                return True
    return False


def interior_point(polygon):
    # the bounding box centre of a trapezoid lies inside it
    return polygon.decompose_trapezoids()[0].bbox().center()


def find_loop(view, ring, subject, band, tap):
    """The ring's closed tap loop and the hole it guards, or the findings that say why there is none."""
    kind = ring["kind"]
    outer = band.bbox()
    pieces = tap.overlapping(band)
    if pieces.is_empty():
        # Name the closed loops drawn elsewhere, but tie none of them to the statement, because a cell can hold more than one.
        text = f"ring open: no {kind} tap along the declared ring {view.span(outer)} um"
        elsewhere = [polygon.bbox() for polygon in tap.each() if polygon.holes()]
        if elsewhere:
            spans = " and ".join(view.span(box) for box in elsewhere[:PLACES])
            more = f" and {len(elsewhere) - PLACES} more" if len(elsewhere) > PLACES else ""
            text += f"; closed {kind} tap loops lie elsewhere, {spans} um{more}"
        return None, [Finding(subject, text)]

    loops = [polygon for polygon in pieces.each() if polygon.holes()]
    if not loops:
        # place the break where the declared band is left bare across its width
        inner = db.Region(view.box(ring["inner_um"]))
        bare = band - pieces
        gaps = crossings(bare, db.Region(outer), inner)
        if gaps.is_empty():
            gaps = bare if not bare.is_empty() else inner
        return None, [Finding(subject, f"ring open: the {kind} tap has no closed loop; gap at {view.places(gaps)}")]
    if len(loops) > 1:
        spots = ", ".join(view.point(loop.bbox().center().x, loop.bbox().center().y) for loop in loops)
        return None, [Finding(subject, f"ring ambiguous: {len(loops)} closed {kind} tap loops meet the declared ring, centred at {spots} um")]

    # take the hole that holds most of the devices
    loop = loops[0]
    guarded = view.region(kit.DIFF) + view.region(kit.POLY)
    holes = [hole_of(loop, number) for number in range(loop.holes())]
    hole = max(holes, key=lambda polygon: ((db.Region(polygon) & guarded).area(), polygon.area()))
    return (loop, hole), []


def check_cover(view, subject, kind, loop, hole):
    """li and met1 over the tap."""
    findings = []
    tap = db.Region(loop)
    hull = db.Region(hull_of(loop))
    opening = db.Region(hole)
    for pair, name in ((kit.LI, "li"), (kit.MET1, "met1")):
        over = tap & view.region(pair)
        if not closes(over, opening):
            bare = tap - view.region(pair)
            gaps = crossings(bare, hull, opening)
            findings.append(Finding(subject, f"{name} gap: {name} over the {kind} tap is broken across the ring at "
                                             f"{view.places(gaps if not gaps.is_empty() else bare)}"))
    return findings


def check_well(view, subject, kind, loop, hole):
    """The well under the tap, and for an n ring the same well under the p diffusion that it guards."""
    tap = db.Region(loop)
    deep = view.region(DNWELL) & db.Region(hull_of(loop))
    if not deep.is_empty():
        return [Finding(subject, f"cannot check: deep nwell ({DNWELL[0]}/{DNWELL[1]}) lies under the {kind} ring at "
                                 f"{view.places(deep)}, and the check follows wells drawn on nwell alone")]

    well = view.region(kit.NWELL)
    findings = []
    if kind == "p" and not (tap & well).is_empty():
        findings.append(Finding(subject, f"tap in nwell: the p tap lies in nwell at {view.places(tap & well)}"))
    if kind == "n":
        if not (tap - well).is_empty():
            findings.append(Finding(subject, f"nwell missing: the n tap lies outside nwell at {view.places(tap - well)}"))
        guarded = view.region(kit.DIFF) & view.region(kit.PSDM) & db.Region(hole)
        apart = guarded - well.interacting(tap)
        if not apart.is_empty():
            findings.append(Finding(subject, f"well apart: p diffusion inside the n ring lies outside the nwell under its tap at "
                                             f"{view.places(apart)}, so the ring does not tie that well"))
    return findings


def outline(polygon, inward):
    """The box along which most of each side of a polygon's hull runs, or None when a side has no edge along x or y.

    Notches and bumps shorter than half their side leave the box in place. On a tie the edge farther
    out is taken, or farther in when inward, so the side is read at its wider width.
    """
    lengths = {side: {} for side in SIDES}
    for edge in hull_of(polygon).each_edge():
        # a hull runs clockwise, so its inside lies to the right of each edge
        if edge.dy() == 0 and edge.dx() != 0:
            side, at = ("bottom" if edge.dx() < 0 else "top"), edge.p1.y
        elif edge.dx() == 0 and edge.dy() != 0:
            side, at = ("left" if edge.dy() > 0 else "right"), edge.p1.x
        else:
            continue
        lengths[side][at] = lengths[side].get(at, 0) + edge.length()
    if not all(lengths.values()):
        return None

    edges = {}
    for side in SIDES:
        outward = -1 if side in ("left", "bottom") else 1
        sense = -outward if inward else outward
        edges[side] = max(lengths[side], key=lambda at: (lengths[side][at], sense * at))
    return db.Box(edges["left"], edges["bottom"], edges["right"], edges["top"])


def frame_of(view, subject, kind, loop, hole):
    """The tap loop's outer and inner outline, or the finding that says why it cannot be read."""
    outer, inner = outline(loop, False), outline(hole, True)
    if outer is None or inner is None or not (outer.left < inner.left < inner.right < outer.right
                                              and outer.bottom < inner.bottom < inner.top < outer.top):
        centre = loop.bbox().center()
        return None, [Finding(subject, f"cannot check: the {kind} tap loop centred at {view.point(centre.x, centre.y)} um has no "
                                       f"four sides along x and y, so its contact rows cannot be followed")]
    return (outer, inner), []


def check_place(view, ring, subject, frame):
    """The drawn loop's outline against the statement's boxes."""
    outer, inner = frame
    stated_outer, stated_inner = view.box(ring["outer_um"]), view.box(ring["inner_um"])
    if (outer, inner) == (stated_outer, stated_inner):
        return []
    return [Finding(subject, f"ring misplaced: the {ring['kind']} tap loop is closed but not where stated; it is drawn {view.span(outer)} um "
                             f"around a hole {view.span(inner)} um, and stated {view.span(stated_outer)} um around a hole {view.span(stated_inner)} um")]


def sides(frame):
    """Each side's name, drawn bar, whether it runs along x, its centre line, and its corners on that line."""
    outer, inner = frame
    left, right = (outer.left + inner.left) / 2, (outer.right + inner.right) / 2
    bottom, top = (outer.bottom + inner.bottom) / 2, (outer.top + inner.top) / 2
    return (
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True, bottom, (left, right)),
        ("top", db.Box(outer.left, inner.top, outer.right, outer.top), True, top, (left, right)),
        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top), False, left, (bottom, top)),
        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top), False, right, (bottom, top)),
    )


def check_contacts(view, subject, kind, loop, frame):
    """Cut rows along every side, with every run between cuts, or from a corner, under twice the least pitch."""
    tap = db.Region(loop)
    carriers = {"licon": tap & view.region(kit.LI), "mcon": view.region(kit.LI) & view.region(kit.MET1)}
    findings = []
    for name, pair, pitch in CUTS:
        limit = 2 * view.nm(pitch)
        centres = [polygon.bbox().center() for polygon in view.region(pair).inside(carriers[name]).each()]
        for side, bar, along_x, line, corners in sides(frame):
            inside = [point for point in centres if bar.contains(point)]
            low, high = corners
            if not inside:
                start, stop = ((low, line), (high, line)) if along_x else ((line, low), (line, high))
                findings.append(Finding(subject, f"contacts missing: no {name} on the {side} side of the {kind} ring, "
                                                 f"from {view.point(*start)} to {view.point(*stop)} um"))
                continue
            stations = sorted(min(max(point.x if along_x else point.y, low), high) for point in inside)
            stations = [low] + stations + [high]
            for first, second in zip(stations, stations[1:]):
                # A run of exactly twice the least pitch fails too, because that is one missing cut in a row drawn at the least pitch.
                if second - first >= limit - 1e-9:
                    middle = (first + second) / 2
                    spot = view.point(middle, line) if along_x else view.point(line, middle)
                    findings.append(Finding(subject, f"contacts missing: {name} run of {view.um(second - first)} um on the "
                                                     f"{side} side at {spot} um, where runs must stay under {view.um(limit)} um"))
    return findings


def check_port(view, subject, kind, port, tap):
    """A label of the port on a conductor that reaches the ring's met1."""
    metal = tap & view.region(kit.MET1)
    if metal.is_empty():
        return [Finding(subject, f"ring not connected: there is no met1 over the {kind} tap to reach port {port}")]
    extractor, layers = view.nets()
    nets = [extractor.probe_net(layers[kit.MET1], interior_point(polygon)) for polygon in metal.each()]
    nets = [net for net in nets if net is not None]

    # sort the port's labels into those on the ring's net, in the top cell or in a child, and the rest
    own, child, stray = [], [], []
    for conductor in CONDUCTORS:
        reach = db.Region()
        for net in nets:
            reach += extractor.shapes_of_net(net, layers[conductor], True)
        for label in view.labels:
            if label.string != port or label.pair not in TEXTS[conductor]:
                continue
            spot = label.position
            place = f"{view.point(spot.x, spot.y)} um on {label.pair[0]}/{label.pair[1]}"
            if label.owner != view.name:
                place += f" in child cell {label.owner}"
            if reach.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).is_empty():
                stray.append(place)
            else:
                (own if label.owner == view.name else child).append(place)

    if own:
        return []
    if child:
        # Ports are labelled in the top cell itself, so a label that only a child carries does not tie the ring.
        return [Finding(subject, f"ring not connected: no label {port} in {view.name} itself, so the ring is not tied to a port "
                                 f"labelled in the top cell; the label lies at {', '.join(child)}")]
    if not stray:
        return [Finding(subject, f"ring not connected: no label {port} in {view.name}")]
    return [Finding(subject, f"ring not connected: label {port} at {', '.join(stray)} is not on a shape connected to the {kind} ring's met1")]


@dataclasses.dataclass(frozen=True)
class Guard:
    """What one ring guards: its subject, its kind, the region inside its tap and the region its outer edge bounds."""

    subject: str
    kind: str
    hole: db.Region
    hull: db.Region


def check_ring(view, ring, subject):
    """Every break of one declared ring, and what the ring guards, or None when its loop is not found."""
    kind = ring["kind"]
    band = db.Region(view.box(ring["outer_um"])) - db.Region(view.box(ring["inner_um"]))

    # tap under the opposite implant is no tap of the ring's kind
    other = IMPLANTS[OPPOSITE[kind]]
    tap = ((view.region(kit.TAP) & view.region(IMPLANTS[kind])) - view.region(other)).merged()
    findings = []
    wrong = view.region(kit.TAP).overlapping(band) & view.region(other)
    if not wrong.is_empty():
        findings.append(Finding(subject, f"wrong implant: {IMPLANT_NAMES[OPPOSITE[kind]]} lies over the {kind} ring's tap at "
                                         f"{view.places(wrong)}, so that part is no {kind} tap"))

    found, loop_findings = find_loop(view, ring, subject, band, tap)
    findings += loop_findings
    guard = None
    if found is not None:
        loop, hole = found
        guard = Guard(subject, kind, db.Region(hole), db.Region(hull_of(loop)))
        findings += check_cover(view, subject, kind, loop, hole)
        findings += check_well(view, subject, kind, loop, hole)
        frame, frame_findings = frame_of(view, subject, kind, loop, hole)
        findings += frame_findings
        if frame is not None:
            findings += check_place(view, ring, subject, frame)
            findings += check_contacts(view, subject, kind, loop, frame)
    pieces = tap.overlapping(band)
    if not pieces.is_empty():
        findings += check_port(view, subject, kind, ring["port"], pieces)
    return findings, guard


def check_devices(view, guards):
    """Every device inside the rings that guard it.

    A transistor's diffusion lies inside a ring of the kind that ties its body: n diffusion (under nsdm) inside a p ring,
    p diffusion (under psdm) inside an n ring, and diffusion under neither implant or under both inside any ring. Gate poly lies inside
    any ring. No device reaches into a ring's hull without lying wholly inside its hole, so rings nested around one
    another each enclose the devices within them, as a cell with one ring has all of its devices inside it.
    """
    findings = []
    diffusion = view.region(kit.DIFF)
    nsdm, psdm = view.region(kit.NSDM), view.region(kit.PSDM)
    typed = (("n diffusion", (diffusion & nsdm) - psdm, ("p",)),
             ("p diffusion", (diffusion & psdm) - nsdm, ("n",)),
             ("diffusion", diffusion - (nsdm ^ psdm), ("p", "n")),
             ("gate poly", view.region(kit.POLY), ("p", "n")))
    for name, shapes, kinds in typed:
        if shapes.is_empty():
            continue
        holes = db.Region()
        for guard in guards:
            if guard.kind in kinds:
                holes += guard.hole
        stray = shapes - holes
        if not stray.is_empty():
            rings = " or ".join(f"{kind} tap loop" for kind in kinds)
            where = guards[0].subject if len(guards) == 1 else view.name
            findings.append(Finding(where, f"device outside the ring: {name} lies outside every {rings} at {view.places(stray)}"))
    for guard in guards:
        for name, shapes, _ in typed:
            straddling = (shapes.interacting(guard.hull) - guard.hole) & guard.hull
            if not straddling.is_empty():
                findings.append(Finding(guard.subject, f"device outside the ring: {name} reaches into the {guard.kind} tap loop "
                                                       f"without lying inside it at {view.places(straddling)}"))
    return findings


def subjects(view, rings):
    """One subject for each ring: the cell and the port, numbered where two rings name the same port."""
    ports = [ring.get("port") if isinstance(ring, dict) else None for ring in rings]
    names = []
    for number, port in enumerate(ports):
        if not isinstance(port, str) or not port:
            names.append(f"{view.name} ring {number + 1}")
        elif ports.count(port) > 1:
            names.append(f"{view.name} ring {port} (ring {number + 1})")
        else:
            names.append(f"{view.name} ring {port}")
    return names


def read_statement(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CannotCheck(f"no statement at {path}") from None
    except (OSError, ValueError) as error:
        raise CannotCheck(f"statement {path} cannot be read: {error}") from None
    try:
        statement = json.loads(text)
    except ValueError as error:
        raise CannotCheck(f"statement {path} is not valid JSON: {error}") from None

    # check the statement's own fields
    if not isinstance(statement, dict):
        raise CannotCheck(f"statement {path} is not a JSON object")
    for key in ("cell", "layout"):
        if not isinstance(statement.get(key), str) or not statement[key]:
            raise CannotCheck(f"statement {path} names no {key}")
    if not isinstance(statement.get("rings"), list) or not statement["rings"]:
        raise CannotCheck(f"statement {path} lists no rings")
    return statement


def ring_problem(ring):
    """Why a declared ring cannot be checked, or None."""
    if not isinstance(ring, dict):
        return "a ring entry is not a JSON object"
    if ring.get("kind") not in IMPLANTS:
        return f"unknown ring kind {ring.get('kind')!r}; a ring is of kind p or n"
    if not isinstance(ring.get("port"), str) or not ring["port"]:
        return "the ring names no port"
    for key in ("inner_um", "outer_um"):
        values = ring.get(key)
        if (not isinstance(values, list) or len(values) != 4
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values)):
            return f"{key} is not four numbers"
        if values[0] >= values[2] or values[1] >= values[3]:
            return f"{key} {values} is not a box (left, bottom, right, top)"
    inner, outer = ring["inner_um"], ring["outer_um"]
    if not (outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]):
        return f"inner_um {inner} does not lie inside outer_um {outer}"
    return None


def layout_path(statement_path, named):
    """The layout a statement names: as given when absolute, else from the statement's own folder."""
    named = Path(named)
    return named if named.is_absolute() else Path(statement_path).resolve().parent / named


def check(statement_path, report=None):
    """The findings of one ring statement; an empty list means every ring passes."""
    report = report or (lambda line: None)
    findings = []

    try:
        statement = read_statement(statement_path)
        path = layout_path(statement_path, statement["layout"])
        if not path.is_file():
            raise CannotCheck(f"layout {statement['layout']} named by {statement_path} not found")
        view = View(path, statement["cell"])
    except Exception as error:
        reason = error if isinstance(error, CannotCheck) else f"{type(error).__name__}: {error}"
        finding = Finding(str(statement_path), f"cannot check: {reason}")
        report(str(finding))
        return [finding]
    report(f"checking {view.name} in {path}")

    guards = []
    checkable = True
    for subject, ring in zip(subjects(view, statement["rings"]), statement["rings"]):
        problem = ring_problem(ring)
        if problem:
            ring_findings = [Finding(subject, f"cannot check: {problem}")]
            checkable = False
        else:
            try:
                ring_findings, guard = check_ring(view, ring, subject)
                if guard is None:
                    checkable = False
                else:
                    guards.append(guard)
            except Exception as error:
                # Report the ring as failed rather than stop, so the other rings are still checked.
                ring_findings = [Finding(subject, f"cannot check: {type(error).__name__}: {error}")]
                checkable = False
        for finding in ring_findings:
            report(str(finding))
        if not ring_findings:
            report(f"{subject}: pass ({ring['kind']} tap loop closed, covered, contacted and tied to {ring['port']})")
        findings += ring_findings

    # Which ring guards a device is read only once every ring's loop is found; a ring that cannot be read or has no
    # closed loop has already failed the statement, and the devices it should guard cannot be placed against it.
    if checkable:
        try:
            device_findings = check_devices(view, guards)
        except Exception as error:
            device_findings = [Finding(view.name, f"cannot check the devices: {type(error).__name__}: {error}")]
        for finding in device_findings:
            report(str(finding))
        findings += device_findings
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skitile.ringcheck", description="Check every declared guard ring against its drawn layout.")
    parser.add_argument("statements", nargs="*", help="ring statements (default: every build/rings/*.json)")
    args = parser.parse_args(argv)

    paths = args.statements or sorted(str(path) for path in (BUILD / "rings").glob("*.json"))
    if not paths:
        print(f"ringcheck: cannot check: no ring statements in {BUILD / 'rings'}")
        print("RINGCHECK FAIL")
        return 1

    findings = []
    for path in paths:
        findings += check(path, report=lambda line: print(line, flush=True))
    failed = sorted({finding.subject for finding in findings})
    print(f"ringcheck: {len(paths)} statements, {len(findings)} breaks in {len(failed)} rings or statements")
    print("RINGCHECK PASS" if not findings else "RINGCHECK FAIL")
    return 0 if not findings else 1


if __name__ == "__main__":
    sys.exit(main())
