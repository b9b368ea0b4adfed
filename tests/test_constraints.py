# Constraint bench and its second opinion

import numpy as np
import pytest

from umtuck.electrical import constraints, logic, ngspice, second_constraints

CASES = "tests/cases/constraints"
BUFFER = "cells/umt_pfal_buf_1/umt_pfal_buf_1.spice"
TRANSITION = 15
LOAD = 20e-15
PEAK = 1.8


@pytest.fixture(scope="module")
def cells(root):
    return {name: logic.load(root / "cells" / name) for name in ("umt_pfal_buf_1", "umt_pfal_and2_1",
                                                                  "umt_pfal_mux2_1", "umt_inv_1")}


def search(label="c0", kind="setup", port="A", side=(), transition=TRANSITION):
    return constraints.Search(label, kind, port, side, "Y", transition)


def probes(found, boundary_s, wrong=(), window=None):
    """Echoed results of a bisection against a cell that reads right from boundary_s on, except at the wrong
    probes and inside the window of shifts (first, last) in seconds, with the restarts above a wrong check."""
    time = constraints.timing(found.transition)
    low, high = (end * time.ramp for end in constraints.BRACKETS[found.kind])
    passing_end = high
    results = {}

    def run(k, x):
        right = x >= boundary_s and k not in wrong and not (window and window[0] <= x < window[1])
        values = {"x": x, "ok": float(right), "right_end": 1.7 if right else 0.3,
                  "twin_end": 0.01 if right else 1.7, "right_mid": 1.79 if right else 0.3,
                  "twin_mid": 0.0 if right else 1.7}
        results.update({f"{found.label}_{name}{k}": value for name, value in values.items()})
        return right

    run(0, high)
    run(1, low)
    k = 2
    for restart in range(constraints.RESTARTS + 1):
        for _ in range(constraints.STEPS):
            x = (low + high) / 2
            low, high = (low, x) if run(k, x) else (x, high)
            k += 1
        failed = None
        for offset in constraints.CHECKS:
            x = min(high + offset * time.ramp, passing_end)
            right = run(k, x)
            k += 1
            if not right:
                failed = x
                break
        if failed is None or restart == constraints.RESTARTS:
            break
        low, high = failed, passing_end
    results[f"{found.label}_figure"] = high
    return results


# judge

@pytest.mark.parametrize("peak, limit", [(1.8, 1.44), (1.6, 1.28)])
def test_high_rail_just_past_and_under_80_percent(peak, limit):
    for right, verdict in ((limit, True), (limit - 1e-4, False)):
        print(f"peak {peak} V: high rail {right:.4f} V reads {verdict}")
        assert constraints.reads_right(right, 0.0, 1.79, 0.0, peak) is verdict
        assert constraints.reads_right(1.79, 0.0, right, 0.0, peak) is verdict


@pytest.mark.parametrize("peak, limit", [(1.8, 0.36), (1.6, 0.32)])
def test_low_rail_just_under_and_past_20_percent(peak, limit):
    for twin, verdict in ((limit, True), (limit + 1e-4, False)):
        print(f"peak {peak} V: low rail {twin:.4f} V reads {verdict}")
        assert constraints.reads_right(1.79, twin, 1.79, 0.0, peak) is verdict
        assert constraints.reads_right(1.79, 0.0, 1.79, twin, peak) is verdict


def test_deck_judges_as_python_does(tmp_path):
    cases = [(1.44, 0.36, 1.44, 0.36), (1.4399, 0.36, 1.5, 0.1), (1.5, 0.3601, 1.5, 0.1),
             (1.5, 0.1, 1.4399, 0.1), (1.5, 0.1, 1.5, 0.3601), (0.2, 1.6, 0.1, 1.7)]
    lines = ["* judge alone", "V1 a 0 1", "R1 a 0 1", ".control", "op"]
    for index, (re_, te, rm, tm) in enumerate(cases):
        lines += [f"let re = {re_}", f"let te = {te}", f"let rm = {rm}", f"let tm = {tm}",
                  f"let ok = {constraints.rule(PEAK)}", f"echo RESULT ok{index} $&ok"]
    lines += [".endc", ".end"]
    results = ngspice.run(tmp_path / "judge", "\n".join(lines) + "\n", [f"ok{index}" for index in range(len(cases))])
    for index, readings in enumerate(cases):
        print(readings, results[f"ok{index}"])
        assert bool(results[f"ok{index}"]) is constraints.reads_right(*readings, PEAK)
    assert [results[f"ok{index}"] for index in range(len(cases))] == [1, 0, 0, 0, 0, 0]


