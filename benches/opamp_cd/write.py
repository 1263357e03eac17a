#!/usr/bin/env python3
"""Writes the benches of benches/opamp_cd from those of benches/opamp, with opamp_cd in place of opamp and
its wiring estimate after the load.

python3 benches/opamp_cd/write.py [FOLDER]
"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE.parent / "opamp"
BENCHES = ["ac", "dc", "offset", "startup", "slow_ramp", "brownout"]
INSTANCE = re.compile(r"^(X1 vdd 0 inp \w+ out) opamp$", re.M)
LOAD = "Cload out 0 {cload}\n"
WIRING = """
* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp
"""


class Failure(Exception):
    pass


def bench(text, name):
    """One deck: the same title with opamp_cd named, and the one amplifier instance changed."""
    title, _, rest = text.partition("\n")
    if not title.startswith("* op amp "):
        raise Failure(f"benches/opamp/{name}.sp: the title line does not begin '* op amp '")
    rest, count = INSTANCE.subn(r"\1 opamp_cd", rest)
    if count != 1:
        raise Failure(f"benches/opamp/{name}.sp: {count} amplifier instances 'X1 vdd 0 inp ... out opamp', not one")
    if re.search(r"\bopamp\b", rest):
        raise Failure(f"benches/opamp/{name}.sp names opamp outside its instance line")
    if rest.count(LOAD) != 1:
        raise Failure(f"benches/opamp/{name}.sp has no single '{LOAD.strip()}' line")
    rest = rest.replace(LOAD, LOAD + WIRING, 1)
    title = "* opamp_cd " + title.removeprefix("* op amp ")
    return f"{title}\n* written by benches/opamp_cd/write.py from benches/opamp/{name}.sp\n{rest}"


def main(arguments):
    folder = Path(arguments[0]) if arguments else HERE
    try:
        decks = {name: bench((SOURCE / f"{name}.sp").read_text(), name) for name in BENCHES}
    except (OSError, Failure) as error:
        print(f"benches/opamp_cd/write.py: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
