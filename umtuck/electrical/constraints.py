# Setup and hold of the dual-rail cells

import argparse
import itertools
import sys
import time as clock
from pathlib import Path
from typing import NamedTuple

from umtuck.electrical import balance, logic, ngspice

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("setup", "hold")
HIGH, LOW = 0.8, 0.2
LEAD = 0.1
DIVISIONS = 50
STEPS = 12
PROBES = STEPS + 2

# failing and passing ends, and the checks above the figure, in ramps
BRACKETS = {"setup": (-1.0, 1.0), "hold": (-1.0, 2.0)}
CHECKS = (1 / 128, 1 / 16)

# searches again above a check that reads wrong, at most this often
RESTARTS = 3
LIMIT = 2 + (RESTARTS + 1) * (STEPS + len(CHECKS))
SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
READINGS = ("x", "ok", "right_end", "twin_end", "right_mid", "twin_mid")

# ngspice echoes six significant digits
PRINTED = 1e-5


class ConstraintError(RuntimeError):
    pass


class Search(NamedTuple):
    label: str
    kind: str
    port: str
    side: tuple
    high: str
    transition: float


class Timing(NamedTuple):
    ramp: float
    start: float
    end: float
    middle: float
    stop: float
    step: float


# judge

def limits(peak):
    """Levels that a high rail must reach and a low rail must stay under, as the deck prints them."""
    return float(f"{HIGH * peak:.6g}"), float(f"{LOW * peak:.6g}")


def reads_right(right_end, twin_end, right_mid, twin_mid, peak):
    """Whether the rail that should be high is at 80 % of peak or more and its twin at 20 % or less, at both times."""
    high, low = limits(peak)
    return right_end >= high and twin_end <= low and right_mid >= high and twin_mid <= low


def rule(peak):
    """The same judge in ngspice's control language, over vectors re, te, rm and tm."""
    high, low = limits(peak)
    return f"(re ge {high:g}) and (te le {low:g}) and (rm ge {high:g}) and (tm le {low:g})"


def borderline(values, peak):
    """Whether a reading lies so near a limit that its printed digits can't settle the verdict."""
    high, low = limits(peak)
    return any(abs(values[name] - limit) <= PRINTED * peak
               for name, limit in (("right_end", high), ("twin_end", low), ("right_mid", high), ("twin_mid", low)))


# cases

def pair(port):
    """The true rail of an input port's pair."""
    return port[:-2] if port.endswith("_N") else port


def sides(cell, port):
    """Levels of the other true rails at which the output depends on the port's pair."""
    rail = pair(port)
    others = [name for name in cell.rails if name != rail]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if logic.value(cell, logic.OUTPUT, {**side, rail: 1}) != logic.value(cell, logic.OUTPUT, {**side, rail: 0}):
            found.append(tuple(side.items()))
    if not found:
        raise ConstraintError(f"{cell.name}: output {logic.OUTPUT} never depends on {rail}")
    return found


def searches(cell, transitions, ports=None, kinds=KINDS):
    """Every search of a cell, those that raise Y first, so that the deck resets twice at most."""
    ports = ports or cell.inputs
    unknown = [port for port in ports if port not in cell.inputs]
    if unknown:
        raise ConstraintError(f"{cell.name}: {', '.join(unknown)} is no input")
    found = []
    for kind in kinds:
        if kind not in KINDS:
            raise ConstraintError(f"kind {kind!r} is neither setup nor hold")
        for port in ports:
            for side in sides(cell, port):
                vector = {**dict(side), pair(port): 0 if port.endswith("_N") else 1}
                high = logic.OUTPUT if logic.value(cell, logic.OUTPUT, vector) else logic.TWIN
                for transition in transitions:
                    found.append(Search(f"c{len(found)}", kind, port, side, high, transition))
    if not found:
        raise ConstraintError(f"{cell.name}: nothing to measure")
    return sorted(found, key=lambda search: search.high != logic.OUTPUT)


def describe(search):
    side = " ".join(f"{name}={level}" for name, level in search.side)
    return f"{search.kind} of {search.port}{' at ' + side if side else ''}, {search.transition:g} ns transition"


# deck

def node(port):
    return SUPPLIES.get(port, port.lower())


def source(port):
    return f"v_{port.lower()}"


def timing(transition_ns, divisions=DIVISIONS):
    """Times of one probe in seconds for a 20 to 80 % transition."""
    ramp = transition_ns / 0.6 * 1e-9
    start = (LEAD + 2) * ramp
    return Timing(ramp, start, start + ramp, start + 1.5 * ramp, start + 1.6 * ramp, ramp / divisions)


