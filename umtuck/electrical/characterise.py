# Cell characterisation

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from umtuck.electrical import constraints, data_change, logic, ngspice
from umtuck.errors import InputError

# kit's usual grid for static cells; the largest load is left out, where umt_inv_1's rise passes 1.5 ns
STATIC_TRANSITIONS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
STATIC_LOADS_PF = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883)

# dual-rail grid: loads up to max_capacitance, PC transitions from the data-change figure to 50 ns
DUAL_LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02)
DUAL_LAST_NS = 50.0
DUAL_POINTS = 5
RAMP_MARGIN = 1.25
DUAL_LOAD_F = 20e-15
SLEW_SHARE = 0.6

# a point's settling time after its ramp, as a share of the ramp and in ns
SETTLE_SHARE = 0.5
SETTLE_NS = 5.0
STEPS_PER_RAMP = 100
START_NS = 2.0
STATIC_SETTLE_NS_PER_PF = 40.0
STATIC_LEAST_STEP_NS = 0.001
SWITCH_EDGE_NS = 0.1


class CharacteriseError(RuntimeError):
    pass


def dual_transitions(shortest_ramp_ns, last=None, points=None):
    """PC transitions from 0.6 times the data-change figure with margin, rounded up to 0.5 ns, to the last."""
    last, points = last or DUAL_LAST_NS, points or DUAL_POINTS
    first = math.ceil(SLEW_SHARE * RAMP_MARGIN * shortest_ramp_ns * 2) / 2
    if first >= last:
        raise CharacteriseError(f"the first PC transition {first} ns is not below the last, {last} ns")
    ratio = (last / first) ** (1 / (points - 1))
    return tuple(round(first * ratio ** k, 3) for k in range(points - 1)) + (last,)


class Deck:
    """One ngspice process for one cell at one corner: a circuit with parameters and a list of points."""

    def __init__(self, cell, netlist, corner, pdk_root=None, header=None, body=data_change.BODY):
        self.cell, self.corner = cell, corner
        self.vdd = corner.vdd
        self.names, self.control = [], []
        self.parameters = {"ramp": 1e-9, "load_a": 0.0, "load_b": 0.0, "clock_low": 0.0, "clock_high": self.vdd,
                           "fall_at": 1.0, "again_at": 2.0, "switch_at": START_NS * 1e-9,
                           "edge": 1e-9}
        self.sources = {}
        lines = [f"* {cell.name} characterisation at {corner.name}",
                 (header or ngspice.header(corner, pdk_root)).rstrip(), f".include {Path(netlist).resolve()}"]

        # supplies, with the pull-up bodies on PC through a 0 V source when asked
        if body not in data_change.BODIES or (body == "PC" and not cell.dual_rail):
            raise CharacteriseError(f"{cell.name}: no body tie {body!r}")
        lines.append("Vvpwr VPWR 0 {vdd}")
        lines.append("Vvpb VPB 0 {vdd}" if body == "VPWR" else f"Vbody {cell.clock} VPB 0")
        for port in ("VGND", "VNB"):
            lines.append(f"V{port.lower()} {port} 0 0")

        # driven pins: each a ramp between two levels, or a clock pulse
        driven = list(cell.inputs) + ([cell.clock] if cell.dual_rail else [])
        for port in driven:
            if port == cell.clock:
                lines.append(f"Vpin_{port} {port} 0 PWL(0 {{clock_low}} {{start}} {{clock_low}} "
                             f"{{start + ramp}} {{clock_high}} {{fall_at}} {{clock_high}} "
                             f"{{fall_at + ramp}} {{clock_low}} {{again_at}} {{clock_low}} "
                             f"{{again_at + ramp}} {{clock_high}})")
            else:
                self.parameters[f"from_{port}"] = 0.0
                self.parameters[f"to_{port}"] = 0.0
                lines.append(f"Vpin_{port} {port} 0 PWL(0 {{from_{port}}} {{switch_at}} {{from_{port}}} "
                             f"{{switch_at + edge}} {{to_{port}}})")

        # loads on the first two outputs
        outputs = list(cell.outputs) if not cell.dual_rail else [logic.OUTPUT, logic.TWIN]
        self.loads = {output: f"load_{'ab'[k]}" for k, output in enumerate(outputs[:2])}
        for output, parameter in self.loads.items():
            lines.append(f"Cload_{output} {output} 0 {{{parameter}}}")
        lines.append(f"Xdut {' '.join(cell.ports)} {cell.name}")
        if cell.dual_rail:
            self.parameters.update(node_y=0.0, node_y_n=0.0)
            lines.append(f".nodeset v({logic.OUTPUT.lower()})={{node_y}} v({logic.TWIN.lower()})={{node_y_n}}")
        self.circuit = lines

    def point(self, values):
        """Set parameters for the next analysis; inputs switch at the start over the ramp unless told otherwise."""
        values = {"switch_at": START_NS * 1e-9, **values}
        if "ramp" in values:
            values = {"edge": values["ramp"], **values}
        unknown = [name for name in values if name not in self.parameters]
        if unknown:
            raise CharacteriseError(f"unknown deck parameter {unknown[0]}")
        for name, value in values.items():
            self.control.append(f"alterparam {name} = {value:.6g}")
        self.control.append("reset")

    def transient(self, ramp_ns, stop_ns):
        step = ramp_ns / STEPS_PER_RAMP
        self.control.append(f"tran {step:.6g}n {stop_ns:.6g}n")

    def measure(self, name, text):
        self.control += [f"meas tran {name} {text}", f"echo RESULT {name} $&{name}"]
        self.names.append(name)

    def let(self, name, expression):
        self.control += [f"let {name} = {expression}", f"echo RESULT {name} $&{name}"]
        self.names.append(name)

    def text(self):
        parameters = " ".join(f"{name}={value:.6g}" for name, value in self.parameters.items())
        lines = self.circuit + [f".param start={START_NS}n {parameters}", ".control", "set num_threads=1"]
        lines += self.control + ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, folder):
        return ngspice.run(folder, self.text(), self.names, name="characterise")


