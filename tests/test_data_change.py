# Data-change bench

import itertools

import pytest

from umtuck.electrical import data_change, logic, ngspice

CASES = "tests/cases/data_change"
BUFFER = "cells/umt_pfal_buf_1/umt_pfal_buf_1.spice"
PEAK = 1.6

# The buffer's source subcircuit at ss (20 fF, 50 steps a phase) has its edge between 5.1 and 5.2 ns.
# At 5.1 ns Y_N ends evaluate at 1.262 V, 18 mV short of 80 % of the peak.
FAILING_NS, WORKING_NS = 5.1, 5.2


def fake_cell(pairs):
    """A dual-rail cell with the given number of input pairs and a parity function."""
    rails = [f"I{index}" for index in range(pairs)]
    inputs = tuple(port for rail in rails for port in (rail, f"{rail}_N"))
    ports = inputs + ("PC", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N")
    return logic.Cell(f"umt_case{pairs}", "dual-rail", ports, inputs, "PC", {"Y": " ^ ".join(rails)})


def passing(judged, index=0, peak=PEAK):
    """Echoed samples of one ramp at which every cycle reads right."""
    results = {f"r{index}_peak": peak}
    for offset, vector in enumerate(judged):
        high = vector["A"] == 1
        for tag in ("e", "h"):
            results[data_change.name_of(index, offset, "y", tag)] = 1.5 if high else 0.05
            results[data_change.name_of(index, offset, "yn", tag)] = 0.05 if high else 1.5
        results[data_change.name_of(index, offset, "y", "r")] = 0.8 if high else 0.0
        results[data_change.name_of(index, offset, "yn", "r")] = 0.0 if high else 0.8
    return results


def ramp(ramp_ns, passed):
    failures = () if passed else (data_change.Reading(2, {"A": 1}, {"A": 0}, "mid-hold", False, 1.0, 0.5),)
    return data_change.Ramp(ramp_ns, PEAK, failures, 0.8)


@pytest.fixture(scope="module")
def buffer(root):
    return logic.load(root / "cells" / "umt_pfal_buf_1")


# judge

@pytest.mark.parametrize("expected", [True, False])
def test_high_rail_just_past_and_under_80_percent(expected):
    for high, verdict in ((1.281, True), (1.279, False)):
        y, y_n = (high, 0.1) if expected else (0.1, high)
        print(f"expected Y {expected}: high rail {high} V of {PEAK} V reads {verdict}")
        assert data_change.judge(expected, y, y_n, PEAK) is verdict


@pytest.mark.parametrize("expected", [True, False])
def test_low_rail_just_under_and_past_20_percent(expected):
    for low, verdict in ((0.319, True), (0.321, False)):
        y, y_n = (1.5, low) if expected else (low, 1.5)
        print(f"expected Y {expected}: low rail {low} V of {PEAK} V reads {verdict}")
        assert data_change.judge(expected, y, y_n, PEAK) is verdict


def test_rails_the_wrong_way_round_fail():
    assert data_change.judge(True, 1.5, 0.05, PEAK) and not data_change.judge(False, 1.5, 0.05, PEAK)


# order of the cycles

@pytest.mark.parametrize("pairs", [1, 2, 3])
def test_every_ordered_pair_is_judged_once(pairs):
    cell = fake_cell(pairs)
    settle, judged = data_change.order(cell)
    cycles = settle + judged
    seen = [(tuple(cycles[index - 1].values()), tuple(cycles[index].values()))
            for index in range(len(settle), len(cycles))]
    legal = [tuple(vector.values()) for vector in logic.vectors(cell)]
    print(f"{pairs} input pairs: {len(legal)} vectors, {len(judged)} judged cycles after {len(settle)} settling")
    assert len(settle) == data_change.SETTLING
    assert sorted(seen) == sorted(itertools.product(legal, repeat=2))


@pytest.mark.parametrize("count", [1, 2, 4, 8])
def test_de_bruijn_is_cyclic(count):
    sequence = data_change.de_bruijn(count)
    pairs = {(sequence[index - 1], sequence[index]) for index in range(len(sequence))}
    assert len(sequence) == count * count and len(pairs) == count * count


def test_de_bruijn_of_nothing_fails():
    with pytest.raises(ValueError, match="one symbol"):
        data_change.de_bruijn(0)


# deck

def test_input_rail_is_pipelined():
    # carried in cycles 0, 1 and 3: up in each wait, down in each hold
    points = data_change.waveform([True, True, False, True])
    print(points)
    assert points == ["{0*tr} 0", "{1*tr} {vdd}", "{2*tr} {vdd}", "{3*tr} 0",
                      "{4*tr} 0", "{5*tr} {vdd}", "{6*tr} {vdd}", "{7*tr} 0",
                      "{12*tr} 0", "{13*tr} {vdd}", "{14*tr} {vdd}", "{15*tr} 0"]
    assert data_change.waveform([False, True])[0] == "0 0"


def test_deck_samples_and_ports(root, buffer):
    netlist = root / BUFFER
    name, ports = data_change.subcircuit(netlist)
    settle, judged = data_change.order(buffer)
    text, expect = data_change.deck(buffer, netlist, ports, "* header\n", settle, judged, 20e-15, (10,))
    print(text[:600])

    # first judged cycle is the third, so it evaluates from 90 to 100 ns
    assert "Xcell a a_n pc 0 0 vpwr vpwr y y_n umt_pfal_buf_1" in text
    assert "meas tran s find v(y_n) at=100n" in text and "meas tran s find v(y) at=105n" in text
    assert "meas tran s find v(y) at=120n" in text
    assert "Cy y 0 2e-14" in text and "Cy_n y_n 0 2e-14" in text
    assert "alterparam tr = 10n" in text and "tran 0.2n 245n 0 0.2n" in text
    assert len(expect) == 1 + len(judged) * 6


def test_body_on_pc_goes_through_a_reading_source(root, buffer):
    netlist = root / BUFFER
    name, ports = data_change.subcircuit(netlist)
    settle, judged = data_change.order(buffer)
    text, _ = data_change.deck(buffer, netlist, ports, "* header\n", settle, judged, 20e-15, (10,), body="PC")
    assert "Xcell a a_n pc 0 0 vpb vpwr y y_n umt_pfal_buf_1" in text and "Vbody pc vpb 0" in text
    default, _ = data_change.deck(buffer, netlist, ports, "* header\n", settle, judged, 20e-15, (10,))
    assert "Vbody" not in default


def test_netlist_ports_must_match_the_cell(buffer):
    with pytest.raises(data_change.DataChangeError, match="extra CLK, missing A_N"):
        data_change.nodes(buffer, ["A", "CLK", "PC", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"])


# verdicts

def test_failing_reading_names_its_cycle(buffer):
    settle, judged = data_change.order(buffer)
    results = passing(judged, 0)
    results.update(passing(judged, 1))
    results[data_change.name_of(0, 0, "y", "h")] = 1.0
    results[data_change.name_of(0, 0, "yn", "h")] = 0.5
    per_ramp = data_change.readings(buffer, settle, judged, results, (5, 10))
    print(data_change.describe(buffer, per_ramp[0]))
    print(data_change.describe(buffer, per_ramp[1]))
    assert not per_ramp[0].passed and per_ramp[1].passed
    failure = per_ramp[0].failures[0]
    assert (failure.cycle, failure.previous, failure.vector, failure.point) == (2, {"A": 1}, {"A": 0}, "mid-hold")
    assert per_ramp[1].residual_v == pytest.approx(0.8)
    assert "cycle 2 at mid-hold, A 0 after 1, Y 1.000 V and Y_N 0.500 V" in data_change.describe(buffer, per_ramp[0])


@pytest.mark.parametrize("flags, figure", [
    ([(2, True), (3, False), (4, True), (5, True)], 4),
    ([(2, False), (3, True), (4, False), (5, True), (6, True)], 5),
    ([(2, True), (3, True), (4, True)], 2),
    ([(2, False), (3, False), (4, True)], 4),
])
def test_figure_ignores_a_pass_below_a_fail(flags, figure):
    per_ramp = [ramp(ramp_ns, passed) for ramp_ns, passed in flags]
    for ordered in (per_ramp, per_ramp[::-1]):
        print([(each.ramp_ns, each.passed) for each in ordered], "->", figure)
        assert data_change.pick(ordered) == figure


def test_longest_ramp_failing_gives_no_figure():
    per_ramp = [ramp(2, True), ramp(3, True), ramp(4, False)]
    for ordered in (per_ramp, per_ramp[::-1]):
        with pytest.raises(data_change.NoFigure, match="longest ramp, 4 ns, fails") as caught:
            data_change.pick(ordered)
        assert caught.value.per_ramp == ordered


def test_no_ramp_or_a_ramp_twice_fails():
    with pytest.raises(data_change.DataChangeError, match="no ramp"):
        data_change.pick([])
    with pytest.raises(data_change.DataChangeError, match="twice"):
        data_change.pick([ramp(2, True), ramp(2, True)])


# command

def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header\n.param vdd=1.6\n")
    return path


def command(root, tmp_path, netlist):
    return ["--netlist", str(netlist), "--header", str(header(tmp_path)), "--dir", str(tmp_path / "run"),
            "--cells", str(root / "cells")]


def test_no_figure_prints_the_failing_cycles_and_exits_non_zero(root, tmp_path, monkeypatch, capsys):
    per_ramp = [ramp(10, True), ramp(30, False)]

    def failing(*args, **kwargs):
        raise data_change.NoFigure("the longest ramp, 30 ns, fails, so there is no figure", per_ramp)

    monkeypatch.setattr(data_change, "shortest_ramp", failing)
    code = data_change.main(command(root, tmp_path, root / BUFFER))
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1 and "shortest_ramp_ns" not in out
    assert "ramp 30 ns: FAIL" in out and "cycle 2 at mid-hold: A 0 after 1, Y 1.000 V, Y_N 0.500 V" in err


def test_figure_line(root, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(data_change, "shortest_ramp", lambda *args, **kwargs: (10, [ramp(9, False), ramp(10, True)]))
    code = data_change.main(command(root, tmp_path, root / BUFFER))
    out = capsys.readouterr().out
    print(out)
    assert code == 0 and "shortest_ramp_ns = 10\n" in out and "residual_v = 0.8000" in out
    assert [line for line in out.splitlines() if "=" in line] == ["shortest_ramp_ns = 10", "residual_v = 0.8000"]


@pytest.mark.parametrize("netlist, words", [
    ("absent.spice", "netlist is missing"),
    ("two_subcircuits.spice", "expected one subcircuit, found 2"),
    ("no_logic.spice", "umt_nologic_1.logic.toml:0: logic file is missing"),
])
def test_bad_input_fails_with_a_message(root, tmp_path, capsys, netlist, words):
    code = data_change.main(command(root, tmp_path, root / CASES / netlist))
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and words in err


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert data_change.main([]) == 2
    assert "no netlist (SIGNOFF_NETLIST) given" in capsys.readouterr().err


@pytest.mark.parametrize("value, words", [
    ("1.2.3", "is not a number"),
    ("nan", "r0_c1_y_h = nan is not a number"),
    (None, "ngspice printed no r0_c1_y_h"),
])
def test_garbled_ngspice_result_fails(root, tmp_path, monkeypatch, capsys, value, words):
    garbled = data_change.name_of(0, 1, "y", "h")

    # echo every expected result, one of them garbled or left out
    def run(folder, deck, expect, name):
        lines = [f"RESULT {each} {value if each == garbled else 0.5}" for each in expect
                 if not (each == garbled and value is None)]
        return ngspice.results("\n".join(lines) + "\n", expect)

    monkeypatch.setattr(ngspice, "run", run)
    code = data_change.main(command(root, tmp_path, root / BUFFER) + ["--ramps", "10"])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and words in err


def test_non_finite_sample_fails(buffer):
    settle, judged = data_change.order(buffer)
    results = passing(judged)
    results[data_change.name_of(0, 2, "yn", "e")] = float("inf")
    with pytest.raises(data_change.DataChangeError, match="r0_c2_yn_e is inf, not a voltage"):
        data_change.readings(buffer, settle, judged, results, (10,))
    del results["r0_peak"]
    with pytest.raises(data_change.DataChangeError, match="ngspice gave no r0_peak"):
        data_change.readings(buffer, settle, judged, results, (10,))


def test_wrong_cell_for_the_netlist_fails(root, tmp_path):
    cell = logic.load(root / "cells" / "umt_pfal_and2_1")
    with pytest.raises(data_change.DataChangeError, match="umt_pfal_buf_1 is not umt_pfal_and2_1"):
        data_change.shortest_ramp(cell, root / BUFFER, "* header\n", tmp_path / "run")


# ngspice

def test_extracted_buffer_at_its_edge_at_ss(root, buffer, tmp_path):
    corner = ngspice.corners()["ss"]
    figure, per_ramp = data_change.shortest_ramp(buffer, root / BUFFER, ngspice.header(corner),
                                                 tmp_path / "edge", ramps_ns=(FAILING_NS, WORKING_NS))
    for each in per_ramp:
        print(data_change.describe(buffer, each))
    assert [each.ramp_ns for each in per_ramp] == [FAILING_NS, WORKING_NS]
    assert not per_ramp[0].passed and per_ramp[1].passed and figure == WORKING_NS
    assert 0.6 < per_ramp[1].residual_v < 1.0
