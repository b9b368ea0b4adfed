# Characteriser

import math

import pytest

from umtuck.electrical import characterise, logic, ngspice

NETLISTS = "cells"


def test_transitions_start_above_the_data_change_figure():
    # 0.6 times 1.25 times 13 ns is 9.75 ns, rounded up to 10 ns
    found = characterise.dual_transitions(13.0)
    print("transitions for 13 ns:", found)
    assert found[0] == 10.0 and found[-1] == 50.0 and len(found) == characterise.DUAL_POINTS
    assert all(later > earlier for earlier, later in zip(found, found[1:]))
    assert found[0] >= 0.6 * 13.0


def test_first_transition_just_under_and_past_the_last():
    # 66.5 ns gives a first transition of 49.875 ns, rounded up to 50 ns, which leaves no table
    assert characterise.dual_transitions(66.0)[0] == 49.5
    with pytest.raises(characterise.CharacteriseError, match="not below the last"):
        characterise.dual_transitions(66.5)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_any_order(values):
    assert characterise.worst(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError, match="no value"):
        characterise.worst([])


def test_unknown_deck_parameter_fails(root):
    cell = logic.load(root / "cells" / "umt_inv_1")
    deck = characterise.Deck(cell, root / NETLISTS / "umt_inv_1" / "umt_inv_1.spice", ngspice.corners()["tt"])
    with pytest.raises(characterise.CharacteriseError, match="unknown deck parameter from_B"):
        deck.point({"from_B": 0.0})


def test_levels_of_a_dual_rail_vector(root):
    cell = logic.load(root / "cells" / "umt_pfal_and2_1")
    values = characterise.levels(cell, {"A": 1, "B": 0}, 1.8)
    assert values == {"from_A": 1.8, "to_A": 1.8, "from_A_N": 0.0, "to_A_N": 0.0,
                      "from_B": 0.0, "to_B": 0.0, "from_B_N": 1.8, "to_B_N": 1.8}


def test_buffer_at_one_point(root, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "DUAL_LOADS_PF", (0.0005, 0.02))
    monkeypatch.setattr(characterise, "DUAL_POINTS", 2)
    cell = logic.load(root / "cells" / "umt_pfal_buf_1")
    print("characterising umt_pfal_buf_1 at tt on two points by two")
    result = characterise.characterise(cell, root / NETLISTS / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice", ngspice.corners()["tt"],
                                       tmp_path, shortest_ramp_ns=20.0)
    assert result["transitions_ns"] == [15.0, 50.0]
    arcs = {arc["output"]: arc for arc in result["arcs"]}

    # Y follows PC, so its transition is PC's and the delay grows with the load
    for output in ("Y", "Y_N"):
        slew = arcs[output]["rise_transition"]
        assert slew[0][0] == pytest.approx(15.0, rel=0.05) and slew[1][0] == pytest.approx(50.0, rel=0.05)
        delay = arcs[output]["cell_rise"]
        assert 0 < delay[0][0] < delay[0][1] < 2.0

    # PC's charge per rise: the cell's own capacitance, as the energy per rise says by half C V^2
    clock = result["clock"]
    unloaded = clock["unloaded_capacitance_pf"]
    assert 0.002 < unloaded < 0.02
    assert clock["rise_energy_pj"][0] == pytest.approx(0.5 * unloaded * 1.8 ** 2, rel=0.25)
    assert clock["fall_energy_pj"][0] < 0
    assert result["capacitance_pf"]["PC"] > unloaded
    assert all(state["power"] > 0 for state in result["leakage_nw"])


def test_dual_rail_cell_needs_its_figure(root, tmp_path):
    cell = logic.load(root / "cells" / "umt_pfal_buf_1")
    with pytest.raises(characterise.CharacteriseError, match="needs its data-change figure"):
        characterise.characterise(cell, root / NETLISTS / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice", ngspice.corners()["tt"], tmp_path)


def test_missing_netlist_fails(root, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "STATIC_TRANSITIONS_NS", (0.1,))
    monkeypatch.setattr(characterise, "STATIC_LOADS_PF", (0.005,))
    cell = logic.load(root / "cells" / "umt_inv_1")
    with pytest.raises(ngspice.NgspiceError):
        characterise.characterise(cell, tmp_path / "absent.spice", ngspice.corners()["tt"], tmp_path / "run")


def test_command_refuses_an_unknown_corner(root, tmp_path, capsys):
    code = characterise.main(["--netlists", str(root / "build"), "--out", str(tmp_path), "--corner", "nokit",
                              "umt_inv_1"])
    assert code == 2 and "no corner nokit" in capsys.readouterr().err


def test_command_refuses_a_missing_netlist(root, tmp_path, capsys):
    code = characterise.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out"), "umt_inv_1"])
    assert code == 2 and "extracted netlist is missing" in capsys.readouterr().err


def test_rounding_of_the_first_transition():
    assert characterise.dual_transitions(4.0)[0] == math.ceil(0.6 * 1.25 * 4.0 * 2) / 2


def test_bodies_on_pc_go_through_a_reading_source(root):
    corner = ngspice.corners()["tt"]
    buffer = logic.load(root / NETLISTS / "umt_pfal_buf_1")
    netlist = root / NETLISTS / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice"
    text = characterise.Deck(buffer, netlist, corner, body="PC").text()
    assert "Vbody PC VPB 0" in text and "Vvpb" not in text and "Vvpwr VPWR 0 {vdd}" in text
    assert "Vvpb VPB 0 {vdd}" in characterise.Deck(buffer, netlist, corner).text()
    inverter = logic.load(root / NETLISTS / "umt_inv_1")
    for cell, path, body in ((inverter, root / NETLISTS / "umt_inv_1" / "umt_inv_1.spice", "PC"),
                             (buffer, netlist, "nokit")):
        with pytest.raises(characterise.CharacteriseError, match="no body tie"):
            characterise.Deck(cell, path, corner, body=body)


def test_opposite_vector_raises_the_other_output(root):
    cell = logic.load(root / "cells" / "umt_pfal_and2_1")
    print(characterise.opposite(cell, {"A": 1, "B": 1}), characterise.opposite(cell, {"A": 0, "B": 1}))
    assert characterise.opposite(cell, {"A": 1, "B": 1}) == {"A": 0, "B": 0}
    assert characterise.opposite(cell, {"A": 0, "B": 1}) == {"A": 1, "B": 1}
    constant = cell._replace(functions={"Y": "A | !A"})
    with pytest.raises(characterise.CharacteriseError, match="Y is 1 for every vector"):
        characterise.opposite(constant, {"A": 0, "B": 0})


def test_arcs_switch_the_inputs_by_a_fast_edge_as_the_wait_begins(root):
    cell = logic.load(root / "cells" / "umt_pfal_buf_1")
    deck = characterise.Deck(cell, root / NETLISTS / "umt_pfal_buf_1" / "umt_pfal_buf_1.spice",
                             ngspice.corners()["tt"], header="* no models\n")
    characterise.dual_arcs(deck, cell, (6.0,), (0.002,))
    first = deck.control[:deck.control.index("reset")]
    print("\n".join(first))
    assert "alterparam from_A = 1.8" in first and "alterparam to_A = 0" in first
    assert "alterparam switch_at = 3.2e-08" in first and "alterparam edge = 1e-10" in first