def levels(cell, vector, vdd):
    """Deck parameters that hold every input at a vector's level."""
    values = {}
    ports = logic.rails(cell, vector) if cell.dual_rail else vector
    for port, level in ports.items():
        values[f"from_{port}"] = values[f"to_{port}"] = level * vdd
    return values


def crossing(signal, level, edge):
    return f"v({signal.lower()}) val={level:.6g} {edge}=1"


def power_sum(cell):
    """ngspice expression of the power that every source delivers."""
    sources = [(port.lower(), f"v{port.lower()}") for port in ("VPWR", "VPB", "VGND", "VNB")]
    driven = list(cell.inputs) + ([cell.clock] if cell.dual_rail else [])
    sources += [(port.lower(), f"vpin_{port.lower()}") for port in driven]
    return " + ".join(f"v({node}) * i({source})" for node, source in sources)


def leakage_points(deck, cell):
    """Leakage of every vector, and for dual-rail cells with the clock low and high; queue these last,
    since they leave the output hints set.

    With the clock high the latch has two stable states, and the DC operating
    point without a hint can land between them and report a crowbar current,
    so the outputs are set by .nodeset to the state's levels and read back."""
    states = []
    for vector in logic.vectors(cell):
        for clock in ((0, 1) if cell.dual_rail else (None,)):
            values = levels(cell, vector, deck.vdd)
            name = f"leak_{len(states)}"
            state = {"name": name, "vector": vector, "clock": clock}
            if clock is not None:
                values.update(clock_low=clock * deck.vdd, clock_high=clock * deck.vdd, node_y=0.0, node_y_n=0.0)
            if clock == 1:
                state["high"] = logic.value(cell, logic.OUTPUT, vector)
                values.update(node_y=deck.vdd * state["high"], node_y_n=deck.vdd * (not state["high"]))
            deck.point(values)
            deck.control.append("op")
            deck.let(name, f"-({power_sum(cell)})")
            if clock == 1:
                deck.let(f"{name}_y", f"v({logic.OUTPUT.lower()})")
                deck.let(f"{name}_y_n", f"v({logic.TWIN.lower()})")
            states.append(state)
    return states


