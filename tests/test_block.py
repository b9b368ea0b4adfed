# First block: netlist, model, cell set and GDS merge

import importlib.util
import os
import subprocess

import gdstk
import pytest

from umtuck import cellset

CASES = "tests/cases/block"
PHYSICAL = {"umt_tap_1", "umt_fill_1"}
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# logic of each cell on its true rails, and the complement pin of each input
LOGIC = {
    "umt_inv_1": lambda pins: {"Y": 1 - pins["A"]},
    "umt_buf_2": lambda pins: {"X": pins["A"]},
    "umt_tie_1": lambda pins: {"HI": 1, "LO": 0},
    "umt_pfal_buf_1": lambda pins: {"Y": pins["A"]},
    "umt_2n2n2p_buf_1": lambda pins: {"Y": pins["A"]},
    "umt_ecrl_buf_1": lambda pins: {"Y": pins["A"]},
    "umt_pfal_and2_1": lambda pins: {"Y": pins["A"] & pins["B"]},
    "umt_pfal_mux2_1": lambda pins: {"Y": pins["A1"] if pins["S"] else pins["A0"]},
    "umt_pfal_xor2_1": lambda pins: {"Y": pins["A"] ^ pins["B"]},
    "umt_pfal_ao21_1": lambda pins: {"Y": (pins["A1"] & pins["A2"]) | pins["B1"]},
}
TRUE_INPUTS = {"umt_pfal_buf_1": ("A",), "umt_2n2n2p_buf_1": ("A",), "umt_ecrl_buf_1": ("A",),
               "umt_pfal_and2_1": ("A", "B"), "umt_pfal_mux2_1": ("A0", "A1", "S"), "umt_pfal_xor2_1": ("A", "B"),
               "umt_pfal_ao21_1": ("A1", "A2", "B1")}


