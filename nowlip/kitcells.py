"""The kit's standard cells from their extracted layouts in a cells' netlist.

Sign-off's cells' netlist holds each kit cell's plain netlist, with no junction areas and no
wiring. `make extract` has sign-off extract every kit cell that the circuits use from the kit's
own cell layout into build/extracted/CELL.spice. `extracted_kit_cells` writes a copy of the
cells' netlist with each kit cell's subcircuit taken from there, and fails on a kit cell that has
no extracted netlist or whose ports differ.
"""

import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class KitCellError(Exception):
    pass


def _ports(block):
    return block.splitlines()[0].split()[2:]


def _subcircuits(text):
    return {match.group(1).lower(): match.group(0) for match in SUBCIRCUIT.finditer(text)}


def extracted_kit_cells(netlist, extracted_dir, out):
    """Write to out the netlist with every kit cell's subcircuit from extracted_dir; return the cells replaced."""
    text = Path(netlist).read_text()
    replaced = {}

    def extracted(match):
        name = match.group(1)
        if not name.lower().startswith(KIT_PREFIX):
            return match.group(0)
        if name.lower() not in replaced:
            path = Path(extracted_dir) / f"{name}.spice"
            if not path.is_file():
                raise KitCellError(f"{path} is missing; run make extract")
            blocks = _subcircuits(path.read_text())
            if name.lower() not in blocks:
                raise KitCellError(f"{path} holds no subcircuit {name}")
            block = blocks[name.lower()]
            if [port.lower() for port in _ports(block)] != [port.lower() for port in _ports(match.group(0))]:
                raise KitCellError(f"{name}: the extracted ports {_ports(block)} differ from the plain netlist's {_ports(match.group(0))}")
            replaced[name.lower()] = block if block.endswith("\n") else block + "\n"
        return replaced[name.lower()]

    written = SUBCIRCUIT.sub(extracted, text)
    Path(out).write_text(written)
    return sorted(replaced)
