# Data-change bench

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

from umtuck.electrical import logic, ngspice
from umtuck.electrical.ngspice import NgspiceError
from umtuck.errors import InputError

RAMPS = (2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 20, 25, 30)
HIGH, LOW = 0.8, 0.2
LOAD_F = 20e-15
SETTLING = 2
STEPS = 50
GROUND = ("VGND", "VNB")
SUPPLY = ("VPB", "VPWR")

# the pull-up body tie: the cells' VPWR, or PC through a 0 V source that reads the body current
BODY = "VPWR"
BODIES = ("VPWR", "PC")

# sampled points as (tag, time within the cycle in phases), the first two judged
SAMPLES = (("e", 2.0), ("h", 2.5), ("r", 4.0))
JUDGED = {"e": "end of evaluate", "h": "mid-hold"}


class DataChangeError(ValueError):
    pass


class NoFigure(DataChangeError):
    """The longest ramp fails, so the cell has no data-change figure."""

    def __init__(self, message, per_ramp):
        super().__init__(message)
        self.per_ramp = per_ramp


class Reading(NamedTuple):
    cycle: int
    previous: dict
    vector: dict
    point: str
    expected: bool
    y: float
    y_n: float


class Ramp(NamedTuple):
    ramp_ns: float
    peak_v: float
    failures: tuple
    residual_v: float

    @property
    def passed(self):
        return not self.failures


def de_bruijn(count):
    """A cyclic sequence of 0 .. count-1 in which every ordered pair occurs once as neighbours."""
    if count < 1:
        raise ValueError("a de Bruijn sequence needs one symbol or more")
    word, sequence = [0, 0, 0], []

    # concatenate the Lyndon words of length 1 and 2 in lexicographic order
    def build(position, period):
        if position > 2:
            if 2 % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        build(position + 1, period)
        for symbol in range(word[position - period] + 1, count):
            word[position] = symbol
            build(position + 1, position)

    build(1, 1)
    return sequence


def order(cell, settling=SETTLING):
    """Settling cycles and judged cycles, as vectors of the true rails.

    The judged cycles are a de Bruijn order of the legal vectors, and the
    settling cycles end on its last vector, so every ordered pair of legal
    vectors is judged exactly once."""
    legal = logic.vectors(cell)
    judged = [legal[index] for index in de_bruijn(len(legal))]
    settle = [judged[(index - settling) % len(judged)] for index in range(settling)]
    return settle, judged


def judge(expected, y, y_n, peak):
    """Whether both rails read right: the high rail at 80 % of the peak or more, its twin at 20 % or less."""
    high, low = (y, y_n) if expected else (y_n, y)
    return high >= HIGH * peak and low <= LOW * peak


def subcircuit(path):
    """Name and ports of the one subcircuit of a netlist."""
    try:
        name, ports = logic.subcircuit_of(path, "netlist")
    except InputError as error:
        raise DataChangeError(str(error)) from None
    return name, list(ports)


def nodes(cell, ports, body=BODY):
    """The deck's node for each port of the netlist's subcircuit; VPB goes to node vpb when the body is on PC."""
    if body not in BODIES:
        raise DataChangeError(f"body tie {body!r} is neither of {', '.join(BODIES)}")
    expected = set(cell.ports)
    if set(ports) != expected:
        extra = sorted(set(ports) - expected)
        missing = sorted(expected - set(ports))
        raise DataChangeError(f"ports of the netlist differ from those of {cell.name}: "
                              f"extra {' '.join(extra) or 'none'}, missing {' '.join(missing) or 'none'}")
    found = []
    for port in ports:
        if port in GROUND:
            found.append("0")
        elif port == "VPB" and body == "PC":
            found.append("vpb")
        elif port in SUPPLY:
            found.append("vpwr")
        elif port in cell.inputs or port in (cell.clock, logic.OUTPUT, logic.TWIN):
            found.append(port.lower())
        else:
            raise DataChangeError(f"port {port} of {cell.name} is no supply, clock, input or output")
    return found


def waveform(carries):
    """PWL points of one input rail, in units of the phase time tr.

    A rail that carries a cycle's value rises during the wait, holds through
    evaluate, falls during the hold and stays low through recover."""
    points = [] if carries[0] else ["0 0"]
    for cycle, carried in enumerate(carries):
        if carried:
            start = 4 * cycle
            points += [f"{{{start}*tr}} 0", f"{{{start + 1}*tr}} {{vdd}}",
                       f"{{{start + 2}*tr}} {{vdd}}", f"{{{start + 3}*tr}} 0"]
    return points


def name_of(index, cycle, rail, label):
    return f"r{index}_c{cycle}_{rail}_{label}"


