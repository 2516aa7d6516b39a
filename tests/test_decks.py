# Ring, tap and sensitive decks on their cases
import fcntl
import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from hullcheck import check
from tests.cases import layouts

# Cases whose hits differ from what they were drawn to give; each stays in and is listed
KNOWN_MISSES = {
    "ring_gaps_fill_sides": "RING.closed cannot tell a ring cut into two straight bars from two plain tie stripes",
}


def saved_results(results):
    return {name: {"hits": {rule: [(text, box.to_s()) for text, box in items] for rule, items in result.hits.items()},
                   "not_applicable": result.not_applicable, "notes": result.notes}
            for name, result in results.items()}


def loaded_results(saved):
    return {name: check.CellResult(name, {rule: [(text, db.DBox.from_s(box)) for text, box in items]
                                          for rule, items in result["hits"].items()},
                                   result["not_applicable"], result["notes"])
            for name, result in saved.items()}


# Draw and check the cases once a pytest run. Under xdist the first worker to take the lock writes the
# results into the run's shared temporary folder, and every other worker reads them from there.
@pytest.fixture(scope="session")
def case_results(tmp_path_factory):
    shared = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = shared.parent
    folder, saved = shared / "cases", shared / "cases.json"
    with open(shared / "cases.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not saved.is_file():
            folder.mkdir(exist_ok=True)
            gds = layouts.build(folder / "cases.gds")
            print(f"running the three decks on {len(layouts.CASES)} cases")
            saved.write_text(json.dumps(saved_results(check.check(gds, work=folder / "run"))))
    return loaded_results(json.loads(saved.read_text()))


# The first case starts with the long tests, so that the check of every case is done before the others
# come to wait for it.
@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.long) if number == 0 else case
                                  for number, case in enumerate(layouts.CASES)],
                         ids=[case.name for case in layouts.CASES])
def test_case_hits(case_results, case):
    result = case_results[case.name]
    hits = {rule for rule, items in result.hits.items() if items}
    print(f"{case.name} ({case.about}): expected {sorted(case.expected) or 'clean'}, hit {sorted(hits) or 'nothing'}")
    for rule in sorted(hits):
        for text, _ in result.hits[rule]:
            print(f"  {rule}: {text}")
    if case.name in KNOWN_MISSES:
        assert hits != case.expected, f"{case.name} now passes; take it off the list of misses"
        return
    assert hits == case.expected


def test_smallest_spacing_in_both_orders(case_results):
    first = case_results["sens_two_pairs"].smallest_spacing()
    second = case_results["sens_two_pairs_swapped"].smallest_spacing()
    print(f"smallest spacing: {first} and {second} um")
    assert first == pytest.approx(1.1) and second == pytest.approx(1.1)
    assert case_results["sens_at_limit"].smallest_spacing() == pytest.approx(1.0)


def test_smallest_spacing_reads_notes():
    result = check.CellResult("probe", notes={"SENS.pairs": ["a n1 n2 1.200 probe@0,0", "b n1 n2 1.100 probe@0,0"]})
    assert result.smallest_spacing() == pytest.approx(1.1)
    result.notes["SENS.pairs"].reverse()
    assert result.smallest_spacing() == pytest.approx(1.1)
    result.notes["SENS.pairs"].append("c n1 n2 near probe@0,0")
    with pytest.raises(check.CheckError):
        result.smallest_spacing()


@pytest.mark.parametrize("order", [1, -1])
def test_pair_spacings_take_the_least_placement_in_both_orders(order):
    notes = ["rails n1 n2 1.630 top@0,0", "rails n1 n2 1.410 top@4,0", "latch x y far top@0,0",
             "latch x y 2.200 top@4,0"][::order]
    spacings = check.CellResult("probe", notes={"SENS.pairs": notes}).pair_spacings()
    print(spacings)
    assert spacings == {("rails", "n1", "n2"): pytest.approx(1.41), ("latch", "x", "y"): pytest.approx(2.2)}


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "hullcheck", "check", *map(str, arguments)],
                          capture_output=True, text=True)


BROKEN_MESSAGES = {
    "sens_duplicate": "label 'sensitive:pair:n1' appears twice in sens_duplicate",
    "sens_single": "group pair in sens_single@0.000,0.000 has one labelled net (n1); a pair needs two",
    "sens_garbled": "label 'sensitive:pair' is not sensitive:GROUP:NET",
    "sens_single_nested": "group pair in sens_single_nested_n1@0.000,0.000 has one labelled net (n1); a pair needs two",
    "sens_twice_under": "label 'sensitive:pair:n1' appears twice under sens_twice_under@0.000,0.000",
    "sens_no_partner": "label 'sensitive:pair:n1' in sens_no_partner_lone@3.840,0.000 has no partner n2 in any cell "
                       "above it",
}


