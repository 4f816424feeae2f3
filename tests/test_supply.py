import math
import tomllib

import gdstk
import pytest

from satbalun import supply
from satbalun.supply import Piece, Route, SupplyError


@pytest.fixture
def stack(cases):
    return supply.technology((cases / "supply_tech.lef").read_text())


@pytest.fixture
def numbers(cases, stack):
    return supply.layer_numbers((cases / "supply_layers.map").read_text(), [layer.name for layer in stack])


def judged(case, stack):
    pieces = [Piece(p["layer"], p["current"], squares=p.get("squares", 0.0), width=p.get("width", 0.0),
                    cuts=p.get("cuts", 0), where=case["name"]) for p in case["pieces"]]
    return supply.judge(Route("cell", "VSS", case["name"], []), pieces, stack)


# technology

def test_technology_reads_the_stack(stack):
    assert [layer.name for layer in stack] == ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                                               "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    layers = {layer.name: layer for layer in stack}
    assert layers["Metal1"].resistance == 0.135 and layers["Metal1"].density == 1
    assert layers["Via3"].resistance == 20
    assert layers["TopVia2"].resistance == 2.2 and layers["TopVia2"].density == 10
    assert layers["TopMetal2"].resistance == 0.0145 and layers["TopMetal2"].density == 16


def test_technology_reads_the_kit_lef():
    if not supply.TECH_LEF.is_file():
        pytest.fail(f"no technology LEF at {supply.TECH_LEF}")
    layers = {layer.name: layer for layer in supply.technology(supply.TECH_LEF.read_text())}
    assert layers["Metal5"].density == 2 and layers["TopVia1"].resistance == 4


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("  DCCURRENTDENSITY AVERAGE 2 ;\nEND Metal3", "END Metal3"),
    lambda text: text.replace("RESISTANCE 4.0 ;", "RESISTANCE four ;"),
    lambda text: text.replace("LAYER Metal1\n", "LAYER MetalOne\n").replace("END Metal1", "END MetalOne"),
    lambda text: text[: len(text) // 3],
    lambda text: "",
])
def test_technology_refuses_a_garbled_lef(cases, edit):
    with pytest.raises(SupplyError):
        supply.technology(edit((cases / "supply_tech.lef").read_text()))


def test_layer_map_needs_every_layer(cases, stack):
    text = (cases / "supply_layers.map").read_text().replace("TopVia2", "TopViaX")
    with pytest.raises(SupplyError, match="TopVia2"):
        supply.layer_numbers(text, [layer.name for layer in stack])


# arithmetic

def pieces_cases(cases):
    return tomllib.loads((cases / "supply_pieces.toml").read_text())["case"]


@pytest.mark.parametrize("index", range(5))
def test_known_drops(cases, stack, index):
    case = pieces_cases(cases)[index]
    result = judged(case, stack)
    assert result.drop_mv == pytest.approx(case["drop_mv"], rel=1e-6)
    assert bool(result.faults) == case["density"]
    assert (result.drop_mv > supply.LIMIT_MV) == case["over_limit"]


def test_density_names_the_piece(cases, stack):
    result = judged(pieces_cases(cases)[1], stack)
    assert len(result.faults) == 1 and "13.5 mA on 3 um of Metal5, 6 mA allowed" in result.faults[0]


def test_a_wire_without_width_or_an_array_without_cuts_fails(stack):
    with pytest.raises(SupplyError):
        supply.judge(Route("cell", "VSS", "x", []), [Piece("Metal2", 1.0, squares=2.0)], stack)
    with pytest.raises(SupplyError):
        supply.judge(Route("cell", "VSS", "x", []), [Piece("Via2", 1.0, cuts=0)], stack)


def test_worst_takes_the_largest_drop_in_either_order(stack):
    small = supply.judge(Route("cell", "VDD", "near", []), [Piece("Via1", 1.0, cuts=100)], stack)
    large = supply.judge(Route("cell", "VDD", "far", []), [Piece("Via1", 1.0, cuts=10)], stack)
    other = supply.judge(Route("cell", "VSS", "other", []), [Piece("Via1", 1.0, cuts=1)], stack)
    assert supply.worst([small, large, other], "VDD").path.device == "far"
    assert supply.worst([other, large, small], "VDD").path.device == "far"
    with pytest.raises(SupplyError):
        supply.worst([small], "VSS")


# paths and budget

def write_paths(folder, files):
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / f"{name}.toml").write_text(text)
    return folder


LEAF = """
[[path]]
net = "VDD"
device = "load"
steps = [
    {at = "leaf.vdd.pin", metal = "TopMetal1", current = "leaf"},
    {at = "leaf.vdd.pin", metal = "Metal1"},
]
"""