def circuit(cell, netlist, ports, header_text, cycles, load_f, phase_ns, body=BODY):
    """Lines of a deck up to its control block: supplies, PC of phase tr, pipelined inputs, the cell and its loads."""
    lines = [header_text.rstrip("\n"),
             f".include {Path(netlist).resolve()}",
             f".param tr={phase_ns:g}n",
             "Vvpwr vpwr 0 {vdd}",
             "Vpc pc 0 PULSE(0 {vdd} {tr} {tr} {tr} {tr} {4*tr})"]
    placed = nodes(cell, ports, body)
    if body == "PC":
        lines.append("Vbody pc vpb 0")

    # drive each input rail with pipelined data
    for port in cell.inputs:
        carries = [logic.rails(cell, vector)[port] == 1 for vector in cycles]
        if not any(carries):
            lines.append(f"V{port.lower()} {port.lower()} 0 0")
            continue
        points = waveform(carries)
        lines.append(f"V{port.lower()} {port.lower()} 0 PWL(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")

    # place the cell with its loads
    lines += [f"Xcell {' '.join(placed)} {cell.name}",
              f"Cy y 0 {load_f:.6g}", f"Cy_n y_n 0 {load_f:.6g}"]
    return lines


def deck(cell, netlist, ports, header_text, settle, judged, load_f=LOAD_F, ramps_ns=RAMPS, steps=STEPS, body=BODY):
    """The deck of one cell at one corner, every ramp in its control block, and the results it echoes."""
    cycles = settle + judged
    lines = [f"* data change of {cell.name}, {len(judged)} judged cycles after {len(settle)} settling, "
             f"body on {body}"]
    lines += circuit(cell, netlist, ports, header_text, cycles, load_f, ramps_ns[-1], body)
    lines += [".control", "set num_threads=1"]

    # run every ramp and echo its samples
    expect = []
    stop = 4 * len(cycles) + 0.5
    for index, ramp in enumerate(ramps_ns):
        step = ramp / steps
        lines += [f"alterparam tr = {ramp:g}n", "reset", f"tran {step:.6g}n {stop * ramp:.6g}n 0 {step:.6g}n",
                  "meas tran peak max v(pc)", f"echo RESULT r{index}_peak $&peak"]
        expect.append(f"r{index}_peak")
        for offset in range(len(judged)):
            start = 4 * (len(settle) + offset)
            for tag, phases in SAMPLES:
                for rail, node in (("y", "y"), ("yn", "y_n")):
                    name = name_of(index, offset, rail, tag)
                    at = (start + phases) * ramp
                    lines += [f"meas tran s find v({node}) at={at:.6g}n", f"echo RESULT {name} $&s"]
                    expect.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def sample(results, name, ramp):
    """One echoed voltage; a missing or non-finite value raises DataChangeError."""
    if name not in results:
        raise DataChangeError(f"ramp {ramp:g} ns: ngspice gave no {name}")
    value = results[name]
    if not math.isfinite(value):
        raise DataChangeError(f"ramp {ramp:g} ns: {name} is {value}, not a voltage")
    return value


def readings(cell, settle, judged, results, ramps_ns=RAMPS):
    """Per-ramp verdicts from the echoed samples."""
    per_ramp = []
    cycles = settle + judged
    for index, ramp in enumerate(ramps_ns):
        peak = sample(results, f"r{index}_peak", ramp)
        if peak <= 0:
            raise DataChangeError(f"ramp {ramp:g} ns: PC peaks at {peak} V")
        failures, residual = [], 0.0
        for offset, vector in enumerate(judged):
            cycle = len(settle) + offset
            expected = logic.value(cell, logic.OUTPUT, vector)
            for tag, label in JUDGED.items():
                y = sample(results, name_of(index, offset, "y", tag), ramp)
                y_n = sample(results, name_of(index, offset, "yn", tag), ramp)
                if not judge(expected, y, y_n, peak):
                    failures.append(Reading(cycle, cycles[cycle - 1], vector, label, expected, y, y_n))

            # keep the highest voltage left on the rail that was high
            recovered = sample(results, name_of(index, offset, "y" if expected else "yn", "r"), ramp)
            residual = max(residual, recovered)
        per_ramp.append(Ramp(ramp, peak, tuple(failures), residual))
    return per_ramp


def pick(per_ramp):
    """The shortest ramp at which it and every longer ramp pass; NoFigure if the longest fails."""
    if not per_ramp:
        raise DataChangeError("no ramp was run")
    ramps = sorted(per_ramp, key=lambda ramp: ramp.ramp_ns)
    if len({ramp.ramp_ns for ramp in ramps}) != len(ramps):
        raise DataChangeError("a ramp was run twice")
    if not ramps[-1].passed:
        raise NoFigure(f"the longest ramp, {ramps[-1].ramp_ns:g} ns, fails, so there is no figure", per_ramp)
    figure = ramps[-1].ramp_ns
    for ramp in reversed(ramps):
        if not ramp.passed:
            break
        figure = ramp.ramp_ns
    return figure


