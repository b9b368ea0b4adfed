# Shared fixtures

import shutil
import subprocess
from pathlib import Path

import pytest

from umtuck import rules as rule_table
from umtuck import template as row_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def rules():
    return rule_table.load(ROOT / "rules" / "sky130.toml")


@pytest.fixture(scope="session")
def row238(rules):
    return row_template.load(ROOT / "templates" / "row238.toml", rules)


@pytest.fixture(scope="session")
def row272(rules):
    return row_template.load(ROOT / "templates" / "row272.toml", rules)


@pytest.fixture
def edited(tmp_path):
    """Copy a project file into tmp_path with text replaced."""
    def edit(relative, *replacements, name=None):
        text = (ROOT / relative).read_text()
        for old, new in replacements:
            assert old in text, f"{old!r} not in {relative}"
            text = text.replace(old, new)
        target = tmp_path / (name or Path(relative).name)
        target.write_text(text)
        return target
    return edit


@pytest.fixture
def cell_copy(tmp_path):
    """Copy a cell's source folder into tmp_path/cells."""
    def copy(name):
        target = tmp_path / "cells" / name
        shutil.copytree(ROOT / "cells" / name, target)
        return target
    return copy



def run_iverilog(sources, bench, folder, *defines):
    """Compile with iverilog -g2012 and run vvp; a missing tool or a failed compile fails the test."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (folder / "bench.v").write_text(bench)
    image = folder / "bench.vvp"
    command = ["iverilog", "-g2012", *defines, "-o", str(image), str(folder / "bench.v"), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "DONE" in run.stdout, "the bench did not reach its end"
    return run.stdout


@pytest.fixture
def simulate():
    """Run a Verilog bench on its sources with iverilog."""
    return run_iverilog