TRUNK = """
[[path]]
net = "VDD"
device = "leaf"
steps = [
    {at = "wiring.vdd.pin", metal = "TopMetal1", current = "total"},
    {at = "leaf.vdd.pin", metal = "TopMetal1"},
]
"""


def test_macro_paths_run_behind_the_trunk(tmp_path):
    paths = supply.read_paths(write_paths(tmp_path / "paths", {"leaf": LEAF, "wiring": TRUNK}))
    whole = supply.chained(paths, supply.MACRO)
    joined = [path for path in whole if path.cell == "leaf"][0]
    assert [(step.at, step.metal) for step in joined.steps] == [
        ("wiring.vdd.pin", "TopMetal1"), ("leaf.vdd.pin", "TopMetal1"), ("leaf.vdd.pin", "Metal1")]
    assert [step.current for step in joined.steps] == ["total", "leaf", ""]
    assert supply.chained(paths, "leaf")[0].steps[0].at == "leaf.vdd.pin"


def test_a_leaf_path_that_no_trunk_reaches_fails(tmp_path):
    paths = supply.read_paths(write_paths(tmp_path / "paths", {"leaf": LEAF.replace("leaf.vdd.pin", "leaf.vdd.side"),
                                                                "wiring": TRUNK}))
    with pytest.raises(SupplyError, match="0 macro paths"):
        supply.chained(paths, supply.MACRO)


@pytest.mark.parametrize("text", [
    LEAF.replace('    {at = "leaf.vdd.pin", metal = "Metal1"},\n', ""),
    LEAF.replace(', current = "leaf"', ""),
    LEAF.replace('metal = "Metal1"}', 'metal = "Metal1", current = "leaf"}'),
    LEAF.replace("device", "devices"),
    LEAF[: len(LEAF) // 2],
])
def test_a_garbled_path_list_fails(tmp_path, text):
    with pytest.raises(SupplyError):
        supply.read_paths(write_paths(tmp_path / "paths", {"leaf": text}))


def test_an_empty_folder_or_budget_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(SupplyError):
        supply.read_paths(tmp_path / "empty")
    for text in ("", "[current]\n", "[current]\nvdd = -1\n", "[current]\nvdd = 'ten'\n", "[current\nvdd = 1\n"):
        with pytest.raises(SupplyError):
            supply.read_currents(text)


# geometry, from a layout drawn here

def metal(cell, numbers, layer, x0, y0, x1, y1, datatype=None):
    number, drawn = numbers[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=drawn if datatype is None else datatype))


def cuts(cell, numbers, layer, x0, y0, columns, rows, size, pitch):
    number, drawn = numbers[layer]
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=number, datatype=drawn))


def marker(cell, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=supply.MARKER[0], texttype=supply.MARKER[1]))


@pytest.fixture
def drawn(tmp_path, numbers):
    """A leaf: a TopMetal1 pin and an L of TopMetal1 (a 4 um bar, then a 6 um riser) to a stack of 4 by 5 cuts a
    layer down to Metal1; a Metal2 bus over three Metal1 finger strips with two Via1 cuts each; a VSS pin and a
    6 um wire."""
    cell = gdstk.Cell("leaf")
    metal(cell, numbers, "TopMetal1", 0, 0, 40, 4)
    metal(cell, numbers, "TopMetal1", 0, 0, 4, 4, datatype=supply.PIN)
    cell.add(gdstk.Label("VDD", (2, 2), layer=numbers["TopMetal1"][0], texttype=supply.PIN))
    metal(cell, numbers, "TopMetal1", 36, 0, 42, 32)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        metal(cell, numbers, layer, 36, 26, 42, 32)
    for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        cuts(cell, numbers, layer, 37, 27, 4, 5, 0.2, 0.9)
    marker(cell, "leaf.vdd.pin", 2, 2)
    marker(cell, "leaf.vdd.corner", 39, 2)
    marker(cell, "leaf.vdd.stack", 39, 29)

    metal(cell, numbers, "Metal2", 50, 10, 56, 12)
    for k in range(3):
        metal(cell, numbers, "Metal1", 50 + 2 * k, 5, 51 + 2 * k, 11.5)
        cuts(cell, numbers, "Via1", 50.4 + 2 * k, 10.2, 1, 2, 0.2, 0.6)
    marker(cell, "leaf.out.bus", 52.5, 11)

    metal(cell, numbers, "TopMetal1", 0, 40, 10, 44)
    metal(cell, numbers, "TopMetal1", 0, 40, 4, 44, datatype=supply.PIN)
    cell.add(gdstk.Label("VSS", (2, 42), layer=numbers["TopMetal1"][0], texttype=supply.PIN))
    marker(cell, "leaf.vss.pin", 2, 42)
    marker(cell, "leaf.vss.end", 8, 42)
    path = tmp_path / "leaf.gds"
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def leaf_paths(folder, text):
    return write_paths(folder, {"leaf": text, "currents": "[current]\nleaf = 3.0\nhalf = 1.5\n"})


