import argparse
import concurrent.futures
import functools
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", 0.0),
    "ss_hot": ("mos_ss", 85.0),
    "ff_cold": ("mos_ff", 0.0),
    "ff_hot": ("mos_ff", 85.0),
}

LENGTHS_UM = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0)
VDS_V = (0.3, 0.6)
VSB_V = (0.0, 0.3)
VGS_START_V = 0.2
VGS_STOP_V = 1.2
VGS_STEP_V = 0.01
WIDTH_UM = 10.0
FINGERS = 4
FINGER_WIDTH_UM = WIDTH_UM / FINGERS

OP_PARAMETERS = (
    "ids", "gm", "gmb", "gds", "vth", "vdss",
    "cgg", "cgs", "cgd", "cgsol", "cgdol",
    "cdb", "csb", "cjd", "cjs", "fug",
)

COLUMNS = (
    ("l_um", "um", "drawn gate length"),
    ("vgs", "V", "gate-source voltage magnitude"),
    ("vds", "V", "drain-source voltage magnitude"),
    ("vsb", "V", "source-bulk reverse bias"),
    ("id_per_um", "A/um", "drain current per um of width"),
    ("gm_id", "1/V", "gm / ID"),
    ("ft_hz", "Hz", "gm / (2 pi Cgg) with Cgg including overlap"),
    ("gds_id", "1/V", "gds / ID"),
    ("gm_gds", "1", "intrinsic gain"),
    ("gmb_gm", "1", "body transconductance ratio"),
    ("vth", "V", "threshold voltage magnitude"),
    ("vdsat", "V", "saturation voltage magnitude"),
    ("cgg_per_um", "F/um", "total gate capacitance including overlap"),
    ("cgs_per_um", "F/um", "gate-source capacitance including overlap"),
    ("cgd_per_um", "F/um", "gate-drain capacitance including overlap"),
    ("cdb_per_um", "F/um", "drain-bulk capacitance, junction plus intrinsic"),
    ("cjd_per_um", "F/um", "drain junction capacitance"),
    ("csb_per_um", "F/um", "source-bulk capacitance, junction plus intrinsic"),
)
COLUMN_NAMES = tuple(name for name, _, _ in COLUMNS)

FAILURE_MARKERS = (
    "error",
    "no such vector",
    "singular matrix",
    "timestep too small",
    "gmin stepping failed",
    "source stepping failed",
    "analysis failed",
    "not converge",
)


class BuildError(RuntimeError):
    pass


# pdk paths

def pdk_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set (expected e.g. /opt/pdk)")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "models": ngspice_dir / "models" / "cornerMOSlv.lib",
        "psp": ngspice_dir / "osdi" / "psp103.osdi",
        "r3": ngspice_dir / "osdi" / "r3_cmc.osdi",
    }
    for path in paths.values():
        if not path.is_file():
            raise BuildError(f"PDK file not found: {path}")
    return paths


# deck

def instance_name(device, index):
    return f"n.xl{index}.n{DEVICES[device]}"


def vector_names(device):
    names = ["v(g)", "v(d)"]
    for index in range(len(LENGTHS_UM)):
        names += [f"@{instance_name(device, index)}[{parameter}]" for parameter in OP_PARAMETERS]
    return names


def data_file(device, corner, vsb):
    return f"{device}_{corner}_vsb{round(vsb * 1000)}mv.txt"


def make_deck(device, corner, models):
    library, temperature = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    cell = DEVICES[device]

    lines = [
        f"* {cell} gm/id sweep, {library}, {temperature:g} C",
        f".lib {models} {library}",
        f".temp {temperature:g}",
        "",
        f"vd d 0 {sign * VDS_V[-1]:g}",
        f"vg g 0 {sign * VGS_START_V:g}",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xl{index} d g 0 b {cell} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")

    vectors = " ".join(vector_names(device))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {vectors}",
    ]
    for vsb in VSB_V:
        # grounded source, reverse bias on the bulk
        lines += [
            f"alter vb dc={-sign * vsb:g}",
            f"dc vg {sign * VGS_START_V:g} {sign * VGS_STOP_V:g} {sign * VGS_STEP_V:g}"
            f" vd {sign * VDS_V[0]:g} {sign * VDS_V[-1]:g} {sign * (VDS_V[-1] - VDS_V[0]):g}",
            f"wrdata {data_file(device, corner, vsb)} {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def write_spiceinit(folder, paths):
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {paths['psp']}",
        f"osdi {paths['r3']}",
        "",
    ])
    (folder / ".spiceinit").write_text(text)


