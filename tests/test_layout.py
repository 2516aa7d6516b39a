# Generated layout against the row rules
import json
import re
import shutil
import os
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from hullcheck.layout import draw, rules
from hullcheck.row import ROW

KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def test_every_cell_passes_self_checks(cells, generated):
    for name, (layout, _) in generated.items():
        errors = rules.check(layout, layout.top_cell(), cells[name])
        print(f"{name}: {errors or 'clean'}")
        assert errors == []


def test_no_metal1_but_rails_reaches_a_side(cells, generated):
    for name, (layout, _) in generated.items():
        assert rules.side_metal(layout, layout.top_cell(), cells[name].width) == [], name


def test_side_metal_is_caught():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas = draw.Canvas(layout, cell)
    canvas.box("Metal1", 0.0, 1.0, 0.30, 1.30)
    assert len(rules.side_metal(layout, cell, 1.92)) == 1
    canvas.box("Metal1", 1.60, 2.0, 1.92, 2.30)
    assert len(rules.side_metal(layout, cell, 1.92)) == 2


def test_fill_1_has_no_ring_notch(cells, generated):
    layout, _ = generated["hc_fill_1"]
    assert rules.ring_notches(layout, layout.top_cell()) == []


def test_one_site_ring_with_hole_is_caught():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    draw.Canvas(layout, cell).region("Activ", draw.ring_region(0.48, -0.15, 2.17, solid=False))
    assert rules.ring_notches(layout, cell) != []
    wide = layout.create_cell("wide")
    draw.Canvas(layout, wide).region("Activ", draw.ring_region(0.96, -0.15, 2.17, solid=False))
    assert rules.ring_notches(layout, wide) == []


def test_pins_have_two_landing_points(cells, generated):
    for name, (layout, _) in generated.items():
        cell = cells[name]
        boxes = rules.pin_boxes(layout, layout.top_cell())
        for pin in cell.inputs + cell.outputs:
            points = sum((rules.landing_points(box, cell.sites) for box in boxes[pin]), [])
            print(f"{name}.{pin}: {len(points)} landing points")
            assert len(points) >= 2


def kit_rules():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / KIT_RULES
    assert path.is_file(), f"{path} missing"
    return json.loads(path.read_text())["drc_rules"]


def test_landing_point_limits():
    kit = kit_rules()
    for key in ("V1_a", "V1_c1", "grid"):
        assert key in kit, f"kit rules hold no {key}"

    # The router picks the direction of the Metal1 end cap, so a landing needs it on every side.
    landing = kit["V1_a"] + 2 * kit["V1_c1"]
    step = kit["grid"]
    print(f"landing {landing:.3f} um from V1.a {kit['V1_a']} um and V1.c1 {kit['V1_c1']} um, "
          f"rules.LANDING {rules.LANDING:.3f} um")

    # a square of the landing size holds one point
    x, y = ROW.m2_track(1), ROW.m1_track(4)
    half = landing / 2
    exact = (x - half, y - half, x + half, y + half)
    assert rules.landing_points(exact, 4) == [(x, y)]

    # one grid step short on any side holds none
    for side in range(4):
        short = list(exact)
        short[side] += step if side < 2 else -step
        print(f"short by {step} um on side {side}: {rules.landing_points(tuple(short), 4)}")
        assert rules.landing_points(tuple(short), 4) == [], side


