#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LIMIT_NM = 5.0

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)
MET3_TEXT = (70, 5)
MET4_TEXT = (71, 5)
TEXTS = {MET1: MET1_TEXT, MET2: MET2_TEXT, MET3: MET3_TEXT, MET4: MET4_TEXT}

# Only the thin-oxide core devices are told apart, with and without the LVT marker.
MODELS = {
    ("n", False): "sky130_fd_pr__nfet_01v8",
    ("n", True): "sky130_fd_pr__nfet_01v8_lvt",
    ("p", False): "sky130_fd_pr__pfet_01v8",
    ("p", True): "sky130_fd_pr__pfet_01v8_lvt",
}
BODY_TAP = {"n": "p+ tap", "p": "n+ tap in the n-well"}


class CheckError(Exception):
    pass


# MATCH FILE
def read_match(path):
    if not path.is_file():
        raise CheckError(f"{path}: match file not found")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not a readable match file: {error}")

    groups = table.get("group")
    if set(table) != {"group"} or not isinstance(groups, list) or not groups:
        raise CheckError(f"{path}: needs [[group]] tables and nothing else")
    names = set()
    result = []
    for index, group in enumerate(groups):
        where = f"{path}: group[{index}]"
        if not isinstance(group, dict) or set(group) != {"name", "devices"}:
            raise CheckError(f"{where}: needs exactly the keys name and devices")
        name, devices = group["name"], group["devices"]
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name) or name in names:
            raise CheckError(f"{where}: name must be a new word, found {name!r}")
        if (not isinstance(devices, list) or len(devices) < 2
                or not all(isinstance(device, str) for device in devices) or len(set(devices)) != len(devices)):
            raise CheckError(f"{where}: devices must list two or more different instance names")
        names.add(name)
        result.append((name, devices))
    return result


# SCHEMATIC
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")
TOKEN = re.compile(r"\s*(?:(?P<number>(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)|(?P<name>[A-Za-z_]\w*)|(?P<operator>[-+*/()]))")
KIT = "sky130_fd_pr__"  # an X instance of an undefined subckt with this prefix is a kit device


def expression_tokens(text, fail):
    tokens = []
    position = 0
    while text[position:].strip():
        found = TOKEN.match(text, position)
        if not found:
            raise fail(f"no number, parameter or operator at {text[position:].strip()!r}")
        position = found.end()
        if found["number"]:
            if text[position:position + 1].isalpha():
                raise fail(f"scale suffix after {found['number']} (values are plain numbers)")
            tokens.append(("number", float(found["number"])))
        elif found["name"]:
            if text[position:].lstrip().startswith("("):
                raise fail(f"function {found['name']}")
            tokens.append(("name", found["name"].lower()))
        else:
            tokens.append(found["operator"])
    return tokens


def parse_expression(text, where):
    """Syntax tree of an expression of plain numbers, parameter names, + - * / and brackets."""
    def fail(reason):
        return CheckError(f"{where}: cannot read the expression {text!r}: {reason}")

    tokens = expression_tokens(text, fail)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise fail("it ends early")
        position += 1
        return tokens[position - 1]

    def total():
        tree = product()
        while peek() in ("+", "-"):
            tree = (take(), tree, product())
        return tree

    def product():
        tree = signed()
        while peek() in ("*", "/"):
            tree = (take(), tree, signed())
        return tree

    def signed():
        if peek() in ("+", "-"):
            return ("sign", take(), signed())
        token = take()
        if token == "(":
            tree = total()
            if take() != ")":
                raise fail("unbalanced brackets")
            return tree
        if isinstance(token, str):
            raise fail(f"unexpected {token}")
        return token

    tree = total()
    if position != len(tokens):
        raise fail(f"unexpected {tokens[position] if isinstance(tokens[position], str) else tokens[position][1]}")
    return tree


