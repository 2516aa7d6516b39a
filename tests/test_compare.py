# Kit comparison figures
import re
import subprocess
from pathlib import Path

import pytest

from hullcheck import compare, ngspice_folder, sources, verilog
from hullcheck.characterize import bench, liberty, logic, run

CASES = Path(__file__).parent / "cases" / "compare"
TT = bench.Corner("tt", "tt", 1.2, 25.0)
SLEWS, LOADS = [0.0186, 0.0966], [0.001, 0.0234]
NAND2 = sources.Cell(name="hc_probe_1", kind="logic", sites=1, ports=["A", "B", "Y", "VDD", "VSS"],
                     inputs=["A", "B"], outputs=["Y"], function={"Y": "!(A & B)"})


def synthetic(charges):
    """A bench result of a two-input NAND whose inputs each draw the given charge (C) over a swing."""
    arcs = logic.arcs(NAND2)
    points = bench.plan(arcs, SLEWS, LOADS)
    measures = {}
    for point in points:
        charge = charges[arcs[point.arc].pin]
        measures[point.number] = {"d1": 1e-10, "d2": 1.2e-10, "s1": 8e-11, "s2": 9e-11, "e1": -1e-15,
                                  "e2": -3.2e-14, "q1": -charge, "q2": charge, "v1": 0.0, "v2": 1.2}
    leakage = {number: -5e-11 for number in range(4)}
    return run.Result(NAND2.name, TT.name, arcs, points, measures, leakage)


@pytest.mark.parametrize("charges", [{"A": 4.8e-15, "B": 3.6e-15}, {"A": 3.6e-15, "B": 4.8e-15}])
def test_largest_input_capacitance_in_both_orders(tmp_path, charges):
    found = compare.result_figures(NAND2, TT, synthetic(charges), SLEWS, LOADS, tmp_path / "bench.lib")
    expected = max(charges.values()) / TT.vdd * 1e12
    print(f"input charges {charges}: capacitance {found['capacitance'] * 1e3:.3f} fF, expected "
          f"{expected * 1e3:.3f} fF")
    assert found["capacitance"] == pytest.approx(expected)


def drop_leakage_state(result):
    del result.leakage[2]


def drop_measure(result):
    del result.measures[3]["q1"]


def zero_charges(result):
    for measured in result.measures.values():
        measured.update(q1=0.0, q2=0.0)


@pytest.mark.parametrize("fault,message", [
    (drop_leakage_state, "lacks the leakage of input state 2"),
    (drop_measure, "lacks 'q1'"),
    (zero_charges, "capacitance not positive"),
])
def test_garbled_bench_result_stops_the_comparison(tmp_path, fault, message):
    result = synthetic({"A": 4.8e-15, "B": 3.6e-15})
    fault(result)
    with pytest.raises(compare.CompareError) as error:
        compare.result_figures(NAND2, TT, result, SLEWS, LOADS, tmp_path / "bench.lib")
    print(f"{fault.__name__}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("netlist,message", [
    ("other_subcircuit.spice", "has no subcircuit sg13g2_inv_1"),
    ("absent.spice", "is missing"),
])
def test_kit_netlist_without_the_gate_stops_the_comparison(tmp_path, cells, netlist, message):
    with pytest.raises(compare.CompareError) as error:
        compare.bench_figures(cells["hc_inv_1"], "sg13g2_inv_1", TT, CASES / netlist, tmp_path / "run")
    print(f"{netlist}: {error.value}")
    assert message in str(error.value)
    assert not (tmp_path / "run").exists()


