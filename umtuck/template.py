# Row templates

import math
from dataclasses import dataclass, field
from pathlib import Path

from umtuck.errors import InputError, line_of, read_toml

EPSILON = 1e-6

REQUIRED = {
    "": ("name", "height", "site", "site_width"),
    "tracks": ("pitch", "offset", "low", "high", "top"),
    "rails": ("width",),
    "lines": ("shared", "nwell", "nsdm_top", "psdm_bottom", "hvtp_bottom"),
    "bands": ("pad_track", "edge_to_diffusion"),
    "columns": ("grid",),
    "supply": ("pc", "pc_met1", "pc_met1_p", "vpwr_contact", "vpwr_rail"),
    "body": ("pmos", "tie"),
    "tap": ("spacing", "nsdm", "psdm"),
}


@dataclass(frozen=True)
class Budget:
    """Vertical budget solved from the rule table."""

    n_bottom: float
    n_top: float
    p_bottom: float
    p_top: float
    band: float
    nmos_max: float
    pmos_max: float
    binding: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Template:
    path: str
    name: str
    height: float
    site: str
    site_width: float
    pitch: float
    offset: float
    tracks: tuple
    low: float
    high: float
    top: float
    pad: float
    rail_width: float
    shared: bool
    nwell: float
    nsdm_top: float
    psdm_bottom: float
    hvtp_bottom: float
    edge_to_diffusion: float
    pad_to_side: float
    grid: float
    pc: float
    vpwr_contact: float
    vpwr_rail: bool
    pc_met1: float
    pc_met1_p: float
    pmos_body: str
    body_tie: str
    tap_spacing: float
    tap_nsdm: tuple
    tap_psdm: tuple
    budget: Budget

    def sites(self, width):
        """Whole sites that hold a width."""
        return max(1, math.ceil(width / self.site_width - EPSILON))


def load(path, rules):
    """Read a template and solve its vertical budget; faults raise InputError."""
    path = Path(path)
    text, data = read_toml(path, "template")

    # check keys and types
    for section, keys in REQUIRED.items():
        table = data if not section else data.get(section)
        header = f"[{section}]" if section else keys[0]
        if not isinstance(table, dict):
            raise InputError(path, line_of(text, header) or 1, f"missing section [{section}]")
        for key in keys:
            if key not in table:
                line = line_of(text, header) or 1
                where = f"[{section}] " if section else ""
                raise InputError(path, line, f"missing key {where}{key}")
    for section, keys in REQUIRED.items():
        table = data if not section else data[section]
        for key in keys:
            value = table[key]
            if section == "tap" and key in ("nsdm", "psdm"):
                if not _bands(value):
                    raise InputError(path, _key_line(text, section, key),
                                     f"{key} must be a list of [bottom, top] pairs in um, bottom below top")
                continue
            expected = str if key in ("name", "site", "pmos", "tie") else \
                bool if key in ("shared", "vpwr_rail") else float
            good = isinstance(value, str) if expected is str else isinstance(value, bool) if expected is bool \
                else isinstance(value, (int, float)) and not isinstance(value, bool)
            if not good:
                raise InputError(path, _key_line(text, section, key), f"{key} must be a {expected.__name__}")

    def line(section, key):
        return _key_line(text, section, key)

    height = float(data["height"])
    tracks = data["tracks"]
    pitch, offset = float(tracks["pitch"]), float(tracks["offset"])
    bands = data["bands"]
    lines = data["lines"]
    supply = data["supply"]

    # check the row against its track grid
    if pitch <= 0 or height <= 0:
        raise InputError(path, line("tracks", "pitch"), "height and pitch must be positive")
    count = round(height / pitch)
    if abs(count * pitch - height) > EPSILON:
        raise InputError(path, line("", "height"),
                         f"height {height:g} um is not a whole number of {pitch:g} um tracks")
    if abs(2 * offset + (count - 1) * pitch - height) > EPSILON:
        raise InputError(path, line("tracks", "offset"),
                         f"tracks at offset {offset:g} um are not symmetric about the row's middle")
    track_list = tuple(round(offset + index * pitch, 6) for index in range(count))
    for key in ("low", "high", "top"):
        if not any(abs(float(tracks[key]) - y) < EPSILON for y in track_list):
            raise InputError(path, line("tracks", key), f"track {key} = {tracks[key]} um is not on the grid")
    for key in ("pc_met1", "pc_met1_p"):
        if not any(abs(float(supply[key]) - y) < EPSILON for y in track_list):
            raise InputError(path, line("supply", key), f"{key} = {supply[key]} um is not a track")
    pad = float(bands["pad_track"])
    if not any(abs(pad - y) < EPSILON for y in track_list):
        raise InputError(path, line("bands", "pad_track"), f"pad track {pad:g} um is not a track")

    template = dict(
        path=str(path), name=data["name"], height=height, site=data["site"],
        site_width=float(data["site_width"]), pitch=pitch, offset=offset, tracks=track_list,
        low=float(tracks["low"]), high=float(tracks["high"]), top=float(tracks["top"]), pad=pad,
        rail_width=float(data["rails"]["width"]), shared=bool(lines["shared"]),
        nwell=float(lines["nwell"]), nsdm_top=float(lines["nsdm_top"]),
        psdm_bottom=float(lines["psdm_bottom"]), hvtp_bottom=float(lines["hvtp_bottom"]),
        edge_to_diffusion=float(bands["edge_to_diffusion"]),
        pad_to_side=float(bands.get("pad_to_side", 0.0)), grid=float(data["columns"]["grid"]),
        pc=float(supply["pc"]), vpwr_contact=float(supply["vpwr_contact"]), vpwr_rail=supply["vpwr_rail"],
        pc_met1=float(supply["pc_met1"]), pc_met1_p=float(supply["pc_met1_p"]),
        pmos_body=data["body"]["pmos"], body_tie=data["body"]["tie"],
        tap_spacing=float(data["tap"]["spacing"]),
        tap_nsdm=tuple(tuple(map(float, band)) for band in data["tap"]["nsdm"]),
        tap_psdm=tuple(tuple(map(float, band)) for band in data["tap"]["psdm"]),
    )
    budget = solve(dict(template, tracks_list=track_list), rules, path, text, bands.get("gap"), bands.get("p_bottom"))
    return Template(budget=budget, **template)


