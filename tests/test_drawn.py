# Drawn layouts: the placement and wires that a cell source gives, and the generator's checks of them
import copy

import pytest

from hullcheck import sources
from hullcheck.layout import draw, drawn, rules


@pytest.fixture
def twin(cells):
    return copy.deepcopy(cells["hc_dcao22_1"])


def drawn_routes(cell):
    """Canvas, terminals and routes of a drawn cell, from its placement."""
    layout = draw.new_layout()
    top = layout.create_cell(cell.name)
    canvas = draw.Canvas(layout, top)
    canvas.width = cell.width
    draw.draw_template(canvas, cell)
    placement = drawn.placement(cell, cell.layout)
    terminals = draw.draw_devices(canvas, cell, placement)
    return canvas, terminals, drawn.routes(cell, cell.layout, terminals)


def build(cell):
    """The checks' findings of a drawn cell."""
    _, terminals, routes = drawn_routes(cell)
    return drawn.check(cell, terminals, routes)


def judged(errors, message, fails):
    """A limit case: the message is found exactly when the case fails, and a passing case finds nothing."""
    print(errors)
    assert any(message in error for error in errors) == fails
    if not fails:
        assert errors == []


def wire(cell, net, first):
    """The wire of net whose first point is first."""
    for entry in cell.layout["wire"]:
        if entry["net"] == net and entry["points"][0] == first:
            return entry
    raise KeyError((net, first))


def via(cell, net, at):
    for entry in cell.layout["via"]:
        if entry["net"] == net and entry["at"] == at:
            return entry
    raise KeyError((net, at))


def test_the_twin_as_drawn_is_clean(twin):
    errors = build(twin)
    print(errors)
    assert errors == []
    layout, report = draw.generate(twin)
    assert report["drawn"] and report["sensitive_spacing_um"] == pytest.approx(1.63)
    assert report["least_sites"] == 20 and report["sites"] == 21


# Placement

def test_gate_pitch_just_under_the_contacted_pitch_fails(twin):
    rows = twin.layout["nmos"]
    rows[[entry[0] for entry in rows].index("MNO1")][1] = 8.670       # 0.505 um from MNO2, which shares o
    with pytest.raises(drawn.DrawnError, match="under the pitch of 0.51"):
        drawn.placement(twin, twin.layout)


def test_first_gate_just_inside_the_side_fails(twin):
    twin.layout["nmos"][0][1] = 0.760
    with pytest.raises(drawn.DrawnError, match="must lie within 0.765"):
        drawn.placement(twin, twin.layout)


def test_inner_contact_outside_its_range_fails(twin):
    twin.layout["windows"]["nmos"] = 9.320
    with pytest.raises(drawn.DrawnError, match="outside 0.765 to 9.315"):
        drawn.placement(twin, twin.layout)


@pytest.mark.parametrize("pmos,fails", [(5.805, False), (5.810, True)])
def test_inner_contacts_one_micron_apart(twin, pmos, fails):
    twin.layout["windows"]["pmos"] = pmos
    if fails:
        with pytest.raises(drawn.DrawnError, match="under 1.0 um apart"):
            drawn.placement(twin, twin.layout)
    else:
        drawn.placement(twin, twin.layout)


@pytest.mark.parametrize("limit,fails", [(1.630, False), (1.635, True)])
def test_sensitive_spacing_is_a_hard_limit(twin, monkeypatch, limit, fails):
    monkeypatch.setattr(sources, "sensitive_spacing", lambda: limit)
    if fails:
        with pytest.raises(drawn.DrawnError, match="sensitive pair is 1.63 um apart"):
            drawn.placement(twin, twin.layout)
    else:
        assert drawn.placement(twin, twin.layout).report["sensitive_spacing_um"] == pytest.approx(1.63)


def test_width_two_sites_over_the_least_fails(twin):
    twin.sites = 22
    with pytest.raises(drawn.DrawnError, match="more than one over the least, 20"):
        drawn.placement(twin, twin.layout)


@pytest.mark.parametrize("sites,fails", [(22, False), (23, True)])
def test_a_wider_cell_takes_two_sites_over_the_least_and_no_more(twin, sites, fails):
    twin.sites, twin.wider = sites, "a reason"
    twin.layout["windows"]["pmos"] = 1.7        # a wider cell moves the range of the PMOS inner contact
    if fails:
        with pytest.raises(drawn.DrawnError, match="23 sites is more than two over the least, 20"):
            drawn.placement(twin, twin.layout)
    else:
        assert drawn.placement(twin, twin.layout).sites == 22


