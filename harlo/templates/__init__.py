from . import mos  # noqa: F401
