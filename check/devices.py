#!/usr/bin/env python3
"""Checks that a schematic hierarchy holds only the allowed kit devices, its transistors at L of 0.35 um or more,
and the native follower only where it is allowed."""

import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

L_MIN_UM = Decimal("0.35")

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
KIT_PREFIX = "sky130_fd_pr__"

# The native device is opamp_cd's follower M9 and nothing else. The kit models it from L = 0.5 um.
NATIVE_PLACES = {("opamp_cd", "XM9")}
NATIVE_L_MIN_UM = Decimal("0.5")


@dataclass(frozen=True)
class Kit:
    ports: int
    required: tuple
    optional: tuple
    transistor: bool


# ALLOWED KIT DEVICES
# Ports as the kit's own .subckt lines give them. W and L are in um, AD and AS in um2 and PD and PS in um, as
# the kit's models take them.
KIT = {
    NFET: Kit(4, ("w", "l"), ("nf", "m", "ad", "as", "pd", "ps"), True),
    PFET: Kit(4, ("w", "l"), ("nf", "m", "ad", "as", "pd", "ps"), True),
    NATIVE: Kit(4, ("w", "l"), ("nf", "m", "ad", "as", "pd", "ps"), True),
    "sky130_fd_pr__cap_mim_m3_1": Kit(2, ("w", "l"), ("m",), False),
    "sky130_fd_pr__res_high_po_0p35": Kit(3, ("l",), ("m",), False),
}
WHOLE = ("nf", "m")

NAME = re.compile(r"[\w.#:<>\[\]/|!-]+", re.ASCII)
KEY = re.compile(r"[A-Za-z]\w*", re.ASCII)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass
class Call:
    path: Path
    number: int
    name: str
    nodes: list
    target: str
    params: dict
    segments: int = 0  # transistor segments, m of a valid transistor line

    @property
    def where(self):
        return f"{self.path}:{self.number}"


@dataclass
class Subckt:
    name: str
    path: Path
    number: int
    ports: list
    calls: list = field(default_factory=list)

    @property
    def where(self):
        return f"{self.path}:{self.number}"


# READING
def logical_lines(path, text, problems):
    """Lines with their '+' continuations joined, each with the number of its first line."""
    lines = []
    open_line = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            open_line = None
            continue
        if stripped.startswith("+"):
            # A continuation after a comment or a blank line is refused, as the line it belongs to is unclear.
            if open_line is None:
                problems.append(f"{path}:{number}: continuation line does not follow the line it continues")
            else:
                open_line[1] += " " + stripped[1:]
            continue
        open_line = [number, stripped]
        lines.append(open_line)
    return lines


def parse_call(path, number, words, problems):
    where = f"{path}:{number}"
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    bad = [word for word in positional if not NAME.fullmatch(word)]
    if bad:
        problems.append(f"{where}: unparsable token {bad[0]!r}")
        return None
    if len(positional) < 2:
        problems.append(f"{where}: {words[0]} names no device or subckt")
        return None

    params = {}
    for word in words[len(positional):]:
        key, sign, value = word.partition("=")
        if not sign:
            problems.append(f"{where}: {word!r} follows the parameters")
            return None
        if not KEY.fullmatch(key):
            problems.append(f"{where}: unparsable parameter {word!r}")
            return None
        if not value:
            problems.append(f"{where}: parameter {key} has no value")
            return None
        if not NUMBER.fullmatch(value):
            problems.append(f"{where}: parameter {word} is not a plain number (no expression or unit suffix)")
            return None
        if key.lower() in params:
            problems.append(f"{where}: parameter {key} is given twice")
            return None
        params[key.lower()] = Decimal(value)
    return Call(path, number, positional[0], positional[1:-1], positional[-1], params)


def read(path, subckts, problems):
    """Adds the file's subckts to `subckts`, keyed by lower-case name."""
    if not path.is_file():
        problems.append(f"{path}: file not found")
        return
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{path}: not readable: {error}")
        return

    current = None
    instances = set()
    for number, line in logical_lines(path, text, problems):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if "$" in line or ";" in line:
            problems.append(f"{where}: inline comments ($ or ;) are not supported")
            continue

        # Control lines
        if head == ".subckt":
            if current is not None:
                problems.append(f"{where}: .subckt inside .subckt {current.name}, which has no .ends yet")
                continue
            names = words[1:]
            bad = [word for word in names if not NAME.fullmatch(word)]
            if not names or bad:
                problems.append(f"{where}: unparsable .subckt line" + (f", token {bad[0]!r}" if bad else ""))
                current = Subckt("?", path, number, [])
                instances = set()
                continue
            current = Subckt(names[0], path, number, names[1:])
            instances = set()
            key = current.name.lower()
            if key.startswith(KIT_PREFIX):
                problems.append(f"{where}: subckt {current.name} takes the name of a kit device")
            elif len({port.lower() for port in current.ports}) != len(current.ports):
                problems.append(f"{where}: subckt {current.name} names a port twice")
            elif key in subckts:
                problems.append(f"{where}: subckt {current.name} is already defined at {subckts[key].where}")
            else:
                subckts[key] = current
            continue
        if head == ".ends":
            if current is None:
                problems.append(f"{where}: .ends without .subckt")
            elif len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                problems.append(f"{where}: .ends does not match .subckt {current.name} at {current.where}")
            current = None
            continue
        if head.startswith("."):
            problems.append(f"{where}: control line {words[0]} is not supported")
            continue

        # Element lines
        if not head[0].isalpha():
            problems.append(f"{where}: unparsed line")
            continue
        if current is None:
            problems.append(f"{where}: element {words[0]} outside a .subckt")
            continue
        if head[0] != "x":
            problems.append(f"{where}: {words[0]} is an ideal or primitive element ({words[0][0].upper()} line),"
                            " only X lines on kit devices or subckts are allowed")
            continue
        call = parse_call(path, number, words, problems)
        if call is None:
            continue
        if call.name.lower() in instances:
            problems.append(f"{where}: instance {call.name} appears twice in subckt {current.name}")
            continue
        instances.add(call.name.lower())
        current.calls.append(call)
        if call.target.lower() in KIT:
            check_kit(call, KIT[call.target.lower()], problems, current.name)

    if current is not None:
        problems.append(f"{current.where}: .subckt {current.name} has no .ends")


