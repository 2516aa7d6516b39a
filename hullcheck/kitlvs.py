# Kit LVS of each cell

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import KitFileError, kit_file

PASS_LINE = re.compile(r"Comparison mode:\s*PASS \(netlists match\)")
FAIL_LINE = re.compile(r"Comparison mode:\s*FAIL")


class KitLvsError(Exception):
    pass


def deck():
    try:
        return kit_file("the kit's LVS runner", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    except KitFileError as error:
        raise KitLvsError(str(error)) from None


def outcome(text):
    """'pass' or 'fail' from the runner's summary; anything else cannot be judged."""
    passed = bool(PASS_LINE.search(text))
    failed = bool(FAIL_LINE.search(text))
    if passed == failed:
        raise KitLvsError("the LVS summary has no single comparison outcome")
    return "pass" if passed else "fail"


# signoff's LVS treats ptap1 and ntap1 as wires, so this run is what holds the
# schematic's tap devices and their A and P to the drawn rings.
def run(name, gds, schematic, folder):
    """Run the kit's deck in flat mode on one cell; return 'pass' or 'fail'."""
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise KitLvsError(f"{name}: {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck()), f"--layout={Path(gds).resolve()}",
               f"--netlist={Path(schematic).resolve()}", f"--run_dir={folder.resolve()}",
               f"--topcell={name}", "--run_mode=flat"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / "runner.txt").write_text(text)
    if result.returncode != 0:
        raise KitLvsError(f"{name}: the kit's LVS runner exited {result.returncode}")
    try:
        return outcome(text)
    except KitLvsError as error:
        raise KitLvsError(f"{name}: {error}") from None


def run_all(names, gds_folder, schematic_folder, out_folder, jobs):
    jobs = max(1, jobs)

    def one(name):
        return name, run(name, Path(gds_folder) / f"{name}.gds",
                         Path(schematic_folder) / f"{name}.spice", Path(out_folder) / name)

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, verdict in pool.map(one, names):
            print(f"kit lvs {name}: {verdict}", flush=True)
            results[name] = verdict
    return results
