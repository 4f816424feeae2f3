import argparse
import json
import subprocess
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import measure
from .model import ModelError, chain_from_dict

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
SPOTS_HZ = np.arange(1, 9) * 1e9
COMPRESSION_HZ = (2e9, 3.5e9, 5e9)
POWERS_DBM = np.arange(-30.0, -3.0, 3.0)


class RecordError(ValueError):
    pass


def load(folder):
    """The model bench's output of one corner."""
    path = Path(folder) / "model.json"
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the model bench did not finish there") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not readable ({error})") from None
    try:
        chain = chain_from_dict(values["parameters"])
        transistors = {name: np.asarray(values["transistors"][name], dtype=float) for name in ("freq", "gain_db", "nf_db", "imbalance_db", "phase_err_deg")}
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    return chain, transistors


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def attempt(function, *args):
    """The figure, or the reason why there is none, for a record that keeps its failures."""
    try:
        return f"{function(*args):.2f}"
    except (ModelError, measure.MeasureError, ValueError) as error:
        return f"failed: {error}"


def corner_section(corner, chain, transistors):
    freq = transistors["freq"]
    lines = [corner, "-" * len(corner), ""]
    rows = []
    for spot in SPOTS_HZ:
        index = int(np.argmin(np.abs(freq - spot)))
        rows.append(
            (
                f"{spot / 1e9:.0f}",
                f"{chain.gain_db(spot):.2f}",
                f"{transistors['gain_db'][index]:.2f}",
                f"{chain.nf_db(spot):.2f}",
                f"{transistors['nf_db'][index]:.2f}",
                f"{chain.imbalance_db(spot):+.2f}",
                f"{transistors['imbalance_db'][index]:+.2f}",
                f"{chain.phase_error_deg(spot):.1f}",
                f"{transistors['phase_err_deg'][index]:.1f}",
            )
        )
    header = ("GHz", "gain model", "gain extr.", "NF model", "NF extr.", "imb. model", "imb. extr.", "phase model", "phase extr.")
    lines.append(table(header, rows))

    band = (freq >= 2e9) & (freq <= 5e9)
    model_gain = chain.gain_db(freq[band])
    model_nf = chain.nf_db(freq[band])
    lines.append(
        "From 2 to 5 GHz the model's least gain is {:.2f} dB and its greatest NF {:.2f} dB, where the "
        "transistors give {:.2f} dB and {:.2f} dB.\n".format(
            measure.worst(freq[band], model_gain, 2e9, 5e9, "min")[0],
            measure.worst(freq[band], model_nf, 2e9, 5e9, "max")[0],
            measure.worst(freq, transistors["gain_db"], 2e9, 5e9, "min")[0],
            measure.worst(freq, transistors["nf_db"], 2e9, 5e9, "max")[0],
        )
    )

    rows = [(f"{spot / 1e9:g}", attempt(chain.input_p1db_dbm, spot), attempt(chain.input_ip3_dbm, spot)) for spot in COMPRESSION_HZ]
    lines.append(table(("GHz", "input P1dB, dBm", "input IP3, dBm"), rows))

    rows = []
    for power in POWERS_DBM:
        rows.append((f"{power:.0f}",) + tuple(attempt(lambda spot: float(chain.compressed_gain_db(spot, power)), spot) for spot in COMPRESSION_HZ))
    lines.append(table(("available dBm",) + tuple(f"gain at {spot / 1e9:g} GHz, dB" for spot in COMPRESSION_HZ), rows))
    return "\n".join(lines)


def fault_section(clean_folder, fault_folder):
    rows = []
    for corner in CORNERS:
        try:
            clean, clean_transistors = load(Path(clean_folder) / corner)
            faulty, faulty_transistors = load(Path(fault_folder) / corner)
        except RecordError as error:
            rows.append((corner, f"failed: {error}", "", "", ""))
            continue

        def at(transistors):
            return float(np.interp(3.5e9, transistors["freq"], transistors["gain_db"]))

        rows.append(
            (
                corner,
                f"{clean.gain_db(3.5e9):.2f}",
                f"{faulty.gain_db(3.5e9):.2f}",
                f"{at(clean_transistors):.2f}",
                f"{at(faulty_transistors):.2f}",
            )
        )
    return table(("corner", "model", "model, fault", "transistors", "transistors, fault"), rows)


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return done.stdout.strip()


def write(folders, fault_folders, out):
    intro = (
        "These records come from the Python model, not from the transistors, because sweeps this "
        "long and fine do not fit in CI. Each corner's parameters are the ones that the model "
        "testbench fitted from each block alone, in the run ``signoff sim signoff/satbalun.toml "
        f"model`` (all four corners, balun core extracted) at commit {commit()} on "
        f"{datetime.now(timezone.utc):%Y-%m-%d}. The columns marked extr. are the transistors of "
        "the same run, with the core extracted, beside the model at the same frequency. Gain is "
        "the differential output over the input pin, with a 51 ohm source. NF is from 51 ohm at "
        "290 K. Imbalance is outp over outn in dB and phase is the distance from 180 degrees, "
        "both without mismatch."
    )
    compression = (
        "Compression is the model's only. Each stage's describing function was fitted to a "
        "stepped-power transient of that block alone at 3.5 GHz, so the figures at 2 and 5 GHz "
        "carry the frequency dependence of the linear gains only. A figure that could not be "
        "made says why."
    )
    parts = [
        "Model record",
        "============",
        "",
        ".. This file is generated by `make records` (satbalun/records.py); edit the generator, not this file.",
        "",
        textwrap.fill(intro, 92, break_on_hyphens=False),
        "",
        textwrap.fill(compression, 92, break_on_hyphens=False),
        "",
    ]
    for corner in CORNERS:
        try:
            chain, transistors = load(Path(folders) / corner)
        except RecordError as error:
            parts += [corner, "-" * len(corner), "", f"No record: {error}", ""]
            continue
        parts.append(corner_section(corner, chain, transistors))

    if fault_folders is not None:
        parts += [
            "Bias mirror-ratio fault",
            "-----------------------",
            "",
            "The patch tests/faults/mirror_ratio.patch, applied to a copy of the project, and the",
            "same model testbench run there at every corner. The model's gain at 3.5 GHz moves with",
            "the transistors', both printed below in dB.",
            "",
            fault_section(folders, fault_folders),
        ]
    Path(out).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the model record from the model testbench's run folders")
    parser.add_argument("folders", help="the model testbench's folder that holds one folder a corner")
    parser.add_argument("out", help="the record to write")
    parser.add_argument("--fault", help="the same folder from a copy with the mirror-ratio fault")
    arguments = parser.parse_args(argv)
    write(arguments.folders, arguments.fault, arguments.out)


if __name__ == "__main__":
    sys.exit(main())
