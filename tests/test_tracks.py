# Tracks in y and blockages

import pytest

from umtuck import source, tracks

BUFFER = "umt_pfal_buf_1"


def plan_copy(folder, row, rules):
    cell = source.load(folder / f"{BUFFER}.spice", folder / f"{BUFFER}.place.toml", row)
    return tracks.plan(cell, row, rules)


def test_buffer_tracks(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    (y,), (y_n,) = routing.trunks["Y"], routing.trunks["Y_N"]
    assert y.y == 1.53 and y_n.y == 0.85
    assert routing.clock_contacts == [0, 8] and routing.clock_joins == [] and routing.clock_pad == 4
    assert sorted(routing.clock_mcons) == [(0, 0.51), (4, 1.87), (8, 0.51)]
    assert not any(feature.layer == "li1" and feature.net == "PC" and feature.y1 > row238.pc
                   for feature in routing.features)


def test_clock_role_joins_at_a_cell_end(cell_copy, row238, rules):
    # the li1 role climbs at the row's end, where the strap role would not
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('PC = "pc_strap"', 'PC = "pc"'))
    routing = plan_copy(folder, row238, rules)
    (clock,) = routing.trunks["PC"]
    assert clock.y == 2.13 and (clock.first, clock.last) == (0, 4)
    assert routing.clock_contacts == [0, 8] and routing.clock_joins == [0] and routing.clock_pad == -1


@pytest.mark.parametrize("role, words", [
    ("pad", "gate pad of Y_N at place 3 meets the run of Y"),
    ("met1_top", "met1 run joins gate pads only"),
])
def test_output_role_is_refused(cell_copy, row238, rules, role, words):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('Y = "high"', f'Y = "{role}"'))
    with pytest.raises(tracks.RoutingError, match=words) as error:
        plan_copy(folder, row238, rules)
    assert error.value.line == place.read_text().splitlines().index(f'Y = "{role}"') + 1


def test_both_latch_runs_on_one_track_are_refused(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('Y_N = "low"', 'Y_N = "high"'))
    with pytest.raises(tracks.RoutingError):
        plan_copy(folder, row238, rules)


