# Dense area against the source

import re

import gdstk
import pytest

from umtuck import area, build


def lef(folder, cell, width, height, size_line=None):
    folder.mkdir(parents=True, exist_ok=True)
    size = size_line or f"  SIZE {width:.3f} BY {height:.3f} ;"
    (folder / f"{cell}.lef").write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\n{size}\nEND {cell}\n")


def test_equal_sites_pass(tmp_path):
    lef(tmp_path / "dense", "cell", 1.38, 2.38)
    lef(tmp_path / "source", "cell", 1.38, 2.72)
    rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46)
    assert not failed and rows[0][-1] == "ok"


def test_just_past_the_source_area_fails(tmp_path):
    # 8 sites of 2.38 against 7 sites of 2.72: 8.7584 against 8.7584 passes, 9 sites fail
    lef(tmp_path / "dense", "even", 3.68, 2.38)
    lef(tmp_path / "source", "even", 3.22, 2.72)
    lef(tmp_path / "dense", "over", 4.14, 2.38)
    lef(tmp_path / "source", "over", 3.22, 2.72)
    rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", ["even", "over"], 0.46)
    print(rows)
    assert failed
    assert [row[-1] for row in rows] == ["ok", "LARGER"]


def test_either_cell_order_finds_the_larger(tmp_path):
    lef(tmp_path / "dense", "small", 1.38, 2.38)
    lef(tmp_path / "source", "small", 1.38, 2.72)
    lef(tmp_path / "dense", "large", 4.60, 2.38)
    lef(tmp_path / "source", "large", 3.68, 2.72)
    for order in (["small", "large"], ["large", "small"]):
        rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", order, 0.46)
        assert failed and {row[0]: row[-1] for row in rows}["large"] == "LARGER"


def test_listed_miss_is_reported_not_failed(tmp_path):
    lef(tmp_path / "dense", "large", 4.60, 2.38)
    lef(tmp_path / "source", "large", 3.68, 2.72)
    pending = tmp_path / "pending"
    pending.write_text("area:large   one signal track is lost\n")
    rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", ["large"], 0.46, pending)
    assert not failed and rows[0][-1] == "larger, listed"

    # a listed cell that fits again must leave the list
    lef(tmp_path / "dense", "large", 3.68, 2.38)
    rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", ["large"], 0.46, pending)
    assert failed


def test_missing_and_garbled_lef_fail(tmp_path):
    lef(tmp_path / "dense", "cell", 1.38, 2.38, size_line="  SIZE 1.38 BY ;")
    lef(tmp_path / "source", "cell", 1.38, 2.72)
    with pytest.raises(area.AreaError, match="unreadable SIZE"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46)
    with pytest.raises(area.AreaError, match="missing"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["none"], 0.46)
    assert area.main(["--dense", str(tmp_path / "dense"), "--source", str(tmp_path / "source"), "none"]) == 2