def leakage_of(state, found, vdd):
    """A state's leakage in W, once its outputs read as the state's."""
    power = found[state["name"]]
    if state["clock"] != 1:
        return power
    y, y_n = found[f"{state['name']}_y"], found[f"{state['name']}_y_n"]
    high, low = (y, y_n) if state["high"] else (y_n, y)
    if high < 0.8 * vdd or low > 0.2 * vdd:
        raise CharacteriseError(f"leakage of {state['vector']} with the clock high: the operating point has "
                                f"Y at {y:.3f} V and Y_N at {y_n:.3f} V")
    return power


def static_arcs(deck, cell, transitions, loads):
    """Delay, transition and supply energy of every input-to-output arc at every grid point."""
    arcs = []
    half, low, high = deck.vdd / 2, 0.2 * deck.vdd, 0.8 * deck.vdd
    for output in cell.outputs:
        for port in cell.inputs:
            for vector in logic.vectors(cell):
                if vector[port] != 0:
                    continue
                flipped = dict(vector, **{port: 1})
                before, after = logic.value(cell, output, vector), logic.value(cell, output, flipped)
                if before == after:
                    continue
                for input_edge in ("rise", "fall"):
                    start, end = (vector, flipped) if input_edge == "rise" else (flipped, vector)
                    output_edge = "rise" if logic.value(cell, output, end) else "fall"
                    for i, transition in enumerate(transitions):
                        ramp = transition / SLEW_SHARE
                        for j, load in enumerate(loads):
                            values = levels(cell, start, deck.vdd)
                            values[f"to_{port}"] = end[port] * deck.vdd
                            values.update(ramp=ramp * 1e-9, **{deck.loads[output]: load * 1e-12})
                            deck.point(values)
                            stop = START_NS + ramp + SETTLE_NS + STATIC_SETTLE_NS_PER_PF * load
                            deck.transient(max(ramp, STATIC_LEAST_STEP_NS * STEPS_PER_RAMP), stop)
                            tag = f"{output}_{port}_{input_edge}_{len(arcs)}_{i}_{j}"
                            deck.measure(f"d_{tag}", f"trig {crossing(port, half, input_edge)} "
                                                     f"targ {crossing(output, half, output_edge)}")
                            first, second = (low, high) if output_edge == "rise" else (high, low)
                            deck.measure(f"s_{tag}", f"trig {crossing(output, first, output_edge)} "
                                                     f"targ {crossing(output, second, output_edge)}")
                            deck.measure(f"q_{tag}", f"integ i(vvpwr) from={START_NS}n to={stop}n")
                    arcs.append({"output": output, "input": port, "input_edge": input_edge,
                                 "output_edge": output_edge, "when": start, "index": len(arcs)})
    return arcs


def opposite(cell, vector):
    """The first legal vector whose Y differs from the given one's."""
    high = logic.value(cell, logic.OUTPUT, vector)
    for other in logic.vectors(cell):
        if logic.value(cell, logic.OUTPUT, other) != high:
            return other
    raise CharacteriseError(f"{cell.name}: Y is {int(high)} for every vector, so no arc can be measured")


def switched(cell, earlier, vector, vdd, at_ns):
    """Deck parameters that hold the inputs at an earlier vector, then switch them to a vector by a fast edge."""
    before, after = levels(cell, earlier, vdd), levels(cell, vector, vdd)
    values = {name: before[name] if name.startswith("from_") else after[name] for name in after}
    values.update(switch_at=at_ns * 1e-9, edge=SWITCH_EDGE_NS * 1e-9)
    return values


