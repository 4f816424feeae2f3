import argparse
import csv
import io
import math
import re
import shlex
import sys
import tomllib
from datetime import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from . import bench, measure, raw
from .model import ModelError
from .records import RecordError, load

ROOT = Path(__file__).resolve().parents[1]
BAND_HZ = (2e9, 5e9)
SPAN_HZ = (1e9, 8e9)
COMPRESSION_HZ = 3.5e9
GAIN_CORNERS = ("tt", "slow_hot", "fast_cold")
COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green",
           "tt_hot_low": "tab:orange"}
DPI = 100
EXTRACTED = re.compile(r"^\* (\w+), extracted by (Magic|the project)$")
BLOCKS = ("balun_core", "buffer", "clamp", "bias", "wiring")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TRANSISTORS = "Transistors, extracted core, buffer, clamp, bias and routes"
MODEL = "Python model"


class DatasheetError(RuntimeError):
    pass


# run folder readers

def config(path):
    """Corners and [[spec]] rows of a sign-off configuration, its include first."""
    path = Path(path)
    try:
        main = tomllib.loads(path.read_text())
        parts = [main]
        included = main.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            parts.insert(-1, tomllib.loads((ROOT / name).read_text()))
    except FileNotFoundError as error:
        raise DatasheetError(f"{error.filename}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable ({error})") from None
    corners = [corner.get("name") for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners or not rows or None in corners:
        raise DatasheetError(f"{path}: no corners, a corner without a name, or no [[spec]] rows")
    for row in rows:
        lacking = [key for key in ("name", "figure", "about") if key not in row]
        if lacking:
            raise DatasheetError(f"{path}: [[spec]] row {row.get('name', '?')} lacks {', '.join(lacking)}")
    return corners, {row["name"]: row for row in rows}


def mismatch_samples(rows):
    counts = {row["samples"] for row in rows.values() if row["figure"].startswith("balance.") and "samples" in row}
    if len(counts) != 1:
        raise DatasheetError("the configuration gives no single sample count for its balance rows")
    return int(counts.pop())


def balance_corners(rows, corners):
    """The corners that the balance rows are judged at, which may be fewer than the configuration's."""
    named = {tuple(row.get("corners", corners)) for row in rows.values() if row["figure"].startswith("balance.")}
    if len(named) != 1:
        raise DatasheetError("the configuration gives no single corner list for its balance rows")
    return list(named.pop())


def read_values(path):
    """values.csv as {row: [(corner, where, value)]} in file order."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file, so the run did not reach its table") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: not readable ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text = line[0], line[1], line[2]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {text!r} is not a number") from None
        if not row or not where.split() or not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: {line!r} lacks a row, a corner or a finite value")
        values.setdefault(row, []).append((where.split()[0], where, value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_table(path):
    """The rows of table.md, each as a dict over its header."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable ({error})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(row)} cells, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def source_of(spec, bench):
    """What a bench simulated, from the first lines of its cells files."""
    if bench == "model":
        return "model"
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{spec / bench}: no run folders")
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no such file") from None
        drawn = {match.group(1) for line in text.splitlines() if (match := EXTRACTED.match(line))}
        if drawn - set(BLOCKS):
            raise DatasheetError(f"{path}: extracted blocks {', '.join(sorted(drawn - set(BLOCKS)))} are no blocks of satbalun")
        if drawn:
            kinds.add("extracted " + ", ".join(block for block in BLOCKS if block in drawn).replace("balun_core", "core"))
        elif ".subckt balun_core" in text.lower():
            kinds.add("schematic core")
        else:
            kinds.add("schematic")
    if len(kinds) != 1:
        raise DatasheetError(f"{spec / bench}: folders disagree on the core ({', '.join(sorted(kinds))})")
    return kinds.pop()


def run_date(spec, corner):
    """The date in the Date line of the first corner's S-parameter raw file."""
    path = spec / "sp" / corner / "sp.raw"
    try:
        with open(path, encoding="ascii") as handle:
            head = [next(handle, "") for _ in range(4)]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable ({error}), give --date") from None
    for line in head:
        if line.startswith("Date:"):
            try:
                return datetime.strptime(" ".join(line[5:].split()), "%a %b %d %H:%M:%S %Y").date().isoformat()
            except ValueError:
                break
    raise DatasheetError(f"{path}: no readable Date line, give --date")


def compression_steps(path):
    """(pin_dbm, gain_db, p1db_dbm) from a p1db post log."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    try:
        pairs = [pair.split(":") for pair in lines[0].split()]
        pin = np.array([float(power) for power, _ in pairs])
        gain = np.array([float(gain) for _, gain in pairs])
        printed = [line.split("=") for line in lines[1:] if line.startswith("p1db_dbm")]
        p1db = float(printed[0][1])
    except (IndexError, ValueError):
        raise DatasheetError(f"{path}: not the pin:gain pairs and p1db_dbm of the p1db testbench") from None
    return pin, gain, p1db


def printed_figures(path):
    """{name: value} of the "name = value" lines of a post script's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: unreadable figure in {line!r}") from None
    return figures


# the mode table: (bench, figure, words, unit, limit)
MODE_FIGURES = (
    ("pd_static", "on_ma", "supply and reference current, PD low", "mA", ""),
    ("pd_static", "standby_ua", "supply and reference current, PD high", "uA", "1 max"),
    ("pd_static", "pd_threshold_frac", "PD threshold over VDD", "", "0.3 to 0.7"),
    ("pd_wake", "off_us", "power-down, PD rising until the current stays under 10 uA", "us", "1 max"),
    ("pd_wake", "wake_us", "wake-up, PD falling until the output stays within 1 dB", "us", "2 max"),
    ("pd_static", "off_rfin_v", "RFIN in power-down", "V", ""),
    ("pd_static", "off_outp_v", "OUTP and OUTN in power-down", "V", ""),
    ("pd_static", "off_iref_v", "IREF in power-down", "V", ""),
)


def modes_rst(spec, corners, run, invocation):
    figures = {}
    for bench in {bench for bench, *_ in MODE_FIGURES}:
        for corner in corners:
            figures[bench, corner] = printed_figures(spec / bench / corner / "post.log")
    lines = [
        f".. Generated by {invocation}",
        f"   from {run}. Rerun the script instead of editing this file.",
        "",
        f".. list-table:: Power-down figures of {run}",
        "   :header-rows: 1",
        "   :widths: 40 " + " ".join("10" for _ in corners) + " 10 10",
        "",
        "   * - figure",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - unit", "     - limit"]
    for bench, name, words, unit, limit in MODE_FIGURES:
        lines.append(f"   * - {words}")
        for corner in corners:
            if name not in figures[bench, corner]:
                raise DatasheetError(f"{spec / bench / corner / 'post.log'}: no figure {name}")
            lines.append(f"     - {figures[bench, corner][name]:#.3g}")
        lines += [f"     - {unit}", f"     - {limit}"]
    return "\n".join(lines) + "\n"


# worst figure at a corner

def room(value, low=None, high=None):
    """Distance inside the limits, negative outside."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise DatasheetError("a row needs a lower or an upper limit")
    return min(margins)


def worst(values, low=None, high=None):
    """The value with the least room to the limits, the least for at least and the greatest for at most."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick from")
    return min(values, key=lambda value: room(value, low, high))


def corner_figures(entries, low=None, high=None):
    """{corner: worst value} over the entries (corner, where, value) of one row."""
    grouped = {}
    for corner, _, value in entries:
        grouped.setdefault(corner, []).append(value)
    return {corner: worst(values, low, high) for corner, values in grouped.items()}


# rows table

def collect_rows(spec, corners, rows):
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    by_about = {row["about"]: name for name, row in rows.items()}
    sources = {}
    collected = []
    for line in table:
        name = by_about.get(line["Row"])
        if name is None:
            raise DatasheetError(f"table.md row {line['Row']!r} is not a [[spec]] row of the configuration")
        if name not in values:
            raise DatasheetError(f"values.csv holds no values of row {name}")
        row = rows[name]
        low, high = row.get("min"), row.get("max")
        figures = corner_figures(values[name], low, high)
        unknown = set(figures) - set(corners)
        if unknown:
            raise DatasheetError(f"values.csv: row {name} at unknown corners {', '.join(sorted(unknown))}")

        # the tool's own worst and status must agree with the pick
        overall = worst(figures.values(), low, high)
        if not math.isclose(overall, float(line["Worst"]), rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"row {name}: worst {overall:g} from values.csv, {line['Worst']} in table.md")
        missed = [corner for corner in corners if corner in figures and room(figures[corner], low, high) < 0]
        if bool(missed) != line["Status"].startswith("missed"):
            raise DatasheetError(f"row {name}: status {line['Status']!r} in table.md disagrees with values.csv")

        bench = row["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = source_of(spec, bench)
        collected.append(
            {
                "name": name,
                "about": line["Row"],
                "limit": f"{line['Limit']} {line['Unit']}".strip(),
                "figures": figures,
                "missed": missed,
                "stretch": bool(row.get("stretch")),
                "source": sources[bench],
            }
        )
    missing = set(values) - {row["name"] for row in collected}
    if missing:
        raise DatasheetError(f"values.csv rows {', '.join(sorted(missing))} are not in table.md")
    return collected


def rows_rst(collected, corners, run, invocation):
    lines = [
        f".. Generated by {invocation}",
        f"   from {run}. Rerun the script instead of editing this file.",
        "",
        f".. list-table:: Rows of {run}, worst figure at each corner",
        "   :header-rows: 1",
        "   :widths: 12 40 14 " + " ".join("9" for _ in corners) + " 12 14",
        "",
        "   * - row",
        "     - figure",
        "     - limit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - source", "     - status"]
    for row in collected:
        lines += [f"   * - ``{row['name']}``", f"     - {row['about']}", f"     - {row['limit']}"]
        for corner in corners:
            if corner not in row["figures"]:
                lines.append("     -")
                continue
            text = f"{row['figures'][corner]:#.4g}"
            lines.append(f"     - **{text}**" if corner in row["missed"] else f"     - {text}")
        status = f"missed at {', '.join(row['missed'])}" if row["missed"] else "met"
        if row["stretch"]:
            status += " (stretch)"
        lines += [f"     - {row['source']}", f"     - {status}"]
    return "\n".join(lines) + "\n"


# plots

def transistor_and_model(spec, corner):
    try:
        return load(spec / "model" / corner)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def band_and_limit(axes, limit):
    axes.axvspan(*(edge / 1e9 for edge in BAND_HZ), color="0.92", zorder=0)
    axes.axhline(limit, color="black", linestyle=":", linewidth=1)
    axes.set_xlim(*(edge / 1e9 for edge in SPAN_HZ))
    axes.set_xlabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)


def corner_handles(corners, styles=()):
    handles = [Line2D([], [], color=COLOURS.get(corner, "black"), label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for style, label in styles]
    return handles


def finish(figure, run, sources, invocation):
    figure.text(0.01, 0.01, f"{run}\n{sources}.", fontsize=7, color="0.25", verticalalignment="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette keeps the antialiased sample curves to a fifth of the full-colour size
    info = PngInfo()
    info.add_text("Description", f"generated by {invocation} from {run}")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    png = io.BytesIO()
    image.save(png, format="png", optimize=True, pnginfo=info)
    return png.getvalue()


def plot_gain_nf(spec, run, invocation):
    figure, (gain_axes, nf_axes) = plt.subplots(1, 2, figsize=(8, 3.3))
    fine = np.linspace(*SPAN_HZ, 141)
    for corner in GAIN_CORNERS:
        chain, transistors = transistor_and_model(spec, corner)
        colour = COLOURS[corner]
        freq = transistors["freq"] / 1e9
        gain_axes.plot(freq, transistors["gain_db"], color=colour)
        gain_axes.plot(fine / 1e9, chain.gain_db(fine), color=colour, linestyle="--")
        nf_axes.plot(freq, transistors["nf_db"], color=colour)
        nf_axes.plot(fine / 1e9, chain.nf_db(fine), color=colour, linestyle="--")
    band_and_limit(gain_axes, 14)
    band_and_limit(nf_axes, 5.5)
    gain_axes.set_ylabel("differential gain over v(RFIN) (dB)")
    nf_axes.set_ylabel("noise figure, 51 ohm source (dB)")
    gain_axes.legend(handles=corner_handles(GAIN_CORNERS, (("-", "transistors"), ("--", "model"))), fontsize=7)
    return finish(figure, run, f"Solid: {TRANSISTORS.lower()}. Dashed: {MODEL}", invocation)


def plot_s11(spec, corners, run, invocation):
    figure, axes = plt.subplots(figsize=(5, 3.3))
    for corner in corners:
        plot = raw.plot(spec / "sp" / corner / "sp.raw")
        inside = (plot.scale >= SPAN_HZ[0] * (1 - 1e-6)) & (plot.scale <= SPAN_HZ[1] * (1 + 1e-6))
        axes.plot(plot.scale[inside] / 1e9, measure.db(plot["s_1_1"][inside]), color=COLOURS.get(corner))
    band_and_limit(axes, -8)
    axes.set_ylabel("S11, 51 ohm ports (dB)")
    axes.legend(handles=corner_handles(corners), fontsize=7)
    return finish(figure, run, TRANSISTORS, invocation)


def plot_balance(spec, corners, samples, run, invocation):
    figure, (imbalance_axes, phase_axes) = plt.subplots(1, 2, figsize=(8, 3.3))
    for corner in corners:
        for sample in range(1, samples + 1):
            plot = raw.plot(spec / "balance" / f"{corner}_sample_{sample}" / "balance.raw")
            ratio_db, phase = measure.gain_phase(plot["v(outp)"], plot["v(outn)"])
            imbalance_axes.plot(plot.scale / 1e9, ratio_db, color=COLOURS.get(corner), linewidth=0.6)
            phase_axes.plot(plot.scale / 1e9, 180 - np.abs(phase), color=COLOURS.get(corner), linewidth=0.6)
    for axes in (imbalance_axes, phase_axes):
        axes.set_xlim(*(edge / 1e9 for edge in BAND_HZ))
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    for limit in (-1, 1):
        imbalance_axes.axhline(limit, color="black", linestyle=":", linewidth=1)
    phase_axes.axhline(10, color="black", linestyle=":", linewidth=1)
    imbalance_axes.set_ylabel("|OUTP| over |OUTN| (dB)")
    phase_axes.set_ylabel("phase error from 180 deg (deg)")
    imbalance_axes.legend(handles=corner_handles(corners), fontsize=7)
    return finish(figure, run, f"{TRANSISTORS}, {samples} mismatch samples a corner", invocation)


def plot_compression(spec, corners, run, invocation):
    figure, axes = plt.subplots(figsize=(5, 3.3))
    for corner in corners:
        colour = COLOURS.get(corner)
        pin, gain, p1db = compression_steps(spec / "p1db" / corner / "post.log")
        axes.plot(pin, gain, color=colour)
        axes.plot(p1db, np.interp(p1db, pin, gain), "o", color=colour, markersize=4)

        # the model's gain is over v(RFIN) and the testbench's over the source's open-circuit
        # voltage, so the model is moved by v(RFIN) over that voltage
        chain, _ = transistor_and_model(spec, corner)
        powers = np.arange(pin[0], pin[-1] + 0.125, 0.25)
        try:
            model = chain.compressed_gain_db(COMPRESSION_HZ, powers) + measure.db(chain.pin_over_emf(COMPRESSION_HZ))
        except ModelError as error:
            raise DatasheetError(f"model at {corner}: {error}") from None
        axes.plot(powers, model, color=colour, linestyle="--")
    axes.axvline(-20, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("available input power, 51 ohm source (dBm)")
    axes.set_ylabel("gain over the source voltage (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=corner_handles(corners, (("-", "transistors"), ("--", "model"))), fontsize=7, loc="lower left")
    return finish(figure, run, f"3.5 GHz. Solid: {TRANSISTORS.lower()}. Dashed: {MODEL}. Dots: P1dB", invocation)


def plot_wake(spec, corners, run, invocation):
    """Output bursts and the common-source gate after PD falls, from the pd_wake testbench."""
    figure, (burst_axes, gate_axes) = plt.subplots(1, 2, figsize=(8, 3.3))
    for corner in corners:
        colour = COLOURS.get(corner)
        wake = raw.read(spec / "pd_wake" / corner / "pd_wake.raw")[0]
        time = wake.scale
        supply = wake["v(pd,board)"].real[0]
        fall = measure.falling_crossing(time, wake["v(pd,board)"].real, supply / 2)
        windows = measure.burst_windows(bench.WAKE_HZ, *bench.WAKE_BURSTS)
        output = measure.stepped_amplitudes(time, (wake["v(outp)"] - wake["v(outn)"]).real, bench.WAKE_HZ, windows)
        stops = np.array([stop for _, stop in windows])
        burst_axes.plot((stops - fall) * 1e6, measure.db(output / output[-1]), "o-", color=colour, markersize=3)
        gate_axes.plot((time - fall) * 1e6, wake["v(xdut.xcore.gcs)"].real, color=colour)
        gate_axes.plot((time - fall) * 1e6, wake["v(xdut.ibcg)"].real, color=colour, linestyle="--")
    burst_axes.axhline(-1, color="black", linestyle=":", linewidth=1)
    burst_axes.axvline(2, color="black", linestyle=":", linewidth=1)
    burst_axes.set_ylabel("burst over the last one (dB)")
    gate_axes.set_ylabel("bias level (V)")
    for axes in (burst_axes, gate_axes):
        axes.set_xlabel("time after PD falls (us)")
        axes.set_xlim(-0.1, 3.1)
        axes.grid(True, linewidth=0.3)
    burst_axes.legend(handles=corner_handles(corners), fontsize=7, loc="lower right")
    gate_axes.legend(handles=corner_handles(corners, (("-", "CS gate"), ("--", "IBCG"))), fontsize=7, loc="lower right")
    return finish(figure, run, f"{TRANSISTORS}, -40 dBm sensor in bursts of 10 periods every 0.2 us", invocation)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m satbalun.datasheet", description="plots and row table of the datasheet from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/satbalun", help="the run folder that holds spec/")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--date", help="the day of the run, by default from its raw files")
    parser.add_argument("--command", default="signoff run signoff/satbalun.toml", help="the command that made the run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "satbalun.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    arguments = parser.parse_args(argv)

    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    invocation = shlex.join(["python3", "-m", "satbalun.datasheet", *(argv if argv is not None else sys.argv[1:])])
    try:
        if not spec.is_dir():
            raise DatasheetError(f"{spec}: no such folder")
        corners, rows = config(arguments.config)
        collected = collect_rows(spec, corners, rows)
        date = arguments.date or run_date(spec, corners[0])
        run = f"{arguments.command} at commit {arguments.commit}, {date}"
        samples = mismatch_samples(rows)

        files = {
            "gain_nf.png": plot_gain_nf(spec, run, invocation),
            "s11.png": plot_s11(spec, corners, run, invocation),
            "balance.png": plot_balance(spec, balance_corners(rows, corners), samples, run, invocation),
            "compression.png": plot_compression(spec, corners, run, invocation),
            "wake.png": plot_wake(spec, corners, run, invocation),
            "modes.rst": modes_rst(spec, corners, run, invocation).encode(),
            "rows.rst": rows_rst(collected, corners, run, invocation).encode(),
        }
    except (DatasheetError, raw.RawError, measure.MeasureError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # written only once every file is made, so that a failed run leaves the last set whole
    out.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (out / name).write_bytes(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
