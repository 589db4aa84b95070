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


def run_corner(folder):
    """A corner whose header and netlist are empty files in a folder."""
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return characterise.Corner("tt", 1.8, 27.0, folder, folder / "header.spice", folder / "cells.spice")


MAIN_NODE_PARAMETERS = {"limiter_high": 1.6916, "limiter_low": 1.0514, "gate_swing": 0.2832}

FLAT_STEERING = """
.subckt core inp inn bootp bootn biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss
XM0 xsw_main vcas out vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5
XM1 tail gn xsw_dummy vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15
XM5 tail gp xsw_main vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15
.ends core
"""

CELL_STEERING = """
.subckt steering g1 g2 common out vcas vld npre vss
XM1 main g1 common vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15
XM2 dummy g2 common vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15
.ends steering
.subckt core inp inn bootp bootn biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss
XSW gp gn tail out vcas vld npre vss steering
.ends core
"""


def test_block_deck_points_its_includes_sets_its_parameters_and_names_its_nets(tmp_path):
    corner = run_corner(tmp_path)
    text = characterise.block_deck(corner, "main_node", MAIN_NODE_PARAMETERS, FLAT_STEERING)
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    assert f".include {characterise.FIXTURE}" in text
    assert ".param limiter_high=1.6916 limiter_low=1.0514 gate_swing=0.2832" in text
    assert "xcore.xsw_main" in text and "xcore.xsw.main" not in text
    schematic = characterise.block_deck(corner, "main_node", MAIN_NODE_PARAMETERS, CELL_STEERING)
    assert "Imain 0 xcore.xsw.main dc 0 ac 0" in schematic


@pytest.mark.parametrize("parameters", [{"limiter_high": 1.7, "limiter_low": 1.05}, {**MAIN_NODE_PARAMETERS, "vcas_shift": 0.1}])
def test_block_deck_with_a_parameter_missing_or_unknown_fails(tmp_path, parameters):
    with pytest.raises(characterise.BenchError):
        characterise.block_deck(run_corner(tmp_path), "main_node", parameters, FLAT_STEERING)


def test_switch_probe_finds_the_main_switch_by_its_terminals():
    # The extraction swapped the switch's drain and source, so its current counts negative.
    assert characterise.switch_probe(FLAT_STEERING) == ("@m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[id]", -1)
    assert characterise.switch_probe(CELL_STEERING) == ("@m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt[id]", 1)


@pytest.mark.parametrize("netlist", [FLAT_STEERING.replace("XM5 tail gp", "XM5 tail gn"), FLAT_STEERING.replace("XM1 tail gn xsw_dummy", "XM1 tail gp xsw_main"), "* no core\n"])
def test_switch_probe_without_exactly_one_main_switch_fails(netlist):
    with pytest.raises(characterise.BenchError):
        characterise.switch_probe(netlist)


def test_transistor_transient_steps_at_its_largest_step(monkeypatch, tmp_path):
    corner = run_corner(tmp_path)
    assert "tran 5p 118n 0 5p" in characterise.transient_deck(corner, "@m.x[id]")
    monkeypatch.setattr(characterise, "TRANSIENT_MAX_STEP", 2.5e-12)
    deck = characterise.transient_deck(corner, "@m.x[id]")
    assert "tran 2.5p 118n 0 2.5p" in deck
    assert "save i(v.xload.vknee) @m.x[id]" in deck


def test_gate_share_is_the_ratio_of_the_swings():
    frequency = numpy.geomspace(1e7, 2e10, 400)
    main = numpy.full(frequency.size, 0.02 - 0.01j)
    gate = 0.46 * main
    assert characterise.gate_share(frequency, gate, main) == pytest.approx(0.46, rel=1e-9)


@pytest.mark.parametrize("case", ["above one", "short sweep", "garbled"])
def test_gate_share_of_a_bad_run_fails(case):
    frequency = numpy.geomspace(1e7, 2e10, 400)
    main = numpy.full(frequency.size, 0.02 + 0j)
    gate = 0.46 * main
    if case == "above one":
        gate = 2 * main
    elif case == "short sweep":
        frequency = numpy.geomspace(1e7, 5e8, 400)
    else:
        gate = gate[:-3]
    with pytest.raises(characterise.BenchError):
        characterise.gate_share(frequency, gate, main)
