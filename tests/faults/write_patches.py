#!/usr/bin/env python3
"""Writes both op amps' fault patches in tests/faults from the sources as they stand.

python3 tests/faults/write_patches.py [--check]

Each fault is a list of text edits on project files. An edit that no longer finds its text
fails, so a patch is never written against a source that has moved. With --check nothing
is written, and the run fails if a committed patch differs from the one the sources give.
"""
import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"


class Failure(Exception):
    pass


# EDITS
def replace(text, old, new, count=1, where=""):
    found = text.count(old)
    if found < count:
        raise Failure(f"{where}: '{old.strip()[:60]}' found {found} times, wanted {count}")
    return text.replace(old, new, count)


def cell_block(text, name, where):
    """Start and end of the [[cell]] table whose name is `name`."""
    match = re.search(rf'\[\[cell\]\]\nname = "{re.escape(name)}"\n', text)
    if not match:
        raise Failure(f"{where}: no cell {name}")
    following = text.find("\n[[", match.end())
    return match.start(), len(text) if following < 0 else following + 1


def in_cell(text, name, old, new, where):
    start, end = cell_block(text, name, where)
    return text[:start] + replace(text[start:end], old, new, 1, f"{where}: cell {name}") + text[end:]


def without_cell(text, name, where):
    start, end = cell_block(text, name, where)
    return text[:start] + text[end:]


def without_lines(text, pattern, at_least, where):
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not re.search(pattern, line)]
    if len(lines) - len(kept) < at_least:
        raise Failure(f"{where}: {pattern} matched {len(lines) - len(kept)} lines, wanted {at_least}")
    return "".join(kept)


def without_terminals(text, terminals, where):
    for terminal in terminals:
        text = replace(text, f'"{terminal}", ', "", 1, where) if f'"{terminal}", ' in text else replace(text, f', "{terminal}"', "", 1, where)
    return text


def without_table(text, header, key_line, where):
    """Drops the [[header]] table whose body holds key_line."""
    block = f"[[{header}]]\n{key_line}\n"
    start = text.find(block)
    if start < 0:
        raise Failure(f"{where}: no [[{header}]] with {key_line}")
    end = text.find("\n\n", start)
    return text[:start] + text[end + 2:]


# FAULTS
def cc_halved(files):
    files["schematic/opamp.spice"] = without_lines(files["schematic/opamp.spice"], r"^XCc_[34] ", 2, "schematic/opamp.spice")
    files["cells/opamp.toml"] = in_cell(files["cells/opamp.toml"], "cc", "columns = 2\n", "columns = 1\n", "cells/opamp.toml")


def input_pair_lmin(files):
    text = files["schematic/opamp.spice"]
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if re.match(r"XM[12]_\d+ ", line):
            lines[index] = replace(line, " L=1.2 ", " L=0.15 ", 1, "schematic/opamp.spice")
    if sum(1 for line in lines if " L=0.15 " in line) != 32:
        raise Failure("schematic/opamp.spice: M1 and M2 do not hold 32 segments at L=1.2")
    files["schematic/opamp.spice"] = "".join(lines)
    files["cells/opamp.toml"] = in_cell(files["cells/opamp.toml"], "input_pair", "l = 1.2\n", "l = 0.15\n", "cells/opamp.toml")


def cd_cc_halved(files):
    path = "schematic/opamp_cd.spice"
    files[path] = without_lines(files[path], r"^XCc_[34] ", 2, path)


def cd_input_pair_lmin(files):
    path = "schematic/opamp_cd.spice"
    lines = files[path].splitlines(keepends=True)
    for index, line in enumerate(lines):
        if re.match(r"XM[12]_\d+ ", line):
            lines[index] = replace(line, " L=2 ", " L=0.15 ", 1, path)
    if sum(1 for line in lines if " L=0.15 " in line) != 24:
        raise Failure(f"{path}: M1 and M2 do not hold 24 segments at L=2")
    files[path] = "".join(lines)


def cd_cc_to_out(files):
    path = "schematic/opamp_cd.spice"
    text = files[path]
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith("XCc_"):
            lines[index] = replace(line, " Z N3 ", " Z OUT ", 1, path)
    if sum(1 for line in lines if line.startswith("XCc_") and " Z OUT " in line) != 4:
        raise Failure(f"{path}: Cc does not hold 4 plates from Z to N3")
    files[path] = "".join(lines)


STARTUP = ["XMB13", "XMB14", "XMB15", "XMB16"]


def startup_removed(files):
    text = files["schematic/opamp_bias.spice"]
    text = without_lines(text, r"^\* (START-UP|With the loop off VN is low|sinks more than the long MB13)", 3, "schematic/opamp_bias.spice")
    files["schematic/opamp_bias.spice"] = without_lines(text, r"^XMB1[3-6] ", 4, "schematic/opamp_bias.spice")
    for path, prefix in [("cells/opamp.toml", "XB/"), ("cells/opamp_bias.toml", "")]:
        text = files[path]
        for name in ["mb13", "mb14", "mb15", "mb16"]:
            text = without_cell(text, name, path)
        terminals = [f"{prefix}{device}.{terminal}" for device, terminal in
                     [("XMB13", "S"), ("XMB15", "S"), ("XMB16", "S"), ("XMB15", "G"), ("XMB13", "G"), ("XMB14", "G"), ("XMB16", "D")]]
        text = without_terminals(text, terminals, path)
        text = without_lines(text, rf'^"?{re.escape(prefix)}XS?"? = ', 2, path)
        text = without_table(text, "riser", f'net = "{prefix}X"', path)
        files[path] = text


