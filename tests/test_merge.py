"""Finger merge tests."""

import pytest

from cruvel import merge


NETLIST = """* test
.subckt core a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=1.45 ps=10.29 w=10 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=881.02002 ps=6.35382k w=2 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.15
X4 c g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X5 a c sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 a b 1.5e-15
.ends core
"""


def test_parallel_fingers_merge_whichever_way_round():
    lines, fingers, dummies, devices = merge.merge(NETLIST.splitlines(keepends=True))
    assert (fingers, dummies, devices) == (5, 1, 3)
    first = next(line for line in lines if line.startswith("XM0 "))
    assert first.split()[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=20 " in first and " nf=2 " in first
    # the second finger's source strip is a's side, so its as adds to ad
    assert " ad=2.9 " in first and " as=4.4 " in first
    assert " pd=20.58 " in first and " ps=30.88" in first


def test_other_models_and_nets_stay_apart_and_other_lines_pass():
    lines, _, _, _ = merge.merge(NETLIST.splitlines(keepends=True))
    devices = [line for line in lines if line.startswith("XM")]
    assert any("nfet_01v8_lvt" in line and " nf=1 " in line for line in devices)
    assert any(line.split()[1] == "c" for line in devices)
    assert "X5 a c sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n" in lines
    assert "Cw0 a b 1.5e-15\n" in lines
    assert lines.index(".ends core\n") > max(lines.index(line) for line in devices)


def test_shorted_dummy_is_dropped():
    lines, _, dummies, _ = merge.merge(NETLIST.splitlines(keepends=True))
    assert dummies == 1
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in lines if line.startswith("X"))


@pytest.mark.parametrize(
    "line, message",
    [
        ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=1\n", "lacks w"),
        ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=ten l=1\n", "not a number"),
        ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w 10 l=1\n", "not name=value"),
        ("+ w=10\n", "continuation"),
    ],
)
def test_garbled_device_fails(line, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge([".subckt core a\n", line, ".ends core\n"])


def test_second_subcircuit_fails():
    lines = NETLIST.splitlines(keepends=True)
    with pytest.raises(merge.MergeError, match="second .subckt"):
        merge.merge(lines + lines[1:])


def test_netlist_without_devices_fails():
    with pytest.raises(merge.MergeError, match="no kit MOS"):
        merge.merge([".subckt core a\n", "Cw0 a 0 1f\n"])


def test_missing_netlist_fails_with_status_2(tmp_path, capsys):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err