# simulation

def check_log(log, label):
    for line in log.splitlines():
        if any(marker in line.lower() for marker in FAILURE_MARKERS):
            raise BuildError(f"{label}: ngspice reported '{line.strip()}'")


def expected_grid():
    count = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    vgs = VGS_START_V + VGS_STEP_V * np.arange(count)
    return vgs, len(VDS_V) * count


def read_data(path, device, label):
    if not path.is_file():
        raise BuildError(f"{label}: ngspice wrote no data file {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
    expected = ["v-sweep"] + vector_names(device)
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        missing = sorted(set(name.lower() for name in expected) - set(name.lower() for name in header))
        raise BuildError(f"{label}: unexpected columns in {path.name}, missing {missing or 'none'}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BuildError(f"{label}: cannot parse {path.name}: {error}") from error
    if data.shape[1] != len(expected):
        raise BuildError(f"{label}: {path.name} has {data.shape[1]} columns, expected {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise BuildError(f"{label}: {path.name} contains non-finite values")
    return {name: data[:, column] for column, name in enumerate(expected)}


def run_ngspice(device, corner, work_dir, models):
    label = f"{device} {corner}"
    deck = work_dir / f"{device}_{corner}.sp"
    deck.write_text(make_deck(device, corner, models))
    for vsb in VSB_V:
        (work_dir / data_file(device, corner, vsb)).unlink(missing_ok=True)

    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=work_dir, capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (work_dir / f"{device}_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise BuildError(f"{label}: ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    check_log(log, label)

    return {vsb: read_data(work_dir / data_file(device, corner, vsb), device, label) for vsb in VSB_V}


# table

def make_table(device, corner, sweeps):
    label = f"{device} {corner}"
    sign = 1 if device == "nmos" else -1
    vgs_grid, points = expected_grid()
    blocks = []

    for vsb, vectors in sweeps.items():
        if len(vectors["v(g)"]) != points:
            raise BuildError(f"{label}: vsb {vsb:g} V sweep has {len(vectors['v(g)'])} points, expected {points}")
        vgs = sign * vectors["v(g)"]
        vds = sign * vectors["v(d)"]
        if not np.allclose(vgs, np.tile(vgs_grid, len(VDS_V)), atol=1e-6):
            raise BuildError(f"{label}: gate sweep does not match the expected grid")
        if not np.allclose(vds, np.repeat(VDS_V, len(vgs_grid)), atol=1e-6):
            raise BuildError(f"{label}: drain sweep does not match the expected grid")

        for index, length in enumerate(LENGTHS_UM):
            def op(parameter):
                return vectors[f"@{instance_name(device, index)}[{parameter}]"]

            ids = np.abs(op("ids"))
            gm = np.abs(op("gm"))
            if np.any(ids <= 0) or np.any(gm <= 0):
                raise BuildError(f"{label}: non-positive current or gm at L = {length:g} um")
            cgg = op("cgg") + op("cgsol") + op("cgdol")
            if np.any(cgg <= 0):
                raise BuildError(f"{label}: non-positive gate capacitance at L = {length:g} um")
            gds = np.abs(op("gds"))

            # the model's cgg leaves out the overlap terms, which are added here and checked against fug
            ft = gm / (2 * math.pi * cgg)
            if np.any(np.abs(ft / op("fug") - 1) > 0.01):
                raise BuildError(f"{label}: gm / (2 pi Cgg) disagrees with fug at L = {length:g} um")

            columns = {
                "l_um": np.full_like(ids, length),
                "vgs": vgs,
                "vds": vds,
                "vsb": np.full_like(ids, vsb),
                "id_per_um": ids / WIDTH_UM,
                "gm_id": gm / ids,
                "ft_hz": ft,
                "gds_id": gds / ids,
                "gm_gds": gm / gds,
                "gmb_gm": np.abs(op("gmb")) / gm,
                "vth": np.abs(op("vth")),
                "vdsat": np.abs(op("vdss")),
                "cgg_per_um": cgg / WIDTH_UM,
                "cgs_per_um": (op("cgs") + op("cgsol")) / WIDTH_UM,
                "cgd_per_um": (op("cgd") + op("cgdol")) / WIDTH_UM,
                "cdb_per_um": (op("cdb") + op("cjd")) / WIDTH_UM,
                "cjd_per_um": op("cjd") / WIDTH_UM,
                "csb_per_um": (op("csb") + op("cjs")) / WIDTH_UM,
            }
            blocks.append(np.column_stack([columns[name] for name in COLUMN_NAMES]))

    table = np.vstack(blocks)
    order = np.lexsort((table[:, 1], table[:, 2], table[:, 3], table[:, 0]))
    return table[order]


def table_path(table_dir, device, corner):
    return Path(table_dir) / f"{device}_{corner}.csv"


def write_table(path, device, corner, table, pdk_models):
    library, temperature = CORNERS[corner]
    header = [
        f"# {DEVICES[device]}, {library}, {temperature:g} C",
        f"# w = {WIDTH_UM:g} um, ng = {FINGERS}, finger width = {FINGER_WIDTH_UM:g} um",
        f"# models: {pdk_models}",
        "# junction capacitance per um holds for this finger width only",
        "# units: " + ", ".join(f"{name} [{unit}]" for name, unit, _ in COLUMNS),
        ",".join(COLUMN_NAMES),
    ]
    body = "\n".join(",".join(f"{value:.7g}" for value in row) for row in table)
    temporary = path.with_suffix(".csv.tmp")
    temporary.write_text("\n".join(header) + "\n" + body + "\n")
    os.replace(temporary, path)


def build(out_dir, jobs=2):
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not on PATH")
    paths = pdk_paths()
    out_dir = Path(out_dir)
    work_dir = out_dir / "ngspice"
    work_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work_dir, paths)

    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    tables = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {
            pool.submit(run_ngspice, device, corner, work_dir, paths["models"]): (device, corner)
            for device, corner in runs
        }
        try:
            for future in concurrent.futures.as_completed(futures):
                device, corner = futures[future]
                tables[device, corner] = make_table(device, corner, future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    # tables are written only after every run has passed to avoid a partial set
    written = []
    for device, corner in runs:
        path = table_path(out_dir, device, corner)
        write_table(path, device, corner, tables[device, corner], paths["models"])
        written.append(path)
    return written


# lookup

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table {path}, run 'python3 -m satbalun.gmid build' first")
    return read_table(str(path), path.stat().st_mtime_ns)


@functools.lru_cache(maxsize=None)
def read_table(path, modified):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    header = lines[0].strip().split(",")
    if tuple(header) != COLUMN_NAMES:
        raise ValueError(f"{path}: unexpected columns {header}")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    return {name: data[:, column] for column, name in enumerate(header)}


def grid_weights(values, target, name):
    grid = np.unique(values)
    close = np.isclose(grid, target, rtol=0, atol=1e-6)
    if np.any(close):
        return [(grid[np.argmax(close)], 1.0)]
    if target < grid[0] or target > grid[-1]:
        raise ValueError(f"{name} = {target:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = np.searchsorted(grid, target)
    low, high = grid[upper - 1], grid[upper]
    fraction = (target - low) / (high - low)
    return [(low, 1.0 - fraction), (high, fraction)]


def curve_row(table, mask, gm_id, jd):
    vgs = table["vgs"][mask]
    order = np.argsort(vgs)
    curve = {name: values[mask][order] for name, values in table.items()}
    vgs = curve["vgs"]

    if gm_id is not None:
        # gm/ID peaks in weak inversion and falls off again at very low current,
        # so only the branch above the peak is used
        peak = int(np.argmax(curve["gm_id"]))
        branch = curve["gm_id"][peak:]
        if gm_id > branch[0] or gm_id < branch[-1]:
            raise ValueError(f"gm/ID = {gm_id:g} /V is outside {branch[-1]:.3g} to {branch[0]:.3g} /V")
        if np.any(np.diff(branch) > 0):
            raise ValueError("gm/ID is not monotonic above its peak")
        target_vgs = np.interp(gm_id, branch[::-1], vgs[peak:][::-1])
    else:
        density = curve["id_per_um"]
        if np.any(np.diff(density) <= 0):
            raise ValueError("current density is not monotonic in Vgs")
        if jd < density[0] or jd > density[-1]:
            raise ValueError(f"jd = {jd:g} A/um is outside {density[0]:.3g} to {density[-1]:.3g} A/um")
        target_vgs = np.interp(math.log(jd), np.log(density), vgs)

    return {name: float(np.interp(target_vgs, vgs, values)) for name, values in curve.items()}


def lookup(device, corner, l_um, gm_id=None, jd=None, vds=0.6, vsb=0.0,
           table_dir="build/gmid", drain_current=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}, expected one of {sorted(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}, expected one of {sorted(CORNERS)}")
    if (gm_id is None) == (jd is None):
        raise ValueError("give exactly one of gm_id and jd")
    if jd is not None and jd <= 0:
        raise ValueError("jd must be positive")

    table = load_table(table_path(table_dir, device, corner))

    # multilinear interpolation between the nearest grid lengths and biases
    row = dict.fromkeys(COLUMN_NAMES, 0.0)
    for length, length_weight in grid_weights(table["l_um"], l_um, "L"):
        for drain, drain_weight in grid_weights(table["vds"], vds, "Vds"):
            for bulk, bulk_weight in grid_weights(table["vsb"], vsb, "Vsb"):
                mask = (
                    np.isclose(table["l_um"], length, atol=1e-9)
                    & np.isclose(table["vds"], drain, atol=1e-9)
                    & np.isclose(table["vsb"], bulk, atol=1e-9)
                )
                point = curve_row(table, mask, gm_id, jd)
                weight = length_weight * drain_weight * bulk_weight
                for name in COLUMN_NAMES:
                    row[name] += weight * point[name]

    library, temperature = CORNERS[corner]
    result = {"device": DEVICES[device], "corner": corner, "library": library, "temp_c": temperature}
    result.update(row)
    result["l_um"], result["vds"], result["vsb"] = l_um, vds, vsb

    if drain_current is not None:
        width = drain_current / row["id_per_um"]
        result.update({
            "id_a": drain_current,
            "w_um": width,
            "ng": max(1, round(width / FINGER_WIDTH_UM)),
            "gm_s": row["gm_id"] * drain_current,
            "gds_s": row["gds_id"] * drain_current,
            "cgg_f": row["cgg_per_um"] * width,
            "cgd_f": row["cgd_per_um"] * width,
            "cdb_f": row["cdb_per_um"] * width,
        })
    return result


# command line

UNITS = {name: unit for name, unit, _ in COLUMNS}
UNITS.update({"temp_c": "C", "id_a": "A", "w_um": "um", "gm_s": "S", "gds_s": "S",
              "cgg_f": "F", "cgd_f": "F", "cdb_f": "F"})


def format_result(result):
    lines = [f"{result['device']}  {result['corner']} ({result['library']}, {result['temp_c']:g} C)"]
    for name, value in result.items():
        if name in ("device", "corner", "library", "temp_c"):
            continue
        unit = UNITS.get(name, "")
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4g}"
        lines.append(f"  {name:<11} {text:>11} {unit}".rstrip())
    return "\n".join(lines)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m satbalun.gmid", description="gm/ID tables of the sg13_lv devices")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="run the ngspice sweeps and write the tables")
    build_parser.add_argument("--out", default="build/gmid", help="table folder (default build/gmid)")
    build_parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2 (default 2)")

    lookup_parser = commands.add_parser("lookup", help="interpolate a table at a gm/ID or current density")
    lookup_parser.add_argument("device", choices=sorted(DEVICES))
    lookup_parser.add_argument(
        "--corner", default="tt", choices=list(CORNERS),
        help="; ".join(f"{name}: {library} at {temperature:g} C" for name, (library, temperature) in CORNERS.items()),
    )
    lookup_parser.add_argument("--l", type=float, required=True, help="gate length in um")
    target = lookup_parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    target.add_argument("--jd", type=float, help="drain current density in A/um")
    lookup_parser.add_argument("--vds", type=float, default=0.6, help="|Vds| in V (default 0.6)")
    lookup_parser.add_argument("--vsb", type=float, default=0.0, help="source-bulk reverse bias in V (default 0)")
    lookup_parser.add_argument("--id", type=float, help="drain current in A, adds width, gm and capacitances")
    lookup_parser.add_argument("--tables", default="build/gmid", help="table folder (default build/gmid)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)

    if arguments.command == "build":
        start = time.monotonic()
        try:
            written = build(arguments.out, arguments.jobs)
        except (BuildError, subprocess.TimeoutExpired) as error:
            print(f"gmid build failed: {error}", file=sys.stderr)
            return 1
        print(f"wrote {len(written)} tables to {arguments.out} in {time.monotonic() - start:.1f} s")
        return 0

    try:
        result = lookup(
            arguments.device, arguments.corner, arguments.l,
            gm_id=arguments.gmid, jd=arguments.jd, vds=arguments.vds, vsb=arguments.vsb,
            table_dir=arguments.tables, drain_current=arguments.id,
        )
    except (ValueError, FileNotFoundError) as error:
        print(f"gmid lookup failed: {error}", file=sys.stderr)
        return 1
    print(format_result(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
