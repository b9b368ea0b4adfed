# Timing of the first block with OpenSTA

import importlib.util
import re

import pytest
from liberty.parser import parse_liberty

CASES = "tests/cases/timing"
CORNERS = ("umt_row238__tt_025C_1v80", "umt_row238__ss_100C_1v60")


@pytest.fixture(scope="module")
def timing(root):
    spec = importlib.util.spec_from_file_location("block_timing", root / "block" / "timing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def libraries(root):
    return [root / "lib" / "row238" / f"{corner}.lib" for corner in CORNERS]


def arguments(root, tmp_path, *sdcs, netlist="block/first.v", top="first", corners=CORNERS):
    words = [word for corner in corners for word in ("--liberty", str(root / "lib" / "row238" / f"{corner}.lib"))]
    words += ["--netlist", str(root / netlist), "--top", top, "--out", str(tmp_path)]
    return words + [word for sdc in ("block/first.sdc", *sdcs) for word in ("--sdc", str(root / sdc))]


def pin_attribute(path, cell, port, name):
    library = parse_liberty(path.read_text())
    pin = next(group for group in library.get_group("cell", cell).get_groups("pin") if group.args[0] == port)
    return float(pin[name])


def case_value(root, name, command):
    """The number that a case SDC gives its one command."""
    return float(re.search(rf"^{command} ([\d.]+)", (root / CASES / name).read_text(), re.M).group(1))


def test_first_block_meets_timing_at_both_corners(root, timing, tmp_path, capsys):
    assert timing.main(arguments(root, tmp_path)) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "timing: PASS" in printed
    for corner in CORNERS:
        report = timing.parse((tmp_path / corner / "timing.log").read_text())
        assert report.setup > 0 and report.hold > 0
        assert len(report.clock_pins) == 12 and {pin.slew for pin in report.clock_pins} == {15.0}


def test_clock_transition_just_past_the_pc_limit_fails(root, timing, tmp_path, capsys):
    # OpenSTA checks no pin of an ideal clock, so the runner's own check must name every PC pin
    transition = case_value(root, "clock_past.sdc", "set_clock_transition")
    for path in libraries(root):
        limit = pin_attribute(path, "umt_pfal_buf_1", "PC", "max_transition")
        assert limit < transition <= limit * 1.001
    assert timing.main(arguments(root, tmp_path, f"{CASES}/clock_past.sdc")) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "VIOLATED clock pin p0_and_s/PC: PC0 transition 50.01 ns against 50 ns" in printed
    assert printed.count("VIOLATED clock pin") == 2 * 12


@pytest.mark.parametrize("name, code", [("load_inside.sdc", 0), ("load_past.sdc", 1)])
def test_load_just_inside_and_just_past_max_capacitance(root, timing, tmp_path, capsys, name, code):
    load = case_value(root, name, "set_load")
    limit = pin_attribute(libraries(root)[0], "umt_pfal_mux2_1", "Y", "max_capacitance")
    assert abs(load - limit) <= limit * 0.01
    assert timing.main(arguments(root, tmp_path, f"{CASES}/{name}", corners=CORNERS[:1])) == code
    printed = capsys.readouterr().out
    print(printed)
    assert ("VIOLATED max_capacitance: p3_mux/Y at 0.0201 pF against 0.02 pF" in printed) == (code == 1)


@pytest.mark.parametrize("name, words", [
    ("input_late.sdc", "VIOLATED setup: worst slack -"),
    ("input_early.sdc", "VIOLATED hold: worst slack -"),
])
def test_inputs_outside_their_phases_fail(root, timing, tmp_path, capsys, name, words):
    assert timing.main(arguments(root, tmp_path, f"{CASES}/{name}", corners=CORNERS[:1])) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert words in printed


def test_unconstrained_ports_fail(root, timing, tmp_path, capsys):
    words = arguments(root, tmp_path, corners=CORNERS[:1])
    words[words.index(str(root / "block" / "first.sdc"))] = str(root / CASES / "clocks_only.sdc")
    assert timing.main(words) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "check_setup: Warning: There are 6 output ports missing set_output_delay." in printed
    assert "VIOLATED hold: no path is constrained" in printed


def test_missing_liberty_fails(root, timing, tmp_path, capsys):
    words = arguments(root, tmp_path, corners=CORNERS[:1])
    words[words.index("--liberty") + 1] = str(root / CASES / "absent.lib")
    assert timing.main(words) == 2
    assert "absent.lib: file is missing" in capsys.readouterr().err


def test_missing_tool_fails(root, timing, tmp_path, capsys):
    assert timing.main([*arguments(root, tmp_path, corners=CORNERS[:1]), "--sta", str(tmp_path / "sta")]) == 2
    assert "is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("sdc, netlist, top, words", [
    (f"{CASES}/garbled.sdc", "block/first.v", "first", 'invalid command name "set_clock_ramp"'),
    (None, f"{CASES}/static_output.v", "static_output", "output z is driven through static logic from a"),
])
def test_opensta_error_fails(root, timing, tmp_path, capsys, sdc, netlist, top, words):
    sdcs = (sdc,) if sdc else ()
    assert timing.main(arguments(root, tmp_path, *sdcs, netlist=netlist, top=top, corners=CORNERS[:1])) == 2
    error = capsys.readouterr().err
    print(error)
    assert "OpenSTA failed" in error and words in error


