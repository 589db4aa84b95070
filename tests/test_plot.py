"""Datasheet plot tests."""

import numpy

from cruvel import plot
from synthetic import trapezoid, write_raw


PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def test_transient_plot_is_a_png(tmp_path):
    time = numpy.linspace(0, 20e-9, 2001)
    current = trapezoid(time, 1e-3, 31e-3, 0.3e-9, 100e-12, 200e-12, 2e-9)
    raw_path = write_raw(tmp_path / "tran.raw", {"time": time, "i(v.xload.vknee)": current})
    assert plot.main(["tran", str(raw_path), str(tmp_path / "laser.png"), "--start", "4e-9", "--stop", "20e-9"]) == 0
    assert (tmp_path / "laser.png").read_bytes()[:8] == PNG_MAGIC


def test_ac_plot_is_a_png(tmp_path):
    frequency = numpy.logspace(7, 10, 61)
    current = 0.04 / (1 + 1j * frequency / 1.5e9)
    raw_path = write_raw(tmp_path / "ac.raw", {"frequency": frequency + 0j, "i(v.xload.vknee)": current})
    assert plot.main(["ac", str(raw_path), str(tmp_path / "ac.png")]) == 0
    assert (tmp_path / "ac.png").read_bytes()[:8] == PNG_MAGIC


def test_window_outside_the_run_fails(tmp_path):
    time = numpy.linspace(0, 20e-9, 201)
    raw_path = write_raw(tmp_path / "tran.raw", {"time": time, "i(v.xload.vknee)": numpy.ones_like(time)})
    assert plot.main(["tran", str(raw_path), str(tmp_path / "laser.png"), "--start", "30e-9", "--stop", "40e-9"]) == 2
    assert not (tmp_path / "laser.png").exists()


def test_truncated_raw_file_fails(tmp_path):
    time = numpy.linspace(0, 20e-9, 201)
    raw_path = write_raw(tmp_path / "tran.raw", {"time": time, "i(v.xload.vknee)": numpy.ones_like(time)})
    raw_path.write_text(raw_path.read_text()[:-400])
    assert plot.main(["tran", str(raw_path), str(tmp_path / "laser.png")]) == 2
    assert not (tmp_path / "laser.png").exists()
