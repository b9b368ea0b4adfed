# Tracks in y and the vertical li1 of each column

import math
from dataclasses import dataclass, field

from umtuck.errors import InputError

EPSILON = 1e-6
CLOCK_ROLES = ("pc", "pc_strap", "pc_top", "pc_climb")
GATE_METAL = ("met1_low", "met1_pad", "met1_high", "met1_top")


@dataclass(frozen=True)
class Rect:
    """A shape centred on a column: half its width, and its extent in y."""

    half: float
    y0: float
    y1: float


@dataclass
class Feature:
    place: int
    net: str
    layer: str
    kind: str
    rects: list

    @property
    def y0(self):
        return min(rect.y0 for rect in self.rects)

    @property
    def y1(self):
        return max(rect.y1 for rect in self.rects)


@dataclass
class Trunk:
    net: str
    y: float
    first: int
    last: int
    layer: str = "li1"
    role: str = ""


@dataclass
class Contact:
    place: int
    row: str
    net: str
    licons: list
    diffusion: tuple


@dataclass
class Routing:
    features: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    supply: list = field(default_factory=list)
    clock: str = ""
    clock_contacts: list = field(default_factory=list)
    clock_joins: list = field(default_factory=list)
    clock_pad: int = -1
    clock_tops: list = field(default_factory=list)
    clock_mcons: list = field(default_factory=list)
    clock_pins: list = field(default_factory=list)
    signal_mcons: list = field(default_factory=list)
    line_mcons: list = field(default_factory=list)


class RoutingError(InputError):
    pass


def roles(template):
    """Height and layer of each track role."""
    return {"low": (template.low, "li1"), "pad": (template.pad, "li1"), "high": (template.high, "li1"),
            "pc": (template.pc, "li1"), "pc_strap": (template.pc, "li1"), "pc_top": (template.pc_met1_p, "met1"),
            "pc_climb": (template.pc, "li1"), "met1_bottom": (template.pc_met1, "met1"),
            "met1_low": (template.low, "met1"), "met1_pad": (template.pad, "met1"), "met1_high": (template.high, "met1"),
            "met1_top": (template.top, "met1")}


def plan(cell, template, rules):
    """Give every net its track and every column its vertical li1, or refuse the cell."""
    state = _Plan(cell, template, rules)
    places, gates = _places(cell)
    _join_clock(state, places)
    _lay_trunks(state, places)
    _check_lines(state)
    _pin_clock(state)
    stacks = _stack_contacts(state)
    _join_columns(state, stacks)
    _line_metal(state)
    _clock_metal(state)
    _pad_gates(state, gates)
    _rise_to_runs(state)
    _check_columns(state)
    _check_tracks(state)
    return state.routing


class _Plan:
    """The cell, the row and the li1 rule values that every planning step shares, and the routing so far."""

    def __init__(self, cell, template, rules):
        self.cell, self.template, self.value = cell, template, rules.value
        self.licon = self.value("licon.size")
        self.half = self.value("li.width") / 2
        self.space = self.value("li.spacing")
        self.enclose = self.value("li.licon_enclose")
        self.pitch = self.licon + self.value("licon.spacing")
        self.routing = Routing()
        self.climbs, self.pull_ups = [], []

    def runs(self, net, place):
        """Runs of a net that pass a place."""
        return [run for run in self.routing.trunks.get(net, []) if run.first <= place <= run.last]

    def foreign(self, net, place):
        """Other nets' li1 runs that pass a place."""
        return [trunk for trunk in all_runs(self.routing)
                if trunk.net != net and trunk.layer == "li1" and trunk.first <= place <= trunk.last]

    def refuse(self, net, place, low, high, what):
        """Refuse li1 of a net from low to high in a column that another net's run passes too closely."""
        for trunk in self.foreign(net, place):
            if trunk.y + self.half + self.space > low + EPSILON and trunk.y - self.half - self.space < high - EPSILON:
                raise RoutingError(self.cell.placement, self.cell.line(trunk.net),
                                   f"{what} of {net} at place {place} meets the run of {trunk.net} on track "
                                   f"{trunk.y:g} um")


# Places and runs

def _places(cell):
    """Places of each net's contacts and gates, and the gate net of each gate column."""
    places = {}
    for row in cell.rows.values():
        for index, net in enumerate(row.nets):
            if net and row.contacted[index]:
                places.setdefault(net, set()).add(2 * index)
    gates = {}
    for place in range(1, cell.slots, 2):
        net = cell.gate_net(place)
        if net:
            gates[place] = net
            places.setdefault(net, set()).add(place)
    return places, gates


