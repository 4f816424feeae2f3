import os
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wide_spacing.py"
# the check runs in the tools' own python, which has the klayout module, as make spacing runs it
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}
CASES = tomllib.loads((ROOT / "tests" / "cases" / "wide_spacing.toml").read_text())["case"]


def write(path, metal, shapes):
    cell = gdstk.Cell("pair")
    for x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[metal]))
    library = gdstk.Library("pair", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def run(*paths):
    return subprocess.run([KIT_PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_each_case_breaks_its_rules(case, tmp_path):
    gds = tmp_path / "pair.gds"
    write(gds, case["metal"], case["shapes"])
    done = run(gds)
    assert done.returncode == (1 if case["breaks"] else 0), done.stdout + done.stderr
    found = [line.split(": ")[1] for line in done.stdout.splitlines() if "space beside" not in line]
    assert found == case["breaks"], done.stdout


def test_a_missing_file_is_an_error(tmp_path):
    done = run(tmp_path / "nothing.gds")
    assert done.returncode == 2
    assert "wide_spacing:" in done.stderr


def test_no_file_is_an_error():
    assert run().returncode == 2
