"""Model bench tests: block runs and their failures."""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from cruvel import characterise, spice


CASES = Path(__file__).parent / "cases"

def copy_case(name, folder):
    """Copy a test deck into a folder of its own."""
    target = folder / name
    shutil.copy(CASES / name, target)
    return target


def test_run_returns_printed_values(tmp_path):
    values = spice.run(copy_case("divider.sp", tmp_path), ["mid_v"])
    assert values["mid_v"] == pytest.approx(1.2, rel=1e-9)
    assert (tmp_path / "divider.log").is_file()


def test_run_fails_on_a_missing_value(tmp_path):
    with pytest.raises(spice.SimulationError, match="printed no out_v"):
        spice.run(copy_case("divider.sp", tmp_path), ["mid_v", "out_v"])


def test_run_fails_on_an_error_in_the_log(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown_model.sp failed"):
        spice.run(copy_case("unknown_model.sp", tmp_path), ["drain_a"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not installed"):
        spice.run(copy_case("divider.sp", tmp_path))


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_fails_when_a_block_run_fails(tmp_path, monkeypatch, capsys):
    # An empty header and netlist leave every block without its cells, so the first run fails.
    (tmp_path / "header.spice").write_text("* no models\n.param vdd=1.8\n.param vld=3.3\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
    }
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert characterise.main() == 1
    error = capsys.readouterr().err
    assert "Error: model: limiter.sp failed" in error
    assert not (tmp_path / "core.sp").exists()


def test_bench_refuses_a_corner_without_numbers(tmp_path):
    environment = {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "high",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path),
        "SIGNOFF_NETLIST": str(tmp_path),
    }
    with pytest.raises(characterise.BenchError, match="must be numbers"):
        characterise.corner_from_environment(environment)


def test_top_cell_is_the_cruvel_subcircuit_alone():
    text = characterise.top_cell()
    assert text.lower().startswith(".subckt cruvel ")
    assert text.lower().rstrip().endswith(".ends cruvel")
    assert ".include" not in text


def test_operating_point_check_allows_10_percent():
    characterise.check_current("test", 33.9e-3, 31e-3)
    with pytest.raises(characterise.BenchError, match="more than 10%"):
        characterise.check_current("test", 34.2e-3, 31e-3)


def test_negative_noise_terms_are_found(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text(
        "onoise_total = 8.9e-06\n"
        "onoise_total.m.xcore.xm0.msky130_fd_pr__nfet_g5v0d10v5 = -1.2e-07\n"
        "onoise_total.m.xcore.xm3.msky130_fd_pr__nfet_01v8 = 2.9e-06\n"
        "onoise_total_r.xload.rterm_thermal = nan\n"
    )
    assert characterise.negative_noise(log) == ["m.xcore.xm0.msky130_fd_pr__nfet_g5v0d10v5", "r.xload.rterm_thermal"]


def test_positive_noise_terms_pass(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("onoise_total = 8.9e-06\nonoise_total.m.xcore.xm3.msky130_fd_pr__nfet_01v8 = 2.9e-06\n")
    assert characterise.negative_noise(log) == []


def test_burst_record_of_a_fast_coupling_is_its_settled_record(monkeypatch):
    from test_model import driver

    monkeypatch.setattr(characterise, "RECORD_PERIODS", 200)
    periods, rest, lows, shift, error_pct, reference_pct = characterise.burst_record(driver(coupling_corner=10e6), 0.0)
    assert periods == 37
    assert rest == pytest.approx(16e-3, rel=1e-6)
    assert lows["burst_low_50ns_ma"] == pytest.approx(1e-3, rel=1e-3)
    assert abs(shift) < 1e-4
    assert error_pct == pytest.approx(reference_pct, abs=0.02)


# listed miss: with two poles at the input, the burst's first periods shift the offset as much as a slow droop does
@pytest.mark.xfail(strict=True, reason="listed miss: on the test driver's two equal input poles the slow coupling shifts the offset by 105 um, under three times the fast coupling's 59 um")
def test_burst_record_of_a_slow_coupling_moves_the_offset(monkeypatch):
    from test_model import driver

    monkeypatch.setattr(characterise, "RECORD_PERIODS", 200)
    fast = characterise.burst_record(driver(coupling_corner=10e6), 0.0)
    periods, _, lows, shift, error_pct, reference_pct = characterise.burst_record(driver(coupling_corner=2.5e6), 0.0)
    assert periods == 147
    assert lows["burst_low_50ns_ma"] > lows["burst_low_100ns_ma"] > 1e-3
    assert abs(shift) > 3 * abs(fast[3])
    assert error_pct > reference_pct


def test_burst_longer_than_the_record_fails():
    from test_model import driver

    with pytest.raises(characterise.BenchError, match="longer than the depth record"):
        characterise.burst_record(driver(coupling_corner=1e5), 0.0)


SCHEMATIC_CORE = """
.subckt follower in boot gate bias nbias nfall vdd vss
XM1 drain in source source sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15
.ends follower
.subckt core inp inn bootp bootn biasp biasn nbias vdac master vcas b3 b2 b1 b0 out vdd vld vss
XFP inp bootp gp biasp nbias nbias vdd vss follower
XFN inn bootn gn biasn nbias vss vdd vss follower
.ends core
"""

EXTRACTED_CORE = """
.subckt core inp inn bootp bootn biasp biasn nbias vdac master vcas b3 b2 b1 b0 out vdd vld vss
X0 xfp_drain inp xfp_source xfp_source sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15
X1 xfn_drain inn xfn_source xfn_source sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15
.ends core
"""


def test_inner_node_of_the_schematic_and_of_the_extraction():
    assert characterise.inner_node(SCHEMATIC_CORE, "xfp", "source") == "xcore.xfp.source"
    assert characterise.inner_node(SCHEMATIC_CORE, "XFN", "source") == "xcore.xfn.source"
    assert characterise.inner_node(EXTRACTED_CORE, "xfn", "source") == "xcore.xfn_source"


@pytest.mark.parametrize("netlist, net", [(SCHEMATIC_CORE, "sauce"), (EXTRACTED_CORE, "drain_x"), ("* no core\n", "source")])
def test_inner_node_that_is_not_there_fails(netlist, net):
    with pytest.raises(characterise.BenchError):
        characterise.inner_node(netlist, "xfp", net)


def test_gate_load_is_the_source_capacitance_over_the_gate_share():
    # 1.8 pF on the source behind 40 mS, with 93% of the source's swing on the gate: 1.935 pF at the gate.
    frequency = numpy.geomspace(1e7, 2e10, 400)
    admittance = 40e-3 + 2j * math.pi * frequency * 1.8e-12
    gate = numpy.full(frequency.size, 0.93 + 0.01j)
    share = abs(0.93 + 0.01j)
    assert characterise.gate_load(frequency, admittance, gate) == pytest.approx(1.8e-12 / share, rel=1e-6)


@pytest.mark.parametrize("case", ["inductive", "short sweep", "no gate", "garbled"])
def test_gate_load_of_a_bad_run_fails(case):
    frequency = numpy.geomspace(1e7, 2e10, 400)
    admittance = 2j * math.pi * frequency * 1.8e-12
    gate = numpy.full(frequency.size, 0.93 + 0j)
    if case == "inductive":
        admittance = -admittance
    elif case == "short sweep":
        frequency = numpy.geomspace(1e7, 5e8, 400)
    elif case == "no gate":
        gate = numpy.zeros(frequency.size, dtype=complex)
    else:
        admittance = admittance[:-3]
    with pytest.raises(characterise.BenchError):
        characterise.gate_load(frequency, admittance, gate)
