#!/usr/bin/env python3
"""Writes kit standard cells from the PDK's SPICE netlist in the form that ngspice's OSDI FinFET models take."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"


def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def converted(body):
    """OSDI devices must be named N..., and the kit's W is only the fin count again."""
    lines = []
    for line in body.replace("\n+", " ").split("\n"):
        line = re.sub(r"\s\$[XY]=\S+", "", line).rstrip()
        if not line or line.startswith("*"):
            continue
        if line[0] in "Mm":
            line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def cells(names, netlist=KIT_NETLIST):
    if not netlist.is_file():
        raise SystemExit(f"kitcells: no kit netlist at {netlist}")
    known = subcircuits(netlist.read_text(errors="replace"))
    wanted, done = [name.lower() for name in names], []
    while wanted:
        name = wanted.pop(0)
        if name in done:
            continue
        if name not in known:
            raise SystemExit(f"kitcells: the kit netlist has no subcircuit {name}")
        done.append(name)
        wanted += [line.split()[-1].lower() for line in known[name].replace("\n+", " ").split("\n") if line[:1] in ("x", "X")]
    return "\n\n".join(converted(known[name]) for name in reversed(done)) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    Path(args.output).write_text(f"* kit cells {' '.join(args.names)}, written by bench/kitcells.py\n" + cells(args.names))


if __name__ == "__main__":
    sys.exit(main())