def dual_arcs(deck, cell, transitions, loads):
    """Delay and transition from PC's rise to each output's rise, for every vector that raises it.

    Each is measured on PC's second rise. The first evaluates a vector that
    raises the other output, and the inputs change to the measured vector by
    a fast edge as the wait begins, so both outputs start the rise at the low
    rail. The first rise alone gave an internal node of a series tree half
    charged by the DC operating point (up to 6 % slower), and an ECRL or
    2N-2N2P output that stays high keeps its residual while PC is low, so a
    rise after the same vector would not start at the low rail."""
    arcs = []
    half, low, high = deck.vdd / 2, 0.2 * deck.vdd, 0.8 * deck.vdd
    for number, vector in enumerate(logic.vectors(cell)):
        output = logic.OUTPUT if logic.value(cell, logic.OUTPUT, vector) else logic.TWIN
        earlier = opposite(cell, vector)
        for i, transition in enumerate(transitions):
            ramp = transition / SLEW_SHARE
            fall_at = START_NS + 2 * ramp
            again_at = fall_at + 2 * ramp
            for j, load in enumerate(loads):
                values = switched(cell, earlier, vector, deck.vdd, fall_at + ramp)
                values.update(ramp=ramp * 1e-9, load_a=0.0, load_b=0.0, fall_at=fall_at * 1e-9,
                              again_at=again_at * 1e-9)
                values[deck.loads[output]] = load * 1e-12
                deck.point(values)
                stop = again_at + ramp * (1 + SETTLE_SHARE) + SETTLE_NS
                deck.transient(ramp, stop)
                tag = f"{output}_{number}_{i}_{j}"
                after = f"td={again_at:.6g}n"
                deck.measure(f"d_{tag}", f"trig {crossing(cell.clock, half, 'rise')} {after} "
                                         f"targ {crossing(output, half, 'rise')} {after}")
                deck.measure(f"s_{tag}", f"trig {crossing(output, low, 'rise')} {after} "
                                         f"targ {crossing(output, high, 'rise')} {after}")
        arcs.append({"output": output, "vector": vector, "number": number})
    return arcs


def input_capacitance(deck, cell, transition):
    """Charge over swing of every input, rising and falling, at one transition with a middle load.

    A dual-rail cell is driven as in a pipeline: for every legal vector the
    high rails rise together while PC is low, and fall together while PC is
    high and the latch holds that vector's value, which .nodeset sets. Each
    high rail's charge is read on its own source."""
    if not cell.dual_rail:
        return _static_capacitance(deck, cell, transition)
    entries = []
    ramp = transition / SLEW_SHARE
    for vector in logic.vectors(cell):
        levels = logic.rails(cell, vector)
        high = logic.value(cell, logic.OUTPUT, vector)
        for edge in ("rise", "fall"):
            begin, end = (0.0, deck.vdd) if edge == "rise" else (deck.vdd, 0.0)
            clock = 0 if edge == "rise" else 1
            values = {f"{side}_{port}": 0.0 for port in cell.inputs for side in ("from", "to")}
            for port in cell.inputs:
                if levels[port]:
                    values.update({f"from_{port}": begin, f"to_{port}": end})
            values.update(clock_low=clock * deck.vdd, clock_high=clock * deck.vdd, load_b=0.005e-12,
                          node_y=deck.vdd * high * clock, node_y_n=deck.vdd * (not high) * clock)
            stop = _ramp_point(deck, values, ramp)
            for port in cell.inputs:
                if not levels[port]:
                    continue
                name = f"c_{port}_{len(entries)}"
                deck.measure(name, f"integ i(vpin_{port.lower()}) from={START_NS - 1}n to={stop}n")
                entries.append({"name": name, "port": port, "edge": edge, "clock": clock,
                                "high": int(high) if clock else None, "vector": dict(vector)})
    return entries