def test_bench_grid_ends_at_the_stated_and_capacitance_point(monkeypatch):
    corner = bench.corners()[0]
    slews, loads = compare.bench_grid(corner)
    slew, load = liberty.CAPACITANCE_POINT
    print(f"bench grid at {corner.name}: slews {slews} ns, loads {loads} pF")
    assert (slews[-1], loads[-1]) == (slews[slew], loads[load]) == (verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
    monkeypatch.setattr(liberty, "CAPACITANCE_POINT", (0, 0))
    with pytest.raises(compare.CompareError, match="not at the stated point"):
        compare.bench_grid(corner)
    monkeypatch.setattr(compare, "SPECIFY_SLEW", 0.1)
    with pytest.raises(compare.CompareError, match="is not on the kit's grid"):
        compare.bench_grid(corner)


@pytest.fixture(scope="module")
def inverter(root, cells, tmp_path_factory):
    """hc_inv_1's figures at tt from the bench the comparison runs on a kit gate."""
    netlist = root / "build" / "extracted" / "hc_inv_1.spice"
    assert netlist.is_file(), f"{netlist} missing: make extract first"
    corner = bench.corners()[0]
    assert corner.name == "tt"
    return compare.bench_figures(cells["hc_inv_1"], "hc_inv_1", corner, netlist, tmp_path_factory.mktemp("bench"))


# Oxide and overlap parameters of the kit's sg13_lv PSP 103.6 cards (sg13g2_lv_nmos_psp and
# sg13g2_lv_pmos_psp) at tt, where the corner factors on TOXO and TOXOVO are 1, for pre_layout=0 and one
# finger as the extracted netlist instantiates them; metres and farads, EPSROXO = 3.9 for both.
#   nmos  TOXO = TOXOVO = 2.2404e-9, LAP = 2.9423e-8, WOT = -1e-8, DWQ = -1e-8, DLQ = -1.3721e-8 - 2e-8,
#         LOV = 2.9423e-8 - 9e-9, CFRW = 2e-16, LVARO = 0
#   pmos  TOXO = TOXOVO = 1.9704e-9, LAP = 2.5254e-8, WOT = 1.5e-8, DWQ = 1.5e-8, DLQ = -9.5922e-8 - 3e-8,
#         LOV = 2.5254e-8 - 8.85e-9, CFRW = 1e-16, LVARO = 9.695e-8, LVARL = -0.03438
MODELS = {
    "sg13_lv_nmos": {"toxo": 2.2404e-9, "lap": 2.9423e-8, "wot": -1e-8, "dwq": -1e-8, "dlq": -3.3721e-8,
                     "lov": 2.0423e-8, "cfrw": 2e-16, "lvaro": 0.0, "lvarl": 0.0},
    "sg13_lv_pmos": {"toxo": 1.9704e-9, "lap": 2.5254e-8, "wot": 1.5e-8, "dwq": 1.5e-8, "dlq": -1.25922e-7,
                     "lov": 1.6404e-8, "cfrw": 1e-16, "lvaro": 9.695e-8, "lvarl": -0.03438},
}
OXIDE_PERMITTIVITY = 8.8541878e-12 * 3.9


def gate_capacitances(model, width, length):
    """Channel oxide, one side's overlap and one side's fringe capacitance, by the PSP geometry rules."""
    card = MODELS[model]
    length_cv = length + card["lvaro"] * (1 + card["lvarl"] * 1e-6 / length) - 2 * card["lap"] + card["dlq"]
    width_cv = width - 2 * card["wot"] + card["dwq"]
    oxide = OXIDE_PERMITTIVITY / card["toxo"]
    return oxide * width_cv * length_cv, oxide * width_cv * card["lov"], card["cfrw"] * (width + card["dwq"]) / 1e-6


def test_inverter_input_capacitance_against_a_hand_calculation(root, inverter):
    text = (root / "build" / "extracted" / "hc_inv_1.spice").read_text()
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_lv_\w+) .*\bw=([0-9.]+)u l=([0-9.]+)u", text, re.M)
    wires = [(set(nodes), float(value)) for *nodes, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M)]
    assert len(devices) == 2 and len(wires) == 6, "the extracted inverter was not read"

    # sum the linear and the bias-dependent parts, the side on Y at twice the swing
    linear = bias_dependent = 0.0
    for drain, gate, source, model, width, length in devices:
        assert gate == "A" and "Y" in (drain, source)
        oxide, overlap, fringe = gate_capacitances(model, float(width) * 1e-6, float(length) * 1e-6)
        linear += 3 * fringe
        bias_dependent += oxide + 3 * overlap
    for nodes, value in wires:
        if "A" in nodes:
            linear += value * (2 if "Y" in nodes else 1)

    # A full swing moves between (VDD - Vth) / VDD, above one half, and all of the channel's oxide charge,
    # and a PSP overlap region holds between about half (depleted) and all of its oxide capacitance, so the
    # quasi-static input capacitance lies in this band, about 3.1 to 4.4 fF; half or twice is outside.
    low, high = linear + bias_dependent / 2, linear + bias_dependent
    measured = inverter["capacitance"] * 1e-12
    print(f"hc_inv_1 A at tt: hand {low * 1e15:.2f} to {high * 1e15:.2f} fF (linear {linear * 1e15:.2f}, "
          f"bias-dependent {bias_dependent * 1e15:.2f} fF); bench {measured * 1e15:.3f} fF")
    assert low <= measured <= high