def test_a_finger_left_out_fails(twin):
    twin.layout["pmos"] = twin.layout["pmos"][:-1]
    with pytest.raises(drawn.DrawnError, match="places no MPD"):
        drawn.placement(twin, twin.layout)


@pytest.mark.parametrize("entry", [["MNF", "5.475", True], ["MNF", 5.475], ["MNX", 5.475, True], "MNF"])
def test_a_garbled_placement_entry_fails(twin, entry):
    rows = twin.layout["nmos"]
    rows[[item[0] for item in rows].index("MNF")] = entry
    with pytest.raises(drawn.DrawnError):
        drawn.placement(twin, twin.layout)


# Wires and contacts

def test_a_diffusion_that_no_metal1_covers_fails(twin):
    twin.layout["wire"].remove(wire(twin, "DONE", [9.44, 1.16]))
    with pytest.raises(drawn.DrawnError, match="no Metal1 of net DONE covers"):
        build(twin)


def test_a_wire_of_an_unknown_net_fails(twin):
    twin.layout["wire"].append({"net": "nothing", "layer": "Metal1", "points": [[1.0, 1.0], [1.0, 2.0]]})
    with pytest.raises(drawn.DrawnError, match="known net"):
        build(twin)


def test_a_bent_segment_fails(twin):
    wire(twin, "DONE", [9.44, 3.61])["points"][1] = [9.45, 4.2]
    with pytest.raises(drawn.DrawnError, match="is not straight"):
        build(twin)


def test_a_pin_with_no_place_fails(twin):
    del twin.layout["pins"]["DONE"]
    with pytest.raises(drawn.DrawnError, match="pin DONE has no place"):
        build(twin)


# Checks

def test_metal1_just_inside_m1_b_fails(twin):
    """The n1 gate strap is 0.18 um from the VSS strap of the inner contact; 0.005 um closer fails."""
    wire(twin, "n1", [6.465, 1.65])["points"] = [[6.470, 1.65], [6.470, 3.17]]
    errors = build(twin)
    print(errors)
    assert any("Metal1 of VSS and n1 closer than 0.18" in error for error in errors)


def test_metal1_just_inside_m1_e_of_a_rail_fails(twin):
    """m's lane is 0.22 um over the 0.44 um VSS rail (M1.e); 0.005 um lower fails."""
    wire(twin, "m", [3.81, 0.84])["points"] = [[3.81, 0.84], [3.81, 0.515], [5.19, 0.515], [5.19, 0.84]]
    errors = build(twin)
    print(errors)
    assert any("Metal1 of VSS and m closer than 0.22" in error for error in errors)


@pytest.mark.parametrize("x,fails", [(4.91, False), (4.905, True)])
def test_metal2_at_and_just_inside_m2_b(twin, x, fails):
    """n2's Metal2 down to the gate of MPK1 lies 0.21 um from the end of n1's lane over the PMOS row; 0.005 um
    closer fails."""
    wire(twin, "n2", [4.91, 4.62])["points"] = [[x, 4.62], [x, 3.17]]
    via(twin, "n2", [4.91, 3.17])["at"] = [x, 3.17]
    judged(build(twin), "Metal2 of n1 and n2 closer than 0.21", fails)


def generated(cell):
    """The row rules' findings on the whole generated cell, or none."""
    try:
        draw.generate(cell)
    except draw.DrawError as error:
        return str(error).split("; ")
    return []


@pytest.mark.parametrize("y,fails", [(0.77, False), (0.775, True)])
def test_a_metal2_notch_at_and_just_inside_m2_b(twin, y, fails):
    """A second Metal2 lane of f under its lane at 1.18 um, joined at the left end: 0.21 um between the two
    passes, 0.205 um is a notch."""
    twin.layout["wire"].append({"net": "f", "layer": "Metal2", "points": [[1.02, 1.18], [1.02, y], [3.3, y]]})
    judged(generated(twin), "Metal2 space or notch under M2.b", fails)


