"""Bench post script tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from cruvel.notation import spice_number
from synthetic import PERIOD, sagging_low, trapezoid, write_raw, write_stress_case


ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^(\w+) = (\S+)$")

SIGNAL = "i(v.xload.vknee)"


def post(folder, *arguments):
    """Run python3 -m cruvel.post from the project root with SIGNOFF_DIR set; return status, figures, stderr."""

    # Run the post script as the benches do.
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), HOME=str(folder))
    run = subprocess.run(
        [sys.executable, "-m", "cruvel.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )

    # Every stdout line must be a figure.
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not name = number: {line!r}"
        figures[match[1]] = float(match[2])
    return run.returncode, figures, run.stderr


def write_tran(folder, high=31e-3, form="binary"):
    """Write tran.raw with a 1 mA to high laser current: 60 ps rise, 120 ps fall, 2.1 ns high time."""
    time = numpy.arange(0, 6 * PERIOD + 0.5e-12, 1e-12)
    current = trapezoid(time, 1e-3, high, 0.3e-9, 100e-12, 200e-12, 2.1e-9)
    return write_raw(folder / "tran.raw", {"time": time, "v(out)": current * 50, SIGNAL: current}, form=form)


def write_ac(folder):
    """Write ac.raw with a single-pole response at 1 GHz."""
    frequency = numpy.logspace(6, 10.5, 46)
    response = 30e-3 / (1 + 1j * frequency / 1e9)
    return write_raw(folder / "ac.raw", {"frequency": frequency + 0j, SIGNAL: response}, form="binary")


NGSPICE_DECK = """* pulsed laser current and a 1 GHz low-pass
I1 0 a PULSE(1m 31m 1n 100p 200p 1.95n 4n)
Vknee a b 0
R1 b 0 50
V2 in 0 AC 1
R2 in out 1k
C2 out 0 0.159155p
.control
tran 20p 24n
write tran.raw
ac dec 20 1meg 100g
write ac.raw
.endc
.end
"""


TRAN = ["tran", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "4"]


def test_tran_prints_rise_fall_dcd_swing_overshoot_and_tail(tmp_path):
    write_tran(tmp_path)
    status, figures, errors = post(tmp_path, *TRAN)
    assert status == 0, errors
    assert set(figures) == {"rise_ps", "fall_ps", "dcd_ps", "swing_ma", "overshoot_pct", "fall_tail_ps"}
    assert figures["rise_ps"] == pytest.approx(60, abs=0.2)
    assert figures["fall_ps"] == pytest.approx(120, abs=0.2)
    assert figures["dcd_ps"] == pytest.approx(100, abs=0.5)
    assert figures["swing_ma"] == pytest.approx(30, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["fall_tail_ps"] == pytest.approx(98, abs=0.2)
    assert "period 3" in errors
    assert not any(line.startswith("Error") for line in errors.splitlines())


def test_tran_takes_the_tail_band_in_amperes(tmp_path):
    write_tran(tmp_path)
    status, figures, errors = post(tmp_path, *TRAN, "--tail-band", "0.6m")
    assert status == 0, errors
    assert figures["fall_tail_ps"] == pytest.approx(96, abs=0.2)


def test_tran_says_when_the_low_level_never_settles(tmp_path):
    time = numpy.arange(0, 6 * PERIOD + 0.5e-12, 1e-12)
    write_raw(tmp_path / "tran.raw", {"time": time, SIGNAL: sagging_low(time, 1e-3, 31e-3, 1.5e-3)})
    status, figures, errors = post(tmp_path, *TRAN)
    assert status == 0, errors
    assert figures["fall_tail_ps"] == pytest.approx(1948, abs=3)
    assert "period 0: the current does not stay within 0.3 mA" in errors


@pytest.mark.parametrize("band", ["0", "-0.3m", "x", "nan"])
def test_tail_band_that_is_not_a_positive_number_fails_with_status_2(tmp_path, band):
    write_tran(tmp_path)
    status, figures, _ = post(tmp_path, *TRAN, "--tail-band", band)
    assert status == 2
    assert figures == {}


def test_tran_reads_an_ascii_file_given_by_raw_and_plain_numbers(tmp_path):
    path = write_tran(tmp_path, form="ascii")
    arguments = ["tran", "--signal", SIGNAL.upper(), "--start", "4e-9", "--period", "4e-9", "--count", "4"]
    status, figures, errors = post(tmp_path / "elsewhere", *arguments, "--raw", str(path))
    assert status == 0, errors
    assert figures["rise_ps"] == pytest.approx(60, abs=0.2)


def test_ac_prints_the_bandwidth_in_mhz(tmp_path):
    write_ac(tmp_path)
    status, figures, errors = post(tmp_path, "ac", "--signal", SIGNAL, "--reference", "50meg")
    assert status == 0, errors
    assert figures == {"bw_mhz": pytest.approx(1000, rel=0.01)}


def test_tran_and_ac_on_files_made_by_ngspice(tmp_path):
    (tmp_path / "run.sp").write_text(NGSPICE_DECK)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    # ngspice's samples skip the corner where the fall ends, so the band sits on the ramp (4 mA).
    status, figures, errors = post(tmp_path, "tran", "--signal", "i(vknee)", *TRAN[3:], "--tail-band", "3m")
    assert status == 0, errors
    assert figures == {
        "rise_ps": pytest.approx(60, abs=0.5),
        "fall_ps": pytest.approx(120, abs=0.5),
        "dcd_ps": pytest.approx(100, abs=0.5),
        "swing_ma": pytest.approx(30, rel=1e-3),
        "overshoot_pct": pytest.approx(0, abs=1e-3),
        "fall_tail_ps": pytest.approx(80, abs=0.5),
    }
    status, figures, errors = post(tmp_path, "ac", "--signal", "v(out)", "--reference", "50meg")
    assert status == 0, errors
    assert figures == {"bw_mhz": pytest.approx(1000, rel=0.01)}


def test_stress_prints_the_worst_voltage_and_fails_on_overstress(tmp_path):
    write_stress_case(tmp_path, mid_peak=2.4)
    status, figures, errors = post(tmp_path, "stress", "--limit", "1.98")
    assert status == 1
    assert figures == {"stress_worst_v": pytest.approx(2.2)}
    assert "xdut.xcore.xm1" in errors


def test_stress_under_the_limit_passes(tmp_path):
    raw_path, deck = write_stress_case(tmp_path)
    status, figures, errors = post(tmp_path, "stress", "--deck", str(deck), "--raw", str(raw_path))
    assert status == 0, errors
    assert figures == {"stress_worst_v": pytest.approx(1.2)}


def test_stress_report_leaves_an_overstress_to_the_row_on_its_margin(tmp_path):
    write_stress_case(tmp_path, mid_peak=2.4)
    status, figures, errors = post(tmp_path, "stress", "--limit", "1.98", "--figure", "stress_code1_v", "--report")
    assert status == 0
    assert figures["stress_code1_v"] == pytest.approx(2.2)
    assert figures["stress_code1_margin_mv"] == pytest.approx(1e3 * (1.98 * 1.001 + 1e-6 - 2.2), abs=1e-3)
    assert "xdut.xcore.xm1" in errors


def test_stress_report_gives_a_positive_margin_under_the_limit(tmp_path):
    raw_path, deck = write_stress_case(tmp_path)
    status, figures, _ = post(tmp_path, "stress", "--deck", str(deck), "--raw", str(raw_path), "--report")
    assert status == 0
    assert figures["stress_worst_margin_mv"] == pytest.approx(1e3 * (1.98 * 1.001 + 1e-6 - 1.2), abs=1e-3)


def test_stress_report_still_fails_on_a_missing_raw_file(tmp_path):
    _, deck = write_stress_case(tmp_path)
    status, figures, _ = post(tmp_path, "stress", "--deck", str(deck), "--raw", str(tmp_path / "none.raw"), "--report")
    assert status == 2 and figures == {}


def test_garbled_raw_file_fails_with_status_2(tmp_path):
    path = write_tran(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:", 1))
    status, figures, errors = post(tmp_path, *TRAN)
    assert status == 2
    assert figures == {}
    assert "Error" in errors and "No. Pts" in errors


def test_missing_raw_file_fails_with_status_2(tmp_path):
    status, figures, errors = post(tmp_path, *TRAN)
    assert status == 2
    assert figures == {}
    assert "tran.raw" in errors


def test_missing_signal_fails_with_status_2(tmp_path):
    write_tran(tmp_path)
    status, figures, errors = post(tmp_path, "tran", "--signal", "i(vnothing)", *TRAN[3:])
    assert status == 2
    assert figures == {}
    assert "i(vnothing)" in errors


def test_flat_laser_current_fails_the_check_with_status_1(tmp_path):
    write_tran(tmp_path, high=1e-3)
    status, figures, errors = post(tmp_path, *TRAN)
    assert status == 1
    assert figures == {}
    assert "not distinct" in errors


def test_window_past_the_data_fails_with_status_2(tmp_path):
    write_tran(tmp_path)
    status, figures, errors = post(tmp_path, "tran", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "6")
    assert status == 2
    assert figures == {}
    assert "runs past the data" in errors


@pytest.mark.parametrize("start", ["4x", "nan", ""])
def test_bad_number_fails_with_status_2(tmp_path, start):
    write_tran(tmp_path)
    status, figures, _ = post(tmp_path, "tran", "--signal", SIGNAL, "--start", start, "--period", "4n", "--count", "4")
    assert status == 2
    assert figures == {}


@pytest.mark.parametrize(
    "text, value",
    [("4n", 4e-9), ("1e-9", 1e-9), ("50meg", 50e6), ("50MEG", 50e6), ("1.98", 1.98), ("2.5G", 2.5e9),
     ("10f", 10e-15), ("3p", 3e-12), ("7u", 7e-6), ("2m", 2e-3), ("4k", 4e3), ("4ns", 4e-9), ("-.5", -0.5)],
)
def test_spice_numbers_take_their_suffix(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4x", "", "nan", "inf", "1e", "n4"])
def test_spice_number_refuses_other_text(text):
    with pytest.raises(ValueError):
        spice_number(text)
