"""hvamp's operating point as its benches check it: every node within 0 V to VDDHV, and VOUT at the level
that VIN asks for."""

from harlo.figures import post

VOUT, TARGET, VDDHV = "v(vout)", "v(target)", "v(vddhv)"
OP_VECTORS = (VOUT, TARGET, VDDHV)
SUPPLIES = (VDDHV,)


def check_operating_point(vectors, what="the operating point"):
    """VOUT of an operating point after checking every node against the rails and VOUT against its target."""
    return post.check_operating_point(vectors, VDDHV, VOUT, TARGET, what)


def check_transient(vectors, what, supplies=SUPPLIES):
    """Raise RunError at the first node that leaves 0 V to the highest of supplies by more than 0.5 V."""
    post.check_transient(vectors, what, supplies)
