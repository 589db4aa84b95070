"""Overstress check tests."""

import io

import pytest

from cruvel import stress
from synthetic import STRESS_CELLS, write_stress_case


def run_check(raw_path, deck, limit=1.98):
    """Run the check; return its status, stdout and stderr."""
    out, err = io.StringIO(), io.StringIO()
    status = stress.run(raw_path, deck, limit, out=out, err=err)
    return status, out.getvalue(), err.getvalue()


def test_hierarchy_flattens_to_kit_devices_with_flat_node_names(tmp_path):
    _, deck = write_stress_case(tmp_path)
    devices = {device.name: device for device in stress.flatten(stress.read_netlist(deck))}
    assert set(devices) == {"xdut.xm2", "xdut.xm3", "xdut.xcore.xm1", "xdut.xcore.xhv"}
    assert devices["xdut.xcore.xm1"].terminals == ("xdut.xcore.mid", "in", "xdut.tail", "xdut.tail")
    assert devices["xdut.xcore.xm1"].model == "sky130_fd_pr__nfet_01v8_lvt"
    assert devices["xdut.xm2"].terminals == ("xdut.tail", "in", None, None)
    assert devices["xdut.xm3"].terminals == (None, None, None, None)


def test_devices_under_the_limit_pass(tmp_path):
    status, out, err = run_check(*write_stress_case(tmp_path))
    assert status == 0, err
    assert out.strip() == "stress_worst_v = 1.2"
    assert "xdut.xm2" in err and "g-s" in err


def test_five_volt_device_over_1_98_v_is_not_counted(tmp_path):
    raw_path, deck = write_stress_case(tmp_path)
    plot = stress.raw.read(raw_path)
    results = stress.check(plot, stress.flatten(stress.read_netlist(deck)))
    names = {result.device.name for result in results}
    assert "xdut.xcore.xhv" not in names
    assert max(result.voltage for result in results) == pytest.approx(1.2)


def test_node_two_levels_deep_over_the_limit_fails(tmp_path):
    status, out, err = run_check(*write_stress_case(tmp_path, mid_peak=2.4))
    assert status == 1
    assert out.strip() == "stress_worst_v = 2.2"
    assert "xdut.xcore.xm1" in err and "d-s" in err
    assert "Error" in err


def test_limit_can_be_raised_above_the_worst_voltage(tmp_path):
    status, out, _ = run_check(*write_stress_case(tmp_path, mid_peak=2.4), limit=2.5)
    assert status == 0
    assert out.strip() == "stress_worst_v = 2.2"


def test_missing_node_voltage_is_an_input_error(tmp_path):
    status, out, err = run_check(*write_stress_case(tmp_path, drop="v(xdut.xcore.mid)"))
    assert status == 2
    assert out == ""
    assert "v(xdut.xcore.mid)" in err and "xdut.xcore.xm1" in err


def test_missing_include_is_an_input_error(tmp_path):
    raw_path, deck = write_stress_case(tmp_path)
    (tmp_path / "cells.spice").unlink()
    status, _, err = run_check(raw_path, deck)
    assert status == 2
    assert "cells.spice" in err


def test_undefined_subcircuit_is_an_input_error(tmp_path):
    raw_path, deck = write_stress_case(tmp_path)
    (tmp_path / "cells.spice").write_text(STRESS_CELLS.replace("core vdd in out tail\n", "kernel vdd in out tail\n"))
    status, _, err = run_check(raw_path, deck)
    assert status == 2
    assert "undefined subcircuit 'core'" in err


def test_redefined_subcircuit_keeps_the_first_definition(tmp_path):
    raw_path, deck = write_stress_case(tmp_path, mid_peak=2.4)
    redefined = "\n.subckt core vdd in out tail\nXM1 vdd in tail tail sky130_fd_pr__nfet_01v8 L=0.15 W=2\n.ends\n"
    (tmp_path / "cells.spice").write_text(STRESS_CELLS + redefined)
    status, out, err = run_check(raw_path, deck)
    assert status == 1
    assert out.strip() == "stress_worst_v = 2.2"


def test_missing_raw_file_is_an_input_error(tmp_path):
    _, deck = write_stress_case(tmp_path)
    status, _, err = run_check(tmp_path / "absent.raw", deck)
    assert status == 2
    assert "absent.raw" in err


def test_command_line_reports_overstress_with_status_1(tmp_path, capsys):
    raw_path, deck = write_stress_case(tmp_path, mid_peak=2.4)
    assert stress.main([str(raw_path), str(deck), "--limit", "1.98"]) == 1
    assert capsys.readouterr().out.strip() == "stress_worst_v = 2.2"


def test_a_device_on_a_1_98_v_rail_within_solver_tolerance_passes(tmp_path):
    status, out, _ = run_check(*write_stress_case(tmp_path, mid_peak=2.1808))
    assert status == 0
    assert out.strip() == "stress_worst_v = 1.9808"


def test_two_millivolts_over_1_98_v_fails(tmp_path):
    status, out, err = run_check(*write_stress_case(tmp_path, mid_peak=2.1822))
    assert status == 1
    assert out.strip() == "stress_worst_v = 1.9822"
    assert "xdut.xcore.xm1" in err
