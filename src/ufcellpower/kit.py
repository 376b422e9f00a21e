import os
import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Flavour:
    name: str
    nmos: str
    pmos: str
    nmos_l_um: float
    pmos_l_um: float
    supply: str


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    model_library: Path
    cell_spice: Path
    cell_lef: Path
    liberty_dir: Path
    header_prefix: str
    unit_nmos_w_um: float
    unit_pmos_w_um: float
    flavours: dict

    def header_liberty(self, header):
        return self.liberty_dir / f"{header}.lib"


# FLAVOURS OF THE OWN CELLS
SKY130_FLAVOURS = {
    "svt": Flavour("svt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 0.15, 0.15, "1v8"),
    "lvt": Flavour("lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", 0.15, 0.35, "1v8"),
    "hvt": Flavour("hvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", 0.15, 0.15, "1v8"),
    "g5v": Flavour("g5v", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", 0.5, 0.5, "3v3"),
}

KNOWN_KITS = ("sky130",)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load_kit(name):
    if name not in KNOWN_KITS:
        raise KeyError(f"unknown kit '{name}', known kits: {', '.join(KNOWN_KITS)}")
    root = pdk_root() / "sky130A"
    hd = root / "libs.ref" / "sky130_fd_sc_hd"
    return Kit(
        name="sky130",
        root=root,
        model_library=root / "libs.tech" / "combined" / "sky130.lib.spice",
        cell_spice=hd / "spice" / "sky130_fd_sc_hd.spice",
        cell_lef=hd / "lef" / "sky130_fd_sc_hd.lef",
        liberty_dir=hd / "lib",
        header_prefix="sky130_fd_sc_hd",
        unit_nmos_w_um=0.65,
        unit_pmos_w_um=1.0,
        flavours=SKY130_FLAVOURS,
    )


def cell_area_um2(kit, cell):
    text = Path(kit.cell_lef).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KeyError(f"{kit.cell_lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise KeyError(f"{kit.cell_lef}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
