import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konbrik.blocks.elliptic_lpf import EllipticLpf  # noqa: E402

(ROOT / "cells" / "elliptic_lpf.spice").write_text(EllipticLpf().spice())
