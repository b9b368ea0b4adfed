# Wire balance of dual-rail outputs

import pytest

from umtuck import balance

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


def test_command_fails_without_a_netlist(root, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main([]) == 2
    assert balance.main(["--netlist", str(case(root, "absent"))]) == 2
    assert balance.main(["--netlist", str(case(root, "garbled"))]) == 2