# side states

def test_side_states_make_the_input_decide(cells):
    assert constraints.sides(cells["umt_pfal_buf_1"], "A") == [()]
    assert constraints.sides(cells["umt_pfal_and2_1"], "A") == [(("B", 1),)]
    assert constraints.sides(cells["umt_pfal_and2_1"], "B_N") == [(("A", 1),)]
    assert constraints.sides(cells["umt_pfal_mux2_1"], "A0_N") == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert constraints.sides(cells["umt_pfal_mux2_1"], "S") == [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))]


def test_expected_output_follows_the_rail(cells):
    found = constraints.searches(cells["umt_pfal_mux2_1"], [TRANSITION], ["S", "S_N"], ["setup"])
    raised = {(each.port, each.side): each.high for each in found}
    print(raised)
    assert raised[("S", (("A0", 0), ("A1", 1)))] == "Y" and raised[("S", (("A0", 1), ("A1", 0)))] == "Y_N"
    assert raised[("S_N", (("A0", 0), ("A1", 1)))] == "Y_N" and raised[("S_N", (("A0", 1), ("A1", 0)))] == "Y"
    assert [each.high for each in found] == sorted((each.high for each in found), key=lambda high: high != "Y")


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_side_state_is_kept_in_both_orders(first, second):
    found = [search("c0", side=(("S", 0),), transition=6), search("c1", side=(("S", 1),), transition=6),
             search("c2", kind="hold", side=(("S", 0),), transition=6),
             search("c3", kind="hold", side=(("S", 1),), transition=6)]
    table = constraints.gather(found, [first, second, -first, -second], [6])
    print(table)
    assert table == {"setup": {"A": [2.0]}, "hold": {"A": [-1.0]}}


# replay

@pytest.mark.parametrize("boundary_ns", [-3.0, 0.8, 9.5])
def test_replay_lands_on_the_passing_side_of_the_edge(boundary_ns):
    found = search()
    figure = constraints.replay(found, probes(found, boundary_ns * 1e-9), PEAK)
    quantum = 3 * constraints.timing(TRANSITION).ramp / 2 ** constraints.STEPS * 1e9
    print(f"edge {boundary_ns} ns, figure {figure:.4f} ns, step {quantum:.4f} ns")
    assert boundary_ns <= figure < boundary_ns + quantum


@pytest.mark.parametrize("check", [0, 1])
def test_wrong_check_searches_again_above_it(check):
    found = search()
    wrong_probe = constraints.PROBES + check
    results = probes(found, 1e-9, wrong=(wrong_probe,))
    figure = constraints.replay(found, results, PEAK)
    above = results[f"c0_x{wrong_probe}"] * 1e9
    print(f"check {check} reads wrong at {above:.4f} ns, figure {figure:.4f} ns")
    assert figure > above
    assert f"c0_x{wrong_probe + 1}" in results


def test_wrong_window_above_the_edge_gives_its_top():
    # right from -3 ns, wrong again from -2.9 to -2.5 ns, as a latch that resolves by turns
    found = search(kind="hold")
    results = probes(found, -3e-9, window=(-2.9e-9, -2.5e-9))
    figure = constraints.replay(found, results, PEAK)
    quantum = 3 * constraints.timing(TRANSITION).ramp / 2 ** constraints.STEPS * 1e9
    print(f"edge -3 ns with a wrong window from -2.9 to -2.5 ns: figure {figure:.4f} ns")
    assert -2.5 <= figure < -2.5 + quantum


def test_wrong_checks_past_every_restart_are_an_error():
    found = search()
    checks = [constraints.PROBES + restart * (constraints.STEPS + len(constraints.CHECKS))
              for restart in range(constraints.RESTARTS + 1)]
    results = probes(found, 1e-9, wrong=checks)
    with pytest.raises(constraints.ConstraintError, match="right and wrong alternate near the edge 4 times"):
        constraints.replay(found, results, PEAK)
    assert constraints.replay(found, probes(found, 1e-9, wrong=checks[:-1]), PEAK) > 1.0


def test_checks_stop_at_the_passing_end():
    found = search()
    results = probes(found, 24.99e-9)
    assert results["c0_x15"] == results["c0_x0"]
    assert constraints.replay(found, results, PEAK) == pytest.approx(25.0, abs=0.02)


def test_passing_end_that_fails_is_an_error():
    found = search()
    with pytest.raises(constraints.ConstraintError, match="passing end 25 ns does not pass"):
        constraints.replay(found, probes(found, 60e-9), PEAK)


