# Output balance of a dual-rail cell

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from umtuck.errors import spice_lines

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
DEVICES = ("x", "m")


class BalanceError(ValueError):
    pass


class Netlist(NamedTuple):
    path: Path
    ports: list
    capacitors: list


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


def read(path):
    """Ports of the one subcircuit of a flat extracted netlist, and its capacitors as (net, net, farads)."""
    if isinstance(path, Netlist):
        return path
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: netlist is missing")

    try:
        lines = spice_lines(path.read_text())
    except ValueError as error:
        raise BalanceError(f"{path}:{error.args[0]}: continuation with nothing to continue") from None

    # read capacitors and pass over devices
    found, ports, subcircuits = [], [], 0
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            ports = words[2:]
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
    return Netlist(path, ports, found)


def capacitors(path):
    """Every capacitor of a flat extracted netlist as (first net, second net, farads)."""
    return read(path).capacitors


def wire(found, net):
    """Capacitance from a net to every other net, in farads."""
    return sum(farads for first, second, farads in found if (first == net) != (second == net))


def coupling(found, net, other):
    """Capacitance between two nets, in farads."""
    return sum(farads for first, second, farads in found if {first, second} == {net, other} and net != other)


def mismatch(first, second):
    """Difference over the larger, in percent."""
    larger = max(first, second)
    if larger <= 0:
        raise BalanceError("both capacitances are zero")
    return abs(first - second) / larger * 100


def touched(found, path, *nets):
    present = {net for first, second, _ in found for net in (first, second)}
    for net in nets:
        if net not in present:
            raise BalanceError(f"{path}: no capacitor touches net {net}")


def pair(first, second):
    return {"output_ff": first * 1e15, "twin_ff": second * 1e15,
            "difference_af": abs(first - second) * 1e18, "mismatch_pct": mismatch(first, second)}


def balance(path, output="Y", twin="Y_N"):
    """Whole wire capacitance of an output and its twin, and their mismatch."""
    path, _, found = read(path)
    touched(found, path, output, twin)
    return pair(wire(found, output), wire(found, twin))


def clock_charge(path, output="Y", twin="Y_N", clock="PC"):
    """Wire capacitance that the clock charges when each output rises, and their mismatch.

    A capacitor between the clock and the rising output moves with the clock and
    takes no charge, while the one between the clock and the twin, held low, does.
    """
    path, _, found = read(path)
    touched(found, path, output, twin, clock)
    output_pc, twin_pc = coupling(found, output, clock), coupling(found, twin, clock)
    figures = pair(wire(found, output) - output_pc + twin_pc, wire(found, twin) - twin_pc + output_pc)
    figures.update(pc_output_ff=output_pc * 1e15, pc_twin_ff=twin_pc * 1e15)
    figures["notes"] = [f"no capacitor between {clock} and {net}, its coupling is 0"
                        for net, farads in ((output, output_pc), (twin, twin_pc)) if farads == 0]
    return figures


def input_pairs(ports, output="Y", clock="PC"):
    """Ports P whose complement rail P_N is also a port, outputs and clock aside."""
    names = set(ports)
    return [port for port in ports if f"{port}_N" in names and port not in (output, clock)]


def inputs(path, output="Y", clock="PC"):
    """Clock coupling of each input against its complement rail; the worst pair leads."""
    path, ports, found = read(path)
    touched(found, path, clock)
    pairs = input_pairs(ports, output, clock)
    if not pairs:
        raise BalanceError(f"{path}: no input pair P, P_N among the ports {' '.join(ports)}")

    # figure each pair, taking a pair with no clock coupling as balanced
    figures, notes = {}, []
    for port in pairs:
        rail = f"{port}_N"
        first, second = coupling(found, port, clock), coupling(found, rail, clock)
        if first == 0 and second == 0:
            notes.append(f"no capacitor between {clock} and {port} or {rail}, mismatch taken as 0")
            figures[port] = {"output_ff": 0.0, "twin_ff": 0.0, "difference_af": 0.0, "mismatch_pct": 0.0}
            continue
        notes += [f"no capacitor between {clock} and {net}, its coupling is 0"
                  for net, farads in ((port, first), (rail, second)) if farads == 0]
        figures[port] = pair(first, second)

    # pick the worst ratio and the largest difference, which may be two pairs
    worst = max(pairs, key=lambda port: figures[port]["mismatch_pct"])
    largest = max(pairs, key=lambda port: figures[port]["difference_af"])
    return {"pairs": figures, "worst": worst, "mismatch_pct": figures[worst]["mismatch_pct"],
            "largest": largest, "difference_af": figures[largest]["difference_af"], "notes": notes}


