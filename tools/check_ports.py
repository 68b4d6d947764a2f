"""Check that each netlisted leaf cell has the port order that doc/blocks.md fixes.

The levels above the leaf cells are hand-written SPICE that connects by position, so a port
moved in a schematic would silently rewire the modulator. Usage: check_ports.py CELL [CELL ...]
(reads build/xschem/CELL.spice). Exits non-zero on any difference or missing file.
"""
import re
import sys
from pathlib import Path


def documented_ports(doc_text):
    """Ports of the leaf-cell table: rows '| cell | p1 p2 ... | ...' under '## Leaf cells'."""
    ports = {}
    section = doc_text.split("## Leaf cells", 1)
    if len(section) < 2:
        raise ValueError("doc/blocks.md has no '## Leaf cells' section")
    body = section[1].split("\n## ", 1)[0]
    for line in body.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) < 3 or cols[0] in ("cell", "") or set(cols[0]) <= set("-"):
            continue
        if cols[1] == "as ota1":
            cols[1] = " ".join(ports["ota1"])
        ports[cols[0]] = cols[1].split()
    return ports


def netlist_ports(text, cell):
    """Ports on the '.subckt CELL ...' line (with '+' continuations), parameters dropped."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            words = words[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            return [w for w in words if "=" not in w]
    raise ValueError(f"no .subckt {cell} line")


def main(cells):
    doc = documented_ports(Path("doc/blocks.md").read_text())
    bad = 0
    for cell in cells:
        path = Path("build/xschem") / f"{cell}.spice"
        if cell not in doc:
            print(f"error: {cell} is not in the leaf-cell table of doc/blocks.md")
            bad += 1
            continue
        if not path.is_file():
            print(f"error: {path} is missing")
            bad += 1
            continue
        got = netlist_ports(path.read_text(), cell)
        if got != doc[cell]:
            print(f"error: {cell} ports {' '.join(got)}; doc/blocks.md fixes {' '.join(doc[cell])}")
            bad += 1
    if bad:
        sys.exit(1)
    print(f"ports of {len(cells)} cells agree with doc/blocks.md")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: check_ports.py CELL [CELL ...]")
    main(sys.argv[1:])
