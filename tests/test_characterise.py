"""Model bench tests: block runs and their failures."""

import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from cruvel import characterise, raw, spice
from synthetic import trapezoid, write_raw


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

# Extracted core: flat, and cell 0's switch has its drain and source swapped
FLAT_STEERING = """
.subckt core inp inn bootp bootn biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss
X0 xsw_main0 vcas out vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5
X1 tail0 gp xsw_main0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15
X2 xsw_dummy0 gn tail0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15
X3 xsw_main1 gp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15
X4 xsw_dummy1 gn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15
X5 xsw_main2 gp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15
X6 xsw_dummy2 gn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15
X7 xsw_main3 gp tail3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15
X8 xsw_dummy3 gn tail3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15
X9 tail3 xdac_g3 vss vss sky130_fd_pr__nfet_01v8 w=1920 l=1
.ends core
"""

# Schematic core: the steering cell names its ports apart from the core's nets
CELL_STEERING = """
.subckt steering g1 g2 b1 b2 t0 t1 t2 t3 out vcas vld npre vss
XM00 main0 g1 t0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15
XM01 dummy0 g2 t0 vss sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15
XM10 main1 g1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15
XM11 dummy1 g2 t1 vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15
XM20 main2 g1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15
XM21 dummy2 g2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15
XM30 main3 g1 t3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15
XM31 dummy3 g2 t3 vss sky130_fd_pr__nfet_01v8_lvt w=528 l=0.15
.ends steering
.subckt core inp inn bootp bootn biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss
XSW gp gn bootp bootn tail0 tail1 tail2 tail3 out vcas vld npre vss steering
.ends core
"""


def test_cell_nets_of_the_schematic_and_of_the_extraction():
    tails = ["xcore.tail0", "xcore.tail1", "xcore.tail2", "xcore.tail3"]
    assert characterise.cell_nets(CELL_STEERING) == (tails, ["xcore.xsw.main0", "xcore.xsw.main1", "xcore.xsw.main2", "xcore.xsw.main3"])
    assert characterise.cell_nets(FLAT_STEERING) == (tails, ["xcore.xsw_main0", "xcore.xsw_main1", "xcore.xsw_main2", "xcore.xsw_main3"])


@pytest.mark.parametrize(
    "netlist",
    [
        CELL_STEERING.replace("main3 g1 t3", "main4 g1 t3"),
        FLAT_STEERING.replace("xsw_main3", "xsw_main4"),
        CELL_STEERING.replace(" tail3 ", " tail4 "),
        "* no core\n",
    ],
)
def test_cell_nets_with_a_cell_missing_fail(netlist):
    with pytest.raises(characterise.BenchError):
        characterise.cell_nets(netlist)


def test_core_net_refuses_a_port():
    assert characterise.core_net(FLAT_STEERING, "TAIL2") == "xcore.tail2"
    with pytest.raises(characterise.BenchError, match="no inner net out"):
        characterise.core_net(FLAT_STEERING, "out")


def test_cell_average_weighs_the_cells_by_their_units():
    # (1 + 2 * 2 + 4 * 3 + 8 * 4) / 15 = 49 / 15, and cell 0 lies 34 / 15 from it.
    values = [numpy.array([1.0, 1.0]), numpy.array([2.0, 2.0]), numpy.array([3.0, 3.0]), numpy.array([4.0, 4.0])]
    assert characterise.cell_average(values) == pytest.approx([49 / 15, 49 / 15], rel=1e-12)
    assert characterise.cell_spread(values) == pytest.approx(34 / 15, rel=1e-12)
    assert characterise.cell_spread([numpy.full(3, 0.8)] * 4) == 0


@pytest.mark.parametrize("values", [[numpy.ones(4)] * 3, [numpy.ones(4)] * 3 + [numpy.ones(5)]])
def test_cell_average_of_a_cell_missing_or_garbled_fails(values):
    with pytest.raises(characterise.BenchError):
        characterise.cell_average(values)