def _static_capacitance(deck, cell, transition):
    """Charge over swing of each input of a static cell, the others low."""
    entries = []
    ramp = transition / SLEW_SHARE
    for port in cell.inputs:
        for edge in ("rise", "fall"):
            values = levels(cell, {name: 0 for name in cell.inputs}, deck.vdd)
            begin, end = (0.0, deck.vdd) if edge == "rise" else (deck.vdd, 0.0)
            values.update({f"from_{port}": begin, f"to_{port}": end, "load_b": 0.0})
            stop = _ramp_point(deck, values, ramp)
            name = f"c_{port}_{len(entries)}"
            deck.measure(name, f"integ i(vpin_{port.lower()}) from={START_NS - 1}n to={stop}n")
            entries.append({"name": name, "port": port, "edge": edge, "clock": None, "high": None})
    return entries


def _ramp_point(deck, values, ramp):
    """Queue one input ramp with 5 fF on the first output, settled after it; give the stop time in ns."""
    deck.point(dict(values, ramp=ramp * 1e-9, load_a=0.005e-12))
    stop = START_NS + ramp * (1 + SETTLE_SHARE) + SETTLE_NS
    deck.transient(ramp, stop)
    return stop


def capacitances_of(entries, found, ports, vdd):
    """Each state's charge over swing in pF, and each input's mean over its states."""
    states = [dict(entry, pf=abs(found[entry["name"]]) / vdd * 1e12) for entry in entries]
    means = {}
    for port in ports:
        values = [state["pf"] for state in states if state["port"] == port]
        if not values:
            raise CharacteriseError(f"no capacitance state of input {port}")
        means[port] = sum(values) / len(values)
    return states, means


def clock_points(deck, cell, transitions, light_load):
    """Energy that PC delivers over its rise and hold and returns over its fall, outputs unloaded,
    and its charge over a rise and hold with the lightest table load on each output.

    The charge is read at the shortest table transition, after a cycle of the
    same vector and after one that raised the other output. An ECRL or 2N-2N2P
    latch draws a crowbar current from PC while it flips, which grows as the
    ramp shortens, so the flipped rise at the fastest ramp draws the most."""
    entries = []
    clock = f"vpin_{cell.clock.lower()}"
    for number, vector in enumerate(logic.vectors(cell)):
        for i, transition in enumerate(transitions):
            ramp = transition / SLEW_SHARE
            fall_at = START_NS + 2 * ramp
            stop = fall_at + ramp + SETTLE_NS
            tag = f"{number}_{i}"
            values = levels(cell, vector, deck.vdd)
            values.update(ramp=ramp * 1e-9, load_a=0.0, load_b=0.0, fall_at=fall_at * 1e-9,
                          again_at=(stop + ramp) * 1e-9, clock_low=0.0, clock_high=deck.vdd)
            deck.point(values)
            deck.transient(ramp, stop)
            deck.measure(f"qu_{tag}", f"integ i({clock}) from={START_NS}n to={fall_at}n")
            deck.control.append(f"let pc_power_{tag} = -v({cell.clock.lower()}) * i({clock})")
            deck.measure(f"er_{tag}", f"integ pc_power_{tag} from={START_NS}n to={fall_at}n")
            deck.measure(f"ef_{tag}", f"integ pc_power_{tag} from={fall_at}n to={stop}n")
            entries.append({"tag": tag, "vector": vector, "transition": i})
        entries += _clock_charges(deck, cell, number, vector, transitions[0], light_load)
    return entries


def _clock_charges(deck, cell, number, vector, transition, light_load):
    """PC's charge over its second rise and hold, after the same vector and after the opposite one."""
    entries = []
    clock = f"vpin_{cell.clock.lower()}"
    ramp = transition / SLEW_SHARE
    fall_at = START_NS + 2 * ramp
    again_at = fall_at + 2 * ramp
    for history, earlier in (("repeated", vector), ("flipped", opposite(cell, vector))):
        values = switched(cell, earlier, vector, deck.vdd, fall_at + ramp)
        values.update(ramp=ramp * 1e-9, load_a=light_load * 1e-12, load_b=light_load * 1e-12,
                      fall_at=fall_at * 1e-9, again_at=again_at * 1e-9, clock_low=0.0, clock_high=deck.vdd)
        deck.point(values)
        stop = again_at + 2 * ramp
        deck.transient(ramp, stop)
        tag = f"{number}_{history}"
        deck.measure(f"qc_{tag}", f"integ i({clock}) from={again_at}n to={stop}n")
        entries.append({"tag": tag, "vector": vector, "history": history})
    return entries