# only the sensitive deck runs, because the kit's LVS deck of the tap deck takes most of a whole check
@pytest.mark.parametrize("case", layouts.BROKEN, ids=[case.name for case in layouts.BROKEN])
def test_broken_labels_cannot_be_judged(tmp_path, case):
    gds = layouts.build(tmp_path / f"{case.name}.gds", [case])
    with pytest.raises(check.CheckError) as error:
        check.run_deck("sensitive.lvs", gds, case.name, tmp_path / "sensitive.lyrdb", tmp_path / "run")
    print(error.value)
    assert f"sensitive.lvs on {case.name}: {BROKEN_MESSAGES[case.name]}" in str(error.value)


def test_broken_label_exits_2(tmp_path):
    case = next(case for case in layouts.BROKEN if case.name == "sens_garbled")
    gds = layouts.build(tmp_path / f"{case.name}.gds", [case])
    result = run_command(gds, "--work", tmp_path / "run")
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert f"error: sensitive.lvs on {case.name}: {BROKEN_MESSAGES[case.name]}" in result.stderr


def test_repeated_cell_reports_each_instance(case_results):
    hits = case_results["sens_array_inside"].hits["SENS.spacing"]
    places = sorted(text.split(" in ")[-1] for text, _ in hits)
    print(places)
    assert places == ["sens_array_inside_pair@0.000,0.000", "sens_array_inside_pair@3.840,0.000",
                      "sens_array_inside_pair@7.680,0.000"]
    notes = case_results["sens_two_instances"].notes["SENS.pairs"]
    print(notes)
    assert len(notes) == 2


def test_pair_across_child_cells_is_formed_in_each_placement_of_their_parent(case_results):
    notes = sorted(case_results["sens_parent_twice"].notes["SENS.pairs"])
    hits = case_results["sens_parent_twice"].hits["SENS.spacing"]
    print(notes, [text for text, _ in hits])
    assert notes == ["split n1 n2 0.995 sens_parent_twice_parent@5.760,0.000",
                     "split n1 n2 1.200 sens_parent_twice_parent@0.000,0.000"]
    assert [text.split(" in ")[-1] for text, _ in hits] == ["sens_parent_twice_parent@5.760,0.000"]


@pytest.mark.parametrize("case,note", [
    ("sens_split_inside", "split n1 n2 0.995 sens_split_inside@0.000,0.000"),
    ("sens_split_past", "split n1 n2 1.005 sens_split_past@0.000,0.000"),
    ("sens_three_levels", "deep n1 n2 0.995 sens_three_levels@0.000,0.000"),
])
def test_pair_is_formed_in_the_lowest_cell_that_holds_both_labels(case_results, case, note):
    notes = case_results[case].notes["SENS.pairs"]
    print(case, notes)
    assert notes == [note]


def test_undefined_cell_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("probe")
    missing = layout.create_cell("hc_absent_1")
    top.insert(db.CellInstArray(missing.cell_index(), db.Trans()))
    missing.ghost_cell = True
    layout.write(str(tmp_path / "probe.gds"))
    result = run_command(tmp_path / "probe.gds", "--work", tmp_path / "run")
    print(result.stdout, result.stderr)
    assert result.returncode == 2 and "cells used but not defined: hc_absent_1" in result.stderr


def test_report_of_a_failed_run_is_removed(tmp_path):
    report = tmp_path / "old.lyrdb"
    report.write_text("<report-database/>")
    result = run_command(tmp_path / "none.gds", "--report", report)
    assert result.returncode == 2
    assert not report.exists()


