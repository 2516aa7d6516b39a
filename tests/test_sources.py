# Cell sources and schematics
import pytest

from hullcheck import sources
from hullcheck.sources import SourceError

CASES = "tests/cases/sources"


def test_all_sources_load(cells):
    print("cells:", ", ".join(sorted(cells)))
    assert {"hc_inv_1", "hc_tap_1", "hc_fill_1", "hc_fill_2", "hc_fill_4"} <= set(cells)


@pytest.mark.parametrize("name,message", [
    ("hc_missing_1", "no such cell source"),
    ("hc_garbled_1", "not a readable TOML file"),
    ("hc_nokit_1", "kit 'nokit' is not ihp-sg13g2"),
    ("hc_noports_1", "missing key 'ports'"),
    ("hc_wide_1", "width 0.955 um outside"),
])
def test_bad_source_fails(root, name, message):
    with pytest.raises(SourceError, match=message):
        sources.load(root / CASES / f"{name}.toml")


def test_schematic_matches_source(root, cells):
    for name, cell in cells.items():
        ports, elements = sources.read_schematic(root / "cells" / f"{name}.spice")
        assert ports == cell.ports, name
        mos = [element for element in elements if element[0][0] in "Mm"]
        assert len(mos) == len(cell.devices), name
        for element, positional, params in mos:
            model = positional[4]
            body = positional[3]
            assert element[0] == "M", f"{name}: {element} must start with M"
            assert body == ("sub!" if model == "sg13_lv_nmos" else "nw"), f"{name}: {element} body {body}"


def test_schematic_taps_follow_row_formula(root, cells):
    for name, cell in cells.items():
        _, elements = sources.read_schematic(root / "cells" / f"{name}.spice")
        taps = {positional[2]: (positional[0], positional[1], params)
                for element, positional, params in elements if element[0] in "Rr"}
        assert set(taps) == {"ptap1", "ntap1"}, name
        assert taps["ptap1"][:2] == ("VSS", "sub!") and taps["ntap1"][:2] == ("VDD", "nw"), name
        for model, (area, perimeter) in cell.taps().items():
            params = taps[model][2]
            print(f"{name} {model}: A {params['a'] * 1e12:.4f} um2, P {params['p'] * 1e6:.2f} um")
            assert params["a"] == pytest.approx(area * 1e-12, rel=1e-6), name
            assert params["p"] == pytest.approx(perimeter * 1e-6, rel=1e-6), name


def test_spice_value_rejects_garbage():
    assert sources.spice_value("2.5p") == pytest.approx(2.5e-12)
    with pytest.raises(SourceError):
        sources.spice_value("2.5q")
    with pytest.raises(SourceError):
        sources.spice_value("abc")
