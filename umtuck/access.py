# Via access to li1 pins

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from umtuck import rules as rule_table
from umtuck import template as row_template
from umtuck.errors import InputError

GRID = 0.005
EPSILON = 1e-6

# L1M1_PR and L1M1_PR_R of the kit's technology LEF, as half sizes of the
# met1 landing, and the half size of the mcon cut
LANDINGS = ((0.145, 0.115), (0.115, 0.145))
CUT = 0.085


class AccessError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def read_lef(path):
    """Pin and obstruction rectangles of the one macro in a cell LEF, by layer."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: LEF is missing")
    macro, shapes, layer, section = None, None, None, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        head = words[0]
        if head == "MACRO":
            if macro is not None:
                raise AccessError(f"{path}:{number}: more than one MACRO")
            macro = Macro(name=words[1])
        elif head == "PIN" and macro is not None:
            shapes, section = macro.pins.setdefault(words[1], {}), words[1]
        elif head == "OBS" and macro is not None:
            shapes, section = macro.obstructions, "OBS"
        elif head == "LAYER" and shapes is not None:
            layer = words[1]
        elif head == "RECT" and shapes is not None:
            try:
                x0, y0, x1, y1 = (float(word) for word in words[1:5])
            except ValueError:
                raise AccessError(f"{path}:{number}: unreadable RECT: {raw.strip()}") from None
            if layer is None or words[5:6] != [";"]:
                raise AccessError(f"{path}:{number}: RECT outside a layer or not closed: {raw.strip()}")
            shapes.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif head in ("POLYGON", "VIA"):
            raise AccessError(f"{path}:{number}: {head} shapes are not read here: {raw.strip()}")
        elif head == "END" and words[1:] == ([] if section == "OBS" else [section]):
            shapes, layer, section = None, None, None
    if macro is None:
        raise AccessError(f"{path}: no MACRO")
    return macro


def _inside(box, rects):
    """Whether a box lies within the union of rectangles."""
    left = [box]
    for rect in rects:
        pieces = []
        for x0, y0, x1, y1 in left:
            if rect[0] >= x1 - EPSILON or rect[2] <= x0 + EPSILON or rect[1] >= y1 - EPSILON or \
                    rect[3] <= y0 + EPSILON:
                pieces.append((x0, y0, x1, y1))
                continue
            if rect[0] > x0 + EPSILON:
                pieces.append((x0, y0, rect[0], y1))
            if rect[2] < x1 - EPSILON:
                pieces.append((rect[2], y0, x1, y1))
            middle = (max(x0, rect[0]), min(x1, rect[2]))
            if rect[1] > y0 + EPSILON:
                pieces.append((middle[0], y0, middle[1], rect[1]))
            if rect[3] < y1 - EPSILON:
                pieces.append((middle[0], rect[3], middle[1], y1))
        left = pieces
        if not left:
            return True
    return not left


def _clear(box, rects, space):
    """Whether a box keeps a spacing from every rectangle."""
    x0, y0, x1, y1 = box
    return not any(x0 - space < r[2] - EPSILON and r[0] < x1 + space - EPSILON and
                   y0 - space < r[3] - EPSILON and r[1] < y1 + space - EPSILON for r in rects)


def access_points(macro, pin, tracks, space):
    """Points on met1 tracks where an mcon lands on the pin's li1 and its met1 keeps clear of other met1."""
    li1 = macro.pins[pin].get("li1", [])
    others = [rect for name, shapes in macro.pins.items() if name != pin for rect in shapes.get("met1", [])]
    others += macro.obstructions.get("met1", [])
    points = []
    for y in tracks:
        for rect in li1:
            if rect[1] > y - CUT + EPSILON or rect[3] < y + CUT - EPSILON:
                continue
            x = round(rect[0] + CUT, 3)
            while x <= rect[2] - CUT + EPSILON:
                cut = (x - CUT, y - CUT, x + CUT, y + CUT)
                if _inside(cut, li1) and any(_clear((x - dx, y - dy, x + dx, y + dy), others, space)
                                             for dx, dy in LANDINGS):
                    points.append((x, y))
                x = round(x + GRID, 3)
    return sorted(set(points))


def check(lef, template, space):
    """Rows of (pin, access points) for every li1 signal pin of a cell LEF."""
    macro = read_lef(lef)
    rows = []
    for pin, shapes in sorted(macro.pins.items()):
        if "li1" not in shapes or "met1" in shapes:
            continue
        rows.append((pin, access_points(macro, pin, template.tracks, space)))
    return macro.name, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find via access points on the li1 pins of cell LEFs.")
    parser.add_argument("--template", required=True)
    parser.add_argument("--rules", default="rules/sky130.toml")
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load(args.rules)
        template = row_template.load(args.template, rules)
    except (InputError, rule_table.RuleError) as error:
        print(f"access: error: {error}", file=sys.stderr)
        return 2
    failed = False
    for lef in args.lefs:
        try:
            name, rows = check(lef, template, rules.value("met1.spacing"))
        except AccessError as error:
            print(f"access: error: {error}", file=sys.stderr)
            return 2
        for pin, points in rows:
            tracks = sorted({y for _, y in points})
            verdict = "ok" if points else "NO ACCESS"
            failed |= not points
            print(f"{name:<18} {pin:<6} {len(points):>4} points on tracks {tracks}  {verdict}")
    print("access: FAIL" if failed else "access: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