def test_progress_and_rules_not_applicable_in_fill(root, tmp_path):
    result = run_command(root / "build" / "gds" / "library.gds", "--cell", "hc_fill_1", "--work", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    for deck in ("rings.drc", "taps.lvs"):
        assert f"check: {deck} on hullcheck_scan started" in result.stdout
        assert re.search(rf"check: {deck} on hullcheck_scan ended in [0-9.]+ s \(exit 0\)", result.stdout)
    lines = result.stdout.splitlines()
    for line in ("hc_fill_1 RING.closed pass", "hc_fill_1 RING.distance n/a (no device)",
                 "hc_fill_1 SENS.spacing n/a (no sensitive label)", "hc_fill_1 RING.width pass"):
        assert line in lines


@pytest.mark.long
def test_concurrent_runs_of_same_named_files(tmp_path):
    clean, broken = tmp_path / "clean", tmp_path / "broken"
    for folder, case in ((clean, "ring_clean"), (broken, "ring_gap_p")):
        folder.mkdir()
        chosen = [item for item in layouts.CASES if item.name == case]
        layouts.build(folder / "cell.gds", chosen)
    print("running two checks of cell.gds side by side")
    runs = [subprocess.Popen([sys.executable, "-m", "hullcheck", "check", str(folder / "cell.gds")], cwd=tmp_path,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             env={**os.environ, "PYTHONPATH": str(layouts.ROOT)})
            for folder in (clean, broken)]
    outcomes = [(run.wait(), run.stdout.read()) for run in runs]
    print(outcomes)
    assert outcomes[0][0] == 0 and "ring_clean RING.closed pass" in outcomes[0][1]
    assert outcomes[1][0] == 1 and "ring_gap_p RING.closed fail" in outcomes[1][1]


def test_missing_file(tmp_path):
    result = run_command(tmp_path / "none.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_not_a_layout(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    result = run_command(text)
    assert result.returncode == 2 and "not a layout" in result.stderr


def test_empty_file_and_empty_layout(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert run_command(empty).returncode == 2
    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    result = run_command(tmp_path / "nocell.gds")
    assert result.returncode == 2 and "no cell" in result.stderr


def test_unknown_cell(root, tmp_path):
    result = run_command(root / "build" / "gds" / "library.gds", "--cell", "hc_nokit_1", "--work", tmp_path)
    assert result.returncode == 2 and "no cell hc_nokit_1" in result.stderr


def test_crashing_deck_fails(root, tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    for deck in check.RULES:
        (decks / deck).write_text('raise "deliberate crash"\n')
    monkeypatch.setattr(check, "DECKS", decks)
    with pytest.raises(check.CheckError, match="deliberate crash"):
        check.check(root / "build" / "gds" / "library.gds", cells=["hc_inv_1"], work=tmp_path / "run")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "bad.lyrdb"
    report.write_text("<report-database><categories><category><name>RING.other</name></category>"
                      "</categories></report-database>")
    with pytest.raises(check.CheckError):
        check.read_report(report, "rings.drc")


def test_drawn_tap_area_against_the_formula(case_results, cells):
    # the clean inverter's p+ ring: 2.22 x 2.32 um outline less its 1.62 x 1.72 um hole
    hand = 2.22 * 2.32 - 1.62 * 1.72
    notes = case_results["ring_clean"].notes["TAP.regions"]
    ptap = next(note for note in notes if note.startswith("ptap1"))
    words = ptap.split()
    drawn, extracted = float(words[words.index("drawn") + 1]), float(words[words.index("extracted") + 1])
    print(ptap)
    assert drawn == pytest.approx(hand, abs=1e-4)
    assert extracted == pytest.approx(hand, abs=1e-4)
    assert cells["hc_inv_1"].taps()["ptap1"][0] == pytest.approx(hand, abs=1e-4)


def test_report_without_a_rule_fails(tmp_path):
    report = tmp_path / "short.lyrdb"
    database = check.rdb.ReportDatabase("short")
    database.create_category("RING.closed")
    database.create_category("RING.width")
    database.save(str(report))
    with pytest.raises(check.CheckError, match="no RING.distance section"):
        check.read_report(report, "rings.drc")


@pytest.mark.parametrize("stand_in,message", [
    ("garbled.lvs", "cannot read line 'R$1 VSS'"),
    ("garbled_placed.lvs", "cannot read line 'R$1 VSS ptap1 A=2.364p P=15.76u'"),
    ("unknown_device.lvs", "cannot read line 'Z$1 VSS VDD zz'"),
    ("netlist_only.lvs", "the kit's netlist and its extraction database list different taps"),
    ("silent.lvs", "the kit's LVS deck failed"),
])
def test_tap_deck_refuses_a_bad_kit_run(root, tmp_path, stand_in, message):
    command = ["klayout", "-b", "-r", str(root / "decks/taps.lvs"),
               "-rd", f"input={root / 'build/gds/hc_inv_1.gds'}", "-rd", "topcell=hc_inv_1",
               "-rd", f"report={tmp_path / 'taps.lyrdb'}", "-rd", f"work={tmp_path}",
               "-rd", f"kit_deck={root / 'tests/cases/kit' / stand_in}"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout[-400:])
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "taps.lyrdb").exists()


def test_stale_report_does_not_pass(root, tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "rings.drc").write_text('puts "writes no report"\n')
    monkeypatch.setattr(check, "DECKS", decks)
    report = tmp_path / "run" / "rings.drc.lyrdb"
    report.parent.mkdir()
    report.write_text("<report-database/>")
    with pytest.raises(check.CheckError, match="no report"):
        check.run_deck("rings.drc", root / "build/gds/hc_inv_1.gds", "hc_inv_1", report, tmp_path / "run")
