# Characteriser, Liberty and Verilog delays
import os
import re
import shutil
import stat
import subprocess
import sys

import pytest

from hullcheck import libread, ngspice_folder, sources, verilog
from hullcheck.characterize import bench, liberty, logic, run


def test_arcs_of_the_aoi21(cells):
    found = logic.arcs(cells["hc_aoi21_1"])
    sides = {(arc.pin, arc.when()) for arc in found}
    print(sides)
    assert sides == {("A1", "A2 & !B1"), ("A2", "A1 & !B1"), ("B1", "!A1 & !A2"), ("B1", "!A1 & A2"),
                     ("B1", "A1 & !A2")}
    assert {arc.sense for arc in found} == {"negative_unate"}


def test_function_precedence():
    tree = logic.parse("!A & B | C", ["A", "B", "C"])
    assert logic.evaluate(tree, {"A": False, "B": True, "C": False})
    assert not logic.evaluate(tree, {"A": True, "B": True, "C": False})
    assert logic.evaluate(tree, {"A": True, "B": False, "C": True})
    with pytest.raises(logic.LogicError, match="names Z"):
        logic.parse("A & Z", ["A"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_in_both_orders(order):
    fast = {"cell_rise": [[1.0, 2.0]]}
    slow = {"cell_rise": [[1.5, 1.9]]}
    states = [[fast, slow][index] for index in order]
    print(order, [liberty.slowest_state(states, "cell_rise", 0, j)["cell_rise"][0][j] for j in (0, 1)])
    assert liberty.slowest_state(states, "cell_rise", 0, 0) is slow
    assert liberty.slowest_state(states, "cell_rise", 0, 1) is fast


def point_text(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


GOOD = {"d1": "1e-10", "d2": "1e-10", "s1": "5e-11", "s2": "5e-11", "e1": "1e-16", "e2": "-3e-14",
        "q1": "-4e-15", "q2": "4e-15", "v1": "0.0", "v2": "1.2"}


def test_failed_measure_stops_the_cell():
    points = [bench.Point(0, 0, 0, 0, 0.1, 5, 10, 0.002)]
    values = dict(GOOD)
    del values["d2"]
    text = "@point 0\n" + point_text(values) + "\nError: measure d2 failed\n@leak 0\ni(vdd) = -1e-11\n"
    with pytest.raises(run.CharacterizeError, match="hc_probe_1: point 0 lacks d2"):
        run.parse(text, "hc_probe_1", points, 1)


def test_garbled_measure_stops_the_cell():
    points = [bench.Point(0, 0, 0, 0, 0.1, 5, 10, 0.002)]
    values = dict(GOOD, s1="5e-1x")
    text = "@point 0\n" + point_text(values) + "\n@leak 0\ni(vdd) = -1e-11\n"
    with pytest.raises(run.CharacterizeError, match="hc_probe_1: cannot read measure line"):
        run.parse(text, "hc_probe_1", points, 1)


def test_missing_leakage_stops_the_cell():
    points = [bench.Point(0, 0, 0, 0, 0.1, 5, 10, 0.002)]
    text = "@point 0\n" + point_text(GOOD) + "\n@leak 0\ni(vdd) = -1e-11\n"
    with pytest.raises(run.CharacterizeError, match="leakage read for 1 of 2 input states"):
        run.parse(text, "hc_probe_1", points, 2)


# Largest time step: the shorter of the input ramp and the output edge, within 2 to 50 ps

@pytest.mark.parametrize("slew,load,step", [
    (1.263, 0.001, 0.002),     # slow input, light load: the output edge, at the least step
    (2.5074, 0.3, 0.05),       # slow input, heavy load: the most step
    (0.3294, 0.108, 0.0137),   # the ramp (0.549 ns) is shorter than the edge (1.62 ns)
    (0.6408, 0.039, 0.0146),   # the edge (0.585 ns) is shorter than the ramp (1.068 ns)
])
def test_largest_step_follows_the_shorter_of_ramp_and_edge(slew, load, step):
    found = bench.largest_step(slew / bench.SLEW_SPAN, load)
    print(f"slew {slew} ns, load {load} pF: largest step {found * 1000:g} ps")
    assert found == pytest.approx(step)


def test_every_planned_point_carries_its_step():
    points = bench.plan([None], [0.0186, 1.263], [0.001, 0.3])
    print([(point.slew, point.load, point.step) for point in points])
    assert [point.step for point in points] == [0.002, 0.002, 0.002, 0.05]


def resolution_case(s1, s2, step=0.002):
    points = [bench.Point(0, 0, 0, 0, 0.1, 5, 10, step)]
    return points, {0: dict({name: float(value) for name, value in GOOD.items()}, s1=s1, s2=s2)}


@pytest.mark.parametrize("s1,s2", [(7.99e-12, 20e-12), (20e-12, 7.99e-12)])
def test_an_edge_just_under_four_steps_stops_the_cell(s1, s2):
    points, measures = resolution_case(s1, s2)
    with pytest.raises(run.CharacterizeError, match="output edge of 7.99 ps spans fewer than 4 largest steps") as error:
        run.check_resolution("hc_probe_1", points, measures)
    print(error.value)


@pytest.mark.parametrize("s1,s2", [(8.01e-12, 20e-12), (20e-12, 8.01e-12)])
def test_an_edge_of_just_over_four_steps_passes(s1, s2):
    points, measures = resolution_case(s1, s2)
    run.check_resolution("hc_probe_1", points, measures)


def stand_in(folder, body):
    """An ngspice stand-in on PATH that prints body and exits 0."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + body + "\nEND\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("case,output,message", [
    ("missing netlist", None, "no extracted netlist"),
    ("failed measure", "@point 0\nError: measure d1 failed", "point 0 lacks d1"),
    ("garbled output", "@point 0\nd1 = 1.2e-1x", "cannot read measure line"),
])
def test_characteriser_exits_2(root, tmp_path, case, output, message):
    cells = tmp_path / "cells"
    cells.mkdir()
    for suffix in (".toml", ".spice"):
        shutil.copy(root / "cells" / f"hc_inv_1{suffix}", cells)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    environment = dict(os.environ)
    if output is not None:
        shutil.copy(root / "build" / "extracted" / "hc_inv_1.spice", netlists)
        environment["PATH"] = stand_in(tmp_path / "bin", output) + os.pathsep + environment["PATH"]
    command = [sys.executable, "-m", "hullcheck", "characterize", "--cells", str(cells), "--netlists",
               str(netlists), "--lef", str(root / "lef"), "--out", str(tmp_path / "lib"), "--jobs", "1"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment, timeout=300)
    print(case, result.returncode, result.stderr.strip())
    assert result.returncode == 2
    assert "hc_inv_1" in result.stderr and message in result.stderr
    assert not list((tmp_path / "lib").glob("*.lib"))


def test_a_cell_with_no_liberty_yet_is_left_out(root, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("hc_dcao22_1", "hc_fill_1"):
        for suffix in (".toml", ".spice"):
            shutil.copy(root / "cells" / f"{name}{suffix}", cells)
    (tmp_path / "netlists").mkdir()
    command = [sys.executable, "-m", "hullcheck", "characterize", "--cells", str(cells), "--netlists",
               str(tmp_path / "netlists"), "--lef", str(root / "lef"), "--out", str(tmp_path / "lib"), "--jobs", "1"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "hc_dcao22_1 left out, its source says liberty = false" in result.stdout
    text = (tmp_path / "lib" / "hullcheck_tt.lib").read_text()
    assert "cell (hc_fill_1)" in text and "hc_dcao22_1" not in text


def test_verilog_delays_equal_their_liberty_entries(root, cells):
    library = libread.read(root / "lib" / "hullcheck_tt.lib")
    for name, cell in sorted(cells.items()):
        if not cell.outputs or not cell.liberty:
            continue
        text = (root / "verilog" / f"{name}.v").read_text()
        for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text):
            timing = libread.timing(libread.cell(library, name), output, pin)
            expected = (libread.lookup(timing, "cell_rise", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD),
                        libread.lookup(timing, "cell_fall", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD))
            print(f"{name} {pin} => {output}: ({rise}, {fall}) against {expected}")
            assert float(rise) == pytest.approx(expected[0], abs=0.0005)
            assert float(fall) == pytest.approx(expected[1], abs=0.0005)
        assert len(re.findall(r"=>", text)) == len(cell.inputs) * len(cell.outputs)


# default arcs of tests/cases/liberty/probe.lib at the specify point, (rise, fall) in ns
PROBE_ARCS = {("A", "Y"): (0.111, 0.222), ("B", "Y"): (0.144, 0.133), ("A", "Z"): (0.166, 0.255),
              ("B", "Z"): (0.288, 0.177)}


def probe_cell(inputs=("A", "B")):
    return sources.Cell(name="hc_probe_1", kind="logic", sites=4, ports=[*inputs, "Y", "Z", "VDD", "VSS"],
                        inputs=list(inputs), outputs=["Y", "Z"], function={"Y": "A & B", "Z": "A | B"})


def test_written_verilog_delays_equal_their_liberty_entries(root, tmp_path):
    library = libread.read(root / "tests" / "cases" / "liberty" / "probe.lib")
    verilog.write(probe_cell(), tmp_path, library)
    text = (tmp_path / "hc_probe_1.v").read_text()
    found = {}
    for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text):
        found[pin, output] = (float(rise), float(fall))
        print(f"hc_probe_1 {pin} => {output}: ({rise}, {fall}) against {PROBE_ARCS.get((pin, output))}")
    assert found == PROBE_ARCS


def test_verilog_of_an_arc_missing_from_the_liberty_fails(root, tmp_path):
    library = libread.read(root / "tests" / "cases" / "liberty" / "probe.lib")
    with pytest.raises(verilog.VerilogError, match="hc_probe_1: cell hc_probe_1 has no timing C to Y") as error:
        verilog.write(probe_cell(("A", "B", "C")), tmp_path, library)
    print(error.value)
    assert not (tmp_path / "hc_probe_1.v").exists()


HAND_DECK = """* hc_inv_1 second simulation
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
Vdd VDD 0 1.2
Vss VSS 0 0
Va A 0 PWL(0 0 0.2n 0 {rise_end}n 1.2 3n 1.2 {fall_end}n 0)
X1 A Y VDD VSS hc_inv_1
Cl Y 0 {load}p
.control
tran 1p 6n
meas tran tphl TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
meas tran tplh TRIG v(a) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1
.endc
.end
"""


def test_inverter_delay_against_a_second_simulation(root, tmp_path):
    ramp = verilog.SPECIFY_SLEW / 0.6
    deck = HAND_DECK.format(netlist=root / "build" / "extracted" / "hc_inv_1.spice", rise_end=0.2 + ramp,
                            fall_end=3 + ramp, load=verilog.SPECIFY_LOAD)
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=ngspice_folder(tmp_path))
    values = dict(re.findall(r"^(tp\w\w)\s*=\s*([-0-9.e+]+)", result.stdout, re.M))
    timing = libread.timing(libread.cell(libread.read(root / "build" / "lib" / "hullcheck_tt.lib"), "hc_inv_1"), "Y", "A")
    rise = libread.lookup(timing, "cell_rise", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
    fall = libread.lookup(timing, "cell_fall", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
    print(f"second simulation: rise {values.get('tplh')}, fall {values.get('tphl')}; Liberty {rise}, {fall} ns")
    assert float(values["tplh"]) * 1e9 == pytest.approx(rise, rel=0.02)
    assert float(values["tphl"]) * 1e9 == pytest.approx(fall, rel=0.02)
    assert abs(rise - fall) / fall > 0.04, "rise and fall too close to tell a swap"


# Kit gates whose Liberty tables this bench does not meet within 5 % on the kit's own extracted layout;
# each stays in and is listed
KIT_REFERENCE_MISSES = {
    "sg13g2_inv_1": "the bench gives 103 and 115 ps where the kit's tables give 118 and 127 ps",
    "sg13g2_nand4_1": "the bench gives 258 and 122 ps where the kit's tables give 270 and 134 ps",
}


@pytest.mark.parametrize("ours,kit", [("hc_inv_1", "sg13g2_inv_1"), ("hc_nand4_1", "sg13g2_nand4_1")])
def test_kit_delay_against_our_bench_on_its_netlist(root, tmp_path, cells, ours, kit):
    netlist = root / "build" / "extracted" / "kit" / f"{kit}.spice"
    assert netlist.is_file(), f"{netlist} missing: make kit-extract first"
    corner = bench.corners()[0]
    probe = sources.Cell(name=kit, kind="logic", sites=1, ports=_ports(netlist, kit),
                         inputs=cells[ours].inputs, outputs=cells[ours].outputs, function=cells[ours].function)
    arcs = logic.arcs(probe)[:1]
    result = run.run_one(probe, corner, netlist, tmp_path / "run", [verilog.SPECIFY_SLEW], [verilog.SPECIFY_LOAD],
                         arcs=arcs)
    measured = result.measures[0]
    timing = libread.timing(libread.cell(libread.read(corner.kit_liberty()), kit), arcs[0].output, arcs[0].pin)
    table_fall = libread.lookup(timing, "cell_fall", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
    table_rise = libread.lookup(timing, "cell_rise", verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
    print(f"{kit} {arcs[0].pin}: bench fall {measured['d1'] * 1e9:.4f}, rise {measured['d2'] * 1e9:.4f} ns; "
          f"kit table {table_fall}, {table_rise} ns")
    within = (measured["d1"] * 1e9 == pytest.approx(table_fall, rel=0.05)
              and measured["d2"] * 1e9 == pytest.approx(table_rise, rel=0.05))
    if kit in KIT_REFERENCE_MISSES:
        assert not within, f"{kit} now agrees with its tables; take it off the list of misses"
        return
    assert within


def _ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{netlist} has no subcircuit {name}")
