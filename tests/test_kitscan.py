# Decks over the kit's library
import ast
import os
import subprocess
import sys

import pytest

from hullcheck import check, kitscan

CELLS = ["sg13g2_fill_1", "sg13g2_inv_1"]


def run_scan(root, tmp_path, expected_lines, environment=None):
    expected = tmp_path / "expected.txt"
    expected.write_text("\n".join(expected_lines) + "\n")
    command = [sys.executable, "-m", "hullcheck", "kit-scan", "--expected", str(expected),
               "--work", str(tmp_path / "run")]
    for cell in CELLS:
        command += ["--cell", cell]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment or dict(os.environ),
                            timeout=600)
    print(result.stdout[-1500:], result.stderr[-500:])
    return result


@pytest.fixture(scope="module")
def lines(root):
    return [line for line in kitscan.read_expected(kitscan.EXPECTED) if line.split()[0] in CELLS]


def test_subset_equals_the_list(root, tmp_path, lines):
    assert len(lines) == 7 * len(CELLS)
    assert run_scan(root, tmp_path, lines).returncode == 0


def compare_with(monkeypatch, capsys, tmp_path, scanned, expected_lines):
    expected = tmp_path / "expected.txt"
    expected.write_text("\n".join(expected_lines) + "\n")
    monkeypatch.setattr(kitscan.check, "check", lambda *arguments, **options: scanned)
    status = kitscan.main(["--expected", str(expected), "--work", str(tmp_path / "run")]
                          + [word for cell in CELLS for word in ("--cell", cell)])
    output = capsys.readouterr().out
    print(output)
    return status, output


# One run of the decks serves the three lists, because the comparison alone differs between them
def test_one_finding_added_or_removed_differs(monkeypatch, capsys, tmp_path, lines):
    scanned = check.check(kitscan.kit_layout(), CELLS, work=tmp_path / "decks")
    added = [line.replace("pass", "fail (1)", 1) if " RING.width pass" in line else line for line in lines]
    index = next(number for number, line in enumerate(lines) if "RING.closed fail" in line)
    removed = list(lines)
    removed[index] = removed[index].split(" fail")[0] + " pass"
    assert added != lines and removed != lines
    for changed in (added, removed):
        status, output = compare_with(monkeypatch, capsys, tmp_path, scanned, changed)
        assert status == 1 and "differ from the expected list" in output
    status, output = compare_with(monkeypatch, capsys, tmp_path, scanned, lines)
    assert status == 0 and "equal the expected list" in output


def test_garbled_list_cannot_be_judged(root, tmp_path, lines):
    result = run_scan(root, tmp_path, lines[:-1] + ["sg13g2_inv_1 RING.closed maybe"])
    assert result.returncode == 2 and "cannot read 'sg13g2_inv_1 RING.closed maybe'" in result.stderr


def test_missing_kit_layout_cannot_be_judged(root, tmp_path, lines):
    result = run_scan(root, tmp_path, lines, dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 2 and "layout is missing" in result.stderr


def test_checker_does_not_import_the_scan(root):
    tree = ast.parse((root / "hullcheck" / "check.py").read_text())
    imported = [alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
                for alias in node.names]
    print(f"check.py imports {sorted(set(imported))}")
    assert not any("kitscan" in name for name in imported)