def gds(folder, cell, boundaries=((1.38, 2.72),), layer=(235, 4)):
    folder.mkdir(parents=True, exist_ok=True)
    drawn = gdstk.Cell(cell)
    for width, height in boundaries:
        drawn.add(gdstk.rectangle((0, 0), (width, height), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawn)
    library.write_gds(folder / f"{cell}.gds")


def three_rows(folder, cell, source, grid, dense):
    lef(folder / "source", cell, source * 0.46, 2.72)
    gds(folder / "grid", cell, [(grid * 0.46, 2.72)])
    lef(folder / "dense", cell, dense * 0.46, 2.38)


def arguments(folder, *cells):
    return ["--dense", str(folder / "dense"), "--source", str(folder / "source"), "--grid", str(folder / "grid"),
            "--pending", str(folder / "pending"), *cells]


def test_three_site_counts_print_in_their_columns(tmp_path, capsys):
    three_rows(tmp_path, "umt_cell", 9, 7, 5)
    assert area.main(arguments(tmp_path, "umt_cell")) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    header = next(line for line in lines if line.startswith("cell "))
    row = next(line for line in lines if line.startswith("umt_cell "))

    # read each figure under the heading it ends with
    headings = [(match.group(), match.end()) for match in re.finditer(r"\S+", header)]
    figures = {match.end(): match.group() for match in re.finditer(r"\S+", row)}
    read = [(name, figures.get(end)) for name, end in headings[1:7]]
    assert read == [("source", "9"), ("grid", "7"), ("dense", "5"),
                    ("source", "11.2608"), ("grid", "8.7584"), ("dense", "5.4740")]


def test_grid_values_stay_with_their_cells_in_either_order(tmp_path):
    three_rows(tmp_path, "small", 4, 3, 3)
    three_rows(tmp_path, "large", 20, 16, 16)
    for order in (["small", "large"], ["large", "small"]):
        print(f"order {order}")
        rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", order, 0.46, grid=tmp_path / "grid")
        assert not failed and [row[0] for row in rows] == order
        assert {row[0]: row[1:7] for row in rows} == {
            "small": (4, 3, 3, 5.0048, 3.7536, 3.2844),
            "large": (20, 16, 16, 25.024, 20.0192, 17.5168),
        }


def test_missing_grid_gds_fails(tmp_path, capsys):
    three_rows(tmp_path, "cell", 4, 3, 3)
    (tmp_path / "grid" / "cell.gds").unlink()
    assert area.main(arguments(tmp_path, "cell")) == 2
    error = capsys.readouterr().err
    print(f"grid GDS removed: {error}")
    assert str(tmp_path / "grid" / "cell.gds") in error


@pytest.mark.parametrize("boundaries, found", [((), 0), (((1.38, 2.72), (1.84, 2.72)), 2)])
def test_grid_gds_without_one_boundary_fails(tmp_path, boundaries, found):
    three_rows(tmp_path, "cell", 4, 3, 3)
    gds(tmp_path / "grid", "cell", boundaries)
    print(f"grid GDS with {found} boundaries")
    with pytest.raises(area.AreaError, match=f"cell.gds: expected one boundary .* found {found}"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")


def test_boundary_on_another_layer_is_not_counted(tmp_path):
    three_rows(tmp_path, "cell", 4, 3, 3)
    gds(tmp_path / "grid", "cell", layer=(235, 0))
    print("grid GDS with its box on 235/0")
    with pytest.raises(area.AreaError, match="found 0"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")


def test_garbled_grid_gds_and_foreign_cell_fail(tmp_path):
    three_rows(tmp_path, "cell", 4, 3, 3)
    (tmp_path / "grid" / "cell.gds").write_bytes(b"not a stream file\n")
    print("garbled grid GDS")
    with pytest.raises(area.AreaError, match="cell.gds: unreadable GDS"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")

    # a GDS that holds some other cell
    gds(tmp_path / "grid", "other")
    (tmp_path / "grid" / "other.gds").rename(tmp_path / "grid" / "cell.gds")
    print("grid GDS of another cell")
    with pytest.raises(area.AreaError, match="cell.gds: no cell cell"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")


def test_grid_boundary_height_must_match_the_source(tmp_path):
    three_rows(tmp_path, "cell", 4, 3, 3)
    gds(tmp_path / "grid", "cell", [(1.38, 2.725)])
    print("grid boundary 0.005 um taller than the source")
    with pytest.raises(area.AreaError, match="2.725 um high"):
        area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")


def test_verdict_ignores_the_grid(tmp_path):
    three_rows(tmp_path, "cell", 4, 3, 5)
    rows, failed = area.compare(tmp_path / "dense", tmp_path / "source", ["cell"], 0.46, grid=tmp_path / "grid")
    print(rows)
    assert failed and rows[0][-1] == "LARGER"


@pytest.mark.parametrize("grid, status", [("0.005", 0), ("0.01", 0), ("0.0075", 2), ("0.0025", 2), ("0", 2),
                                          ("-0.005", 2), ("nan", 2)])
def test_build_grid_must_be_a_whole_multiple_of_the_manufacturing_grid(root, tmp_path, monkeypatch, capsys,
                                                                       grid, status):
    monkeypatch.chdir(root)
    out = tmp_path / "grid"
    assert build.main(["--row", "row272", "--grid", grid, "--out", str(out), "umt_inv_1"]) == status
    printed = capsys.readouterr()
    print(f"umt_inv_1 in row272 on a {grid} um grid, exit {status}: {printed.out}{printed.err}")
    if status:
        assert "not a positive whole multiple of the 0.005 um manufacturing grid" in printed.err
        assert not out.exists()
    else:
        assert f"on the {float(grid):g} um grid" in printed.out
        width, height = area.gds_size(out / "row272" / "gds" / "umt_inv_1.gds", "umt_inv_1")
        assert height == 2.72 and width > 0
