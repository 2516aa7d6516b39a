# Placement solver
import copy

import pytest

from hullcheck.layout import place


def test_inverter_least_width(cells):
    inverter = cells["hc_inv_1"]
    least = place.least_sites(inverter)
    print(f"hc_inv_1: least {least} sites, fixed {inverter.sites}")
    assert least == 4
    assert least <= inverter.sites <= least + 1


def test_placement_report(cells):
    columns, report = place.place(cells["hc_inv_1"])
    assert report["least_sites"] == 4 and len(columns) == 1
    left, right = columns[0].activ()
    assert left >= 0.36 - 1e-9 and right <= 1.92 - 0.36 + 1e-9


def test_width_under_least_fails(cells):
    narrow = copy.deepcopy(cells["hc_inv_1"])
    narrow.sites = 3
    with pytest.raises(place.PlacementError, match="no placement in 3 sites; the least is 4"):
        place.place(narrow)


def test_width_two_over_least_fails(cells):
    wide = copy.deepcopy(cells["hc_inv_1"])
    wide.sites = 6
    with pytest.raises(place.PlacementError, match="more than one over the least"):
        place.place(wide)
    wide.sites = 5
    place.place(wide)


def test_two_devices_on_one_gate_are_refused(cells):
    doubled = copy.deepcopy(cells["hc_inv_1"])
    doubled.devices.append(copy.deepcopy(doubled.devices[0]))
    with pytest.raises(place.PlacementError, match="two NMOS on gate A"):
        place.place(doubled)
