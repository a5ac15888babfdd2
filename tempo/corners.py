import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jolt_tempo.limits.toml"
LEAF_CELLS = ("tempo_ref", "tempo_trim", "tempo_ring", "tempo_schmitt", "tempo_out18", "tempo_trimup")

RESCAP = {"nom": "typical", "typ": "typical", "high": "high", "low": "low"}


def load_corners(path=LIMITS):
    import tomllib
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for corner in table["corner"]:
        corners[corner["name"]] = corner
    return corners


def model_header(corner, temp=None, vdd=None, seed=None):
    """SPICE lines that load the kit's models for one corner of the locked table."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom").replace("typ", "nom")
    cap = corner.get("cap", "nom").replace("typ", "nom")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    mismatch = 1 if seed is not None else 0
    lines = [
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {pdk}/continuous/parameters_fet_{process}.spice",
        f".include {pdk}/continuous/parameters_res_{res}.spice",
        f".include {pdk}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {pdk}/continuous/models_{name}.spice")
    lines += [
        f".include {pdk}/corners/{process}.spice",
        f".include {pdk}/corners/{process}/specialized_cells.spice",
        f".include {pdk}/rescap/{rescap}.spice",
        f".include {pdk}/rescap/{rescap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_netlist(cells_dir=None):
    """The leaf cells as one SPICE text, from spice/ unless another folder is named."""
    folder = Path(cells_dir) if cells_dir else ROOT / "spice"
    missing = [cell for cell in LEAF_CELLS if not (folder / f"{cell}.spice").is_file()]
    if missing:
        raise FileNotFoundError(f"no netlist for {', '.join(missing)} in {folder}")
    return "".join((folder / f"{cell}.spice").read_text() for cell in LEAF_CELLS)


def expand_includes(text):
    return re.sub(r"\$ROOT", str(ROOT), text)
