# Tracks in y and blockages

import dataclasses
import re

import pytest

from umtuck import draw, source, tracks
from umtuck.layers import LAYERS

BUFFER = "umt_pfal_buf_1"
AND2 = "umt_pfal_and2_1"


def plan_copy(folder, row, rules, name=BUFFER):
    cell = source.load(folder / f"{name}.spice", folder / f"{name}.place.toml", row)
    return tracks.plan(cell, row, rules)


def edited_copy(cell_copy, name, *replacements, spice=()):
    """Copy a cell's sources with text of its placement, then of its subcircuit, replaced."""
    folder = cell_copy(name)
    for path, pairs in ((folder / f"{name}.place.toml", replacements), (folder / f"{name}.spice", spice)):
        text = path.read_text()
        for old, new in pairs:
            assert old in text, old
            text = text.replace(old, new)
        path.write_text(text)
    return folder, folder / f"{name}.place.toml"


def test_buffer_tracks(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    print("buffer runs:", routing.trunks["Y"], routing.trunks["Y_N"])
    (outer, crossing), (y_n,) = routing.trunks["Y"], routing.trunks["Y_N"]
    assert (outer.y, outer.first, outer.last) == (0.85, 0, 4) and (crossing.y, crossing.first, crossing.last) == \
        (1.53, 4, 7)
    assert (y_n.y, y_n.first, y_n.last) == (0.85, 5, 12)
    assert routing.clock_contacts == [2, 10] and routing.clock_joins == [] and routing.clock_pad == 6
    assert sorted(routing.clock_mcons) == [(2, 0.51), (6, 1.87), (10, 0.51)]
    assert not any(feature.layer == "li1" and feature.net == "PC" and feature.y1 > row238.pc
                   for feature in routing.features)


def test_clock_role_joins_at_a_cell_end(cell_copy, row238, rules):
    # the li1 role climbs at the row's end, where the strap role would not;
    # the and2's n row ends on PC at both sides, the buffer's on its outputs
    folder, _ = edited_copy(cell_copy, AND2, ('PC = "pc_strap"', 'PC = "pc"'))
    routing = plan_copy(folder, row238, rules, AND2)
    (clock,) = routing.trunks["PC"]
    print("and2 clock run:", clock)
    assert clock.y == 2.13 and (clock.first, clock.last) == (0, 10)
    assert routing.clock_contacts == [0, 6, 14, 18] and routing.clock_joins == [0] and routing.clock_pad == -1


@pytest.mark.parametrize("role, words", [
    ("pad", "gate pad of Y_N at place 5 meets the run of Y"),
    ("met1_top", "met1 run joins gate pads only"),
])
def test_output_role_is_refused(cell_copy, row238, rules, role, words):
    # Y crosses the latch on the run from place 4 to 7
    line = f'Y = [["low", 0, 4], ["{role}", 4, 7]]'
    folder, place = edited_copy(cell_copy, BUFFER, ('Y = [["low", 0, 4], ["high", 4, 7]]', line))
    with pytest.raises(tracks.RoutingError, match=words) as error:
        plan_copy(folder, row238, rules)
    print("refused:", error.value)
    assert error.value.line == place.read_text().splitlines().index(line) + 1


def test_both_latch_runs_on_one_track_are_refused(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('Y_N = "low"', 'Y_N = "high"'))
    with pytest.raises(tracks.RoutingError):
        plan_copy(folder, row238, rules)


def test_latch_runs_mirror_each_other(root, row238, rules):
    folder = root / "cells" / BUFFER
    cell = source.load(folder / f"{BUFFER}.spice", folder / f"{BUFFER}.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    (outer, crossing), (y_n,) = routing.trunks["Y"], routing.trunks["Y_N"]
    print("Y from place", outer.first, "to", crossing.last, "and Y_N from", y_n.first, "to", y_n.last)

    # Y's reach mirrors Y_N's about the middle of the row, and its latch
    # crossing mirrors Y_N's run about the pad row
    end = cell.slots - 1
    assert (end - crossing.last, end - outer.first) == (y_n.first, y_n.last)
    assert outer.y == y_n.y
    assert crossing.y - row238.pad == pytest.approx(row238.pad - y_n.y)


def test_contacts_keep_clear_of_passing_runs(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    ground = [contact for contact in routing.contacts if contact.net == "VGND"][0]
    assert ground.licons[-1] + 0.17 + 0.08 + 0.17 <= 0.85 - 0.085 + 1e-9
    clock = [contact for contact in routing.contacts if contact.net == "PC" and contact.row == "p"][0]
    assert clock.licons[0] - 0.08 - 0.17 >= 1.53 + 0.085 - 1e-9


def test_check_runs_refuses_a_run_over_a_foreign_strap(root, row238, rules):
    folder = root / "cells" / BUFFER
    cell = source.load(folder / f"{BUFFER}.spice", folder / f"{BUFFER}.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    xs = {place: 0.4 * place for place in range(cell.slots)}
    tracks.check_runs(cell, routing, xs, rules)

    # stretch Y's latch crossing over Y_N's latch contact at place 8
    routing.trunks["Y"][-1].last = 8
    with pytest.raises(tracks.RoutingError, match="passes the contact of Y_N") as error:
        tracks.check_runs(cell, routing, xs, rules)
    assert error.value.line > 0


def test_pads_lie_flat_only_where_a_run_passes(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    pads = {feature.place: feature.rects[0] for feature in routing.features if feature.kind == "pad"}
    print({place: (rect.half, rect.y0, rect.y1) for place, rect in pads.items()})

    # no other net's run passes the recovery gates at the row ends
    assert pads[1].half == pytest.approx(0.085) and pads[11].half == pytest.approx(0.085)

    # Y's low run passes A, its high run Y_N, and Y_N's low run Y and A_N
    for place in (3, 5, 7, 9):
        assert pads[place].half == pytest.approx(0.165), place


def test_pull_up_just_too_narrow_for_the_clock_contact(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    text = spice.read_text()

    # The PC contact of the pull-ups sits above the run of Y on the high track,
    # so a licon from 1.865 um with 0.06 um of diffusion above needs W of 0.53 um.
    spice.write_text(re.sub(r"pfet_01v8_hvt w=[0-9.]+", "pfet_01v8_hvt w=0.525", text))
    with pytest.raises(tracks.RoutingError, match="no room for a contact on PC") as error:
        plan_copy(folder, row238, rules)
    assert error.value.line > 0 and str(spice) in str(error.value)
    spice.write_text(re.sub(r"pfet_01v8_hvt w=[0-9.]+", "pfet_01v8_hvt w=0.53", text))
    plan_copy(folder, row238, rules)


def test_parallel_tree_reaches_the_latch(root, row238, rules):
    folder = root / "cells" / "umt_pfal_and2_1"
    cell = source.load(folder / "umt_pfal_and2_1.spice", folder / "umt_pfal_and2_1.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    print("and2 clock contacts:", routing.clock_contacts, "Y_N runs:", routing.trunks["Y_N"])
    assert routing.clock_contacts == [0, 6, 14, 18] and routing.clock_joins == []
    middle = [feature for feature in routing.features if feature.place == 14 and feature.layer == "li1"][0]
    assert middle.y1 <= row238.low - 0.085 - 0.17 + 1e-9
    assert [(run.first, run.last) for run in routing.trunks["Y_N"]] == [(9, 17)]


def test_clock_line_straps_up_to_the_pull_ups(cell_copy, row238, rules):
    # no PC contact ends the buffer's n row, so met1 climbs from the line to the pad
    folder, _ = edited_copy(cell_copy, BUFFER, ('PC = "pc_strap"', 'PC = "pc"'))
    routing = plan_copy(folder, row238, rules)
    print("buffer clock mcons:", sorted(routing.clock_mcons))
    assert routing.clock_joins == []
    assert routing.clock_pad == 6 and sorted(routing.clock_mcons) == [(2, 0.51), (6, 1.87), (10, 0.51)]
    strap = [feature for feature in routing.features if feature.layer == "met1" and feature.place == 6][0]
    assert strap.rects[0].y0 == pytest.approx(0.395) and strap.rects[0].y1 == pytest.approx(1.985)
    assert strap.rects[0].y1 <= row238.height - row238.rail_width / 2 - rules.value("met1.spacing") + 1e-9
    # the pull-up contact's li1 stops at its licons, since no li1 run remains
    contact = [item for item in routing.contacts if item.net == "PC" and item.row == "p"][0]
    li1 = [feature for feature in routing.features if feature.layer == "li1" and feature.place == 6
           and feature.net == "PC"][0]
    assert li1.y1 == pytest.approx(contact.licons[-1] + 0.17 + 0.08)


def test_clock_with_no_pull_up_and_no_end_contact_is_refused(cell_copy, row238, rules):
    # the buffer's n row ends on Y and Y_N, so only its pull-ups are taken to VPWR
    folder, _ = edited_copy(cell_copy, BUFFER, ('"XMP1", "PC",   "XMP2"', '"XMP1", "VPWR", "XMP2"'),
                            ('PC = "pc_strap"', 'PC = "pc"'),
                            spice=[("XMP1 Y Y_N PC", "XMP1 Y Y_N VPWR"), ("XMP2 Y_N Y PC", "XMP2 Y_N Y VPWR")])
    with pytest.raises(tracks.RoutingError, match="PC has no contact in row p and none in row n at a cell end") \
            as error:
        plan_copy(folder, row238, rules)
    print("refused:", error.value)


def test_split_output_runs_meet_at_a_shared_column(root, row238, rules):
    routing = tracks.plan(load_mux(root / "cells" / "umt_pfal_mux2_1", row238), row238, rules)
    assert [(run.y, run.first, run.last) for run in routing.trunks["Y"]] == [(0.85, 4, 10), (1.53, 10, 13)]
    strap = [feature for feature in routing.features if feature.net == "Y" and feature.place == 10][0]
    assert strap.y0 <= 0.85 - 0.085 + 1e-9 and strap.y1 >= 1.53 + 0.085 - 1e-9


def test_a_place_no_run_reaches_is_refused(cell_copy, row238, rules):
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace('Y = [["low", 4, 10], ["high", 10, 13]]',
                                               'Y = [["low", 4, 10], ["high", 10, 11]]'))
    with pytest.raises(tracks.RoutingError, match="ends at place 10 or 11, where Y has no contact or gate"):
        tracks.plan(load_mux(folder, row238), row238, rules)
    place.write_text(place.read_text().replace('["high", 10, 11]', '["high", 4, 10]'))
    with pytest.raises(tracks.RoutingError, match="no run of Y reaches place 13"):
        tracks.plan(load_mux(folder, row238), row238, rules)


def test_clock_on_pull_ups_only_gets_a_met1_pad(root, row238, rules):
    folder = root / "tests" / "cases" / "umt_ecrl_buf_1"
    cell = source.load(folder / "umt_ecrl_buf_1.spice", folder / "umt_ecrl_buf_1.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    assert routing.clock_contacts == [] and routing.clock_pad == 6
    pad = [feature for feature in routing.features if feature.layer == "met1"][0].rects[0]
    assert 2 * pad.half * (pad.y1 - pad.y0) >= rules.value("met1.area") - 1e-9
    assert pad.y1 <= row238.height - row238.rail_width / 2 - rules.value("met1.spacing") + 1e-9
    contact = [feature for feature in routing.features if feature.place == 6 and feature.layer == "li1"][0]
    assert contact.y0 <= row238.pc_met1_p - 0.085 + 1e-9


def test_every_signal_pin_reaches_a_track_off_the_clock_line(root, row238, rules):
    # the clock's met1 line closes track 0.51 and vias on track 0.85 along the cell
    folder = root / "cells" / BUFFER
    cell = source.load(folder / f"{BUFFER}.spice", folder / f"{BUFFER}.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    for net in ("A", "A_N", "Y", "Y_N"):
        rects = [rect for feature in routing.features if feature.net == net and feature.layer == "li1"
                 for rect in feature.rects]
        reach = [track for track in (row238.pad, row238.high, 1.87) for rect in rects
                 if rect.y0 <= track - 0.085 + 1e-9 and track + 0.085 <= rect.y1 + 1e-9]
        assert reach, net


def load_mux(folder, row):
    return source.load(folder / "umt_pfal_mux2_1.spice", folder / "umt_pfal_mux2_1.place.toml", row)


def test_mux_selects_run_on_met1(root, row238, rules):
    routing = tracks.plan(load_mux(root / "cells" / "umt_pfal_mux2_1", row238), row238, rules)
    (select,), (select_n,) = routing.trunks["S"], routing.trunks["S_N"]
    assert (select.layer, select.y, select.first, select.last) == ("met1", row238.low, 1, 17)
    assert (select_n.layer, select_n.y, select_n.first, select_n.last) == ("met1", row238.high, 7, 23)
    assert sorted(routing.signal_mcons) == [(1, row238.pad), (7, row238.pad), (17, row238.pad), (23, row238.pad)]

    # each riser lands on its pad's mcon and meets its run, a wire of least width
    for feature in (item for item in routing.features if item.net == "S_N" and item.layer == "met1"):
        assert feature.rects[0].y0 == pytest.approx(row238.pad - 0.115)
        assert feature.rects[0].y1 == pytest.approx(row238.high + 0.07)


def test_low_select_run_hangs_below_its_pads(root, row238, rules):
    routing = tracks.plan(load_mux(root / "cells" / "umt_pfal_mux2_1", row238), row238, rules)
    risers = [item for item in routing.features if item.net == "S" and item.layer == "met1"]
    print("S risers:", [(item.place, item.rects[0]) for item in risers])
    assert [item.place for item in risers] == [1, 17]
    for feature in risers:
        assert feature.rects[0].y0 == pytest.approx(row238.low - 0.07)
        assert feature.rects[0].y1 == pytest.approx(row238.pad + 0.115)

    # the run keeps met1.spacing from the clock's line on track 0.51
    line_top = row238.pc_met1 + 0.115
    assert risers[0].rects[0].y0 - line_top >= rules.value("met1.spacing") - 1e-9


def test_met1_run_over_a_foreign_riser_is_refused(cell_copy, row238, rules):
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace('S = "met1_low"', 'S = "met1_pad"'))
    cell = load_mux(folder, row238)
    routing = tracks.plan(cell, row238, rules)
    xs = {place: 0.5 * place for place in range(cell.slots)}
    with pytest.raises(tracks.RoutingError, match="run of S on track 1.19 um passes the riser of S_N"):
        tracks.check_runs(cell, routing, xs, rules)


def test_track_of_a_net_with_no_place_is_refused(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('PC = "pc_strap"', 'PC = "pc_strap"\nSPARE = "low"'))
    with pytest.raises(tracks.RoutingError, match="net SPARE has a track but no contact or gate") as error:
        plan_copy(folder, row238, rules)
    assert error.value.line == place.read_text().splitlines().index('SPARE = "low"') + 1


@pytest.mark.parametrize("old, new, words, blamed", [
    # both selects on met1_high overlap from place 7 to 17
    ('S = "met1_low"', 'S = "met1_high"', "runs of S and S_N share track 1.53 um", 'S_N = "met1_high"'),
    # S_N on the top track meets the clock's top line
    ('S_N = "met1_high"', 'S_N = "met1_top"', "runs of S_N and PC share track 1.87 um", 'PC = "pc_top"'),
])
def test_met1_runs_on_one_track_are_refused(cell_copy, row238, rules, old, new, words, blamed):
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace(old, new))
    with pytest.raises(tracks.RoutingError, match=words) as error:
        tracks.plan(load_mux(folder, row238), row238, rules)
    assert error.value.line == place.read_text().splitlines().index(blamed) + 1


@pytest.mark.parametrize("role", ["pc_strap", "pc_top", "pc_climb"])
def test_clock_role_without_a_pull_up_says_so(cell_copy, row238, rules, role):
    # the and2 ends its n row on PC at both sides, which pc_top checks first
    folder, _ = edited_copy(cell_copy, AND2, ('"XMP1", "PC",   "XMP2"', '"XMP1", "VPWR", "XMP2"'),
                            ('PC = "pc_strap"', f'PC = "{role}"'),
                            spice=[("XMP1 Y Y_N PC", "XMP1 Y Y_N VPWR"), ("XMP2 Y_N Y PC", "XMP2 Y_N Y VPWR")])
    with pytest.raises(tracks.RoutingError, match=f"PC has the role {role}, but no contact in row p") as error:
        plan_copy(folder, row238, rules, AND2)
    print("refused:", error.value)


def test_clock_top_role_joins_on_the_top_track(root, row238, rules):
    routing = tracks.plan(load_mux(root / "cells" / "umt_pfal_mux2_1", row238), row238, rules)
    (clock,) = routing.trunks["PC"]
    print("mux clock line:", clock, sorted(routing.clock_mcons))
    assert (clock.y, clock.layer, clock.first, clock.last) == (row238.pc_met1_p, "met1", 0, 24)
    assert routing.clock_joins == [0, 24] and routing.clock_tops == [0, 12, 24] and routing.clock_pad == -1
    assert sorted(routing.clock_mcons) == [(0, 0.51), (0, 1.87), (8, 0.51), (12, 1.87), (16, 0.51), (24, 0.51),
                                           (24, 1.87)]

    # the top line mirrors the n-row line about the pad row and keeps met1.spacing from the VPWR rail
    lines = {}
    for feature in (item for item in routing.features if item.net == "PC" and item.layer == "met1"):
        lines.setdefault((feature.rects[0].y0, feature.rects[0].y1), []).append(feature.place)
    print("clock met1:", lines)
    (bottom, low), (top, high) = sorted(lines)
    assert (bottom, low) == pytest.approx((0.395, 0.625)) and (top, high) == pytest.approx((1.755, 1.985))
    assert row238.pad - low == pytest.approx(top - row238.pad)
    assert high <= row238.height - row238.rail_width / 2 - rules.value("met1.spacing") + 1e-9

    # only the end contacts climb, and no li1 of PC lies above the p diffusion
    climbs = {feature.place: feature for feature in routing.features if feature.net == "PC" and feature.layer == "li1"}
    assert climbs[0].y1 == pytest.approx(1.955) and climbs[24].y1 == pytest.approx(1.955)
    assert climbs[8].y1 < row238.low and climbs[16].y1 < row238.low
    assert max(feature.y1 for feature in climbs.values()) < row238.pc


def test_clock_top_line_is_drawn_across_the_cell(root, row238, rules):
    cell = load_mux(root / "cells" / "umt_pfal_mux2_1", row238)
    drawn, placement = draw.draw(cell, row238, rules)
    boxes = [polygon.bounding_box() for polygon in drawn.polygons
             if (polygon.layer, polygon.datatype) == LAYERS["met1"]]
    top = [box for box in boxes if box[0][1] == pytest.approx(1.755) and box[1][1] == pytest.approx(1.985)]
    print("met1 at the top track:", top)
    assert len(top) == 1
    (left, _), (right, _) = top[0]
    assert left == pytest.approx(placement.xs[0] - 0.145) and right == pytest.approx(placement.xs[24] + 0.145)


def test_clock_top_role_needs_both_row_ends(cell_copy, row238, rules):
    # the right end of this and2's n row is Y_N, so PC cannot climb there
    folder, place = edited_copy(cell_copy, AND2, ('PC = "pc_strap"', 'PC = "pc_top"'))
    placed = place.read_text()
    place.write_text(placed.replace('"Y_N", "XMR2", "PC"]', '"Y_N", "", "PC", "XMR2", "Y_N"]')
                     .replace('"Y_N", "",     "",   "",     "",    "",     ""]',
                              '"Y_N", "",     "",   "",     "",    "",     "", "", ""]'))
    with pytest.raises(tracks.RoutingError, match="PC has the role pc_top, but its n-row contacts end the row at 1 "
                                                  "of its two ends") as error:
        plan_copy(folder, row238, rules, AND2)
    print("refused:", error.value)
    assert error.value.line == place.read_text().splitlines().index('PC = "pc_top"') + 1

    # the and2 as placed ends its row with PC on both sides
    place.write_text(placed)
    routing = plan_copy(folder, row238, rules, AND2)
    print("and2 clock joins:", routing.clock_joins, "tops:", routing.clock_tops)
    assert routing.clock_joins == [0, 18] and routing.clock_tops == [0, 10, 18]


def test_clock_top_role_is_refused_beside_a_vpwr_tab(cell_copy, row238, rules):
    # a pull-up tied to VPWR hangs a met1 tab 0.1 um above the top line in row238;
    # it shares the gate column of XMN5, whose gate is A_N, in the and2
    folder, _ = edited_copy(cell_copy, AND2, ('"XMP2", "Y_N", "",     "",', '"XMP2", "Y_N", "XMP3", "VPWR",'),
                            ('PC = "pc_strap"', 'PC = "pc_top"'),
                            spice=[(".ends", "XMP3 Y_N A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15\n"
                                             ".ends")])
    with pytest.raises(tracks.RoutingError, match="met1 line would lie 0.1 um from the met1 tab of a VPWR tie, "
                                                  "where met1.spacing needs 0.14 um") as error:
        plan_copy(folder, row238, rules, AND2)
    print("refused:", error.value)


XOR = "umt_pfal_xor2_1"


def load_xor(folder, row):
    return source.load(folder / f"{XOR}.spice", folder / f"{XOR}.place.toml", row)


def xor_copy(cell_copy, *replacements):
    return edited_copy(cell_copy, XOR, *replacements)


def test_xor_outputs_join_tree_contacts_on_met1_lines(root, row238, rules):
    routing = tracks.plan(load_xor(root / "cells" / XOR, row238), row238, rules)
    runs = {net: [(run.layer, run.y, run.first, run.last) for run in routing.trunks[net]] for net in ("Y", "Y_N")}
    print("xor output runs:", runs)
    assert runs["Y"] == [("li1", 0.85, 1, 2), ("met1", 0.51, 2, 10), ("li1", 1.53, 10, 13)]
    assert runs["Y_N"] == [("li1", 0.85, 11, 14), ("met1", 0.51, 14, 22), ("li1", 0.85, 22, 23)]
    assert sorted(routing.line_mcons) == [(2, 0.51), (10, 0.51), (14, 0.51), (22, 0.51)]

    # The outer contacts rise no further than the low run to their recovery
    # gates, and the latch's reach both rows.
    li1 = {(feature.place, feature.net): feature for feature in routing.features if feature.layer == "li1"}
    for place, net in ((2, "Y"), (22, "Y_N")):
        assert li1[(place, net)].y0 <= row238.pc_met1 - 0.085 + 1e-9
        assert li1[(place, net)].y1 == pytest.approx(row238.low + 0.085)
    for place, net in ((10, "Y"), (14, "Y_N")):
        assert li1[(place, net)].y0 <= row238.pc_met1 - 0.085 + 1e-9 and li1[(place, net)].y1 > row238.high

    # each line's mcons sit in met1 as tall as the power clock's line
    lines = [feature for feature in routing.features if feature.kind == "line"]
    assert sorted((feature.place, feature.net) for feature in lines) == [(2, "Y"), (10, "Y"), (14, "Y_N"),
                                                                         (22, "Y_N")]
    for feature in lines:
        assert (feature.rects[0].y0, feature.rects[0].y1) == pytest.approx((0.395, 0.625))
        assert feature.rects[0].half == pytest.approx(0.145)


def test_xor_trees_are_equally_wide(root, row238, row272, rules):
    for row in (row238, row272):
        cell = load_xor(root / "cells" / XOR, row)
        routing = tracks.plan(cell, row, rules)
        xs = draw.compact(cell, routing, row, rules).xs
        print(row.name, "Y tree", xs[10] - xs[2], "Y_N tree", xs[22] - xs[14])
        assert xs[10] - xs[2] == pytest.approx(xs[22] - xs[14])
        assert xs[7] - xs[5] == pytest.approx(xs[19] - xs[17])


def test_met1_line_on_a_gate_is_refused(cell_copy, row238, rules):
    # Y's whole span starts at the gate of its recovery device
    folder, place = xor_copy(cell_copy, ('Y = [["low", 1, 2], ["met1_bottom", 2, 10], ["high", 10, 13]]',
                                         'Y = "met1_bottom"'))
    with pytest.raises(tracks.RoutingError, match="the met1 line of Y on track 0.51 um joins contacts of row n "
                                                  "only, but Y has a gate at place 1") as error:
        tracks.plan(load_xor(folder, row238), row238, rules)
    print("refused:", error.value)
    assert error.value.line == place.read_text().splitlines().index('Y = "met1_bottom"') + 1


@pytest.mark.parametrize("run, words", [
    ('["met1_bottum", 2, 10]', "net Y has unknown track role 'met1_bottum'"),
    ('["met1_bottom", 10, 2]', "not \\[role, first, last\\] with first before last"),
])
def test_garbled_line_run_is_refused(cell_copy, row238, run, words):
    folder, _ = xor_copy(cell_copy, ('["met1_bottom", 2, 10]', run))
    with pytest.raises(source.InputError, match=words):
        load_xor(folder, row238)


def test_met1_line_over_the_clock_line_is_refused(cell_copy, row238, rules):
    # the and2's clock line on track 0.51 runs from place 0 to 18, past Y's contacts at 2 and 8
    folder, place = edited_copy(cell_copy, AND2, ('Y = [["low", 1, 8], ["high", 8, 11]]',
                                                  'Y = [["low", 1, 2], ["met1_bottom", 2, 8], ["high", 8, 11]]'))
    cell = source.load(folder / f"{AND2}.spice", place, row238)
    with pytest.raises(tracks.RoutingError, match="the met1 line of Y from place 2 to 8 overlaps the line of PC on "
                                                  "track 0.51 um, from place 0 to 18") as error:
        tracks.plan(cell, row238, rules)
    print("refused:", error.value)


def two_lines(folder, row, devices, n_row):
    """A cell of n devices only, whose outputs Y and Y_N join on met1 lines."""
    spice = folder / "lines.spice"
    spice.write_text("* lines\n.subckt lines Y Y_N VGND VNB\n" + "".join(
        f"XM{index} {drain} g{index} {source_net} VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
        for index, (drain, source_net) in enumerate(devices, 1)) + ".ends\n")
    place = folder / "lines.place.toml"
    place.write_text(f"n = {n_row}\np = {[''] * len(n_row)}\n"
                     '[tracks]\nY = "met1_bottom"\nY_N = "met1_bottom"\n')
    return source.load(spice, place, row)


def test_two_met1_lines_that_overlap_are_refused(tmp_path, row238, rules):
    cell = two_lines(tmp_path, row238, [("Y", "Y_N"), ("Y_N", "Y"), ("Y", "Y_N")],
                     ["Y", "XM1", "Y_N", "XM2", "Y", "XM3", "Y_N"])
    with pytest.raises(tracks.RoutingError, match="runs of Y and Y_N share track 0.51 um"):
        tracks.plan(cell, row238, rules)


def test_met1_line_keeps_spacing_from_the_next_line(tmp_path, row238, rules):
    cell = two_lines(tmp_path, row238, [("Y", "n1"), ("n1", "Y"), ("Y_N", "n2"), ("n2", "Y_N")],
                     ["Y", "XM1", "~n1", "XM2", "Y", "", "Y_N", "XM3", "~n2", "XM4", "Y_N"])
    routing = tracks.plan(cell, row238, rules)
    xs = dict(draw.compact(cell, routing, row238, rules).xs)
    print("two lines at", xs)
    tracks.check_runs(cell, routing, xs, rules)

    # each contact, which has only its line, keeps its li1 below the low track
    for place in (0, 4, 6, 10):
        (contact,) = [feature for feature in routing.features if feature.place == place and feature.layer == "li1"]
        assert contact.y1 == pytest.approx(0.595)
        assert contact.y1 <= row238.low - 0.085 - rules.value("li.spacing") + 1e-9

    # two mcon landings 0.145 um wide each side and met1.spacing apart
    xs[6] = xs[4] + 0.43
    tracks.check_runs(cell, routing, xs, rules)
    xs[6] = xs[4] + 0.425
    with pytest.raises(tracks.RoutingError, match="run of Y on track 0.51 um passes the line of Y_N"):
        tracks.check_runs(cell, routing, xs, rules)


def test_xor_clock_climbs_to_its_run_with_no_line(root, row238, rules):
    routing = tracks.plan(load_xor(root / "cells" / XOR, row238), row238, rules)
    (clock,) = routing.trunks["PC"]
    assert (clock.layer, clock.y, clock.first, clock.last) == ("li1", row238.pc, 0, 24)
    assert routing.clock_contacts == [] and routing.clock_pad == -1
    climbs = {feature.place: feature for feature in routing.features if feature.net == "PC" and feature.layer == "li1"}
    for place in (0, 6, 18, 24):
        assert climbs[place].y0 < row238.low and climbs[place].y1 == pytest.approx(row238.pc + 0.085)

    # Each climb carries a pin pad on the pad track: at the row ends beside a
    # recovery gate, and in each tree between an A and an A_N landing.
    print("clock pins:", routing.clock_pins)
    assert routing.clock_pins == [(0, row238.pad), (6, row238.pad), (18, row238.pad), (24, row238.pad)]
    assert [routing.pads[place] for place in (5, 7, 17, 19)] == ["A", "A_N", "A", "A_N"]
    metal = [feature for feature in routing.features if feature.net == "PC" and feature.layer == "met1"]
    assert sorted(feature.kind for feature in metal) == ["pin", "pin", "pin", "pin"]
    for feature in metal:
        rect = feature.rects[0]
        assert 2 * rect.half * (rect.y1 - rect.y0) >= rules.value("met1.area") - 1e-9
        assert rect.y0 > row238.low


def test_clock_pin_pad_keeps_spacing_from_the_landings(root, row238, rules):
    cell = load_xor(root / "cells" / XOR, row238)
    routing = tracks.plan(cell, row238, rules)
    placement = draw.compact(cell, routing, row238, rules)

    # the pad 0.185 um each side and a landing 0.145 um, met1.spacing apart
    for first, second in ((5, 6), (6, 7), (17, 18), (18, 19)):
        edge = placement.graph[first][second]
        assert (edge["weight"], edge["rule"]) == (0.47, rules.name("met1.spacing"))
        assert placement.xs[second] - placement.xs[first] >= 0.47 - 1e-9


def test_clock_pin_pad_keeps_spacing_from_a_run(root, row238, rules):
    # a pad on the high track at place 6 would face A_N's run, which starts at place 7
    cell = load_xor(root / "cells" / XOR, row238)
    routing = tracks.plan(cell, row238, rules)
    routing.clock_pins = [(6, row238.high)]
    (pin,) = [feature for feature in routing.features if feature.kind == "pin" and feature.place == 6]
    pin.rects[0] = tracks.Rect(pin.rects[0].half, row238.high - 0.115, row238.high + 0.115)
    xs = dict(draw.compact(cell, routing, row238, rules).xs)
    xs[6] = xs[7] - 0.47
    tracks.check_runs(cell, routing, xs, rules)
    xs[6] = xs[7] - 0.465
    with pytest.raises(tracks.RoutingError, match="run of A_N on track 1.53 um passes the pin of PC"):
        tracks.check_runs(cell, routing, xs, rules)


def test_clock_climb_across_a_run_is_refused(cell_copy, row238, rules):
    # A in li1 on the low track, from its pad at place 5 to 17, passes the climb at place 6
    folder, place = xor_copy(cell_copy, ('A = "met1_low"', 'A = "low"'))
    with pytest.raises(tracks.RoutingError, match="contact li1 of PC at place 6 meets the run of A on track "
                                                  "0.85 um") as error:
        tracks.plan(load_xor(folder, row238), row238, rules)
    assert error.value.line == place.read_text().splitlines().index('A = "low"') + 1


def test_clock_pin_with_every_track_passed_is_refused(root, row238, rules):
    cell = load_xor(root / "cells" / XOR, row238)
    state = tracks._Plan(cell, row238, rules)
    state.routing.clock, state.climbs = "PC", [4]
    state.routing.trunks = {"A": [tracks.Trunk("A", row238.low, 3, 15, "met1")],
                            "B": [tracks.Trunk("B", row238.pad, 3, 7, "met1")],
                            "A_N": [tracks.Trunk("A_N", row238.high, 3, 9, "met1")]}
    with pytest.raises(tracks.RoutingError, match="met1 runs pass its climbing column at place 4 on the pad, high "
                                                  "and low tracks"):
        tracks._pin_clock(state)

    # a run that stops one place short leaves its track open
    state.routing.trunks["A_N"] = [tracks.Trunk("A_N", row238.high, 5, 9, "met1")]
    tracks._pin_clock(state)
    assert state.routing.clock_pins == [(4, row238.high)]


def test_xor_lines_and_pin_pads_are_drawn(root, row238, rules):
    cell = load_xor(root / "cells" / XOR, row238)
    drawn, placement = draw.draw(cell, row238, rules)
    xs = placement.xs
    boxes = [polygon.bounding_box() for polygon in drawn.polygons
             if (polygon.layer, polygon.datatype) == LAYERS["met1.pin"]]
    lines = sorted((round(left, 3), round(right, 3)) for (left, bottom), (right, top) in boxes
                   if bottom == pytest.approx(0.395) and top == pytest.approx(0.625))
    print("met1 pins on track 0.51:", lines)
    assert lines == [(round(xs[2], 3), round(xs[10], 3)), (round(xs[14], 3), round(xs[22], 3))]
    pads = [box for box in boxes if box[0][1] > row238.low and box[1][1] < 1.7 and
            (box[1][0] - box[0][0]) == pytest.approx(0.37)]
    assert sorted(round((left + right) / 2, 3) for (left, _), (right, _) in pads) == \
        [round(xs[0], 3), round(xs[6], 3), round(xs[18], 3), round(xs[24], 3)]


def test_clock_pin_sits_on_a_run_that_lies_on_a_free_track(root, row272, rules):
    # row272's clock run on track 2.21 keeps met1.spacing from the rail and track 1.87, so one pad serves,
    # over the latch's PC contact at place 12
    routing = tracks.plan(load_xor(root / "cells" / XOR, row272), row272, rules)
    print("clock pins:", routing.clock_pins)
    assert routing.clock_pins == [(12, row272.pc)]
    (pin,) = [feature for feature in routing.features if feature.net == "PC" and feature.layer == "met1"]
    rect = pin.rects[0]
    assert row272.height - row272.rail_width / 2 - rect.y1 == pytest.approx(0.155)
    assert rect.y0 - (row272.top + 0.07) == pytest.approx(0.155)


@pytest.mark.parametrize("rail, pins", [(0.51, [(12, 2.21)]),
                                        (0.52, [(0, 1.19), (6, 1.19), (18, 1.19), (24, 1.19)])])
def test_clock_pin_leaves_the_run_just_past_the_rail_spacing(root, row272, rules, rail, pins):
    row = dataclasses.replace(row272, rail_width=rail)
    routing = tracks.plan(load_xor(root / "cells" / XOR, row), row, rules)
    assert routing.clock_pins == pins
