# Cell logic

import difflib

import pytest

from umtuck.electrical import logic
from umtuck.errors import InputError

CASES = "tests/cases/logic"
DUAL_RAIL = ["umt_pfal_buf_1", "umt_pfal_and2_1", "umt_pfal_mux2_1", "umt_pfal_xor2_1", "umt_pfal_ao21_1",
             "umt_2n2n2p_buf_1", "umt_ecrl_buf_1"]

# truth tables of Y over the true rails (dual-rail) or the inputs, in port order
TRUTH = {
    "umt_pfal_buf_1": (("A",), {(0,): 0, (1,): 1}),
    "umt_pfal_and2_1": (("A", "B"), {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    "umt_pfal_mux2_1": (("A0", "A1", "S"), {
        (0, 0, 0): 0, (0, 0, 1): 0,
        (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 0,
        (1, 1, 0): 1, (1, 1, 1): 1}),
    "umt_pfal_xor2_1": (("A", "B"), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    "umt_pfal_ao21_1": (("A1", "A2", "B1"), {
        (0, 0, 0): 0, (0, 0, 1): 1,
        (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 0, (1, 0, 1): 1,
        (1, 1, 0): 1, (1, 1, 1): 1}),
    "umt_2n2n2p_buf_1": (("A",), {(0,): 0, (1,): 1}),
    "umt_ecrl_buf_1": (("A",), {(0,): 0, (1,): 1}),
    "umt_inv_1": (("A",), {(0,): 1, (1,): 0}),
}


def cell(root, name):
    return logic.load(root / "cells" / name)


def variant(cell_copy, name, logic_edits=(), spice_edits=()):
    """A copy of a real cell with text replaced in its logic and subcircuit files."""
    folder = cell_copy(name)
    for suffix, edits in ((".logic.toml", logic_edits), (".spice", spice_edits)):
        path = folder / f"{name}{suffix}"
        text = path.read_text()
        for old, new in edits:
            assert old in text, f"{old!r} not in {path.name}"
            text = text.replace(old, new)
        path.write_text(text)
    return folder


def stale(path, cells):
    """Lines by which a logic file differs from the configuration of the cells."""
    return list(difflib.unified_diff(path.read_text().splitlines(), logic.configuration(cells).splitlines(),
                                     str(path), "configuration", lineterm=""))


# evaluate the real cells

def test_real_cells_load(root):
    buffer, mux, inverter = (cell(root, name) for name in ("umt_pfal_buf_1", "umt_pfal_mux2_1", "umt_inv_1"))
    print(buffer, mux, inverter, sep="\n")
    assert buffer.dual_rail and buffer.clock == "PC" and buffer.inputs == ("A", "A_N")
    assert mux.inputs == ("A0", "A0_N", "A1", "A1_N", "S", "S_N") and mux.rails == ("A0", "A1", "S")
    assert mux.outputs == ("Y",)
    assert not inverter.dual_rail and inverter.inputs == ("A",) and inverter.rails == ()
    assert inverter.functions == {"Y": "!A"}


@pytest.mark.parametrize("name", TRUTH)
def test_functions_on_every_vector(root, name):
    names, table = TRUTH[name]
    found = cell(root, name)
    legal = logic.vectors(found)
    evaluated = {tuple(vector[port] for port in names): int(logic.value(found, "Y", vector)) for vector in legal}
    print(name, evaluated)
    assert all(tuple(vector) == names for vector in legal)
    assert evaluated == table and len(legal) == len(table)


def test_static_buffer_and_tie(root):
    buffer, tie = cell(root, "umt_buf_2"), cell(root, "umt_tie_1")
    print(buffer, tie, sep="\n")
    assert [int(logic.value(buffer, "X", vector)) for vector in logic.vectors(buffer)] == [0, 1]
    assert tie.inputs == () and logic.vectors(tie) == [{}]
    assert logic.value(tie, "HI", {}) and not logic.value(tie, "LO", {})


def test_undecided_vector_fails(root):
    print("value: mux without S")
    with pytest.raises(ValueError, match="not decided"):
        logic.value(cell(root, "umt_pfal_mux2_1"), "Y", {"A0": 1, "A1": 0})


def test_rails_are_complementary(root):
    levels = logic.rails(cell(root, "umt_pfal_mux2_1"), {"A0": 1, "A1": 0, "S": 1})
    print("mux rails:", levels)
    assert levels == {"A0": 1, "A0_N": 0, "A1": 0, "A1_N": 1, "S": 1, "S_N": 0}


@pytest.mark.parametrize("name", DUAL_RAIL)
def test_sequence_follows_low_and_high(root, name):
    found = cell(root, name)
    legal = logic.vectors(found)
    cycles = logic.sequence(found)
    print(name, len(cycles), "cycles")
    assert all(vector in legal for vector in cycles)
    for vector in legal:
        before = {logic.value(found, "Y", cycles[index - 1])
                  for index in range(1, len(cycles)) if cycles[index] == vector}
        assert before == {False, True}, f"{vector} follows Y of {before} only"


def test_constant_output_fails_clearly(root):
    found = logic.load(root / CASES, "constant")
    print("sequence: Y never falls")
    with pytest.raises(ValueError):
        logic.sequence(found)


@pytest.mark.parametrize("name", DUAL_RAIL)
def test_steps_change_inputs_with_clock_low(root, name):
    found = cell(root, name)
    clock = None
    applied = []
    for step in logic.steps(found):
        levels = dict(word.split("=") for word in step.removeprefix("? ").split())
        inputs = {port: int(level) for port, level in levels.items() if port != found.clock}
        if inputs:
            assert levels.get(found.clock) == "0" and clock in (None, "0"), step
            assert all(inputs[port] == 1 - inputs[port[:-2]] for port in inputs if port.endswith("_N")), step
            assert clock is None or applied and applied[-1][1] == 1, "no clock pulse since the last inputs"
            applied.append([inputs, 0])
        if levels.get(found.clock) == "1":
            applied[-1][1] += 1
        clock = levels.get(found.clock, clock)
    print(name, len(applied), "input steps")
    assert clock == "0" and all(pulses == 1 for _, pulses in applied)
    assert [inputs for inputs, _ in applied] == [logic.rails(found, vector) for vector in logic.sequence(found)]


def test_legal_pairs(root):
    print("legal: buffer and mux")
    assert logic.legal(cell(root, "umt_pfal_buf_1")) == "(A ^ A_N)"
    assert logic.legal(cell(root, "umt_pfal_mux2_1")) == "(A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N)"


# compare the committed sign-off logic

def test_committed_logic_is_current(root):
    differences = stale(root / "signoff" / "logic.toml", [cell(root, name) for name in DUAL_RAIL])
    print("\n".join(differences) or "signoff/logic.toml is current")
    assert not differences


def test_stale_logic_is_caught(root, edited):
    last = '    "PC=0 A=1 A_N=0",\n    "PC=1",\n    "PC=0",\n]\n\n[[cell]]\nname = "umt_pfal_and2_1"'
    copy = edited("signoff/logic.toml", (last, ']\n\n[[cell]]\nname = "umt_pfal_and2_1"'))
    differences = stale(copy, [cell(root, name) for name in DUAL_RAIL])
    print("\n".join(differences))
    assert differences


def test_main_writes_the_dual_rail_cells(root, tmp_path, capsys):
    out = tmp_path / "logic.toml"
    assert logic.main(["--cells", str(root / "cells"), "--out", str(out), *TRUTH]) == 0
    print(capsys.readouterr().out)
    assert out.read_text() == logic.configuration([cell(root, name) for name in DUAL_RAIL])


def test_main_fails_on_a_missing_cell(root, tmp_path, capsys):
    out = tmp_path / "logic.toml"
    assert logic.main(["--cells", str(root / "cells"), "--out", str(out), "umt_pfal_buf_1", "umt_absent_1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "logic file is missing" in error and not out.exists()


# reject faulty inputs

BUFFER = "umt_pfal_buf_1"


@pytest.mark.parametrize("name, logic_edits, spice_edits, words", [
    (BUFFER, [('kind = "dual-rail"', "kind = dual-rail")], [], "garbled logic"),
    (BUFFER, [('"dual-rail"', '"triple-rail"')], [], "kind must be one of"),
    (BUFFER, [('clock = "PC"\n', "")], [], "clock '' is no port"),
    (BUFFER, [('clock = "PC"', 'clock = "CLK"')], [], "clock 'CLK' is no port"),
    (BUFFER, [('function = "A"\n', "")], [], "needs function"),
    (BUFFER, [('function = "A"', 'function = "A & B"')], [], "names B, which is no input"),
    (BUFFER, [('function = "A"', 'function = "!A_N"')], [], "names A_N, which is no input"),
    (BUFFER, [('function = "A"', 'function = "A &"')], [], "can't be read"),
    (BUFFER, [], [(" A A_N PC", " A PC")], "input A has no complement rail A_N"),
    (BUFFER, [], [(" A A_N PC", " A_N PC")], "input A_N has no complement rail A"),
    (BUFFER, [], [(" Y Y_N", " Y")], "needs port Y_N"),
    (BUFFER, [], [(".subckt", "*.subckt")], "expected one subcircuit, found 0"),
    ("umt_inv_1", [('Y = "!A"', 'Y = "!B"')], [], "names B, which is no input"),
    ("umt_inv_1", [('Y = "!A"', 'Z = "!A"')], [], "output Z is no port"),
    ("umt_inv_1", [('[functions]\nY = "!A"\n', "")], [], r"needs \[functions\]"),
    ("umt_ecrl_buf_1", [("residual = true", 'residual = "yes"')], [], "residual must be true or false"),
    ("umt_inv_1", [('kind = "static"', 'kind = "static"\nresidual = true')], [], "only a dual-rail cell"),
], ids=["garbled", "unknown kind", "no clock", "clock not a port", "no function", "unknown pin",
        "complement in function", "garbled function", "no complement", "no true rail", "no twin output",
        "no subcircuit", "static unknown pin", "static output not a port", "static without functions",
        "garbled residual", "static residual"])
def test_faulty_cell_fails(cell_copy, name, logic_edits, spice_edits, words):
    folder = variant(cell_copy, name, logic_edits, spice_edits)
    print(name, "edited:", logic_edits or spice_edits)
    with pytest.raises(InputError, match=words):
        logic.load(folder)


@pytest.mark.parametrize("suffix, words", [(".logic.toml", "logic file is missing"),
                                           (".spice", "subcircuit file is missing")])
def test_missing_file_fails(cell_copy, suffix, words):
    folder = cell_copy(BUFFER)
    (folder / f"{BUFFER}{suffix}").unlink()
    print("missing:", suffix)
    with pytest.raises(InputError, match=words):
        logic.load(folder)


def test_two_subcircuits_fail(root):
    print("subcircuit file with two subcircuits")
    with pytest.raises(InputError, match="expected one subcircuit, found 2") as caught:
        logic.load(root / CASES, "two_subcircuits")
    assert caught.value.line == 6


def test_residual_steps_are_not_judged(root):
    ecrl, pfal = cell(root, "umt_ecrl_buf_1"), cell(root, "umt_pfal_buf_1")
    assert ecrl.residual and not pfal.residual
    marked, plain = logic.steps(ecrl), logic.steps(pfal)
    print(marked[:6])
    assert len(marked) == len(plain) and plain == [step.removeprefix("? ") for step in marked]
    assert all(step.startswith("?") for step in marked[2::3]) and not any("?" in step for step in plain)

    # an input change is judged only where the output value flips or the cell starts
    values = [logic.value(ecrl, "Y", vector) for vector in logic.sequence(ecrl)]
    for index, step in enumerate(marked[0::3]):
        repeats = index > 0 and values[index] == values[index - 1]
        assert step.startswith("?") == repeats, (index, step)
