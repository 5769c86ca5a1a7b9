"""Drawing interface with two backends: laygo2 and klayout.db.

Generators draw through harlo.backend.new_layout(); HARLO_BACKEND=laygo2|klayout
forces a path. Both write GDS through klayout.db.
"""

import os

from .base import TRANSFORMS, Canvas, Layout, Placement  # noqa: F401

BACKENDS = ("laygo2", "klayout")


def laygo2_available():
    try:
        import laygo2  # noqa: F401
    except ImportError:
        return False
    return True


def choose(name=None):
    """The backend to use: the argument, else HARLO_BACKEND, else laygo2 where it imports."""
    name = name or os.environ.get("HARLO_BACKEND") or ""
    if name and name not in BACKENDS:
        raise ValueError(f"unknown backend '{name}', expected one of {', '.join(BACKENDS)}")
    if name == "laygo2" and not laygo2_available():
        raise RuntimeError("HARLO_BACKEND=laygo2 but laygo2 does not import")
    if not name:
        name = "laygo2" if laygo2_available() else "klayout"
    return name


def new_layout(name="harlo", backend=None, kit=None):
    from ..tech import kit as check_kit
    check_kit(kit)
    backend = choose(backend)
    if backend == "laygo2":
        from .laygo2_path import Laygo2Layout
        return Laygo2Layout(name)
    from .klayout_path import KlayoutLayout
    return KlayoutLayout(name)