def test_missing_landing_is_reported():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas = draw.Canvas(layout, cell)
    x, y = ROW.m2_track(1), ROW.m1_track(4)
    canvas.box("Metal1.pin", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    canvas.text("Metal1.text", "A", x, y)
    errors = rules.pin_landings(layout, cell, 4, ["A", "B"])
    assert errors == ["pin A has 1 Via1 landing points; two are needed",
                      "pin B has no labelled Metal1 pin shape"]


# The build's own run of the generator is the first of the two; the second starts at least a second
# later, so that a GDS time stamp would show.
@pytest.mark.long
def test_two_runs_give_identical_gds(root, cells, tmp_path):
    built = root / "build" / "gds"
    time.sleep(1.1)
    command = [sys.executable, "-m", "hullcheck", "cells", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    print(f"second run into {tmp_path}: exit {result.returncode} at {time.strftime('%T')}")
    assert result.returncode == 0, result.stdout + result.stderr

    # compare the file sets, then every file
    expected = {f"{name}.gds" for name in cells} | {"library.gds"}
    assert {path.name for path in (tmp_path / "gds").glob("*.gds")} == expected
    assert expected <= {path.name for path in built.glob("*.gds")}
    for name in sorted(expected):
        first, second = (built / name).read_bytes(), (tmp_path / "gds" / name).read_bytes()
        print(f"{name}: {len(first)} and {len(second)} bytes, {'same' if first == second else 'different'}")
        assert first == second, name


def test_rings_are_tap_devices(cells, generated):
    for name, (layout, _) in generated.items():
        top = layout.top_cell()
        texts = {shape.text.string for shape in top.shapes(layout.find_layer(63, 0)).each() if shape.is_text()}
        labels = {text for text in texts if text.startswith("sensitive:")}
        assert texts - labels == {"sub!", "well"}, name
        wanted = {f"sensitive:{group['name']}:{net}" for group in cells[name].sensitive for net in group["nets"]}
        assert labels == wanted, name
        substrate = db.Region(top.shapes(layout.find_layer(40, 0)))
        activ = db.Region(top.shapes(layout.find_layer(1, 0)))
        psd = db.Region(top.shapes(layout.find_layer(14, 0)))
        p_ring = activ & psd & db.Region(db.Box(-1000, -1000, 100000, int(ROW.nwell_bottom * 1000)))
        assert (p_ring - substrate).is_empty(), name


def test_one_cell_rebuild_keeps_the_library_whole(root, tmp_path):
    shutil.copytree(root / "build" / "gds", tmp_path / "gds")
    command = [sys.executable, "-m", "hullcheck", "cells", "--cell", "hc_inv_1", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    built = [line.split(":")[0] for line in result.stdout.splitlines() if line.startswith("cell ")]
    assert built == ["cell hc_inv_1"]
    library = db.Layout()
    library.read(str(tmp_path / "gds" / "library.gds"))
    names = sorted(library.cell(index).name for index in library.each_top_cell())
    assert names == sorted(path.stem for path in (root / "cells").glob("hc_*.toml"))


# Latch-up distance of the ring Activ (LU.d, LU.d1)

def wide_fill(cells, sites):
    import copy
    cell = copy.deepcopy(cells["hc_fill_4"])
    cell.sites = sites
    layout = draw.new_layout()
    top = layout.create_cell(cell.name)
    canvas = draw.Canvas(layout, top)
    canvas.width = cell.width
    draw.draw_template(canvas, cell)
    return layout, top, canvas, cell


def test_inner_stripes_reach_a_contact_up_to_12_sites(cells):
    layout, top, _, _ = wide_fill(cells, 12)
    assert rules.latch_up(layout, top) == []


def test_wide_ring_without_inner_contacts_is_caught(cells):
    layout, top, _, _ = wide_fill(cells, 20)
    errors = rules.latch_up(layout, top)
    print(errors)
    assert len(errors) == 2 and all("LU.d" in error for error in errors)


def test_inner_contacts_in_the_windows_mend_it(cells):
    from hullcheck.layout import place
    layout, top, canvas, cell = wide_fill(cells, 20)
    for kind in ("nmos", "pmos"):
        low, high = place.window_range(kind, cell.width)
        middle = round((low + high) / 2 / 0.005) * 0.005 + (0.5 if kind == "pmos" else -0.5)
        terminal = draw.draw_inner_contact(canvas, kind, round(middle, 3))
        print(kind, low, high, terminal)
    assert rules.latch_up(layout, top) == []
    assert rules.side_metal(layout, top, cell.width) == []


# Sensitive labels

@pytest.mark.long
def test_sensitive_labels_give_the_placement_spacing(root, tmp_path):
    """The generator labels both nets of a pair, and the sensitive deck measures what the placement reported."""
    from hullcheck import sources
    cell = sources.load(root / "tests" / "cases" / "sources" / "hc_sourcepair_1.toml")
    layout, report = draw.generate(cell)
    labels = sorted(shape.text.string for shape in layout.top_cell().shapes(layout.layer(63, 0)).each()
                    if shape.is_text() and shape.text.string.startswith("sensitive:"))
    assert labels == ["sensitive:pair:x", "sensitive:pair:y"]
    draw.write_gds(layout, tmp_path / "pair.gds")
    result = subprocess.run([sys.executable, "-m", "hullcheck", "check", str(tmp_path / "pair.gds"), "--work",
                             str(tmp_path / "check")], cwd=root, capture_output=True, text=True)
    print(result.stdout[-600:])
    assert result.returncode == 0
    found = re.search(r"smallest sensitive spacing ([0-9.]+) um", result.stdout)
    assert found and float(found.group(1)) == pytest.approx(report["sensitive_spacing_um"], abs=1e-3)


@pytest.mark.parametrize("sites", [20, 29])
def test_contacts_at_the_ends_of_the_window_range_keep_lu_d(cells, sites):
    """A contact anywhere in a row's window range, its ends too, keeps the inner stripe within LU.d."""
    from hullcheck.layout import place
    from hullcheck.row import RULES
    for kind, other in (("nmos", "pmos"), ("pmos", "nmos")):
        for end in (0, 1):
            layout, top, canvas, cell = wide_fill(cells, sites)
            x = round(place.window_range(kind, cell.width)[end] / 0.005) * 0.005
            middle = round(sum(place.window_range(other, cell.width)) / 2 / 0.005) * 0.005
            draw.draw_inner_contact(canvas, kind, round(x, 3))
            draw.draw_inner_contact(canvas, other, round(middle, 3))
            errors = rules.latch_up(layout, top)
            print(sites, kind, end, x, errors)
            assert errors == []

            # the contact sits on its stripe with the Activ enclosure Cnt.c
            low, high = ROW.p_ring_inner if kind == "nmos" else ROW.n_ring_inner
            stripe = db.Region(db.DBox(0, low, cell.width, high).to_itype(0.001)).sized(-round(RULES["Cnt.c"] * 1000))
            contacts = db.Region(top.shapes(layout.layer(6, 0))) & db.Region(
                db.DBox(x - 0.2, low - 0.2, x + 0.2, high + 0.2).to_itype(0.001))
            assert not contacts.is_empty() and (contacts - stripe).is_empty()
