# Sizing study

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from umtuck import build, rules as rule_table, source, template as row_template
from umtuck.electrical import cycle_energy, data_change, input_load, logic, ngspice
from umtuck.errors import InputError, line_of, read_toml

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "sizing_study.toml"
CELLS = ("umt_pfal_buf_1", "umt_pfal_and2_1", "umt_pfal_mux2_1")
CLASSES = ("tree", "latch", "pull")

# classes that a cell lacks by design: an ECRL latch is its two pull-ups alone
WITHOUT = {"umt_ecrl_buf_1": ("latch",)}

ROWS = ("row238", "row272")
CORNERS = ("tt", "ss")
PHASE_NS = cycle_energy.PHASE_NS
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$")
KEYS = {"name", "about", "body"} | set(CLASSES)

# least W and L of the kit's nfet_01v8 and pfet_01v8_hvt as this library draws them, in um
LEAST = (0.42, 0.15)


class StudyError(ValueError):
    pass


class Variant(NamedTuple):
    name: str
    about: str
    sizes: dict
    body: str = data_change.BODY


def load(path=STUDY):
    """The variants of a study file, each with a [W, L] for every device class."""
    path = Path(path)
    text, data = read_toml(path, "study")
    entries = data.get("variant")
    if not isinstance(entries, list) or not entries:
        raise InputError(path, 1, "the study has no [[variant]]")
    variants, names = [], set()
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        line = line_of(text, f'name = "{name}"') or 1
        if not isinstance(name, str) or not name:
            raise InputError(path, line, "a variant has no name")
        if name in names:
            raise InputError(path, line, f"variant {name} is given twice")
        names.add(name)
        unknown = sorted(set(entry) - KEYS)
        if unknown:
            raise InputError(path, line, f"variant {name} has unknown key {unknown[0]}")
        sizes = {}
        for kind in CLASSES:
            value = entry.get(kind)
            good = isinstance(value, list) and len(value) == 2 and all(
                isinstance(number, (int, float)) and not isinstance(number, bool) and number > 0 for number in value)
            if not good:
                raise InputError(path, line, f"variant {name} needs {kind} = [W, L] in um, both positive")
            for number, least, what in zip(value, LEAST, "WL"):
                if abs(number / source.SIZE_GRID - round(number / source.SIZE_GRID)) > 1e-6:
                    raise InputError(path, line, f"variant {name}: {kind} {what} {number:g} um is off the "
                                                 f"{source.SIZE_GRID:g} um grid")
                if number < least - 1e-9:
                    raise InputError(path, line, f"variant {name}: {kind} {what} {number:g} um is below the "
                                                 f"least {least:g} um")
            sizes[kind] = (float(value[0]), float(value[1]))
        body = entry.get("body", data_change.BODY)
        if body not in data_change.BODIES:
            raise InputError(path, line, f"variant {name} has body {body!r}, not one of "
                                         f"{', '.join(data_change.BODIES)}")
        variants.append(Variant(name, str(entry.get("about", "")), sizes, body))
    return variants


def device_class(model, gate, drain, source_net):
    """tree, latch, pull or recovery for a device of a dual-rail cell; a recovery device's gate is one of its
    own terminals, in either order."""
    if "pfet" in model:
        return "pull"
    if gate in (logic.OUTPUT, logic.TWIN):
        return "recovery" if gate in (drain, source_net) else "latch"
    return "tree"


def resize(text, variant, path="subcircuit", without=()):
    """A source subcircuit with every device but the recovery devices set to its class's size in the variant;
    every class but those the cell lacks by design must be found."""
    lines, found = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1].upper() in ("X", "M"):
            match = DEVICE.match(line)
            if not match:
                raise StudyError(f"{path}:{number}: device line not read: {line.strip()}")
            name, drain, gate, source_net, body, model = match.groups()[:6]
            kind = device_class(model, gate, drain, source_net)
            found.add(kind)

            # keep the recovery devices as drawn, since no variant sizes them
            if kind != "recovery":
                width, length = variant.sizes[kind]
                line = f"{name} {drain} {gate} {source_net} {body} {model} w={width:g} l={length:g}"
        lines.append(line)
    missing = [kind for kind in CLASSES if kind not in found and kind not in without]
    if missing:
        raise StudyError(f"{path}: no {' or '.join(missing)} device to size")
    return "\n".join(lines) + "\n"


def write_variant(cell, variant, root, project=ROOT):
    """A project root of its own for one variant: every cell's sources and the sign-off files, with this
    cell's subcircuit resized."""
    if root.exists():
        shutil.rmtree(root)
    for folder in ("cells", "signoff"):
        shutil.copytree(project / folder, root / folder)
    spice = root / "cells" / cell / f"{cell}.spice"
    spice.write_text(resize(spice.read_text(), variant, spice, WITHOUT.get(cell, ())))
    return spice