def test_failing_end_that_passes_is_an_error():
    found = search()
    with pytest.raises(constraints.ConstraintError, match="failing end -25 ns does not fail"):
        constraints.replay(found, probes(found, -30e-9), PEAK)


@pytest.mark.parametrize("garble, message", [
    (lambda results: results.pop("c0_twin_mid5"), "printed no c0_twin_mid5"),
    (lambda results: results.update(c0_x6=results["c0_x6"] + 1e-9), "probe 6 ran at"),
    (lambda results: results.update(c0_ok4=1 - results["c0_ok4"]), "probe 4 reads"),
    (lambda results: results.pop("c0_figure"), "figure None"),
])
def test_garbled_results_fail(garble, message):
    found = search()
    results = probes(found, 1e-9)
    garble(results)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.replay(found, results, PEAK)


def test_reading_at_a_limit_follows_the_deck():
    found = search()
    results = probes(found, 1e-9)
    results["c0_right_end3"] = 1.440001
    results["c0_ok3"] = 0.0
    assert constraints.reading(results, found, 3, PEAK)[1] is False


def test_ngspice_fault_is_an_error(root, cells, tmp_path, monkeypatch):
    def garbled(folder, deck, expect, name):
        raise ngspice.NgspiceError("result c0_x0 = nan is not a number")
    monkeypatch.setattr(constraints.ngspice, "run", garbled)
    with pytest.raises(constraints.ConstraintError, match="is not a number"):
        constraints.measure(cells["umt_pfal_buf_1"], root / BUFFER, "tt", [TRANSITION], LOAD, tmp_path)


# inputs

def test_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(constraints.ConstraintError, match="netlist is missing"):
        constraints.measure(cells["umt_pfal_buf_1"], tmp_path / "none.spice", "tt", [TRANSITION], LOAD, tmp_path)


def test_cell_without_clock_fails(root, cells, tmp_path):
    for cell in (cells["umt_inv_1"], cells["umt_pfal_buf_1"]._replace(clock="")):
        with pytest.raises(constraints.ConstraintError, match="has no power clock"):
            constraints.measure(cell, root / BUFFER, "tt", [TRANSITION], LOAD, tmp_path)


def test_netlist_of_another_cell_fails(root, cells, tmp_path):
    with pytest.raises(constraints.ConstraintError, match="are not those of umt_pfal_and2_1"):
        constraints.measure(cells["umt_pfal_and2_1"], root / BUFFER, "tt", [TRANSITION], LOAD, tmp_path)


@pytest.mark.parametrize("transitions", [[], [0], [15, 15]])
def test_bad_transitions_fail(root, cells, tmp_path, transitions):
    with pytest.raises(constraints.ConstraintError, match="positive and distinct"):
        constraints.measure(cells["umt_pfal_buf_1"], root / BUFFER, "tt", transitions, LOAD, tmp_path)


def test_kit_that_is_not_there_fails(root, cells, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(constraints.ConstraintError, match="PDK_ROOT must name the kit"):
        constraints.measure(cells["umt_pfal_buf_1"], root / BUFFER, "tt", [TRANSITION], LOAD, tmp_path)


def test_unknown_corner_fails(root, cells, tmp_path):
    with pytest.raises(constraints.ConstraintError, match="corner 'nokit'"):
        constraints.measure(cells["umt_pfal_buf_1"], root / BUFFER, "nokit", [TRANSITION], LOAD, tmp_path)


def test_nothing_to_measure_fails(cells):
    with pytest.raises(constraints.ConstraintError, match="nothing to measure"):
        constraints.searches(cells["umt_pfal_buf_1"], [TRANSITION], kinds=[])


def test_unknown_port_or_kind_fails(cells):
    with pytest.raises(constraints.ConstraintError, match="B is no input"):
        constraints.searches(cells["umt_pfal_buf_1"], [TRANSITION], ["B"])
    with pytest.raises(constraints.ConstraintError, match="neither setup nor hold"):
        constraints.searches(cells["umt_pfal_buf_1"], [TRANSITION], kinds=["removal"])


@pytest.mark.parametrize("kind, shift", [("setup", 25.01), ("setup", -25.01), ("hold", 50.01), ("hold", -25.01)])
def test_shift_outside_the_bracket_fails(root, cells, tmp_path, kind, shift):
    with pytest.raises(constraints.ConstraintError, match="lies outside"):
        constraints.verdicts(cells["umt_pfal_buf_1"], root / BUFFER, "tt", TRANSITION, LOAD, tmp_path,
                             [(kind, "A", None, shift)])


@pytest.mark.parametrize("text, farads", [("20f", 20e-15), ("0.02p", 20e-15), ("2e-14", 2e-14), ("20fF", 20e-15)])
def test_loads_are_read(text, farads):
    assert constraints.farad(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "twenty", "-20f", "20x"])