def twin_of(output):
    return logic.TWIN if output == logic.OUTPUT else logic.OUTPUT


def setting(search, cell, vdd, time):
    """Control lines that set PC, the complement and the side pairs of a search."""
    clock_points = [(0, vdd), (LEAD * time.ramp, vdd), ((LEAD + 1) * time.ramp, 0), (time.start, 0),
                    (time.end, vdd)]
    levels = {port: 0 for port in cell.inputs}
    for rail, level in search.side:
        levels[rail], levels[f"{rail}_N"] = level, 1 - level
    lines = [f"* {search.label}: {describe(search)}",
             f"alter @{source(cell.clock)}[pwl] = [ {' '.join(f'{t:.6g} {v:g}' for t, v in clock_points)} ]"]
    lines += [f"alter @{source(port)}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]"
              for port, level in levels.items() if port != search.port]
    return lines


def probe(search, vdd, time, name):
    """Control lines that drive P for the shift in vector x, run one transient, judge it and echo the readings."""
    right, twin = node(search.high), node(twin_of(search.high))
    if search.kind == "setup":
        lines = [f"let rise = {time.start:.6g} - x", f"let top = rise + {time.ramp:.6g}",
                 f"alter @{source(search.port)}[pwl] = [ 0 0 $&rise 0 $&top {vdd:g} ]"]
    else:

        # rise in the wait phase, or earlier when the fall comes before PC starts
        lines = [f"let fall = {time.start:.6g} + x", f"let bottom = fall + {time.ramp:.6g}",
                 f"let top = fall - {time.ramp / 100:.6g}",
                 f"if top gt {time.start:.6g}", f"  let top = {time.start:.6g}", "end",
                 f"let rise = top - {time.ramp:.6g}",
                 f"alter @{source(search.port)}[pwl] = [ 0 0 $&rise 0 $&top {vdd:g} $&fall {vdd:g} $&bottom 0 ]"]
    lines += [f"tran {time.step:.6g} {time.stop:.6g} 0 {time.step:.6g}",
              f"meas tran re find v({right}) at={time.end:.6g}",
              f"meas tran te find v({twin}) at={time.end:.6g}",
              f"meas tran rm find v({right}) at={time.middle:.6g}",
              f"meas tran tm find v({twin}) at={time.middle:.6g}",
              f"let ok = {rule(vdd)}",
              f"echo RESULT {name}_x$&k $&x",
              f"echo RESULT {name}_ok$&k $&ok",
              f"echo RESULT {name}_right_end$&k $&re",
              f"echo RESULT {name}_twin_end$&k $&te",
              f"echo RESULT {name}_right_mid$&k $&rm",
              f"echo RESULT {name}_twin_mid$&k $&tm",
              "setplot const"]
    return lines


def bisection(search, cell, vdd, divisions=DIVISIONS):
    """Control lines of one search: the passing end, the failing end, the fixed count of steps, then the checks.

    A check that reads wrong starts the steps again between it and the passing
    end, so that a cell that reads right and wrong by turns near its edge gets
    the latest edge, which is the safe figure."""
    time = timing(search.transition, divisions)
    low, high = (end * time.ramp for end in BRACKETS[search.kind])
    last = PROBES + len(CHECKS) - 1
    body = ["let j = k - base",
            "let x = (lo + hi) / 2",
            "if k eq 0", "  let x = hi", "end",
            "if k eq 1", "  let x = lo", "end"]
    for index, offset in enumerate(CHECKS):
        body += [f"if j eq {PROBES + index}", f"  let x = hi + {offset * time.ramp:.6g}", "end"]
    body += [f"if x gt {high:.6g}", f"  let x = {high:.6g}", "end"]
    body += probe(search, vdd, time, search.label)
    body += ["if k gt 1", f"  if j lt {PROBES}", "    if tran1.ok eq 1", "      let hi = x", "    else",
             "      let lo = x", "    end", "  end", "end",

             # search again above a wrong check, or stop after the last one
             f"if j gt {PROBES - 1}", "  if tran1.ok eq 0", f"    if restarts lt {RESTARTS}",
             "      let lo = x", f"      let hi = {high:.6g}", "      let restarts = restarts + 1",
             "      let base = k - 1", "    else", "      let done = 1", "    end", "  end", "end",
             f"if j eq {last}", "  if tran1.ok eq 1", "    let done = 1", "  end", "end",

             # stop after both bracket ends if either misbehaves
             "if k eq 0", "  if tran1.ok eq 0", "    let bad = 1", "  end", "end"]
    if search.kind == "hold":
        body += ["if k eq 1", "  if tran1.ok eq 1", "    if bad eq 0", "      let hi = lo", "    end", "  end", "end"]
    body += ["if k eq 1", "  if tran1.ok eq 1", "    let bad = 1", "  end",
             "  if bad eq 1", "    let done = 1", "  end", "end",
             f"if k eq {LIMIT - 1}", "  let done = 1", "end",
             "destroy all",
             "let k = k + 1"]
    lines = setting(search, cell, vdd, time)
    lines += [f"let lo = {low:.6g}", f"let hi = {high:.6g}", "let k = 0", "let bad = 0", "let base = 0",
              "let restarts = 0", "let done = 0", "while done eq 0"]
    lines += [f"  {line}" for line in body]
    lines += ["end", f"echo RESULT {search.label}_figure $&hi"]
    return lines


