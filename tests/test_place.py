# Placement solver
import copy

import pytest

from hullcheck import sources
from hullcheck.layout import place
from hullcheck.row import ROW

CASES = "tests/cases/sources"


def stack(shared):
    """Three NMOS in series (shared: on one diffusion) and three PMOS in parallel, as a cell source."""
    inner = ["n1", "n2"] if shared else ["n1", "n2", "n3", "n4"]
    nets = ["Y", inner[0], inner[0] if shared else inner[1], inner[1] if shared else inner[2],
            inner[1] if shared else inner[3], "VSS"]
    devices = [sources.Device(f"MN{i}", "nmos", gate, nets[2 * i], nets[2 * i + 1], 0.74)
               for i, gate in enumerate("ABC")]
    devices += [sources.Device(f"MP{i}", "pmos", gate, "VDD", "Y", 1.12) for i, gate in enumerate("ABC")]
    return sources.Cell(name="hc_stack_1", kind="logic", sites=8, ports=["A", "B", "C", "Y", "VDD", "VSS"],
                        inputs=["A", "B", "C"], outputs=["Y"], function={"Y": "!(A & B & C)"}, devices=devices)


def test_shared_diffusion_takes_fewer_sites():
    shared, apart = place.least_sites(stack(True)), place.least_sites(stack(False))
    print(f"three NMOS in series: {shared} sites on one diffusion, {apart} sites apart")
    assert shared < apart
    assert shared == 6 and apart == 8


@pytest.mark.parametrize("name,least", [("hc_inv_1", 4), ("hc_nand4_1", 7), ("hc_aoi21_1", 6)])
def test_least_width(cells, name, least):
    found = place.least_sites(cells[name])
    print(f"{name}: least {found} sites, fixed {cells[name].sites}")
    assert found == least
    assert found <= cells[name].sites <= found + 1


def test_placement_report(cells):
    placement = place.place(cells["hc_nand4_1"])
    report = placement.report
    print(report)
    assert report["least_sites"] == 7
    assert all(stage["status"] == "OPTIMAL" for stage in report["stages"].values())
    assert report["channel_density"] <= place.CHANNEL_TRACKS
    for region in placement.diffusions:
        assert region.low >= ROW.activ_margin - 1e-9
        assert region.high <= cells["hc_nand4_1"].width - ROW.activ_margin + 1e-9


def test_nand4_stack_shares_one_diffusion(cells):
    placement = place.place(cells["hc_nand4_1"])
    stack_nets = [region.net for region in placement.diffusions if region.type == "nmos"]
    print(stack_nets)
    assert sorted(stack_nets) == sorted(["Y", "n1", "n2", "n3", "VSS"])
    bare = [region for region in placement.diffusions if region.net in ("n1", "n2", "n3")]
    assert all(region.contact is None for region in bare)


def test_width_under_least_fails(cells):
    narrow = copy.deepcopy(cells["hc_inv_1"])
    narrow.sites = 3
    with pytest.raises(place.PlacementError, match="no placement in 3 sites; the least is 4"):
        place.place(narrow)


def test_width_two_over_least_fails(cells):
    wide = copy.deepcopy(cells["hc_inv_1"])
    wide.sites = 6
    with pytest.raises(place.PlacementError, match="hc_inv_1: 6 sites is more than one over the least, 4"):
        place.place(wide)
    wide.sites = 5
    place.place(wide)


def test_source_side_pair_is_placed_apart(root):
    cell = sources.load(root / CASES / "hc_sourcepair_1.toml")
    placement = place.place(cell)
    print(placement.report)
    # sharing VDD would hold x and y one gate pitch apart, so the least width counts a break
    assert placement.report["least_sites"] == 6
    assert placement.report["sensitive_spacing_um"] == pytest.approx(1.15)
    ends = {region.net: region for region in placement.diffusions}
    assert ends["y"].low - ends["x"].high == pytest.approx(1.15)


def test_spacing_limit_that_no_placement_meets_fails(root):
    cell = sources.load(root / CASES / "hc_sourcepair_1.toml")
    cell.sites = 5
    with pytest.raises(place.PlacementError, match="hc_sourcepair_1: no placement in 5 sites; the least is 6"):
        place.place(cell)


