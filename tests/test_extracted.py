# Extracted netlists: MOS count and bodies on the supplies
from collections import Counter

import pytest

from hullcheck import netlist, sources


def test_every_extracted_body_on_a_supply(root, cells):
    folder = root / "build" / "extracted"
    for name in sorted(cells):
        path = folder / f"{name}.spice"
        assert path.is_file(), f"{path} missing: run signoff extract first"
        errors = netlist.body_errors(path)
        print(f"{name}: {len(netlist.mos_devices(path))} MOS, {errors or 'bodies on VDD and VSS'}")
        assert errors == []


def test_every_extracted_cell_has_its_devices(root, cells):
    folder = root / "build" / "extracted"
    for name, cell in sorted(cells.items()):
        path = folder / f"{name}.spice"
        assert path.is_file(), f"{path} missing: run signoff extract first"
        devices = netlist.mos_devices(path)

        # The source holds one finger a device, because a wider device is refused on loading.
        expected = Counter(sources.DEVICE_TYPES[device.type] for device in cell.devices)
        found = Counter(model for *_, model in devices)
        print(f"{name}: {len(devices)} MOS extracted, {len(cell.devices)} in the source, "
              f"{dict(found) or 'none'}")
        assert len(devices) == len(cell.devices), name
        assert found == expected, name
        if cell.devices:
            assert len(devices) > 0, name


def test_body_elsewhere_fails(root):
    errors = netlist.body_errors(root / "tests/cases/netlists/body_on_sub.spice")
    assert errors == ["body_on_sub.spice: X0 (sg13_lv_nmos) has its body on sub!, not VSS"]


def test_swapped_bodies_fail(root):
    assert len(netlist.body_errors(root / "tests/cases/netlists/bodies_swapped.spice")) == 2


def test_garbled_and_missing_netlists_fail(root):
    with pytest.raises(netlist.NetlistError, match="cannot read device line"):
        netlist.body_errors(root / "tests/cases/netlists/garbled.spice")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.body_errors(root / "tests/cases/netlists/absent.spice")
