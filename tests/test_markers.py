"""Marker report check tests."""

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