def input_load(path, cases, output="Y", clock="PC"):
    """Pin capacitance of each input rail against its complement rail, with the wire beside it; the worst
    pair leads.

    cases maps each true rail P to a list of (label, C(P), C(P_N)) in farads,
    one for each vector of the other inputs. A rail's pin capacitance is its
    mean over the cases, as the Liberty gives it, and the worst single case
    is given beside it."""
    path, ports, found = read(path)
    pairs = input_pairs(ports, output, clock)
    if not pairs:
        raise BalanceError(f"{path}: no input pair P, P_N among the ports {' '.join(ports)}")

    # figure each pair from its means, with its worst case and its wire beside them
    figures = {}
    for port in pairs:
        rail = f"{port}_N"
        each = cases.get(port)
        if not each:
            raise BalanceError(f"{path}: input pair {port}, {rail} has no pin capacitance")
        for label, first, second in each:
            for net, value in ((port, first), (rail, second)):
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or \
                        value <= 0:
                    raise BalanceError(f"{path}: input {net} at {label or 'its only case'} has no pin capacitance, "
                                       f"or one that is not above 0: {value!r}")
        figures[port] = pair(sum(item[1] for item in each) / len(each), sum(item[2] for item in each) / len(each))
        label, worst = max(((label, pair(first, second)) for label, first, second in each),
                           key=lambda item: item[1]["mismatch_pct"])
        wires = wire(found, port), wire(found, rail)
        figures[port].update(case=label, case_output_ff=worst["output_ff"], case_twin_ff=worst["twin_ff"],
                             case_mismatch_pct=worst["mismatch_pct"], wire_output_ff=wires[0] * 1e15,
                             wire_twin_ff=wires[1] * 1e15, wire_difference_af=abs(wires[0] - wires[1]) * 1e18)

    # pick the worst ratio and the largest difference, which may be two pairs
    worst = max(pairs, key=lambda port: figures[port]["mismatch_pct"])
    largest = max(pairs, key=lambda port: figures[port]["difference_af"])
    return {"pairs": figures, "worst": worst, "mismatch_pct": figures[worst]["mismatch_pct"],
            "largest": largest, "difference_af": figures[largest]["difference_af"]}


def load_lines(figures):
    """Lines of name = value for the input-load figure."""
    lines = []
    for port, each in figures["pairs"].items():
        lines += [f"load_{port}_ff = {each['output_ff']:.4f}", f"load_{port}_N_ff = {each['twin_ff']:.4f}",
                  f"load_{port}_wire_ff = {each['wire_output_ff']:.4f}",
                  f"load_{port}_N_wire_ff = {each['wire_twin_ff']:.4f}",
                  f"load_{port}_wire_difference_af = {each['wire_difference_af']:.1f}",
                  f"load_{port}_difference_af = {each['difference_af']:.1f}",
                  f"load_{port}_mismatch_pct = {each['mismatch_pct']:.2f}",
                  f"worst case of {port}: {each['case'] or 'its only vector'}, {each['case_output_ff']:.4f} against "
                  f"{each['case_twin_ff']:.4f} fF",
                  f"load_{port}_case_mismatch_pct = {each['case_mismatch_pct']:.2f}"]
    lines += [f"worst input load by ratio: {figures['worst']}, by difference: {figures['largest']}",
              f"load_difference_af = {figures['difference_af']:.1f}",
              f"load_mismatch_pct = {figures['mismatch_pct']:.2f}"]
    return lines


def report(path, output, twin, clock):
    """Lines of name = value for the three figures, and notes."""
    netlist = read(path)
    lines = []
    figures = balance(netlist, output, twin)
    lines += [f"wire_output_ff = {figures['output_ff']:.4f}", f"wire_twin_ff = {figures['twin_ff']:.4f}",
              f"wire_difference_af = {figures['difference_af']:.1f}",
              f"wire_mismatch_pct = {figures['mismatch_pct']:.2f}"]

    figures = clock_charge(netlist, output, twin, clock)
    lines += [f"note: {note}" for note in figures["notes"]]
    lines += [f"pc_output_ff = {figures['pc_output_ff']:.4f}", f"pc_twin_ff = {figures['pc_twin_ff']:.4f}",
              f"clock_output_ff = {figures['output_ff']:.4f}", f"clock_twin_ff = {figures['twin_ff']:.4f}",
              f"clock_difference_af = {figures['difference_af']:.1f}",
              f"clock_mismatch_pct = {figures['mismatch_pct']:.2f}"]

    figures = inputs(netlist, output, clock)
    lines += [f"note: {note}" for note in figures["notes"]]
    for port, each in figures["pairs"].items():
        lines += [f"input_{port}_pc_ff = {each['output_ff']:.4f}", f"input_{port}_N_pc_ff = {each['twin_ff']:.4f}",
                  f"input_{port}_difference_af = {each['difference_af']:.1f}",
                  f"input_{port}_mismatch_pct = {each['mismatch_pct']:.2f}"]
    lines += [f"worst input pair by ratio: {figures['worst']}, by difference: {figures['largest']}",
              f"inputs_difference_af = {figures['difference_af']:.1f}",
              f"inputs_mismatch_pct = {figures['mismatch_pct']:.2f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance balance of a dual-rail cell's outputs and inputs.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--twin", default="Y_N")
    parser.add_argument("--clock", default="PC")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("balance: error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    print(f"balance: reading {args.netlist}")
    try:
        lines = report(args.netlist, args.output, args.twin, args.clock)
    except BalanceError as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