@pytest.mark.parametrize("y,fails", [(0.455, False), (0.45, True)])
def test_metal2_at_and_just_inside_the_rail_keepout(twin, y, fails):
    """o's Metal2 under the NMOS row, lowered until its edge lies 0.355 um from the VSS rail's centre
    (a power-grid Via1 pad of 0.145 um and M2.b) passes; 0.005 um lower fails."""
    wire(twin, "o", [8.42, 1.16])["points"] = [[8.42, 1.16], [8.42, y], [9.185, y], [9.185, 1.65]]
    judged(generated(twin), "lies within 0.355 um of a rail's centre", fails)


def test_a_net_in_two_pieces_fails(twin):
    twin.layout["wire"].remove(wire(twin, "n1", [4.50, 2.6]))
    errors = build(twin)
    print(errors)
    assert "net n1 is in 2 pieces" in errors


def test_a_via1_off_its_metal2_fails(twin):
    """A Via1 moved off the end of its Metal2 joins only its own pads to the Metal1 strap."""
    via(twin, "Q", [7.53, 2.52])["at"] = [7.53, 3.0]
    errors = build(twin)
    print(errors)
    assert "net Q is in 2 pieces" in errors


def test_metal1_under_its_least_area_fails(twin):
    twin.layout["wire"].remove(wire(twin, "n1", [1.755, 3.17]))
    errors = build(twin)
    print(errors)
    assert any("Metal1 of n1 at (1.61, 3.04) is under its least area" in error for error in errors)


def test_metal2_crossing_pin_tracks_outside_their_access_passes(cells):
    """The library's twin as drawn: f's lane under the operand pins crosses their tracks below the access."""
    cell = copy.deepcopy(cells["hc_dcao22_1"])
    _, terminals, routes = drawn_routes(cell)
    crossed = sorted(pin for pin, box in routes.pins.items() for net, boxes in routes.metal2.items()
                     if net != pin for left, bottom, right, top in boxes
                     if left < (box[0] + box[2]) // 2 < right)
    print("pin tracks crossed by other nets' Metal2:", crossed)
    assert {"A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "B2", "B2_N"} <= set(crossed)
    assert drawn.check(cell, terminals, routes) == []


@pytest.mark.parametrize("top,fails", [(3.74, False), (3.745, True)])
def test_metal2_at_and_just_inside_a_pins_access(twin, top, fails):
    """o's Metal2 rises towards pin Q's landing points over the PMOS row: 0.21 um under the 0.72 um
    Metal2 that reaches them passes, 0.205 um fails."""
    wire(twin, "o", [7.91, 3.66])["points"] = [[7.91, top], [7.91, 2.94], [9.185, 2.94]]
    judged(build(twin), "Metal2 of o lies within M2.b of pin Q's access", fails)


@pytest.mark.parametrize("bottom,fails", [(2.56, False), (2.555, True)])
def test_metal2_at_and_just_inside_a_pins_access_from_above(twin, bottom, fails):
    """A stub of REQ's Metal2 lane drops from 2.65 um towards pin B1's landing points on its track: 0.21 um
    over the top of the 0.72 um Metal2 that reaches them passes, 0.205 um fails."""
    twin.layout["wire"].append({"net": "REQ", "layer": "Metal2", "points": [[1.68, 2.65], [1.68, bottom]]})
    judged(build(twin), "Metal2 of REQ lies within M2.b of pin B1's access", fails)


def test_the_latch_as_drawn_is_refused_for_one_metal2_spacing_alone(dcvsl):
    """hc_slao22_1 stays outside the library while its drawing breaks this one rule; every other check
    of drawn layouts, and the row rules on its Metal2, pass on it."""
    cell = copy.deepcopy(dcvsl["hc_slao22_1"])
    errors = build(cell)
    print(errors)
    assert errors == ["Metal2 of QNB and n1 closer than 0.21 um near (7.178, 0.555)"]

    # the row rules on the drawn Metal2: the same spacing, and nothing near the rails
    canvas, _, routes = drawn_routes(cell)
    draw.draw_metal(canvas, routes)
    layout, top = canvas.layout, canvas.cell
    found = rules.metal2_space(layout, top) + rules.rail_metal2(layout, top, cell.width)
    print(found)
    assert found and all(error.startswith("Metal2 space or notch under M2.b near (7.") for error in found)
