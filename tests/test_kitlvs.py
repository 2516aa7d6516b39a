# Kit LVS runner
import pytest

from hullcheck import kitlvs


def test_outcome_reads_the_summary():
    assert kitlvs.outcome("| Outcome | Comparison mode: PASS (netlists match). |") == "pass"
    assert kitlvs.outcome("| Outcome | Comparison mode: FAIL (netlists do not match). |") == "fail"


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last)", "Comparison mode: PASS (netlists match)\n"
                                  "Comparison mode: FAIL"])
def test_outcome_without_one_verdict_fails(text):
    with pytest.raises(kitlvs.KitLvsError):
        kitlvs.outcome(text)


def test_missing_layout_fails(root, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="missing"):
        kitlvs.run("hc_inv_1", tmp_path / "none.gds", root / "cells/hc_inv_1.spice", tmp_path / "run")


def test_tap_area_off_by_two_percent_fails(root, cells, tmp_path):
    from hullcheck.layout import draw
    layout, _ = draw.generate(cells["hc_inv_1"])
    gds = tmp_path / "hc_inv_1.gds"
    draw.write_gds(layout, gds)
    schematic = tmp_path / "hc_inv_1.spice"
    area = cells["hc_inv_1"].taps()["ptap1"][0]
    text = (root / "cells/hc_inv_1.spice").read_text()
    assert f"A={area}p" in text
    schematic.write_text(text.replace(f"A={area}p", f"A={area * 1.02:.4f}p"))
    print("running the kit's LVS with the p+ tap area 2 % high")
    assert kitlvs.run("hc_inv_1", gds, schematic, tmp_path / "run") == "fail"