GUARD = """    guard(group, &frame, &gaps, &placement.placed)?;
"""


def segment_off_centroid(files):
    files["src/compiler.rs"] = replace(files["src/compiler.rs"], GUARD, """    // Test bug: the centroid guard's verdict is ignored
    let _ = guard(group, &frame, &gaps, &placement.placed);
""", 1, "src/compiler.rs")
    files["cells/opamp.toml"] = in_cell(files["cells/opamp.toml"], "input_pair", '  "DABBAABBAD",\n', '  "DBABAABBAD",\n', "cells/opamp.toml")


HEADERS = {
    "cc_halved": """Deliberate test bug: Cc keeps two of its four MIM plates, in the schematic and in the
block's layout, so the compensation capacitor is halved. signoff applies this patch to a
copy of the project, never to schematic/ or cells/.
""",
    "input_pair_lmin": """Deliberate test bug: the input pair M1 and M2 is drawn at L = 0.15 um, the kit's least
length, in place of 1.2 um, in the schematic and in the block's layout. signoff applies this
patch to a copy of the project, never to schematic/ or cells/.
""",
    "startup_removed": """Deliberate test bug: the bias generator loses its start-up branch (MB13 to MB16) in the
schematic and in both blocks' layouts, so nothing pulls the loop out of its zero-current
state. signoff applies this patch to a copy of the project, never to schematic/ or cells/.
""",
    "segment_off_centroid": """Deliberate test bug: one M1 segment of the input pair changes places with the M2 segment
beside it, and the compiler ignores its centroid guard, so the block is built with M1's
centroid off M2's. signoff applies this patch to a copy of the project, never to src/ or
cells/.
""",
    "opamp_cd/cc_halved": """Deliberate test bug: Cc of opamp_cd keeps two of its four MIM plates in the schematic, so
the compensation capacitor is halved. signoff applies this patch to a copy of the project,
never to schematic/.
""",
    "opamp_cd/input_pair_lmin": """Deliberate test bug: opamp_cd's input pair M1 and M2 is drawn at L = 0.15 um, the kit's
least length, in place of 2 um, in the schematic. signoff applies this patch to a copy of the
project, never to schematic/.
""",
    "opamp_cd/cc_to_out": """Deliberate test bug: opamp_cd's Cc returns to OUT, past the follower, in place of M9's
gate, in the schematic. signoff applies this patch to a copy of the project, never to
schematic/.
""",
}
FAULT_EDITS = {
    "cc_halved": (cc_halved, ["schematic/opamp.spice", "cells/opamp.toml"]),
    "input_pair_lmin": (input_pair_lmin, ["schematic/opamp.spice", "cells/opamp.toml"]),
    "startup_removed": (startup_removed, ["schematic/opamp_bias.spice", "cells/opamp.toml", "cells/opamp_bias.toml"]),
    "segment_off_centroid": (segment_off_centroid, ["src/compiler.rs", "cells/opamp.toml"]),
    "opamp_cd/cc_halved": (cd_cc_halved, ["schematic/opamp_cd.spice"]),
    "opamp_cd/input_pair_lmin": (cd_input_pair_lmin, ["schematic/opamp_cd.spice"]),
    "opamp_cd/cc_to_out": (cd_cc_to_out, ["schematic/opamp_cd.spice"]),
}


def patch_text(name, root=ROOT):
    edit, paths = FAULT_EDITS[name]
    before = {path: (root / path).read_text() for path in paths}
    after = dict(before)
    edit(after)
    text = HEADERS[name] + "\n"
    for path in paths:
        if before[path] == after[path]:
            raise Failure(f"{name}: {path} is unchanged")
        text += "".join(difflib.unified_diff(before[path].splitlines(keepends=True), after[path].splitlines(keepends=True),
                                             fromfile=f"a/{path}", tofile=f"b/{path}", n=3))
    return text


def main(arguments):
    parser = argparse.ArgumentParser(prog="write_patches.py")
    parser.add_argument("--check", action="store_true", help="fail where a committed patch differs, and write nothing")
    options = parser.parse_args(arguments)
    stale = []
    try:
        for name in FAULT_EDITS:
            text = patch_text(name)
            path = FAULTS / f"{name}.patch"
            if options.check:
                if not path.is_file() or path.read_text() != text:
                    stale.append(name)
            else:
                path.parent.mkdir(exist_ok=True)
                path.write_text(text)
                print(f"wrote {path.relative_to(ROOT)}")
    except Failure as error:
        print(f"write_patches: {error}", file=sys.stderr)
        return 2
    if stale:
        print(f"write_patches: stale patches: {', '.join(stale)}; run python3 tests/faults/write_patches.py", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
