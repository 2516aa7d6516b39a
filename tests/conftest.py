# Shared test set-up
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hullcheck import sources  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice")
    config.addinivalue_line("markers", "long: takes ten seconds or more on a loaded machine, so it starts first")


# start the long tests first, so that none is left running alone at the end of an xdist run
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


# the DCVSL pair, wherever each cell stands: in the library, or in cells/dcvsl while it has no layout
@pytest.fixture(scope="session")
def dcvsl():
    found = sources.load_all(ROOT / "cells") + sources.load_all(ROOT / "cells" / "dcvsl")
    return {cell.name: cell for cell in found if cell.name in ("hc_slao22_1", "hc_dcao22_1")}


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cells():
    return {cell.name: cell for cell in sources.load_all(ROOT / "cells")}


# Read every cell's layout and placement report as the build wrote them, rather than running the generator
# again in each xdist worker; test_two_runs_give_identical_gds holds a new run to the same bytes.
@pytest.fixture(scope="session")
def generated(cells):
    from hullcheck.layout import draw
    found = {}
    for name in cells:
        gds, report = ROOT / "build" / "gds" / f"{name}.gds", ROOT / "build" / "place" / f"{name}.json"
        assert gds.is_file() and report.is_file(), f"{name} is not built: run make cells first"
        layout = draw.new_layout()
        layout.read(str(gds))
        found[name] = (layout, json.loads(report.read_text()))
    return found
