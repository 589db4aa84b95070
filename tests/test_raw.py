"""Raw file reader tests."""

import subprocess
from pathlib import Path

import numpy
import pytest

from cruvel import raw
from synthetic import write_raw


DECK = Path(__file__).parent / "cases" / "raw_reader.sp"


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Folder with transient and AC raw files written by ngspice, binary and ASCII."""

    # Run ngspice on the tiny deck; a failure to run fails the tests.
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(DECK.read_text())
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("t.raw", "ta.raw", "a.raw", "aa.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


def test_binary_and_ascii_transient_files_agree(made):
    binary = raw.read(made / "t.raw")
    ascii = raw.read(made / "ta.raw")
    assert binary.plotname == ascii.plotname == "Transient Analysis"
    assert binary.names == ascii.names
    assert binary.names[0] == "time"
    assert not binary.complex
    for name in binary.names:
        assert numpy.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=0)


def test_binary_and_ascii_ac_files_agree_and_are_complex(made):
    binary = raw.read(made / "a.raw")
    ascii = raw.read(made / "aa.raw")
    assert binary.complex and ascii.complex
    assert binary.names[0] == "frequency"
    assert binary.axis.dtype == numpy.float64
    assert binary.axis[0] == pytest.approx(1e6)
    for name in binary.names:
        assert numpy.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=1e-300)
    assert binary.vector("v(in)") == pytest.approx(numpy.ones(binary.points))


def test_names_are_lower_case_with_hierarchy(made):
    plot = raw.read(made / "t.raw")
    assert "v(out)" in plot.names
    assert "i(v.xdut.vknee)" in plot.names
    assert "v(xdut.tail)" in plot.names
    assert plot.vector("V(OUT)") is plot.vector("v(out)")


def test_transient_values_follow_the_pulse(made):
    plot = raw.read(made / "t.raw")
    time = plot.vector("time")
    source = plot.vector("v(in)")
    assert source[numpy.searchsorted(time, 2e-9)] == pytest.approx(1.0)
    assert source[numpy.searchsorted(time, 4e-9)] == pytest.approx(0.0)


def test_absent_vector_error_names_the_vector_and_the_file(made):
    plot = raw.read(made / "t.raw")
    with pytest.raises(raw.RawError) as caught:
        plot.vector("v(nothing)")
    assert "v(nothing)" in str(caught.value) and "t.raw" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["t.raw", "a.raw"])
def test_binary_data_cut_short_fails(made, tmp_path, name):
    content = (made / name).read_bytes()
    (tmp_path / name).write_bytes(content[:-8])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / name)


@pytest.mark.parametrize("name", ["ta.raw", "aa.raw"])
def test_ascii_values_cut_short_fails(made, tmp_path, name):
    lines = (made / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / name)


def test_header_only_file_fails(made, tmp_path):
    text = (made / "ta.raw").read_text()
    (tmp_path / "header.raw").write_text(text.split("Values:")[0])
    with pytest.raises(raw.RawError, match="header ends"):
        raw.read(tmp_path / "header.raw")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("No. Points:", "No. Pints:", "unknown header line"),
        ("Variables:\n", "Varables:\n", "unknown header line"),
        ("Flags: real", "Flags: sideways", "Flags"),
        ("No. Points: 286", "No. Points: lots", "not a whole number"),
        ("No. Variables: 5", "No. Variables: five", "not a whole number"),
        ("No. Variables: 5", "No. Variables: 6", "says 6"),
        ("Plotname: Transient Analysis\n", "", "no Plotname"),
    ],
)
def test_garbled_header_fails(tmp_path, old, new, message):
    path = write_raw(tmp_path / "good.raw", sample_vectors(), form="binary")
    content = path.read_bytes()
    assert old.encode() in content
    (tmp_path / "bad.raw").write_bytes(content.replace(old.encode(), new.encode(), 1))
    with pytest.raises(raw.RawError, match=message):
        raw.read(tmp_path / "bad.raw")


def test_non_numeric_ascii_value_fails(tmp_path):
    path = write_raw(tmp_path / "good.raw", sample_vectors())
    text = path.read_text().replace("1.500000000000000e-01", "1.5e-01x", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(tmp_path / "bad.raw")


def test_complex_ascii_value_without_comma_fails(tmp_path):
    vectors = {"frequency": numpy.array([1e6, 1e7]) + 0j, "v(out)": numpy.array([1 + 1j, 2 - 1j])}
    path = write_raw(tmp_path / "good.raw", vectors)
    text = path.read_text().replace("2.000000000000000e+00,-1.000000000000000e+00", "2.0", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(raw.RawError, match="re,im"):
        raw.read(tmp_path / "bad.raw")


@pytest.mark.parametrize("form", ["ascii", "binary"])
@pytest.mark.parametrize("bad", [numpy.nan, numpy.inf])
def test_nan_or_inf_in_the_data_fails(tmp_path, form, bad):
    vectors = sample_vectors()
    vectors["v(out)"][2] = bad
    path = write_raw(tmp_path / "bad.raw", vectors, form=form)
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(path)


@pytest.mark.parametrize("form", ["ascii", "binary"])
def test_time_that_does_not_increase_fails(tmp_path, form):
    vectors = sample_vectors()
    vectors["time"][3] = vectors["time"][2]
    path = write_raw(tmp_path / "bad.raw", vectors, form=form)
    with pytest.raises(raw.RawError, match="does not increase"):
        raw.read(path)


def test_frequency_that_does_not_increase_fails(tmp_path):
    vectors = {"frequency": numpy.array([1e6, 1e8, 1e7]) + 0j, "v(out)": numpy.ones(3) + 0j}
    path = write_raw(tmp_path / "bad.raw", vectors, form="binary")
    with pytest.raises(raw.RawError, match="does not increase"):
        raw.read(path)


def test_data_after_the_plot_fails(tmp_path):
    path = write_raw(tmp_path / "good.raw", sample_vectors(), form="binary")
    (tmp_path / "long.raw").write_bytes(path.read_bytes() + bytes(8))
    with pytest.raises(raw.RawError, match="follow"):
        raw.read(tmp_path / "long.raw")


def test_synthetic_binary_and_ascii_files_read_back_exactly(tmp_path):
    vectors = sample_vectors()
    for form in ("ascii", "binary"):
        plot = raw.read(write_raw(tmp_path / f"{form}.raw", vectors, form=form))
        for name, values in vectors.items():
            assert plot.vector(name) == pytest.approx(values, rel=1e-14)


def test_raw_error_is_a_value_error():
    assert issubclass(raw.RawError, ValueError)


def sample_vectors():
    """Small transient vectors with values that print exactly."""
    time = numpy.arange(286) * 1e-10
    return {
        "time": time,
        "v(in)": numpy.full(286, 0.15),
        "v(out)": numpy.linspace(0, 1, 286),
        "i(v.xload.vknee)": numpy.full(286, 2e-3),
        "v(xdut.xcore.tail)": numpy.full(286, 0.5),
    }