def groups_cell(root, order):
    """hc_sourcepair_1 with a second PMOS pair, its groups listed in the given order."""
    cell = sources.load(root / CASES / "hc_sourcepair_1.toml")
    cell.sites = 9
    cell.devices += [sources.Device("MP3", "pmos", "G1", "u", "VDD", 1.12),
                     sources.Device("MP4", "pmos", "G2", "VDD", "w", 1.12)]
    groups = {"far": {"name": "far", "nets": ["x", "y"]}, "near": {"name": "near", "nets": ["u", "w"]}}
    cell.sensitive = [groups[name] for name in order]
    return cell


def test_unequal_spacings_in_both_orders(root):
    first = place.place(groups_cell(root, ["far", "near"])).report["sensitive_spacing_um"]
    second = place.place(groups_cell(root, ["near", "far"])).report["sensitive_spacing_um"]
    print(f"smallest sensitive spacing: {first} and {second} um")
    assert first == second
    assert first >= 1.0


def brute_least(members, contacted):
    """The least row width in sites over every order and orientation, for a check of the bound.

    Two neighbours share a diffusion only when the nets at their touching ends and their widths are equal.
    The least span is kept for each set of fingers placed so far and the finger that ends it, which covers
    every order and keeps rows of nine fingers fast."""
    import math

    def gap(finger, flipped, after, turned):
        right = finger.source if flipped else finger.drain
        left = after.drain if turned else after.source
        if right != left or finger.width != after.width:
            return ROW.break_pitch
        return ROW.contacted_pitch if right in contacted else ROW.uncontacted_pitch

    ends = [(number, flipped) for number in range(len(members)) for flipped in (False, True)]
    spans = {(1 << number, number, flipped): 0.0 for number, flipped in ends}
    for used in range(1, 1 << len(members)):
        for number, flipped in ends:
            span = spans.get((used, number, flipped))
            if span is None:
                continue
            for after, turned in ends:
                if used >> after & 1:
                    continue
                key = (used | 1 << after, after, turned)
                step = span + gap(members[number], flipped, members[after], turned)
                spans[key] = min(spans.get(key, math.inf), step)
    full = (1 << len(members)) - 1
    least = min(span for (used, _, _), span in spans.items() if used == full)
    return math.ceil(round((least + 2 * ROW.first_gate) / ROW.site_width, 6))


def nmos(name, source, drain, width=0.74):
    return place.Finger(name, name, "nmos", f"G{name}", source, drain, width)


def lone(count):
    """Fingers on nets of their own, each a trail. Six breaks bring the rows below to a site boundary or
    0.03 um under it, so that the 0.03 um between the two gate pitches shows in their sites."""
    return [nmos(f"ML{index}", f"p{index}", f"q{index}") for index in range(count)]


ROWS = {
    # fails if every finger counts as one width
    "mixed_widths": ([nmos("MA", "VSS", "m"), nmos("MB", "m", "Y", 0.42)], {"VSS", "Y"}),
    # fails if the odd nets are paired from another index
    "three_on_vss": ([nmos("MA", "VSS", "Y"), nmos("MB", "a", "VSS"), nmos("MC", "VSS", "b")],
                     {"VSS", "b"}),
    # fails if a part with no odd net opens at its smaller pitch (and if every junction is contacted)
    "loop_and_chain": ([nmos("MA", "a", "b"), nmos("MB", "b", "a"), nmos("MC", "VSS", "c"),
                        nmos("MD", "c", "Y")] + lone(5), {"b", "c", "VSS", "Y"}),
    # fails if every junction takes the contacted pitch
    "bare_chain": ([nmos("MA", "VSS", "m1"), nmos("MB", "m1", "m2"), nmos("MC", "m2", "Y")] + lone(6),
                   {"VSS", "Y"}),
}


@pytest.mark.parametrize("name", ["hc_inv_1", "hc_nand4_1", "hc_aoi21_1", "stack_shared", "stack_apart",
                                  *ROWS])
