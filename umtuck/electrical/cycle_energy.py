# Energy per cycle

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from umtuck.electrical import data_change, logic, ngspice
from umtuck.errors import InputError

PHASE_NS = 25.0
LOAD_F = data_change.LOAD_F
STEPS = 100


class EnergyError(ValueError):
    pass


class Cycle(NamedTuple):
    index: int
    previous: dict
    vector: dict
    flipped: bool
    energy_j: float


class Body(NamedTuple):
    """Current out of the pull-up bodies while they sit on PC, in A: its peak while PC is low in a judged
    cycle's wait, and its mean over the judged cycles."""
    peak_a: float
    mean_a: float


def deck(cell, netlist, ports, header_text, settle, judged, load_f=LOAD_F, phase_ns=PHASE_NS, steps=STEPS,
         body=data_change.BODY):
    """A deck that echoes the energy drawn from PC and VPWR in each judged cycle, wait to recover."""
    cycles = settle + judged
    lines = [f"* energy per cycle of {cell.name}, {len(judged)} judged cycles after {len(settle)} settling, "
             f"{phase_ns:g} ns phase, body on {body}"]
    lines += data_change.circuit(cell, netlist, ports, header_text, cycles, load_f, phase_ns, body)
    step = phase_ns / steps
    stop = 4 * len(cycles) * phase_ns
    lines += [".control", "set num_threads=1",
              f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
              "let power = -v(pc)*i(vpc) - v(vpwr)*i(vvpwr)"]

    # read the body current that leaves VPB, forward through the pull-ups' drain junctions
    expect = []
    if body == "PC":
        first = 4 * len(settle) * phase_ns
        lines += ["let forward = i(vbody)*-1",
                  f"meas tran body_charge integ forward from={first:.6g}n to={stop:.6g}n",
                  "echo RESULT body_charge $&body_charge"]
        expect.append("body_charge")

    # integrate each judged cycle, and take the body current's peak in its wait
    for offset in range(len(judged)):
        start = 4 * (len(settle) + offset) * phase_ns
        measures = [(f"e{offset}", f"integ power from={start:.6g}n to={start + 4 * phase_ns:.6g}n")]
        if body == "PC":
            measures.append((f"w{offset}", f"max forward from={start:.6g}n to={start + phase_ns:.6g}n"))
        for name, text in measures:
            lines += [f"meas tran {name} {text}", f"echo RESULT {name} $&{name}"]
            expect.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expect


def cycles_of(cell, settle, judged, results):
    """Judged cycles with their energy; a missing, non-finite or negative energy raises EnergyError."""
    found = []
    for offset, vector in enumerate(judged):
        name = f"e{offset}"
        if name not in results:
            raise EnergyError(f"ngspice gave no energy for judged cycle {offset}")
        energy = results[name]
        if not math.isfinite(energy) or energy < 0:
            raise EnergyError(f"judged cycle {offset} draws {energy} J, not an energy")
        previous = (settle + judged)[len(settle) + offset - 1]
        flipped = logic.value(cell, logic.OUTPUT, vector) != logic.value(cell, logic.OUTPUT, previous)
        found.append(Cycle(len(settle) + offset, previous, vector, flipped, energy))
    return found


def body_of(results, judged, judged_ns):
    """The body current figures from the echoed peak of each wait and the charge of the judged cycles."""
    names = ["body_charge"] + [f"w{offset}" for offset in range(judged)]
    for name in names:
        if name not in results or not math.isfinite(results[name]):
            raise EnergyError(f"ngspice gave no {name}")
    peak = max(results[name] for name in names[1:])
    return Body(peak, results["body_charge"] / (judged_ns * 1e-9))


def split(cycles):
    """Mean energy of the cycles that repeat the output value and of those that flip it, in J."""
    means = {}
    for kind, flipped in (("repeated", False), ("flipped", True)):
        energies = [cycle.energy_j for cycle in cycles if cycle.flipped == flipped]
        if not energies:
            raise EnergyError(f"no {kind} cycle was judged")
        means[kind] = sum(energies) / len(energies)
    return means


def measure(cell, netlist, header_text, folder, load_f=LOAD_F, phase_ns=PHASE_NS, steps=STEPS,
            body=data_change.BODY):
    """Energy of every judged cycle of a dual-rail cell with pipelined inputs, and the body current when the
    bodies sit on PC (else None). Every legal vector follows every legal vector once."""
    if not isinstance(cell, logic.Cell):
        cell = logic.load(Path(cell))
    if not cell.dual_rail:
        raise EnergyError(f"{cell.name} is no dual-rail cell")
    if not (math.isfinite(phase_ns) and phase_ns > 0) or steps < 1:
        raise EnergyError("the phase must be positive and take one time step or more")
    name, ports = data_change.subcircuit(netlist)
    if name != cell.name:
        raise EnergyError(f"{netlist}: subcircuit {name} is not {cell.name}")
    settle, judged = data_change.order(cell)
    text, expect = deck(cell, netlist, ports, header_text, settle, judged, load_f, phase_ns, steps, body)
    results = ngspice.run(folder, text, expect, name="cycle_energy")
    found = cycles_of(cell, settle, judged, results)
    return found, body_of(results, len(judged), 4 * len(judged) * phase_ns) if body == "PC" else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per repeated and per flipped cycle of dual-rail cells.")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--netlists", required=True, help="folder of extracted netlists, CELL.spice")
    parser.add_argument("--out", required=True, help="folder for the run folders")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phase", type=float, default=PHASE_NS, help="phase time in ns")
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        corner = ngspice.corners().get(args.corner)
        if corner is None:
            raise EnergyError(f"no corner {args.corner} in the limits")
        header_text = ngspice.header(corner)

        # one run folder a cell, and both means of each
        print("cell,corner,phase_ns,load_ff,repeated_fj,flipped_fj")
        for name in args.names:
            cell = logic.load(Path(args.cells) / name)
            netlist = Path(args.netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise EnergyError(f"{netlist}: extracted netlist is missing")
            cycles, _ = measure(cell, netlist, header_text, Path(args.out) / name, phase_ns=args.phase)
            means = split(cycles)
            print(f"{name},{corner.name},{args.phase:g},{LOAD_F * 1e15:g},{means['repeated'] * 1e15:.2f},"
                  f"{means['flipped'] * 1e15:.2f}", flush=True)
    except (InputError, EnergyError, ngspice.NgspiceError, data_change.DataChangeError) as error:
        print(f"cycle_energy: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
