# Critical charge study tests
import pytest

from hullcheck import upset
from hullcheck.characterize import bench

CASES = upset.ROOT / "tests" / "cases" / "upset"


@pytest.fixture(scope="module")
def tt():
    return {corner.name: corner for corner in bench.corners()}["tt"]


def searched(circuit, corner, folder):
    print(f"upset test: {circuit.name} at {corner.name}", flush=True)
    return upset.study([circuit], corner, folder, upset.NETLISTS, see=False)["results"]


# Search at both ends

@pytest.mark.ngspice
def test_big_node_is_above_ceiling(tt, tmp_path):
    circuit = upset.pseudo_cell("big_cap", CASES / "big_cap.spice", "X", tt.vdd)
    results = searched(circuit, tt, tmp_path)
    assert results[0]["charge_fc"] == ">1000"
    assert results[0]["transients"] == 1


@pytest.mark.ngspice
def test_tiny_node_fails_below_floor(tt, tmp_path):
    circuit = upset.pseudo_cell("tiny_cap", CASES / "tiny_cap.spice", "X", tt.vdd)
    with pytest.raises(upset.UpsetError, match="below 0.1 fC"):
        searched(circuit, tt, tmp_path)


# Directions by diffusion

def test_p_only_node_is_struck_into_the_node(tt):
    circuit = upset.kit_gate("nor2", CASES, CASES / "nor2.spice")
    upset.plan(circuit, tt.vdd)
    assert {strike.direction for strike in circuit.strikes if strike.node == "p1"} == {"p"}
    assert {strike.direction for strike in circuit.strikes if strike.node == "Y"} == {"n", "p"}


def test_n_only_node_is_struck_out_of_the_node(tt):
    circuit = upset.kit_gate("nand2", CASES, CASES / "nand2.spice")
    upset.plan(circuit, tt.vdd)
    assert {strike.direction for strike in circuit.strikes if strike.node == "n1"} == {"n"}
    # n1 sees A and B, so each of the four states stays on its own
    assert len(circuit.groups["n1"]) == 4


def test_merged_states_follow_the_stage_of_the_node(tt):
    circuit = upset.project_cell("hc_nand4_1", upset.NETLISTS)
    upset.plan(circuit, tt.vdd)
    # C and D decide whether n1 reaches VSS, so every state of the stack stays apart
    assert len(circuit.groups["n1"]) == 16 and len(circuit.groups["Y"]) == 16

    # the inverter behind the AOI22 sees only the AOI output, low in 7 states and high in 9
    pair = upset.kit_pair(upset.NETLISTS)
    upset.plan(pair, tt.vdd)
    print({node: len(groups) for node, groups in pair.groups.items()})
    assert sorted(len(group) for group in pair.groups["Y"]) == [7, 9]
    assert len(pair.groups["u1_Y"]) == 16


# Least node

def test_least_node_in_both_orders():
    low = {"node": "n1", "charge_fc": 12.0}
    high = {"node": "Y", "charge_fc": 30.0}
    above = {"node": "p1", "charge_fc": ">1000"}
    assert upset.least([low, high])["node"] == "n1"
    assert upset.least([high, low])["node"] == "n1"
    assert upset.least([above, high])["node"] == "Y"
    assert upset.least([high, above])["node"] == "Y"


# Unreadable runs

def inverter(tt):
    circuit = upset.project_cell("hc_inv_1", upset.NETLISTS)
    upset.plan(circuit, tt.vdd)
    return circuit


def test_garbled_output_is_an_error(tt):
    circuit = inverter(tt)
    states = [upset.levels(circuit, number) for number in range(circuit.state_count())]
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(upset.UpsetError, match="cannot read output line 4"):
        upset.parse(text, circuit, tt.vdd, states, circuit.strikes[:2], "hc_inv_1")


def test_missing_search_is_an_error(tt):
    circuit = inverter(tt)
    states = [upset.levels(circuit, number) for number in range(circuit.state_count())]
    text = (CASES / "short.out").read_text()
    with pytest.raises(upset.UpsetError, match="printed no result"):
        upset.parse(text, circuit, tt.vdd, states, circuit.strikes[:2], "hc_inv_1")


def test_garbled_output_stops_the_study(monkeypatch, tmp_path, capsys):
    def garbled(text, folder, name):
        return (CASES / "garbled.out").read_text(), 0.1
    monkeypatch.setattr(upset, "simulate", garbled)
    code = upset.main(["--corner", "tt", "--cells", "hc_inv_1", "--work", str(tmp_path), "--no-see"])
    message = capsys.readouterr().err
    print(message[-300:])
    assert code == 2
    assert "cannot read" in message


def test_missing_netlist_stops_the_study(tmp_path, capsys):
    code = upset.main(["--corner", "tt", "--cells", "hc_inv_1", "--netlists", str(tmp_path),
                       "--work", str(tmp_path), "--no-see"])
    message = capsys.readouterr().err
    print(message[-300:])
    assert code == 2
    assert "no netlist" in message


# Hand check

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_hand_check(name, tmp_path):
    corner = {corner.name: corner for corner in bench.corners()}[name]
    capacitance, vdd = 10e-15, 1.2
    expected_fc = capacitance * vdd / 2 * 1e15
    results = searched(upset.hand_circuit(), corner, tmp_path)
    found = results[0]["charge_fc"]
    print(f"upset test: hand check {found:.3f} fC against {expected_fc:.3f} fC", flush=True)
    assert abs(found / expected_fc - 1) <= 0.02


@pytest.mark.ngspice
def test_hand_check_struck_into_the_node(tt, tmp_path):
    """The same capacitor holding 0 and struck with charge driven in from VDD upsets at C VDD / 2 too; a
    strike of the p direction that drew charge out would push it below VSS and never upset."""
    expected_fc = 10e-15 * 1.2 / 2 * 1e15
    results = searched(upset.hand_circuit("p"), tt, tmp_path)
    found = results[0]["charge_fc"]
    print(f"upset test: hand check into the node {found} fC against {expected_fc:.3f} fC", flush=True)
    assert results[0]["direction"] == "p"
    assert found != ">1000" and abs(found / expected_fc - 1) <= 0.02
