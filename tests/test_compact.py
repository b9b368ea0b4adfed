# Compaction in x

import networkx as nx
import pytest

from umtuck import compact, source, tracks


def placed(root, name, row, rules):
    folder = root / "cells" / name
    cell = source.load(folder / f"{name}.spice", folder / f"{name}.place.toml", row)
    routing = tracks.plan(cell, row, rules)
    return cell, routing, compact.compact(cell, routing, row, rules)


def test_inverter_width_by_hand(root, row238, rules):
    value = rules.value
    licon = value("licon.size")

    # work the inverter's columns from the rule table
    to_contact = licon / 2 + value("licon.diff_enclose") + value("diff.spacing") / 2
    to_gate = licon / 2 + value("licon.space_gate") + 0.15 / 2
    # the pad stands upright, as no other net's run passes it
    pad_to_strap = value("li.width") / 2 + value("li.spacing") + value("li.width") / 2
    right = to_contact + to_gate + pad_to_strap + to_contact
    assert (to_contact, to_gate, pad_to_strap) == pytest.approx((0.26, 0.215, 0.34))
    assert right == pytest.approx(1.075)

    _, _, placement = placed(root, "umt_inv_1", row238, rules)
    print("inverter", placement.xs, placement.path)
    assert placement.xs[0] == pytest.approx(to_contact)
    assert placement.xs[1] == pytest.approx(to_contact + to_gate)
    assert placement.xs[2] == pytest.approx(to_contact + to_gate + pad_to_strap)
    assert placement.sites == 3 and placement.width == pytest.approx(1.38)
    assert [edge[2] for edge in placement.path] == ["difftap.3", "licon.11", "li.3", "difftap.3"]


def test_every_edge_names_its_rule(root, row238, rules):
    _, _, placement = placed(root, "umt_pfal_buf_1", row238, rules)
    known = {rule.name for rule in rules} | {"order", "template pad_to_side"}
    for first, second, data in placement.graph.edges(data=True):
        assert data["rule"] in known, (first, second, data)


def test_constraint_keeps_the_larger_weight_in_both_orders():
    for weights in ((0.2, 0.3), (0.3, 0.2)):
        graph = nx.DiGraph()
        for weight in weights:
            compact.constrain(graph, "a", "b", weight, f"rule {weight}")
        assert graph["a"]["b"]["weight"] == 0.3 and graph["a"]["b"]["rule"] == "rule 0.3"


def test_longest_path_takes_the_longer_branch_in_both_orders(row238):
    for first, second in ((0.5, 0.7), (0.7, 0.5)):
        graph = nx.DiGraph()
        compact.constrain(graph, compact.LEFT, 1, first, "one")
        compact.constrain(graph, compact.LEFT, 2, second, "two")
        compact.constrain(graph, 1, compact.RIGHT, 0.1, "three")
        compact.constrain(graph, 2, compact.RIGHT, 0.1, "four")
        result = compact.solve(graph, row238)
        assert result.xs[1] == pytest.approx(first) and result.xs[2] == pytest.approx(second)
        assert result.path[0][2] == ("one" if first > second else "two")


def test_width_rounds_up_to_whole_sites(row238):
    graph = nx.DiGraph()
    compact.constrain(graph, compact.LEFT, compact.RIGHT, 0.465, "just past one site")
    assert compact.solve(graph, row238).sites == 2
    graph = nx.DiGraph()
    compact.constrain(graph, compact.LEFT, compact.RIGHT, 0.46, "one site")
    assert compact.solve(graph, row238).sites == 1


def test_row272_columns_sit_on_the_half_site_grid(root, row272, rules):
    _, _, placement = placed(root, "umt_pfal_buf_1", row272, rules)
    for x in placement.xs.values():
        assert x / 0.23 == pytest.approx(round(x / 0.23))


def test_cycle_is_refused(row238):
    graph = nx.DiGraph()
    compact.constrain(graph, 1, 2, 0.1, "one")
    compact.constrain(graph, 2, 1, 0.1, "two")
    with pytest.raises(ValueError, match="cycle"):
        compact.solve(graph, row238)


# shapes of one net

def notch_case(pad_top, run_y=0.85, pad_bottom=0.765):
    """A pad and a contact of Y in neighbouring columns, joined by a run of Y."""
    routing = tracks.Routing()
    routing.trunks["Y"] = [tracks.Trunk(net="Y", y=run_y, first=1, last=2)]
    pad = tracks.Feature(place=1, net="Y", layer="li1", kind="pad", rects=[tracks.Rect(0.085, pad_bottom, pad_top)])
    contact = tracks.Feature(place=2, net="Y", layer="li1", kind="contact", rects=[tracks.Rect(0.085, 0.255, 1.875)])
    return routing, pad, contact


@pytest.mark.parametrize("pad_bottom, pad_top, faces", [(0.765, 0.935, False), (0.765, 0.94, True),
                                                        (0.765, 1.355, True), (0.76, 0.935, True)])
def test_shapes_of_one_net_are_spaced_only_beyond_their_run(pad_bottom, pad_top, faces):
    routing, pad, contact = notch_case(pad_top, pad_bottom=pad_bottom)
    found = compact._notch(routing, pad, contact, pad.rects[0], contact.rects[0], 0.085)
    print(f"pad from {pad_bottom} to {pad_top} um beside a run from 0.765 to 0.935 um: notch {found}")
    assert found is faces
    assert compact._notch(routing, contact, pad, contact.rects[0], pad.rects[0], 0.085) is faces


def test_shapes_of_one_net_with_no_run_across_both_are_spaced():
    routing, pad, contact = notch_case(0.935)
    routing.trunks["Y"] = [tracks.Trunk(net="Y", y=0.85, first=2, last=5)]
    assert compact._notch(routing, pad, contact, pad.rects[0], contact.rects[0], 0.085)


def test_recovery_pad_keeps_li_spacing_from_its_own_contact(root, row238, rules):
    # the mux's Y recovery gate at place 9 beside the latch's full-height Y contact at place 10
    _, routing, placement = placed(root, "umt_pfal_mux2_1", row238, rules)
    pad = next(feature for feature in routing.features if feature.place == 9 and feature.layer == "li1")
    contact = next(feature for feature in routing.features if feature.place == 10 and feature.layer == "li1")
    gap = placement.xs[10] - placement.xs[9] - max(rect.half for rect in pad.rects) - contact.rects[0].half
    print(f"gap between the Y pad and the Y contact: {gap:.3f} um")
    assert pad.net == contact.net == "Y"
    assert gap >= rules.value("li.spacing") - 1e-6
