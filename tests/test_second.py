# Second opinions

import time

import numpy
import pytest

from umtuck.electrical import logic, ngspice, second
from umtuck.electrical.second import SecondError

CASES = "tests/cases/second"
LIBERTY = f"{CASES}/cells.lib"


# compare figures

@pytest.mark.parametrize("first, reference, tolerance, ok", [
    (1.0999, 1.0, 0.10, True), (1.1001, 1.0, 0.10, False),
    (0.9001, 1.0, 0.10, True), (0.8999, 1.0, 0.10, False),
    (1.25, 1.0, 0.25, True), (1.2500001, 1.0, 0.25, False),
    (0.75, 1.0, 0.25, True), (0.7499999, 1.0, 0.25, False),
    (-1.25, -1.0, 0.25, True), (-1.2500001, -1.0, 0.25, False),
    (-0.75, -1.0, 0.25, True), (-0.7499999, -1.0, 0.25, False),
    (1.0, -1.0, 0.25, False), (-1.0, 1.0, 0.25, False),
])
def test_agreement_limits(first, reference, tolerance, ok, capsys):
    assert second.agree("figure", first, reference, tolerance) is ok
    printed = capsys.readouterr().out
    print(printed.strip())
    assert ("ok" if ok else "DISAGREE") in printed


def test_agreement_is_a_share_of_the_reference(capsys):
    # 1.3 is 30 % above 1.0 but 23 % below 1.3, so only the second order agrees at 25 %
    assert not second.agree("figure", 1.3, 1.0, 0.25)
    assert second.agree("figure", 1.0, 1.3, 0.25)
    print(capsys.readouterr().out.strip())


def test_zero_reference_fails():
    print("agree: zero reference")
    with pytest.raises(SecondError, match="reference figure is zero"):
        second.agree("figure", 0.1, 0.0, 0.1)


# find crossings

TIME = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9


@pytest.mark.parametrize("wave, level, rising, expected", [
    ([0.0, 0.9, 1.8, 0.9, 0.0], 1.35, True, 1.5),
    ([0.0, 0.9, 1.8, 0.9, 0.0], 1.35, False, 2.5),
    ([0.0, 0.9, 1.8, 0.9, 0.0], 1.8, True, 2.0),
    ([0.0, 1.8, 1.8, 0.0, 0.9], 0.9, True, 0.5),
    ([0.0, 0.9, 1.8, 0.0, 1.8], 0.9, True, 1.0),
    ([1.8, 1.8, 0.0, 1.8, 1.8], 0.9, True, 2.5),
    ([0.0, 0.0, 1.8, 0.0, 0.0], 0.9, False, 2.5),
], ids=["rise", "fall", "peak met", "fast then slow", "slow then fast", "starts above", "starts below"])
def test_crossing(wave, level, rising, expected):
    found = second.crossing(TIME, numpy.array(wave), level, rising)
    print(f"{'rise' if rising else 'fall'} through {level} V at {found * 1e9:.3f} ns")
    assert found == pytest.approx(expected * 1e-9)


@pytest.mark.parametrize("wave, level, rising", [
    ([0.0, 0.9, 1.8, 0.9, 0.0], 1.8000001, True),
    ([1.8, 0.9, 0.0, 0.9, 1.8], -0.0000001, False),
    ([1.8, 1.8, 1.8, 1.8, 1.8], 0.9, True),
], ids=["peak just under", "trough just over", "flat"])
def test_missed_crossing_fails(wave, level, rising):
    print("crossing missed:", wave, level)
    with pytest.raises(SecondError, match="never"):
        second.crossing(TIME, numpy.array(wave), level, rising)


# read waveforms

def test_waveform_is_read(root):
    time_axis, wave_in, wave_out = second.waveform(root / CASES / "edges.txt", 3)
    print("waveform:", time_axis, wave_in, wave_out)
    assert list(wave_in) == [0.0, 0.9, 1.8, 1.8] and wave_out[-1] == 0.2 and time_axis[1] == 1e-10