def cell_responses(frequency, per_unit):
    """Node voltages of four cells, one ampere a unit into each: 1 mS and C_N = u_N c_N on every node."""
    radians = 2j * math.pi * frequency
    return [unit / (unit * 1e-3 + radians * unit * capacitance) for unit, capacitance in zip(characterise.CELL_UNITS, per_unit)]


def test_summed_capacitance_adds_the_cells():
    # 200 fF a unit in every cell but cell 0, which has 220 fF: 14 * 200 + 220 = 3020 fF.
    frequency = numpy.geomspace(1e7, 2e10, 400)
    total, per_unit = characterise.summed_capacitance(frequency, cell_responses(frequency, [220e-15, 200e-15, 200e-15, 200e-15]), 200e6, "tails")
    assert total == pytest.approx(3.02e-12, rel=1e-3)
    assert per_unit == pytest.approx([220e-15, 200e-15, 200e-15, 200e-15], rel=1e-3)


@pytest.mark.parametrize("case", ["inductive", "cell missing", "short sweep", "garbled"])
def test_summed_capacitance_of_a_bad_run_fails(case):
    frequency = numpy.geomspace(1e7, 2e10, 400)
    responses = cell_responses(frequency, [200e-15] * 4)
    if case == "inductive":
        responses[2] = numpy.conj(responses[2])
    elif case == "cell missing":
        responses = responses[:3]
    elif case == "short sweep":
        frequency = numpy.geomspace(1e7, 1e8, 400)
    else:
        responses[1] = responses[1][:-3]
    with pytest.raises(characterise.BenchError):
        characterise.summed_capacitance(frequency, responses, 200e6, "tails")


def test_main_node_deck_drives_the_cells_in_their_units():
    text = (characterise.BENCHES / "main_node.sp").read_text()
    driven = re.findall(r"^alter @imain(\d)\[acmag\] = (\S+)$", text, re.MULTILINE)
    assert [(int(cell), float(value)) for cell, value in driven if value != "0"] == list(enumerate(characterise.CELL_UNITS))
    assert all(f"Rhold{cell} xcore.xsw.main{cell} hold 1e12" in text for cell in range(4))


def write_main_node_runs(folder, per_unit, cells=4):
    """Main-node runs of a cascode of 0.1 S below 1.5 V and 1 mA of pre-bias, with the held values."""
    voltage = numpy.arange(0.3, 1.6001, 0.005)
    node = 0.1 * numpy.maximum(1.5 - voltage, 0)
    write_raw(folder / "main_sweep.raw", {"v-sweep": voltage, "node": node, "laser": node + 1e-3}, plotname="DC transfer characteristic")
    frequency = numpy.geomspace(1e7, 2e10, 400)
    responses = cell_responses(frequency, per_unit)
    write_raw(folder / "main_node.raw", {"frequency": frequency + 0j, **{f"main{cell}": responses[cell] for cell in range(cells)}})
    held = {"main_off_v": 1.5, **{f"main_off_{cell}_v": 1.5 for cell in range(4)}}
    for index in range(1, 17):
        held |= {f"coupling_level_{index}": 0.3 + 0.1 * index, f"coupling_{index}": 50e-15, f"main_held_{index}": 1.7e-12}
    return held


def test_main_stage_takes_the_cells_as_one_node(tmp_path):
    corner = run_corner(tmp_path)
    main = characterise.main_stage(corner, write_main_node_runs(tmp_path, [110e-15, 110e-15, 109e-15, 108e-15]), 31e-3)
    assert main["main_capacitance"] == pytest.approx(110e-15 + 2 * 110e-15 + 4 * 109e-15 + 8 * 108e-15, rel=1e-3)
    assert main["main_current"][0] == pytest.approx(0.12, rel=1e-9)
    assert main["main_coupling"] == pytest.approx(numpy.full(main["main_voltage"].size, 50e-15))


