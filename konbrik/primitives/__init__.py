from .cmim_bank import CmimBank
from .guard_ring import GuardRing, Ring
from .hbt_pair import HbtPair
from .mos_mirror import MosMirror
from .rppd_array import RppdArray

__all__ = ["CmimBank", "GuardRing", "HbtPair", "MosMirror", "Ring", "RppdArray"]
