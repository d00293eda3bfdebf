"""Access to the kit's SG13_dev PCells through klayout.db."""

import os
import sys
from pathlib import Path

import klayout.db as db

KITS = {"ihp-sg13g2": "SG13_dev"}

# SPICE instance form of each PCell: prefix, model and the parameters carried to the netlist
DEVICES = {
    "npn13G2": ("X", "npn13G2", ("Nx",)),
    "pmos": ("X", "sg13_lv_pmos", ("w", "l", "ng")),
    "nmos": ("X", "sg13_lv_nmos", ("w", "l", "ng")),
    "rppd": ("X", "rppd", ("w", "l", "b")),
    "cmim": ("X", "cap_cmim", ("w", "l")),
}


class KitError(RuntimeError):
    pass


class Kit:
    def __init__(self, name: str = "ihp-sg13g2", pdk_root: str | None = None):
        if name not in KITS:
            raise KitError(f"kit {name!r} is not supported (known: {', '.join(KITS)})")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(root) / name
        self.klayout = self.root / "libs.tech" / "klayout"
        if not (self.klayout / "python" / "sg13g2_pycell_lib").is_dir():
            raise KitError(f"no SG13G2 PCell library under {self.klayout}")
        self.library = self._load(KITS[name])

    def _load(self, library_name: str) -> db.Library:
        found = db.Library.library_by_name(library_name)
        if found is None:
            for path in (self.klayout / "python", self.klayout / "python" / "pycell4klayout-api" / "source" / "python"):
                if str(path) not in sys.path:
                    sys.path.append(str(path))
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev on import
            found = db.Library.library_by_name(library_name)
        if found is None:
            raise KitError(f"the PCell library {library_name} did not load")
        return found

    def device(self, layout: db.Layout, kind: str, params: dict) -> db.Cell:
        """A PCell variant of the kit's device in this layout."""
        if self.library.layout().pcell_declaration(kind) is None:
            raise KitError(f"the kit has no PCell {kind!r}")
        cell = layout.create_cell(kind, self.library.name(), params)
        if cell is None or cell.bbox().empty():
            raise KitError(f"the PCell {kind!r} drew nothing for {params}")
        return cell


def spice_line(name: str, kind: str, nets: list[str], params: dict) -> str:
    prefix, model, keys = DEVICES[kind]
    values = " ".join(f"{key}={params[key]}" for key in keys if key in params)
    extra = " ".join(f"{key}={value}" for key, value in params.items() if key == "m")
    return " ".join(part for part in (f"{prefix}{name}", " ".join(nets), model, values, extra) if part)


_kit = None


def default_kit() -> Kit:
    global _kit
    if _kit is None:
        _kit = Kit()
    return _kit
