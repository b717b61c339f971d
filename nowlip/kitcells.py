"""The kit's standard cells from their extracted layouts in a cells' netlist.

Sign-off's cells' netlist holds each kit cell's plain netlist, with no junction areas and no
wiring. `make extract` has sign-off extract every kit cell that the circuits use from the kit's
own cell layout into build/extracted/CELL.spice. `extracted_kit_cells` writes a copy of the
cells' netlist with each kit cell's subcircuit taken from there, and fails on a kit cell that has
no extracted netlist or whose ports differ.

A wide cell is laid as parallel fingers (inv_16 has 32). Fingers with the same gate, body, model,
size and drain and source nets with their junctions are written as one kit device with m and mult
set to their count: m carries their current, and the kit scales its mismatch draw by
1/sqrt(W*L*mult), the spread of the sum of that many fingers, while its width terms still see one
finger. A finger laid the other way round (drain and source swapped) is the same device.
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


def _merged_fingers(block):
    """The subcircuit with its identical parallel fingers as one device with m and mult."""
    lines = block.splitlines()
    kept, counts, keys = [], {}, {}
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word) if len(words) > 6 else {}
        is_fet = (words and words[0][:1] in "Xx" and len(words) > 6 and "fet" in words[5].lower()
                  and all("=" in word for word in words[6:]) and not {"m", "mult"} & {key.lower() for key in params})
        if not is_fet:
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        lower = {key.lower(): value for key, value in params.items()}
        ends = frozenset([(drain, lower.get("ad"), lower.get("pd")), (source, lower.get("as"), lower.get("ps"))])
        key = (model, gate, body, lower.get("w"), lower.get("l"), lower.get("nf", "1"), ends)
        if key in counts:
            counts[key] += 1
            continue
        counts[key] = 1
        keys[len(kept)] = key
        kept.append(line)
    for index, key in keys.items():
        if counts[key] > 1:
            kept[index] = f"{kept[index]} m={counts[key]} mult={counts[key]}"
    return "\n".join(kept) + ("\n" if block.endswith("\n") else "")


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
            block = _merged_fingers(block)
            replaced[name.lower()] = block if block.endswith("\n") else block + "\n"
        return replaced[name.lower()]

    written = SUBCIRCUIT.sub(extracted, text)
    Path(out).write_text(written)
    return sorted(replaced)