@dataclass
class Value:
    text: str
    where: str
    tree: tuple

    def of(self, scope, path=""):
        inside = f" in {path.rstrip('/')}" if path else ""

        def walk(tree):
            if tree[0] == "number":
                return tree[1]
            if tree[0] == "name":
                if tree[1] not in scope:
                    raise CheckError(f"{self.where}: cannot evaluate {self.text}{inside}: no parameter {tree[1]}")
                return scope[tree[1]]
            if tree[0] == "sign":
                return -walk(tree[2]) if tree[1] == "-" else walk(tree[2])
            left, right = walk(tree[1]), walk(tree[2])
            if tree[0] == "+":
                return left + right
            if tree[0] == "-":
                return left - right
            if tree[0] == "*":
                return left * right
            if right == 0:
                raise CheckError(f"{self.where}: cannot evaluate {self.text}{inside}: division by zero")
            return left / right

        return walk(self.tree)


def read_value(word, where, bare):
    """A parameter value: a plain number, {expression} or 'expression', or on a .param line
    also a bare expression."""
    if NUMBER.fullmatch(word):
        return Value(word, where, ("number", float(word)))
    if len(word) > 2 and (word[0], word[-1]) in [("{", "}"), ("'", "'")]:
        return Value(word, where, parse_expression(word[1:-1], where))
    if bare and word:
        return Value(word, where, parse_expression(word, where))
    return None


def split_words(text, where):
    """Words of a line, with braces and quotes kept whole and spaces around = closed up."""
    words, word, depth, quoted = [], "", 0, False
    for char in text + " ":
        if char == "'" and not depth:
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
            if depth < 0:
                break
        if char.isspace() and not depth and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth or quoted:
        raise CheckError(f"{where}: unbalanced braces or quotes: {text}")
    merged = []
    for word in words:
        if merged and (merged[-1].endswith("=") or word.startswith("=")):
            merged[-1] += word
        else:
            merged.append(word)
    return merged


def read_params(words, where, text, bare):
    params = {}
    for word in words:
        key, _, value_text = word.partition("=")
        value = read_value(value_text, where, bare) if NAME.fullmatch(key) else None
        if value is None or key.lower() in params:
            raise CheckError(f"{where}: unparsed schematic line: {text}")
        params[key.lower()] = value
    return params


@dataclass
class Element:
    name: str
    letter: str
    nodes: list
    model: str  # the subckt or kit device for X and M, the value or model for R and C
    params: dict  # key -> Value
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict  # key -> Value
    params: list  # (key, Value) of its .param lines, in order
    elements: list
    where: str


@dataclass
class Leaf:
    path: str  # instance names from the top subckt down, joined by /
    letter: str
    nodes: list  # nets named as in the top subckt
    model: str
    values: dict
    multiplier: int  # product of the m of the subckt instances above
    where: str


@dataclass
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float  # um, of one instance over its nf fingers
    l: float
    nf: int
    m: int  # over every segment
    segments: int  # schematic instances it stands for


