# Sizing study

import pytest

from umtuck.electrical import data_change
from umtuck.errors import InputError
from umtuck.study import sizing

CASES = "tests/cases/sizing"
WIDE = sizing.Variant("wide", "", {"tree": (0.65, 0.15), "latch": (0.42, 0.2), "pull": (0.58, 0.2)})


# study file

def test_the_study_loads(root):
    variants = sizing.load(root / "benches" / "sizing_study.toml")
    names = [variant.name for variant in variants]
    print("variants:", " ".join(names))
    assert names[0] == "today" and variants[0].sizes == {"tree": (0.52, 0.15), "latch": (0.52, 0.15),
                                                         "pull": (0.55, 0.15)}
    assert {variant.body for variant in variants} == {"VPWR", "PC"}


@pytest.mark.parametrize("case, words", [("unknown_key", "unknown key fingers"), ("no_latch", "needs latch"),
                                         ("twice", "given twice"), ("bad_body", "body 'VGND'"),
                                         ("negative", "both positive"), ("empty", "no \\[\\[variant\\]\\]"),
                                         ("garbled", "garbled study"), ("missing", "missing"),
                                         ("off_grid", "tree W 0.653 um is off the 0.005 um grid"),
                                         ("too_short", "latch L 0.1 um is below the least 0.15 um")])
def test_a_bad_study_file_is_refused(root, case, words):
    with pytest.raises(InputError, match=words) as error:
        sizing.load(root / CASES / f"{case}.toml")
    print("refused:", error.value)


# resizing

def test_each_class_takes_its_size(root):
    text = (root / "cells/umt_pfal_mux2_1/umt_pfal_mux2_1.spice").read_text()
    resized = sizing.resize(text, WIDE)
    for line in resized.splitlines():
        if line.startswith("XM"):
            print(line)
    assert "XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.2" in resized
    assert "XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.2" in resized
    assert "XMN4 n3 S PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in resized
    assert "XMN10 Y A0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in resized
    assert "XMR1 Y Y PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in resized
    assert "XMR2 Y_N Y_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in resized
    assert resized.count(" w=") == text.count(" w=")


def test_a_variant_without_a_class_size_fails(root):
    # only the recovery devices are kept as drawn; a tree device with no size of its own is an error
    text = (root / "cells/umt_pfal_buf_1/umt_pfal_buf_1.spice").read_text()
    partial = sizing.Variant("partial", "", {"latch": (0.42, 0.2), "pull": (0.58, 0.2)})
    with pytest.raises(KeyError, match="tree"):
        sizing.resize(text, partial)


@pytest.mark.parametrize("drain, gate, source_net, kind", [
    ("Y", "Y", "PC", "recovery"), ("PC", "Y", "Y", "recovery"), ("Y_N", "Y_N", "PC", "recovery"),
    ("Y_N", "Y", "VGND", "latch"), ("Y", "Y_N", "VGND", "latch"), ("n1", "A", "PC", "tree"), ("A", "A", "PC", "tree")])
def test_a_recovery_device_is_an_output_diode(drain, gate, source_net, kind):
    found = sizing.device_class("sky130_fd_pr__nfet_01v8", gate, drain, source_net)
    print(f"{drain} {gate} {source_net}: {found}")
    assert found == kind


def test_an_unread_device_line_fails(root):
    text = (root / "cells/umt_pfal_buf_1/umt_pfal_buf_1.spice").read_text()
    with pytest.raises(sizing.StudyError, match="device line not read"):
        sizing.resize(text.replace("w=0.", "W = 0.", 1), WIDE)


def test_a_cell_without_a_class_fails(root):
    text = (root / "cells/umt_inv_1/umt_inv_1.spice").read_text()
    with pytest.raises(sizing.StudyError, match="no latch"):
        sizing.resize(text, WIDE)


def test_the_ecrl_buffer_lacks_only_its_latch(root):
    text = (root / "cells/umt_ecrl_buf_1/umt_ecrl_buf_1.spice").read_text()
    without = sizing.WITHOUT["umt_ecrl_buf_1"]
    resized = sizing.resize(text, WIDE, without=without)
    print(resized)
    assert resized.count("w=0.58 l=0.2") == 2 and resized.count("w=0.65 l=0.15") == 2
    with pytest.raises(sizing.StudyError, match="no tree"):
        sizing.resize(text.replace(" A VGND", " Y VGND").replace(" A_N VGND", " Y_N VGND"), WIDE, without=without)


# figures

def test_rail_means_pair_each_rail_with_its_complement():
    cases = {"A": [("B=0", 1e-15, 3e-15), ("B=1", 2e-15, 5e-15)], "B": [("A=1", 4e-15, 4e-15)]}
    means = sizing.rail_means(cases)
    assert means == pytest.approx({"A": 1.5e-15, "A_N": 4e-15, "B": 4e-15, "B_N": 4e-15})
    with pytest.raises(sizing.StudyError, match="input A has no load"):
        sizing.rail_means({"A": []})


