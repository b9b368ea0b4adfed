# Input load of a dual-rail cell

import argparse
import os
import sys
from pathlib import Path

from umtuck.electrical import balance, characterise, data_change, logic, ngspice
from umtuck.errors import InputError

# the block's PC transition, 0.6 of its 25 ns phase
TRANSITION_NS = 15.0


class InputLoadError(RuntimeError):
    pass


def measure(cell, netlist, corner, folder, header=None, transition_ns=TRANSITION_NS, body=data_change.BODY):
    """Each input rail's charge over swing at every vector that raises it, by the characteriser's own points,
    as balance cases: for each true rail, (the other inputs, C(P), C(P_N)) in farads."""
    if not cell.dual_rail:
        raise InputLoadError(f"{cell.name} is not a dual-rail cell")
    deck = characterise.Deck(cell, netlist, corner, header=header, body=body)
    entries = characterise.input_capacitance(deck, cell, transition_ns)
    found = deck.run(folder)
    states, _ = characterise.capacitances_of(entries, found, cell.inputs, corner.vdd)
    return cases(cell, states)


def cases(cell, states):
    """Pair each true rail's load at a vector with its complement rail's at the same vector with that pair
    flipped; a rail's load at a vector is the mean of its rise and its fall."""
    loads = {}
    for state in states:
        key = (state["port"], tuple(sorted(state["vector"].items())), state["edge"])
        if key in loads:
            raise InputLoadError(f"{cell.name}: {state['port']} has two {state['edge']}s at {state['vector']}")
        loads[key] = state["pf"] * 1e-12

    def load(port, vector):
        edges = [loads.get((port, tuple(sorted(vector.items())), edge)) for edge in ("rise", "fall")]
        if None in edges:
            raise InputLoadError(f"{cell.name}: {port} lacks its rise or fall at {vector}")
        return sum(edges) / 2

    found = {}
    for rail in cell.rails:
        found[rail] = []
        for vector in logic.vectors(cell):
            if not vector[rail]:
                continue
            label = " ".join(f"{port}={level}" for port, level in vector.items() if port != rail)
            found[rail].append((label, load(rail, vector), load(f"{rail}_N", dict(vector, **{rail: 0}))))
    return found


def corner_of(name, vdd_text=None):
    """A corner of the locked limits, held to the supply that the caller states."""
    found = ngspice.corners()
    if name not in found:
        raise InputLoadError(f"no corner {name!r} in the locked limits (known: {', '.join(found)})")
    corner = found[name]
    if vdd_text is not None:
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise InputLoadError(f"supply {vdd_text!r} is not a number") from None
        if abs(vdd - corner.vdd) > 1e-9:
            raise InputLoadError(f"corner {name} has {corner.vdd:g} V in the locked limits, not {vdd:g} V")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin capacitance of each input rail of a dual-rail cell "
                                                 "against its complement rail.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file of model lines, .temp and vdd (default: $SIGNOFF_HEADER, else the driver's)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the locked limits (default: $SIGNOFF_CORNER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--transition", type=float, default=TRANSITION_NS, help="input transition in ns")
    args = parser.parse_args(argv)

    # check the inputs
    for value, what in ((args.netlist, "netlist (SIGNOFF_NETLIST)"), (args.dir, "run folder (SIGNOFF_DIR)"),
                        (args.corner, "corner (SIGNOFF_CORNER)")):
        if not value:
            print(f"input load: error: no {what} given", file=sys.stderr)
            return 2
    try:
        corner = corner_of(args.corner, os.environ.get("SIGNOFF_VDD"))
        header = None
        if args.header:
            header_path = Path(args.header)
            if not header_path.is_file():
                raise InputLoadError(f"{header_path}: header is missing")
            header = header_path.read_text()
        name, _ = logic.subcircuit_of(args.netlist, "netlist")
        cell = logic.load(Path(args.cells) / name)
    except (InputLoadError, ngspice.NgspiceError, InputError) as error:
        print(f"input load: error: {error}", file=sys.stderr)
        return 2

    # Run ngspice in a folder of its own, because the driver empties its folder
    # and signoff keeps its command log in the run folder.
    folder = Path(args.dir) / "ngspice"
    print(f"input load: {name} at {corner.name}, {len(cell.inputs)} input rails, {args.transition:g} ns transition, "
          f"in {folder}", flush=True)
    try:
        capacitances = measure(cell, args.netlist, corner, folder, header, args.transition)
        figures = balance.input_load(args.netlist, capacitances)
    except (InputLoadError, characterise.CharacteriseError, ngspice.NgspiceError, balance.BalanceError,
            InputError) as error:
        print(f"input load: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(balance.load_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
