#!/usr/bin/env python3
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
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)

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


@dataclass
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float  # um, the whole instance over its nf fingers
    l: float
    nf: int
    m: int


def read_schematic(path, cell):
    """Instances of subcircuit `cell`. Every line must be a comment, .subckt, .ends, .end or an
    element line (X, M, R, C) with its key=value parameters last, as plain numbers."""
    if not path.is_file():
        raise CheckError(f"{path}: schematic not found")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    instances = {}
    subckt = None
    found = False
    for number, text in lines:
        words = text.split()
        head = words[0].lower() if words else ""
        unparsed = CheckError(f"{path}:{number}: unparsed schematic line: {text}")
        if not words or head.startswith("*"):
            continue
        if head == ".subckt" and len(words) >= 2 and subckt is None:
            subckt = words[1]
            found = found or subckt == cell
            continue
        if head == ".ends" and subckt is not None:
            subckt = None
            continue
        if head == ".end":
            continue
        if head[0] not in "xmrc" or len(words) < 3:
            raise unparsed
        positional = [word for word in words if "=" not in word]
        params = {}
        for word in words[len(positional):]:
            key, _, value = word.partition("=")
            if not key or not NUMBER.fullmatch(value) or key.lower() in params:
                raise unparsed
            params[key.lower()] = float(value)
        if words[: len(positional)] != positional:
            raise unparsed
        if subckt != cell:
            continue
        if words[0] in instances:
            raise CheckError(f"{path}:{number}: instance {words[0]} appears twice")
        instances[words[0]] = (number, positional, params)
    if not found:
        raise CheckError(f"{path}: no .subckt {cell}")
    return instances


def schematic_instance(path, instances, name):
    if name not in instances:
        raise CheckError(f"{name} is not an instance of {path}")
    number, positional, params = instances[name]
    where = f"{path}:{number}: {name}"
    if len(positional) != 6 or "w" not in params or "l" not in params:
        raise CheckError(f"{where}: needs drain, gate, source, body, model, W and L")
    nf, m = params.get("nf", 1.0), params.get("m", 1.0)
    if nf != int(nf) or m != int(m) or nf < 1 or m < 1:
        raise CheckError(f"{where}: nf and m must be whole numbers")
    _, drain, gate, source, body, model = positional
    return Instance(name, drain, gate, source, body, model, params["w"], params["l"], int(nf), int(m))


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

    # The substrate gets a shape of its own so that n-channel bodies reach the p+ taps.
    substrate = layout.insert_layer(db.LayerInfo("substrate"))
    top.shapes(substrate).insert(top.bbox())

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {pair: l2n.make_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}") for pair in
             [NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, NSDM, PSDM, LVTN]}
    nwell, diff, tap, poly = drawn[NWELL], drawn[DIFF], drawn[TAP], drawn[POLY]
    nsdm, psdm, lvtn = drawn[NSDM], drawn[PSDM], drawn[LVTN]
    texts = [l2n.make_text_layer(layout.layer(*MET1_TEXT), "met1_text"),
             l2n.make_text_layer(layout.layer(*MET2_TEXT), "met2_text")]

    def derived(name, region):
        l2n.register(region, name)
        return region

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
    stack = [drawn[LICON], drawn[LI], drawn[MCON], drawn[MET1], drawn[VIA1], drawn[MET2]]
    for layer in list(channels.values()) + list(taps.values()) + [poly, bulk, nwell] + stack:
        l2n.connect(layer)
    for layer in list(channels.values()) + list(taps.values()) + [poly]:
        l2n.connect(layer, drawn[LICON])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(drawn[MET1], texts[0])
    l2n.connect(drawn[MET2], texts[1])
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


def resolve(extracted, schematic, name, devices):
    """The group's instances, its rail and kind, and the segments of each device."""
    instances = [schematic_instance(*schematic, device) for device in devices]
    rails = {instance.body for instance in instances}
    kinds = {"n" if "nfet" in instance.model else "p" if "pfet" in instance.model else "?" for instance in instances}
    if len(rails) != 1 or len(kinds) != 1 or "?" in kinds:
        raise CheckError(f"group {name}: devices must be MOS of one type on one body net")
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
    keys = [(instance.gate, tuple(sorted((instance.drain, instance.source)))) for instance in instances]
    if len(set(keys)) != len(keys):
        raise CheckError(f"group {name}: two devices have the same gate, drain and source nets")

    owned = {}
    for instance, key in zip(instances, keys):
        own = [segment for segment in extracted.segments
               if all((gate.gate, gate.channel) == key for gate in segment.gates)]
        if not own:
            raise CheckError(f"{instance.name} (gate {instance.gate}, drain and source {instance.drain} "
                             f"{instance.source}) has no segment in the layout")
        owned[instance.name] = own
    return instances, rails.pop(), kinds.pop(), owned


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


def run(gds, match):
    groups = read_match(match)
    schematic_path = match.with_suffix(".spice")
    schematic = (schematic_path, read_schematic(schematic_path, match.stem))
    extracted = extract(gds)
    if extracted.cell != match.stem:
        raise CheckError(f"{gds}: top cell {extracted.cell}, but the match file is for {match.stem}")
    failed = False
    for name, devices in groups:
        failed = check_group(extracted, schematic, name, devices) or failed
    return failed


def main(arguments):
    if len(arguments) != 2:
        print("usage: matching.py GDS MATCH", file=sys.stderr)
        return 2
    try:
        return 1 if run(Path(arguments[0]), Path(arguments[1])) else 0
    except CheckError as error:
        print(f"matching: {error}", file=sys.stderr)
    except Exception as error:
        print(f"matching: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