def test_residual_is_read_at_the_phase():
    ramps = [data_change.Ramp(20.0, 1.8, (), 0.86), data_change.Ramp(25.0, 1.8, (), 0.85)]
    assert sizing.residual_at(ramps) == 0.85
    with pytest.raises(sizing.StudyError, match="no 25 ns ramp"):
        sizing.residual_at(ramps[:1])


# drawing and extraction

def test_a_variant_the_generator_refuses_is_recorded(root, tmp_path):
    variant = sizing.Variant("latch_long", "", {"tree": (0.52, 0.15), "latch": (0.52, 0.2), "pull": (0.55, 0.15)})
    sizing.write_variant("umt_pfal_buf_1", variant, tmp_path / "root", root)
    sites = sizing.draw("umt_pfal_buf_1", tmp_path / "root", root)
    print(sites)
    assert all(text.startswith("refused:") and "one poly length" in text for text in sites.values())


def test_a_width_past_row272_is_refused_there_only(root, tmp_path):
    variant = sizing.Variant("tree_row238", "", {"tree": (0.68, 0.15), "latch": (0.52, 0.15),
                                                 "pull": (0.55, 0.15)})
    sizing.write_variant("umt_pfal_buf_1", variant, tmp_path / "root", root)
    sites = sizing.draw("umt_pfal_buf_1", tmp_path / "root", root)
    print(sites)
    assert isinstance(sites["row238"], int) and "does not fit row272" in sites["row272"]


def test_extraction_without_a_layout_fails(root, tmp_path):
    sizing.write_variant("umt_pfal_buf_1", WIDE, tmp_path / "root", root)
    with pytest.raises(sizing.StudyError, match="signoff extract of umt_pfal_buf_1"):
        sizing.extract("umt_pfal_buf_1", tmp_path / "root")


def test_tables_name_the_run_and_each_refusal():
    figures = {"ramp_tt": 4.0, "ramp_ss": None, "residual_tt": 0.86, "residual_ss": 0.8,
               "energy_repeated": 12e-15, "energy_flipped": 30e-15, "pins": {"A": 0.5e-15, "A_N": 0.51e-15},
               "body_peak_tt": 0.3e-6, "body_mean_tt": 5e-9, "body_peak_ss": 1e-6, "body_mean_ss": 35e-9,
               "body_peak_tt_fast": 0.9e-6, "body_mean_tt_fast": 15e-9, "body_peak_ss_fast": 2e-6,
               "body_mean_ss_fast": 70e-9}
    records = [{"cell": "umt_pfal_buf_1", "variant": "wide", "sites": {"row238": 7, "row272": 9},
                "schematic": figures, "extracted": figures},
               {"cell": "umt_pfal_buf_1", "variant": "wide", "sites": {"row238": 7, "row272": "refused: too wide"},
                "schematic": figures}]
    text = sizing.table(records, [WIDE], "a run at commit nokit")
    print(text)
    assert text.startswith(".. Generated by umtuck.study.sizing (a run at commit nokit)")
    assert "     - fails" in text and "     - 0.860, 0.800" in text and "     - 12.0, 30.0" in text
    assert "A 0.500, A_N 0.510" in text and "     - 1.000, 35.0" in text and "not drawn" not in text
    assert "     - 0.900, 15.0 (4 ns)" in text and "     - 2.000, 70.0 (no figure, so at 25 ns)" in text
    assert "- umt_pfal_buf_1 wide in row272: too wide" in text


def test_a_crash_in_the_generator_is_no_refusal(root, tmp_path, monkeypatch):
    def crash(*args, **kwargs):
        raise ValueError("math domain error")

    sizing.write_variant("umt_pfal_buf_1", WIDE, tmp_path / "root", root)
    monkeypatch.setattr(sizing.build, "build_cell", crash)
    with pytest.raises(ValueError, match="math domain error"):
        sizing.draw("umt_pfal_buf_1", tmp_path / "root", root)


def test_tables_leave_out_the_body_current_where_no_run_has_one():
    figures = {"ramp_tt": 4.0, "ramp_ss": 5.0, "residual_tt": 0.86, "residual_ss": 0.8,
               "energy_repeated": 4e-15, "energy_flipped": 30e-15, "pins": {"A": 1.0e-15, "A_N": 1.0e-15}}
    records = [{"cell": "umt_ecrl_buf_1", "variant": "wide", "sites": {"row238": 7, "row272": 10},
                "schematic": figures, "extracted": figures}]
    text = sizing.table(records, [WIDE], "a run at commit nokit")
    print(text)
    assert "Current out of the pull-up bodies" not in text and "     - 4.0, 30.0" in text
