import math

import numpy as np
import pytest

from satbalun import gmid


def synthetic_sweeps(device):
    sign = 1 if device == "nmos" else -1
    vgs_grid, _ = gmid.expected_grid()
    vgs = np.tile(vgs_grid, len(gmid.VDS_V))
    vds = np.repeat(gmid.VDS_V, len(vgs_grid))
    thermal = 0.0259
    slope = 1.3
    sweeps = {}

    for vsb in gmid.VSB_V:
        vectors = {"v(g)": sign * vgs, "v(d)": sign * vds}
        threshold = 0.45 + 0.1 * vsb
        for index, length in enumerate(gmid.LENGTHS_UM):
            # ekv-style drain current, monotonic gm/id falling from weak to strong inversion
            overdrive = (vgs - threshold) / (2 * slope * thermal)
            softplus = np.log1p(np.exp(overdrive))
            scale = 1e-4 / length * (1 + 0.1 * vds)
            ids = scale * softplus**2
            gm = scale * 2 * softplus / (1 + np.exp(-overdrive)) / (2 * slope * thermal)
            cgg = 3e-15 * length / 0.13
            overlap = 4e-15
            values = {
                "ids": sign * ids, "gm": gm, "gmb": 0.12 * gm, "gds": 0.05 * ids / length,
                "vth": sign * np.full_like(vgs, threshold), "vdss": sign * 0.5 * (vgs - threshold + 0.2),
                "cgg": np.full_like(vgs, cgg), "cgs": np.full_like(vgs, 0.7 * cgg),
                "cgd": np.full_like(vgs, 0.05 * cgg), "cgsol": np.full_like(vgs, overlap),
                "cgdol": np.full_like(vgs, overlap), "cdb": np.full_like(vgs, 1e-16),
                "csb": np.full_like(vgs, 2e-16), "cjd": np.full_like(vgs, 1.8e-15),
                "cjs": np.full_like(vgs, 3e-15),
                "fug": gm / (2 * math.pi * (cgg + 2 * overlap)),
            }
            for parameter in gmid.OP_PARAMETERS:
                vectors[f"@{gmid.instance_name(device, index)}[{parameter}]"] = values[parameter]
        sweeps[vsb] = vectors
    return sweeps


@pytest.fixture
def table_dir(tmp_path):
    for device in gmid.DEVICES:
        table = gmid.make_table(device, "tt", synthetic_sweeps(device))
        gmid.write_table(gmid.table_path(tmp_path, device, "tt"), device, "tt", table, "synthetic")
    return tmp_path


def test_deck_contents():
    deck = gmid.make_deck("pmos", "ss_cold", "/pdk/cornerMOSlv.lib")
    assert ".lib /pdk/cornerMOSlv.lib mos_ss" in deck
    assert ".temp 0" in deck
    assert "xl0 d g 0 b sg13_lv_pmos w=10u l=0.13u ng=4" in deck
    assert "xl5 d g 0 b sg13_lv_pmos w=10u l=1u ng=4" in deck
    assert "dc vg -0.2 -1.2 -0.01 vd -0.3 -0.6 -0.3" in deck
    assert "alter vb dc=0.3" in deck
    assert "@n.xl5.nsg13_lv_pmos[cgdol]" in deck


def test_table_layout(table_dir):
    table = gmid.load_table(gmid.table_path(table_dir, "nmos", "tt"))
    rows = len(gmid.LENGTHS_UM) * len(gmid.VDS_V) * len(gmid.VSB_V) * 101
    assert len(table["vgs"]) == rows
    assert np.all(table["id_per_um"] > 0)
    text = gmid.table_path(table_dir, "nmos", "tt").read_text()
    assert "finger width = 2.5 um" in text


def test_lookup_at_gm_id(table_dir):
    row = gmid.lookup("nmos", "tt", 0.13, gm_id=14, table_dir=table_dir, drain_current=1e-3)
    assert row["gm_id"] == pytest.approx(14, rel=1e-3)
    assert row["w_um"] == pytest.approx(1e-3 / row["id_per_um"])
    assert row["gm_s"] == pytest.approx(14e-3, rel=1e-3)
    assert row["cgg_f"] == pytest.approx(row["cgg_per_um"] * row["w_um"])
    assert row["ng"] == round(row["w_um"] / 2.5)


def test_lookup_at_density_matches_gm_id(table_dir):
    by_gm_id = gmid.lookup("pmos", "tt", 0.13, gm_id=10, table_dir=table_dir)
    by_density = gmid.lookup("pmos", "tt", 0.13, jd=by_gm_id["id_per_um"], table_dir=table_dir)
    assert by_density["gm_id"] == pytest.approx(10, rel=1e-2)
    assert by_density["vgs"] == pytest.approx(by_gm_id["vgs"], abs=1e-3)


def test_lookup_interpolates_between_lengths(table_dir):
    short = gmid.lookup("nmos", "tt", 0.15, gm_id=12, table_dir=table_dir)
    long = gmid.lookup("nmos", "tt", 0.2, gm_id=12, table_dir=table_dir)
    middle = gmid.lookup("nmos", "tt", 0.175, gm_id=12, table_dir=table_dir)
    assert middle["id_per_um"] == pytest.approx(0.5 * (short["id_per_um"] + long["id_per_um"]))


def test_lookup_rejects_out_of_range(table_dir):
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 0.13, gm_id=100, table_dir=table_dir)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 2.0, gm_id=10, table_dir=table_dir)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", "tt", 0.13, gm_id=10, jd=1e-6, table_dir=table_dir)
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nmos", "ss_cold", 0.13, gm_id=10, table_dir=table_dir)


def test_make_table_rejects_short_sweep():
    sweeps = synthetic_sweeps("nmos")
    for name, values in sweeps[0.0].items():
        sweeps[0.0][name] = values[:-1]
    with pytest.raises(gmid.BuildError):
        gmid.make_table("nmos", "tt", sweeps)


def test_make_table_rejects_wrong_gate_capacitance():
    sweeps = synthetic_sweeps("nmos")
    sweeps[0.3]["@n.xl2.nsg13_lv_nmos[cgdol]"] = sweeps[0.3]["@n.xl2.nsg13_lv_nmos[cgdol]"] * 2
    with pytest.raises(gmid.BuildError):
        gmid.make_table("nmos", "tt", sweeps)


def test_read_data_rejects_missing_vector(tmp_path):
    names = ["v-sweep"] + gmid.vector_names("nmos")[:-1]
    path = tmp_path / "data.txt"
    path.write_text(" ".join(names) + "\n" + " ".join(["1.0"] * len(names)) + "\n")
    with pytest.raises(gmid.BuildError):
        gmid.read_data(path, "nmos", "test")
    with pytest.raises(gmid.BuildError):
        gmid.read_data(tmp_path / "absent.txt", "nmos", "test")


def test_check_log_flags_failures():
    gmid.check_log("No. of Data Rows : 202\nngspice-45 done\n", "test")
    with pytest.raises(gmid.BuildError):
        gmid.check_log("Error: no such vector @n.xl0.nsg13_lv_nmos[bogus]\n", "test")
    with pytest.raises(gmid.BuildError):
        gmid.check_log("doAnalyses: TRAN:  Timestep too small\n", "test")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.BuildError, match="PDK_ROOT"):
        gmid.pdk_paths()
