# Second opinions on characterised figures

import argparse
import json
import sys
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from umtuck import source
from umtuck.electrical import (balance, characterise, constraints, cycle_energy, data_change, input_load, logic,
                               ngspice, second_constraints)
from umtuck.errors import InputError

# within this share, so a factor of two or a swapped edge is caught
DELAY_TOLERANCE = 0.10
CAPACITANCE_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.25
AC_FREQUENCY_HZ = 1e6
AC_POINTS = 19
LOAD_TOLERANCE = 0.30
CYCLE_TOLERANCE = 0.10
BODY_TOLERANCE = 0.25

# the buffer's input value in each cycle of the second energy deck, the first two settling
CYCLE_VALUES = (1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1)

# gate of sky130_fd_pr__nfet_01v8 in the kit's bins for L 0.15 to 0.18 um and W 0.42 to 0.55 um or 0.55 to 1 um,
# which carry the same values
TOXE_M = 4.148e-9
EPSROX = 3.9
CGSO_F_PER_M = 2.449068e-10
CGDO_F_PER_M = 2.449068e-10
DLC_M = 9.87908e-9
EPSILON_0 = 8.854e-12


class SecondError(RuntimeError):
    pass


def library(path):
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: Liberty is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise SecondError(f"{path}: garbled Liberty: {error}") from None


def cell_group(lib, cell):
    found = [group for group in lib.get_groups("cell") if group.args and group.args[0] == cell]
    if len(found) != 1:
        raise SecondError(f"no cell {cell} in the Liberty" if not found else f"cell {cell} is in the Liberty twice")
    return found[0]


def lookup(lib, cell, pin, related, kind):
    """Index vectors and values of one table of a pin's timing group, with its own indices."""
    for group in cell_group(lib, cell).get_groups("pin"):
        if group.args[0] != pin:
            continue
        for timing in group.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related:
                continue
            for entry in timing.groups:
                if entry.group_name != kind:
                    continue
                if any(entry.get(name) is None for name in ("index_1", "index_2")):
                    raise SecondError(f"the {kind} table from {related} to {pin} of {cell} has no index of its own")
                indices = [entry.get_array(name) for name in ("index_1", "index_2")]
                return (numpy.array(indices[0]).ravel(), numpy.array(indices[1]).ravel(), entry.get_array("values"))
    raise SecondError(f"no {kind} table from {related} to {pin} of {cell}")


def pin_capacitance(lib, cell, pin):
    for group in cell_group(lib, cell).get_groups("pin"):
        if group.args[0] == pin:
            if group.get("capacitance") is None:
                raise SecondError(f"pin {pin} of {cell} has no capacitance")
            return float(group["capacitance"])
    raise SecondError(f"no pin {pin} of {cell}")


