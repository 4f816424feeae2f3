import numpy as np
import pytest

from satbalun import raw
from satbalun.raw import RawError

CORNER_HZ = 1 / (2 * np.pi * 1e3 * 159.155e-12)


def lines_of(path):
    return path.read_text().split("\n")


def write(tmp_path, lines, name="case.raw"):
    target = tmp_path / name
    target.write_text("\n".join(lines))
    return target


def replace_once(lines, old, new):
    hits = [index for index, line in enumerate(lines) if line == old]
    assert len(hits) >= 1, old
    changed = list(lines)
    changed[hits[0]] = new
    return changed


# good files

def test_rc_lowpass_holds_both_plots(cases):
    plots = raw.read(cases / "rc_lowpass.raw")

    assert [each.name for each in plots] == ["AC Analysis", "Transient Analysis"]
    ac, tran = plots
    assert ac.title.startswith("rc low-pass")
    assert list(ac.vectors) == ["frequency", "v(out)", "v(in)"]
    assert list(tran.vectors) == ["time", "v(out)", "v(in)"]
    assert ac.complex and not tran.complex
    assert ac["v(out)"].dtype == complex
    assert tran["v(out)"].dtype == float
    assert ac.scale.dtype == float
    assert len(ac.scale) == 41 and len(tran.scale) == 129
    assert ac.scale[0] == pytest.approx(1e4) and ac.scale[-1] == pytest.approx(1e8)
    assert tran.scale[0] == 0 and tran.scale[-1] == pytest.approx(3e-6)


def test_ac_matches_the_rc_corner(cases):
    ac = raw.plot(cases / "rc_lowpass.raw", "AC")
    expected = 1 / (1 + 1j * ac.scale / CORNER_HZ)

    np.testing.assert_allclose(ac["v(out)"] / ac["v(in)"], expected, rtol=1e-4, atol=1e-9)
    np.testing.assert_array_equal(ac["v(in)"], np.ones(41))


def test_plot_picks_by_name(cases):
    path = cases / "rc_lowpass.raw"

    assert raw.plot(path, "Transient").name == "Transient Analysis"
    assert raw.plot(path, "AC").name == "AC Analysis"
    with pytest.raises(RawError, match="2 plots"):
        raw.plot(path)
    with pytest.raises(RawError, match="no plot"):
        raw.plot(path, "Noise")