def test_garbled_load_fails(text):
    with pytest.raises(constraints.ConstraintError, match="is not a capacitance"):
        constraints.farad(text)


# ngspice

def test_thirty_percent_inside_each_constraint_fails(root, cells, tmp_path):
    netlist = root / BUFFER
    figures = constraints.measure(cells["umt_pfal_buf_1"], netlist, "tt", [TRANSITION], LOAD, tmp_path / "bench",
                                  ports=["A"])
    setup, hold = figures["setup"]["A"][0], figures["hold"]["A"][0]
    print(f"A at tt, {TRANSITION} ns: setup {setup:.4f} ns, hold {hold:.4f} ns")
    assert abs(setup) > 0.1 and abs(hold) > 0.1

    # a shift of 0.3 times the magnitude towards violation is earlier for both kinds
    cases = [("setup", "A", None, setup), ("setup", "A", None, setup - 0.3 * abs(setup)),
             ("hold", "A", None, hold), ("hold", "A", None, hold - 0.3 * abs(hold))]
    verdicts = constraints.verdicts(cells["umt_pfal_buf_1"], netlist, "tt", TRANSITION, LOAD, tmp_path / "check", cases)
    for case, verdict in zip(cases, verdicts):
        print(f"{case[0]} of A at {case[3]:.4f} ns reads {'right' if verdict else 'wrong'}")
    assert verdicts == [True, False, True, False]


def test_ramp_too_short_for_the_cell_does_not_bracket(root, cells, tmp_path):
    with pytest.raises(constraints.ConstraintError, match="2 of 2 searches failed") as error:
        constraints.measure(cells["umt_pfal_buf_1"], root / BUFFER, "tt", [0.6], LOAD, tmp_path, ports=["A"])
    print(error.value)
    assert "setup of A, 0.6 ns transition: the passing end 1 ns does not pass" in str(error.value)