ALONG = """
[[path]]
net = "VDD"
device = "stack"
steps = [
    {at = "leaf.vdd.pin", metal = "TopMetal1", current = "leaf"},
    {at = "leaf.vdd.corner", metal = "TopMetal1", current = "leaf"},
    {at = "leaf.vdd.stack", metal = "TopMetal1", current = "half"},
    {at = "leaf.vdd.stack", metal = "Metal1"},
]
"""


def test_a_drawn_path_is_measured(tmp_path, drawn, stack, numbers, cases):
    folder = leaf_paths(tmp_path / "paths", ALONG)
    results, worst, faults, _ = supply.run(drawn, folder, None, cases / "supply_tech.lef", cases / "supply_layers.map")
    pieces = results[0].pieces
    assert [piece.layer for piece in pieces] == ["TopMetal1", "TopMetal1", "Via1", "Via2", "Via3", "Via4", "TopVia1"]
    # along the bar to 36 at 4 um, then across the 32 um riser; up the riser with the 42 um bar at its foot
    assert pieces[0].length == pytest.approx(37) and pieces[0].width == pytest.approx(4)
    assert pieces[0].squares == pytest.approx(34 / 4 + 3 / 32)
    assert pieces[1].length == pytest.approx(27) and pieces[1].width == pytest.approx(6)
    assert pieces[1].squares == pytest.approx(2 / 42 + 25 / 6)
    assert [piece.cuts for piece in pieces[2:]] == [20] * 5
    drop = 3.0 * (34 / 4 + 3 / 32 + 2 / 42 + 25 / 6) * 0.021 + 1.5 * (4 / 20 + 4 * 20 / 20)
    assert results[0].drop_mv == pytest.approx(drop)
    assert worst["VDD"] is results[0]
    assert faults == [f"VDD: {drop:.3f} mV to stack (leaf), over 3 mV"]


def test_fingers_count_the_cuts_of_every_strip(tmp_path, drawn, cases):
    text = """
[[path]]
net = "OUT"
device = "drains"
steps = [
    {at = "leaf.out.bus", metal = "Metal2", current = "half"},
    {at = "leaf.out.bus", metal = "Metal1", fingers = true},
]
"""
    results, _, faults, _ = supply.run(drawn, leaf_paths(tmp_path / "paths", text), None, cases / "supply_tech.lef",
                                       cases / "supply_layers.map")
    assert results[0].pieces[0].cuts == 6 and faults == []
    plain = text.replace(", fingers = true", "")
    results, *_ = supply.run(drawn, leaf_paths(tmp_path / "plain", plain), None, cases / "supply_tech.lef",
                             cases / "supply_layers.map")
    assert results[0].pieces[0].cuts == 2 and results[0].faults


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('"leaf.vdd.corner"', '"leaf.vdd.nowhere"'), "no marker"),
    (lambda t: t.replace('{at = "leaf.vdd.corner", metal = "TopMetal1", current = "leaf"},\n', ""), "not in line"),
    (lambda t: t.replace('"leaf.vdd.stack", metal = "Metal1"', '"leaf.vdd.stack", metal = "Metal9"'), "not a metal"),
    (lambda t: t.replace('current = "half"', 'current = "none"'), "no current none"),
    (lambda t: t.replace('{at = "leaf.vdd.pin", metal = "TopMetal1", current = "leaf"}',
                         '{at = "leaf.vdd.pin", metal = "Metal2", current = "leaf"}'), "not on a VDD pin"),
])
def test_a_path_that_cannot_be_traced_fails(tmp_path, drawn, cases, edit, message):
    with pytest.raises(SupplyError, match=message):
        supply.run(drawn, leaf_paths(tmp_path / "paths", edit(ALONG)), None, cases / "supply_tech.lef",
                   cases / "supply_layers.map")


def test_a_wire_that_leaves_its_line_fails(tmp_path, numbers, cases):
    cell = gdstk.Cell("leaf")
    metal(cell, numbers, "TopMetal1", 0, 0, 10, 2)
    metal(cell, numbers, "TopMetal1", 8, 0, 10, 10)
    metal(cell, numbers, "TopMetal1", 0, 8, 10, 10)
    metal(cell, numbers, "TopMetal1", 0, 0, 2, 2, datatype=supply.PIN)
    cell.add(gdstk.Label("VDD", (1, 1), layer=numbers["TopMetal1"][0], texttype=supply.PIN))
    marker(cell, "leaf.vdd.pin", 1, 1)
    marker(cell, "leaf.vdd.far", 1, 9)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "leaf.gds"))
    text = """
[[path]]
net = "VDD"
device = "far"
steps = [
    {at = "leaf.vdd.pin", metal = "TopMetal1", current = "leaf"},
    {at = "leaf.vdd.far", metal = "TopMetal1"},
]
"""
    with pytest.raises(SupplyError, match="leaves its line"):
        supply.run(tmp_path / "leaf.gds", leaf_paths(tmp_path / "paths", text), None, cases / "supply_tech.lef",
                   cases / "supply_layers.map")


