# Evaluate-twice bench
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hullcheck import ngspice_folder, twice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twice"
VDD = 1.2


def wave(name):
    return twice.read_wave(CASES / f"{name}.txt")


def write_wave(path, found):
    names = ["time"] + [f"v(xdut.{name})" if name in twice.INNER else f"v({name})" for name in twice.COLUMNS]
    rows = np.column_stack([found["time"] * 1e-9] + [found[name] for name in twice.COLUMNS])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
                    + "\n")
    return path


def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "hullcheck.twice", *map(str, arguments)], cwd=CASES.parents[2],
                            capture_output=True, text=True)
    print(f"exit {result.returncode}: {(result.stderr.strip().splitlines() or [''])[-1]}")
    return result


# Leads of 19 and 21 ps

def test_leads_of_19_and_21_ps_on_a_stored_waveform():
    figures = twice.analyse(wave("spacer"), VDD, "spacer")
    leads = [(lead.evaluation, lead.output, round(lead.ps, 2)) for lead in figures.leads]
    print(f"spacer leads: {leads}")
    assert [(lead.evaluation, lead.output) for lead in figures.leads] == [(0, "q_n"), (1, "q"), (2, "q")]
    assert [lead.ps for lead in figures.leads] == pytest.approx([40, 19, 21], abs=0.5)
    found = twice.summary([figures], "spacer")
    print(f"spacer figures: {found}")
    assert found["lead_ps"] == pytest.approx(19, abs=0.5)
    assert found["rails_margin_v"] == pytest.approx(0.4, abs=0.005)
    assert found["rail_overshoot_mv"] == pytest.approx(50, abs=1)
    assert "unchanged_margin_v" not in found


def test_rising_and_falling_leads_of_the_latched_outputs():
    figures = twice.analyse(wave("latched"), VDD, "latched")
    found = twice.summary([figures], "latched")
    print(f"latched figures: {found}")
    assert found["lead_rising_ps"] == pytest.approx(21, abs=0.5)
    assert found["lead_falling_ps"] == pytest.approx(19, abs=0.5)
    assert found["lead_ps"] == pytest.approx(19, abs=0.5)
    assert found["unchanged_margin_v"] == pytest.approx(0.4, abs=0.005)


def test_command_reads_stored_waveforms():
    result = run_command("--cell", "hc_dcao22_1", "--corner", "tt", "--wave", CASES / "spacer.txt")
    figures = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", result.stdout, re.M))
    print(figures)
    assert result.returncode == 0
    assert float(figures["lead_ps"]) == pytest.approx(19, abs=0.5)


# Missing crossings

def test_done_that_never_rises_fails(tmp_path):
    found = wave("spacer")
    evaluation = (found["time"] > 5.9) & (found["time"] < 8.4)
    found["done"][evaluation] = 0.0
    with pytest.raises(twice.TwiceError, match="DONE never rises .* in evaluation 1") as error:
        twice.analyse(found, VDD, "spacer")
    print(error.value)
    result = run_command("--cell", "hc_dcao22_1", "--corner", "tt", "--wave", write_wave(tmp_path / "w.txt", found))
    assert result.returncode == 2 and "DONE never rises" in result.stderr and "lead_ps" not in result.stdout


def test_output_that_never_rises_fails():
    found = wave("spacer")
    evaluation = (found["time"] > 5.9) & (found["time"] < 8.4)
    found["q"][evaluation] = 0.0
    with pytest.raises(twice.TwiceError, match="not complementary at the end of evaluation 1") as error:
        twice.analyse(found, VDD, "spacer")
    print(error.value)


def test_output_left_halfway_fails():
    found = wave("latched")
    late = found["time"] > 6.25
    found["q"][late] = 0.55 * VDD
    with pytest.raises(twice.TwiceError, match="Q is at .* the phase is too short") as error:
        twice.analyse(found, VDD, "latched")
    print(error.value)


def test_output_that_changes_without_crossing_half_fails(monkeypatch):
    found = wave("spacer")

    # hold Q at exactly VDD/2 from before evaluation 1 until its rise passes it
    held = (found["time"] > 5.5) & (found["time"] < 6.3)
    found["q"][held] = np.maximum(found["q"][held], VDD / 2)

    # Bypass the settle check, which would stop first on Q at VDD/2 before REQ's rise. An output that
    # changes between settled levels always crosses VDD/2, so only an unsettled one reaches this error.
    monkeypatch.setattr(twice, "check_settled", lambda *arguments: None)
    with pytest.raises(twice.TwiceError, match=r"Q changes in evaluation 1 but never crosses 0\.600 V") as error:
        twice.analyse(found, VDD, "spacer")
    print(error.value)


