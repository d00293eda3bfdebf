from .cmim_bank import CmimBank
from .guard_ring import GuardRing, Ring
from .hbt_pair import HbtPair
from .mos_mirror import MosMirror
from .mim import Mim
from .mos_row import MosRow
from .rppd_array import RppdArray

__all__ = ["CmimBank", "GuardRing", "HbtPair", "Mim", "MosMirror", "MosRow", "Ring", "RppdArray"]
