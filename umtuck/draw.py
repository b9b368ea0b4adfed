# Cell layout in GDS

import math
from pathlib import Path

import gdstk

from umtuck.compact import compact
from umtuck.layers import LAYERS
from umtuck.tracks import all_runs, check_runs, plan, run_half_height

OVERHANG = 0.19
UNIT, PRECISION = 1e-6, 1e-9


class Canvas:
    """Shapes of one cell by layer, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = {}
        self.cuts = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        number, datatype = LAYERS[layer]
        rectangle = gdstk.rectangle((_round(x0), _round(y0)), (_round(x1), _round(y1)),
                                    layer=number, datatype=datatype)
        self.shapes.setdefault(layer, []).append(rectangle)

    def cut(self, layer, x0, y0, x1, y1):
        """Clear a box of one layer when the cell is finished."""
        self.cuts.setdefault(layer, []).append(gdstk.rectangle((_round(x0), _round(y0)), (_round(x1), _round(y1))))

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (_round(x), _round(y)), layer=number, texttype=datatype))

    def finish(self):
        for layer, rectangles in self.shapes.items():
            number, datatype = LAYERS[layer]
            merged = gdstk.boolean(rectangles, self.cuts.get(layer, []), "not", precision=1e-4, layer=number,
                                   datatype=datatype)
            self.cell.add(*merged)
        return self.cell


def _round(value):
    return round(value * 1000) / 1000


def draw(cell, template, rules):
    """Plan, compact and draw one cell; returns the gdstk cell and its placement."""
    if cell.special:
        width = round(cell.sites * template.site_width, 6)
        canvas = Canvas(cell.name)
        _frame(canvas, template, rules, width, pads=False, wells="VPB" in cell.ports, tap=cell.special == "tap")
        if cell.special == "tap":
            _taps(canvas, template, rules, width)
        return canvas.finish(), None

    routing = plan(cell, template, rules)
    placement = compact(cell, routing, template, rules)
    check_runs(cell, routing, placement.xs, rules)
    canvas = Canvas(cell.name)
    _frame(canvas, template, rules, placement.width, pads=bool(routing.pads))
    _devices(canvas, cell, routing, placement.xs, template, rules)
    _wires(canvas, cell, routing, placement.xs, template, rules)
    _pins(canvas, cell, routing, placement.xs, template, rules)
    return canvas.finish(), placement


def _frame(canvas, template, rules, width, pads, wells=True, tap=False):
    """Boundary, rails, wells and implants that every cell of a row shares."""
    value = rules.value
    height = template.height
    rail = template.rail_width / 2
    canvas.box("boundary", 0, 0, width, height)
    canvas.box("areaid.sc", 0, 0, width, height)

    # draw the met1 rails
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        canvas.box("met1", 0, y - rail, width, y + rail)
        canvas.box("met1.pin", 0, y - rail, width, y + rail)
        canvas.label("met1.label", net, width / 2, y)

    # tie the li1 rails to met1 once a site
    half = value("li.width") / 2
    mcon = value("mcon.size") / 2
    rails = (0.0, height) if template.vpwr_rail else (0.0,)
    for y in rails:
        canvas.box("li1", 0, y - half, width, y + half)
        for site in range(round(width / template.site_width)):
            x = (site + 0.5) * template.site_width
            canvas.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon)

    # lay wells and implants on the template's lines, or the tap's bands
    canvas.box("nwell", -OVERHANG, template.nwell, width + OVERHANG, height + OVERHANG)
    canvas.box("hvtp", 0, template.hvtp_bottom, width, height)
    if tap:
        for layer, bands in (("nsdm", template.tap_nsdm), ("psdm", template.tap_psdm)):
            for bottom, top in bands:
                canvas.box(layer, 0, bottom, width, top)
    else:
        canvas.box("nsdm", 0, -OVERHANG, width, template.nsdm_top)
        canvas.box("psdm", 0, template.psdm_bottom, width, height + OVERHANG)
    if pads:
        licon = value("licon.size") / 2 + value("licon.npc_enclose")
        canvas.box("npc", 0, template.pad - licon, width, template.pad + licon)
    if wells:
        canvas.label("nwell.label", "VPB", width / 2, (template.nwell + height) / 2)
        # Magic paints pwell only under n diffusion or a pwell pin box, so a
        # cell with no device needs the box to keep its VNB pin.
        y = template.budget.n_bottom / 2
        pin = rules.value("li.width") / 2
        canvas.box("pwell.pin", width / 2 - pin, y - pin / 2, width / 2 + pin, y + pin / 2)
        canvas.label("pwell.label", "VNB", width / 2, y)


def _devices(canvas, cell, routing, xs, template, rules):
    """Diffusion, gates, gate pads and their contacts."""
    value = rules.value
    licon = value("licon.size")
    end = licon / 2 + value("licon.diff_enclose")
    budget = template.budget

    # draw diffusion per device and per chain end
    for kind, row in cell.rows.items():
        for index, name in enumerate(row.devices):
            if not name:
                continue
            device = cell.devices[name]
            bottom = budget.n_bottom if kind == "n" else budget.p_bottom
            left, right = xs[2 * index], xs[2 * index + 2]
            canvas.box("diff", left, bottom, right, bottom + device.w)
            for place in (2 * index, 2 * index + 2):
                canvas.box("diff", xs[place] - end, bottom, xs[place] + end, bottom + device.w)

    # draw gates and pads
    for feature in routing.features:
        if feature.layer == "poly":
            x = xs[feature.place]
            for rect in feature.rects:
                canvas.box("poly", x - rect.half, rect.y0, x + rect.half, rect.y1)
    for place in routing.pads:
        x = xs[place]
        canvas.box("licon", x - licon / 2, template.pad - licon / 2, x + licon / 2, template.pad + licon / 2)

    # cut the diffusion contacts
    for contact in routing.contacts:
        x = xs[contact.place]
        for y in contact.licons:
            canvas.box("licon", x - licon / 2, y, x + licon / 2, y + licon)


def _wires(canvas, cell, routing, xs, template, rules):
    """Column li1, runs on tracks and supply ties."""
    half = rules.value("li.width") / 2
    for feature in routing.features:
        if feature.layer != "li1":
            continue
        x = xs[feature.place]
        for rect in feature.rects:
            canvas.box("li1", x - rect.half, rect.y0, x + rect.half, rect.y1)
    for trunk in all_runs(routing):
        if trunk.first != trunk.last and trunk.layer == "li1":
            canvas.box("li1", xs[trunk.first] - half, trunk.y - half, xs[trunk.last] + half, trunk.y + half)
    for place, y in routing.supply:
        _vpwr_tie(canvas, template, rules, xs[place])
    _met1_runs(canvas, routing, xs, rules)
    _clock_pin(canvas, routing, xs, rules)


def _met1_runs(canvas, routing, xs, rules):
    """Met1 runs of gate nets, each with its risers, and met1 lines of contacts, each with its pin label."""
    mcon = rules.value("mcon.size") / 2
    for place, y in routing.signal_mcons + routing.line_mcons:
        canvas.box("mcon", xs[place] - mcon, y - mcon, xs[place] + mcon, y + mcon)
    for feature in routing.features:
        if feature.layer == "met1" and feature.net != routing.clock:
            x = xs[feature.place]
            for rect in feature.rects:
                canvas.box("met1", x - rect.half, rect.y0, x + rect.half, rect.y1)
    for trunk in all_runs(routing):
        if trunk.layer == "met1" and trunk.net != routing.clock:
            height = run_half_height(rules.value)
            if trunk.role == "met1_bottom":
                height = mcon + rules.value("met1.mcon_enclose")
            run = (xs[trunk.first], trunk.y - height, xs[trunk.last], trunk.y + height)
            canvas.box("met1", *run)
            canvas.box("met1.pin", *run)
            canvas.label("met1.label", trunk.net, (xs[trunk.first] + xs[trunk.last]) / 2, trunk.y)


def _clock_pin(canvas, routing, xs, rules):
    """The power clock's mcons joined on a met1 line at each of their heights, its pin."""
    mcon = rules.value("mcon.size") / 2
    clock = [feature for feature in routing.features if feature.layer == "met1" and feature.net == routing.clock]
    if not clock:
        return
    for place, y in routing.clock_mcons:
        canvas.box("mcon", xs[place] - mcon, y - mcon, xs[place] + mcon, y + mcon)

    # join the features whose mcons share a height, each line as tall as the first feature there
    lines = {}
    for (_, y), feature in zip(routing.clock_mcons, clock):
        if feature.kind != "pin":
            lines.setdefault(y, []).append(feature)
    shapes = []
    for y, features in lines.items():
        first = features[0].rects[0]
        left = min(xs[feature.place] - feature.rects[0].half for feature in features)
        right = max(xs[feature.place] + feature.rects[0].half for feature in features)
        shapes.append((left, first.y0, right, first.y1))
    shapes += [(xs[feature.place] - rect.half, rect.y0, xs[feature.place] + rect.half, rect.y1)
               for feature in clock for rect in feature.rects]
    for shape in shapes:
        canvas.box("met1", *shape)
        canvas.box("met1.pin", *shape)
    first = clock[0].rects[0]
    canvas.label("met1.label", routing.clock, xs[clock[0].place], (first.y0 + first.y1) / 2)