# The output that carries the result

def test_swapped_outputs_move_the_lead_to_the_other_pin():
    straight = twice.analyse(wave("spacer"), VDD, "spacer")
    found = wave("spacer")
    found["q"], found["q_n"] = found["q_n"], found["q"]
    swapped = twice.analyse(found, VDD, "spacer")
    print("straight:", [(lead.output, round(lead.ps, 2)) for lead in straight.leads])
    print("swapped: ", [(lead.output, round(lead.ps, 2)) for lead in swapped.leads])
    assert [lead.output for lead in swapped.leads] == ["q", "q_n", "q_n"]
    assert [lead.ps for lead in swapped.leads] == pytest.approx([lead.ps for lead in straight.leads], abs=0.01)
    binding = min(swapped.leads, key=lambda lead: lead.ps)
    assert binding.output == "q_n" and binding.ps == pytest.approx(19, abs=0.5)

    # the latched pair: the rising lead follows the rising pin
    found = wave("latched")
    found["q"], found["q_n"] = found["q_n"], found["q"]
    swapped = twice.analyse(found, VDD, "latched")
    rising = [(lead.output, round(lead.ps, 1)) for lead in swapped.leads if lead.evaluation == 1 and lead.rising]
    falling = [(lead.output, round(lead.ps, 1)) for lead in swapped.leads if lead.evaluation == 1 and not lead.rising]
    print(f"swapped latched, evaluation 1: rising {rising}, falling {falling}")
    assert rising == [("q_n", 21.0)] and falling == [("q", 19.0)]


# Second simulation

HAND_DECK = """* hc_slao22_1 lead by .meas
.global sub! nw
.include {header}
.include {netlist}
Vdd vdd 0 1.2
Vss vss 0 0
Vsub sub! vss 0
Vnw nw vdd 0
Vreq req 0 pwl(0 0 {p1}n 0 {p1r}n 1.2 {p2}n 1.2 {p2r}n 0 {p3}n 0 {p3r}n 1.2)
Va1 a1 0 pwl(0 0 {change}n 0 {changer}n 1.2)
Va1n a1_n 0 pwl(0 1.2 {change}n 1.2 {changer}n 0)
Va2 a2 0 pwl(0 0 {change}n 0 {changer}n 1.2)
Va2n a2_n 0 pwl(0 1.2 {change}n 1.2 {changer}n 0)
Vb1 b1 0 0
Vb1n b1_n 0 1.2
Vb2 b2 0 pwl(0 0 {change}n 0 {changer}n 1.2)
Vb2n b2_n 0 pwl(0 1.2 {change}n 1.2 {changer}n 0)
Cq q 0 0.3p
Cqn q_n 0 0.001p
Cdone done 0 0.001p
Xdut req a1 a1_n a2 a2_n b1 b1_n b2 b2_n q q_n done vdd vss hc_slao22_1
.ic v(xdut.x)=1.2 v(xdut.y)=0
.tran 5p {stop}n 0 5p
.meas tran lead_rise TRIG v(q) VAL=0.6 TD={p3}n RISE=1 TARG v(done) VAL=0.6 TD={p3}n RISE=1
.meas tran lead_fall TRIG v(q_n) VAL=0.6 TD={p3}n FALL=1 TARG v(done) VAL=0.6 TD={p3}n RISE=1
.meas tran rail_high MAX par('max(v(xdut.n1), v(xdut.n2))') FROM={p1}n TO={stop}n
.meas tran rail_low MIN par('max(v(xdut.n1), v(xdut.n2))') FROM={p1}n TO={stop}n
.end
"""