def points(search, cell, vdd, shifts_ns, divisions=DIVISIONS):
    """Control lines that run a search's probe at given shifts, with no bisection."""
    time = timing(search.transition, divisions)
    lines = setting(search, cell, vdd, time)
    for k, shift in enumerate(shifts_ns):
        lines += [f"let k = {k}", f"let x = {shift * 1e-9:.9g}"]
        lines += probe(search, vdd, time, search.label)
        lines.append("destroy all")
    return lines


def deck(cell, netlist, corner, load_f, found, blocks, pdk_root=None):
    """A deck of one cell at one corner, with the control lines of every search."""
    subcircuit = logic.ports_of(netlist)
    output, twin = node(logic.OUTPUT), node(logic.TWIN)
    try:
        models = ngspice.header(corner, pdk_root).rstrip()
    except ngspice.NgspiceError as error:
        raise ConstraintError(str(error)) from None
    lines = [f"* setup and hold of {cell.name} at {corner.name}", models,
             f".include {Path(netlist).resolve()}",
             ".param high_y=0 high_y_n=0",
             "Vvpwr vpwr 0 {vdd}", "Vvgnd vgnd 0 0",
             f"{source(cell.clock)} {node(cell.clock)} 0 PWL(0 0 1 0)"]
    lines += [f"{source(port)} {node(port)} 0 PWL(0 0 1 0 2 0 3 0)" for port in cell.inputs]
    lines += [f"Xcell {' '.join(node(port) for port in subcircuit)} {cell.name}",
              f"Cy {output} 0 {load_f:.6g}", f"Cy_n {twin} 0 {load_f:.6g}",
              f".ic v({output})={{high_y}} v({twin})={{high_y_n}}",
              ".control", "set num_threads=1"]

    # hold the opposite value at the start, so the twin keeps a residual through recover
    previous = None
    for search, block in zip(found, blocks):
        if search.high != previous:
            held = {logic.OUTPUT: 0.0, logic.TWIN: 0.0}
            held[twin_of(search.high)] = corner.vdd
            lines += [f"alterparam high_y = {held[logic.OUTPUT]:g}", f"alterparam high_y_n = {held[logic.TWIN]:g}",
                      "reset", f"save v({output}) v({twin})"]
            previous = search.high
        lines += block
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# replay

def reading(results, search, k, peak):
    """Readings of one probe and the verdict on them; a deck that judged otherwise raises."""
    try:
        values = {name: results[f"{search.label}_{name}{k}"] for name in READINGS}
    except KeyError as error:
        raise ConstraintError(f"{describe(search)}: ngspice printed no {error.args[0]}") from None
    verdict = reads_right(values["right_end"], values["twin_end"], values["right_mid"], values["twin_mid"], peak)
    if verdict != bool(values["ok"]) and not borderline(values, peak):
        raise ConstraintError(f"{describe(search)}: probe {k} reads {'right' if verdict else 'wrong'} here"
                              f" but the deck judged it {'right' if values['ok'] else 'wrong'}")
    return values, bool(values["ok"])


def levels(values):
    return (f"{values['right_end']:.3g} V and {values['twin_end']:.3g} V at the end of the ramp,"
            f" {values['right_mid']:.3g} V and {values['twin_mid']:.3g} V in mid-hold")


