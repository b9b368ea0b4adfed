# Cell logic for characterisation

import argparse
import itertools
import sys
from pathlib import Path
from typing import NamedTuple

import sympy
from liberty.boolean_functions import parse_boolean_function

from umtuck.errors import InputError, line_of, read_toml, spice_lines

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KINDS = ("dual-rail", "static")
OUTPUT, TWIN = "Y", "Y_N"


class Cell(NamedTuple):
    name: str
    kind: str
    ports: tuple
    inputs: tuple
    clock: str
    functions: dict
    residual: bool = False

    @property
    def dual_rail(self):
        return self.kind == "dual-rail"

    @property
    def rails(self):
        """True rails of a dual-rail cell's input pairs, in port order."""
        return tuple(port for port in self.inputs if not port.endswith("_N")) if self.dual_rail else ()

    @property
    def outputs(self):
        return tuple(self.functions)


def subcircuit_of(path, what="subcircuit file"):
    """Name and ports of the one subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, f"{what} is missing")
    try:
        lines = spice_lines(path.read_text())
    except ValueError as error:
        raise InputError(path, error.args[0], "continuation with nothing to continue") from None
    found = [(number, text.split()) for number, text in lines if text.split()[0].lower() == ".subckt"]
    if len(found) != 1:
        raise InputError(path, found[1][0] if found else 0, f"expected one subcircuit, found {len(found)}")
    number, words = found[0]
    if len(words) < 3:
        raise InputError(path, number, "subcircuit has no name or no ports")
    return words[1], tuple(words[2:])


def ports_of(path):
    """Ports of the one subcircuit in a SPICE file."""
    return subcircuit_of(path)[1]


def parse(text, path, line, names):
    """A Liberty function over the given names."""
    try:
        function = parse_boolean_function(text)
    except Exception as error:
        raise InputError(path, line, f"function {text!r} can't be read: {error}") from None
    unknown = sorted(str(symbol) for symbol in function.free_symbols if str(symbol) not in names)
    if unknown:
        raise InputError(path, line, f"function {text!r} names {', '.join(unknown)}, which is no input")
    return function


def load(folder, name=None):
    """A cell's logic from cells/CELL/CELL.logic.toml and its subcircuit's ports."""
    folder = Path(folder)
    name = name or folder.name
    path = folder / f"{name}.logic.toml"
    text, table = read_toml(path, "logic")
    ports = ports_of(folder / f"{name}.spice")
    kind = table.get("kind")
    if kind not in KINDS:
        raise InputError(path, line_of(text, "kind"), f"kind must be one of {', '.join(KINDS)}, not {kind!r}")

    # split the ports into supplies, clock, inputs and outputs
    clock = table.get("clock", "")
    if kind == "dual-rail":
        if not clock or clock not in ports:
            raise InputError(path, line_of(text, "clock"), f"clock {clock!r} is no port of {name}")
        if "function" not in table:
            raise InputError(path, 0, "a dual-rail cell needs function, the function of Y")
        outputs = {OUTPUT: table["function"]}
        for port in (OUTPUT, TWIN):
            if port not in ports:
                raise InputError(path, 0, f"a dual-rail cell needs port {port}")
        inputs = tuple(port for port in ports if port not in SUPPLIES + (clock, OUTPUT, TWIN))
        for port in inputs:
            twin = port[:-2] if port.endswith("_N") else f"{port}_N"
            if twin not in inputs:
                raise InputError(path, 0, f"input {port} has no complement rail {twin}")
        names = {port for port in inputs if not port.endswith("_N")}
    else:
        outputs = table.get("functions", {})
        if not outputs:
            raise InputError(path, 0, "a static cell needs [functions], one per output")
        missing = [port for port in outputs if port not in ports]
        if missing:
            raise InputError(path, line_of(text, missing[0]), f"output {missing[0]} is no port of {name}")
        inputs = tuple(port for port in ports if port not in SUPPLIES and port not in outputs)
        names = set(inputs)

    # a dual-rail output that no input joins to PC keeps its residual while PC is low
    residual = table.get("residual", False)
    if not isinstance(residual, bool):
        raise InputError(path, line_of(text, "residual"), f"residual must be true or false, not {residual!r}")
    if residual and kind != "dual-rail":
        raise InputError(path, line_of(text, "residual"), "only a dual-rail cell can keep a residual")

    # read every function
    for port, function in outputs.items():
        parse(function, path, line_of(text, function), names)
    return Cell(name, kind, ports, inputs, clock, dict(outputs), residual)


def value(cell, output, vector):
    """An output's value for a vector of the true rails (dual-rail) or the inputs (static)."""
    function = parse_boolean_function(cell.functions[output])
    result = function.subs({sympy.Symbol(port): bool(level) for port, level in vector.items()})
    if result not in (sympy.true, sympy.false):
        raise ValueError(f"{cell.name}: {output} is not decided by {vector}")
    return bool(result)