def _pins(canvas, cell, routing, xs, template, rules):
    """Label each signal pin on li1 where it crosses a track."""
    half = rules.value("li.width") / 2
    for net in cell.ports:
        if net in ("VGND", "VNB", "VPB", "VPWR") or net == routing.clock:
            continue
        if any(run.layer == "met1" for run in routing.trunks.get(net, [])):
            continue
        spot = _pin_spot(net, routing, xs, template)
        if spot is None:
            raise ValueError(f"{cell.name}: pin {net} has no li1 on a track")
        x, y = spot
        canvas.box("li1.pin", x - half, y - half, x + half, y + half)
        canvas.label("li1.label", net, x, y)


def _pin_spot(net, routing, xs, template):
    """A point of the net's li1 whose square about it lies on a met1 track."""
    for feature in routing.features:
        if feature.net != net or feature.layer != "li1":
            continue
        for rect in feature.rects:
            reach = min(rect.half, (rect.y1 - rect.y0) / 2)
            for track in template.tracks:
                if rect.y0 <= track - reach + 1e-9 and track + reach <= rect.y1 + 1e-9:
                    return xs[feature.place], track
    return None


def _taps(canvas, template, rules, width):
    """Well ties: a p tap on VGND and an n tap on VPWR, each in an implant island."""
    value = rules.value
    licon = value("licon.size")
    pitch = licon + value("licon.spacing")
    implant = value("implant.enclose_diff")
    half = value("li.width") / 2
    mcon = value("mcon.size") / 2
    x = width / 2
    tap = max(value("tap.width"), licon) / 2

    # place the p tap in the lowest psdm band and the n tap in the nwell's nsdm band
    ground = min(template.tap_psdm)
    supply = max(band for band in template.tap_nsdm if band[1] > template.nwell)
    taps = ((ground[0] + implant, ground[1] - implant, "VGND"),
            (max(supply[0] + implant, template.nwell + value("nwell.enclose_ntap")), supply[1] - implant, "VPWR"))
    for low, high, net in taps:
        canvas.box("tap", x - tap, low, x + tap, high)
        count = math.floor((high - low - 2 * value("licon.tap_enclose_one") - licon) / pitch + 1e-6) + 1
        start = low + value("licon.tap_enclose_one")
        for step in range(count):
            y = start + step * pitch
            canvas.box("licon", x - licon / 2, y, x + licon / 2, y + licon)
        top = start + (count - 1) * pitch + licon + value("li.licon_enclose")
        bottom = start - value("li.licon_enclose")
        if net == "VGND":
            canvas.box("li1", x - half, -half, x + half, top)
        else:
            canvas.box("li1", x - half, bottom, x + half, template.vpwr_contact + mcon)
            _vpwr_tie(canvas, template, rules, x)


def _vpwr_tie(canvas, template, rules, x):
    """An mcon to the VPWR rail, with a met1 tab where the rail does not enclose it."""
    if template.vpwr_rail:
        return
    value = rules.value
    mcon = value("mcon.size") / 2
    y = template.vpwr_contact
    canvas.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon)
    rail_bottom = template.height - template.rail_width / 2
    if y - mcon - value("met1.mcon_enclose") < rail_bottom:
        side = mcon + value("met1.mcon_enclose_one")
        canvas.box("met1", x - side, y - mcon - value("met1.mcon_enclose"), x + side, rail_bottom)
        canvas.box("met1.pin", x - side, y - mcon - value("met1.mcon_enclose"), x + side, rail_bottom)


def write(cell, template, rules, path):
    """Draw a cell and write it to a GDS file of its own."""
    drawn, placement = draw(cell, template, rules)
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    library.add(drawn)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return placement