def replay(search, results, peak):
    """The figure of one search in ns, with every probe checked against the bisection that should have run."""
    time = timing(search.transition)
    tolerance = 1e-4 * time.ramp

    def probe_at(k, expected):
        values, verdict = reading(results, search, k, peak)
        if abs(values["x"] - expected) > tolerance:
            raise ConstraintError(f"{describe(search)}: probe {k} ran at {values['x']:.6g} s, not {expected:.6g} s")
        return values, verdict

    low, high = (end * time.ramp for end in BRACKETS[search.kind])
    passing, passes = probe_at(0, high)
    failing, fails = probe_at(1, low)

    # An ECRL or 2N-2N2P latch can still evaluate an input that left a ramp
    # before PC rose, so a hold that reads right at the failing end is given
    # as that end, an upper bound of the true hold and so the safe figure.
    if search.kind == "hold" and passes and fails:
        figure = results.get(f"{search.label}_figure")
        if figure is None or abs(figure - low) > tolerance:
            raise ConstraintError(f"{describe(search)}: the failing end reads right, but ngspice's figure {figure} "
                                  f"is not that end, {low:.6g} s")
        return low * 1e9
    faults = []
    if not passes:
        faults.append(f"the passing end {high * 1e9:.4g} ns does not pass ({levels(passing)})")
    if fails:
        faults.append(f"the failing end {low * 1e9:.4g} ns does not fail ({levels(failing)})")
    if faults:
        raise ConstraintError(f"{describe(search)}: {', and '.join(faults)}")
    high = bisect_above(search, probe_at, low, high, time.ramp)
    figure = results.get(f"{search.label}_figure")
    if figure is None or abs(figure - high) > tolerance:
        raise ConstraintError(f"{describe(search)}: ngspice's figure {figure} is not the replayed {high:.6g} s")
    return high * 1e9


def bisect_above(search, probe_at, low, high, ramp):
    """The replayed edge: the steps, then the checks above it, again from a check that reads wrong."""
    passing_end, k = high, 2
    for restart in range(RESTARTS + 1):
        for _ in range(STEPS):
            values, verdict = probe_at(k, (low + high) / 2)
            k += 1
            if verdict:
                high = values["x"]
            else:
                low = values["x"]
        wrong = None
        for offset in CHECKS:
            values, verdict = probe_at(k, min(high + offset * ramp, passing_end))
            k += 1
            if not verdict:
                wrong = values
                break
        if wrong is None:
            return high

        # a cell that reads right and wrong by turns past every restart has no single figure
        if restart == RESTARTS:
            raise ConstraintError(f"{describe(search)}: reads wrong at {wrong['x'] * 1e9:.4g} ns, above the figure"
                                  f" {high * 1e9:.4g} ns, so right and wrong alternate near the edge"
                                  f" {RESTARTS + 1} times ({levels(wrong)})")
        low, high = wrong["x"], passing_end


def gather(found, figures, transitions):
    """The worst (largest) figure of every port over its side states, per kind and transition."""
    table = {kind: {} for kind in KINDS}
    for search, figure in zip(found, figures):
        row = table[search.kind].setdefault(search.port, [None] * len(transitions))
        index = transitions.index(search.transition)
        if row[index] is None or figure > row[index]:
            row[index] = figure
    return {kind: rows for kind, rows in table.items() if rows}


# bench

def as_cell(cell):
    if isinstance(cell, logic.Cell):
        return cell
    return logic.load(ROOT / "cells" / str(cell))


def as_corner(corner):
    if isinstance(corner, ngspice.Corner):
        return corner
    known = ngspice.corners()
    if corner not in known:
        raise ConstraintError(f"corner {corner!r} is none of {', '.join(known)}")
    return known[corner]


def prepare(cell, netlist, corner, transitions_ns, load_f):
    """Checked inputs of a measurement."""
    cell, corner = as_cell(cell), as_corner(corner)
    if not cell.dual_rail or not cell.clock:
        raise ConstraintError(f"{cell.name} has no power clock, so it has no setup or hold against one")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ConstraintError(f"{netlist}: netlist is missing")
    ports = logic.ports_of(netlist)
    if sorted(ports) != sorted(cell.ports):
        raise ConstraintError(f"{netlist}: ports {' '.join(ports)} are not those of {cell.name}")
    transitions = [float(value) for value in transitions_ns]
    if not transitions or min(transitions) <= 0 or len(set(transitions)) != len(transitions):
        raise ConstraintError(f"transitions must be positive and distinct, not {list(transitions_ns)}")
    if load_f < 0:
        raise ConstraintError(f"load {load_f} F is negative")
    return cell, corner, transitions


