# Cell report
import pytest

from hullcheck import check, report


def access_reports(tmp_path, cells):
    """Access reports that give every pin of every cell three points, A of hc_inv_1 two."""
    paths = []
    for orientation in ("N", "FS"):
        lines = [f"access {orientation} {cell.name} {pin} {2 if (cell.name, pin) == ('hc_inv_1', 'A') else 3}"
                 for cell in cells.values() for pin in cell.inputs + cell.outputs]
        path = tmp_path / f"{orientation}.txt"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


@pytest.mark.parametrize("value,text", [(1.995, "rails (n1, n2) 1.995 (under goal)"), (2.0, "rails (n1, n2) 2.000"),
                                        (None, "rails (n1, n2) far")])
def test_spacing_against_the_goal(value, text):
    assert report.spacing_text({("rails", "n1", "n2"): value}, 2.0) == text


def test_goal_missing_from_the_limits_fails(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text("[sensitive]\nspacing_um = 1.0\n")
    monkeypatch.setattr(report, "LIMITS", tmp_path / "limits.toml")
    with pytest.raises(report.ReportError, match="no sensitive spacing goal"):
        report.spacing_goal()


def test_twin_against_the_kit_gate_and_inverter(root, tmp_path, cells, monkeypatch):
    deck_runs = []

    def deck(gds, names, work=None):
        deck_runs.append(list(names))
        return {name: check.CellResult(name, notes={"SENS.pairs": ["rails n1 n2 1.630 top@0,0"]}) for name in names}

    monkeypatch.setattr(report.check, "check", deck)
    text = report.cells_report(root / "cells", root / "build", root / "lef", access_reports(tmp_path, cells),
                               root / "build" / "gds" / "library.gds")
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("| `hc_dcao22_1`"))

    # 10.08 x 5.46 um against sg13g2_a22oi_1 (10.89 um2) and sg13g2_inv_1 (5.44 um2)
    assert "| 55.04 | sg13g2_a22oi_1 + sg13g2_inv_1 | 16.33 | 3.37 |" in row
    assert "| 3, 3 | rails (n1, n2) 1.630 (under goal) |" in row
    assert "| 2, 2 |" in next(line for line in text.splitlines() if line.startswith("| `hc_inv_1`"))
    assert deck_runs == [[name for name in sorted(cells) if cells[name].sensitive]]


def test_garbled_access_report_stops_the_report(root, tmp_path):
    (tmp_path / "N.txt").write_text("access N hc_inv_1 A\n")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.cells_report(root / "cells", root / "build", root / "lef", [tmp_path / "N.txt"],
                            root / "build" / "gds" / "library.gds")
