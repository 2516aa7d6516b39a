# Routed block: rows, taps and the flow's inputs
import os
import subprocess

import pytest

from hullcheck import rows
from tests.cases import defs


def write(tmp_path, text, name="probe.def"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_block_rows_filled_and_tapped(root):
    errors = rows.check(root / "build/block/hc_block.def", root / "build/lef")
    print("routed block rows:", errors or "filled and tapped")
    assert errors == []


def test_gap_cut_from_block_fails(root, tmp_path):
    text = (root / "build/block/hc_block.def").read_text().splitlines()
    filler = next(index for index, line in enumerate(text) if " hc_fill_" in line and "PLACED" in line)
    print("cutting out:", text[filler].strip())
    del text[filler]
    errors = rows.check(write(tmp_path, "\n".join(text)), root / "build/lef")
    assert any("unfilled" in error for error in errors), errors


def test_row_must_end_with_tap(root, tmp_path):
    cells = [("hc_tap_1", None), ("hc_inv_1", None), ("hc_fill_2", None)]
    errors = rows.check(write(tmp_path, defs.row_def(cells)), root / "lef")
    assert errors == ["ROW_0: does not end with hc_tap_1"]


def test_row_must_start_with_tap(root, tmp_path):
    cells = [("hc_fill_2", None), ("hc_inv_1", None), ("hc_tap_1", None)]
    errors = rows.check(write(tmp_path, defs.row_def(cells)), root / "lef")
    assert errors == ["ROW_0: does not start with hc_tap_1"]


@pytest.mark.parametrize("reverse", [False, True])
def test_tap_distance_limit(root, tmp_path, reverse):
    # the middle site centre lies 19.92 um from a tap with 84 fill sites, 20.40 um with 86
    near = rows.check(write(tmp_path, defs.row_def(defs.tapped_row(84), reverse=reverse)), root / "lef")
    far = rows.check(write(tmp_path, defs.row_def(defs.tapped_row(86), reverse=reverse)), root / "lef")
    print("84 fill sites:", near or "clean", "| 86 fill sites:", far)
    assert near == []
    assert len(far) == 1 and "farther than 20 um" in far[0]


def test_one_site_gap_fails(root, tmp_path):
    cells = [("hc_tap_1", None), ("hc_fill_4", None), ("gap", 1), ("hc_fill_1", None), ("hc_tap_1", None)]
    errors = rows.check(write(tmp_path, defs.row_def(cells)), root / "lef")
    assert errors == ["ROW_0: 0.48 um unfilled at x = 7.68"]


def test_garbled_and_missing_def_fail(root, tmp_path):
    with pytest.raises(rows.RowError, match="no such DEF"):
        rows.check(tmp_path / "none.def", root / "lef")
    with pytest.raises(rows.RowError, match="no UNITS"):
        rows.check(write(tmp_path, "VERSION 5.8 ;\n"), root / "lef")
    text = defs.row_def(defs.tapped_row(4)).replace("+ PLACED ( 4800 5460 ) N", "+ UNPLACED")
    with pytest.raises(rows.RowError, match="not placed"):
        rows.check(write(tmp_path, text), root / "lef")


def run_flow(root, tmp_path, **env):
    environment = dict(os.environ, BLOCK_OUT=str(tmp_path / "out"), **env)
    return subprocess.run(["openroad", "-exit", "-no_init", str(root / "flow/block.tcl")], cwd=root,
                          env=environment, capture_output=True, text=True)


def test_flow_stops_without_netlist(root, tmp_path):
    result = run_flow(root, tmp_path, BLOCK_NETLIST=str(tmp_path / "none.v"))
    print(result.stdout[-300:], result.stderr[-300:])
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert "block: netlist" in output and "is missing" in output


def test_flow_stops_without_lef(root, tmp_path):
    empty = tmp_path / "lef"
    empty.mkdir()
    result = run_flow(root, tmp_path, BLOCK_LEF=str(empty))
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert "block: site LEF" in output and "is missing" in output


def load_def2gds(root):
    import importlib.util
    spec = importlib.util.spec_from_file_location("def2gds", root / "flow" / "def2gds.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def metal_layout(*boxes, number=(10, 0)):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for box in boxes:
        top.shapes(layout.layer(*number)).insert(db.Box(*box))
    return layout, top


def pieces(layout, top, number=(10, 0)):
    import klayout.db as db
    return sorted((polygon.area(), tuple(str(value) for value in (polygon.bbox().left, polygon.bbox().bottom,
                                                                   polygon.bbox().right, polygon.bbox().top)))
                  for polygon in db.Region(top.shapes(layout.layer(*number))).merged().each())


@pytest.mark.parametrize("neighbour,grown", [
    ((2000, 0, 2210, 1000), ("0", "-200", "210", "490")),      # far away: centred on the pad
    ((0, 500, 210, 1500), ("0", "-400", "210", "290")),        # 0.21 um above: no room upwards, grown down
])
def test_small_metal2_pad_grows_to_the_least_area(root, neighbour, grown):
    def2gds = load_def2gds(root)
    layout, top = metal_layout((0, 0, 210, 290), neighbour)
    assert def2gds.grow_pads(layout, top, "Metal2", (10, 0), True) == 1
    found = pieces(layout, top)
    print(found)
    assert 144000 <= found[0][0] < 150000
    assert found[0][1] == grown


def test_small_metal2_pad_without_room_fails(root, capsys):
    """Neighbours 0.21 um above and below leave 0.29 um, under the 0.69 um the pad needs."""
    def2gds = load_def2gds(root)
    layout, top = metal_layout((0, 0, 210, 290), (0, 500, 210, 1500), (0, -1210, 210, -210))
    with pytest.raises(SystemExit) as stop:
        def2gds.grow_pads(layout, top, "Metal2", (10, 0), True)
    message = capsys.readouterr().err
    print(f"exit {stop.value.code}: {message.strip()}")
    assert stop.value.code == 1
    assert "a Metal2 pad at (0.105, 0.145) under its least area has no room to grow" in message


def test_small_metal3_pad_grows_along_its_rows(root):
    def2gds = load_def2gds(root)
    layout, top = metal_layout((0, 0, 290, 210), number=(30, 0))
    assert def2gds.grow_pads(layout, top, "Metal3", (30, 0), False) == 1
    found = pieces(layout, top, (30, 0))
    print(found)
    assert found[0][1] == ("-200", "0", "490", "210")


def test_two_small_pads_keep_their_space_when_grown(root):
    """Two pads 0.6 um apart both need to grow; the second sees the first as grown."""
    def2gds = load_def2gds(root)
    layout, top = metal_layout((0, 0, 210, 290), (0, 890, 210, 1180))
    assert def2gds.grow_pads(layout, top, "Metal2", (10, 0), True) == 2
    import klayout.db as db
    metal = db.Region(top.shapes(layout.layer(10, 0))).merged()
    print(pieces(layout, top))
    assert metal.count() == 2
    assert metal.space_check(210).is_empty()


@pytest.mark.parametrize("waiting,passes", [("hc_dcao22_1", True), ("", False)])
def test_timing_names_black_boxes_and_refuses_any_other(root, waiting, passes):
    environment = dict(os.environ, BLOCK_OUT=str(root / "build/block"),
                       BLOCK_LIBERTY=str(root / "build/lib/hullcheck_tt.lib"), BLOCK_NO_LIBERTY=waiting)
    result = subprocess.run(["sta", "-exit", str(root / "flow/sta.tcl")], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output[-600:])
    if passes:
        assert result.returncode == 0
        assert "sta: u_dcao (hc_dcao22_1) is a black box until its Liberty exists" in output
    else:
        assert result.returncode != 0 and "sta: u_dcao (hc_dcao22_1) has no Liberty cell" in output


def test_cells_with_metal2_sit_between_logic_cells_one_flipped(root):
    scale, _, components = rows.read_def(root / "build/block/hc_block.def")
    widths = rows.macro_widths(root / "build/lef")
    carrying = {path.stem for path in (root / "build/lef").glob("hc_*.lef") if "LAYER Metal2" in path.read_text()}
    print("cells with Metal2:", sorted(carrying))
    assert "hc_dcao22_1" in carrying
    placed = [component for component in components if component["master"] in carrying]
    assert {component["master"] for component in placed} == carrying
    for component in placed:
        right = component["x"] + round(widths[component["master"]] * scale)
        beside = {side: next((other["master"] for other in components if other["y"] == component["y"] and
                              (other["x"] + round(widths[other["master"]] * scale), other["x"])[index] == edge),
                             None)
                  for side, index, edge in (("left", 0, component["x"]), ("right", 1, right))}
        print(component["name"], component["master"], component["orient"], beside)
        for side, master in beside.items():
            assert master is not None and not master.startswith(("hc_tap", "hc_fill")), \
                f"{component['name']} has no logic cell on its {side}"
    assert any(component["orient"] == "FS" for component in placed)