def worst(values):
    """The largest of measured values, which must all be numbers."""
    if not values:
        raise CharacteriseError("no value to pick the worst of")
    return max(values)


def grid(transitions, loads, value):
    """A table of value(i, j) over the transition and load indices."""
    return [[value(i, j) for j in range(len(loads))] for i in range(len(transitions))]


def dual_tables(found, cell, arcs, transitions, loads):
    """Each output's rise arc from PC, keeping the slowest vector at each point, in ns."""
    tables = []
    for output in (logic.OUTPUT, logic.TWIN):
        mine = [arc["number"] for arc in arcs if arc["output"] == output]

        def slowest(kind, i, j, output=output, mine=mine):
            return worst([found[f"{kind}_{output}_{number}_{i}_{j}"] * 1e9 for number in mine])

        tables.append({"output": output, "related": cell.clock, "type": "rising_edge",
                       "cell_rise": grid(transitions, loads, lambda i, j: slowest("d", i, j)),
                       "rise_transition": grid(transitions, loads, lambda i, j: slowest("s", i, j))})
    return tables


def static_tables(found, arcs, transitions, loads, vdd):
    """Delay and transition in ns, and internal energy in pJ: the supply's energy less the load's CV^2
    where the supply charges it."""
    tables = []
    for arc in arcs:
        tag = f"{arc['output']}_{arc['input']}_{arc['input_edge']}_{arc['index']}"
        charged = (lambda j: loads[j] * vdd * vdd) if arc["output_edge"] == "rise" else (lambda j: 0.0)
        tables.append({"output": arc["output"], "related": arc["input"], "when": arc["when"],
                       "input_edge": arc["input_edge"], "output_edge": arc["output_edge"],
                       "delay": grid(transitions, loads, lambda i, j: found[f"d_{tag}_{i}_{j}"] * 1e9),
                       "transition": grid(transitions, loads, lambda i, j: found[f"s_{tag}_{i}_{j}"] * 1e9),
                       "energy": grid(transitions, loads,
                                      lambda i, j: -found[f"q_{tag}_{i}_{j}"] * vdd * 1e12 - charged(j))})
    return tables