@pytest.mark.parametrize("case, columns, words", [
    ("absent.txt", 3, "waveform is missing"),
    ("garbled.txt", 3, "garbled waveform"),
    ("ragged.txt", 3, "garbled waveform"),
    ("edges.txt", 2, "expected 2 columns"),
    ("edges.txt", 4, "expected 4 columns"),
])
def test_bad_waveform_fails(root, case, columns, words):
    print("waveform:", case, columns, "columns")
    with pytest.raises(SecondError, match=words):
        second.waveform(root / CASES / case, columns)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    print("waveform: empty")
    with pytest.warns(UserWarning), pytest.raises(SecondError, match="expected 3 columns"):
        second.waveform(path, 3)


# read Liberty tables

def test_tables_are_looked_up(root):
    lib = second.library(root / LIBERTY)
    transitions, loads, values = second.lookup(lib, "umt_inv_1", "Y", "A", "cell_fall")
    print("umt_inv_1 cell_fall:", transitions, loads, values, sep="\n")
    assert list(transitions) == [0.05, 0.4] and list(loads) == [0.001, 0.005, 0.02]
    assert values[1][2] == pytest.approx(0.081)
    assert second.lookup(lib, "umt_inv_1", "Y", "A", "rise_transition")[2][0][0] == pytest.approx(0.012)


def test_table_of_the_related_pin(root):
    lib = second.library(root / LIBERTY)
    from_a = second.lookup(lib, "umt_case_nand2", "Y", "A", "cell_fall")
    from_b = second.lookup(lib, "umt_case_nand2", "Y", "B", "cell_fall")
    print("nand2 from A:", from_a, "from B:", from_b, sep="\n")
    assert list(from_a[0]) == [0.05, 0.4] and from_a[2][0][0] == pytest.approx(0.02)
    assert list(from_b[0]) == [0.06, 0.5] and from_b[2][0][0] == pytest.approx(0.2)


def test_pin_capacitance(root):
    lib = second.library(root / LIBERTY)
    found = {pin: second.pin_capacitance(lib, "umt_case_nand2", pin) for pin in ("A", "B")}
    print("nand2 pins:", found)
    assert found == {"A": pytest.approx(0.0021), "B": pytest.approx(0.0019)}
    assert second.pin_capacitance(lib, "umt_inv_1", "A") == pytest.approx(0.00123)


@pytest.mark.parametrize("cell, pin, related, kind, words", [
    ("umt_pfal_buf_1", "Y", "A", "cell_fall", "no cell umt_pfal_buf_1"),
    ("umt_inv_1", "Z", "A", "cell_fall", "no cell_fall table from A to Z"),
    ("umt_inv_1", "Y", "B", "cell_fall", "no cell_fall table from B to Y"),
    ("umt_inv_1", "Y", "A", "cell_rise", "no cell_rise table from A to Y"),
], ids=["no cell", "no pin", "no arc", "no table"])
def test_absent_table_fails(root, cell, pin, related, kind, words):
    lib = second.library(root / LIBERTY)
    print("lookup:", cell, pin, related, kind)
    with pytest.raises(SecondError, match=words):
        second.lookup(lib, cell, pin, related, kind)


@pytest.mark.parametrize("cell, pin, words", [
    ("umt_pfal_buf_1", "A", "no cell umt_pfal_buf_1"),
    ("umt_inv_1", "B", "no pin B"),
    ("umt_inv_1", "Y", "capacitance"),
], ids=["no cell", "no pin", "no capacitance"])
def test_absent_capacitance_fails(root, cell, pin, words):
    lib = second.library(root / LIBERTY)
    print("capacitance:", cell, pin)
    with pytest.raises(SecondError, match=words):
        second.pin_capacitance(lib, cell, pin)


def test_table_on_template_indices(root, edited):
    # a table may leave its indices to its template, which lists 1, 2, 3 as loads
    copy = edited(LIBERTY, ('                    index_2("0.001, 0.005, 0.02");\n', ""))
    lib = second.library(copy)
    print("lookup: cell_fall without its own index_2")
    try:
        _, loads, _ = second.lookup(lib, "umt_inv_1", "Y", "A", "cell_fall")
    except SecondError as error:
        print(error)
    else:
        assert list(loads) == [1.0, 2.0, 3.0]


