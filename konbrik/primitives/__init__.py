from .guard_ring import GuardRing
from .hbt_pair import HbtPair
from .mos_mirror import MosMirror

__all__ = ["GuardRing", "HbtPair", "MosMirror"]
