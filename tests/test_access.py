# Pin access counts
import os
import subprocess
import sys

import pytest

from hullcheck import access

PINS = ["A", "Y"]


def report(tmp_path, counts, name="access.txt"):
    """An access report of hc_inv_1 with the given counts of A and Y, in N and FS alike."""
    lines = [f"access {orientation} hc_inv_1 {pin} {count}" for orientation in access.ORIENTATIONS
             for pin, count in zip(PINS, counts)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def inverter_only(root, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for suffix in (".toml", ".spice"):
        (cells / f"hc_inv_1{suffix}").write_text((root / "cells" / f"hc_inv_1{suffix}").read_text())
    return cells


def run(root, cells, *paths):
    command = [sys.executable, "-m", "hullcheck.access", *map(str, paths), "--cells", str(cells)]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("counts,pin", [((3, 5), "A"), ((5, 3), "Y")])
def test_least_pin_in_both_orders(tmp_path, cells, counts, pin):
    least = access.least_by_cell([cells["hc_inv_1"]], access.read([report(tmp_path, counts)]))
    print(least)
    assert least == {("hc_inv_1", "N"): (3, pin), ("hc_inv_1", "FS"): (3, pin)}


def test_two_points_pass_and_one_fails(root, tmp_path, inverter_only):
    two = run(root, inverter_only, report(tmp_path, (2, 4), "two.txt"))
    one = run(root, inverter_only, report(tmp_path, (1, 4), "one.txt"))
    print(two.stdout, one.stdout)
    assert two.returncode == 0
    assert one.returncode == 1 and "hc_inv_1 N: least 1 (A) fail" in one.stdout


@pytest.mark.parametrize("text,message", [
    ("access N hc_inv_1 A three\n", "cannot read"),
    ("access NE hc_inv_1 A 3\n", "cannot read"),
    ("access N hc_inv_1 A 3\naccess N hc_inv_1 A 3\n", "given twice"),
    ("access N hc_inv_1 A 3\naccess N hc_inv_1 Y 3\n", "hc_inv_1 in FS: no access count for A, Y"),
])
def test_garbled_or_short_report_fails(root, tmp_path, inverter_only, text, message):
    path = tmp_path / "access.txt"
    path.write_text(text)
    result = run(root, inverter_only, path)
    print(result.stderr)
    assert result.returncode == 2 and message in result.stderr


def test_missing_report_fails(root, tmp_path, inverter_only):
    result = run(root, inverter_only, tmp_path / "absent.txt")
    print(result.stderr)
    assert result.returncode == 2 and "no such access report" in result.stderr


def test_flow_refuses_an_unknown_orientation(root, tmp_path):
    environment = dict(os.environ, ACCESS_ORIENT="E", ACCESS_OUT=str(tmp_path / "out"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(root / "flow" / "pin_access.tcl")], cwd=root,
                            env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout[-300:], result.stderr[-300:])
    assert result.returncode != 0 and "ACCESS_ORIENT is E, not N or FS" in result.stdout + result.stderr