SUPPLY_DECK = """* hc_inv_1 supply charge and leakage, second simulation
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
Vdd VDD 0 1.2
Vss VSS 0 0
Va A 0 PWL(0 0 0.1n 0 {rise_end}n 1.2 3.1n 1.2 {fall_end}n 0)
X1 A Y VDD VSS hc_inv_1
Cl Y 0 {load}p
.control
set num_threads=1
dc Va 0 1.2 1.2
meas dc low FIND i(Vdd) AT=0
meas dc high FIND i(Vdd) AT=1.2
tran 1p 6.1n
meas tran fall INTEG i(Vdd) FROM=0.1n TO=3.1n
meas tran rise INTEG i(Vdd) FROM=3.1n TO=6.1n
.endc
.end
"""


def test_inverter_leakage_and_energy_against_a_second_simulation(root, tmp_path, inverter):
    ramp = verilog.SPECIFY_SLEW / bench.SLEW_SPAN
    deck = SUPPLY_DECK.format(netlist=root / "build" / "extracted" / "hc_inv_1.spice", rise_end=0.1 + ramp,
                              fall_end=3.1 + ramp, load=verilog.SPECIFY_LOAD)
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=ngspice_folder(tmp_path))
    values = {name: float(value) for name, value in
              re.findall(r"^(low|high|fall|rise)\s*=\s*([-0-9.e+]+)", result.stdout, re.M)}
    assert set(values) == {"low", "high", "fall", "rise"}, result.stdout + result.stderr

    # leakage is the mean of both input states, and each window loses it over its 3 ns
    vdd, span = 1.2, 3e-9
    leakage = -(values["low"] + values["high"]) / 2 * vdd
    energy = (-values["fall"] * vdd - leakage * span) + (-values["rise"] * vdd - leakage * span
                                                        - verilog.SPECIFY_LOAD * 1e-12 * vdd * vdd)
    print(f"hc_inv_1 at tt: second simulation leakage {leakage * 1e12:.2f} pW, energy {energy * 1e15:.3f} fJ; "
          f"bench {inverter['leakage']:.2f} pW, {inverter['energy'] * 1e3:.3f} fJ")
    assert inverter["leakage"] == pytest.approx(leakage * 1e12, rel=0.01)
    assert inverter["energy"] * 1e3 == pytest.approx(energy * 1e15, rel=0.05)


def test_a_cell_with_no_liberty_yet_is_named_and_not_compared(root, tmp_path, monkeypatch):
    for suffix in (".toml", ".spice"):
        (tmp_path / f"hc_dcao22_1{suffix}").write_text((root / "cells" / f"hc_dcao22_1{suffix}").read_text())
    monkeypatch.setattr(bench, "corners", lambda: [TT])
    monkeypatch.setattr(compare.libread, "read", lambda path: None)
    text = compare.comparison(tmp_path, root / "lef", tmp_path, "0000000", tmp_path, tmp_path / "work")
    print(text)
    assert "Not compared, because they have no Liberty yet: hc_dcao22_1." in text
    assert "| hc_dcao22_1 |" not in text
