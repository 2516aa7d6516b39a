# hullcheck package

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitFileError(Exception):
    """A file of the kit that cannot be found."""


def kit_file(what, *parts):
    """A file of the kit under PDK_ROOT; what names it in the error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError(f"PDK_ROOT is not set, so {what} cannot be found")
    path = Path(root).joinpath(KIT, *parts)
    if not path.exists():
        raise KitFileError(f"{what} is missing under PDK_ROOT ({path.name})")
    return path