def shortest_ramp(cell, netlist, header_text, folder, load_f=LOAD_F, ramps_ns=RAMPS, steps=STEPS, body=BODY):
    """Shortest working PC ramp of a dual-rail cell in ns, and the verdict of each ramp.

    Runs one ngspice process in folder. Raises NoFigure, which carries the
    per-ramp verdicts, when the longest ramp fails."""
    if not isinstance(cell, logic.Cell):
        cell = logic.load(Path(cell))
    if not cell.dual_rail:
        raise DataChangeError(f"{cell.name} is no dual-rail cell")
    ramps_ns = tuple(sorted(float(ramp) for ramp in ramps_ns))
    if not ramps_ns or ramps_ns[0] <= 0:
        raise DataChangeError("ramps must be positive")
    name, ports = subcircuit(netlist)
    if name != cell.name:
        raise DataChangeError(f"{netlist}: subcircuit {name} is not {cell.name}")
    settle, judged = order(cell)
    if steps < 1:
        raise DataChangeError("a phase needs one time step or more")
    text, expect = deck(cell, netlist, ports, header_text, settle, judged, load_f, ramps_ns, steps, body)
    results = ngspice.run(folder, text, expect, name="data_change")
    per_ramp = readings(cell, settle, judged, results, ramps_ns)
    return pick(per_ramp), per_ramp


def bits(cell, vector):
    return "".join(str(vector[rail]) for rail in cell.rails)


def describe(cell, ramp):
    """One line for a ramp: pass or fail, and the first failing cycle."""
    if ramp.passed:
        return f"ramp {ramp.ramp_ns:g} ns: pass, residual {ramp.residual_v:.3f} V"
    first = ramp.failures[0]
    cycles = len({failure.cycle for failure in ramp.failures})
    right = logic.OUTPUT if first.expected else logic.TWIN
    return (f"ramp {ramp.ramp_ns:g} ns: FAIL in {cycles} cycles, first cycle {first.cycle} at {first.point}, "
            f"{' '.join(cell.rails)} {bits(cell, first.vector)} after {bits(cell, first.previous)}, "
            f"Y {first.y:.3f} V and Y_N {first.y_n:.3f} V where {right} should be high "
            f"(peak {ramp.peak_v:.3f} V)")


def failing_cycles(cell, ramp):
    """Lines for every failing reading of a ramp."""
    return [f"  cycle {failure.cycle} at {failure.point}: {' '.join(cell.rails)} {bits(cell, failure.vector)} "
            f"after {bits(cell, failure.previous)}, Y {failure.y:.3f} V, Y_N {failure.y_n:.3f} V"
            for failure in ramp.failures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest PC ramp at which a dual-rail cell reads right "
                                                 "with pipelined inputs, every legal vector after every other.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file of model lines, .temp and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--corner", help="write the header of this corner of the locked limits instead")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--load", type=float, default=LOAD_F * 1e15, help="load on each output in fF")
    parser.add_argument("--ramps", type=float, nargs="+", default=list(RAMPS), help="PC ramps in ns")
    parser.add_argument("--steps", type=int, default=STEPS, help="largest time step as a share of the phase")
    parser.add_argument("--body", choices=BODIES, default=BODY,
                        help="net of the pull-up bodies (PC only in simulation; the cells tie VPB to VPWR)")
    args = parser.parse_args(argv)

    # check the inputs
    for value, what in ((args.netlist, "netlist (SIGNOFF_NETLIST)"), (args.dir, "run folder (SIGNOFF_DIR)"),
                        (args.header or args.corner, "header (SIGNOFF_HEADER or --corner)")):
        if not value:
            print(f"data change: error: no {what} given", file=sys.stderr)
            return 2
    try:
        if args.corner:
            header_text = ngspice.header(ngspice.corners()[args.corner])
        else:
            header_path = Path(args.header)
            if not header_path.is_file():
                raise DataChangeError(f"{header_path}: header is missing")
            header_text = header_path.read_text()
        name, _ = subcircuit(args.netlist)
        cell = logic.load(Path(args.cells) / name)
    except KeyError:
        print(f"data change: error: no corner {args.corner}", file=sys.stderr)
        return 2
    except (DataChangeError, NgspiceError, InputError) as error:
        print(f"data change: error: {error}", file=sys.stderr)
        return 2

    # Run ngspice in a folder of its own, because the driver empties its folder
    # and signoff keeps its command log in the run folder.
    folder = Path(args.dir) / "ngspice"
    settle, judged = order(cell)
    print(f"data change: {name}, {len(judged)} judged cycles after {len(settle)} settling, "
          f"{args.load:g} fF on each output, {len(args.ramps)} ramps, body on {args.body}, in {folder}", flush=True)
    try:
        figure, per_ramp = shortest_ramp(cell, args.netlist, header_text, folder, args.load * 1e-15, args.ramps,
                                         args.steps, args.body)
    except NoFigure as error:
        for ramp in error.per_ramp:
            print(describe(cell, ramp))
        longest = max(error.per_ramp, key=lambda ramp: ramp.ramp_ns)
        print(f"data change: error: {error}; failing cycles at {longest.ramp_ns:g} ns", file=sys.stderr)
        print("\n".join(failing_cycles(cell, longest)), file=sys.stderr)
        return 1
    except (DataChangeError, NgspiceError, InputError) as error:
        print(f"data change: error: {error}", file=sys.stderr)
        return 2
    for ramp in per_ramp:
        print(describe(cell, ramp))
    print(f"shortest_ramp_ns = {figure:g}")
    print(f"residual_v = {per_ramp[-1].residual_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
