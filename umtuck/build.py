# Library build

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from umtuck import rules as rule_table
from umtuck import source, template as row_template
from umtuck.draw import write
from umtuck.errors import InputError

CELLS = ("umt_pfal_buf_1", "umt_pfal_and2_1", "umt_pfal_mux2_1", "umt_pfal_xor2_1", "umt_pfal_ao21_1", "umt_2n2n2p_buf_1",
         "umt_ecrl_buf_1", "umt_inv_1", "umt_buf_2", "umt_tie_1", "umt_tap_1", "umt_fill_1")
MANUFACTURING_GRID = 0.005


def column_grid(value):
    """A column grid that is a positive whole multiple of the manufacturing grid, else ValueError."""
    steps = round(value / MANUFACTURING_GRID) if math.isfinite(value) else 0
    if steps < 1 or abs(steps * MANUFACTURING_GRID - value) > 1e-9:
        raise ValueError(f"column grid {value:g} um is not a positive whole multiple of "
                         f"the {MANUFACTURING_GRID:g} um manufacturing grid")
    return round(steps * MANUFACTURING_GRID, 6)


def build_cell(name, row, rules, out, root=Path(".")):
    """Draw one cell of one row into out/ROW/gds; nothing is written on a fault."""
    spice = root / "cells" / name / f"{name}.spice"
    place = root / "cells" / name / f"{name}.place.toml"
    cell = source.load(spice, place, row)
    target = out / row.name / "gds" / f"{name}.gds"
    placement = write(cell, row, rules, target)
    return cell, placement, target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw umtuck cells into a row template.")
    parser.add_argument("--row", action="append", required=True, help="template name, e.g. row238")
    parser.add_argument("--out", default="build")
    parser.add_argument("--rules", default="rules/sky130.toml")
    parser.add_argument("--grid", type=float, help="column grid in um in place of the template's, e.g. 0.005")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    # check the column grid
    grid = None
    if args.grid is not None:
        try:
            grid = column_grid(args.grid)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    failed = 0
    try:
        rules = rule_table.load(args.rules)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in args.row:
        try:
            row = row_template.load(Path("templates") / f"{name}.toml", rules)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        where = name
        if grid is not None:
            row = dataclasses.replace(row, grid=grid)
            where = f"{name} on the {grid:g} um grid"
        for cell_name in args.cells:
            try:
                cell, placement, target = build_cell(cell_name, row, rules, Path(args.out))
            except (InputError, ValueError) as error:
                print(f"error: {cell_name} in {where}: {error}", file=sys.stderr)
                failed += 1
                continue
            sites = placement.sites if placement else cell.sites
            print(f"drew {cell_name} in {where}: {sites} sites -> {target}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
