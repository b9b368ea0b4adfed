# Output balance of a dual-rail cell

import argparse
import os
import re
import sys
from pathlib import Path

from umtuck.errors import spice_lines

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
DEVICES = ("x", "m")


class BalanceError(ValueError):
    pass


def value_of(text):
    """A SPICE capacitance in farads, with an optional scale and unit."""
    match = VALUE.match(text)
    if not match:
        raise BalanceError(f"value {text!r} is not a number")
    suffix = match.group(2).lower()
    scale, unit = suffix[:1], suffix[1:]
    if scale not in SCALES or unit not in ("", "f"):
        raise BalanceError(f"value {text!r} has an unknown scale")
    return float(match.group(1)) * SCALES[scale]


def capacitors(path):
    """Every capacitor of a flat extracted netlist as (first net, second net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: netlist is missing")

    try:
        lines = spice_lines(path.read_text())
    except ValueError as error:
        raise BalanceError(f"{path}:{error.args[0]}: continuation with nothing to continue") from None

    # read capacitors and pass over devices
    found, subcircuits = [], 0
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head in (".ends", ".end"):
            continue
        elif head[0] in DEVICES:
            continue
        elif head[0] == "c":
            if len(words) < 4:
                raise BalanceError(f"{path}:{number}: capacitor line needs two nets and a value: {text}")
            try:
                farads = value_of(words[3])
            except BalanceError as error:
                raise BalanceError(f"{path}:{number}: {error}") from None
            if farads < 0:
                raise BalanceError(f"{path}:{number}: negative capacitance {words[3]}")
            found.append((words[1], words[2], farads))
        else:
            raise BalanceError(f"{path}:{number}: line not understood here: {text}")
    if subcircuits != 1:
        raise BalanceError(f"{path}: expected one subcircuit, found {subcircuits}")
    return found


def wire(found, net):
    """Capacitance from a net to every other net, in farads."""
    return sum(farads for first, second, farads in found if (first == net) != (second == net))


def mismatch(first, second):
    """Difference over the larger, in percent."""
    larger = max(first, second)
    if larger <= 0:
        raise BalanceError("both capacitances are zero")
    return abs(first - second) / larger * 100


def balance(path, output="Y", twin="Y_N"):
    """Whole wire capacitance of an output and its twin, and their mismatch."""
    found = capacitors(path)
    nets = {net for first, second, _ in found for net in (first, second)}
    for net in (output, twin):
        if net not in nets:
            raise BalanceError(f"{path}: no capacitor touches net {net}")
    first, second = wire(found, output), wire(found, twin)
    return {"output_ff": first * 1e15, "twin_ff": second * 1e15,
            "difference_af": abs(first - second) * 1e18, "mismatch_pct": mismatch(first, second)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire capacitance balance of a dual-rail cell's outputs.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--twin", default="Y_N")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("balance: error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    print(f"balance: reading {args.netlist}")
    try:
        figures = balance(args.netlist, args.output, args.twin)
    except BalanceError as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 2
    print(f"wire_output_ff = {figures['output_ff']:.4f}")
    print(f"wire_twin_ff = {figures['twin_ff']:.4f}")
    print(f"wire_difference_af = {figures['difference_af']:.1f}")
    print(f"wire_mismatch_pct = {figures['mismatch_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