@pytest.fixture(scope="module")
def model(root):
    spec = importlib.util.spec_from_file_location("block_model", root / "block" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def first(root):
    return cellset.read(root / "block" / "first.v")


# a buffer spliced into the B pair of p2_and, as a repair step would insert one
EXTRA_BUFFER = (
    (" wire sel_n;\n", " wire sel_n;\n wire net1;\n wire net2;\n"),
    (".B(cd1),\n    .B_N(cd1_n),", ".B(net1),\n    .B_N(net2),"),
    (" umt_pfal_buf_1 p2_buf_m", " umt_pfal_buf_1 rebuffer1 (.A(cd1),\n    .A_N(cd1_n),\n    .PC(PC2),\n    .VGND(VGND),\n"
     "    .VNB(VGND),\n    .VPB(VPWR),\n    .VPWR(VPWR),\n    .Y(net1),\n    .Y_N(net2));\n umt_pfal_buf_1 p2_buf_m"),
)
MISSING_CELL = ((" umt_pfal_buf_1 p1_buf_s (.A(s0),\n    .A_N(s0_n),\n    .PC(PC1),\n    .VGND(VGND),\n    .VNB(VGND),\n"
                 "    .VPB(VPWR),\n    .VPWR(VPWR),\n    .Y(s1),\n    .Y_N(s1_n));\n", ""),)


def faults(first, routed):
    return cellset.compare(first, cellset.read(routed), PHYSICAL, SUPPLIES)


def phase_of(master, pins):
    return int(pins["PC"][2:]) if "PC" in pins else None


def outputs_of(gate):
    """The output pins of a gate, as its logic names them."""
    master, pins = gate
    return set(LOGIC[master](dict.fromkeys(pins, 0)))


def evaluate(netlist, vector):
    """Every gate's outputs for held inputs: static gates as their inputs become known, then the phases in order."""
    values = dict(vector)
    static = [gate for gate in netlist.instances.values() if phase_of(*gate) is None]
    order = sorted((gate for gate in netlist.instances.values() if phase_of(*gate) is not None),
                   key=lambda gate: phase_of(*gate))
    known, ready = set(values), []
    while static:
        waiting = [gate for gate in static if not all(net in known for pin, net in gate[1].items()
                                                        if pin not in outputs_of(gate) and pin not in SUPPLIES)]
        assert len(waiting) < len(static), f"static gates wait on each other: {waiting}"
        ready += [gate for gate in static if gate not in waiting]
        known.update(gate[1][pin] for gate in ready for pin in outputs_of(gate))
        static = waiting
    for master, pins in ready + order:
        for pin in TRUE_INPUTS.get(master, ()):
            assert values[pins[f"{pin}_N"]] == 1 - values[pins[pin]], (pins, vector)
        result = LOGIC[master]({pin: values[net] for pin, net in pins.items() if net in values})
        for pin, value in result.items():
            values[pins[pin]] = value
        if "Y_N" in pins:
            values[pins["Y_N"]] = 1 - result["Y"]
    return values


# model, worked by hand: y = s ? (c & d) : (a & b & c & d), f = (m2 & !s2) | q2, x = q2 ^ m2
@pytest.mark.parametrize("bits, y, f, x", [
    ((1, 1, 0, 1, 0), 0, 1, 1),  # ab 1, cd 0, s 0: m1 = ab = 1, q2 = m1 & cd1 = 0, y = q2, f = m2 & !s2, x = m2
    ((0, 0, 1, 1, 1), 1, 1, 0),  # ab 0, cd 1, s 1: m1 = cd = 1, m2 = 1, y = m2, f = q2, x = q2 ^ m2
    ((0, 1, 1, 1, 0), 0, 0, 0),  # ab 0, cd 1, s 0: m1 = ab = 0, q2 = 0, y = q2, f = 0, x = 0
])
def test_model_outputs_by_hand(model, bits, y, f, x):
    vector = dict(zip(model.INPUTS, bits))
    rails = {"y": y, "y_n": 1 - y, "f": f, "f_n": 1 - f, "x": x, "x_n": 1 - x}
    assert model.outputs(vector, 3) == rails
    assert model.outputs(vector, 0) == rails
    assert model.outputs(vector, 1) == dict.fromkeys(rails)
    wait = {name: 0 if value == 0 else None for name, value in rails.items()}
    assert model.outputs(vector, 2) == wait


def test_sequence_by_hand(model):
    # two vectors of the test above, one a cycle: y is 0 from phase 3 of cycle 0, then 1 from phase 3 of cycle 1,
    # f is 1 in both, and x is 1, then 0
    first, second = (dict(zip(model.INPUTS, bits)) for bits in ((1, 1, 0, 1, 0), (0, 0, 1, 1, 1)))
    steps = {(cycle, phase): rails for cycle, phase, rails in model.sequence([first, second])}
    assert steps[0, 0] == steps[0, 2] == {"y": 0, "y_n": 0, "f": 0, "f_n": 0, "x": 0, "x_n": 0}
    assert steps[0, 3] == steps[1, 0] == {"y": 0, "y_n": 1, "f": 1, "f_n": 0, "x": 1, "x_n": 0}
    assert steps[1, 1] == {"y": None, "y_n": None, "f": None, "f_n": None, "x": None, "x_n": None}
    assert steps[1, 2] == {"y": 0, "y_n": None, "f": None, "f_n": 0, "x": None, "x_n": 0}
    assert steps[1, 3] == steps[2, 0] == {"y": 1, "y_n": 0, "f": 1, "f_n": 0, "x": 0, "x_n": 1}
    assert steps[2, 2] == {"y": None, "y_n": 0, "f": None, "f_n": 0, "x": 0, "x_n": None}
    assert max(steps) == (2, 2)


def test_netlist_computes_the_model_in_every_phase(model, first):
    vectors = list(model.vectors())
    assert len(vectors) == 32
    for vector in vectors:
        values = evaluate(first, vector)
        for phase, rails in enumerate(model.stages(vector)):
            assert {net: values[net] for net in rails} == rails, (vector, phase)


def test_each_gate_takes_its_inputs_from_the_phase_before(first):
    phase_of_net, static = {}, set(first.ports)
    for master, pins in first.instances.values():
        phase = phase_of(master, pins)
        if phase is None:
            static.update(pins[pin] for pin in outputs_of((master, pins)))
        else:
            phase_of_net[pins["Y"]] = phase_of_net[pins["Y_N"]] = phase
    for master, pins in first.instances.values():
        phase = phase_of(master, pins)
        if phase is None:
            continue
        for pin in TRUE_INPUTS[master]:
            true_net, complement_net = pins[pin], pins[f"{pin}_N"]
            if phase == 0:
                assert true_net in static and complement_net in static
            else:
                assert phase_of_net[true_net] == phase_of_net[complement_net] == phase - 1
            assert f"{true_net}_n" == complement_net or true_net == f"{complement_net}_n"


def test_block_uses_every_cell_but_taps_and_fill(root, first):
    masters = {master for master, _ in first.instances.values()}
    drawn = {folder.name for folder in (root / "cells").iterdir() if folder.is_dir()}
    assert masters == drawn - PHYSICAL
    assert {f"PC{phase}" for phase in range(4)} <= first.ports


def test_routed_netlist_with_taps_and_fill_passes(root, first):
    assert faults(first, root / CASES / "routed.v") == []


def test_extra_buffer_fails(first, edited):
    found = faults(first, edited(f"{CASES}/routed.v", *EXTRA_BUFFER))
    assert "rebuffer1 (umt_pfal_buf_1) is not in the source netlist" in found
    assert "p2_and/B is on net1, not cd1" in found


def test_missing_cell_fails(first, edited):
    assert faults(first, edited(f"{CASES}/routed.v", *MISSING_CELL)) == ["p1_buf_s (umt_pfal_buf_1) is missing"]


def test_connected_fill_and_added_port_fail(root, first):
    routed = cellset.read(root / CASES / "routed.v")
    routed.instances["FILLER_0_1"] = ("umt_fill_1", {"A": "y"})
    routed.ports.add("spare")
    found = cellset.compare(first, routed, PHYSICAL, SUPPLIES)
    assert found == ["port spare is added", "FILLER_0_1 (umt_fill_1) is connected to y"]


def test_supply_pin_on_a_clock_fails(root, first):
    routed = cellset.read(root / CASES / "routed.v")
    routed.instances["TAP_TAPCELL_ROW_0_14"][1]["VPWR"] = "PC0"
    routed.instances["p0_and_ab"][1]["VPB"] = "PC1"
    found = cellset.compare(first, routed, PHYSICAL, SUPPLIES)
    assert found == ["TAP_TAPCELL_ROW_0_14/VPWR is on PC0, not VPWR", "p0_and_ab/VPB is on PC1, not VPWR"]


def test_swapped_supplies_fail(root, first):
    routed = cellset.read(root / CASES / "routed.v")
    pins = routed.instances["inv_a"][1]
    pins["VPWR"], pins["VGND"] = pins["VGND"], pins["VPWR"]
    found = cellset.compare(first, routed, PHYSICAL, SUPPLIES)
    assert found == ["inv_a/VGND is on VPWR, not VGND", "inv_a/VPWR is on VGND, not VPWR"]


def test_bus_bits_are_read(root):
    netlist = cellset.read(root / CASES / "bus.v")
    assert netlist.ports == {"k[0]", "k[1]", "y"}
    assert netlist.instances["inv_k1"] == ("umt_inv_1", {"A": "k[1]", "Y": "y"})


def test_cell_set_command_fails_and_passes(root, edited, capsys):
    common = ["--physical", "umt_tap_1", "--physical", "umt_fill_1"]
    common += [word for pin, net in SUPPLIES.items() for word in ("--supply", f"{pin}={net}")]
    source = str(root / "block" / "first.v")
    assert cellset.main([source, str(edited(f"{CASES}/routed.v", *MISSING_CELL)), *common]) == 1
    assert "FAIL, 1 fault" in capsys.readouterr().out
    assert cellset.main([source, str(root / CASES / "routed.v"), *common]) == 0
    assert "added 3 umt_fill_1, 18 umt_tap_1" in capsys.readouterr().out
    assert cellset.main([source, str(root / CASES / "routed.v"), "--supply", "VPWR"]) == 1
    assert "not PIN=NET" in capsys.readouterr().out


@pytest.mark.parametrize("name, words", [
    ("garbled", "not a declaration or an instance"),
    ("positional", "not by name"),
    ("unended", "no complete module"),
    ("absent", "netlist is missing"),
])
def test_bad_netlists_fail(root, name, words):
    with pytest.raises(cellset.NetlistError, match=words):
        cellset.read(root / CASES / f"{name}.v")


def merge(root, tmp_path, gds, cell_lef=True):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has klayout"
    lefs = [os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")]
    lefs += [str(root / "lef" / "row238" / "umt_inv_1.lef")] if cell_lef else []
    command = [python, str(root / "block" / "merge.py"), "--top", "one", "--def", str(root / CASES / "one_inv.def"),
               *(word for lef in lefs for word in ("--lef", lef)), "--gds", str(gds), str(tmp_path / "one.gds")]
    return subprocess.run(command, capture_output=True, text=True)


def inverter_gds(tmp_path):
    library = gdstk.Library()
    library.new_cell("umt_inv_1").add(gdstk.rectangle((0, 0), (1.38, 2.38), layer=68, datatype=20))
    library.write_gds(tmp_path / "inv.gds")
    return tmp_path / "inv.gds"


def test_merge_refuses_a_master_with_no_gds(root, tmp_path):
    library = gdstk.Library()
    library.new_cell("umt_other_1").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(tmp_path / "other.gds")
    run = merge(root, tmp_path, tmp_path / "other.gds")
    print(run.stdout, run.stderr)
    assert run.returncode != 0 and "no GDS for umt_inv_1" in run.stderr


def test_merge_refuses_a_missing_gds(root, tmp_path):
    run = merge(root, tmp_path, tmp_path / "absent.gds")
    assert run.returncode != 0 and "missing" in run.stderr


def test_merge_refuses_a_master_with_no_lef(root, tmp_path):
    # KLayout places a flipped instance by its macro's size, so it would be misplaced.
    run = merge(root, tmp_path, inverter_gds(tmp_path), cell_lef=False)
    assert run.returncode != 0 and "no LEF macro for umt_inv_1" in run.stderr


def test_merge_fills_the_master(root, tmp_path):
    run = merge(root, tmp_path, inverter_gds(tmp_path))
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    merged = gdstk.read_gds(tmp_path / "one.gds")
    assert sorted(cell.name for cell in merged.cells) == ["one", "umt_inv_1"]


# The block run on the committed Verilog models

PHASE = 12.5


def model_bench(model, vectors):
    """A bench that clocks the block in four phases, applies one vector a cycle and prints every wrong output."""
    lines = ["`timescale 1ns / 1ps", "module bench;",
             f"    reg {', '.join(model.INPUTS)}, PC0, PC1, PC2, PC3;",
             f"    wire {', '.join(model.OUTPUTS)};",
             "    first block (" + ", ".join(f".{name}({name})" for name in (*model.INPUTS, *model.OUTPUTS)) +
             ", .PC0(PC0), .PC1(PC1), .PC2(PC2), .PC3(PC3));",
             "    initial begin",
             "        PC0 = 0; PC1 = 0; PC2 = 0; PC3 = 0;"]

    # apply each vector in phase 3 of the cycle before its own, and judge it in phases 3 and 0; the clocks
    # start low for one phase, so that every gate has followed its inputs once
    lines.append("        " + " ".join(f"{name} = {vectors[0][name]};" for name in model.INPUTS))
    lines.append(f"        #{2 * PHASE};")
    for cycle in range(len(vectors) + 1):
        for phase in range(4):
            clocks = " ".join(f"PC{stage} = {int((phase - stage) % 4 in (0, 1))};" for stage in range(4))
            lines.append(f"        {clocks}")
            if phase == 3 and cycle + 1 < len(vectors):
                lines.append("        " + " ".join(f"{name} = {vectors[cycle + 1][name]};" for name in model.INPUTS))
            lines.append(f"        #{PHASE};")
            source = cycle if phase == 3 else cycle - 1
            if phase in (3, 0) and 0 <= source < len(vectors):
                final = model.stages(vectors[source])[3]
                for name in model.OUTPUTS:
                    lines.append(f'        if ({name} !== {final[name]}) $display("FAIL: vector {source} phase {phase} '
                                 f'{name}=%b, model {final[name]}", {name});')
            lines.append(f"        #{PHASE};")
    lines += ['        $display("DONE");', "    end", "endmodule", ""]
    return "\n".join(lines)


def run_models(root, tmp_path, simulate, netlist, bench):
    models = sorted((root / "verilog" / "row238").glob("*.v"))
    return simulate([netlist, *models], bench, tmp_path)


def test_block_on_the_verilog_models_computes_the_model(root, model, tmp_path, simulate):
    vectors = list(model.vectors())
    printed = run_models(root, tmp_path, simulate, root / "block" / "first.v", model_bench(model, vectors))
    assert "FAIL" not in printed


def test_block_on_the_verilog_models_catches_a_swapped_pair(root, model, edited, tmp_path, simulate):
    swapped = edited("block/first.v", (".A(q2), .A_N(q2_n), .B(m2)", ".A(q2_n), .A_N(q2), .B(m2)"))
    printed = run_models(root, tmp_path, simulate, swapped, model_bench(model, list(model.vectors())))
    assert "FAIL: vector" in printed and " x=" in printed
