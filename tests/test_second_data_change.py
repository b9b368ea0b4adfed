# Second opinion on the data-change figure

import itertools
import time

import numpy as np
import pytest

from umtuck.electrical import data_change, ngspice
from umtuck.electrical import second_data_change as second
from umtuck.electrical.second_data_change import SecondError, Verdict

NETLIST = "tests/cases/second_data_change/umt_pfal_buf_1.spice"
PEAK = 1.6


def clock(time_s, ramp_s, delay_s):
    """An ideal four-phase trapezoid: wait, rise, hold and fall, each one ramp."""
    phase = np.mod(time_s - delay_s, 4 * ramp_s) / ramp_s
    shape = np.interp(phase, [0, 1, 2, 3, 4], [0, 0, 1, 1, 0])
    return np.where(time_s < delay_s, 0.0, PEAK * shape)


def synthetic(ramp_ns=10, values=None, steps=50):
    """A pipeline whose outputs follow their clocks exactly, one rail a cycle, as wrdata columns."""
    values = values or second.cycles()
    ramp = ramp_ns * 1e-9
    stop = second.stop_phases(len(values))
    time_s = np.linspace(0, stop * ramp, int(np.ceil(stop * steps)) + 1)
    wave = {"time": time_s, "v(pc0)": clock(time_s, ramp, 0), "v(pc1)": clock(time_s, ramp, ramp)}
    for stage, delay in (("X1", 0), ("X2", ramp)):
        pins = second.STAGES[stage]
        cycle = np.clip(((time_s - delay) // (4 * ramp)).astype(int), 0, len(values) - 1)
        carried = np.array(values)[cycle]
        pc = wave[f"v({pins['PC']})"]
        wave[f"v({pins['Y']})"] = np.where(carried == 1, pc, 0.0)
        wave[f"v({pins['Y_N']})"] = np.where(carried == 0, pc, 0.0)
    return wave


def write(path, wave, rows=None):
    columns = [wave[name] for name in second.COLUMNS]
    data = np.column_stack(columns)[:rows]
    lines = [" ".join(f"{name:<15}" for name in second.COLUMNS)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def verdict(ramp_ns, passed):
    failures = () if passed else (second.Failure(2, "mid-hold", 1, 0, 1.0, 0.5),)
    return Verdict(ramp_ns, PEAK, failures, 0.85)


# judge

@pytest.mark.parametrize("expected", [1, 0])
def test_high_rail_just_past_and_under_80_percent(expected):
    for high, right in ((1.2801, True), (1.2799, False)):
        y, y_n = (high, 0.1) if expected else (0.1, high)
        print(f"expected {expected}: high rail {high} V of {PEAK} V reads {right}")
        assert second.reads_right(expected, y, y_n, PEAK) is right


@pytest.mark.parametrize("expected", [1, 0])
def test_low_rail_just_under_and_past_20_percent(expected):
    for low, right in ((0.3199, True), (0.3201, False)):
        y, y_n = (1.5, low) if expected else (low, 1.5)
        print(f"expected {expected}: low rail {low} V of {PEAK} V reads {right}")
        assert second.reads_right(expected, y, y_n, PEAK) is right


def test_every_ordered_pair_is_judged_twice():
    values = second.cycles()
    pairs = [(values[cycle - 1], values[cycle]) for cycle in range(len(second.SETTLING), len(values))]
    print("judged pairs:", pairs)
    for pair in itertools.product((0, 1), repeat=2):
        assert pairs.count(pair) >= 2


# deck

def test_source_rail_is_pipelined():
    # carried in cycles 0, 1 and 3: up in each wait, down in each hold
    points = second.rail_points([1, 1, 0, 1], 1)
    print(points)
    assert points == [(0, 0), (1, 1), (2, 1), (3, 0), (4, 0), (5, 1), (6, 1), (7, 0),
                      (12, 0), (13, 1), (14, 1), (15, 0)]
    assert second.rail_points([1, 1, 0, 1], 0) == [(0, 0), (8, 0), (9, 1), (10, 1), (11, 0)]


def test_deck_chains_the_stages_on_two_clocks(root):
    ports = ("A", "A_N", "PC", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N")
    text, files = second.deck(root / NETLIST, ports, "* header\n", (5, 30))
    print(text[:1500])
    assert "Vpc0 pc0 0 PULSE(0 {vdd} {tr} {tr} {tr} {tr} {4*tr})" in text
    assert "Vpc1 pc1 0 PULSE(0 {vdd} {2*tr} {tr} {tr} {tr} {4*tr})" in text
    assert "X1 a a_n pc0 0 0 vpwr vpwr mid mid_n umt_pfal_buf_1" in text
    assert "X2 mid mid_n pc1 0 0 vpwr vpwr y y_n umt_pfal_buf_1" in text
    for node in ("mid", "mid_n", "y", "y_n"):
        assert f"C{node} {node} 0 2e-14" in text
    assert "alterparam tr = 5n" in text and "tran 0.1n 206.25n 0 0.1n" in text and "tran 0.6n" in text
    assert text.count("reset") == 2 and "set num_threads=1" in text and files == ["ramp0.txt", "ramp1.txt"]


def test_deck_refuses_other_ports(root):
    with pytest.raises(SecondError, match="extra CLK, missing PC"):
        second.deck(root / NETLIST, ("A", "A_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"), "* header\n")


# stages read off their waveforms

def test_ideal_pipeline_reads_right():
    wave = synthetic()
    for stage in second.STAGES:
        found = second.judge(wave, stage, 10)
        print(second.describe(stage, found))
        assert found.passed and found.peak_v == pytest.approx(PEAK)


@pytest.mark.parametrize("stage, point, offset", [("X1", "end of evaluate", 2.0), ("X2", "mid-hold", 3.5)])
def test_a_weak_rail_is_found_at_its_cycle_and_point(stage, point, offset):
    # cycle 4 carries a 1 after a 0; pull its high rail under 80 % at one sampled point
    wave = synthetic()
    ramp = 10e-9
    at = (16 + offset) * ramp
    near = np.abs(wave["time"] - at) < ramp / 10
    wave[f"v({second.STAGES[stage]['Y']})"][near] = 1.27
    found = second.judge(wave, stage, 10)
    print(second.describe(stage, found))
    assert [(failure.cycle, failure.point) for failure in found.failures] == [(4, point)]
    assert found.failures[0].y == pytest.approx(1.27)
    assert f"{stage} ramp 10 ns: FAIL in 1 cycles, first cycle 4 at {point}, 1 after 0, Y 1.270 V" in \
        second.describe(stage, found)


def test_residual_is_the_highest_kept_after_recover():
    wave = synthetic()
    ramp = 10e-9
    # cycle 6 carries a 0, and its recover ends at 28 phases
    at = 28 * ramp
    near = np.abs(wave["time"] - at) < ramp / 10
    wave["v(mid_n)"][near] = 0.83
    found = {stage: second.judge(wave, stage, 10).residual_v for stage in second.STAGES}
    print(found)
    assert found["X1"] == pytest.approx(0.83) and found["X2"] < 0.05


def test_clock_with_a_missing_cycle_fails():
    wave = synthetic()
    wave["v(pc1)"] = np.where(wave["time"] > 30e-9 * 4, 0.0, wave["v(pc1)"])
    with pytest.raises(SecondError, match="rises 3 and falls 3 times, not 10"):
        second.judge(wave, "X2", 10)


# figure

@pytest.mark.parametrize("flags, figure", [
    ([(6, True), (7, False), (8, True), (9, True)], 8),
    ([(6, False), (7, True), (8, False), (9, True), (10, True)], 9),
    ([(6, True), (7, True), (8, True)], 6),
    ([(6, False), (7, False), (8, True)], 8),
])
def test_figure_ignores_a_pass_below_a_fail(flags, figure):
    verdicts = [verdict(ramp, passed) for ramp, passed in flags]
    for ordered in (verdicts, verdicts[::-1]):
        print([(each.ramp_ns, each.passed) for each in ordered], "->", figure)
        assert second.pick(ordered) == figure


def test_longest_ramp_failing_gives_no_figure():
    verdicts = [verdict(10, True), verdict(30, False)]
    for ordered in (verdicts, verdicts[::-1]):
        with pytest.raises(SecondError, match="longest ramp, 30 ns, fails"):
            second.pick(ordered)


def test_no_ramp_or_a_ramp_twice_fails():
    with pytest.raises(SecondError, match="no ramp"):
        second.pick([])
    with pytest.raises(SecondError, match="twice"):
        second.pick([verdict(10, True), verdict(10, True)])


# agreement

@pytest.mark.parametrize("bench, pipeline, ok", [
    (11, 14.75, True), (11, 14.7501, False),
    (11, 7.25, True), (11, 7.2499, False),
    (15, 10.25, True), (15, 10.2499, False),
    (15, 19.75, True), (15, 19.7501, False),
])
def test_agreement_is_one_step_and_a_quarter_of_the_bench(bench, pipeline, ok):
    # a step of 1 ns: 11 ns allows 3.75 ns either way, 15 ns allows 4.75 ns
    print(f"bench {bench} ns, pipeline {pipeline} ns, allowed {second.allowed(bench, 1)} ns -> {ok}")
    assert second.agree(bench, pipeline, 1) is ok


@pytest.mark.parametrize("first, other, step", [(11, 7, 1), (7, 11, 1), (16, 20, 2), (25, 20, 5), (2, 2, 0)])
def test_step_is_the_gap_below_the_longer_figure(first, other, step):
    print(f"{first} and {other} ns: step {step} ns")
    assert second.ramp_step(second.RAMPS, first, other) == step


def test_step_of_a_figure_off_the_list_fails():
    with pytest.raises(SecondError, match="17 ns is not a ramp"):
        second.ramp_step(second.RAMPS, 11, 17)


# waveform files

def test_waveform_is_read(tmp_path):
    path = write(tmp_path / "ramp0.txt", synthetic())
    wave = second.waveform(path, second.stop_phases(10) * 10e-9)
    print({name: len(values) for name, values in wave.items()})
    assert wave["v(pc1)"].max() == pytest.approx(PEAK) and second.judge(wave, "X2", 10).passed


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SecondError, match="waveform is missing"):
        second.waveform(tmp_path / "ramp0.txt")


@pytest.mark.parametrize("rows, words", [(50, "50 rows of 7 columns is too short"),
                                         (1500, r"the waveform stops at 2\.99\de-07 s, short of 4\.125e-07 s")])
def test_short_waveform_fails(tmp_path, rows, words):
    path = write(tmp_path / "ramp0.txt", synthetic(), rows)
    with pytest.raises(SecondError, match=words):
        second.waveform(path, second.stop_phases(10) * 10e-9)


def test_waveform_with_nan_fails(tmp_path):
    wave = synthetic()
    wave["v(y_n)"][700] = np.nan
    path = write(tmp_path / "ramp0.txt", wave)
    with pytest.raises(SecondError, match="row 702 holds a value that is not a number"):
        second.waveform(path)


def test_waveform_with_other_columns_fails(tmp_path):
    path = write(tmp_path / "ramp0.txt", synthetic())
    path.write_text(path.read_text().replace("v(mid_n)", "v(mid_x)", 1))
    with pytest.raises(SecondError, match="expected the columns"):
        second.waveform(path)


# command

def run(root, tmp_path, *extra):
    return second.main(["--netlist", str(root / NETLIST), "--out", str(tmp_path / "out"), *extra])


def test_unknown_corner_fails(root, tmp_path, capsys):
    code = run(root, tmp_path, "--corner", "nocorner")
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "no corner nocorner; the locked limits have tt ss" in err


def test_missing_netlist_fails(tmp_path, capsys):
    code = second.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "absent.spice: netlist is missing" in err


def test_failed_ngspice_run_fails(root, tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise ngspice.NgspiceError("ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", failing)
    code = run(root, tmp_path, "--ramps", "10")
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "ngspice failed: ngspice exited with 1" in err


def test_missing_wrdata_file_of_a_run_fails(root, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"ramp0": 10.0})
    code = run(root, tmp_path, "--ramps", "10")
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "ramp0.txt: waveform is missing" in err


def fake(monkeypatch, x2, x1, bench):
    """Stand-ins for both runs: the pipeline passes from x2 and x1 on, the bench gives its figure."""
    def pipeline(*args, **kwargs):
        return {"X1": [verdict(ramp, ramp >= x1) for ramp in second.RAMPS],
                "X2": [verdict(ramp, ramp >= x2) for ramp in second.RAMPS]}

    monkeypatch.setattr(second, "pipeline", pipeline)
    if bench is not None:
        monkeypatch.setattr(second, "bench", lambda *args, **kwargs: (bench, []))


@pytest.mark.parametrize("x1, x2, bench, code", [(11, 11, 11, 0), (8, 8, 11, 0), (14, 11, 11, 0), (7, 7, 11, 1),
                                                  (15, 7, 11, 1), (11, 7, 11, 0), (20, 20, 10, 1), (10, 10, 20, 1)])
def test_the_pipeline_figure_takes_both_stages(root, tmp_path, monkeypatch, capsys, x1, x2, bench, code):
    # a stage driven by a failing stage may read right earlier, so the figure is where both stages read right
    fake(monkeypatch, x2, x1, bench)
    found = run(root, tmp_path)
    out = capsys.readouterr().out
    print(out)
    whole = max(x1, x2)
    assert found == code
    assert f"pipeline_ramp_ns = {whole}\n" in out and f"bench_ramp_ns = {bench}\n" in out
    assert f"x1_ramp_ns = {x1}\n" in out and f"x2_ramp_ns = {x2}\n" in out
    assert "input_residual_v = 0.8500" in out and ("PASS" if code == 0 else "FAIL") in out.splitlines()[-1]


def test_together_refuses_stages_at_other_ramps():
    verdicts = {"X1": [verdict(10, True)], "X2": [verdict(11, True)]}
    with pytest.raises(SecondError, match="same ramps"):
        second.together(verdicts)


def test_pipeline_without_a_figure_fails(root, tmp_path, monkeypatch, capsys):
    fake(monkeypatch, 40, 11, 11)
    code = run(root, tmp_path)
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "the longest ramp, 30 ns, fails, so there is no figure" in err


def test_bench_without_a_figure_fails(root, tmp_path, monkeypatch, capsys):
    def no_figure(*args, **kwargs):
        raise data_change.NoFigure("the longest ramp, 30 ns, fails, so there is no figure", [])

    fake(monkeypatch, 11, 11, None)
    monkeypatch.setattr(data_change, "shortest_ramp", no_figure)
    code = run(root, tmp_path)
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "bench: the longest ramp, 30 ns, fails" in err


# ngspice

def test_extracted_buffer_at_its_edge_at_ss(root, tmp_path):
    # X1 sees ideal inputs, as the bench does, and shares its edge. Below it X2 reads right only because
    # X1 leaves both of its rails part way up, so the pipeline's figure is where both stages read right.
    corner = ngspice.corners()["ss"]
    started = time.monotonic()
    verdicts = second.pipeline(root / NETLIST, tmp_path / "pipeline", corner, (5, 8, 9))
    figure, per_ramp = second.bench(root / NETLIST, tmp_path / "bench", corner, ramps_ns=(8, 9))
    print(f"both runs in {time.monotonic() - started:.1f} s")
    assert [each.passed for each in verdicts["X1"]] == [False, False, True]
    assert [each.passed for each in verdicts["X2"]] == [True, True, True]
    assert [each.passed for each in second.together(verdicts)] == [False, False, True]
    assert [each.passed for each in per_ramp] == [False, True] and figure == 9
    assert 0.7 < verdicts["X1"][-1].residual_v < 1.0