def clock_figures(found, cell, clocks, transitions, vdd):
    """PC's capacitance, the most charge over swing with a light load, and unloaded at the middle transition,
    and its energy per rise and fall, over the vectors."""
    count = len(logic.vectors(cell))
    middle = [entry for entry in clocks if entry.get("transition") == len(transitions) // 2]
    charge = [-found[f"qc_{entry['tag']}"] for entry in clocks if "history" in entry]
    unloaded = [-found[f"qu_{entry['tag']}"] for entry in middle]
    return worst(charge) / vdd * 1e12, {
        "unloaded_capacitance_pf": sum(unloaded) / len(unloaded) / vdd * 1e12,
        "rise_energy_pj": [sum(found[f"er_{n}_{i}"] for n in range(count)) / count * 1e12
                           for i in range(len(transitions))],
        "fall_energy_pj": [sum(found[f"ef_{n}_{i}"] for n in range(count)) / count * 1e12
                           for i in range(len(transitions))]}


def characterise(cell, netlist, corner, folder, shortest_ramp_ns=None, pdk_root=None):
    """Every table of one cell at one corner, from one ngspice process."""
    deck = Deck(cell, netlist, corner, pdk_root)
    vdd = corner.vdd

    # queue every point
    if cell.dual_rail:
        if shortest_ramp_ns is None:
            raise CharacteriseError(f"{cell.name}: a dual-rail cell needs its data-change figure")
        transitions, loads = dual_transitions(shortest_ramp_ns), DUAL_LOADS_PF
        arcs = dual_arcs(deck, cell, transitions, loads)
        clocks = clock_points(deck, cell, transitions, loads[0])
    else:
        transitions, loads = STATIC_TRANSITIONS_NS, STATIC_LOADS_PF
        arcs = static_arcs(deck, cell, transitions, loads)
    capacitances = input_capacitance(deck, cell, transitions[len(transitions) // 2])
    leakages = leakage_points(deck, cell)
    found = deck.run(folder)

    # gather the tables
    result = {"cell": cell.name, "kind": cell.kind, "corner": dict(corner._asdict(), label=corner.label),
              "transitions_ns": list(transitions), "loads_pf": list(loads), "shortest_ramp_ns": shortest_ramp_ns,
              "capacitance_pf": {}, "clock": {}}
    if cell.dual_rail:
        result["arcs"] = dual_tables(found, cell, arcs, transitions, loads)
        result["capacitance_pf"][cell.clock], result["clock"] = clock_figures(found, cell, clocks, transitions, vdd)
    else:
        result["arcs"] = static_tables(found, arcs, transitions, loads, vdd)

    # charge over swing of each input, in pF, and leakage in nW
    result["capacitance_states"], means = capacitances_of(capacitances, found, cell.inputs, vdd)
    result["capacitance_pf"].update(means)
    result["leakage_nw"] = [{"vector": state["vector"], "clock": state["clock"],
                             "power": leakage_of(state, found, vdd) * 1e9} for state in leakages]
    return result


def job(cell, netlist, corner, folder, load_f=DUAL_LOAD_F):
    """Characterise one cell at one corner: data-change figure, tables, then setup and hold."""
    started = time.monotonic()
    folder = Path(folder)
    figure = None
    if cell.dual_rail:
        try:
            figure, _ = data_change.shortest_ramp(cell, netlist, ngspice.header(corner), folder / "data_change",
                                                  load_f=load_f)
        except data_change.NoFigure:
            raise CharacteriseError(f"{cell.name} at {corner.name}: no listed ramp works, so no table can start "
                                    "above the data-change figure") from None
    result = characterise(cell, netlist, corner, folder / "tables", figure)
    if cell.dual_rail:
        result["constraints"] = constraints.measure(cell, netlist, corner, result["transitions_ns"], load_f,
                                                    folder / "constraints")
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells at every corner with ngspice.")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--netlists", required=True, help="folder of extracted netlists, CELL.spice")
    parser.add_argument("--out", required=True, help="folder for CELL.CORNER.json and the run folders")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner)")
    parser.add_argument("--threads", type=int, default=os.cpu_count() or 1)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)

    try:
        known = ngspice.corners()
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CharacteriseError(f"no corner {unknown[0]} in the limits")
        cells = [logic.load(Path(args.cells) / name) for name in args.names]
        for cell in cells:
            if not (Path(args.netlists) / f"{cell.name}.spice").is_file():
                raise CharacteriseError(f"{args.netlists}/{cell.name}.spice: extracted netlist is missing")
    except (InputError, CharacteriseError, ngspice.NgspiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2

    # one job a cell and corner, each in its own run folder
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    def task(cell, corner):
        def run():
            print(f"characterise: {cell.name} at {corner.name} started", flush=True)
            result = job(cell, Path(args.netlists) / f"{cell.name}.spice", corner, out / "runs" / f"{cell.name}.{corner.name}")
            (out / f"{cell.name}.{corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
            figure = result["shortest_ramp_ns"]
            print(f"characterise: {cell.name} at {corner.name} in {result['seconds']} s"
                  + (f", shortest working ramp {figure} ns" if figure is not None else ""), flush=True)
            return result
        return run

    # start the cells with the most inputs first, which run longest, so few cores stay busy to the end
    ordered = sorted(cells, key=lambda cell: (not cell.dual_rail, -len(cell.inputs)))
    jobs = [task(cell, known[name]) for cell in ordered for name in names]
    try:
        ngspice.in_parallel(jobs, args.threads)
    except (InputError, CharacteriseError, ngspice.NgspiceError, constraints.ConstraintError, ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
