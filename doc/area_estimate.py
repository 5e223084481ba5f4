# ---------------------------------------------------------------------------
# area_estimate.py  macro area estimate from the drawn column
# ---------------------------------------------------------------------------
"""Estimates the macro's area from its netlists. The drawn column's area,
divided by the drawn area of its own transistors, gives a packing factor,
which is applied to the transistors of every block that is not drawn.
Resistors, MIM capacitors and bipolars are laid as arrays of their own and
are taken at their drawn area with spacing, without the factor.

Usage: python3 doc/area_estimate.py [COLUMN_WIDTH_UM COLUMN_HEIGHT_UM]

The drawn column's size defaults to the one that signoff reports for the
layout. A device's drawn area is its channel with a contact pitch of
diffusion on each side for a MOS, W x L for a resistor and the plate with
a 1 um border for a MIM capacitor, the strip with its heads and poly
spacing for a resistor, and the kit's fixed cell for a pnp.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

COLUMN_SIZE_UM = (22.15, 97.36)
GROUP_WIDTH_UM = 22.84
GROUPS = 4
DIFFUSION_UM = 0.58
MIM_BORDER_UM = 1.0
RESISTOR_SPACE_UM = 1.4
RESISTOR_HEADS_UM = 2.0
# the kit's fixed pnp cell of a 0.68 um emitter, 3.98 um square in its layout
PNP_UM2 = 3.98 * 3.98

PERIPHERY = {"gamet_row_decoder": 1, "gamet_vpp": 1, "gamet_reference": 1,
             "gamet_write_driver": 16, "gamet_clock_gate": 1}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation without a line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(texts):
    """Name to (defaults, body lines) of every .subckt in the texts."""
    subcircuits = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = words[1]
                subcircuits[current] = (defaults, [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                subcircuits[current][1].append(line)
    return subcircuits


def value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from error


def device_area(kind, parameters):
    """Drawn area of one device, and whether it is a transistor."""
    if "pnp_05v5_W0p68L0p68" in kind:
        return PNP_UM2, False
    width, length = parameters.get("w"), parameters.get("l")
    if width is None or length is None:
        raise NetlistError(f"{kind} without w and l")
    if "cap_mim" in kind:
        return (width + 2 * MIM_BORDER_UM) * (length + 2 * MIM_BORDER_UM), False
    if "res_" in kind:
        return (width + RESISTOR_SPACE_UM) * (length + RESISTOR_HEADS_UM), False
    if "fet" in kind:
        return width * (length + 2 * DIFFUSION_UM), True
    raise NetlistError(f"unknown device {kind}")


def drawn_area(name, subcircuits, scope=None):
    """Drawn transistor and passive areas of one instance of a subcircuit."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    defaults, body = subcircuits[name]
    local = {key: value(text, {}) for key, text in defaults.items()}
    local.update(scope or {})
    transistors = passives = 0.0
    for line in body:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): text for key, text in
                      (word.split("=", 1) for word in words[1:] if "=" in word)}
        kind = positional[-1]
        evaluated = {key: value(text, local) for key, text in parameters.items()}
        if kind.startswith("sky130_fd_pr__"):
            area, transistor = device_area(kind, evaluated)
            if transistor:
                transistors += area
            else:
                passives += area
        else:
            inner = drawn_area(kind, subcircuits, evaluated)
            transistors += inner[0]
            passives += inner[1]
    return transistors, passives


def estimate(column_size):
    subcircuits = parse_subcircuits(path.read_text() for path in sorted(CELLS.glob("*.spice")))
    column_transistors, column_passives = drawn_area("gamet_column", subcircuits)
    if column_passives or not column_transistors:
        raise NetlistError("the drawn column must hold transistors alone")
    factor = column_size[0] * column_size[1] / column_transistors
    array_area = GROUPS * GROUP_WIDTH_UM * column_size[1]
    blocks = {}
    for name, count in PERIPHERY.items():
        transistors, passives = drawn_area(name, subcircuits)
        blocks[name] = count * (transistors * factor + passives)
    return factor, array_area, blocks


def main(argv):
    if len(argv) not in (1, 3):
        print(__doc__, file=sys.stderr)
        return 2
    column_size = COLUMN_SIZE_UM if len(argv) == 1 else (float(argv[1]), float(argv[2]))
    try:
        factor, array_area, blocks = estimate(column_size)
    except NetlistError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(f"packing_factor = {factor:.2f}")
    print(f"array_and_sense_um2 = {array_area:.0f}")
    for name, area in blocks.items():
        print(f"{name}_um2 = {area:.0f}")
    print(f"macro_um2 = {array_area + sum(blocks.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