def read_lines(path):
    """(file:line, text) of each statement, with continuation lines joined."""
    if not path.is_file():
        raise CheckError(f"{path}: schematic not found")
    try:
        raws = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: not a readable schematic: {error}")
    lines = []
    joinable = False
    for number, raw in enumerate(raws, 1):
        text = raw.strip()
        if text.startswith("+"):
            if not joinable:
                raise CheckError(f"{path}:{number}: continuation without a statement line above it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        joinable = bool(text) and not text.startswith("*")
        if joinable:
            lines.append((f"{path}:{number}", text))
    return lines


class Schematic:
    """The devices of subckt `cell`, read from the files, with every subckt instance
    descended into, parameters evaluated and nets named as in the top subckt."""

    def __init__(self, paths, cell):
        self.cell = cell
        self.files = " ".join(str(path) for path in paths)
        self.subckts = {}
        global_params = []
        for path in paths:
            self.read_file(path, global_params)
        if cell not in self.subckts:
            raise CheckError(f"{self.files}: no .subckt {cell}")

        self.globals = {}
        for key, value in global_params:
            if key in self.globals:
                raise CheckError(f"{value.where}: parameter {key} is set twice")
            self.globals[key] = value.of(self.globals)

        top = self.subckts[cell]
        self.leaves = {}
        self.descend(top, "", {port: port for port in top.ports}, dict(self.globals), 1, [cell])

    def read_file(self, path, global_params):
        subckt = None
        for where, text in read_lines(path):
            unparsed = CheckError(f"{where}: unparsed schematic line: {text}")
            words = split_words(text, where)
            if any(word.startswith("$") or ";" in word for word in words):
                raise CheckError(f"{where}: inline comments are not read: {text}")
            head = words[0].lower()

            if head == ".param":
                params = read_params(words[1:], where, text, bare=True)
                if not params:
                    raise unparsed
                if subckt is None:
                    global_params += params.items()
                    continue
                for key, value in params.items():
                    if key in subckt.defaults or key in dict(subckt.params):
                        raise CheckError(f"{where}: parameter {key} is set twice in {subckt.name}")
                    subckt.params.append((key, value))
                continue

            if head == ".subckt":
                if subckt is not None:
                    raise CheckError(f"{where}: .subckt inside .subckt {subckt.name}")
                if len(words) < 2 or "=" in words[1]:
                    raise unparsed
                ports = []
                rest = words[2:]
                while rest and "=" not in rest[0] and rest[0].lower() != "params:":
                    ports.append(rest.pop(0))
                if rest and rest[0].lower() == "params:":
                    rest.pop(0)
                if len(set(ports)) != len(ports):
                    raise CheckError(f"{where}: a port of {words[1]} is listed twice")
                defaults = read_params(rest, where, text, bare=True)
                if words[1] in self.subckts:
                    raise CheckError(f"{where}: .subckt {words[1]} is defined again, first at "
                                     f"{self.subckts[words[1]].where}")
                subckt = Subckt(words[1], ports, defaults, [], [], where)
                self.subckts[subckt.name] = subckt
                continue

            if head == ".ends":
                if subckt is None or len(words) > 2 or (len(words) == 2 and words[1] != subckt.name):
                    raise unparsed
                subckt = None
                continue

            if head == ".end" and len(words) == 1:
                if subckt is not None:
                    raise CheckError(f"{where}: .end inside .subckt {subckt.name}")
                continue
            if head.startswith("."):
                raise CheckError(f"{where}: control line not read: {text}")
            if head[0] not in "xmrc" or len(words) < 3:
                raise unparsed
            if subckt is None:
                raise CheckError(f"{where}: element outside a .subckt: {text}")

            count = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if count < 3:
                raise unparsed
            params = read_params(words[count:], where, text, bare=False)
            if words[0] in {element.name for element in subckt.elements}:
                raise CheckError(f"{where}: instance {words[0]} appears twice")
            subckt.elements.append(Element(words[0], head[0], words[1:count - 1], words[count - 1], params, where))
        if subckt is not None:
            raise CheckError(f"{subckt.where}: .subckt {subckt.name} has no .ends")

    def descend(self, subckt, path, nets, scope, multiplier, stack):
        for key, value in subckt.params:
            scope[key] = value.of(scope, path)

        for element in subckt.elements:
            name = path + element.name
            values = {key: value.of(scope, path) for key, value in element.params.items()}
            nodes = [nets.get(node, path + node) for node in element.nodes]
            child = self.subckts.get(element.model) if element.letter == "x" else None
            if child is None:
                if element.letter == "x" and not element.model.startswith(KIT):
                    raise CheckError(f"{element.where}: no .subckt {element.model} in {self.files}")
                self.leaves[name] = Leaf(name, element.letter, nodes, element.model, values, multiplier, element.where)
                continue

            where = f"{element.where}: {name}"
            if child.name in stack:
                raise CheckError(f"{where}: {child.name} contains itself ({' > '.join(stack + [child.name])})")
            if len(nodes) != len(child.ports):
                raise CheckError(f"{where}: {len(nodes)} nets for the {len(child.ports)} ports of {child.name}")
            unknown = sorted(set(values) - set(child.defaults) - {"m"})
            if unknown:
                raise CheckError(f"{where}: {child.name} has no parameter {unknown[0]}")
            m = values.pop("m", 1.0)
            if m != int(m) or m < 1:
                raise CheckError(f"{where}: m must be a whole number")
            inner = dict(self.globals)
            for key, value in child.defaults.items():
                inner[key] = values[key] if key in values else value.of(self.globals)
            self.descend(child, name + "/", dict(zip(child.ports, nodes)), inner, multiplier * int(m),
                         stack + [child.name])

    def mos(self, leaf):
        where = f"{leaf.where}: {leaf.path}"
        values = leaf.values
        if leaf.letter not in "xm" or len(leaf.nodes) != 4 or "w" not in values or "l" not in values:
            raise CheckError(f"{where}: needs drain, gate, source, body, model, W and L")
        nf, m = values.get("nf", 1.0), values.get("m", 1.0)
        if nf != int(nf) or m != int(m) or nf < 1 or m < 1:
            raise CheckError(f"{where}: nf and m must be whole numbers")
        drain, gate, source, body = leaf.nodes
        return Instance(leaf.path, drain, gate, source, body, leaf.model, values["w"], values["l"], int(nf),
                        int(m) * leaf.multiplier, 1)

    def instance(self, name):
        """The listed device: the instance of that path, or else its segment instances
        name_1 ... name_n, which must share nets and size."""
        if name in self.leaves:
            return self.mos(self.leaves[name])
        pattern = re.compile(re.escape(name) + r"_(\d+)")
        numbered = {}
        for path, leaf in self.leaves.items():
            found = pattern.fullmatch(path)
            if found:
                if found[1].startswith("0"):
                    raise CheckError(f"{leaf.where}: segment {path} of {name} is numbered with a leading zero")
                numbered[int(found[1])] = leaf
        if not numbered:
            raise CheckError(f"{name} is not an instance of {self.cell} in {self.files}, nor is {name}_1")
        last = max(numbered)
        missing = [number for number in range(1, last) if number not in numbered]
        if missing:
            raise CheckError(f"{numbered[last].where}: {name}_{missing[0]} is missing from the segments "
                             f"{name}_1 to {name}_{last}")

        segments = [self.mos(numbered[number]) for number in sorted(numbered)]
        first = segments[0]
        for segment in segments[1:]:
            differs = [what for what, key in [("nets", lambda s: (s.drain, s.gate, s.source, s.body)),
                                               ("size", lambda s: (s.model, round(s.w * 1000), round(s.l * 1000), s.nf))]
                       if key(segment) != key(first)]
            if differs:
                raise CheckError(f"{self.leaves[segment.name].where}: segment {segment.name} differs from "
                                 f"{first.name} in {' and '.join(differs)}")
        return Instance(name, first.drain, first.gate, first.source, first.body, first.model, first.w, first.l,
                        first.nf, sum(segment.m for segment in segments), len(segments))


# EXTRACTION
@dataclass
class Gate:
    model: str
    w_nm: int
    l_nm: int
    gate: str
    channel: tuple  # source and drain nets, sorted, as they may come out swapped
    body: str
    polygon: db.Polygon


@dataclass
class Segment:
    box: db.Box  # the segment's own diffusion
    gates: list = field(default_factory=list)


@dataclass
class Extracted:
    cell: str
    dbu: float
    segments: list
    labels: dict  # label -> full names of the nets that carry it
    taps: dict  # tap type -> merged Region
    all_tap: db.Region
    tap_nets: list  # (tap type, Region, net name)
    keep: object  # the extractor, which owns the regions


def net_name(net):
    return net.name if net and net.name else (net.expanded_name() if net else "floating")


def extract(path):
    if not path.is_file():
        raise CheckError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: needs one top cell, found {len(tops)}")
    top = tops[0]

    # A block is flattened before extraction. As in LVS, only the top cell's labels name
    # nets, so the texts of placed cells are removed first, because their port labels
    # (DA, GA, S) would otherwise join the block's nets.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
    layout.flatten(top.cell_index(), -1, True)

    # The substrate gets a shape of its own so that n-channel bodies reach the p+ taps.
    substrate = layout.insert_layer(db.LayerInfo("substrate"))
    top.shapes(substrate).insert(top.bbox())

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {pair: l2n.make_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}") for pair in
             [NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM,
              NSDM, PSDM, LVTN]}
    nwell, diff, tap = drawn[NWELL], drawn[DIFF], drawn[TAP]
    nsdm, psdm, lvtn = drawn[NSDM], drawn[PSDM], drawn[LVTN]
    texts = {metal: l2n.make_text_layer(layout.layer(*text), f"{text[0]}_{text[1]}_text")
             for metal, text in TEXTS.items()}

    def derived(name, region):
        l2n.register(region, name)
        return region

    # A poly resistor's body is not a wire, or its two ends would be one net
    poly = derived("poly_wire", drawn[POLY] - drawn[POLYRES])
    bulk = derived("bulk", l2n.make_polygon_layer(substrate, "substrate_box") - nwell)
    taps = {
        "p+ tap": derived("ptap", (tap - nwell) & psdm),
        "n+ tap in the n-well": derived("ntap", tap & nwell & nsdm),
        "n+ tap outside the n-well": derived("ntap_out", (tap - nwell) & nsdm),
        "p+ tap in the n-well": derived("ptap_in", tap & nwell & psdm),
        "tap without implant": derived("tap_bare", tap - nsdm - psdm),
    }
    diffusion = {"n": (diff - nwell) & nsdm, "p": diff & nwell & psdm}
    bodies = {"n": bulk, "p": nwell}
    channels = {}
    for kind, region in diffusion.items():
        channels[kind] = derived(f"{kind}sd", region - poly)
        gates = region & poly
        for lvt, gate in [(False, gates - lvtn), (True, gates & lvtn)]:
            model = MODELS[(kind, lvt)]
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                                {"SD": channels[kind], "G": derived(f"gate_{model}", gate), "P": poly, "W": bodies[kind]})

    # Connectivity
    # A via3 on capm lands on the MIM top plate, and only the part of a via3 off capm joins
    # met3 to met4, so a via3 across the capm edge shorts the plates as it would on the chip.
    via3 = derived("via3_off_capm", drawn[VIA3] - drawn[CAPM])
    stack = [drawn[LICON], drawn[LI], drawn[MCON], drawn[MET1], drawn[VIA1], drawn[MET2], drawn[VIA2],
             drawn[MET3], via3, drawn[MET4]]
    for layer in list(channels.values()) + list(taps.values()) + [poly, bulk, nwell] + stack:
        l2n.connect(layer)
    for layer in list(channels.values()) + list(taps.values()) + [poly]:
        l2n.connect(layer, drawn[LICON])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal, text in texts.items():
        l2n.connect(drawn[metal], text)
    l2n.connect(bulk, taps["p+ tap"])
    l2n.connect(nwell, taps["n+ tap in the n-well"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: no circuit extracted for {top.name}")
    labels = {}
    tap_nets = []
    for net in circuit.each_net():
        for name in net.name.split(",") if net.name else []:
            labels.setdefault(name, []).append(net.name)
        for kind, region in taps.items():
            shapes = l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                tap_nets.append((kind, shapes, net_name(net)))

    # Segments: diffusion islands with their gates, found through a grid of island-sized bins
    islands = list(diff.each_merged())
    segments = [Segment(polygon.bbox()) for polygon in islands]
    bin_size = max([max(segment.box.width(), segment.box.height()) for segment in segments] or [1])
    bins = {}
    for index, segment in enumerate(segments):
        box = segment.box
        for column in range(box.left // bin_size, box.right // bin_size + 1):
            for row in range(box.bottom // bin_size, box.top // bin_size + 1):
                bins.setdefault((column, row), []).append(index)
    internal = l2n.internal_layout()
    for device in circuit.each_device():
        cls = device.device_class()
        terminal = {name: net_name(device.net_for_terminal(cls.terminal_id(name))) for name in "SGDB"}
        abstract = internal.cell(device.device_abstract.cell_index())
        gate_id = cls.terminal_id("G")
        shapes = [shape.polygon for index in internal.layer_indexes() for shape in abstract.shapes(index).each()
                  if shape.property("TERMINAL_ID") == gate_id]
        if len(shapes) != 1:
            raise CheckError(f"{path}: device {device.expanded_name()} has {len(shapes)} gate shapes")
        polygon = shapes[0].transformed(device.trans.to_itrans(layout.dbu))
        gate = Gate(cls.name, round(device.parameter("W") * 1000), round(device.parameter("L") * 1000),
                    terminal["G"], tuple(sorted((terminal["S"], terminal["D"]))), terminal["B"], polygon)
        center = polygon.bbox().center()
        near = bins.get((center.x // bin_size, center.y // bin_size), [])
        home = [segments[index] for index in near
                if segments[index].box.contains(center) and islands[index].inside(center)]
        if len(home) != 1:
            raise CheckError(f"{path}: gate at {center} lies on {len(home)} diffusions")
        home[0].gates.append(gate)
    segments = [segment for segment in segments if segment.gates]
    return Extracted(top.name, layout.dbu, segments, labels,
                     {kind: region.merged() for kind, region in taps.items()}, tap.merged(), tap_nets, l2n)


# CENTROID
def centroid(polygons):
    """Area-weighted centroid of polygons, in their units, and their area."""
    area2 = moment_x = moment_y = 0
    for polygon in polygons:
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for number, points in enumerate(contours):
            a = mx = my = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            sign = (1 if a > 0 else -1) * (1 if number == 0 else -1)
            area2 += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    return moment_x / (3 * area2), moment_y / (3 * area2), area2 / 2


def largest_distance(points):
    """Largest distance between any two points, with the indexes of that pair."""
    worst = (0.0, 0, len(points) - 1)
    for i, (xa, ya) in enumerate(points):
        for j in range(i + 1, len(points)):
            distance = math.hypot(points[j][0] - xa, points[j][1] - ya)
            if distance > worst[0]:
                worst = (distance, i, j)
    return worst


def centroids_coincide(points_nm, limit_nm=LIMIT_NM):
    distance = largest_distance(points_nm)[0]
    return distance <= limit_nm, distance


# GROUP
def clusters(items, low, high):
    """Items whose [low, high) spans overlap, chained, in rising order."""
    result = []
    reach = None
    for item in sorted(items, key=low):
        if result and low(item) < reach:
            result[-1].append(item)
            reach = max(reach, high(item))
        else:
            result.append([item])
            reach = high(item)
    return result


def enclosing_hole(region, boxes):
    """Smallest hole of a merged region's polygons that holds every box, with its polygon."""
    best = None
    for polygon in region.each():
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            inside = db.Region(hole)
            if all((db.Region(box) - inside).is_empty() for box in boxes):
                if best is None or hole.area() < best[0].area():
                    best = (hole, polygon)
    return best


def group_instances(schematic, name, devices):
    """The group's instances from the schematic, with its rail and kind."""
    instances = [schematic.instance(device) for device in devices]
    rails = {instance.body for instance in instances}
    kinds = {"n" if "nfet" in instance.model else "p" if "pfet" in instance.model else "?" for instance in instances}
    if len(rails) != 1 or len(kinds) != 1 or "?" in kinds:
        raise CheckError(f"group {name}: devices must be MOS of one type on one body net")
    keys = [(instance.gate, tuple(sorted((instance.drain, instance.source)))) for instance in instances]
    if len(set(keys)) != len(keys):
        raise CheckError(f"group {name}: two devices have the same gate, drain and source nets")
    return instances, rails.pop(), kinds.pop()


def resolve(extracted, schematic, name, devices):
    """The group's instances, its rail and kind, and the segments of each device."""
    instances, rail, kind = group_instances(schematic, name, devices)
    for instance in instances:
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(instance, terminal)
            found = extracted.labels.get(net, [])
            if not found:
                raise CheckError(f"net {net} ({terminal} of {instance.name}) is not labelled in the layout")
            if len(found) > 1:
                raise CheckError(f"label {net} ({terminal} of {instance.name}) is on {len(found)} unconnected nets")
            if found[0] != net:
                raise CheckError(f"labels {found[0]} are on one net ({terminal} of {instance.name})")

    owned = {}
    keys = [(instance.gate, tuple(sorted((instance.drain, instance.source)))) for instance in instances]
    for instance, key in zip(instances, keys):
        own = [segment for segment in extracted.segments
               if all((gate.gate, gate.channel) == key for gate in segment.gates)]
        if not own:
            raise CheckError(f"{instance.name} (gate {instance.gate}, drain and source {instance.drain} "
                             f"{instance.source}) has no segment in the layout")
        owned[instance.name] = own
    return instances, rail, kind, owned


def size_of(instance):
    return (instance.model, round(instance.w * 1000 / instance.nf), round(instance.l * 1000), instance.nf)


def segment_size(segment):
    """The segment's size as size_of gives it, or None when its gates differ."""
    sizes = {(gate.model, gate.w_nm, gate.l_nm, len(segment.gates)) for gate in segment.gates}
    return sizes.pop() if len(sizes) == 1 else None


def centroid_rule(extracted, instances, owned):
    figures, faults, points = [], [], []
    for instance in instances:
        own = owned[instance.name]
        x, y, _ = centroid([gate.polygon for segment in own for gate in segment.gates])
        x, y = x * extracted.dbu, y * extracted.dbu
        points.append((x * 1000, y * 1000))
        figures.append(f"{instance.name} {len(own)}/{instance.m} segments at ({x:.4f}, {y:.4f}) um")
        if len(own) != instance.m:
            faults.append(f"{instance.name} has {len(own)} segments, m={instance.m}")
        odd = [segment for segment in own if segment_size(segment) != size_of(instance)]
        if odd:
            faults.append(f"{len(odd)} segments of {instance.name} are not {instance.model} "
                          f"W={instance.w:g} L={instance.l:g} nf={instance.nf}")
    coincide, distance = centroids_coincide(points)
    _, first, second = largest_distance(points)
    figures.append(f"largest distance {distance:.3f} nm ({instances[first].name} to {instances[second].name}, "
                   f"limit {LIMIT_NM:g} nm)")
    if not coincide:
        faults.append(f"centroids {distance:.3f} nm apart")
    return figures, faults


def ring_rule(extracted, kind, rail, owned):
    """The ring's figures and faults, and the segments inside the group's area. That area is
    the hole of the group's closed tap ring, of any type, or one pitch around its device
    segments when no tap ring is closed."""
    boxes = [segment.box for own in owned.values() for segment in own]
    wanted = BODY_TAP[kind]
    right = enclosing_hole(extracted.taps[wanted], boxes)
    closed = right or enclosing_hole(extracted.all_tap, boxes)
    if not closed:
        bound = db.Box()
        for box in boxes:
            bound += box
        pitch_x = min([b.left - a.left for a in boxes for b in boxes if b.left > a.left] or [bound.width()])
        pitch_y = min([b.bottom - a.bottom for a in boxes for b in boxes if b.bottom > a.bottom] or [bound.height()])
        area = bound.enlarged(pitch_x, pitch_y)
        inside = [segment for segment in extracted.segments if area.contains(segment.box.p1) and area.contains(segment.box.p2)]
        return [f"no closed tap ring encloses the group (rail {rail})"], [f"a closed ring of {wanted} is needed"], inside

    hole, ring = closed
    ring_region = db.Region(ring)
    types = sorted(tap for tap, region in extracted.taps.items() if not (region & ring_region).is_empty())
    nets = sorted({net for _, shapes, net in extracted.tap_nets if not shapes.interacting(ring_region).is_empty()})
    area = db.Region(hole)
    inside = [segment for segment in extracted.segments if (db.Region(segment.box) - area).is_empty()]
    figures = [f"closed ring of {' and '.join(types)} on {' '.join(nets) or 'no net'} (rail {rail})",
               f"{len(inside)} segments inside"]
    faults = []
    if not right:
        faults.append(f"a closed ring of {wanted} is needed")
    elif nets != [rail]:
        faults.append(f"the ring is not on {rail}")
    return figures, faults, inside


def dummy_rule(extracted, instances, rail, owned, inside):
    """Every row and column end must be a dummy of a listed size with every terminal on the
    rail. Rows are segments whose diffusions overlap in y, columns those that overlap in x,
    counted from the bottom and from the left."""
    owner = {id(segment): name for name, own in owned.items() for segment in own}
    sizes = {size_of(instance) for instance in instances}
    rows = clusters(inside, lambda s: s.box.bottom, lambda s: s.box.top)
    columns = clusters(inside, lambda s: s.box.left, lambda s: s.box.right)
    ends = {}
    for lines, low_side, high_side, word, key in [(rows, "left", "right", "row", lambda s: s.box.left),
                                                   (columns, "bottom", "top", "column", lambda s: s.box.bottom)]:
        for number, line in enumerate(lines, 1):
            ordered = sorted(line, key=key)
            for segment, side in [(ordered[0], low_side), (ordered[-1], high_side)]:
                ends.setdefault(id(segment), (segment, []))[1].append(f"{side} end of {word} {number}")

    faults = []
    for segment, places in ends.values():
        problems = []
        if id(segment) in owner:
            problems.append(f"a segment of {owner[id(segment)]}")
        else:
            if segment_size(segment) not in sizes:
                gate = segment.gates[0]
                problems.append(f"{gate.model} W={gate.w_nm / 1000:g} L={gate.l_nm / 1000:g} nf={len(segment.gates)}")
            terminals = [(name, net) for gate in segment.gates for name, net in
                         [("gate", gate.gate), ("source or drain", gate.channel[0]),
                          ("source or drain", gate.channel[1]), ("body", gate.body)]]
            problems += sorted({f"{name} on {net}" for name, net in terminals if net != rail})
        if problems:
            center = segment.box.center()
            faults.append(f"({center.x * extracted.dbu:.4f}, {center.y * extracted.dbu:.4f}) um "
                          f"at the {' and '.join(places)}: {', '.join(problems)}")
    figures = [f"{len(rows)} rows and {len(columns)} columns, {len(ends)} end segments"]
    if not faults:
        figures.append(f"every end a dummy on {rail}")
    return figures, faults


def check_group(extracted, schematic, name, devices):
    instances, rail, kind, owned = resolve(extracted, schematic, name, devices)
    ring_figures, ring_faults, inside = ring_rule(extracted, kind, rail, owned)
    results = [
        ("centroid", *centroid_rule(extracted, instances, owned)),
        ("dummies", *dummy_rule(extracted, instances, rail, owned, inside)),
        ("ring", ring_figures, ring_faults),
    ]
    for rule, figures, faults in results:
        verdict = "FAIL" if faults else "PASS"
        text = ", ".join(figures) + (f"; fails: {'; '.join(faults)}" if faults else "")
        print(f"{extracted.cell} {name} {rule} {verdict}: {text}")
    return any(faults for _, _, faults in results)


def run(gds, match, schematics):
    groups = read_match(match)
    schematic = Schematic([match.with_suffix(".spice")] + schematics, match.stem)
    extracted = extract(gds)
    if extracted.cell != match.stem:
        raise CheckError(f"{gds}: top cell {extracted.cell}, but the match file is for {match.stem}")
    failed = False
    for name, devices in groups:
        failed = check_group(extracted, schematic, name, devices) or failed
    return failed


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="matching.py", usage="%(prog)s GDS MATCH [--schematic FILE]...",
        description="The match file CELL.match names the cell. The GDS top cell and the top .subckt must both "
                    "be CELL, and the schematic is CELL.spice beside the match file together with every "
                    "--schematic FILE, which may hold the subckts that CELL instantiates.")
    parser.add_argument("gds", type=Path, metavar="GDS")
    parser.add_argument("match", type=Path, metavar="MATCH")
    parser.add_argument("--schematic", type=Path, action="append", default=[], metavar="FILE",
                        help="another schematic file, read after CELL.spice (repeatable)")
    options = parser.parse_args(arguments)
    try:
        return 1 if run(options.gds, options.match, options.schematic) else 0
    except CheckError as error:
        print(f"matching: {error}", file=sys.stderr)
    except Exception as error:
        print(f"matching: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
