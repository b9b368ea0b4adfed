# Input load of a dual-rail cell

import pytest

from umtuck.electrical import characterise, input_load, logic, ngspice

BUFFER = "umt_pfal_buf_1"


def source(root, name=BUFFER):
    return root / "cells" / name / f"{name}.spice"


def test_buffer_rails_load_alike_in_both_latch_states(root, tmp_path):
    cell = logic.load(root / "cells" / BUFFER)
    print("measuring the input load of the schematic buffer at tt")
    capacitances = input_load.measure(cell, source(root), ngspice.corners()["tt"], tmp_path)
    print({port: value * 1e15 for port, value in capacitances.items()})
    assert set(capacitances) == {"A", "A_N"}

    # one 0.52 by 0.15 um gate each, with no wire in the schematic
    for value in capacitances.values():
        assert 0.4e-15 < value < 1.0e-15
    assert capacitances["A"] == pytest.approx(capacitances["A_N"], rel=0.01)


def test_clock_high_points_hold_each_latch_state(root):
    cell = logic.load(root / "cells" / BUFFER)
    deck = characterise.Deck(cell, source(root), ngspice.corners()["tt"])
    entries = characterise.input_capacitance(deck, cell, 15.0)
    states = {(entry["port"], entry["clock"], entry["high"]) for entry in entries}
    assert states == {(port, clock, high) for port in ("A", "A_N") for clock, high in ((0, None), (1, 1), (1, 0))}
    assert sum("node_y = 1.8" in line for line in deck.control) == 4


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