def simulate(folder, text, expect):
    try:
        return ngspice.run(folder, text, expect, name="constraints")
    except ngspice.NgspiceError as error:
        raise ConstraintError(str(error)) from None


def measure(cell, netlist, corner, transitions_ns, load_f, folder, ports=None, kinds=KINDS, pdk_root=None,
            divisions=DIVISIONS):
    """Setup and hold in ns of every input port at every transition, from one ngspice process.

    The answer is {"setup": {port: [ns per transition]}, "hold": {...}}. Ports and
    kinds can narrow it, and divisions sets the time step to ramp / divisions."""
    cell, corner, transitions = prepare(cell, netlist, corner, transitions_ns, load_f)
    found = searches(cell, transitions, ports, kinds)
    blocks = [bisection(search, cell, corner.vdd, divisions) for search in found]
    text = deck(cell, netlist, corner, load_f, found, blocks, pdk_root)
    expect = [f"{search.label}_{name}{k}" for search in found for name in READINGS for k in (0, 1)]
    results = simulate(folder, text, expect)

    # replay every search before giving up, so that one error names every fault
    figures, faults = [], []
    for search in found:
        try:
            figures.append(replay(search, results, corner.vdd))
        except ConstraintError as error:
            faults.append(str(error))
    if faults:
        raise ConstraintError(f"{cell.name} at {corner.name}: {len(faults)} of {len(found)} searches failed:\n  "
                              + "\n  ".join(faults))
    return gather(found, figures, transitions)


def verdicts(cell, netlist, corner, transition_ns, load_f, folder, cases, pdk_root=None, divisions=DIVISIONS):
    """Whether the cell evaluates right at each (kind, port, side, shift in ns) case, from one ngspice process.

    A side of None takes the port's first side state."""
    cell, corner, _ = prepare(cell, netlist, corner, [transition_ns], load_f)
    found, shifts = [], []
    for kind, port, side, shift in cases:
        match = [search for search in searches(cell, [float(transition_ns)], [port], [kind])
                 if side is None or dict(search.side) == dict(side)]
        if not match:
            raise ConstraintError(f"{cell.name}: {port} has no side state {side}")
        low, high = (end * timing(transition_ns).ramp * 1e9 for end in BRACKETS[kind])
        if not low <= shift <= high:
            raise ConstraintError(f"{kind} shift {shift} ns lies outside {low:.4g} to {high:.4g} ns")
        found.append(match[0]._replace(label=f"p{len(found)}"))
        shifts.append(shift)
    blocks = [points(search, cell, corner.vdd, [shift], divisions) for search, shift in zip(found, shifts)]
    order = sorted(range(len(found)), key=lambda index: found[index].high != logic.OUTPUT)
    text = deck(cell, netlist, corner, load_f, [found[index] for index in order], [blocks[index] for index in order],
                pdk_root)
    results = simulate(folder, text, [f"{search.label}_{name}0" for search in found for name in READINGS])
    return [reading(results, search, 0, corner.vdd)[1] for search in found]


def farad(text):
    """A capacitance such as 20f or 2e-14, in farads."""
    try:
        farads = balance.value_of(text.strip())
    except balance.BalanceError:
        raise ConstraintError(f"load {text!r} is not a capacitance") from None
    if farads < 0:
        raise ConstraintError(f"load {text!r} is not a capacitance")
    return farads


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure setup and hold of a dual-rail cell's inputs against PC.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell sources")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--transition", type=float, nargs="+", required=True, help="20 to 80 %% transitions in ns")
    parser.add_argument("--load", default="20f", help="load on each output")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--divisions", type=int, default=DIVISIONS, help="time steps per ramp")
    args = parser.parse_args(argv)

    print(f"constraints: {args.cell} at {args.corner}, transitions {' '.join(f'{t:g}' for t in args.transition)} ns,"
          f" run folder {args.out}")
    started = clock.monotonic()
    try:
        cell = logic.load(Path(args.cells) / args.cell)
        figures = measure(cell, args.netlist, args.corner, args.transition, farad(args.load), args.out,
                          divisions=args.divisions)
    except (ConstraintError, ngspice.NgspiceError, logic.InputError) as error:
        print(f"constraints: error: {error}", file=sys.stderr)
        return 2
    for kind, rows in figures.items():
        for port, row in rows.items():
            for transition, figure in zip(args.transition, row):
                print(f"{kind}_{port}_t{transition:g}_ns = {figure:.4f}")
    print(f"constraints: done in {clock.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