def test_main_stage_with_a_cell_missing_fails(tmp_path):
    corner = run_corner(tmp_path)
    held = write_main_node_runs(tmp_path, [110e-15] * 4, cells=3)
    with pytest.raises(raw.RawError, match="no vector 'main3'"):
        characterise.main_stage(corner, held, 31e-3)


def write_transient(folder, netlist, delays):
    """A transient of the four cells' switches at 2 mA a unit, each switching at its own delay, and the laser."""
    time = numpy.arange(100e-9, 118e-9 + 0.5e-12, 1e-12)
    vectors = {"time": time, "i(v.xload.vknee)": trapezoid(time, 1e-3, 31e-3, 102.4e-9, 100e-12, 150e-12, 2e-9)}
    for name, unit, delay in zip(characterise.switch_probe(netlist), characterise.CELL_UNITS, delays):
        vectors[name] = trapezoid(time, 0, unit * 2e-3, delay, 60e-12, 90e-12, 2e-9)
    tails, mains = characterise.cell_nets(netlist)
    for cell, (tail, main) in enumerate(zip(tails, mains)):
        vectors[f"v(xdut.{tail})"] = numpy.full(time.size, 0.3 + 1e-3 * cell)
        vectors[f"v(xdut.{main})"] = numpy.full(time.size, 0.8)
    write_raw(folder / "transient.raw", vectors, form="binary")


def transient_corner(folder, monkeypatch, delays):
    """A corner on the flat core whose transient is synthetic."""
    corner = run_corner(folder)
    corner.netlist.write_text(FLAT_STEERING)
    monkeypatch.setattr(characterise, "simulate", lambda corner, name, text, expected=(): write_transient(corner.folder, FLAT_STEERING, delays))
    return corner


def test_transistor_edges_sum_the_cells(tmp_path, monkeypatch):
    # Each cell's switch ramps in 60 ps, so the sum rises 20 to 80% in 36 ps. The tails sit 0, 1, 2 and
    # 3 mV up, so cell 0 lies 34 / 15 mV under their mean.
    corner = transient_corner(tmp_path, monkeypatch, [102.3e-9] * 4)
    laser, switched, cells = characterise.transistor_edges(corner)
    assert laser.rise[0] == pytest.approx(60e-12, rel=0.02)
    assert switched.rise[0] == pytest.approx(36e-12, rel=0.02)
    assert switched.periods[0].high == pytest.approx(30e-3, rel=1e-9)
    assert [result.rise[0] for result in cells["edges"]] == pytest.approx([36e-12] * 4, rel=0.02)
    assert cells["switch"] == pytest.approx(0, abs=1e-12)
    assert cells["tail_v"] == pytest.approx(34e-3 / 15, rel=1e-9)
    assert cells["main_v"] == 0


def test_transistor_edges_of_cells_that_do_not_move_together_fail(tmp_path, monkeypatch):
    # Cell 0 switches 10 ps late, a sixth of its ramp, and strays about 16% of its level from the aggregate.
    corner = transient_corner(tmp_path, monkeypatch, [102.31e-9, 102.3e-9, 102.3e-9, 102.3e-9])
    with pytest.raises(characterise.BenchError, match="do not move together"):
        characterise.transistor_edges(corner)


def test_block_deck_points_its_includes_sets_its_parameters_and_names_its_nets(tmp_path):
    corner = run_corner(tmp_path)
    text = characterise.block_deck(corner, "main_node", MAIN_NODE_PARAMETERS, FLAT_STEERING)
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    assert f".include {characterise.FIXTURE}" in text
    assert ".param limiter_high=1.6916 limiter_low=1.0514 gate_swing=0.2832" in text
    assert "Imain3 0 xcore.xsw_main3 dc 0 ac 0" in text and "xcore.xsw.main" not in text
    schematic = characterise.block_deck(corner, "main_node", MAIN_NODE_PARAMETERS, CELL_STEERING)
    assert "Imain0 0 xcore.xsw.main0 dc 0 ac 0" in schematic
    assert "Rhold2 xcore.xsw.main2 hold 1e12" in schematic