def test_latch_runs_mirror_each_other(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    (y,), (y_n,) = routing.trunks["Y"], routing.trunks["Y_N"]
    assert y.last - y.first == y_n.last - y_n.first
    assert y.y - row238.pad == pytest.approx(row238.pad - y_n.y)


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
    xs = {place: 0.4 * place for place in range(9)}
    tracks.check_runs(cell, routing, xs, rules)
    routing.trunks["Y"][0].last = 6
    with pytest.raises(tracks.RoutingError, match="passes the contact of Y_N") as error:
        tracks.check_runs(cell, routing, xs, rules)
    assert error.value.line > 0


def test_pads_lie_flat_only_where_a_run_passes(root, row238, rules):
    routing = plan_copy(root / "cells" / BUFFER, row238, rules)
    pads = {feature.place: feature.rects[0] for feature in routing.features if feature.kind == "pad"}
    print({place: (rect.half, rect.y0, rect.y1) for place, rect in pads.items()})
    assert pads[1].half == pytest.approx(0.085) and pads[7].half == pytest.approx(0.085)
    assert pads[3].half == pytest.approx(0.165) and pads[5].half == pytest.approx(0.165)


def test_pull_up_just_too_narrow_for_the_clock_contact(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    text = spice.read_text()

    # The PC contact of the pull-ups sits above the run of Y on the high track,
    # so a licon from 1.865 um with 0.06 um of diffusion above needs W of 0.53 um.
    spice.write_text(text.replace("pfet_01v8_hvt w=0.55", "pfet_01v8_hvt w=0.525"))
    with pytest.raises(tracks.RoutingError, match="no room for a contact on PC") as error:
        plan_copy(folder, row238, rules)
    assert error.value.line > 0 and str(spice) in str(error.value)
    spice.write_text(text.replace("pfet_01v8_hvt w=0.55", "pfet_01v8_hvt w=0.53"))
    plan_copy(folder, row238, rules)


def test_parallel_tree_reaches_the_latch(root, row238, rules):
    folder = root / "cells" / "umt_pfal_and2_1"
    cell = source.load(folder / "umt_pfal_and2_1.spice", folder / "umt_pfal_and2_1.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    assert routing.clock_contacts == [4, 12] and routing.clock_joins == []
    middle = [feature for feature in routing.features if feature.place == 12 and feature.layer == "li1"][0]
    assert middle.y1 <= row238.low - 0.085 - 0.17 + 1e-9
    assert [(run.first, run.last) for run in routing.trunks["Y_N"]] == [(7, 14)]


def test_clock_line_straps_up_to_the_pull_ups(root, row238, rules):
    # no PC contact ends the and2's n row, so met1 climbs from the line to the pad
    folder = root / "cells" / "umt_pfal_and2_1"
    cell = source.load(folder / "umt_pfal_and2_1.spice", folder / "umt_pfal_and2_1.place.toml", row238)
    routing = tracks.plan(cell, row238, rules)
    assert routing.clock_pad == 8 and sorted(routing.clock_mcons) == [(4, 0.51), (8, 1.87), (12, 0.51)]
    strap = [feature for feature in routing.features if feature.layer == "met1" and feature.place == 8][0]
    assert strap.rects[0].y0 == pytest.approx(0.395) and strap.rects[0].y1 == pytest.approx(1.985)
    assert strap.rects[0].y1 <= row238.height - row238.rail_width / 2 - rules.value("met1.spacing") + 1e-9
    # the pull-up contact's li1 stops at its licons, since no li1 run remains
    contact = [item for item in routing.contacts if item.net == "PC" and item.row == "p"][0]
    li1 = [feature for feature in routing.features if feature.layer == "li1" and feature.place == 8
           and feature.net == "PC"][0]
    assert li1.y1 == pytest.approx(contact.licons[-1] + 0.17 + 0.08)


def test_clock_with_no_pull_up_and_no_end_contact_is_refused(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(spice.read_text().replace("XMP1 Y Y_N PC", "XMP1 Y Y_N VPWR").replace("XMP2 Y_N Y PC",
                                                                                          "XMP2 Y_N Y VPWR"))
    place.write_text(place.read_text()
                     .replace('n = ["PC", "XMN3", "Y", "XMN1", "VGND", "XMN2", "Y_N", "XMN4", "PC"]',
                              'n = ["Y", "XMN3", "PC", "XMN4", "Y_N", "XMN2", "VGND", "XMN1", "Y"]')
                     .replace('p = ["",   "",     "Y", "XMP1", "PC",   "XMP2", "Y_N", "",     ""]',
                              'p = ["",   "",     "",  "",     "Y_N",  "XMP2", "VPWR", "XMP1", "Y"]')
                     .replace('PC = "pc_strap"', 'PC = "pc"'))
    with pytest.raises(tracks.RoutingError, match="PC has no contact in row p and none in row n at a cell end"):
        plan_copy(folder, row238, rules)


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
    assert (select.layer, select.y, select.first, select.last) == ("met1", row238.top, 1, 23)
    assert (select_n.layer, select_n.y, select_n.first, select_n.last) == ("met1", row238.high, 7, 17)
    assert sorted(routing.signal_mcons) == [(1, row238.pad), (7, row238.pad), (17, row238.pad), (23, row238.pad)]

    # each riser lands on its pad's mcon and meets its run, a wire of least width
    for net, y in (("S", row238.top), ("S_N", row238.high)):
        for feature in (item for item in routing.features if item.net == net and item.layer == "met1"):
            assert feature.rects[0].y0 == pytest.approx(row238.pad - 0.115)
            assert feature.rects[0].y1 == pytest.approx(y + 0.07)


def test_met1_run_over_a_foreign_riser_is_refused(cell_copy, row238, rules):
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace('S = "met1_top"', 'S = "met1_pad"')
                     .replace('S_N = "met1_high"', 'S_N = "met1_top"'))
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


def test_met1_runs_on_one_track_are_refused(cell_copy, row238, rules):
    # both selects on met1_high overlap from place 7 to 17
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace('S = "met1_top"', 'S = "met1_high"'))
    with pytest.raises(tracks.RoutingError, match="runs of S and S_N share track 1.53 um") as error:
        tracks.plan(load_mux(folder, row238), row238, rules)
    assert error.value.line == place.read_text().splitlines().index('S_N = "met1_high"') + 1


def test_clock_ends_role_joins_at_both_row_ends(root, cell_copy, row238, rules):
    routing = tracks.plan(load_mux(root / "cells" / "umt_pfal_mux2_1", row238), row238, rules)
    (clock,) = routing.trunks["PC"]
    print("mux clock run:", clock)
    assert (clock.y, clock.first, clock.last) == (row238.pc, 0, 24)
    assert routing.clock_joins == [0, 24] and routing.clock_pad == -1
    climbs = {feature.place: feature for feature in routing.features if feature.net == "PC" and feature.layer == "li1"}
    assert climbs[0].y1 >= row238.pc and climbs[24].y1 >= row238.pc
    assert climbs[8].y1 < row238.low and climbs[16].y1 < row238.low

    # the plain role climbs at the left end only
    folder = cell_copy("umt_pfal_mux2_1")
    place = folder / "umt_pfal_mux2_1.place.toml"
    place.write_text(place.read_text().replace('PC = "pc_ends"', 'PC = "pc"'))
    routing = tracks.plan(load_mux(folder, row238), row238, rules)
    (clock,) = routing.trunks["PC"]
    assert (clock.first, clock.last) == (0, 12) and routing.clock_joins == [0]


@pytest.mark.parametrize("n_row, count", [
    ('n = ["",   "",     "Y", "XMN1", "VGND", "XMN2", "Y_N", "XMN4", "PC"]', 1),
    ('n = ["",   "",     "Y", "XMN1", "VGND", "XMN2", "Y_N", "",     ""]', 0),
])
def test_clock_ends_role_needs_contacts_at_both_ends(cell_copy, row238, rules, n_row, count):
    folder = cell_copy(BUFFER)
    place = folder / f"{BUFFER}.place.toml"
    spice = folder / f"{BUFFER}.spice"
    text = place.read_text().replace('PC = "pc_strap"', 'PC = "pc_ends"')
    place.write_text(text.replace('n = ["PC", "XMN3", "Y", "XMN1", "VGND", "XMN2", "Y_N", "XMN4", "PC"]', n_row))
    kept = {"XMN1", "XMN2", "XMP1", "XMP2"} | ({"XMN4"} if count else set())
    spice.write_text("".join(line for line in spice.read_text().splitlines(keepends=True)
                             if not line.startswith("XMN") or line.split()[0] in kept))
    with pytest.raises(tracks.RoutingError, match=f"role pc_ends, but its n-row contacts end the row at {count} of"):
        plan_copy(folder, row238, rules)


def test_clock_strap_role_without_a_pull_up_says_so(cell_copy, row238, rules):
    folder = cell_copy(BUFFER)
    spice = folder / f"{BUFFER}.spice"
    spice.write_text(spice.read_text().replace("XMP1 Y Y_N PC", "XMP1 Y Y_N VPWR").replace("XMP2 Y_N Y PC",
                                                                                          "XMP2 Y_N Y VPWR"))
    place = folder / f"{BUFFER}.place.toml"
    place.write_text(place.read_text().replace('p = ["",   "",     "Y", "XMP1", "PC",   "XMP2", "Y_N", "",     ""]',
                                               'p = ["",   "",     "Y", "XMP1", "VPWR", "XMP2", "Y_N", "",     ""]'))
    with pytest.raises(tracks.RoutingError, match="PC has the role pc_strap, but no contact in row p"):
        plan_copy(folder, row238, rules)