def draw(cell, root, project=ROOT):
    """Sites of the cell in each row, or the generator's refusal."""
    rules = rule_table.load(project / "rules" / "sky130.toml")
    found = {}
    for name in ROWS:
        row = row_template.load(project / "templates" / f"{name}.toml", rules)
        try:
            drawn, placement, _ = build.build_cell(cell, row, rules, root / "build", root=root)
        except InputError as error:
            found[name] = f"refused: {error.fault}"
            continue
        found[name] = placement.sites if placement else drawn.sites
    return found


def extract(cell, root):
    """The cell's row238 netlist, written by the sign-off's own extraction in the variant's root."""
    result = subprocess.run(["signoff", "extract", "signoff/umtuck.toml", cell], cwd=root, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise StudyError(f"signoff extract of {cell} in {root} failed: {' / '.join(tail)}")
    return netlist


def rail_means(cases):
    """Each input rail's mean pin capacitance in F, from the input-load cases."""
    means = {}
    for rail, entries in cases.items():
        if not entries:
            raise StudyError(f"input {rail} has no load")
        means[rail] = sum(entry[1] for entry in entries) / len(entries)
        means[f"{rail}_N"] = sum(entry[2] for entry in entries) / len(entries)
    return means


def residual_at(per_ramp, ramp_ns=PHASE_NS):
    """The residual left at one ramp of the data-change run."""
    for ramp in per_ramp:
        if ramp.ramp_ns == ramp_ns:
            return ramp.residual_v
    raise StudyError(f"the data-change run has no {ramp_ns:g} ns ramp")


def measure(cell, netlist, variant, folder, junctions=True):
    """Every figure of one variant of one cell on one netlist; the body current only where the netlist gives the
    drains their junctions."""
    found = {}
    headers = {name: ngspice.header(corner) for name, corner in ngspice.corners().items() if name in CORNERS}

    # find the shortest working ramp and the residual at each corner
    for corner in CORNERS:
        try:
            figure, per_ramp = data_change.shortest_ramp(cell, netlist, headers[corner], folder / f"ramp_{corner}",
                                                         body=variant.body)
        except data_change.NoFigure as error:
            figure, per_ramp = None, error.per_ramp
        found[f"ramp_{corner}"] = figure
        found[f"residual_{corner}"] = residual_at(per_ramp)

    # take the energy of repeated and flipped values at tt
    cycles, body = cycle_energy.measure(cell, netlist, headers["tt"], folder / "energy_tt", phase_ns=PHASE_NS,
                                        body=variant.body)
    found.update({f"energy_{kind}": value for kind, value in cycle_energy.split(cycles).items()})

    # read the body current at each corner, at the block's phase and at the cell's own shortest ramp
    if body is not None and junctions:
        runs = {("tt", ""): body}
        for corner in CORNERS:
            for tag, phase in (("", PHASE_NS), ("_fast", found[f"ramp_{corner}"] or PHASE_NS)):
                if (corner, tag) not in runs:
                    runs[corner, tag] = cycle_energy.measure(cell, netlist, headers[corner],
                                                             folder / f"body_{corner}{tag}", phase_ns=phase,
                                                             body=variant.body)[1]
                found[f"body_peak_{corner}{tag}"] = runs[corner, tag].peak_a
                found[f"body_mean_{corner}{tag}"] = runs[corner, tag].mean_a

    # read each input rail's pin capacitance
    cases = input_load.measure(cell, netlist, ngspice.corners()["tt"], folder / "pins", body=variant.body)
    found["pins"] = rail_means(cases)
    return found


def study(cell, variant, folder, project=ROOT):
    """One cell in one variant: drawn in both rows, then measured on its subcircuit and, where drawn, on its
    extracted row238 netlist."""
    root = folder / "root"
    spice = write_variant(cell, variant, root, project)
    record = {"cell": cell, "variant": variant.name, "sites": draw(cell, root, project)}
    logic_cell = logic.load(root / "cells" / cell)
    print(f"sizing: {cell} {variant.name}: drawn {record['sites']}", flush=True)
    record["schematic"] = measure(logic_cell, spice, variant, folder / "schematic", junctions=False)
    if all(isinstance(sites, int) for sites in record["sites"].values()):
        netlist = extract(cell, root)
        record["extracted"] = measure(logic_cell, netlist, variant, folder / "extracted")
    print(f"sizing: {cell} {variant.name}: done", flush=True)
    return record


def fast_label(ramp_ns):
    return f" ({ramp_ns:g} ns)" if ramp_ns else f" (no figure, so at {PHASE_NS:g} ns)"


def figure(value, scale=1.0, digits=1, none="fails"):
    return none if value is None else f"{value * scale:.{digits}f}"


def table(records, variants, run):
    """The study's tables in reStructuredText."""
    about = {variant.name: variant for variant in variants}
    lines = [f".. Generated by umtuck.study.sizing ({run}); do not edit.", "",
             ".. list-table:: Shortest working ramp (ns), residual at a 25 ns ramp (V), energy per cycle at a "
             "25 ns phase with 20 fF, tt (fJ), and row238 sites",
             "   :header-rows: 1", "",
             "   * - cell", "     - variant", "     - netlist", "     - ramp tt", "     - ramp ss",
             "     - residual tt, ss", "     - repeated, flipped", "     - sites"]
    for record in records:
        variant = about[record["variant"]]
        for kind in ("schematic", "extracted"):
            if kind not in record:
                continue
            found = record[kind]
            sites = record["sites"]["row238"]
            lines += [f"   * - {record['cell']}", f"     - {variant.name}", f"     - {kind}",
                      f"     - {figure(found['ramp_tt'], digits=0)}", f"     - {figure(found['ramp_ss'], digits=0)}",
                      f"     - {found['residual_tt']:.3f}, {found['residual_ss']:.3f}",
                      f"     - {found['energy_repeated'] * 1e15:.1f}, {found['energy_flipped'] * 1e15:.1f}",
                      f"     - {sites if isinstance(sites, int) else 'not drawn'}"]

    # pin capacitance of each input rail
    lines += ["", ".. list-table:: Pin capacitance of each input rail at tt, mean over the vectors (fF)",
              "   :header-rows: 1", "", "   * - cell", "     - variant", "     - netlist", "     - rails"]
    for record in records:
        for kind in ("schematic", "extracted"):
            pins = record.get(kind, {}).get("pins")
            if pins:
                text = ", ".join(f"{rail} {value * 1e15:.3f}" for rail, value in pins.items())
                lines += [f"   * - {record['cell']}", f"     - {record['variant']}", f"     - {kind}",
                          f"     - {text}"]

    # body current with the bodies on PC, where the netlist has the drains' junctions
    bodies = [record for record in records if "body_peak_tt" in record.get("extracted", {})]
    if bodies:
        lines += ["", ".. list-table:: Current out of the pull-up bodies on PC in the extracted cells with 20 fF: "
                      "peak while PC is low (uA) and mean over the judged cycles (nA), at a 25 ns phase and at a phase "
                      "of the cell's own shortest ramp",
                  "   :header-rows: 1", "", "   * - cell", "     - variant", "     - corner", "     - at 25 ns",
                  "     - at its shortest ramp"]
    for record in bodies:
        found = record["extracted"]
        for corner in CORNERS:
            lines += [f"   * - {record['cell']}", f"     - {record['variant']}", f"     - {corner}"]
            lines += [f"     - {found[f'body_peak_{corner}{tag}'] * 1e6:.3f}, "
                      f"{found[f'body_mean_{corner}{tag}'] * 1e9:.1f}{where}"
                      for tag, where in (("", ""), ("_fast", fast_label(found[f"ramp_{corner}"])))]

    # generator refusals
    refusals = [(record["cell"], record["variant"], row, sites) for record in records
                for row, sites in record["sites"].items() if not isinstance(sites, int)]
    if refusals:
        lines += ["", "Variants that the generator refuses:", ""]
        lines += [f"- {cell} {variant} in {row}: {text.removeprefix('refused: ')}"
                  for cell, variant, row, text in refusals]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest working ramp, residual, energy, pin capacitance and "
                                                 "sites of each dual-rail cell in each sizing variant.")
    parser.add_argument("--study", default=str(STUDY), help="study file of variants")
    parser.add_argument("--out", default="build/sizing", help="run folder")
    parser.add_argument("--report", help="reStructuredText file for the tables")
    parser.add_argument("--run", default="a run outside CI", help="words that name the run in the report")
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--variant", action="append", help="a variant to run (default: all)")
    parser.add_argument("--cell", action="append", help=f"a cell to run (default: {' '.join(CELLS)})")
    args = parser.parse_args(argv)

    # read the variants
    try:
        variants = load(args.study)
    except InputError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    chosen = [variant for variant in variants if not args.variant or variant.name in args.variant]
    unknown = sorted(set(args.variant or ()) - {variant.name for variant in variants})
    if unknown or not chosen:
        print(f"sizing: error: no variant {', '.join(unknown) or 'chosen'}", file=sys.stderr)
        return 2

    # run every cell in every variant, a worker each
    out = Path(args.out).resolve()
    jobs = [lambda cell=cell, variant=variant: study(cell, variant, out / cell / variant.name)
            for cell in args.cell or CELLS for variant in chosen]
    print(f"sizing: {len(jobs)} points on {args.threads} threads in {out}", flush=True)
    try:
        records = ngspice.in_parallel(jobs, args.threads)
    except (StudyError, InputError, data_change.DataChangeError, cycle_energy.EnergyError,
            input_load.InputLoadError, ngspice.NgspiceError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    (out / "study.json").write_text(json.dumps(records, indent=1))
    text = table(records, chosen, args.run)
    if args.report:
        Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