def test_row_bound_equals_every_order(cells, name):
    if name in ROWS:
        rows = {"nmos": ROWS[name]}
    else:
        cell = stack(name == "stack_shared") if name.startswith("stack") else cells[name]
        fingers = place.fingers_of(cell)
        contacted = place.contact_needed(cell, fingers)
        rows = {kind: ([finger for finger in fingers if finger.type == kind], contacted)
                for kind in ("nmos", "pmos")}
    for kind, (members, contacted) in rows.items():
        bound, order = place.row_bound(members, contacted)
        brute = brute_least(members, contacted)
        print(f"{name} {kind}: bound {bound}, every order {brute}, order {order}")
        assert bound == brute
        assert sorted(number for number, _ in order) == list(range(len(members)))


def test_row_bound_with_four_odd_nets(root):
    cell = groups_cell(root, ["far", "near"])
    fingers = place.fingers_of(cell)
    contacted = place.contact_needed(cell, fingers)
    bound, order = place.row_bound(fingers, contacted)
    brute = brute_least(fingers, contacted)
    print(f"four PMOS on VDD with four odd nets: bound {bound}, every order {brute}")
    assert bound == brute == 8


def test_free_metal2_tracks(cells):
    assert place.free_metal2_tracks(cells["hc_inv_1"]) == 0
    assert place.free_metal2_tracks(cells["hc_nand4_1"]) == 0
    wide = copy.deepcopy(cells["hc_aoi21_1"])
    wide.sites = 10
    assert place.free_metal2_tracks(wide) == 4


# The DCVSL pair, placed but not yet routed

def measured_spacing(placement, first, second):
    """The least x distance between diffusions of two nets in one row, from the drawn regions."""
    found = []
    for kind in placement.rows:
        regions = [region for region in placement.diffusions if region.type == kind]
        for a in (region for region in regions if region.net == first):
            for b in (region for region in regions if region.net == second):
                found.append(max(b.low - a.high, a.low - b.high))
    return min(found)


@pytest.mark.long
@pytest.mark.parametrize("name,least", [("hc_slao22_1", 29), ("hc_dcao22_1", 20)])
def test_dcvsl_placement(dcvsl, name, least):
    cell = dcvsl[name]
    placement = place.place(cell)
    report = placement.report
    spacings = {group["name"]: measured_spacing(placement, *group["nets"]) for group in cell.sensitive}
    print(f"{name}: least {report['least_sites']}, {cell.sites} sites, windows {report['windows']}, "
          f"spacing {report['sensitive_spacing_um']} um, measured {spacings}")
    assert report["least_sites"] == least
    assert min(spacings.values()) == pytest.approx(report["sensitive_spacing_um"], abs=1e-3)
    assert min(spacings.values()) >= cell.spacing_limit
    for kind, middle in report["windows"].items():
        low, high = place.window_range(kind, cell.width)
        assert low <= middle <= high
    assert abs(report["windows"]["nmos"] - report["windows"]["pmos"]) >= place.WINDOW_APART


@pytest.mark.long
def test_latch_pair_as_sources_is_placed_apart(dcvsl):
    """x and y as the sources of T1, T1' and the latch PMOS: only source-side regions separate them."""
    cell = copy.deepcopy(dcvsl["hc_slao22_1"])
    for device in cell.devices:
        if device.name in ("MPT1", "MPT2", "MPX", "MPY"):
            device.source, device.drain = device.drain, device.source
    placement = place.place(cell)
    spacing = measured_spacing(placement, "x", "y")
    print(f"x and y as sources: {spacing} um apart")
    assert spacing >= cell.spacing_limit


@pytest.mark.parametrize("high,xs", [(3.5, [0.765, 1.955, 2.975, 3.995, 5.185]),
                                     (3.66, [0.765, 1.955, 3.145, 4.165, 5.355])])
def test_spread_keeps_the_window_in_its_range(high, xs):
    """Widening the two breaks left of the window (index 2, middle 3.315 um) moves it by 0.17 um each; a
    widening that would take the middle past the range's top is left out."""
    spread = place._spread([0.765, 1.785, 2.805, 3.825, 4.845], [False] * 4, 2, 20.0,
                           keep=lambda middle: middle <= high + 1e-9)
    print(spread)
    assert spread == pytest.approx(xs)
