# Balance of dual-rail outputs and inputs

import pytest

from umtuck.electrical import balance

CASES = "tests/cases/balance"
LIMIT_PCT = 5


def case(root, name):
    return root / CASES / f"{name}.spice"


def test_just_past_the_limit(root):
    figures = balance.balance(case(root, "just_past"))
    print("just past", figures)
    assert figures["output_ff"] == pytest.approx(1.0) and figures["twin_ff"] == pytest.approx(0.9495)
    assert figures["mismatch_pct"] == pytest.approx(5.05) and figures["mismatch_pct"] > LIMIT_PCT
    assert figures["difference_af"] == pytest.approx(50.5)


def test_just_under_the_limit(root):
    figures = balance.balance(case(root, "just_under"))
    print("just under", figures)
    assert figures["mismatch_pct"] == pytest.approx(4.95) and figures["mismatch_pct"] < LIMIT_PCT


def test_either_output_larger(root):
    output_larger = balance.balance(case(root, "just_past"))
    twin_larger = balance.balance(case(root, "twin_larger"))
    assert output_larger["output_ff"] > output_larger["twin_ff"]
    assert twin_larger["twin_ff"] > twin_larger["output_ff"]
    assert twin_larger["mismatch_pct"] == pytest.approx(output_larger["mismatch_pct"])


def test_sum_by_hand(root):
    # Y: 0.25 fF to VGND and 250 aF to PC; the Y-to-Y capacitor is no wire
    # Y_N: 0.0005 pF to VGND and 0.3 fF to PC
    figures = balance.balance(case(root, "continued"))
    assert figures["output_ff"] == pytest.approx(0.5) and figures["twin_ff"] == pytest.approx(0.8)
    assert figures["mismatch_pct"] == pytest.approx(37.5)


@pytest.mark.parametrize("name, words", [
    ("no_twin", "no capacitor touches net Y_N"),
    ("garbled", "'six' is not a number"),
    ("resistor", "line not understood here: R0"),
    ("absent", "netlist is missing"),
    ("orphan", "orphan.spice:2: continuation with nothing to continue"),
])
def test_bad_netlists_fail(root, name, words):
    with pytest.raises(balance.BalanceError, match=words):
        balance.balance(case(root, name))


@pytest.mark.parametrize("text, farads", [("5.019e-17", 5.019e-17), ("0.05f", 5e-17), ("50a", 5e-17),
                                          ("1.2pF", 1.2e-12), ("3", 3.0)])
def test_values(text, farads):
    assert balance.value_of(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1k", "1meg", "f", "1e", "1fx"])
def test_values_refused(text):
    with pytest.raises(balance.BalanceError):
        balance.value_of(text)


def test_command_prints_figures(root, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case(root, "just_past")))
    assert balance.main([]) == 0
    out = capsys.readouterr().out
    assert "wire_mismatch_pct = 5.05" in out and "wire_difference_af = 50.5" in out