def _bands(value):
    """A list of [bottom, top] pairs of numbers with bottom below top."""
    if not isinstance(value, list) or not value:
        return False
    for band in value:
        if not (isinstance(band, list) and len(band) == 2 and
                all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in band) and
                band[0] < band[1]):
            return False
    return True


def _key_line(text, section, key):
    start = line_of(text, f"[{section}]") if section else 1
    return line_of(text, f"{key} ", max(start, 1)) or line_of(text, f"{key}=", max(start, 1)) or max(start, 1)


def solve(template, rules, path, text, gap=None, p_bottom_drawn=None):
    """Diffusion bands of a row from its pad track, lines and the rule table."""
    value, name = rules.value, rules.name
    licon = value("licon.size")
    pad = template["pad"]
    height = template["height"]

    def fail(key_section, key, fault):
        raise InputError(path, _key_line(text, key_section, key), fault)

    # place the diffusions around the pad row
    n_bottom = template["edge_to_diffusion"]
    n_limits = {
        name("licon.poly_space_diff"): pad - licon / 2 - value("licon.poly_space_diff"),
        name("implant.enclose_diff"): template["nsdm_top"] - value("implant.enclose_diff"),
    }
    n_top = round(min(n_limits.values()), 6)
    limits = {
        name("licon.poly_space_diff"): pad + licon / 2 + value("licon.poly_space_diff"),
        name("nwell.enclose_pdiff"): template["nwell"] + value("nwell.enclose_pdiff"),
        name("implant.enclose_diff"): template["psdm_bottom"] + value("implant.enclose_diff"),
        name("hvtp.enclose_pfet"): template["hvtp_bottom"] + value("hvtp.enclose_pfet"),
    }
    p_bottom = round(max(limits.values()), 6)
    binding = {"n_top": [rule for rule, limit in n_limits.items() if abs(limit - n_top) < EPSILON],
               "p_bottom": [rule for rule, limit in limits.items() if abs(limit - p_bottom) < EPSILON]}
    p_top = round(height - template["edge_to_diffusion"], 6)
    if p_bottom_drawn is not None:
        if p_bottom_drawn < p_bottom - EPSILON:
            fail("bands", "p_bottom", f"p diffusion at {p_bottom_drawn:g} um is below the {p_bottom:g} um that "
                                      f"{', '.join(binding['p_bottom'])} allow")
        p_bottom = round(float(p_bottom_drawn), 6)
        binding["p_bottom"] = ["template p_bottom"]

    # check each line against the bands and the pad row
    psdm_gap = round(template["psdm_bottom"] - (pad + licon / 2), 6)
    if psdm_gap < value("licon.psdm_space") - EPSILON:
        fail("lines", "psdm_bottom",
             f"band does not close: psdm {psdm_gap:g} um from the poly contacts, "
             f"{name('licon.psdm_space')} needs {value('licon.psdm_space'):g} um")
    if template["nwell"] - n_top < value("nwell.space_ndiff") - EPSILON:
        fail("lines", "nwell", f"band does not close: nwell {template['nwell'] - n_top:g} um from the n diffusion, "
                               f"{name('nwell.space_ndiff')} needs {value('nwell.space_ndiff'):g} um")
    if template["shared"]:
        keys = ("nwell", "nsdm_top", "psdm_bottom", "hvtp_bottom")
        if len({template[key] for key in keys}) != 1:
            fail("lines", "shared", "a shared line needs nwell, nsdm_top, psdm_bottom and hvtp_bottom equal")

    band = round(p_bottom - n_top, 6)
    if gap is not None and gap < band - EPSILON:
        fail("bands", "gap", f"band of {gap:g} um does not close: the rules need {band:g} um "
                             f"({', '.join(binding['p_bottom'])})")

    # check the widths that remain
    nmos_max = round(n_top - n_bottom, 6)
    pmos_max = round(p_top - p_bottom, 6)
    for kind, width in (("nMOS", nmos_max), ("pMOS", pmos_max)):
        if width < value("diff.width") - EPSILON:
            fail("bands", "pad_track", f"band does not close: {kind} width {width:g} um is below "
                                       f"{name('diff.width')}")

    # check the power clock run against the mirrored row's supply contacts
    li_half = value("li.width") / 2
    mirrored_pc = 2 * height - template["pc"] - li_half
    contact_top = template["vpwr_contact"] + value("mcon.size") / 2
    if template["vpwr_rail"]:
        if abs(template["vpwr_contact"] - height) > EPSILON:
            fail("supply", "vpwr_contact", "with an li1 VPWR rail the VPWR contacts sit on the rail's centre")
        contact_top = height + li_half
    if mirrored_pc - contact_top < value("li.spacing") - EPSILON:
        fail("supply", "vpwr_contact", f"VPWR contact li1 is {mirrored_pc - contact_top:g} um from the power "
                                       f"clock run of the row above, {name('li.spacing')} needs "
                                       f"{value('li.spacing'):g} um")
    mcon = value("mcon.size") / 2
    contact = template["vpwr_contact"]
    mirror_gap = 2 * (height - contact) - 2 * mcon
    if abs(contact - height) > EPSILON and mirror_gap < max(value("mcon.spacing"), value("li.spacing")) - EPSILON:
        fail("supply", "vpwr_contact", f"VPWR contact is {mirror_gap:g} um from its mirror in the row above, "
                                       f"{name('mcon.spacing')} needs {value('mcon.spacing'):g} um")
    rail_bottom = height - template["rail_width"] / 2
    tab_bottom = contact - mcon - value("met1.mcon_enclose")
    top_track = max(y for y in template["tracks_list"] if y < rail_bottom)
    wire_top = top_track + value("met1.width") / 2
    if tab_bottom < rail_bottom and tab_bottom - wire_top < value("met1.spacing") - EPSILON:
        fail("supply", "vpwr_contact", f"met1 tab of the VPWR contact is {tab_bottom - wire_top:g} um from a wire "
                                       f"on track {top_track:g} um, {name('met1.spacing')} needs "
                                       f"{value('met1.spacing'):g} um")

    # check the power clock's met1 line against the VGND rail
    line_bottom = template["pc_met1"] - mcon - value("met1.mcon_enclose")
    if line_bottom - template["rail_width"] / 2 < value("met1.spacing") - EPSILON:
        fail("supply", "pc_met1", f"met1 line of the power clock is {line_bottom - template['rail_width'] / 2:g} um "
                                  f"from the VGND rail, {name('met1.spacing')} needs {value('met1.spacing'):g} um")

    pad_top = template["pc_met1_p"] + mcon + value("met1.mcon_enclose")
    if rail_bottom - pad_top < value("met1.spacing") - EPSILON:
        fail("supply", "pc_met1_p", f"met1 pad of the power clock is {rail_bottom - pad_top:g} um from the VPWR "
                                    f"rail, {name('met1.spacing')} needs {value('met1.spacing'):g} um")

    return Budget(n_bottom=n_bottom, n_top=n_top, p_bottom=p_bottom, p_top=p_top, band=band,
                  nmos_max=nmos_max, pmos_max=pmos_max, binding=binding)
