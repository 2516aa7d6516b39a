# Fine-step bench of a Liberty transition
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hullcheck import finestep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "finestep"
POINT = ["--cell", "hc_inv_1", "--pin", "A", "--output", "Y", "--slew", "1.263", "--load", "0.001"]
HAND_PS = 631.5                # half the slew, for the ideal inverter's gain of 2


def run_command(tmp_path, *arguments, netlist="ideal_inv.spice", liberty=None, table="fall_transition",
                environment=None):
    command = [sys.executable, "-m", "hullcheck.finestep", *POINT, "--table", table,
               "--liberty", str(liberty or CASES / "ideal.lib"), *map(str, arguments)]
    if netlist:
        command += ["--netlist", str(CASES / netlist), "--corner", "tt", "--work", str(tmp_path / "work")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120)
    print(f"exit {result.returncode}: {result.stdout.strip()} | {(result.stderr.strip().splitlines() or [''])[-1]}")
    return result


def share(result):
    assert result.returncode == 0, result.stderr
    return float(re.search(r"^share_of_bound = ([0-9.]+)$", result.stdout, re.M).group(1))


def simulated(result):
    return float(re.search(r"ngspice at 1 ps ([0-9.]+) ps", result.stderr).group(1))


# The bound: 5 % above 40 ps, 2 ps below

@pytest.mark.parametrize("table_ps,simulated_ps,past", [
    (149.32, 142.2, True), (149.30, 142.2, False),
    (135.08, 142.2, True), (135.10, 142.2, False),
    (32.01, 30.0, True), (31.99, 30.0, False),
    (27.99, 30.0, True), (28.01, 30.0, False),
])
def test_share_of_bound_just_past_and_inside_each_limit(table_ps, simulated_ps, past):
    found = finestep.share_of_bound(table_ps, simulated_ps)
    print(f"table {table_ps} ps against {simulated_ps} ps: {found:.4f} of the bound")
    assert (found > 1) == past


@pytest.mark.parametrize("table_ps,simulated_ps", [(142.2, 0.0), (142.2, -3.0), (0.0, 142.2), (float("nan"), 142.2)])
def test_share_of_bound_refuses_a_value_that_cannot_be_judged(table_ps, simulated_ps):
    with pytest.raises(finestep.FineStepError, match="cannot be judged"):
        finestep.share_of_bound(table_ps, simulated_ps)


# Hand check on an ideal inverter

@pytest.mark.ngspice
@pytest.mark.parametrize("table", ["fall_transition", "rise_transition"])
def test_ideal_inverter_transition_is_half_the_slew(tmp_path, table):
    result = run_command(tmp_path, table=table)
    print(f"{table}: {simulated(result)} ps against {HAND_PS} ps by hand")
    assert simulated(result) == pytest.approx(HAND_PS, rel=0.002)
    assert share(result) < 0.02


@pytest.mark.ngspice
@pytest.mark.parametrize("factor,past", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_a_table_just_past_and_inside_five_percent(tmp_path, factor, past):
    text = (CASES / "ideal.lib").read_text()
    liberty = tmp_path / "off.lib"
    liberty.write_text(text.replace('"0.6315, 0.6315");\n        }\n      }', f'"{HAND_PS * factor / 1000:.6f}, '
                                    '0.6315");\n        }\n      }'))
    assert liberty.read_text() != text
    result = run_command(tmp_path, liberty=liberty)
    assert (share(result) > 1) == past


@pytest.mark.ngspice
def test_an_output_that_settles_just_inside_ten_percent_passes(tmp_path):
    result = run_command(tmp_path, netlist="settles_low.spice")
    assert simulated(result) == pytest.approx(HAND_PS, rel=0.002)


# Inputs that must fail

@pytest.mark.parametrize("case,change,message", [
    ("missing Liberty", {"liberty": CASES / "none.lib"}, "no such Liberty file"),
    ("point off the grid", {"arguments": ["--slew", "1.3"]}, "is not a grid point"),
    ("delay table", {"table": "cell_fall"}, "no table cell_fall"),
    ("second input", {"netlist": "two_inputs.spice"}, "has ports that the bench does not drive: B"),
    ("no output port", {"netlist": "no_output.spice"}, "lacks the ports Y"),
    ("output stuck above ten percent", {"netlist": "stuck_low.spice"}, "has not settled"),
    ("no netlist", {"netlist": "none.spice"}, "cannot read the netlist"),
])
@pytest.mark.ngspice
def test_bad_input_exits_2(tmp_path, case, change, message):
    result = run_command(tmp_path, *change.get("arguments", []), netlist=change.get("netlist", "ideal_inv.spice"),
                         liberty=change.get("liberty"), table=change.get("table", "fall_transition"))
    assert result.returncode == 2
    assert message in result.stderr and "share_of_bound" not in result.stdout


def test_garbled_liberty_exits_2(tmp_path):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text((CASES / "ideal.lib").read_text()[:-40])
    result = run_command(tmp_path, liberty=liberty)
    assert result.returncode == 2 and "share_of_bound" not in result.stdout


@pytest.mark.parametrize("old,new,message", [
    ("  slew_lower_threshold_pct_fall : 20;\n", "", "has no slew_lower_threshold_pct_fall"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library is not 1"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : eighty;", "is not a number"),
])
def test_thresholds_missing_or_garbled_exit_2(tmp_path, old, new, message):
    text = (CASES / "ideal.lib").read_text()
    assert old in text
    liberty = tmp_path / "thresholds.lib"
    liberty.write_text(text.replace(old, new))
    result = run_command(tmp_path, liberty=liberty)
    assert result.returncode == 2 and message in result.stderr


@pytest.mark.ngspice
def test_a_failed_measurement_exits_2(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt hc_inv_1 A Y VDD VSS\nB1 Y VSS V = v(VDD, VSS)\n.ends hc_inv_1\n")
    command = [sys.executable, "-m", "hullcheck.finestep", *POINT, "--table", "fall_transition", "--liberty",
               str(CASES / "ideal.lib"), "--netlist", str(netlist), "--corner", "tt", "--work", str(tmp_path / "work")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode == 2 and "ngspice failed" in result.stderr and "figure" in result.stderr


def test_without_signoff_settings_exits_2(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(tmp_path, netlist=None, environment=environment)
    assert result.returncode == 2 and "is not set" in result.stderr


def test_output_without_the_figure_exits_2(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'settled = 0.0'\n")
    script.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    result = run_command(tmp_path, environment=environment)
    assert result.returncode == 2 and "ngspice printed no figure" in result.stderr