def test_missing_liberty_fails(tmp_path):
    print("Liberty: missing")
    with pytest.raises(SecondError, match="Liberty is missing"):
        second.library(tmp_path / "absent.lib")


def test_garbled_liberty_fails(edited):
    print("Liberty: cell group left open")
    with pytest.raises(SecondError, match="garbled Liberty"):
        second.library(edited(LIBERTY, ('    cell ("umt_case_nand2") {\n', '    cell ("umt_case_nand2") {\n    {\n')))


# run ngspice once each

def test_inverter_edges(root, tmp_path):
    corner = ngspice.corners()["tt"]
    start = time.perf_counter()
    fall_delay, rise_transition = second.inverter_edges(root / "cells" / "umt_inv_1" / "umt_inv_1.spice", corner,
                                                         0.1, 0.005, tmp_path / "inverter")
    print(f"umt_inv_1 fall delay {fall_delay:.4f} ns, rise transition {rise_transition:.4f} ns,"
          f" {time.perf_counter() - start:.1f} s")
    assert 0.01 < fall_delay < 0.3 and 0.02 < rise_transition < 0.5
    assert (tmp_path / "inverter" / "edges.txt").is_file()


def test_small_signal_capacitance(root, tmp_path):
    # one nfet gate of 0.65 um by 0.15 um hangs on A, well under 2 fF
    buffer = logic.load(root / "cells" / "umt_pfal_buf_1")
    start = time.perf_counter()
    found = second.small_signal_capacitance(root / "cells" / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice",
                                            ngspice.corners()["tt"], buffer, "A", tmp_path / "capacitance")
    print(f"umt_pfal_buf_1 A {found * 1e3:.3f} fF, {time.perf_counter() - start:.1f} s")
    assert 0.0002 < found < 0.002


def test_gate_by_hand():
    # 8.33 fF/um2 over 0.52 um by 0.130 um of channel, and 0.245 fF/um of overlap on each side
    overlap = 2 * 0.2449068 * 0.52
    assert second.gate_by_hand(0.52, 0.15, 0) * 1e15 == pytest.approx(overlap, rel=1e-4)
    assert second.gate_by_hand(0.52, 0.15, 1) * 1e15 == pytest.approx(8.325 * 0.52 * 0.13024 + overlap, rel=2e-3)


def test_load_check_on_the_schematic(root, tmp_path, capsys):
    # the schematic has no wire, so the hand sum is the gate alone
    netlists = root / "cells" / "umt_pfal_buf_1"
    assert second.load_check(netlists, root / "cells", ngspice.corners()["tt"], tmp_path / "out") == [True]
    assert "A input load, tt" in capsys.readouterr().out


def test_load_check_refuses_another_tree(root, tmp_path, cell_copy):
    folder = cell_copy("umt_pfal_buf_1")
    spice = folder / "umt_pfal_buf_1.spice"
    spice.write_text(spice.read_text().replace("XMN3 Y A PC", "XMN3 Y A VGND"))
    with pytest.raises(second.SecondError, match="one device between PC and Y"):
        second.load_check(root / "cells" / "umt_pfal_buf_1", tmp_path / "cells", ngspice.corners()["tt"], tmp_path)


def test_second_energy_deck_judges_both_kinds_of_cycle():
    values = second.CYCLE_VALUES
    pairs = {(values[index - 1], values[index]) for index in range(2, len(values))}
    print("pairs after settling:", sorted(pairs))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_junction_current_leaves_the_bodies_and_grows_with_the_residual(root, tmp_path):
    # the extracted buffer of the pipeline case, which has its drains' areas
    netlist = root / "tests/cases/second_data_change/umt_pfal_buf_1.spice"
    corner = ngspice.corners()["ss"]
    currents = [second.junction_current(netlist, corner, volts, tmp_path / f"v{index}")
                for index, volts in enumerate((0.0, 0.45, 0.55))]
    print("body current at 0, 0.45 and 0.55 V:", [f"{current * 1e9:.2f} nA" for current in currents])
    assert abs(currents[0]) < 1e-9 and 1e-9 < currents[1] < currents[2]