@pytest.mark.parametrize("parameters", [{"limiter_high": 1.7, "limiter_low": 1.05}, {**MAIN_NODE_PARAMETERS, "vcas_shift": 0.1}])
def test_block_deck_with_a_parameter_missing_or_unknown_fails(tmp_path, parameters):
    with pytest.raises(characterise.BenchError):
        characterise.block_deck(run_corner(tmp_path), "main_node", parameters, FLAT_STEERING)


def test_switch_probe_finds_each_cells_main_switch_by_its_terminals():
    # The extraction swapped cell 0's drain and source, so its current counts negative.
    device = "msky130_fd_pr__nfet_01v8_lvt[id]"
    assert characterise.switch_probe(FLAT_STEERING) == [f"@m.xdut.xcore.{name}.{device}" for name in ("x1", "x3", "x5", "x7")]
    assert characterise.switch_probe(CELL_STEERING) == [f"@m.xdut.xcore.xsw.{name}.{device}" for name in ("xm00", "xm10", "xm20", "xm30")]


@pytest.mark.parametrize(
    "netlist",
    [
        FLAT_STEERING.replace("X5 xsw_main2 gp", "X5 xsw_main2 gn"),
        FLAT_STEERING.replace("X6 xsw_dummy2 gn tail2", "X6 xsw_main2 gp tail2"),
        CELL_STEERING.replace("XM20 main2 g1 t2", "XM20 main2 g1 t1"),
        CELL_STEERING.replace("XSW gp gn bootp bootn tail0", "XSW gn gp bootp bootn tail0"),
        "* no core\n",
    ],
)
def test_switch_probe_without_exactly_one_main_switch_a_cell_fails(netlist):
    with pytest.raises(characterise.BenchError):
        characterise.switch_probe(netlist)


def test_block_decks_drive_each_cell_in_its_units(tmp_path):
    corner = run_corner(tmp_path)
    levels = {"limiter_p_v": 1.4, "limiter_n_v": 1.4, "limiter_high_v": 1.69, "limiter_low_v": 1.05}
    tails, mains = characterise.cell_nets(CELL_STEERING)
    core = characterise.core_deck(corner, levels, tails)
    assert "Itail0 0 xcore.tail0 dc 0 ac 0" in core and "alter @itail3[acmag] = 8" in core
    assert "write steering.raw laser tail0 tail1 tail2 tail3" in core and "write tail.raw tail0 tail1 tail2 tail3" in core
    followers = characterise.follower_deck(corner, levels, 0.28, "xcore.xfp.source", "xcore.xfn.source", mains)
    assert "Imain2 0 xcore.xsw.main2 dc 0 ac 0" in followers and "alter @imain2[acmag] = 4" in followers
    assert "write follower_miller.raw gate main0 main1 main2 main3" in followers


def test_transistor_transient_steps_at_its_largest_step(monkeypatch, tmp_path):
    corner = run_corner(tmp_path)
    assert "tran 5p 118n 0 5p" in characterise.transient_deck(corner, ["@m.x[id]"])
    monkeypatch.setattr(characterise, "TRANSIENT_MAX_STEP", 2.5e-12)
    deck = characterise.transient_deck(corner, ["@m.x[id]", "@m.y[id]"], ["xdut.xcore.tail0"])
    assert "tran 2.5p 118n 0 2.5p" in deck
    assert "save i(v.xload.vknee) @m.x[id] @m.y[id] v(xdut.xcore.tail0)" in deck
    assert "write transient.raw i(v.xload.vknee) @m.x[id] @m.y[id] v(xdut.xcore.tail0)" in deck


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
