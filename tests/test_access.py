# Via access to li1 pins

import pytest

from umtuck import access

CASES = "tests/cases/access"
SPACE = 0.14


def points(root, row238, name, pin="P"):
    _, rows = access.check(root / CASES / f"{name}.lef", row238, SPACE)
    return dict(rows)[pin]


def test_gap_at_the_least_passes_and_just_under_fails(root, row238):
    assert points(root, row238, "gap_051")
    assert points(root, row238, "gap_0505") == []


def test_side_spacing_takes_the_turned_landing(root, row238):
    assert points(root, row238, "side_1340") == [(1.085, 1.19)]
    assert points(root, row238, "side_1335") == []


@pytest.mark.parametrize("name, words", [
    ("garbled", "unreadable RECT"),
    ("polygon", "POLYGON shapes are not read here"),
    ("absent", "LEF is missing"),
])
def test_bad_lefs_fail(root, row238, name, words):
    with pytest.raises(access.AccessError, match=words):
        access.check(root / CASES / f"{name}.lef", row238, SPACE)


def test_mux_with_its_select_on_the_pad_track_has_no_output_access(root, row238):
    # The mux as built at commit 4833ca6 drew S_N 0.23 um high on track 1.19,
    # which left 0.45 um between met1 shapes over the latch, where a landing
    # needs 0.51 um; OpenROAD found no access point for Y or Y_N.
    _, rows = access.check(root / "tests" / "fixtures" / "umt_pfal_mux2_1_select_on_pad.lef", row238, SPACE)
    found = dict(rows)
    print({pin: len(spots) for pin, spots in found.items()})
    assert found["Y"] == [] and found["Y_N"] == []
    assert found["A0"] and "S" not in found


def test_drawn_mux_outputs_have_access(root, row238, rules, tmp_path):
    from test_views import drawn, run_views
    result = run_views(tmp_path, "umt_pfal_mux2_1", drawn("umt_pfal_mux2_1", root, row238, rules, tmp_path))
    assert result.returncode == 0, result.stderr
    _, rows = access.check(tmp_path / "lef" / "umt_pfal_mux2_1.lef", row238, SPACE)
    assert all(spots for _, spots in rows), rows


def test_command_exit_status(root, capsys):
    template = str(root / "templates" / "row238.toml")
    rules = str(root / "rules" / "sky130.toml")
    assert access.main(["--template", template, "--rules", rules, str(root / CASES / "gap_051.lef")]) == 0
    assert access.main(["--template", template, "--rules", rules, str(root / CASES / "gap_0505.lef")]) == 1
    assert "NO ACCESS" in capsys.readouterr().out
    assert access.main(["--template", template, "--rules", rules, str(root / CASES / "garbled.lef")]) == 2
