# Input load of a dual-rail cell

import pytest

from umtuck.electrical import characterise, input_load, logic, ngspice

BUFFER = "umt_pfal_buf_1"


def source(root, name=BUFFER):
    return root / "cells" / name / f"{name}.spice"


def test_buffer_rails_load_alike(root, tmp_path):
    cell = logic.load(root / "cells" / BUFFER)
    print("measuring the input load of the schematic buffer at tt")
    cases = input_load.measure(cell, source(root), ngspice.corners()["tt"], tmp_path)
    print(cases)
    assert list(cases) == ["A"] and len(cases["A"]) == 1
    label, true, complement = cases["A"][0]

    # one 0.65 by 0.15 um gate each, with no wire in the schematic
    assert label == "" and 0.3e-15 < true < 1.0e-15
    assert true == pytest.approx(complement, rel=0.01)


def test_points_rise_with_the_clock_low_and_fall_holding_the_value(root):
    cell = logic.load(root / "cells" / "umt_pfal_and2_1")
    deck = characterise.Deck(cell, source(root, "umt_pfal_and2_1"), ngspice.corners()["tt"])
    entries = characterise.input_capacitance(deck, cell, 15.0)

    # two high rails for each of four vectors and two edges
    assert len(entries) == 16
    for entry in entries:
        held = int(entry["vector"]["A"] and entry["vector"]["B"])
        assert (entry["edge"], entry["clock"], entry["high"]) in (("rise", 0, None), ("fall", 1, held))
        assert logic.rails(cell, entry["vector"])[entry["port"]] == 1


def test_cases_pair_each_rail_with_its_complement_at_the_same_other_inputs():
    cell = logic.Cell("umt_case", "dual-rail", ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N"), ("A", "A_N", "B", "B_N"),
                      "PC", {"Y": "A & B", "Y_N": "!(A & B)"})
    states = []
    for vector in logic.vectors(cell):
        for port, level in logic.rails(cell, vector).items():
            if level:
                # A's load grows with B, A_N's does not
                pf = {"A": 0.001 + 0.0001 * vector["B"]}.get(port, 0.001)
                states += [{"port": port, "vector": vector, "edge": edge, "pf": pf} for edge in ("rise", "fall")]
    cases = input_load.cases(cell, states)
    assert [label for label, _, _ in cases["A"]] == ["B=0", "B=1"]
    assert cases["A"][1][1] == pytest.approx(1.1e-15) and cases["A"][1][2] == pytest.approx(1.0e-15)

    # a rail without its fall, or with two rises at one vector, is refused
    with pytest.raises(input_load.InputLoadError, match="A_N lacks its rise or fall"):
        input_load.cases(cell, [state for state in states if not (state["port"] == "A_N" and state["edge"] == "fall")])
    twice = [dict(state, edge="rise") if state["port"] == "B" else state for state in states]
    with pytest.raises(input_load.InputLoadError, match="B has two rises"):
        input_load.cases(cell, twice)


def test_static_cell_is_refused(root, tmp_path):
    cell = logic.load(root / "cells" / "umt_inv_1")
    with pytest.raises(input_load.InputLoadError, match="not a dual-rail cell"):
        input_load.measure(cell, source(root, "umt_inv_1"), ngspice.corners()["tt"], tmp_path)


def test_command_prints_the_figure(root, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = input_load.main(["--netlist", str(source(root)), "--corner", "tt", "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0 and "load_mismatch_pct = " in out and "load_A_N_wire_ff = 0.0000" in out
    assert "worst case of A: its only vector" in out


@pytest.mark.parametrize("arguments, environment, words", [
    ([], {}, "no netlist"),
    (["--netlist", "NETLIST"], {}, "no run folder"),
    (["--netlist", "NETLIST", "--dir", "DIR"], {}, "no corner"),
    (["--netlist", "NETLIST", "--dir", "DIR", "--corner", "nokit"], {}, "no corner 'nokit'"),
    (["--netlist", "NETLIST", "--dir", "DIR", "--corner", "tt"], {"SIGNOFF_VDD": "1.6"}, "not 1.6 V"),
    (["--netlist", "NETLIST", "--dir", "DIR", "--corner", "tt"], {"SIGNOFF_VDD": "high"}, "not a number"),
    (["--netlist", "NETLIST", "--dir", "DIR", "--corner", "tt", "--header", "ABSENT"], {}, "header is missing"),
    (["--netlist", "ABSENT", "--dir", "DIR", "--corner", "tt"], {}, "ABSENT"),
])
def test_command_refuses_missing_or_garbled_inputs(root, tmp_path, capsys, monkeypatch, arguments, environment,
                                                   words):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    names = {"NETLIST": str(source(root)), "DIR": str(tmp_path), "ABSENT": str(tmp_path / "absent.spice")}
    assert input_load.main([names.get(word, word) for word in arguments]) == 2
    err = capsys.readouterr().err
    print(err)
    assert words.replace("ABSENT", str(tmp_path / "absent.spice")) in err


def test_command_fails_when_ngspice_fails(root, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    code = input_load.main(["--netlist", str(source(root)), "--corner", "tt", "--dir", str(tmp_path / "run"),
                            "--header", str(header)])
    assert code == 2 and "input load: error" in capsys.readouterr().err