def _lay_trunks(state, places):
    """Lay the runs of every net with a track."""
    cell, role_y = state.cell, roles(state.template)
    for net, segments in cell.tracks.items():
        if net not in places or not places[net]:
            raise RoutingError(cell.placement, cell.line(net), f"net {net} has a track but no contact or gate")
        spots = places[net]
        runs = []
        for segment in segments:
            y, layer = role_y[segment.role]
            if segment.role in GATE_METAL and any(place % 2 == 0 for place in spots):
                raise RoutingError(cell.placement, cell.line(net), f"net {net} has a diffusion contact, but a "
                                                                   "met1 run joins gate pads only")
            first = min(spots) if segment.first is None else segment.first
            last = max(spots) if segment.last is None else segment.last
            if first not in spots or last not in spots:
                raise RoutingError(cell.placement, cell.line(net), f"a run of {net} ends at place {first} or "
                                                                   f"{last}, where {net} has no contact or gate")
            if segment.role == "met1_bottom":
                _check_line_places(state, net, spots, first, last)
            runs.append(Trunk(net=net, y=y, first=first, last=last, layer=layer, role=segment.role))
        for place in sorted(spots):
            if not any(run.first <= place <= run.last for run in runs):
                raise RoutingError(cell.placement, cell.line(net), f"no run of {net} reaches place {place}")
        state.routing.trunks[net] = runs


