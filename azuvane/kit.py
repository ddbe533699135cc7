import re
from pathlib import Path

from azuvane.spice import kit_root

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
MODELS = Path("libs.tech") / "ngspice" / "models"
# Mismatch of the thick-oxide devices, from the kit's statistical model files.
MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"
MISMATCH_NAMES = {"nmos": "sg13g2_hv_nmos", "pmos": "sg13g2_hv_pmos"}
RESISTOR_CORNERS = "cornerRES.lib"
RESISTOR_MODELS = "resistors_mod.lib"
RESISTOR_MISMATCH = "resistors_mod_mismatch.lib"
# The kit's resistor models take their temperature coefficients about 27 C.
NOMINAL_C = 27.0


class KitError(Exception):
    pass


def model_file(name, root=None):
    path = (root or kit_root()) / MODELS / name
    if not path.is_file():
        raise KitError(f"the kit has no model file {name} under {path.parent}")
    return path


def number(text, name, where):
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*{NUMBER}", text)
    if not found:
        raise KitError(f"{where}: no value for {name}")
    if len(set(found)) > 1:
        raise KitError(f"{where}: {name} has more than one value ({', '.join(sorted(set(found)))})")
    return float(found[0])


def section(text, opening, closing, name, where):
    pattern = rf"^\s*{opening}\s+{re.escape(name)}(?:\s[^\n]*)?$(.*?)^\s*{closing}\b"
    found = re.search(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise KitError(f"{where}: no section {name}")
    return found.group(1)


# TRANSISTOR MISMATCH

def mos_mismatch(kind, root=None):
    """Pelgrom coefficients of V_T in V um and of the mobility factor in um, as the kit scales them
    by 1/sqrt(W L) with W and L in um."""
    if kind not in MISMATCH_NAMES:
        raise KitError(f"no mismatch for a device kind {kind!r}")
    path = model_file(MISMATCH_FILE, root)
    text = path.read_text()
    prefix = MISMATCH_NAMES[kind]
    return {"vt_v_um": number(text, f"{prefix}_delvto_mm", path),
            "mobility_um": number(text, f"{prefix}_factuo_mm", path)}


# RESISTORS

def resistor(kind, res_corner, root=None):
    """Sheet value at the corner's res section, with the model's width offset and temperature terms."""
    corners = model_file(RESISTOR_CORNERS, root)
    models = model_file(RESISTOR_MODELS, root)
    mismatch = model_file(RESISTOR_MISMATCH, root)
    sheet = number(section(corners.read_text(), r"\.LIB", r"\.ENDL", f"res_{res_corner}", corners),
                   f"rsh_{kind}", corners)
    body = section(models.read_text(), r"\.subckt", r"\.ends", kind, models)
    random = section(mismatch.read_text(), r"\.subckt", r"\.ends", kind, mismatch)
    return {
        "sheet_ohm": sheet,
        "width_offset_um": number(body, "xw", models),
        "tc1": number(body, "tc1", models),
        "tc2": number(body, "tc2", models),
        "sheet_mismatch_pct_um": number(random, "smm_rsh", mismatch),
        "width_mismatch_um": number(random, "smm_w", mismatch),
        "length_mismatch_um": number(random, "smm_l", mismatch),
    }


def resistance(model, width_um, length_um, temp_c):
    """One straight segment. The end resistance is left out, 0.2 % to 0.45 % of a 20 um rppd
    segment against ngspice at the three locked corners."""
    delta = temp_c - NOMINAL_C
    factor = 1 + model["tc1"] * delta + model["tc2"] * delta**2
    return model["sheet_ohm"] * length_um / (width_um + model["width_offset_um"]) * factor


def resistance_sigma(model, width_um, length_um):
    """Relative sigma of one segment, the sheet and both dimensions scaled by 1/sqrt(W L)."""
    spread = ((model["sheet_mismatch_pct_um"] / 100) ** 2 + (model["width_mismatch_um"] / width_um) ** 2
              + (model["length_mismatch_um"] / length_um) ** 2)
    return (spread / (width_um * length_um)) ** 0.5
