"""Technology data of the one process HARLO draws for."""

import os

from . import layers, rules  # noqa: F401

KITS = ("sky130A",)


def kit(name=None):
    """Check a kit request and return its name: the argument, else $PDK, else sky130A."""
    name = name or os.environ.get("PDK") or "sky130A"
    if name not in KITS:
        raise ValueError(f"unknown kit '{name}': HARLO has layers and rules for {', '.join(KITS)} only")
    return name


def kit_root(name=None):
    """The kit's folder under $PDK_ROOT, which must exist."""
    name = kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit cannot be found")
    path = os.path.join(root, name)
    if not os.path.isdir(path):
        raise RuntimeError(f"kit {name} is not installed at {path}")
    return path