def test_command_prints_every_figure(root, tmp_path, capsys):
    code = constraints.main(["--cell", "umt_pfal_buf_1", "--netlist", str(root / BUFFER), "--corner", "tt",
                             "--transition", "6", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    for name in ("setup_A_t6_ns", "setup_A_N_t6_ns", "hold_A_t6_ns", "hold_A_N_t6_ns"):
        assert f"{name} = " in out


def test_command_reports_a_missing_netlist(tmp_path, capsys):
    code = constraints.main(["--cell", "umt_pfal_buf_1", "--netlist", str(tmp_path / "none.spice"),
                             "--transition", "6", "--out", str(tmp_path)])
    assert code == 2 and "netlist is missing" in capsys.readouterr().err


# second opinion

def test_second_opinion_agrees_with_the_bench(root, tmp_path):
    bench, second = second_constraints.opinion(root / BUFFER, tmp_path, "tt", TRANSITION, LOAD)
    print(f"setup of A at tt, {TRANSITION} ns, 20 fF: bench {bench:.4f} ns, sweep {second:.4f} ns")
    assert second_constraints.agree(bench, second)


@pytest.mark.parametrize("bench, ok", [
    (1.0 + 0.35 - 1e-6, True), (1.0 + 0.35 + 1e-6, False),
    (1.0 - 0.35 + 1e-6, True), (1.0 - 0.35 - 1e-6, False),
])
def test_agreement_just_inside_and_past_the_limit(bench, ok):
    # a sweep figure of 1 ns allows one 0.25 ns step plus 0.1 ns
    assert second_constraints.agree(bench, 1.0) is ok


@pytest.mark.parametrize("bench, second", [(0.8, 1.6), (1.6, 0.8), (0.8, 0.8 + 12.5), (0.8 + 12.5, 0.8)])
def test_factor_of_two_or_a_swapped_edge_disagrees(bench, second):
    # a swapped edge moves the figure by half a 25 ns ramp
    assert not second_constraints.agree(bench, second)


@pytest.mark.parametrize("runs", [[(1.0, True), (0.75, False), (1.25, True)], [(0.75, False), (1.25, True), (1.0, True)]])
def test_sweep_figure_in_any_order(runs):
    assert second_constraints.figure(runs) == 1.0


def test_sweep_window_that_does_not_bracket_fails():
    with pytest.raises(second_constraints.SecondError, match="too early"):
        second_constraints.figure([(1.0, False), (0.5, False)])
    with pytest.raises(second_constraints.SecondError, match="too late"):
        second_constraints.figure([(1.0, True), (0.5, True)])


@pytest.mark.parametrize("runs", [[(8.0, True), (7.5, False), (8.5, True)], [(7.5, False), (8.5, True), (8.0, True)]])
def test_hold_sweep_figure_in_any_order(runs):
    assert second_constraints.hold_figure(runs) == 8.0


def test_hold_sweep_keeps_the_earliest_hold_after_the_last_failure():
    # a pass below a failure is no figure
    runs = [(6.0, True), (6.5, False), (7.0, True), (7.5, True)]
    assert second_constraints.hold_figure(runs) == 7.0


def test_hold_sweep_window_that_does_not_bracket_fails():
    with pytest.raises(second_constraints.SecondError, match="too early"):
        second_constraints.hold_figure([(7.0, False), (8.0, False)])
    with pytest.raises(second_constraints.SecondError, match="too late"):
        second_constraints.hold_figure([(7.0, True), (8.0, True)])


def test_hold_sweep_of_the_buffer_agrees_with_the_bench(root, tmp_path):
    bench = constraints.measure("umt_pfal_buf_1", root / BUFFER, "tt", [TRANSITION], LOAD, tmp_path / "bench",
                                ports=["A"], kinds=["hold"])["hold"]["A"][0]
    second = second_constraints.sweep_hold(root / BUFFER, tmp_path / "sweep", "tt", TRANSITION, LOAD)
    print(f"hold of A at tt, {TRANSITION} ns, 20 fF: bench {bench:.4f} ns, sweep {second:.4f} ns")
    assert second_constraints.agree(bench, second, second_constraints.HOLD_STEP_NS)
    assert not second_constraints.agree(bench, 2 * second, second_constraints.HOLD_STEP_NS)


def test_hold_sweep_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(second_constraints.SecondError, match="netlist is missing"):
        second_constraints.sweep_hold(tmp_path / "absent.spice", tmp_path / "sweep")


def wave(tmp_path, columns, rows):
    path = tmp_path / "run.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return path


def test_judge_reads_its_own_edges(tmp_path):
    # previous cycle evaluates Y_N, then A arrives 2 ns before PC's second 50 % point at 50 ns
    time = np.linspace(0, 62e-9, 621)
    pc = np.interp(time, [0, 5e-9, 15e-9, 25e-9, 35e-9, 45e-9, 55e-9], [0, 0, 1.8, 1.8, 0, 0, 1.8])
    a = np.interp(time, [0, 43e-9, 53e-9], [0, 0, 1.8])
    y = np.where(time > 50e-9, 1.7, 0.0)
    y_n = np.where((time > 12e-9) & (time < 40e-9), 1.7, 0.0)
    path = wave(tmp_path, second_constraints.COLUMNS, np.column_stack([time, pc, a, y, y_n]))
    setup, right = second_constraints.judge(path)
    print(f"setup {setup:.4f} ns, {'right' if right else 'wrong'}")
    assert setup == pytest.approx(2.0, abs=1e-3) and right


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(second_constraints.SecondError, match="waveform is missing"):
        second_constraints.judge(tmp_path / "none.txt")
    with pytest.raises(second_constraints.SecondError, match="expected columns"):
        second_constraints.judge(wave(tmp_path, ("time", "v(pc)"), [(0, 0)] * 20))
    path = tmp_path / "garbled.txt"
    path.write_text(" ".join(second_constraints.COLUMNS) + "\n" + "0 0 0 0 x\n" * 20)
    with pytest.raises(second_constraints.SecondError, match="garbled waveform"):
        second_constraints.judge(path)


def test_hold_that_reads_right_at_the_failing_end_is_that_end():
    found = search(kind="hold")
    results = probes(found, -30e-9)
    low = constraints.BRACKETS["hold"][0] * constraints.timing(TRANSITION).ramp
    results["c0_figure"] = low
    figure = constraints.replay(found, results, PEAK)
    print(f"hold bounded at the failing end, {figure:.3f} ns")
    assert figure == pytest.approx(low * 1e9)


def test_hold_at_the_failing_end_needs_that_figure_from_ngspice():
    found = search(kind="hold")
    results = probes(found, -30e-9)
    with pytest.raises(constraints.ConstraintError, match="failing end reads right, but ngspice's figure"):
        constraints.replay(found, results, PEAK)
