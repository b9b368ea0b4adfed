# Area of each cell in the dense row against its source

import argparse
import re
import sys
from pathlib import Path

import gdstk

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$")
MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
BOUNDARY = (235, 4)


class AreaError(ValueError):
    pass


def lef_size(path):
    """Width and height of the one macro in a cell LEF."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: LEF is missing")
    macros, size = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if MACRO.match(line):
            macros.append(MACRO.match(line).group(1))
        elif line.strip().startswith("SIZE"):
            match = SIZE.match(line)
            if not match:
                raise AreaError(f"{path}:{number}: unreadable SIZE line: {line.strip()}")
            size = (float(match.group(1)), float(match.group(2)))
    if len(macros) != 1 or size is None:
        raise AreaError(f"{path}: expected one MACRO with a SIZE, found {len(macros)} macros")
    return macros[0], size


def gds_size(path, cell):
    """Width and height of the one boundary of a cell in its GDS."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: GDS is missing")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise AreaError(f"{path}: unreadable GDS: {error}") from None
    cells = [item for item in library.cells if item.name == cell]
    if not cells:
        raise AreaError(f"{path}: no cell {cell}")
    layer, datatype = BOUNDARY
    boundaries = cells[0].get_polygons(layer=layer, datatype=datatype)
    if len(boundaries) != 1:
        raise AreaError(f"{path}: expected one boundary ({layer}/{datatype}) in {cell}, found {len(boundaries)}")
    (left, bottom), (right, top) = boundaries[0].bounding_box()
    return round(right - left, 6), round(top - bottom, 6)


def listed_misses(pending):
    """Cells whose larger dense area stands in the pending list as area:CELL."""
    misses = set()
    if pending and Path(pending).is_file():
        for line in Path(pending).read_text().splitlines():
            key = line.split("#")[0].split()
            if key and key[0].startswith("area:"):
                misses.add(key[0][len("area:"):])
    return misses


def compare(dense, source, cells, site_width, pending=None, grid=None):
    """Rows of (cell, source sites, grid sites, dense sites, source area, grid area, dense area, verdict).

    The grid figures are those of the source row drawn on the manufacturing
    grid, read from GDS in the folder grid, and None without one."""
    misses = listed_misses(pending)
    rows, failed = [], False
    for cell in cells:
        _, (dense_width, dense_height) = lef_size(Path(dense) / f"{cell}.lef")
        _, (source_width, source_height) = lef_size(Path(source) / f"{cell}.lef")
        dense_area = round(dense_width * dense_height, 6)
        source_area = round(source_width * source_height, 6)

        # read the source cell drawn on the manufacturing grid
        grid_sites = grid_area = None
        if grid is not None:
            path = Path(grid) / f"{cell}.gds"
            grid_width, grid_height = gds_size(path, cell)
            if abs(grid_height - source_height) > 1e-6:
                raise AreaError(f"{path}: boundary is {grid_height:g} um high, the source LEF "
                                f"{source_height:g} um")
            grid_sites = round(grid_width / site_width)
            grid_area = round(grid_width * grid_height, 6)

        larger = dense_area > source_area + 1e-9
        if larger and cell in misses:
            verdict = "larger, listed"
        elif larger:
            verdict, failed = "LARGER", True
        elif cell in misses:
            verdict, failed = "listed but no longer larger", True
        else:
            verdict = "ok"
        rows.append((cell, round(source_width / site_width), grid_sites, round(dense_width / site_width),
                     source_area, grid_area, dense_area, verdict))
    return rows, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each cell's area in the dense row with its source row.")
    parser.add_argument("--dense", required=True, help="folder of the dense row's LEFs")
    parser.add_argument("--source", required=True, help="folder of the source row's LEFs")
    parser.add_argument("--grid", help="folder of the source row's GDS drawn on the manufacturing grid")
    parser.add_argument("--site-width", type=float, default=0.46)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows, failed = compare(args.dense, args.source, args.cells, args.site_width, args.pending, args.grid)
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 2

    # print sites and areas, source first
    print(f"source {args.source}, grid {args.grid or '(not given)'}, dense {args.dense}")
    print(f"{'':<18} {'sites':^20}  {'area um2':^26}".rstrip())
    print(f"{'cell':<18} {'source':>6} {'grid':>6} {'dense':>6}  {'source':>8} {'grid':>8} {'dense':>8}  verdict")
    for cell, source_sites, grid_sites, sites, source_area, grid_area, area, verdict in rows:
        grid_sites = "-" if grid_sites is None else grid_sites
        grid_area = "-" if grid_area is None else f"{grid_area:.4f}"
        print(f"{cell:<18} {source_sites:>6} {grid_sites:>6} {sites:>6}  "
              f"{source_area:>8.4f} {grid_area:>8} {area:>8.4f}  {verdict}")
    print("area: FAIL" if failed else "area: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