# the parser and the judge on written reports

def good(root):
    return (root / CASES / "first_tt.rpt").read_text()


def test_good_report_parses(root, timing):
    report = timing.parse(good(root))
    print(report)
    assert report.setup == pytest.approx(11.34) and report.hold == pytest.approx(28.827)
    assert report.max_slew == timing.Limit("inv_a/Y", 1.5, 0.038, 1.462, False)
    assert report.max_capacitance.pin == "p2_buf_m/Y_N" and report.check_setup == []


def test_garbled_report_fails(root, timing):
    # a cut report with a letter O for a zero in the slew table
    text = (root / CASES / "garbled.rpt").read_text()
    with pytest.raises(timing.TimingError, match="report has no section end"):
        timing.parse(text)
    with pytest.raises(timing.TimingError, match="unread max_slew line 'inv_a/Y .* 0.O38 "):
        timing.parse(text + "== end\n")


@pytest.mark.parametrize("old, new, words", [
    ("== end\n", "", "report has no section end"),
    ("== hold\n", "== setup\n", "unexpected section 'setup'"),
    ("worst slack min 28.827", "worst slack min 28.8x", "unread hold line"),
    (" time 1ns", " time 1ps", "report gives time in 1ps, not 1ns"),
    ("1.462 (MET)", "1.472 (MET)", "max_slew row does not add up"),
    ("1.462 (MET)", "1.462 (VIOLATED)", "max_slew row does not add up"),
    ("== units\n", "Warning: liberty line 12\n== units\n", "unread line 'Warning: liberty line 12'"),
    ("PC0 15.0000 p0_buf_s/PC umt_pfal_buf_1 PC", "PC0 15.0000 p0_buf_s/PC", "unread clock pin line"),
])
def test_edited_report_fails(root, timing, old, new, words):
    text = good(root)
    assert old in text
    with pytest.raises(timing.TimingError, match=re.escape(words)):
        timing.parse(text.replace(old, new, 1))


def test_empty_limit_table_fails(root, timing):
    text = good(root)
    start, end = text.index("== max_capacitance\n"), text.index("== clock_pins\n")
    with pytest.raises(timing.TimingError, match="no pin has a max capacitance limit"):
        timing.parse(text[:start] + "== max_capacitance\n" + text[end:])


def judged(timing, root, **changes):
    report = timing.parse(good(root))._replace(**changes)
    return timing.violations(report, timing.pin_limits(libraries(root)[0]))


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_slack_at_zero_passes_and_just_under_fails(root, timing, kind):
    assert judged(timing, root, **{kind: 0.0}) == []
    assert judged(timing, root, **{kind: -0.001}) == [f"{kind}: worst slack -0.001 ns"]
    assert judged(timing, root, **{kind: None}) == [f"{kind}: no path is constrained"]


def test_clock_pin_at_its_limit_passes_and_just_past_fails(root, timing):
    report = timing.parse(good(root))
    pins = [pin._replace(slew=50.0) for pin in report.clock_pins]
    assert judged(timing, root, clock_pins=pins) == []
    pins[3] = pins[3]._replace(slew=50.001)
    assert judged(timing, root, clock_pins=pins) == [f"clock pin {pins[3].pin}: PC1 transition 50.001 ns against 50 ns"]
    assert judged(timing, root, clock_pins=[]) == ["clock_pins: no ideal clock reaches a clock pin"]
    with pytest.raises(timing.TimingError, match="umt_pfal_nokit_1/PC is not in the Liberty"):
        judged(timing, root, clock_pins=[pins[0]._replace(cell="umt_pfal_nokit_1")])


def test_clock_pin_without_a_limit_fails(root, timing):
    report = timing.parse(good(root))
    limits = timing.pin_limits(libraries(root)[0])
    limits[("umt_pfal_buf_1", "PC")] = None
    found = timing.violations(report, limits)
    assert found == [f"clock pin {pin.pin}: umt_pfal_buf_1/PC has no max_transition" for pin in report.clock_pins
                     if pin.cell == "umt_pfal_buf_1"]


def test_readers_setup_and_hold_cover_both_libraries(root):
    # the SDC's reader of each output must need no less than any dual-rail input of either library
    text = (root / "block" / "first.sdc").read_text()
    setup = float(re.search(r"^set reader_setup ([\d.]+)", text, re.M).group(1))
    hold = float(re.search(r"^set reader_hold ([\d.]+)", text, re.M).group(1))
    largest = {"setup_rising": 0.0, "hold_rising": 0.0}
    for path in libraries(root):
        for cell in parse_liberty(path.read_text()).get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing_group in pin.get_groups("timing"):
                    kind = str(timing_group["timing_type"]).strip('"')
                    if kind in largest:
                        values = [value for table in timing_group.groups for row in table.get_array("values")
                                  for value in row]
                        largest[kind] = max(largest[kind], *values)
    print(largest)
    assert largest["setup_rising"] <= setup and largest["hold_rising"] <= hold