def test_single_plot_needs_no_name(cases):
    sp = raw.plot(cases / "tee_3port.raw")

    assert sp.name == "SP Analysis"
    assert list(sp.vectors)[1:] == [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
    assert sp.scale == pytest.approx(np.linspace(1e8, 1e9, 10))


def test_lookup_ignores_case_and_refuses_missing_vectors(cases):
    ac = raw.plot(cases / "rc_lowpass.raw", "AC")

    np.testing.assert_array_equal(ac["V(OUT)"], ac["v(out)"])
    assert "V(in)" in ac and "v(nokit)" not in ac
    with pytest.raises(RawError, match="v\\(nokit\\)"):
        ac["v(nokit)"]
    with pytest.raises(RawError):
        ac.vectors["v(outp)"]


def test_scale_of_a_complex_plot_is_real(cases):
    sp = raw.plot(cases / "tee_3port.raw")

    assert np.isrealobj(sp.scale)
    assert np.iscomplexobj(sp["frequency"])


# missing and empty files

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        raw.read(tmp_path / "absent.raw")
    with pytest.raises(RawError):
        raw.plot(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    with pytest.raises(RawError, match="empty"):
        raw.read(write(tmp_path, ["", ""]))


def test_binary_bytes(tmp_path):
    target = tmp_path / "binary.raw"
    target.write_bytes(b"Title: x\n\xff\xfe\x00\x01\n")
    with pytest.raises(RawError, match="ASCII"):
        raw.read(target)


# files cut short

def test_every_cut_of_a_single_plot_fails(cases, tmp_path):
    lines = lines_of(cases / "tee_3port.raw")
    last_value = max(index for index, line in enumerate(lines) if line.strip())

    for keep in range(1, last_value + 1):
        with pytest.raises(RawError):
            raw.read(write(tmp_path, lines[:keep] + [""]))


def test_cut_inside_the_last_line_fails(cases, tmp_path):
    text = (cases / "tee_3port.raw").read_text().rstrip("\n")

    for cut in (1, 5, 20):
        target = tmp_path / "cut.raw"
        target.write_text(text[:-cut])
        with pytest.raises(RawError, match="cut short"):
            raw.read(target)


def test_last_point_missing_one_variable(cases, tmp_path):
    lines = lines_of(cases / "rc_lowpass.raw")
    while not lines[-1].strip():
        lines.pop()

    with pytest.raises(RawError, match="point 128 of 129, 2 of 3"):
        raw.read(write(tmp_path, lines[:-1] + [""]))


def test_cut_in_the_second_plot(cases, tmp_path):
    lines = lines_of(cases / "rc_lowpass.raw")
    second = [index for index, line in enumerate(lines) if line.startswith("Title:")][1]

    for keep in (second + 1, second + 6, second + 12, second + 40):
        with pytest.raises(RawError):
            raw.read(write(tmp_path, lines[:keep] + [""]))


def test_header_promising_more_points(cases, tmp_path):
    lines = replace_once(lines_of(cases / "tee_3port.raw"), "No. Points: 10", "No. Points: 11")

    with pytest.raises(RawError, match="cut short at point 10 of 11"):
        raw.read(write(tmp_path, lines))


def test_first_plot_promising_more_points(cases, tmp_path):
    lines = replace_once(lines_of(cases / "rc_lowpass.raw"), "No. Points: 41", "No. Points: 42")

    with pytest.raises(RawError, match="cut short at point 41 of 42"):
        raw.read(write(tmp_path, lines))


def test_header_promising_more_variables(cases, tmp_path):
    lines = replace_once(lines_of(cases / "tee_3port.raw"), "No. Variables: 10", "No. Variables: 11")

    with pytest.raises(RawError, match="10 of 11 variables"):
        raw.read(write(tmp_path, lines))


# garbled lines

def locate(lines, where):
    values = lines.index("Values:")
    found = {
        "value": values + 2,
        "index": lines.index(" 3\t4.000000000000000e+08,0.000000000000000e+00"),
        "variable": lines.index("\t4\ts_2_1\ts-param"),
        "points": lines.index("No. Points: 10"),
        "count": lines.index("No. Variables: 10"),
        "flags": lines.index("Flags: complex"),
        "values": values,
        "plotname": lines.index("Plotname: SP Analysis"),
    }
    return found[where]


@pytest.mark.parametrize(
    "where, garble",
    [
        ("value", lambda line: line.replace(".", ".1.", 1)),
        ("value", lambda line: line.split(",")[0]),
        ("value", lambda line: line.replace("e-0", "x-0", 1)),
        ("value", lambda line: line.replace(".", "_", 1)),
        ("value", lambda line: line + " 1.0"),
        ("value", lambda line: line + ",1.0"),
        ("value", lambda line: "\t,"),
        ("value", lambda line: ""),
        ("index", lambda line: line.replace(" 3", " 4", 1)),
        ("index", lambda line: line.replace(" 3", "3.0", 1)),
        ("variable", lambda line: line.replace("4", "5", 1)),
        ("variable", lambda line: "\t4\ts_2_1"),
        ("variable", lambda line: line.replace("s_2_1", "s_1_1")),
        ("points", lambda line: "No. Points: ten"),
        ("points", lambda line: "No. Points: 9"),
        ("count", lambda line: "No. Variables: 0"),
        ("flags", lambda line: "Flags: real"),
        ("flags", lambda line: "Flags: real complex"),
        ("values", lambda line: "Binary:"),
        ("values", lambda line: "Data:"),
        ("plotname", lambda line: line + "\nPlotname: again"),
    ],
)
def test_garbled_line(cases, tmp_path, where, garble):
    lines = lines_of(cases / "tee_3port.raw")
    assert raw.read(write(tmp_path, lines, "good.raw"))

    target = locate(lines, where)
    lines[target] = garble(lines[target])
    with pytest.raises(RawError):
        raw.read(write(tmp_path, lines))


def test_real_plot_refuses_a_complex_value(cases, tmp_path):
    lines = lines_of(cases / "rc_lowpass.raw")
    second = [index for index, line in enumerate(lines) if line.startswith("Title:")][1]
    value = lines.index("Values:", second) + 2
    lines[value] = lines[value] + ",0.0"

    with pytest.raises(RawError, match="bad number"):
        raw.read(write(tmp_path, lines))


def test_trailing_text_after_the_last_point(cases, tmp_path):
    lines = lines_of(cases / "tee_3port.raw") + ["stray text", ""]

    with pytest.raises(RawError, match="after the last point"):
        raw.read(write(tmp_path, lines))


# header fields

@pytest.mark.parametrize("field", ["Title:", "Plotname:", "Flags:", "No. Variables:", "No. Points:", "Variables:"])
def test_header_missing_a_field(cases, tmp_path, field):
    lines = [line for line in lines_of(cases / "tee_3port.raw") if not line.startswith(field)]

    with pytest.raises(RawError):
        raw.read(write(tmp_path, lines))


def test_optional_header_fields_may_go(cases, tmp_path):
    lines = [line for line in lines_of(cases / "tee_3port.raw") if not line.startswith(("Date:", "Command:"))]

    sp = raw.plot(write(tmp_path, lines))
    assert len(sp.scale) == 10


def test_not_a_number_is_read_as_written(cases, tmp_path):
    lines = lines_of(cases / "tee_3port.raw")
    lines[locate(lines, "value") + 1] = "\tnan,-nan"

    sp = raw.plot(write(tmp_path, lines))
    assert np.isnan(sp["s_1_2"][0])
    assert np.isfinite(sp["s_1_2"][1:]).all()


# repeated vector names, as in ngspice's noise summary

REPEATED = [
    "Title: noise summary",
    "Plotname: Noise Spectral Density Curves",
    "Flags: real",
    "No. Variables: 3",
    "No. Points: 1",
    "Variables:",
    "\t0\tfrequency\tfrequency",
    "\t1\tonoise_n.x1.nr1_end\tvoltage-density",
    "\t2\tonoise_n.x1.nr1_end\tvoltage-density",
    "Values:",
    " 0\t5e9",
    "\t2e-9",
    "\t7e-9",
    "",
]


def test_repeated_name_is_refused_by_default(tmp_path):
    with pytest.raises(RawError, match="twice"):
        raw.read(write(tmp_path, REPEATED))


def test_repeated_name_keeps_the_first_when_asked(tmp_path):
    (plot,) = raw.read(write(tmp_path, REPEATED), repeated="first")
    assert plot["onoise_n.x1.nr1_end"][0] == pytest.approx(2e-9)
    assert list(plot.vectors) == ["frequency", "onoise_n.x1.nr1_end"]


def test_unknown_repeated_policy(tmp_path):
    with pytest.raises(ValueError):
        raw.read(write(tmp_path, REPEATED), repeated="last")