def test_clock_charge_just_past_the_limit(root):
    figures = balance.clock_charge(case(root, "clock_past"))
    wire = balance.balance(case(root, "clock_past"))
    print("clock just past", figures, "wire", wire)
    assert wire["mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["output_ff"] == pytest.approx(1.0) and figures["twin_ff"] == pytest.approx(0.9495)
    assert figures["mismatch_pct"] == pytest.approx(5.05) and figures["mismatch_pct"] > LIMIT_PCT
    assert figures["difference_af"] == pytest.approx(50.5)
    assert figures["pc_output_ff"] == pytest.approx(0.2) and figures["pc_twin_ff"] == pytest.approx(0.22525)


def test_clock_charge_just_under_the_limit(root):
    figures = balance.clock_charge(case(root, "clock_under"))
    print("clock just under", figures)
    assert figures["mismatch_pct"] == pytest.approx(4.95) and figures["mismatch_pct"] < LIMIT_PCT


def test_larger_clock_coupling_on_either_output_is_caught(root):
    on_twin = balance.clock_charge(case(root, "clock_past"))
    on_output = balance.clock_charge(case(root, "clock_past_on_y"))
    print("PC larger on Y_N", on_twin, "PC larger on Y", on_output)

    # the output that PC couples to more takes less clock charge
    assert on_twin["pc_twin_ff"] > on_twin["pc_output_ff"] and on_twin["output_ff"] > on_twin["twin_ff"]
    assert on_output["pc_output_ff"] > on_output["pc_twin_ff"] and on_output["twin_ff"] > on_output["output_ff"]
    assert on_output["mismatch_pct"] == pytest.approx(5.05) and on_twin["mismatch_pct"] == pytest.approx(5.05)


def test_clock_charge_by_hand_on_the_buffer_case(root):
    # Y: 0.6 VGND + 0.3 PC + 0.1 Y_N; Y_N: 0.8495 VGND + 0.1 Y, no PC
    # PC charges Y's 0.7 fF when Y rises and Y_N's 0.9495 + 0.3 fF when Y_N rises
    figures = balance.clock_charge(case(root, "just_past"))
    assert figures["output_ff"] == pytest.approx(0.7) and figures["twin_ff"] == pytest.approx(1.2495)
    assert figures["mismatch_pct"] == pytest.approx(0.5495 / 1.2495 * 100)


def test_missing_clock_coupling_is_zero_and_said(root, capsys):
    figures = balance.clock_charge(case(root, "no_pc_twin"))
    print("no PC to Y_N", figures)
    assert figures["pc_twin_ff"] == 0 and figures["twin_ff"] == pytest.approx(1.0)
    assert figures["notes"] == ["no capacitor between PC and Y_N, its coupling is 0"]
    assert balance.main(["--netlist", str(case(root, "no_pc_twin"))]) == 0
    out = capsys.readouterr().out
    assert "note: no capacitor between PC and Y_N, its coupling is 0" in out and "pc_twin_ff = 0.0000" in out


def test_netlist_without_the_clock_fails(root):
    with pytest.raises(balance.BalanceError, match="no capacitor touches net PC"):
        balance.clock_charge(case(root, "no_pc"))
    with pytest.raises(balance.BalanceError, match="no capacitor touches net PC"):
        balance.inputs(case(root, "no_pc"))
    assert balance.main(["--netlist", str(case(root, "no_pc"))]) == 2


def test_inputs_just_past_and_under_the_limit(root):
    past = balance.inputs(case(root, "inputs_past"))
    under = balance.inputs(case(root, "inputs_under"))
    print("inputs just past", past, "just under", under)
    assert past["mismatch_pct"] == pytest.approx(5.05) and past["mismatch_pct"] > LIMIT_PCT
    assert past["difference_af"] == pytest.approx(5.05)
    assert under["mismatch_pct"] == pytest.approx(4.95) and under["mismatch_pct"] < LIMIT_PCT


@pytest.mark.parametrize("name, worst, largest", [("inputs_a_worse", "A", "B"), ("inputs_b_worse", "B", "A")])
def test_inputs_pick_the_worst_pair_in_either_order(root, name, worst, largest):
    figures = balance.inputs(case(root, name))
    print(name, figures)
    assert figures["worst"] == worst and figures["mismatch_pct"] == pytest.approx(10)
    assert figures["largest"] == largest and figures["difference_af"] == pytest.approx(4)


def test_uncoupled_input_pair_is_balanced_and_said(root):
    figures = balance.inputs(case(root, "inputs_uncoupled"))
    assert figures["mismatch_pct"] == 0
    assert figures["notes"] == ["no capacitor between PC and A or A_N, mismatch taken as 0"]


def test_one_uncoupled_rail_is_said(root):
    figures = balance.inputs(case(root, "inputs_one_rail"))
    print("one rail", figures)
    assert figures["mismatch_pct"] == 100 and figures["difference_af"] == pytest.approx(50)
    assert figures["notes"] == ["no capacitor between PC and A_N, its coupling is 0"]
    assert balance.inputs(case(root, "inputs_past"))["notes"] == []


def test_input_without_its_complement_rail_fails(root):
    with pytest.raises(balance.BalanceError, match="no input pair"):
        balance.inputs(case(root, "inputs_no_pair"))


def test_command_prints_all_three_figures(root, capsys):
    assert balance.main(["--netlist", str(case(root, "clock_past"))]) == 0
    out = capsys.readouterr().out
    for line in ("wire_mismatch_pct = 0.00", "clock_mismatch_pct = 5.05", "clock_difference_af = 50.5",
                 "inputs_mismatch_pct = 0.00", "note: no capacitor between PC and A or A_N, mismatch taken as 0"):
        assert line in out


def test_command_fails_without_a_netlist(root, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main([]) == 2
    assert balance.main(["--netlist", str(case(root, "absent"))]) == 2
    assert balance.main(["--netlist", str(case(root, "garbled"))]) == 2


# input load: cases of (the other inputs, C(P), C(P_N)) in farads, as the characteriser measures them
def loads(a, a_n, b=1.0, b_n=1.0):
    return {"A": [("B=0", a * 1e-15, a_n * 1e-15)], "B": [("A=0", b * 1e-15, b_n * 1e-15)]}


def test_input_load_just_past_and_under_the_limit(root):
    past = balance.input_load(case(root, "load_pairs"), loads(1.0, 0.9495))
    under = balance.input_load(case(root, "load_pairs"), loads(1.0, 0.9505))
    print("input load just past", past["mismatch_pct"], "just under", under["mismatch_pct"])
    assert past["mismatch_pct"] == pytest.approx(5.05) and past["mismatch_pct"] > LIMIT_PCT
    assert past["difference_af"] == pytest.approx(50.5)
    assert under["mismatch_pct"] == pytest.approx(4.95) and under["mismatch_pct"] < LIMIT_PCT


def test_input_load_larger_rail_on_either_side(root):
    true_larger = balance.input_load(case(root, "load_pairs"), loads(1.0, 0.9))
    complement_larger = balance.input_load(case(root, "load_pairs"), loads(0.9, 1.0))
    assert true_larger["mismatch_pct"] == pytest.approx(10) and complement_larger["mismatch_pct"] == pytest.approx(10)
    assert true_larger["worst"] == complement_larger["worst"] == "A"


@pytest.mark.parametrize("values, worst, largest", [
    (loads(0.1, 0.09, 2.0, 1.96), "A", "B"),
    (loads(2.0, 1.96, 0.1, 0.09), "B", "A"),
])
def test_input_load_picks_the_worst_pair_in_either_order(root, values, worst, largest):
    figures = balance.input_load(case(root, "load_pairs"), values)
    print("input load", worst, largest, figures["mismatch_pct"], figures["difference_af"])
    assert figures["worst"] == worst and figures["mismatch_pct"] == pytest.approx(10)
    assert figures["largest"] == largest and figures["difference_af"] == pytest.approx(40)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_input_load_takes_the_mean_over_cases_and_names_the_worst(root, order):
    # A is 1.0 against 0.8 fF at B=0 (20 %) and 0.8 against 0.94 fF at B=1 (14.9 %): 0.9 against 0.87 on average
    each = [("B=0", 1.0e-15, 0.8e-15), ("B=1", 0.8e-15, 0.94e-15)]
    values = dict(loads(1.0, 1.0), A=[each[order[0]], each[order[1]]])
    pair = balance.input_load(case(root, "load_pairs"), values)["pairs"]["A"]
    assert pair["output_ff"] == pytest.approx(0.9) and pair["twin_ff"] == pytest.approx(0.87)
    assert pair["mismatch_pct"] == pytest.approx(3 / 0.9)
    assert pair["case_mismatch_pct"] == pytest.approx(20) and pair["case"] == "B=0"


def test_input_load_gives_the_wire_beside_it(root):
    figures = balance.input_load(case(root, "load_pairs"), loads(1.0, 1.0))
    pair = figures["pairs"]["A"]
    assert pair["wire_output_ff"] == pytest.approx(0.2) and pair["wire_twin_ff"] == pytest.approx(0.21)
    assert pair["wire_difference_af"] == pytest.approx(10)
    lines = balance.load_lines(figures)
    assert "load_A_N_wire_ff = 0.2100" in lines and "load_mismatch_pct = 0.00" in lines


@pytest.mark.parametrize("values, words", [
    ({"A": [("B=0", 1e-15, 1e-15)]}, "input pair B, B_N has no pin capacitance"),
    (dict(loads(1.0, 1.0), B=[]), "input pair B, B_N has no pin capacitance"),
    (dict(loads(1.0, 1.0), B=[("A=0", 1e-15, 0.0)]), "input B_N at A=0 has no pin capacitance"),
    (dict(loads(1.0, 1.0), A=[("B=0", "0.9f", 1e-15)]), "input A at B=0 has no pin capacitance"),
    (dict(loads(1.0, 1.0), A=[("B=0", float("nan"), 1e-15)]), "input A at B=0 has no pin capacitance"),
])
def test_input_load_with_a_rail_missing_or_garbled_fails(root, values, words):
    with pytest.raises(balance.BalanceError, match=words):
        balance.input_load(case(root, "load_pairs"), values)


def test_input_load_needs_a_pair_and_a_readable_netlist(root):
    with pytest.raises(balance.BalanceError, match="no input pair"):
        balance.input_load(case(root, "inputs_no_pair"), {"A": [("", 1e-15, 1e-15)]})
    with pytest.raises(balance.BalanceError, match="not a number"):
        balance.input_load(case(root, "garbled"), loads(1.0, 1.0))