def _check_line_places(state, net, spots, first, last):
    """Refuse a met1 line on track 0.51 that would take a gate or a contact of row p alone."""
    cell = state.cell
    row = cell.rows["n"]
    for place in sorted(spots):
        if not first <= place <= last:
            continue
        if place % 2 == 1 or row.nets[place // 2] != net or not row.contacted[place // 2]:
            what = "a gate" if place % 2 == 1 else "no contact in row n"
            raise RoutingError(cell.placement, cell.line(net),
                               f"the met1 line of {net} on track {state.template.pc_met1:g} um joins contacts of "
                               f"row n only, but {net} has {what} at place {place}")


def _check_lines(state):
    """Refuse a met1 line on track 0.51 that would overlap the power clock's line there."""
    cell, routing = state.cell, state.routing
    if not routing.clock_contacts:
        return
    left, right = min(routing.clock_contacts), max(routing.clock_contacts)
    for run in all_runs(routing):
        if run.role == "met1_bottom" and run.first <= right and left <= run.last:
            raise RoutingError(cell.placement, cell.line(run.net),
                               f"the met1 line of {run.net} from place {run.first} to {run.last} overlaps the line "
                               f"of {routing.clock} on track {state.template.pc_met1:g} um, from place {left} to "
                               f"{right}")


# Power clock

def _join_clock(state, places):
    """Choose how the power clock's contacts join its met1 pin."""
    cell, routing = state.cell, state.routing
    clock = next((net for net, segments in cell.tracks.items()
                  if any(segment.role in CLOCK_ROLES for segment in segments)), "")
    if not clock:
        return
    routing.clock = clock
    role = next(segment.role for segment in cell.tracks[clock] if segment.role in CLOCK_ROLES)
    contacts, pull_ups = ([2 * index for index, net in enumerate(row.nets) if net == clock and row.contacted[index]]
                          for row in (cell.rows["n"], cell.rows["p"]))

    if role == "pc_climb":
        _climb_clock(state, clock, contacts, pull_ups)
        return

    # Join the power clock's n-row contacts on met1, so that their li1 stays
    # below the low track, and tie that line to the li1 run at a cell end. The
    # role pc_top climbs at both ends to a second met1 line instead.
    ends = sorted({place for place in contacts[:1] + contacts[-1:] if place in (0, cell.slots - 1)})
    if role == "pc_top":
        _join_clock_on_top(state, places, clock, contacts, pull_ups, ends)
        return
    if role == "pc" and ends:
        routing.clock_contacts, routing.clock_joins = contacts, ends[:1]
        places[clock] = {place for place in places[clock] if place in ends[:1] or place not in contacts}
        return

    # Give the first pull-up contact a met1 pad, since the li1 run under the
    # VPWR rail cannot be reached, and strap the n-row line up to that pad
    # where no n-row contact ends the row or the placement asks for a strap.
    if not pull_ups:
        reason = "has the role pc_strap, but no contact in row p" if role == "pc_strap" else \
            "has no contact in row p" + (" and none in row n at a cell end" if contacts else "")
        raise RoutingError(cell.placement, cell.line(clock), f"{clock} {reason}")
    routing.clock_pad = pull_ups[0]
    if contacts:
        routing.clock_contacts = contacts
        places[clock] = {place for place in places[clock] if place not in contacts}


def _climb_clock(state, clock, contacts, pull_ups):
    """Climb in li1 from every n-row contact to the clock's run above the p diffusion, with no line on track 0.51."""
    cell = state.cell
    for row, found in (("n", contacts), ("p", pull_ups)):
        if not found:
            raise RoutingError(cell.placement, cell.line(clock), f"{clock} has the role pc_climb, but no contact "
                                                                 f"in row {row}")
    state.climbs, state.pull_ups = contacts, pull_ups


def _pin_clock(state):
    """Pad the climbing clock's run in met1 where it lies on a free track, else pad every climbing column."""
    cell, routing, template, value = state.cell, state.routing, state.template, state.value
    if not state.climbs:
        return

    # pad the middle pull-up once where the run's track keeps met1.spacing from the rail and the top track
    reach = value("mcon.size") / 2 + value("met1.mcon_enclose") + value("met1.spacing")
    on_track = any(abs(template.pc - y) < EPSILON for y in template.tracks)
    below_rail = template.pc + reach <= template.height - template.rail_width / 2 + EPSILON
    above_top = template.pc - reach >= template.top + run_half_height(value) - EPSILON
    if on_track and below_rail and above_top:
        routing.clock_pins.append((state.pull_ups[len(state.pull_ups) // 2], template.pc))
        return

    # Pad each climbing column on the first of the pad, high and low tracks
    # that no met1 run passes. The pad track comes first, as a pad there sits
    # between two gate landings, which each tree can give alike.
    for place in state.climbs:
        for y in (template.pad, template.high, template.low):
            passing = [run for run in all_runs(routing) if run.net != routing.clock and run.layer == "met1" and
                       abs(run.y - y) < EPSILON and run.first <= place <= run.last]
            if not passing:
                routing.clock_pins.append((place, y))
                break
        else:
            raise RoutingError(cell.placement, cell.line(routing.clock),
                               f"{routing.clock} has the role pc_climb, but met1 runs pass its climbing column at "
                               f"place {place} on the pad, high and low tracks, where its pin pad would lie")


def _join_clock_on_top(state, places, clock, contacts, pull_ups, ends):
    """Climb in li1 at both row ends to a met1 line on the top track, which also takes every pull-up contact."""
    cell, routing = state.cell, state.routing
    if len(ends) != 2:
        raise RoutingError(cell.placement, cell.line(clock), f"{clock} has the role pc_top, but its n-row contacts "
                                                             f"end the row at {len(ends)} of its two ends")
    if not pull_ups:
        raise RoutingError(cell.placement, cell.line(clock), f"{clock} has the role pc_top, but no contact in row p")

    # A VPWR tie below the rail hangs a met1 tab that the top line would meet.
    template, value = state.template, state.value
    reach = value("mcon.size") / 2 + value("met1.mcon_enclose")
    tab_bottom = template.vpwr_contact - reach
    gap = round(tab_bottom - template.pc_met1_p - reach, 6)
    ties = "VPWR" in cell.rows["p"].nets
    if ties and tab_bottom < template.height - template.rail_width / 2 and gap < value("met1.spacing") - EPSILON:
        raise RoutingError(cell.placement, cell.line(clock),
                           f"{clock} has the role pc_top, but its met1 line would lie {gap:g} um from the met1 tab of "
                           f"a VPWR tie, where met1.spacing needs {value('met1.spacing'):g} um")
    routing.clock_contacts, routing.clock_joins = contacts, ends
    routing.clock_tops = sorted(ends + pull_ups)
    places[clock] = set(routing.clock_tops)


def _line_metal(state):
    """Enclose each mcon of a met1 line on track 0.51, which the line joins."""
    routing, value = state.routing, state.value
    mcon = value("mcon.size") / 2
    height = mcon + value("met1.mcon_enclose")
    reach = mcon + value("met1.mcon_enclose_one")
    for place, y in routing.line_mcons:
        net = state.cell.rows["n"].nets[place // 2]
        routing.features.append(Feature(place=place, net=net, layer="met1", kind="line",
                                        rects=[Rect(reach, y - height, y + height)]))


def _clock_metal(state):
    """Enclose each clock mcon in met1, long enough for met1.area where it stands alone."""
    template, routing, value = state.template, state.routing, state.value
    mcon = value("mcon.size") / 2
    height = 2 * (mcon + value("met1.mcon_enclose"))
    alone = max(mcon + value("met1.mcon_enclose_one"), value("met1.area") / height / 2)
    alone = math.ceil(alone / 0.005 - EPSILON) * 0.005
    joined = mcon + value("met1.mcon_enclose_one")
    spots = [(place, template.pc_met1) for place in routing.clock_contacts]
    spots += [(place, template.pc_met1_p) for place in routing.clock_tops]
    if routing.clock_pad >= 0:
        spots.append((routing.clock_pad, template.pc_met1_p))
    for place, y in spots:
        reach = Rect(alone if len(spots) == 1 else joined, y - height / 2, y + height / 2)
        if place == routing.clock_pad and routing.clock_contacts:
            reach = Rect(joined, template.pc_met1 - height / 2, y + height / 2)
        routing.clock_mcons.append((place, y))
        routing.features.append(Feature(place=place, net=routing.clock, layer="met1", kind="clock",
                                        rects=[reach]))

    # keep each pin pad apart, so each is long enough for met1.area
    for place, y in routing.clock_pins:
        routing.clock_mcons.append((place, y))
        routing.features.append(Feature(place=place, net=routing.clock, layer="met1", kind="pin",
                                        rects=[Rect(alone, y - height / 2, y + height / 2)]))


# Diffusion contacts and their columns

def _stack_contacts(state):
    """Stack licons in each diffusion contact, clear of runs that pass over it."""
    cell, template, routing, value = state.cell, state.template, state.routing, state.value
    budget = template.budget
    stacks = {}
    for kind, row in cell.rows.items():
        for index, net in enumerate(row.nets):
            if not net or not row.contacted[index]:
                continue
            place = 2 * index
            width = _width_at(cell, row, index)
            if kind == "n":
                bottom, top = budget.n_bottom, budget.n_bottom + width
            else:
                bottom, top = budget.p_bottom, budget.p_bottom + width
            low = bottom + value("licon.diff_enclose_one")
            high = top - value("licon.diff_enclose_one")
            targets, runs = _targets(state, kind, index, net)
            if kind == "n" and net != "VGND":
                low = max(low, state.half + state.space + state.enclose)
            low, high = _clear_of_runs(state, net, place, targets, low, high)
            count = math.floor((high - low - state.licon) / state.pitch + EPSILON) + 1
            if count < 1:
                device = max((cell.devices[row.devices[i]] for i in (index - 1, index)
                              if 0 <= i < len(row.devices) and row.devices[i]), key=lambda item: item.w)
                raise RoutingError(cell.spice, device.line,
                                   f"no room for a contact on {net} beside {device.name} (W={device.w:g} um): "
                                   f"the licon must lie within {low:.3f} to {high:.3f} um")
            if kind == "p" and (net == "VPWR" or any(run.y > high for run in runs)):
                licons = [round(high - state.licon - step * state.pitch, 6) for step in range(count)][::-1]
            else:
                licons = [round(low + step * state.pitch, 6) for step in range(count)]
            stacks[(kind, place)] = (net, licons, targets, (bottom, top))
            routing.contacts.append(Contact(place=place, row=kind, net=net, licons=licons,
                                            diffusion=(bottom, top)))
    return stacks


def _targets(state, kind, index, net):
    """Heights that a contact's li1 must reach, and the runs it joins."""
    cell, template, routing = state.cell, state.template, state.routing
    place = 2 * index
    runs = state.runs(net, place)
    if kind == "n" and place in routing.clock_contacts and place not in routing.clock_joins:
        runs = []
    lines = [run for run in runs if run.role == "met1_bottom"]
    runs = [run for run in runs if run.role != "met1_bottom"]

    # leave out a clock run of one place, which its met1 pad replaces
    if net == routing.clock and routing.clock_pad >= 0:
        runs = [run for run in runs if run.first != run.last]
    targets = []
    if kind == "n" and place in routing.clock_contacts:
        targets.append(template.pc_met1)
    if kind == "n" and lines:
        targets.append(template.pc_met1)
        routing.line_mcons.append((place, template.pc_met1))
    if kind == "p" and place == routing.clock_pad:
        targets.append(template.pc_met1_p)
    if net == "VGND":
        targets.append(0.0)
    if net == "VPWR":
        targets.append(template.vpwr_contact)
    targets += [run.y for run in runs]
    other = cell.rows["p" if kind == "n" else "n"]
    if other.nets[index] == net and other.contacted[index]:
        targets.append(template.budget.p_bottom if kind == "n" else template.budget.n_top)
    return targets, runs


def _clear_of_runs(state, net, place, targets, low, high):
    """Shrink a contact's licon range away from runs that pass over it."""
    for passing in state.foreign(net, place):
        lower = passing.y - state.half - state.space - state.enclose
        upper = passing.y + state.half + state.space + state.enclose
        above = [y for y in targets if y > passing.y]
        below = [y for y in targets if y < passing.y]
        if passing.y > (low + high) / 2 and not above:
            high = min(high, lower)
        elif passing.y < (low + high) / 2 and not below:
            low = max(low, upper)
    return low, high


def _join_columns(state, stacks):
    """Join each column's contacts into one li1 feature per net."""
    template, routing, value = state.template, state.routing, state.value
    columns = {}
    for (kind, place), (net, licons, targets, _) in stacks.items():
        column = columns.setdefault((place, net), {"low": [], "high": []})
        column["low"].append(licons[0] - state.enclose)
        column["high"].append(licons[-1] + state.licon + state.enclose)
        for target in targets:
            if target == 0.0:
                column["low"].append(-state.half)
            elif net == "VPWR" and abs(target - template.vpwr_contact) < EPSILON:
                column["high"].append(target + value("mcon.size") / 2)
            elif (net == routing.clock and target in (template.pc_met1, template.pc_met1_p)) or \
                    (kind == "n" and (place, target) in routing.line_mcons):
                column["low"].append(target - value("mcon.size") / 2)
                column["high"].append(target + value("mcon.size") / 2)
            elif any(abs(target - run.y) < EPSILON for run in state.runs(net, place)):
                column["low"].append(target - state.half)
                column["high"].append(target + state.half)
        if net == "VPWR":
            routing.supply.append((place, template.vpwr_contact))
    for (place, net), column in sorted(columns.items()):
        low, high = min(column["low"]), max(column["high"])
        state.refuse(net, place, low, high, "contact li1")
        routing.features.append(Feature(place=place, net=net, layer="li1", kind="contact",
                                        rects=[Rect(state.half, low, high)]))


# Gate pads and met1 risers

def _pad_gates(state, gates):
    """Pad every gate column on the pad row and run its poly through its devices."""
    template, routing, value = state.template, state.routing, state.value
    half, space, licon = state.half, state.space, state.licon
    pad_half = licon / 2 + state.enclose
    pad_low, pad_high = template.pad - licon / 2, template.pad + licon / 2
    poly_half_pad = licon / 2 + value("licon.poly_enclose")
    along = value("licon.poly_enclose_one")
    poly_pad = Rect(poly_half_pad, pad_low - along, pad_high + along)
    tall_low, tall_high = pad_low - state.enclose, pad_high + state.enclose
    for place, net in gates.items():
        # Stand the pad's li1 upright, which is narrower, unless another
        # net's run passes close above or below it.
        crossed = any(trunk.y + half + space > tall_low + EPSILON and trunk.y - half - space < tall_high - EPSILON
                      for trunk in state.foreign(net, place))
        rects = [Rect(pad_half, pad_low, pad_high) if crossed else Rect(half, tall_low, tall_high)]
        runs = state.runs(net, place)
        if any(run.role in GATE_METAL for run in runs):
            routing.signal_mcons.append((place, template.pad))
        heights = [run.y for run in runs if run.layer == "li1" and abs(run.y - template.pad) > EPSILON]
        if heights:
            low, high = min(heights + [template.pad]), max(heights + [template.pad])
            rects.append(Rect(half, low - half, high + half))
        low = min(rect.y0 for rect in rects)
        high = max(rect.y1 for rect in rects)
        state.refuse(net, place, low, high, "gate pad")
        routing.features.append(Feature(place=place, net=net, layer="li1", kind="pad", rects=rects))
        routing.pads[place] = net
        _gate_poly(state, place, net, poly_pad)


def _gate_poly(state, place, net, poly_pad):
    """Run a gate column's poly through its devices to its pad."""
    cell, budget = state.cell, state.template.budget
    index = place // 2
    n_device = cell.rows["n"].devices[index]
    p_device = cell.rows["p"].devices[index]
    length = cell.devices[n_device or p_device].l
    extend = state.value("poly.extend_diff")
    y0 = budget.n_bottom - extend if n_device else poly_pad.y0
    y1 = budget.p_bottom + cell.devices[p_device].w + extend if p_device else poly_pad.y1
    state.routing.features.append(Feature(place=place, net=net, layer="poly", kind="gate",
                                          rects=[Rect(length / 2, y0, y1), poly_pad]))


def _rise_to_runs(state):
    """Rise in met1 from each pad's mcon to its net's met1 run."""
    value, routing = state.value, state.routing
    landing = value("mcon.size") / 2 + value("met1.mcon_enclose")
    reach = value("mcon.size") / 2 + value("met1.mcon_enclose_one")
    height = run_half_height(value)
    for place, y in routing.signal_mcons:
        net = routing.pads[place]
        run = next(run for run in state.runs(net, place) if run.role in GATE_METAL)
        low, high = min(y - landing, run.y - height), max(y + landing, run.y + height)
        routing.features.append(Feature(place=place, net=net, layer="met1", kind="riser",
                                        rects=[Rect(reach, low, high)]))


# Final checks

def _check_columns(state):
    """Refuse two nets whose li1 meets in one column."""
    space = state.space
    for first in state.routing.features:
        for second in state.routing.features:
            if first is second or first.place != second.place or first.layer != second.layer:
                continue
            if first.net != second.net and first.y0 < second.y1 + space - EPSILON and \
                    second.y0 < first.y1 + space - EPSILON:
                raise RoutingError(state.cell.placement, state.cell.line(first.net),
                                   f"{first.net} and {second.net} meet in column {first.place}")


def _check_tracks(state):
    """Refuse two runs on one track that overlap."""
    trunks = all_runs(state.routing)
    for index, first in enumerate(trunks):
        for second in trunks[index + 1:]:
            if first.net != second.net and first.layer == second.layer and \
                    abs(first.y - second.y) < 2 * state.half + state.space - EPSILON and \
                    first.first <= second.last and second.first <= first.last and \
                    (first.first != first.last and second.first != second.last):
                raise RoutingError(state.cell.placement, state.cell.line(second.net),
                                   f"runs of {first.net} and {second.net} share track {first.y:g} um")


def _width_at(cell, row, index):
    """Widest device beside a diffusion contact."""
    widths = [cell.devices[row.devices[i]].w for i in (index - 1, index)
              if 0 <= i < len(row.devices) and row.devices[i]]
    return max(widths)


def check_runs(cell, routing, xs, rules):
    """Refuse any run that passes another net's shape on its own track and layer, once columns have x."""
    value = rules.value
    space = {"li1": value("li.spacing"), "met1": value("met1.spacing")}
    width = {"li1": value("li.width") / 2, "met1": run_half_height(value)}
    end = {"li1": value("li.width") / 2, "met1": value("mcon.size") / 2 + value("met1.mcon_enclose_one")}
    for trunk in all_runs(routing):
        if trunk.first == trunk.last:
            continue
        left, right = xs[trunk.first] - end[trunk.layer], xs[trunk.last] + end[trunk.layer]
        half, gap = width[trunk.layer], space[trunk.layer]

        # the clock's top line and a line on track 0.51 are as tall as the met1 round their mcons
        if (trunk.net == routing.clock and trunk.layer == "met1") or trunk.role == "met1_bottom":
            half = value("mcon.size") / 2 + value("met1.mcon_enclose")
        for feature in routing.features:
            if feature.layer != trunk.layer or feature.net == trunk.net:
                continue
            for rect in feature.rects:
                near_y = rect.y0 < trunk.y + half + gap - EPSILON and rect.y1 > trunk.y - half - gap + EPSILON
                x0, x1 = xs[feature.place] - rect.half, xs[feature.place] + rect.half
                near_x = x0 < right + gap - EPSILON and x1 > left - gap + EPSILON
                if near_y and near_x:
                    raise RoutingError(cell.placement, cell.line(trunk.net),
                                       f"run of {trunk.net} on track {trunk.y:g} um passes the {feature.kind} "
                                       f"of {feature.net} at x = {xs[feature.place]:g} um")


def all_runs(routing):
    """Every run of every net."""
    return [run for runs in routing.trunks.values() for run in runs]


def run_half_height(value):
    """Half the height of a met1 run, a wire of least width whose mcons sit in its risers."""
    return value("met1.width") / 2