def crossing(time, wave, level, rising):
    """First time a waveform crosses a level in one direction, interpolated."""
    above = wave >= level if rising else wave <= level
    hits = numpy.nonzero(above[1:] & ~above[:-1])[0]
    if not len(hits):
        raise SecondError(f"the waveform never {'rises' if rising else 'falls'} through {level:.3f} V")
    k = hits[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def waveform(path, columns):
    """Columns of an ngspice wrdata file, written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: waveform is missing")
    try:
        data = numpy.loadtxt(path)
    except ValueError as error:
        raise SecondError(f"{path}: garbled waveform: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 2:
        raise SecondError(f"{path}: expected {columns} columns and two rows or more")
    if not numpy.isfinite(data).all():
        raise SecondError(f"{path}: the waveform holds a value that is not a number")
    return data.T


def inverter_edges(netlist, corner, transition_ns, load_pf, folder):
    """Fall delay and rise transition of umt_inv_1 from a deck written apart from the characteriser."""
    vdd = corner.vdd
    period = 20.0
    ramp = transition_ns / 0.6
    deck = [f"* second opinion: umt_inv_1 edges at {corner.name}", ngspice.header(corner).rstrip(),
            f".include {Path(netlist).resolve()}",
            f"Vsupply supply 0 {vdd}", "Vground ground 0 0",
            f"Vin in 0 PULSE(0 {vdd} 1n {ramp}n {ramp}n {period / 2}n {period}n)",
            "Xinv in ground ground supply supply out umt_inv_1", f"Cout out 0 {load_pf}p",
            ".options method=gear reltol=1e-4",
            ".control", "set wr_singlescale", f"tran 0.5p {period + 1}n", "wrdata edges.txt v(in) v(out)",
            "echo RESULT done 1", "quit", ".endc", ".end"]
    ngspice.run(folder, "\n".join(deck) + "\n", ["done"], name="edges")
    time, wave_in, wave_out = waveform(Path(folder) / "edges.txt", 3)
    input_rise = crossing(time, wave_in, vdd / 2, True)
    fall_delay = crossing(time, wave_out, vdd / 2, False) - input_rise

    # the output's rise follows the input's fall, half a period on
    later = time > input_rise + period / 4 * 1e-9
    rise_from = crossing(time[later], wave_out[later], 0.2 * vdd, True)
    rise_to = crossing(time[later], wave_out[later], 0.8 * vdd, True)
    return fall_delay * 1e9, (rise_to - rise_from) * 1e9


def small_signal_capacitance(netlist, corner, cell, pin, folder, points=AC_POINTS):
    """A rail's charge over its swing from the AC capacitance at evenly spaced biases, clock and other rails low.

    The integral of the small-signal capacitance over the swing is the charge
    that a slow swing moves, so the two methods meet where the cell is quasi-static."""
    if points < 2:
        raise SecondError("the swing needs two bias points or more")
    vdd = corner.vdd
    lines = [f"* second opinion: small-signal capacitance of {cell.name} {pin} at {corner.name}",
             ngspice.header(corner).rstrip(), f".include {Path(netlist).resolve()}",
             f"Vpwr VPWR 0 {vdd}", f"Vpb VPB 0 {vdd}", "Vgnd VGND 0 0", "Vnb VNB 0 0"]
    if cell.dual_rail:
        lines.append(f"Vclock {cell.clock} 0 0")
    for port in cell.inputs:
        lines.append(f"Vin_{port} {port} 0 DC 0 AC {1 if port == pin else 0}")
    lines += [f"Xdut {' '.join(cell.ports)} {cell.name}", ".control"]
    names = []
    for k in range(points):
        bias = vdd * k / (points - 1)
        lines += [f"alter vin_{pin.lower()} dc = {bias:.6g}", f"ac lin 1 {AC_FREQUENCY_HZ} {AC_FREQUENCY_HZ}",
                  f"let c_{k} = -imag(i(vin_{pin.lower()})) / (2 * pi * {AC_FREQUENCY_HZ})", f"echo RESULT c_{k} $&c_{k}"]
        names.append(f"c_{k}")
    lines += ["quit", ".endc", ".end"]
    found = ngspice.run(folder, "\n".join(lines) + "\n", names, name="capacitance")
    values = numpy.array([found[name] for name in names])
    return float(numpy.trapezoid(values, dx=1.0 / (points - 1))) * 1e12


def agree(name, first, second, tolerance):
    """Whether two figures agree within a share of the second, printed either way."""
    if second == 0:
        raise SecondError(f"{name}: the reference figure is zero")
    error = first / second - 1
    ok = abs(error) <= tolerance
    print(f"{name}: {first:.5g} against {second:.5g}, {error * 100:+.1f} %, allowed {tolerance * 100:.0f} %"
          f" {'ok' if ok else 'DISAGREE'}")
    return ok


def inverter_checks(lib, netlists, corner, out):
    """A delay and a transition of the inverter, from a deck of its own."""
    transitions, loads, delays = lookup(lib, "umt_inv_1", "Y", "A", "cell_fall")
    _, _, slews = lookup(lib, "umt_inv_1", "Y", "A", "rise_transition")
    i, j = len(transitions) // 2, len(loads) // 2
    print(f"second: umt_inv_1 at {transitions[i]} ns and {loads[j]} pF, tt")
    delay, slew = inverter_edges(netlists / "umt_inv_1.spice", corner, transitions[i], loads[j], out / "inverter")
    return [agree("umt_inv_1 fall delay, ns", delay, float(delays[i][j]), DELAY_TOLERANCE),
            agree("umt_inv_1 rise transition, ns", slew, float(slews[i][j]), DELAY_TOLERANCE)]


def capacitance_check(result, path, cells, netlists, corner, out):
    """A rail's charge over swing with the clock low, by AC analysis across the swing."""
    rising = [state["pf"] for state in result["capacitance_states"]
              if state["port"] == "A" and state["clock"] == 0 and state["edge"] == "rise"]
    if len(rising) != 1:
        raise SecondError(f"{path}: expected one rising state of A with the clock low, found {len(rising)}")
    buffer = logic.load(Path(cells) / "umt_pfal_buf_1")
    small = small_signal_capacitance(netlists / "umt_pfal_buf_1.spice", corner, buffer, "A", out / "capacitance")
    return [agree("umt_pfal_buf_1 A capacitance, clock low, pF", small, rising[0], CAPACITANCE_TOLERANCE)]


def energy_checks(result, corner):
    """PC's energy per rise and per fall by hand: half its unloaded charge times the peak."""
    clock = result["clock"]
    by_hand = 0.5 * clock["unloaded_capacitance_pf"] * corner.vdd ** 2
    middle = len(result["transitions_ns"]) // 2
    return [agree("umt_pfal_buf_1 PC rise energy, pJ", clock["rise_energy_pj"][middle], by_hand, ENERGY_TOLERANCE),
            agree("umt_pfal_buf_1 PC fall energy, pJ", clock["fall_energy_pj"][middle], -by_hand, ENERGY_TOLERANCE)]


def gate_by_hand(w_um, l_um, on_share):
    """A gate's charge over swing in F: its channel for the share of states that end with it on, and its
    overlaps always."""
    channel = EPSROX * EPSILON_0 / TOXE_M * w_um * 1e-6 * (l_um * 1e-6 - 2 * DLC_M)
    return on_share * channel + (CGSO_F_PER_M + CGDO_F_PER_M) * w_um * 1e-6


def load_check(netlists, cells, corner, out):
    """The buffer's A load from the input-load bench, against its wire and its gate summed by hand.

    A gates one device between PC and Y. A rises with the clock low, when the
    channel forms to 0 V, and falls with PC and Y high, when the channel is off
    from the start, so half of the figure's points count the channel."""
    netlist = netlists / "umt_pfal_buf_1.spice"
    _, _, devices = source.read_spice(Path(cells) / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice")
    gates = [device for device in devices.values() if device.gate == "A"]
    if len(gates) != 1 or {gates[0].drain, gates[0].source} != {"PC", "Y"}:
        raise SecondError("umt_pfal_buf_1: A must gate one device between PC and Y for the hand sum")
    buffer = logic.load(Path(cells) / "umt_pfal_buf_1")
    (_, measured, _), = input_load.measure(buffer, netlist, corner, out / "input_load")["A"]
    wire = balance.wire(balance.capacitors(netlist), "A")
    by_hand = wire + gate_by_hand(gates[0].w, gates[0].l, 1 / 2)
    print(f"second: umt_pfal_buf_1 A load by hand, {wire * 1e15:.4f} fF of wire and "
          f"{(by_hand - wire) * 1e15:.4f} fF of gate ({gates[0].name}, W {gates[0].w:g} um, L {gates[0].l:g} um)")
    return [agree("umt_pfal_buf_1 A input load, tt, fF", measured * 1e15, by_hand * 1e15, LOAD_TOLERANCE)]


def buffer_cycles(netlist, corner, phase_ns, load_f, folder):
    """Energy from PC of each cycle of the buffer after the settling ones, from a deck written apart from the
    energy bench, integrated by numpy; with whether each cycle flips the output."""
    vdd, step = corner.vdd, phase_ns / 100
    rails = {"a": [], "a_n": []}
    for cycle, value in enumerate(CYCLE_VALUES):
        start = 4 * cycle * phase_ns
        high = "a" if value else "a_n"
        rails[high] += [(start, 0), (start + phase_ns, vdd), (start + 2 * phase_ns, vdd), (start + 3 * phase_ns, 0)]
    deck = [f"* second opinion: umt_pfal_buf_1 energy per cycle at {corner.name}", ngspice.header(corner).rstrip(),
            f".include {Path(netlist).resolve()}", f"Vsupply supply 0 {vdd}",
            f"Vclock clock 0 PULSE(0 {vdd} {phase_ns}n {phase_ns}n {phase_ns}n {phase_ns}n {4 * phase_ns}n)"]
    for rail, points in rails.items():
        deck.append(f"V{rail} {rail} 0 PWL(0 0 " + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")")
    deck += ["Xbuffer a a_n clock 0 0 supply supply y y_n umt_pfal_buf_1", f"Cy y 0 {load_f}", f"Cy_n y_n 0 {load_f}",
             ".control", "set wr_singlescale", f"tran {step}n {4 * len(CYCLE_VALUES) * phase_ns}n 0 {step}n",
             "wrdata cycles.txt v(clock) i(vclock)", "echo RESULT done 1", "quit", ".endc", ".end"]
    ngspice.run(folder, "\n".join(deck) + "\n", ["done"], name="cycles")
    time, clock, current = waveform(Path(folder) / "cycles.txt", 3)
    power = -clock * current
    found = []
    for cycle in range(2, len(CYCLE_VALUES)):
        start, stop = 4 * cycle * phase_ns * 1e-9, 4 * (cycle + 1) * phase_ns * 1e-9
        inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
        energy = numpy.trapezoid(power[inside], time[inside])
        found.append((CYCLE_VALUES[cycle] != CYCLE_VALUES[cycle - 1], energy))
    return found


def cycle_energy_check(netlists, cells, corner, out):
    """The buffer's energy per repeated and per flipped cycle at a 25 ns phase, against a deck of its own."""
    netlist = netlists / "umt_pfal_buf_1.spice"
    buffer = logic.load(Path(cells) / "umt_pfal_buf_1")
    cycles, _ = cycle_energy.measure(buffer, netlist, ngspice.header(corner), out / "cycle_energy")
    bench = cycle_energy.split(cycles)
    print(f"second: umt_pfal_buf_1 energy per cycle at a {cycle_energy.PHASE_NS:g} ns phase, tt, by numpy from a "
          f"deck of its own")
    found = buffer_cycles(netlist, corner, cycle_energy.PHASE_NS, cycle_energy.LOAD_F, out / "cycles")
    checks = []
    for kind, flipped in (("repeated", False), ("flipped", True)):
        energies = [energy for each, energy in found if each == flipped]
        checks.append(agree(f"umt_pfal_buf_1 energy per {kind} cycle, fJ", bench[kind] * 1e15,
                            sum(energies) / len(energies) * 1e15, CYCLE_TOLERANCE))
    return checks


def junction_current(netlist, corner, drain_v, folder):
    """Current out of the buffer's pull-up bodies at DC, from a deck of its own: PC, the bodies, A and A_N at
    0 V, Y held at drain_v and Y_N at 0 V."""
    deck = [f"* second opinion: umt_pfal_buf_1 body current at {corner.name}", ngspice.header(corner).rstrip(),
            f".include {Path(netlist).resolve()}", f"Vsupply supply 0 {corner.vdd}", "Vclock clock 0 0",
            "Vbody clock bodies 0", f"Vy y 0 {drain_v:.6g}", "Vy_n y_n 0 0",
            "Xbuffer 0 0 clock 0 0 bodies supply y y_n umt_pfal_buf_1",
            ".control", "op", "let leaving = i(vbody)*-1", "echo RESULT leaving $&leaving", ".endc", ".end"]
    return ngspice.run(folder, "\n".join(deck) + "\n", ["leaving"], name="junction")["leaving"]


def body_current_check(netlists, cells, out):
    """The buffer's peak body current with the bodies on PC, at ss and a 25 ns phase, against the DC current of
    its drain junction at the residual that the data-change bench leaves."""
    corner = ngspice.corners()["ss"]
    netlist = netlists / "umt_pfal_buf_1.spice"
    buffer = logic.load(Path(cells) / "umt_pfal_buf_1")
    header = ngspice.header(corner)
    _, body = cycle_energy.measure(buffer, netlist, header, out / "body_current", body="PC")
    try:
        _, per_ramp = data_change.shortest_ramp(buffer, netlist, header, out / "body_residual",
                                                ramps_ns=(cycle_energy.PHASE_NS,), body="PC")
    except data_change.NoFigure as error:
        raise SecondError(f"umt_pfal_buf_1 with the bodies on PC fails at {cycle_energy.PHASE_NS:g} ns: {error}")
    residual = per_ramp[0].residual_v
    print(f"second: umt_pfal_buf_1 body current at ss with the bodies on PC, by DC with Y held at the "
          f"{residual:.3f} V residual")
    leaving = junction_current(netlist, corner, residual, out / "junction")
    return [agree("umt_pfal_buf_1 peak body current while PC is low, uA", body.peak_a * 1e6, leaving * 1e6,
                  BODY_TOLERANCE)]


def constraint_checks(result, netlists, out):
    """The setup and hold of A at the middle transition, by plain sweeps of its arrival and its fall."""
    middle = len(result["transitions_ns"]) // 2
    transition = result["transitions_ns"][middle]
    netlist = netlists / "umt_pfal_buf_1.spice"
    checks = []
    for kind, sweep, step in (("setup", second_constraints.sweep, second_constraints.STEP_NS),
                              ("hold", second_constraints.sweep_hold, second_constraints.HOLD_STEP_NS)):
        bench = result["constraints"][kind]["A"][middle]
        print(f"second: {kind} of umt_pfal_buf_1 A at {transition} ns, tt, by a sweep of {step} ns steps")
        swept = sweep(netlist, out / kind, "tt", transition, characterise.DUAL_LOAD_F)
        ok = second_constraints.agree(bench, swept, step)
        print(f"umt_pfal_buf_1 A {kind}, ns: {bench:.4f} against a sweep's {swept:.4f}, allowed one step and 10 %"
              f" {'ok' if ok else 'DISAGREE'}")
        checks.append(ok)
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare characterised figures with a second method.")
    parser.add_argument("--results", required=True, help="folder of CELL.CORNER.json")
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--lib", required=True, help="Liberty of the typical corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args(argv)

    out, netlists = Path(args.out), Path(args.netlists)
    try:
        corner = ngspice.corners()["tt"]
        lib = library(args.lib)
        path = Path(args.results) / "umt_pfal_buf_1.tt.json"
        if not path.is_file():
            raise SecondError(f"{path}: characterisation result is missing")
        result = json.loads(path.read_text())
        checks = inverter_checks(lib, netlists, corner, out)
        checks += capacitance_check(result, path, args.cells, netlists, corner, out)
        checks += energy_checks(result, corner)
        checks += load_check(netlists, args.cells, corner, out)
        checks += constraint_checks(result, netlists, out)
        checks += cycle_energy_check(netlists, args.cells, corner, out)
        checks += body_current_check(netlists, args.cells, out)
    except (SecondError, second_constraints.SecondError, constraints.ConstraintError, ngspice.NgspiceError,
            cycle_energy.EnergyError, data_change.DataChangeError,
            balance.BalanceError, input_load.InputLoadError, characterise.CharacteriseError, InputError, KeyError,
            ValueError) as error:
        print(f"second: error: {error}", file=sys.stderr)
        return 2
    failed = not all(checks)
    print("second: FAIL" if failed else "second: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
