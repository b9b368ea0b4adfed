# Source subcircuits and placements

import re

import pytest

from umtuck import source
from umtuck.build import build_cell
from umtuck.errors import InputError

BUFFER = "umt_pfal_buf_1"


def load(folder, row):
    return source.load(folder / f"{folder.name}.spice", folder / f"{folder.name}.place.toml", row)


def test_buffer_loads(root, row238):
    cell = load(root / "cells" / BUFFER, row238)
    assert sorted(cell.devices) == ["XMN1", "XMN2", "XMN3", "XMN4", "XMP1", "XMP2", "XMR1", "XMR2"]
    assert cell.rows["n"].nets == ["Y", "PC", "Y", "VGND", "Y_N", "PC", "Y_N"]


def expect_fault(folder, row, match, tmp_path, rules):
    """The cell must be refused with file and line, and nothing drawn for it."""
    with pytest.raises(InputError, match=match) as error:
        load(folder, row)
    assert error.value.line > 0
    out = tmp_path / "out"
    with pytest.raises(InputError):
        build_cell(folder.name, row, rules, out, root=folder.parent.parent)
    assert not out.exists() or not any(out.rglob("*.gds"))
    print("refused:", error.value)


def test_model_not_a_kit_device(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(spice.read_text().replace("XMN3 Y A PC VNB sky130_fd_pr__nfet_01v8",
                                               "XMN3 Y A PC VNB nokit__nfet"))
    expect_fault(folder, row238, "not a kit device", tmp_path, rules)


def test_width_just_past_the_row(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    text = spice.read_text()
    spice.write_text(re.sub(r"(XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt) w=[0-9.]+", r"\1 w=0.585", text))
    expect_fault(folder, row238, "does not fit row238", tmp_path, rules)
    spice.write_text(re.sub(r"(XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt) w=[0-9.]+", r"\1 w=0.58", text))
    assert load(folder, row238).devices["XMP1"].w == 0.58


def test_device_missing_from_placement(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(spice.read_text().replace(".ends", "XMN5 Y A PC VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends"))
    expect_fault(folder, row238, "XMN5 is missing from the placement", tmp_path, rules)


def test_placement_names_unknown_device(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('"XMN4"', '"XMN9"'))
    expect_fault(folder, row238, "names device XMN9", tmp_path, rules)


def test_net_with_no_track(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('Y_N = "low"\n', ""))
    expect_fault(folder, row238, "net Y_N has no track", tmp_path, rules)


def test_device_between_wrong_nets(cell_copy, row238, tmp_path, rules):
    # the Y tree's PC contact is shared by XMR1 and XMN3, and XMR1 comes first
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    text = place.read_text()
    assert '"XMR1", "PC", "XMN3"' in text
    place.write_text(text.replace('"XMR1", "PC", "XMN3"', '"XMR1", "VGND", "XMN3"'))
    expect_fault(folder, row238, "device XMR1 joins Y and PC, placed between Y and VGND", tmp_path, rules)


def test_garbled_placement(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace("[tracks]", "[tracks"))
    expect_fault(folder, row238, "garbled placement", tmp_path, rules)


def test_garbled_subcircuit(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(spice.read_text().replace("w=0.52 l=0.15", "w=0.52u l=0.15", 1))
    expect_fault(folder, row238, "not a plain number", tmp_path, rules)


def test_missing_files(tmp_path, row238):
    with pytest.raises(InputError, match="missing"):
        source.load(tmp_path / "none.spice", tmp_path / "none.place.toml", row238)


@pytest.mark.parametrize("value, words", [
    ('[["low", 8, 1]]', "first before last"),
    ('[["low", 1, 8], ["sideways", 8, 11]]', "unknown track role 'sideways'"),
    ('"sideways"', "unknown track role 'sideways'"),
    ('["low", "high"]', "not \\[role, first, last\\]"),
    ('[["low", 1, 8], ["high"]]', "not \\[role, first, last\\]"),
    ('[]', "needs a track role or a list"),
    ('7', "needs a track role or a list"),
])
def test_bad_runs_are_refused(cell_copy, row238, tmp_path, rules, value, words):
    folder = cell_copy("umt_pfal_and2_1")
    place = folder / "umt_pfal_and2_1.place.toml"
    text = place.read_text()
    assert 'Y = [["low", 1, 8], ["high", 8, 11]]' in text
    place.write_text(text.replace('Y = [["low", 1, 8], ["high", 8, 11]]', f"Y = {value}"))
    expect_fault(folder, row238, words, tmp_path, rules)


def test_runs_in_pieces_load(root, row238):
    cell = load(root / "cells" / "umt_pfal_and2_1", row238)
    assert cell.tracks["Y"] == [source.Segment("low", 1, 8), source.Segment("high", 8, 11)]
    assert cell.tracks["Y_N"] == [source.Segment("low")]


def test_orphan_continuation_is_refused(cell_copy, row238, tmp_path, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text("+ w=0.52\n" + spice.read_text())
    expect_fault(folder, row238, "continuation line with nothing to continue", tmp_path, rules)


@pytest.mark.parametrize("latch, pull_up, refused", [("0.2", "0.15", True), ("0.15", "0.2", True),
                                                      ("0.2", "0.2", False)])
def test_a_gate_column_draws_one_length(cell_copy, row238, tmp_path, rules, latch, pull_up, refused):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    text = spice.read_text()
    for name, length in (("XMN1", latch), ("XMP1", pull_up)):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        text = text.replace(line, line.replace("l=0.15", f"l={length}"))
    spice.write_text(text)
    print(f"latch nMOS L {latch} um under a pull-up of L {pull_up} um")
    if refused:
        expect_fault(folder, row238, "one poly length", tmp_path, rules)
    else:
        assert load(folder, row238).devices["XMN1"].l == pytest.approx(0.2)


@pytest.mark.parametrize("width, refused", [("0.653", True), ("0.655", False)])
def test_a_size_off_the_manufacturing_grid_is_refused(cell_copy, row238, tmp_path, rules, width, refused):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(re.sub(r"(XMN3 Y A PC VNB sky130_fd_pr__nfet_01v8) w=[0-9.]+", rf"\1 w={width}",
                            spice.read_text()))
    if refused:
        expect_fault(folder, row238, "off the 0.005 um manufacturing grid", tmp_path, rules)
    else:
        assert load(folder, row238).devices["XMN3"].w == pytest.approx(0.655)