@pytest.mark.long
@pytest.mark.ngspice
def test_lead_against_a_meas_line(tmp_path):
    corner = twice.named_corner("tt")
    header = tmp_path / "header.spice"
    header.write_text(twice.header_lines(corner))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(twice.for_ngspice((ROOT / "cells" / "dcvsl" / "hc_slao22_1.spice").read_text()))

    # run 1 of the bench: evaluation 1 writes 1 over 0, with 0.3 pF on Q
    figures, seconds = twice.measure("hc_slao22_1", corner, header, netlist, tmp_path / "bench", twice.RUNS[:1])
    leads = {lead.output: lead.ps for lead in figures[0].leads if lead.evaluation == 1}
    print(f"bench, evaluation 1: {leads} in {seconds[0]:.1f} core-s")

    phase, ramp = twice.phase_ns(0.3), twice.RAMP_NS
    times = {"p1": phase, "p2": 2 * phase, "p3": 3 * phase, "change": 2.5 * phase}
    times |= {f"{name}r": value + ramp for name, value in times.items()}
    deck = HAND_DECK.format(header=header, netlist=netlist, stop=3.6 * phase, **times)
    (tmp_path / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=ngspice_folder(tmp_path))
    values = dict(re.findall(r"^((?:lead|rail)_\w+)\s*=\s*([-0-9.e+]+)", result.stdout, re.M))
    print(f".meas: {values}")
    assert result.returncode == 0 and set(values) == {"lead_rise", "lead_fall", "rail_high", "rail_low"}, \
        result.stdout[-2000:]

    # the rail figures over the same stretch of the bench's own waveform
    wave = twice.read_wave(tmp_path / "bench" / "run1.txt")
    inside = (wave["time"] >= phase) & (wave["time"] <= 3.6 * phase)
    rail = np.maximum(wave["n1"], wave["n2"])[inside]
    print(f"bench rails from {rail.min():.4f} to {rail.max():.4f} V")
    assert float(values["rail_high"]) == pytest.approx(rail.max(), abs=0.005)
    assert float(values["rail_low"]) == pytest.approx(rail.min(), abs=0.005)
    assert (rail.max() - corner.vdd) * 1000 <= figures[0].overshoot_v * 1000 + 1e-6
    assert float(values["lead_rise"]) * 1e12 == pytest.approx(leads["q"], abs=1)
    assert float(values["lead_fall"]) * 1e12 == pytest.approx(leads["q_n"], abs=1)
    assert abs(leads["q"] - leads["q_n"]) > 10, "the two leads are too close to tell a swapped edge"


# Unreadable waveforms

@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_unreadable_waveform_exits_2(name):
    result = run_command("--cell", "hc_dcao22_1", "--corner", "tt", "--wave", CASES / name)
    assert result.returncode == 2
    assert name in result.stderr and "lead_ps" not in result.stdout


def test_empty_and_headless_waveforms_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "headless.txt").write_text("0 0 0\n1 1 1\n")
    for name, message in (("empty.txt", "is empty"), ("headless.txt", "the header names")):
        with pytest.raises(twice.TwiceError, match=message) as error:
            twice.read_wave(tmp_path / name)
        print(error.value)


# The limits on the schematic of a cell that has no layout yet; signoff's [[spec]] rows hold a library cell's
# extracted netlist to them

LIMITS = {"lead_ps": (20, None), "unchanged_margin_v": (0, None), "rails_margin_v": (0, None),
          "rail_overshoot_mv": (None, 100)}


# each run of the bench is a test of its own, so that the sixteen transients share the cores
@pytest.mark.long
@pytest.mark.ngspice
@pytest.mark.parametrize("run", [run.number for run in twice.RUNS])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "cells" / "dcvsl").glob("hc_*.spice")))
def test_schematics_meet_the_limits(tmp_path, cell, corner, run):
    result = run_command("--netlist", ROOT / "cells" / "dcvsl" / f"{cell}.spice", "--corner", corner,
                         "--run", str(run), "--work", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.e+]+)$", result.stdout, re.M)}
    print(f"{cell} at {corner}, run {run}: {figures}")
    expected = set(LIMITS) - ({"unchanged_margin_v"} if cell == "hc_dcao22_1" else set())
    assert expected <= set(figures)
    for name in expected:
        low, high = LIMITS[name]
        assert low is None or figures[name] > low, f"{cell} {corner} {name}"
        assert high is None or figures[name] <= high, f"{cell} {corner} {name}"


def test_unknown_run_exits_2():
    result = run_command("--netlist", ROOT / "cells" / "hc_dcao22_1.spice", "--corner", "tt", "--run", "5")
    print(result.stderr)
    assert result.returncode == 2 and "no run 5; the runs are 1 to 4" in result.stderr
