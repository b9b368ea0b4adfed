# Source subcircuit and placement

import re
from dataclasses import dataclass
from pathlib import Path

from umtuck.errors import InputError, line_of, read_toml, spice_lines

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
ROLES = ("low", "pad", "high", "pc", "pc_strap", "pc_top", "pc_climb", "met1_bottom", "met1_low", "met1_pad",
         "met1_high", "met1_top")
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$", re.IGNORECASE)
SIZE_GRID = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    line: int


@dataclass(frozen=True)
class Segment:
    """One run of a net: a track role, and its end places or None for the net's whole span."""

    role: str
    first: int | None = None
    last: int | None = None


@dataclass
class Row:
    """One diffusion row: nets at even places, devices at odd places."""

    kind: str
    nets: list
    devices: list
    contacted: list


@dataclass
class Cell:
    name: str
    ports: list
    devices: dict
    rows: dict
    tracks: dict
    spice: str
    placement: str
    special: str = ""
    sites: int = 0
    text: str = ""

    def line(self, name):
        """Line of the placement that gives a net's track, else the n row's line."""
        return line_of(self.text, f"{name} =") or line_of(self.text, "n =") or 1

    @property
    def slots(self):
        return 2 * len(self.rows["n"].devices) + 1

    def gate_net(self, place):
        """Gate net of the column at an odd place, or None."""
        nets = {self.devices[row.devices[place // 2]].gate
                for row in self.rows.values() if row.devices[place // 2]}
        return nets.pop() if nets else None


def read_spice(path):
    """Parse a single subcircuit into its name, ports and devices."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "subcircuit file is missing")
    try:
        lines = spice_lines(path.read_text())
    except ValueError as error:
        raise InputError(path, error.args[0], "continuation line with nothing to continue") from None

    name, ports, devices, ended = None, [], {}, False
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise InputError(path, number, "more than one subcircuit")
            if len(words) < 2:
                raise InputError(path, number, ".subckt without a name")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ended = True
        elif head[0] in "xm":
            if name is None or ended:
                raise InputError(path, number, f"device {words[0]} outside the subcircuit")
            device = _device(path, number, words)
            if device.name in devices:
                raise InputError(path, number, f"device {device.name} given twice")
            devices[device.name] = device
        else:
            raise InputError(path, number, f"unexpected line: {text.strip()}")
    if name is None:
        raise InputError(path, 1, "no .subckt found")
    if not ended:
        raise InputError(path, lines[-1][0], f"subcircuit {name} has no .ends")
    return name, ports, devices


def _device(path, number, words):
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) != 5:
        raise InputError(path, number, f"device {words[0]} needs drain, gate, source, body and model")
    drain, gate, source, body, model = positional
    if model not in KIT_DEVICES:
        raise InputError(path, number, f"model {model} is not a kit device this library draws "
                                       f"({', '.join(KIT_DEVICES)})")
    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise InputError(path, number, f"device {words[0]} has no {key.upper()}")
        if not NUMBER.match(params[key]):
            raise InputError(path, number, f"device {words[0]} {key.upper()}={params[key]} is not a plain "
                                           f"number in um")
        sizes[key] = float(params[key])
        if sizes[key] <= 0:
            raise InputError(path, number, f"device {words[0]} {key.upper()} must be positive")
        if abs(sizes[key] / SIZE_GRID - round(sizes[key] / SIZE_GRID)) > 1e-6:
            raise InputError(path, number, f"device {words[0]} {key.upper()}={params[key]} um is off the "
                                           f"{SIZE_GRID:g} um manufacturing grid")
    return Device(name=words[0], kind=KIT_DEVICES[model], model=model, drain=drain, gate=gate, source=source,
                  body=body, w=sizes["w"], l=sizes["l"], line=number)


def load(spice_path, place_path, template=None):
    """Read a cell's subcircuit and placement, and check them against each other and a template."""
    name, ports, devices = read_spice(spice_path)
    place_path = Path(place_path)
    text, data = read_toml(place_path, "placement")

    # take tap and fill cells, which have no devices
    if "special" in data:
        special, sites = data["special"], data.get("sites")
        if special not in ("tap", "fill"):
            raise InputError(place_path, line_of(text, "special"), f"unknown special cell {special!r}")
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            raise InputError(place_path, line_of(text, "sites") or 1, "sites must be a whole number of at least 1")
        if devices:
            first = min(device.line for device in devices.values())
            raise InputError(spice_path, first, f"a {special} cell has no devices")
        return Cell(name=name, ports=ports, devices={}, rows={}, tracks={}, spice=str(spice_path),
                    placement=str(place_path), special=special, sites=sites)

    # read the two rows
    rows = {}
    for kind in ("n", "p"):
        places = data.get(kind)
        if not isinstance(places, list) or not all(isinstance(item, str) for item in places):
            raise InputError(place_path, line_of(text, f"{kind} =") or 1, f"row {kind} must be a list of names")
        if len(places) % 2 != 1:
            raise InputError(place_path, line_of(text, f"{kind} ="), f"row {kind} must alternate nets and devices "
                                                                   "and start and end on a net")
        rows[kind] = places
    if len(rows["n"]) != len(rows["p"]):
        raise InputError(place_path, line_of(text, "p ="), "rows n and p differ in length")

    # place every device once
    seen = {}
    for kind, places in rows.items():
        for index, item in enumerate(places[1::2]):
            if not item:
                continue
            line = line_of(text, f'"{item}"')
            if item not in devices:
                raise InputError(place_path, line, f"placement names device {item}, which {name} lacks")
            if item in seen:
                raise InputError(place_path, line, f"device {item} placed twice")
            if devices[item].kind != kind:
                raise InputError(place_path, line, f"device {item} is {devices[item].kind}MOS, placed in row {kind}")
            seen[item] = (kind, 2 * index + 1)
    for device in devices.values():
        if device.name not in seen:
            raise InputError(spice_path, device.line, f"device {device.name} is missing from the placement "
                                                       f"{place_path.name}")

    # check shared diffusion against the subcircuit
    built = {}
    for kind, places in rows.items():
        nets, contacted = [], []
        for index in range(0, len(places), 2):
            item = places[index]
            contacted.append(not item.startswith("~"))
            nets.append(item.lstrip("~"))
        for index in range(1, len(places), 2):
            item = places[index]
            if not item:
                continue
            device = devices[item]
            left, right = nets[index // 2], nets[index // 2 + 1]
            if {left, right} != {device.drain, device.source}:
                raise InputError(place_path, line_of(text, f'"{item}"'),
                                 f"device {item} joins {device.drain} and {device.source}, placed between "
                                 f"{left or 'nothing'} and {right or 'nothing'}")
        built[kind] = Row(kind=kind, nets=nets, devices=[places[i] or None for i in range(1, len(places), 2)],
                          contacted=contacted)

    # check each gate column carries one net
    for index in range(len(built["n"].devices)):
        gates = {devices[row.devices[index]].gate for row in built.values() if row.devices[index]}
        if len(gates) > 1:
            raise InputError(place_path, line_of(text, "p ="), f"gate column {index} joins gates "
                                                              f"{' and '.join(sorted(gates))}; split columns "
                                                              "need two pad rows")

        # draw one poly length a column
        pair = [devices[row.devices[index]] for row in built.values() if row.devices[index]]
        if len({device.l for device in pair}) > 1:
            raise InputError(spice_path, max(device.line for device in pair),
                             f"{' and '.join(device.name for device in pair)} share gate column {index} with lengths "
                             f"{' and '.join(f'{device.l:g}' for device in pair)} um; a column has one poly length")

    # check every net that leaves its column has a track
    tracks = data.get("tracks", {})
    if not isinstance(tracks, dict):
        raise InputError(place_path, line_of(text, "tracks"), "[tracks] must map nets to track roles")
    segments = {net: _segments(place_path, text, net, value) for net, value in tracks.items()}
    cell = Cell(name=name, ports=ports, devices=devices, rows=built, tracks=segments,
                spice=str(spice_path), placement=str(place_path), text=text)
    for net in sorted(_nets_needing_tracks(cell)):
        if net not in tracks:
            raise InputError(place_path, line_of(text, "[tracks]") or 1, f"net {net} has no track")

    # check widths against the template
    if template is not None:
        for device in devices.values():
            limit = template.budget.nmos_max if device.kind == "n" else template.budget.pmos_max
            if device.w > limit + 1e-9:
                raise InputError(spice_path, device.line,
                                 f"{device.name} W={device.w:g} um does not fit {template.name} "
                                 f"({device.kind}MOS at most {limit:g} um); a device is never folded")
    return cell


def _segments(path, text, net, value):
    """A net's runs: one role for its whole span, or [role, first place, last place] each."""
    line = line_of(text, f"{net} =")
    if isinstance(value, str):
        if value not in ROLES:
            raise InputError(path, line, f"net {net} has unknown track role {value!r}")
        return [Segment(role=value)]
    if not isinstance(value, list) or not value:
        raise InputError(path, line, f"net {net} needs a track role or a list of [role, first, last]")
    segments = []
    for item in value:
        good = isinstance(item, list) and len(item) == 3 and isinstance(item[0], str) and all(
            isinstance(place, int) and not isinstance(place, bool) and place >= 0 for place in item[1:]) and \
            item[1] < item[2]
        if not good:
            raise InputError(path, line, f"net {net} has a run {item!r} that is not [role, first, last] with "
                                         "first before last")
        if item[0] not in ROLES:
            raise InputError(path, line, f"net {net} has unknown track role {item[0]!r}")
        segments.append(Segment(role=item[0], first=item[1], last=item[2]))
    return segments


def _nets_needing_tracks(cell):
    """Nets whose contacts and pads are not all in one column."""
    columns = {}
    for row in cell.rows.values():
        for index, net in enumerate(row.nets):
            if net and row.contacted[index] and net not in SUPPLIES:
                columns.setdefault(net, set()).add(2 * index)
    for place in range(1, cell.slots, 2):
        net = cell.gate_net(place)
        if net:
            columns.setdefault(net, set()).add(place)
    return {net for net, places in columns.items() if len(places) > 1 or net in cell.ports and
            all(place % 2 == 1 for place in places)}