def vectors(cell):
    """Every legal input vector, as dicts over the true rails (dual-rail) or the inputs (static)."""
    names = cell.rails if cell.dual_rail else cell.inputs
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def rails(cell, vector):
    """Levels of every input port for a vector of the true rails."""
    levels = {}
    for port in cell.inputs:
        if port.endswith("_N"):
            levels[port] = 1 - vector[port[:-2]]
        else:
            levels[port] = vector[port]
    return levels


def sequence(cell):
    """Cycles that evaluate every legal vector after a cycle that left Y low and after one that left it high."""
    legal = vectors(cell)
    low = [vector for vector in legal if not value(cell, OUTPUT, vector)]
    high = [vector for vector in legal if value(cell, OUTPUT, vector)]
    if not low or not high:
        raise ValueError(f"{cell.name}: Y is {'never low' if not low else 'never high'}, so no sequence evaluates it")
    low, high = low[0], high[0]
    cycles = []
    for vector in legal:
        cycles += [low, vector, high, vector]
    return cycles


def steps(cell):
    """signoff vectors for a dual-rail cell: inputs change while the clock is low, then one clock pulse.

    For a cell that keeps a residual, the rail that was high stays near the
    pull-up threshold, neither 0 nor 1, until an input of the new vector pulls
    it down. So the step after each pulse is not judged, nor the input change
    of a vector that repeats the output value."""
    lines, previous = [], None
    for vector in sequence(cell):
        levels = " ".join(f"{port}={level}" for port, level in rails(cell, vector).items())
        high = value(cell, OUTPUT, vector)
        change = "? " if cell.residual and high == previous else ""
        after = "? " if cell.residual else ""
        lines += [f"{change}{cell.clock}=0 {levels}", f"{cell.clock}=1", f"{after}{cell.clock}=0"]
        previous = high
    return lines


def legal(cell):
    """signoff's legal expression: each pair switches together."""
    return " & ".join(f"({port} ^ {port}_N)" for port in cell.rails)


def configuration(cells):
    """TOML of [[cell]] entries with legal and vectors for the dual-rail cells."""
    lines = ["# Logic of the dual-rail cells for signoff, generated by python -m umtuck.electrical.logic;",
             "# each cell evaluates every legal vector after Y was low and after it was high."]
    for cell in cells:
        if not cell.dual_rail:
            continue
        lines += ["", "[[cell]]", f'name = "{cell.name}"', f'legal = "{legal(cell)}"', "vectors = ["]
        lines += [f'    "{step}",' for step in steps(cell)]
        lines.append("]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the signoff logic entries of the dual-rail cells.")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--out", required=True, help="TOML file to write")
    parser.add_argument("names", nargs="+", help="cells")
    args = parser.parse_args(argv)
    try:
        cells = [load(Path(args.cells) / name) for name in args.names]
    except InputError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(configuration(cells))
    print(f"logic: wrote {args.out} for {sum(cell.dual_rail for cell in cells)} dual-rail cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
