# Layout check of built cells

import argparse
import decimal
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

PASS, FAIL, CANNOT_RUN = 0, 1, 2

DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PIN_SHAPES = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Each cut joins the two conductors around it
CONNECTIONS = [
    ("licon", "li1"),
    ("licon", "tap"),
    ("licon", "sd"),
    ("licon", "poly"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via1"),
    ("via1", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("via3", "capm"),
]

TAP_IMPLANT = {"p": "psdm", "n": "nsdm"}


class CannotCheck(Exception):
    pass


class LefError(Exception):
    pass


@dataclass
class Ring:
    tap: str
    net: str


@dataclass
class Expectation:
    rings: list
    rows: int
    probes: list


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int
    pin: bool
    net: int | None


class Report:
    def __init__(self, cell):
        self.cell = cell
        self.failures = 0

    def ok(self, text):
        print(f"{self.cell}: {text}", flush=True)

    def fail(self, text):
        self.failures += 1
        print(f"{self.cell}: FAIL {text}", flush=True)


# Expectations

def load_expectations(path):
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CannotCheck(f"expectation file {path} not found")
    except (OSError, UnicodeDecodeError) as error:
        raise CannotCheck(f"expectation file {path} cannot be read ({error})")
    except tomllib.TOMLDecodeError as error:
        raise CannotCheck(f"expectation file {path} is not valid TOML ({error})")

    extra = sorted(set(data) - {"cell"})
    if extra:
        raise CannotCheck(f"{path}: unknown top-level key {', '.join(extra)}, only [cell.NAME] tables are allowed")
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise CannotCheck(f"{path}: no [cell.NAME] table")
    return {name: parse_expectation(path, name, entry) for name, entry in cells.items()}


EXPECTATION_KEYS = {"rings", "rows", "probes"}


def parse_expectation(path, name, entry):
    heading = f"{path}: [cell.{name}]"
    if not isinstance(entry, dict):
        raise CannotCheck(f"{heading} is not a table")
    keys = set(entry)
    if keys != EXPECTATION_KEYS:
        missing = sorted(EXPECTATION_KEYS - keys)
        unknown = sorted(keys - EXPECTATION_KEYS)
        parts = [f"missing {', '.join(missing)}"] if missing else []
        parts += [f"unknown key {', '.join(unknown)}"] if unknown else []
        raise CannotCheck(f"{heading}: {' and '.join(parts)}")

    rows = entry["rows"]
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 0:
        raise CannotCheck(f"{heading}: rows must be a whole number of at least 0, not {rows!r}")

    rings = entry["rings"]
    if not isinstance(rings, list):
        raise CannotCheck(f"{heading}: rings must be a list, not {rings!r}")
    parsed = []
    for index, ring in enumerate(rings, 1):
        if not isinstance(ring, dict) or set(ring) != {"tap", "net"}:
            raise CannotCheck(f"{heading}: ring {index} must be {{ tap = \"p\" or \"n\", net = \"NAME\" }}, not {ring!r}")
        if ring["tap"] not in TAP_IMPLANT:
            raise CannotCheck(f"{heading}: ring {index} has tap {ring['tap']!r}, expected \"p\" or \"n\"")
        if not isinstance(ring["net"], str) or not ring["net"].strip():
            raise CannotCheck(f"{heading}: ring {index} has no net name")
        parsed.append(Ring(ring["tap"], ring["net"]))

    probes = entry["probes"]
    if not isinstance(probes, list):
        raise CannotCheck(f"{heading}: probes must be a list of label texts, not {probes!r}")
    for probe in probes:
        if not isinstance(probe, str) or not probe.strip():
            raise CannotCheck(f"{heading}: probes must be a list of label texts, not {probes!r}")
        if probes.count(probe) > 1:
            raise CannotCheck(f"{heading}: probes lists {probe} twice")
    return Expectation(parsed, rows, probes)


# Geometry

def microns(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({microns(box.left, dbu)}, {microns(box.bottom, dbu)})-({microns(box.right, dbu)}, {microns(box.top, dbu)}) um"


def at(label, dbu):
    return f"({microns(label.x, dbu)}, {microns(label.y, dbu)}) um on {label.layer}"


class Geometry:
    def __init__(self, db, path, cell):
        self.db = db
        if not path.is_file():
            raise CannotCheck(f"GDS {path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CannotCheck(f"GDS {path} cannot be read ({error})")
        tops = [top.name for top in self.layout.top_cells()]
        if cell not in tops:
            found = ", ".join(tops) if tops else "none"
            raise CannotCheck(f"GDS {path} has no top cell named {cell} (top cells: {found})")
        self.top = self.layout.cell(cell)
        self.dbu = self.layout.dbu

        # Refuse other database units, because LEF coordinates are compared in whole nanometres
        if abs(self.dbu - 0.001) > 1e-12:
            raise CannotCheck(f"GDS {path} has a database unit of {self.dbu} um, expected 0.001 um")

        self.layers = {name: self.region(*spec) for name, spec in DRAWN.items()}
        device_diff = self.layers["diff"] - self.layers["tap"]
        self.layers["rows"] = device_diff.merged()
        self.layers["gates"] = (self.layers["poly"] & device_diff).merged()
        self.layers["sd"] = (device_diff - self.layers["poly"]).merged()

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        found = []
        for metal, spec in LABELS.items():
            index = self.layout.find_layer(*spec)
            if index is None:
                continue
            pins = self.pin_shapes(metal)
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    on_pin = any(polygon.inside(point) for polygon in pins)
                    found.append(Label(shape.text.string, metal, point.x, point.y, on_pin, None))
        return found

    def pin_shapes(self, metal):
        # Read pin shapes from the top cell only, like the labels
        index = self.layout.find_layer(*PIN_SHAPES[metal])
        if index is None:
            return []
        return [shape.polygon for shape in self.top.shapes(index).each() if shape.polygon is not None]

    def place(self, box):
        return where(box, self.dbu)


# Nets

class Nets:
    def __init__(self, geometry):
        db = geometry.db
        self.db = db
        self.dbu = geometry.dbu
        self.regions = {}
        self.extractor = db.LayoutToNetlist(geometry.top.name, geometry.dbu)

        # Register the conductors and cuts
        names = sorted({name for pair in CONNECTIONS for name in pair})
        for name in names:
            self.regions[name] = geometry.layers[name]
            self.extractor.register(self.regions[name], name)
        for name in names:
            self.extractor.connect(self.regions[name])
        for lower, upper in CONNECTIONS:
            self.extractor.connect(self.regions[lower], self.regions[upper])
        self.extractor.extract_netlist()

        # Attach the top cell's labels to the metal below them
        self.labels = geometry.labels()
        for label in self.labels:
            net = self.extractor.probe_net(self.regions[label.layer], db.Point(label.x, label.y))
            label.net = None if net is None else net.cluster_id

    def of(self, layer, polygon):
        net = self.extractor.probe_net(self.regions[layer], self.inner_point(polygon))
        return None if net is None else net.cluster_id

    def inner_point(self, polygon):
        # Take the mean of the corners of one convex piece, which lies strictly inside it
        piece = polygon.decompose_convex()[0]
        points = list(piece.each_point())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        return self.db.DPoint(x * self.dbu, y * self.dbu)

    def names(self, net):
        if net is None:
            return []
        return sorted({label.text for label in self.labels if label.net == net})

    def describe(self, net):
        names = self.names(net)
        if not names:
            return "an unlabelled net"
        if len(names) == 1:
            return f"net {names[0]}"
        return f"nets {', '.join(names)} shorted together"


# Guard rings

def classify_taps(geometry, report):
    found = {kind: [] for kind in TAP_IMPLANT}
    for polygon in geometry.layers["tap"].each():
        shape = geometry.db.Region(polygon)
        kinds = [kind for kind, implant in TAP_IMPLANT.items() if (shape - geometry.layers[implant]).is_empty()]
        if len(kinds) != 1:
            report.fail(f"tap at {geometry.place(polygon.bbox())} is not covered by exactly one of psdm and nsdm")
            continue
        found[kinds[0]].append(polygon)

    # Sort each kind from the smallest bounding box up, ties from the bottom left
    for kind in found:
        found[kind].sort(key=lambda polygon: (polygon.bbox().area(), polygon.bbox().bottom, polygon.bbox().left))
    return found


def check_rings(geometry, nets, expected, report):
    found = classify_taps(geometry, report)
    counts = []
    for kind in TAP_IMPLANT:
        wanted = sum(1 for ring in expected if ring.tap == kind)
        have = found[kind]
        if len(have) != wanted:
            places = ", ".join(geometry.place(polygon.bbox()) for polygon in have) or "none"
            report.fail(f"rings: {len(have)} {kind}-tap found, {wanted} expected (found: {places})")
        else:
            counts.append(f"{wanted} {kind}-tap")
    if len(counts) == len(TAP_IMPLANT):
        report.ok(f"rings: {' and '.join(counts)} as expected")

    taken = {kind: 0 for kind in TAP_IMPLANT}
    holes = geometry.db.Region()
    for ring in expected:
        index = taken[ring.tap]
        taken[ring.tap] += 1
        if index >= len(found[ring.tap]):
            report.fail(f"ring {ring.tap} {ring.net} not found")
            continue
        hole = check_ring(geometry, nets, ring, found[ring.tap][index], report)
        if hole is not None:
            holes += hole

    # Check that no gate is left outside every ring
    gates = geometry.layers["gates"]
    if gates.is_empty():
        return
    outside = gates.not_inside(holes.merged())
    for gate in sorted(outside.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        report.fail(f"gate at {geometry.place(gate.bbox())} lies in the hole of no listed ring")
    if outside.is_empty():
        report.ok(f"gates: all {gates.count()} inside a listed ring")


def check_ring(geometry, nets, ring, polygon, report):
    db = geometry.db
    name = f"ring {ring.tap} {ring.net} at {geometry.place(polygon.bbox())}"
    before = report.failures
    gates = geometry.layers["gates"]
    hole = None
    held = 0

    # Check the shape and the gates in its hole
    holes = polygon.holes()
    if holes == 0:
        report.fail(f"{name} is open, its tap has no hole")
    elif holes > 1:
        report.fail(f"{name} is not one ring, its tap has {holes} holes")
    else:
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        held = gates.inside(hole).count()
        if held == 0:
            report.fail(f"{name} holds no gate in its hole")

    # Check the n-well under an n-tap ring
    if ring.tap == "n":
        bare = db.Region(polygon) - geometry.layers["nwell"]
        if not bare.is_empty():
            report.fail(f"{name} is not inside nwell, tap outside it within {geometry.place(bare.bbox())}")

    # Check the net of the ring and every pin of that net
    net = nets.of("tap", polygon)
    names = nets.names(net)
    if names != [ring.net]:
        report.fail(f"{name} is on the wrong net: expected {ring.net}, found {nets.describe(net)}")
    else:
        for label in nets.labels:
            if label.text != ring.net or label.net == net:
                continue
            point = f"({microns(label.x, geometry.dbu)}, {microns(label.y, geometry.dbu)}) um"
            if label.net is None:
                report.fail(f"{name}: its {ring.net} label at {point} has no {label.layer} under it")
            else:
                report.fail(
                    f"{name} is on the wrong net: expected {ring.net} with its pin at {point} on {label.layer}, "
                    f"found a piece of {ring.net} cut off from that pin"
                )

    if report.failures == before:
        well = ", inside nwell" if ring.tap == "n" else ""
        report.ok(f"ring {ring.tap} {ring.net} closed around {held} gates{well}, on {ring.net}")
    return hole


# Dummies

def check_rows(geometry, nets, expected, report):
    db = geometry.db
    rows = sorted(geometry.layers["rows"].each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if len(rows) != expected:
        places = ", ".join(geometry.place(row.bbox()) for row in rows) or "none"
        report.fail(f"rows: {len(rows)} found, {expected} expected (found: {places})")
    else:
        report.ok(f"rows: {expected} as expected")

    for index, row in enumerate(rows, 1):
        name = f"row {index} at {geometry.place(row.bbox())}"
        area = db.Region(row)
        gates = sorted(geometry.layers["gates"].interacting(area).each(), key=lambda polygon: polygon.bbox().left)
        if not gates:
            report.fail(f"{name} has no gate")
            continue
        pieces = geometry.layers["sd"].interacting(area)

        before = report.failures
        for end, gate in (("left", gates[0]), ("right", gates[-1])):
            problem = dummy_problem(geometry, nets, pieces, gate, end)
            if problem:
                report.fail(f"{name} has no dummy at the {end} end: {problem}")
        if report.failures == before:
            report.ok(f"row {index}: dummies at both ends of {len(gates)} gates")


def dummy_problem(geometry, nets, pieces, gate, end):
    db = geometry.db
    box = gate.bbox()
    x = f"x = {microns(box.center().x, geometry.dbu)} um"

    # Find the source or drain piece that touches the gate on its outer side
    beside = pieces.interacting(db.Region(box.enlarged(1, 0)))
    if end == "left":
        outer = [piece for piece in beside.each() if piece.bbox().center().x < box.center().x]
    else:
        outer = [piece for piece in beside.each() if piece.bbox().center().x > box.center().x]
    if not outer:
        return f"the gate at {x} has no diffusion beyond it"

    gate_net = nets.of("poly", gate)
    for piece in outer:
        piece_net = nets.of("sd", piece)
        if piece_net != gate_net:
            return (
                f"the gate at {x} is not tied to its outer strip "
                f"(gate on {nets.describe(gate_net)}, strip on {nets.describe(piece_net)})"
            )
    return None


# LEF pins

LIBRARY_STATEMENTS = {
    "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
    "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK",
}
MACRO_STATEMENTS = {
    "CLASS", "FOREIGN", "ORIGIN", "EEQ", "LEQ", "SIZE", "SYMMETRY", "SITE", "SOURCE", "FIXEDMASK", "PROPERTY", "POWER",
}
PIN_STATEMENTS = {
    "TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "SHAPE", "MUSTJOIN",
    "PROPERTY",
}
GEOMETRY_STATEMENTS = {"LAYER", "RECT", "POLYGON", "PATH", "VIA", "WIDTH", "CLASS"}
BLOCK_WORDS = {"MACRO", "PIN", "PORT", "OBS", "END"}
SHAPE_WORDS = BLOCK_WORDS | {"LAYER", "RECT", "POLYGON", "PATH", "VIA"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class LefParser:
    def __init__(self, text):
        self.tokens = []
        for line, content in enumerate(text.splitlines(), 1):
            for match in re.finditer(r'"[^"]*"|#.*|\S+', content):
                if not match.group().startswith("#"):
                    self.tokens.append((match.group(), line))
        self.position = 0

    def take(self, inside):
        if self.position >= len(self.tokens):
            raise LefError(f"the file ends inside {inside}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def statement(self, keyword, line, inside, stops=BLOCK_WORDS):
        words = []
        while True:
            token, _ = self.take(f"the {keyword} statement of line {line}")
            if token == ";":
                return words
            if token in stops:
                raise LefError(f"line {line}: the {keyword} statement in {inside} has no ';' before {token}")
            words.append(token)

    def library(self):
        macros = {}
        while True:
            if self.position >= len(self.tokens):
                raise LefError("the file has no END LIBRARY")
            token, line = self.take("the library")
            if token == "MACRO":
                name, _ = self.take("a MACRO statement")
                if name in macros:
                    raise LefError(f"line {line}: MACRO {name} appears twice")
                if self.position < len(self.tokens) and self.tokens[self.position][0] == ";":
                    self.position += 1
                macros[name] = self.macro(name)
            elif token == "END":
                word, line = self.take("END LIBRARY")
                if word != "LIBRARY":
                    raise LefError(f"line {line}: END {word} at library level, expected END LIBRARY")
                if self.position < len(self.tokens):
                    stray, line = self.tokens[self.position]
                    raise LefError(f"line {line}: stray token {stray} after END LIBRARY")
                return macros
            elif token in ("UNITS", "PROPERTYDEFINITIONS"):
                self.block(token, token, token)
            elif token == "SITE":
                name, _ = self.take("a SITE statement")
                self.block(name, f"SITE {name}", "SITE")
            elif token in LIBRARY_STATEMENTS:
                self.statement(token, line, "the library")
            else:
                raise LefError(f"line {line}: stray token {token} at library level")

    def block(self, end_name, inside, keyword):
        while True:
            token, line = self.take(inside)
            if token == "END":
                word, line = self.take(inside)
                if word != end_name:
                    raise LefError(f"line {line}: {inside} ends with END {word}, expected END {end_name}")
                return
            self.statement(token, line, inside, {"END"})

    def macro(self, name):
        inside = f"MACRO {name}"
        pins = {}
        while True:
            token, line = self.take(inside)
            if token == "PIN":
                pin, _ = self.take(f"a PIN statement of {inside}")
                if pin in pins:
                    raise LefError(f"line {line}: PIN {pin} appears twice in {inside}")
                pins[pin] = self.pin(pin)
            elif token == "OBS":
                self.geometry(f"OBS of {inside}")
            elif token == "DENSITY":
                self.geometry(f"DENSITY of {inside}", rects=False)
            elif token == "END":
                word, line = self.take(inside)
                if word != name:
                    raise LefError(f"line {line}: {inside} ends with END {word}, expected END {name}")
                return pins
            elif token in MACRO_STATEMENTS:
                self.statement(token, line, inside)
            else:
                raise LefError(f"line {line}: stray token {token} in {inside}")

    def pin(self, name):
        inside = f"PIN {name}"
        rects = []
        while True:
            token, line = self.take(inside)
            if token == "PORT":
                rects += self.geometry(f"a PORT of {inside}", port=True)
            elif token == "END":
                word, line = self.take(inside)
                if word != name:
                    raise LefError(f"line {line}: {inside} has no END {name} (found END {word})")
                return rects
            elif token in PIN_STATEMENTS or token.startswith("ANTENNA"):
                self.statement(token, line, inside)
            elif token in ("PIN", "MACRO", "OBS"):
                raise LefError(f"line {line}: {inside} has no END {name} before {token}")
            else:
                raise LefError(f"line {line}: stray token {token} in {inside}")

    def geometry(self, inside, rects=True, port=False):
        layer = None
        found = []
        while True:
            token, line = self.take(inside)
            if token == "END":
                return found
            if token not in GEOMETRY_STATEMENTS:
                raise LefError(f"line {line}: stray token {token} in {inside}")
            words = self.statement(token, line, inside, SHAPE_WORDS)
            if token == "RECT" and rects:
                rect = parse_rect(words, line, inside, port)
                if port:
                    if layer is None:
                        raise LefError(f"line {line}: RECT before any LAYER in {inside}")
                    found.append((layer, rect))
            elif token == "LAYER":
                if not words:
                    raise LefError(f"line {line}: LAYER without a name in {inside}")
                layer = words[0]


def parse_rect(words, line, inside, port):
    if words[:1] == ["MASK"]:
        words = words[2:]
    if "ITERATE" in words:
        # Refuse a repeated RECT in a port, because each port label is placed against single RECTs
        if port:
            raise LefError(f"line {line}: RECT ITERATE in {inside} is not supported")
        return None
    if len(words) != 4 or not all(NUMBER.match(word) for word in words):
        raise LefError(f"line {line}: RECT needs four coordinates, found {' '.join(words) or 'none'}")
    x0, y0, x1, y1 = (nanometres(word) for word in words)
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def nanometres(word):
    value = decimal.Decimal(word) * 1000
    return int(value.to_integral_value(rounding=decimal.ROUND_HALF_EVEN))


def check_lef(path, cell, labels, dbu, report):
    if not path.is_file():
        report.fail(f"LEF {path} not found")
        return
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        report.fail(f"LEF {path} cannot be read ({error})")
        return
    try:
        macros = LefParser(text).library()
    except LefError as error:
        report.fail(f"LEF {path} does not parse: {error}")
        return
    if cell not in macros:
        found = ", ".join(sorted(macros)) or "none"
        report.fail(f"LEF {path} has no MACRO {cell} (macros: {found})")
        return
    pins = macros[cell]
    on_pins = [label for label in labels if label.pin]

    # Match the LEF pins with the pin labels by name
    before = report.failures
    texts = {label.text for label in on_pins}
    for pin in sorted(set(pins) - texts):
        report.fail(f"LEF pin {pin} has no pin label in the GDS")
    for text in sorted(texts - set(pins)):
        places = ", ".join(at(label, dbu) for label in on_pins if label.text == text)
        report.fail(f"pin label {text} at {places} has no LEF pin")
    if report.failures == before:
        report.ok(f"LEF pins match the pin labels: {', '.join(sorted(pins)) or 'none'}")

    # Place every pin label on a RECT of its own LEF pin and on drawn metal
    before = report.failures
    for label in on_pins:
        rects = [rect for layer, rect in pins.get(label.text, []) if layer == label.layer]
        inside = any(x0 <= label.x <= x1 and y0 <= label.y <= y1 for x0, y0, x1, y1 in rects)
        if label.text in pins and not inside:
            report.fail(f"pin label {label.text} at {at(label, dbu)} lies on no {label.layer} RECT of LEF pin {label.text}")
        if label.net is None:
            report.fail(f"pin label {label.text} at {at(label, dbu)} has no {label.layer} under it")
    if report.failures == before:
        report.ok(f"pin labels on their LEF pins and on metal: {plural(len(on_pins), 'label')}")


def check_probes(labels, listed, dbu, report):
    probes = [label for label in labels if not label.pin]

    # Match the probe labels with the list
    before = report.failures
    texts = {label.text for label in probes}
    for text in sorted(texts - set(listed)):
        places = ", ".join(at(label, dbu) for label in probes if label.text == text)
        report.fail(f"probe label {text} at {places} is not listed in probes")
    for text in sorted(set(listed) - texts):
        report.fail(f"listed probe {text} has no label without a pin shape")
    if report.failures == before:
        report.ok(f"probe labels as listed: {', '.join(sorted(texts)) or 'none'}")

    # Place every probe label on drawn metal
    before = report.failures
    for label in probes:
        if label.net is None:
            report.fail(f"probe label {label.text} at {at(label, dbu)} has no {label.layer} under it")
    if report.failures == before:
        report.ok(f"probe labels on metal: {plural(len(probes), 'label')}")


# Cell

def check_cell(db, cell, expectation, gds_dir, lef_dir):
    report = Report(cell)
    geometry = Geometry(db, gds_dir / f"{cell}.gds", cell)
    nets = Nets(geometry)
    check_rings(geometry, nets, expectation.rings, report)
    check_rows(geometry, nets, expectation.rows, report)
    check_probes(nets.labels, expectation.probes, geometry.dbu, report)
    check_lef(lef_dir / f"{cell}.lef", cell, nets.labels, geometry.dbu, report)
    return report.failures


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main(arguments):
    parser = argparse.ArgumentParser(description="Check built GDS and LEF views of layout cells.")
    parser.add_argument("--expect", type=Path, required=True, help="expectation file (TOML)")
    parser.add_argument("--gds", type=Path, required=True, help="folder of NAME.gds")
    parser.add_argument("--lef", type=Path, required=True, help="folder of NAME.lef")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of the expectation file)")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as exit:
        return PASS if exit.code == 0 else CANNOT_RUN

    try:
        import klayout.db as db
    except ImportError as error:
        print(f"layout check: cannot run, the klayout module is missing ({error})", flush=True)
        return CANNOT_RUN

    try:
        expectations = load_expectations(options.expect)
    except CannotCheck as error:
        print(f"layout check: cannot run, {error}", flush=True)
        return CANNOT_RUN

    cells = options.cells or list(expectations)
    unknown = [cell for cell in cells if cell not in expectations]
    if unknown:
        print(
            f"layout check: cannot run, unknown cell {', '.join(unknown)} "
            f"(the expectation file {options.expect} lists {', '.join(expectations)})",
            flush=True,
        )
        return CANNOT_RUN

    passed, failed, not_run = 0, 0, 0
    for cell in cells:
        try:
            failures = check_cell(db, cell, expectations[cell], options.gds, options.lef)
        except CannotCheck as error:
            print(f"{cell}: cannot check, {error}", flush=True)
            not_run += 1
            continue
        except Exception as error:
            print(f"{cell}: cannot check, the check stopped on {type(error).__name__}: {error}", flush=True)
            not_run += 1
            continue
        if failures:
            failed += 1
        else:
            passed += 1

    summary = f"layout check: {plural(passed, 'cell')} passed, {failed} failed"
    if not_run:
        summary += f", {not_run} could not be checked"
    print(summary, flush=True)
    if not_run:
        return CANNOT_RUN
    return FAIL if failed else PASS


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
