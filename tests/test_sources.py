# Cell sources and schematics
import shutil
import subprocess
import sys

import pytest

from hullcheck import sources, verilog
from hullcheck.row import ROW
from hullcheck.sources import SourceError

CASES = "tests/cases/sources"


def test_all_sources_load(cells):
    print("cells:", ", ".join(sorted(cells)))
    assert {"hc_inv_1", "hc_tap_1", "hc_fill_1", "hc_fill_2", "hc_fill_4"} <= set(cells)


BAD_SOURCES = [
    ("hc_missing_1", "no such cell source"),
    ("hc_garbled_1", "not a readable TOML file"),
    ("hc_nokit_1", "kit 'nokit' is not ihp-sg13g2"),
    ("hc_noports_1", "missing key 'ports'"),
    ("hc_wide_1", "device MN1: no finger count draws 0.955 um as equal fingers"),
    ("hc_badtype_1", "device MN1: type 'nfet' is not nmos or pmos"),
    ("hc_noschematic_1", "hc_noschematic_1.spice: no such schematic"),
    ("hc_badnet_1", "device MN1: drain net Z is neither a port nor a net of the schematic"),
]


@pytest.mark.parametrize("name,message", BAD_SOURCES)
def test_bad_source_fails(root, name, message):
    with pytest.raises(SourceError, match=message):
        sources.load(root / CASES / f"{name}.toml")


@pytest.mark.parametrize("name,message", [("hc_missing_1", "no source for")] + BAD_SOURCES[1:])
def test_bad_source_exits_2(root, tmp_path, name, message):
    # Copy the one case into a folder of its own, because the command loads every source of a
    # folder. The missing name is asked of a folder that holds hc_fill_1 alone.
    folder = tmp_path / "cells"
    folder.mkdir()
    case = root / CASES / f"{name}.toml"
    if not case.exists():
        case = root / "cells" / "hc_fill_1.toml"
    for path in (case, case.with_suffix(".spice")):
        if path.exists():
            shutil.copy(path, folder)

    # run the command line on it
    command = [sys.executable, "-m", "hullcheck", "cells", "--cells", str(folder), "--cell", name,
               "--out", str(tmp_path / "build")]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("error: ") and message in result.stderr, result.stderr
    assert name in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not list((tmp_path / "build").rglob("*.gds"))


def test_schematic_matches_source(root, cells):
    for name, cell in cells.items():
        ports, elements = sources.read_schematic(root / "cells" / f"{name}.spice")
        print(f"{name}: ports {' '.join(ports)}")
        assert ports == cell.ports, name

        # describe each schematic MOS, drain and source in either order
        found = []
        for element, positional, params in elements:
            if element[0] not in "Mm":
                continue
            assert element[0] == "M", f"{name}: {element} must start with M"
            assert len(positional) == 5, f"{name}: {element} has nodes {positional}"
            assert "w" in params and "l" in params, f"{name}: {element} has no W or L"
            drain, gate, source, body, model = positional
            found.append((model, round(params["w"] * 1e6, 4), round(params["l"] * 1e6, 4),
                          gate, tuple(sorted((drain, source))), body,
                          params.get("ng", 1), params.get("m", 1)))

        # describe each source device as the schematic must draw it
        expected = []
        for device in cell.devices:
            expected.append((sources.DEVICE_TYPES[device.type], round(device.width, 4),
                             round(ROW.gate_length, 4), device.gate,
                             tuple(sorted((device.drain, device.source))),
                             "sub!" if device.type == "nmos" else "nw", 1, 1))

        for line in sorted(found):
            print(f"{name}: {line[0]} W {line[1]} um L {line[2]} um G {line[3]} "
                  f"D/S {'/'.join(line[4])} B {line[5]} ng {line[6]:g} m {line[7]:g}")
        assert sorted(found) == sorted(expected), name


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


# The DCVSL pair's models

def test_latch_model_holds_while_enable_is_low(dcvsl, tmp_path):
    """hc_slao22_1 follows F while REQ is high and keeps it while REQ is low, read back by Yosys."""
    from hullcheck import verilog
    text = verilog.model(dcvsl["hc_slao22_1"], timed=False)
    assert "always @(*) if (REQ) begin" in text
    assert "assign Q = Q_state;" in text and "assign DONE = REQ;" in text
    path = tmp_path / "hc_slao22_1.v"
    path.write_text(text)
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}; proc; select -assert-count 2 t:$dlatch"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0


def test_latch_without_an_enable_input_fails(root, tmp_path):
    text = (root / "cells" / "dcvsl" / "hc_slao22_1.toml").read_text()
    (tmp_path / "hc_slao22_1.toml").write_text(text.replace('enable = "REQ"', 'enable = "CLK"'))
    (tmp_path / "hc_slao22_1.spice").write_text((root / "cells" / "dcvsl" / "hc_slao22_1.spice").read_text())
    with pytest.raises(sources.SourceError, match="a latch needs an input as enable"):
        sources.load(tmp_path / "hc_slao22_1.toml")


@pytest.mark.parametrize("line,message", [('layout = "drawn"', "'layout' must be a table"),
                                          ('liberty = "no"', "'liberty' must be true or false"),
                                          ('wider = "its pins"', "only hc_slao22_1 may take two sites"),
                                          ('wider = true', "'wider' must be the reason")])
def test_a_garbled_layout_liberty_or_wider_key_fails(root, tmp_path, line, message):
    text = line + "\n" + (root / "cells" / "hc_inv_1.toml").read_text()
    (tmp_path / "hc_inv_1.toml").write_text(text)
    (tmp_path / "hc_inv_1.spice").write_text((root / "cells" / "hc_inv_1.spice").read_text())
    with pytest.raises(sources.SourceError, match=message):
        sources.load(tmp_path / "hc_inv_1.toml")


def test_a_cell_with_no_liberty_yet_gets_no_specify_block(dcvsl, tmp_path):
    cell = dcvsl["hc_dcao22_1"]
    assert cell.liberty is False
    verilog.write(cell, tmp_path)
    text = (tmp_path / "hc_dcao22_1.v").read_text()
    print(text)
    assert "specify" not in text.replace("no specify block", "")
    assert "(no Liberty yet)" in text


def test_a_wider_cell_has_its_width_in_the_pending_list(root, cells, dcvsl):
    pending = (root / "signoff" / "pending").read_text().splitlines()
    wider = sorted(name for name, cell in {**cells, **dcvsl}.items() if cell.wider)
    print("cells two sites over the least:", wider or "none")
    for name in wider:
        assert any(line.startswith(f"scope:goal:width_{name} ") for line in pending), name
