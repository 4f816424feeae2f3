import pytest

from satbalun import datasheet
from satbalun.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"


# worst at a corner

@pytest.mark.parametrize("values", [[12.48, 15.97], [15.97, 12.48]])
def test_worst_of_an_at_least_row_is_the_least(values):
    assert datasheet.worst(values, low=14) == 12.48


@pytest.mark.parametrize("values", [[-8.44, -8.27], [-8.27, -8.44]])
def test_worst_of_an_at_most_row_is_the_greatest(values):
    assert datasheet.worst(values, high=-8) == -8.27


@pytest.mark.parametrize("values", [[0.9998, 1.06], [1.06, 0.9998]])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(values):
    assert datasheet.worst(values, low=0.9, high=1.1) == 1.06


@pytest.mark.parametrize("order", [1, -1])
def test_corner_figures_pick_within_each_corner(order):
    entries = [
        ("tt", "tt sample 1", 0.47),
        ("tt", "tt sample 2", 0.65),
        ("slow_cold", "slow_cold sample 1", 0.88),
        ("slow_cold", "slow_cold sample 2", 0.42),
    ][::order]

    assert datasheet.corner_figures(entries, high=1) == {"tt": 0.65, "slow_cold": 0.88}
    assert datasheet.corner_figures(entries, low=0) == {"tt": 0.47, "slow_cold": 0.42}


# values.csv that must be refused

def test_missing_values_are_refused(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "row,where,value\ngain,tt,14.6\n",
        HEADER + "gain,tt rsens=38,fourteen,dB,schematic\n",
        HEADER + "gain,tt rsens=38,14.6,dB\n",
        HEADER + "gain,,14.6,dB,schematic\n",
        HEADER + "gain,tt,nan,dB,schematic\n",
        HEADER,
    ],
)
def test_garbled_values_are_refused(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_values_are_grouped_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain,tt rsens=38,14.6,dB,schematic\ngain,slow_hot rsens=64,12.5,dB,schematic\n")
    assert datasheet.read_values(path) == {"gain": [("tt", "tt rsens=38", 14.6), ("slow_hot", "slow_hot rsens=64", 12.5)]}


@pytest.mark.parametrize("text", [None, HEADER + "gain,tt rsens=38,14.6,dB\n"])
def test_a_run_without_readable_values_fails(tmp_path, capsys, text):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    if text is not None:
        (spec / "values.csv").write_text(text)
    out = tmp_path / "out"

    status = datasheet.main([str(tmp_path / "run"), "--commit", "0000000", "--date", "2026-01-01", "--out", str(out)])
    assert status != 0
    assert "values.csv" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


# what a bench simulated

def bench_folders(tmp_path, *headers):
    for number, header in enumerate(headers):
        folder = tmp_path / "ac" / f"corner{number}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench ac\n" + header + ".subckt bias VDD VSS\n.ends bias\n")
    return tmp_path


CHAIN = "* clamp, extracted by Magic\n* balun_core, extracted by Magic\n* buffer, extracted by the project\n"


def test_source_names_every_extracted_block(tmp_path):
    assert datasheet.source_of(bench_folders(tmp_path, CHAIN, CHAIN), "ac") == "extracted core, buffer, clamp"


def test_source_of_a_bench_with_one_extracted_block(tmp_path):
    assert datasheet.source_of(bench_folders(tmp_path, "* buffer, extracted by the project\n"), "ac") == "extracted buffer"


def test_source_of_schematics(tmp_path):
    assert datasheet.source_of(bench_folders(tmp_path, ""), "ac") == "schematic"


@pytest.mark.parametrize("headers", [(CHAIN, "* balun_core, extracted by Magic\n"), ("* filter, extracted by Magic\n",)])
def test_source_refuses_disagreeing_or_unknown_blocks(tmp_path, headers):
    with pytest.raises(DatasheetError):
        datasheet.source_of(bench_folders(tmp_path, *headers), "ac")


# the mode table from the post logs of the power-down testbenches

def mode_logs(tmp_path, corners, drop=None):
    for corner, scale in corners.items():
        figures = {
            "pd_static": {"on_ma": 13.46 * scale, "standby_ua": 0.033 * scale, "pd_threshold_frac": 0.52,
                          "off_rfin_v": 2.5e-6, "off_outp_v": 1.14, "off_outn_v": 1.14, "off_iref_v": 1.2},
            "pd_wake": {"wake_us": 0.8 * scale, "off_us": 0.024},
        }
        for bench, values in figures.items():
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value}" for name, value in values.items() if name != drop]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_modes_table_holds_each_corner_in_order(tmp_path):
    spec = mode_logs(tmp_path, {"tt": 1.0, "slow_cold": 1.5})
    text = datasheet.modes_rst(spec, ["tt", "slow_cold"], "a run", "a command")
    wake = text.split("wake-up")[1].split("* -")[0]
    assert wake.index("0.800") < wake.index("1.20")
    assert "     - 13.5\n     - 20.2\n" in text


def test_modes_table_refuses_a_missing_figure_or_log(tmp_path):
    spec = mode_logs(tmp_path, {"tt": 1.0}, drop="wake_us")
    with pytest.raises(DatasheetError):
        datasheet.modes_rst(spec, ["tt"], "a run", "a command")
    with pytest.raises(DatasheetError):
        datasheet.modes_rst(spec, ["tt", "slow_hot"], "a run", "a command")


def test_printed_figures_refuse_a_garbled_line(tmp_path):
    (tmp_path / "post.log").write_text("on_ma = 13.4\nstandby_ua = lots\n")
    with pytest.raises(DatasheetError):
        datasheet.printed_figures(tmp_path / "post.log")


def test_config_reads_every_included_file(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n'
                                          'about = "gain"\n')
    (tmp_path / "extra.toml").write_text('[[corner]]\nname = "tt_hot_low"\n')
    (tmp_path / "main.toml").write_text('include = ["limits.toml", "extra.toml"]\n\n[[spec]]\nname = "s11"\n'
                                        'figure = "sp.s11_db"\nabout = "s11"\n')
    corners, rows = datasheet.config(tmp_path / "main.toml")
    assert corners == ["tt", "tt_hot_low"]
    assert set(rows) == {"gain", "s11"}


def test_balance_plot_takes_the_balance_rows_corners():
    rows = {"gain": {"figure": "ac.gain_db"},
            "imbalance": {"figure": "balance.imbalance_db", "corners": ["tt", "slow_hot"]},
            "phase": {"figure": "balance.phase_err_deg", "corners": ["tt", "slow_hot"]}}
    assert datasheet.balance_corners(rows, ["tt", "slow_hot", "tt_hot_low"]) == ["tt", "slow_hot"]
    rows["phase"]["corners"] = ["tt"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.balance_corners(rows, ["tt", "slow_hot", "tt_hot_low"])
