# Energy per cycle

import math

import pytest

from umtuck.electrical import cycle_energy, data_change, logic, ngspice

CASES = "tests/cases/cycle_energy"


@pytest.fixture(scope="module")
def buffer(root):
    return logic.load(root / "cells" / "umt_pfal_buf_1")


def ramp_loss(resistance, capacitance, volts, ramp):
    """Energy lost charging C through R by a linear ramp of the given time, by hand."""
    tau = resistance * capacitance
    return capacitance * volts ** 2 * (tau / ramp) * (1 - (tau / ramp) * (1 - math.exp(-ramp / tau)))


def echoed(cell, judged, energies):
    return {f"e{offset}": energy for offset, energy in zip(range(len(judged)), energies)}


# energy meter

def test_rc_outputs_lose_what_the_ramp_formula_gives(root, tmp_path):
    # Each output is 20 fF charged from PC through 10 kOhm, so a cycle loses two ramp losses on each output,
    # one as PC rises and one as it falls.
    case = root / CASES / "umt_case_rc"
    corner = ngspice.corners()["tt"]
    cycles, body = cycle_energy.measure(case, case / "umt_case_rc.spice", ngspice.header(corner), tmp_path / "rc",
                                        phase_ns=2.0, steps=200)
    expected = 2 * 2 * ramp_loss(10e3, 20e-15, corner.vdd, 2e-9)
    for cycle in cycles:
        print(f"cycle {cycle.index}: {cycle.energy_j * 1e15:.4f} fJ against {expected * 1e15:.4f} fJ by hand")
        assert cycle.energy_j == pytest.approx(expected, rel=0.01)
    assert body is None


def test_body_on_pc_reads_its_current(root, tmp_path):
    case = root / CASES / "umt_case_rc"
    cycles, body = cycle_energy.measure(case, case / "umt_case_rc.spice", ngspice.header(ngspice.corners()["tt"]),
                                        tmp_path / "rc", phase_ns=2.0, body="PC")
    print(f"a cell with no body draws {body.peak_a} A at most")
    assert body.peak_a == pytest.approx(0, abs=1e-12) and body.mean_a == pytest.approx(0, abs=1e-12)


# cycles and their split

def test_cycles_are_split_by_whether_the_output_flips(buffer):
    settle, judged = data_change.order(buffer)
    energies = [10e-15, 30e-15, 12e-15, 28e-15][:len(judged)]
    cycles = cycle_energy.cycles_of(buffer, settle, judged, echoed(buffer, judged, energies))
    for cycle in cycles:
        print(f"cycle {cycle.index}: A {cycle.previous['A']} then {cycle.vector['A']}, flipped {cycle.flipped}")
        assert cycle.flipped == (cycle.previous["A"] != cycle.vector["A"])
    means = cycle_energy.split(cycles)
    flipped = [cycle.energy_j for cycle in cycles if cycle.flipped]
    repeated = [cycle.energy_j for cycle in cycles if not cycle.flipped]
    assert means["flipped"] == pytest.approx(sum(flipped) / len(flipped))
    assert means["repeated"] == pytest.approx(sum(repeated) / len(repeated))


@pytest.mark.parametrize("value", [None, math.nan, -1e-15])
def test_missing_or_bad_energy_fails(buffer, value):
    settle, judged = data_change.order(buffer)
    results = echoed(buffer, judged, [10e-15] * len(judged))
    if value is None:
        del results["e1"]
    else:
        results["e1"] = value
    with pytest.raises(cycle_energy.EnergyError):
        cycle_energy.cycles_of(buffer, settle, judged, results)


def test_split_needs_both_kinds(buffer):
    settle, judged = data_change.order(buffer)
    cycles = [cycle._replace(flipped=False) for cycle in
              cycle_energy.cycles_of(buffer, settle, judged, echoed(buffer, judged, [1e-15] * len(judged)))]
    with pytest.raises(cycle_energy.EnergyError, match="no flipped cycle"):
        cycle_energy.split(cycles)


def test_body_figures_must_be_echoed():
    with pytest.raises(cycle_energy.EnergyError, match="body_charge"):
        cycle_energy.body_of({"w0": 1e-7, "w1": 2e-7}, 2, 100)
    with pytest.raises(cycle_energy.EnergyError, match="w1"):
        cycle_energy.body_of({"w0": 1e-7, "w1": math.nan, "body_charge": 2e-15}, 2, 100)
    body = cycle_energy.body_of({"w0": 1e-7, "w1": 2e-7, "body_charge": 2e-15}, 2, 100)
    assert body.mean_a == pytest.approx(2e-8)


@pytest.mark.parametrize("waits", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_body_peak_is_the_greatest_wait_in_either_order(waits):
    results = {"w0": waits[0], "w1": waits[1], "body_charge": 0.0}
    assert cycle_energy.body_of(results, 2, 100).peak_a == 3e-7


# refusals

def test_a_static_cell_or_a_wrong_netlist_is_refused(root, tmp_path):
    header = "* header\n"
    with pytest.raises(cycle_energy.EnergyError, match="no dual-rail"):
        cycle_energy.measure(root / "cells" / "umt_inv_1", root / "cells/umt_inv_1/umt_inv_1.spice", header,
                             tmp_path / "run")
    with pytest.raises(cycle_energy.EnergyError, match="is not umt_pfal_buf_1"):
        cycle_energy.measure(root / "cells" / "umt_pfal_buf_1", root / "cells/umt_pfal_and2_1/umt_pfal_and2_1.spice",
                             header, tmp_path / "run")
    with pytest.raises(data_change.DataChangeError):
        cycle_energy.measure(root / "cells" / "umt_pfal_buf_1", tmp_path / "missing.spice", header, tmp_path / "run")
    with pytest.raises(cycle_energy.EnergyError, match="phase"):
        cycle_energy.measure(root / "cells" / "umt_pfal_buf_1", root / "cells/umt_pfal_buf_1/umt_pfal_buf_1.spice",
                             header, tmp_path / "run", phase_ns=0)


def test_unknown_body_tie_is_refused(buffer):
    with pytest.raises(data_change.DataChangeError, match="body tie"):
        data_change.nodes(buffer, list(buffer.ports), body="nokit")


# command

def test_command_prints_both_means(root, tmp_path, capsys):
    cases = root / CASES
    assert cycle_energy.main(["--cells", str(cases), "--netlists", str(cases / "umt_case_rc"), "--out", str(tmp_path),
                              "--phase", "2", "umt_case_rc"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == "cell,corner,phase_ns,load_ff,repeated_fj,flipped_fj"
    name, corner, phase, load, repeated, flipped = lines[1].split(",")
    assert (name, corner, phase, load) == ("umt_case_rc", "tt", "2", "20")
    assert float(repeated) == pytest.approx(float(flipped), rel=0.01) and float(repeated) > 0


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nocorner"], "no corner nocorner"),
    (["--netlists", "absent"], "extracted netlist is missing"),
])
def test_command_refuses_an_unknown_corner_or_a_missing_netlist(root, tmp_path, capsys, arguments, message):
    cases = root / CASES
    common = {"--cells": str(cases), "--netlists": str(cases / "umt_case_rc"), "--out": str(tmp_path)}
    common.update(dict(zip(arguments[::2], arguments[1::2])))
    argv = [word for pair in common.items() for word in pair] + ["umt_case_rc"]
    assert cycle_energy.main(argv) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
