"""Marker report check tests."""

import os

import pytest

from cruvel import markers


def report(items, categories=("capm.10", "capm.count")):
    """Text of a KLayout report database with the given (category, count) items."""

    declared = "".join(f"<category><name>{name}</name><description/></category>" for name in categories)
    body = "".join(f"<item><category>'{name}'</category><cell>top</cell></item>" * number for name, number in items)
    return (
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>test</description>'
        f"<categories>{declared}</categories><cells/><items>{body}</items></report-database>\n"
    )


def test_clean_layout_passes_and_counts_shapes(tmp_path, capsys):
    path = tmp_path / "clean.lyrdb"
    path.write_text(report([("capm.count", 22)]))
    assert markers.check(path, ["capm.10"], ["capm.count"]) == 0
    assert capsys.readouterr().out.splitlines() == ["capm.10: 0 markers", "capm.count: 22 shapes"]


def test_one_marker_fails(tmp_path):
    path = tmp_path / "marked.lyrdb"
    path.write_text(report([("capm.10", 1), ("capm.count", 22)]))
    assert markers.check(path, ["capm.10"], ["capm.count"]) == 1
    assert markers.count(path)["capm.10"] == 1


def test_layout_without_shapes_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text(report([]))
    with pytest.raises(markers.ReportError, match="nothing to check"):
        markers.check(path, ["capm.10"], ["capm.count"])


def test_rule_that_did_not_run_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text(report([("capm.count", 3)], categories=("capm.count",)))
    with pytest.raises(markers.ReportError, match="did not run"):
        markers.check(path, ["capm.10"], ["capm.count"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "not a marker report"),
        ("<report-database><categories/>", "not a marker report"),
        ("<other/>", "root element"),
        ("<report-database><categories/></report-database>", "no items"),
        ("<report-database><categories/><items><item><category>'x'</category></item></items></report-database>", "undeclared"),
    ],
)
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "bad.lyrdb"
    path.write_text(text)
    with pytest.raises(markers.ReportError, match=message):
        markers.count(path)


def test_missing_report_fails_with_status_2(tmp_path, capsys):
    assert markers.main([str(tmp_path / "absent.lyrdb"), "--rule", "capm.10"]) == 2
    assert "no such report" in capsys.readouterr().err


def test_report_of_a_mim_over_a_device_fails(tmp_path, capsys):
    path = tmp_path / "over.lyrdb"
    path.write_text(report([("capm.10", 8), ("capm.count", 1)]))
    assert markers.main([str(path), "--rule", "capm.10", "--present", "capm.count"]) == 1
    assert "has markers" in capsys.readouterr().err


def fake_klayout(folder, body):
    """A stand-in for klayout on PATH; its seventh argument is report=PATH."""
    program = folder / "bin" / "klayout"
    program.parent.mkdir()
    program.write_text(f'#!/bin/sh\nreport="${{7#report=}}"\n{body}\n')
    program.chmod(0o755)
    return program


def deck_arguments(folder, *extra):
    """Command line of a deck run on a layout, with the deck and layout written as placeholders."""
    (folder / "rules.drc").write_text("# rules\n")
    (folder / "core.gds").write_bytes(b"\0")
    return [str(folder / "capm.lyrdb"), "--rule", "capm.10", "--present", "capm.count",
            "--deck", str(folder / "rules.drc"), "--layout", str(folder / "core.gds"), *extra]


@pytest.mark.parametrize("found", [0, 3])
def test_deck_figure_counts_markers_and_leaves_judgement(tmp_path, monkeypatch, capsys, found):
    (tmp_path / "written.lyrdb").write_text(report([("capm.10", found), ("capm.count", 11)]))
    fake_klayout(tmp_path, f'cp {tmp_path / "written.lyrdb"} "$report"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    assert markers.main(deck_arguments(tmp_path, "--figure", "markers")) == 0
    assert capsys.readouterr().out.splitlines() == [f"markers = {found}"]


def test_deck_without_figure_fails_on_markers(tmp_path, monkeypatch, capsys):
    (tmp_path / "written.lyrdb").write_text(report([("capm.10", 2), ("capm.count", 11)]))
    fake_klayout(tmp_path, f'cp {tmp_path / "written.lyrdb"} "$report"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    assert markers.main(deck_arguments(tmp_path)) == 1
    assert "capm.10: 2 markers" in capsys.readouterr().out


@pytest.mark.parametrize(
    "body, message",
    [
        ('echo "ERROR: no such layer" >&2; exit 1', "exited with status 1: ERROR: no such layer"),
        ("exit 0", "wrote no report"),
        ('echo "<report-database>" > "$report"', "not a marker report"),
    ],
)
def test_deck_that_fails_gives_status_2(tmp_path, monkeypatch, capsys, body, message):
    (tmp_path / "capm.lyrdb").write_text(report([("capm.count", 11)]))
    fake_klayout(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    assert markers.main(deck_arguments(tmp_path, "--figure", "markers")) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_deck_inputs_must_exist(tmp_path):
    (tmp_path / "rules.drc").write_text("# rules\n")
    with pytest.raises(markers.DeckError, match="no such file"):
        markers.run_deck(tmp_path / "rules.drc", tmp_path / "absent.gds", tmp_path / "capm.lyrdb")
    (tmp_path / "core.gds").write_bytes(b"\0")
    with pytest.raises(markers.DeckError, match="not installed"):
        markers.run_deck(tmp_path / "rules.drc", tmp_path / "core.gds", tmp_path / "capm.lyrdb", program=str(tmp_path / "absent"))


def test_cell_is_taken_from_the_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "core.spice").write_text("* core\n.subckt core a b vss\nR1 a b 1k\n.ends core\n")
    (tmp_path / "written.lyrdb").write_text(report([("capm.count", 11)]))
    fake_klayout(tmp_path, f'test "$9" = cell=core || exit 1\ncp {tmp_path / "written.lyrdb"} "$report"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    arguments = deck_arguments(tmp_path, "--figure", "markers", "--netlist", str(tmp_path / "core.spice"))
    assert markers.main(arguments) == 0
    assert capsys.readouterr().out == "markers = 0\n"


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such netlist"),
        ("* nothing\nR1 a b 1k\n", "0 subcircuits"),
        (".subckt core a\n.ends\n.SUBCKT follower a\n.ends\n", "2 subcircuits"),
    ],
)
def test_netlist_without_one_cell_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(markers.DeckError, match=message):
        markers.netlist_cell(path)


def test_deck_needs_its_layout(tmp_path):
    with pytest.raises(SystemExit):
        markers.main([str(tmp_path / "capm.lyrdb"), "--rule", "capm.10", "--deck", "rules/capm.drc"])