def test_a_stack_with_a_missing_layer_fails(tmp_path, numbers, stack, cases):
    cell = gdstk.Cell("leaf")
    for layer in ("Metal1", "Metal2", "Metal4"):
        metal(cell, numbers, layer, 0, 0, 4, 4)
    cuts(cell, numbers, "Via1", 1, 1, 2, 2, 0.2, 1.0)
    marker(cell, "leaf.x", 2, 2)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "leaf.gds"))
    layout = supply.Layout(tmp_path / "leaf.gds", stack, numbers)
    assert layout.stack("Metal1", "Metal2", (2, 2), None, "x") == {"Via1": 4}
    with pytest.raises(SupplyError, match="no Metal3"):
        layout.stack("Metal1", "Metal4", (2, 2), None, "x")


def test_a_missing_file_fails(tmp_path, cases):
    with pytest.raises(SupplyError, match="no technology LEF"):
        supply.run(tmp_path / "leaf.gds", tmp_path, None, tmp_path / "none.lef", cases / "supply_layers.map")
    with pytest.raises(SupplyError, match="no such file"):
        supply.run(tmp_path / "leaf.gds", leaf_paths(tmp_path / "paths", ALONG), None, cases / "supply_tech.lef",
                   cases / "supply_layers.map")


# the generated resistances

def test_written_resistances_bound_the_drawn_ones():
    text = supply.write_resistances({"VDD": 0.123456, "VSS": 0.0987651})
    values = supply.read_resistances(text)
    assert values["VDD"] == pytest.approx(0.1235) and values["VSS"] == pytest.approx(0.09877)
    assert values["VDD"] >= 0.123456 and values["VSS"] >= 0.0987651
    assert text.startswith("* generated by")


def test_a_resistance_file_without_both_supplies_fails():
    with pytest.raises(SupplyError):
        supply.read_resistances(".param rvdd=0.1\n")


SHORT = """
[[path]]
net = "VSS"
device = "end"
steps = [
    {at = "leaf.vss.pin", metal = "TopMetal1", current = "leaf"},
    {at = "leaf.vss.end", metal = "TopMetal1"},
]
"""


def test_the_command_writes_and_compares_the_resistances(tmp_path, drawn, cases):
    common = [str(drawn), "--lef", str(cases / "supply_tech.lef"), "--map", str(cases / "supply_layers.map"),
              "--limit-mv", "100"]
    only_vdd = ["--paths", str(leaf_paths(tmp_path / "vdd", ALONG))]
    assert supply.main(common + only_vdd) == 0
    assert supply.main(common + only_vdd + ["--write", str(tmp_path / "none.sp")]) == 2

    both = ["--paths", str(leaf_paths(tmp_path / "both", ALONG + SHORT))]
    written = tmp_path / "supply.sp"
    assert supply.main(common + both + ["--write", str(written)]) == 0
    values = supply.read_resistances(written.read_text())
    vss_drop = 3.0 * (6 / 4) * 0.021
    assert values["VSS"] == pytest.approx(vss_drop / 3.0, rel=1e-3)
    assert supply.main(common + both + ["--against", str(written)]) == 0
    written.write_text(".param rvdd=1e-3 rvss=1e-3\n")
    assert supply.main(common + both + ["--against", str(written)]) == 1
    assert supply.main(common + both[:1] + [str(tmp_path / "vdd"), "--limit-mv", "1"]) == 1


def test_a_vss_path_from_a_vdd_pin_fails(tmp_path, drawn, cases):
    text = ALONG.replace('net = "VDD"', 'net = "VSS"')
    with pytest.raises(SupplyError, match="not on a VSS pin"):
        supply.run(drawn, leaf_paths(tmp_path / "paths", text), None, cases / "supply_tech.lef",
                   cases / "supply_layers.map")


def test_the_table_lists_every_path_and_the_worst_piece_by_piece(tmp_path, drawn, cases):
    folder = leaf_paths(tmp_path / "paths", ALONG + SHORT)
    results, worst, faults, _ = supply.run(drawn, folder, None, cases / "supply_tech.lef", cases / "supply_layers.map")
    text = supply.rst(results, worst, "make x")
    assert text.startswith(".. generated by `make x`")
    assert "VDD, leaf: stack" in text and "VSS, leaf: end" in text
    # the via arrays of the stack carry 1.5 mA through 20 cuts of 0.4 mA
    assert "     - Via1, 20 cuts\n     - 1.5\n     - 8" in text
    assert text.count(".. list-table::") == 3
