import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402

SCRIPT = ROOT / "layout" / "wide_spacing.py"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "wide_spacing.toml").read_text())["case"]


def write(path, metal, shapes):
    cell = gdstk.Cell("pair")
    for x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=draw.METAL[getattr(draw, metal)]))
    library = gdstk.Library("pair", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def run(*paths):
    # in the tools' own python, as make spacing runs it
    return subprocess.run([draw.KIT_PYTHON, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=120)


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