# DEVICE RULES
def native_place(owner, name):
    """The (subckt, device) whose segment instance this is, XM9_3 being a segment of XM9."""
    match = re.fullmatch(r"(\w+?)_\d+", name)
    return owner.lower(), (match.group(1) if match else name).upper()


def check_kit(call, kit, problems, owner):
    device = call.target.lower()
    if device == NATIVE and native_place(owner, call.name) not in {(subckt, name.upper()) for subckt, name in NATIVE_PLACES}:
        allowed = ", ".join(f"{name} in {subckt}" for subckt, name in sorted(NATIVE_PLACES))
        problems.append(f"{call.where}: {call.name} in {owner} is a {NATIVE}, which is allowed only as {allowed}")
        return
    if len(call.nodes) != kit.ports:
        problems.append(f"{call.where}: {call.name} has {len(call.nodes)} nodes, {device} has {kit.ports} ports")
        return
    unknown = [key for key in call.params if key not in kit.required + kit.optional]
    missing = [key for key in kit.required if key not in call.params]
    if unknown:
        problems.append(f"{call.where}: {call.name} takes no parameter {unknown[0]} on {device}")
        return
    if missing:
        problems.append(f"{call.where}: {call.name} needs {missing[0].upper()}= on {device}")
        return
    for key, value in call.params.items():
        if key in WHOLE and (value != value.to_integral_value() or value < 1):
            problems.append(f"{call.where}: {call.name} {key}={value} must be a whole number of at least 1")
            return
        if value <= 0:
            problems.append(f"{call.where}: {call.name} {key.upper()}={value} must be positive")
            return
    if kit.transistor:
        least = NATIVE_L_MIN_UM if device == NATIVE else L_MIN_UM
        if call.params["l"] < least:
            problems.append(f"{call.where}: {call.name} L={call.params['l']} um is below {least} um")
            return
        call.segments = int(call.params.get("m", 1))


def check_subckt_calls(subckts, problems):
    for subckt in subckts.values():
        for call in subckt.calls:
            target = call.target.lower()
            if target in KIT:
                continue
            if target in subckts:
                ports = len(subckts[target].ports)
                if call.params:
                    problems.append(f"{call.where}: {call.name} passes parameters to subckt {call.target},"
                                    " which is not supported")
                elif len(call.nodes) != ports:
                    problems.append(f"{call.where}: {call.name} has {len(call.nodes)} nodes, subckt {call.target}"
                                    f" has {ports} ports")
            elif target.startswith(KIT_PREFIX):
                problems.append(f"{call.where}: {call.name} is another device ({call.target}), only"
                                f" {', '.join(KIT)} are allowed")
            else:
                problems.append(f"{call.where}: {call.name} calls {call.target}, which is not defined"
                                " and is not a kit device")


# HIERARCHY
def tally(subckt, subckts, active, memo, problems):
    """Transistor segments of each type below `subckt`, and the least L as (L, call, subckt)."""
    key = subckt.name.lower()
    if key in memo:
        return memo[key]
    active.add(key)
    counts = {NFET: 0, PFET: 0, NATIVE: 0}
    least = None
    for call in subckt.calls:
        target = call.target.lower()
        if call.segments:
            counts[target] += call.segments
            found = (call.params["l"], call, subckt)
        elif target in subckts and not call.params:
            if target in active:
                problems.append(f"{call.where}: {call.name} calls {call.target}, which is open above it"
                                " (recursive hierarchy)")
                continue
            below, found = tally(subckts[target], subckts, active, memo, problems)
            for device, count in below.items():
                counts[device] += count
        else:
            continue
        if found and (least is None or found[0] < least[0]):
            least = found
    active.discard(key)
    memo[key] = (counts, least)
    return memo[key]


def run(top, paths):
    problems = []
    subckts = {}
    for path in paths:
        read(path, subckts, problems)
    check_subckt_calls(subckts, problems)

    if top.lower() not in subckts:
        problems.append(f"subckt {top} is defined in none of {' '.join(map(str, paths))}")
        return problems, None
    counts, least = tally(subckts[top.lower()], subckts, set(), {}, problems)
    if problems:
        return problems, None
    if least is None:
        return [f"{subckts[top.lower()].where}: subckt {top} holds no transistor"], None
    length, call, owner = least
    native = f", {counts[NATIVE]} {NATIVE}" if counts[NATIVE] else ""
    summary = (f"{top} PASS: segments {counts[NFET]} {NFET}, {counts[PFET]} {PFET}{native}, least L "
               f"{length.normalize():f} um ({call.name} in {owner.name}, {call.where})")
    return problems, summary


def main(arguments):
    if len(arguments) < 2:
        print("usage: devices.py TOP FILE [FILE ...]", file=sys.stderr)
        return 2
    try:
        problems, summary = run(arguments[0], [Path(argument) for argument in arguments[1:]])
    except Exception as error:
        print(f"devices: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    if problems:
        for problem in problems:
            print(f"devices: {problem}", file=sys.stderr)
        count = len(problems)
        print(f"devices: {arguments[0]} FAIL: {count} problem{'' if count == 1 else 's'}", file=sys.stderr)
        return 1
    print(f"devices: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
