import json
import math
from bisect import bisect_right
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

FORMAT = 1
QUANTITIES = ("id", "ich", "gm", "gds", "cgg", "cjd", "vt")
SIGNED_LOG = ("id", "ich", "gm", "gds")
SCALE = 1e-15
EDGE = 1e-9
SOLVE_TOLERANCE_V = 1e-7

DEVICE_AXES = ("vgs", "vds", "vsb", "length", "width")
JUNCTION_AXES = ("junction_vds", "junction_length", "junction_width", "junction_fingers")
PASSIVE_ARRAYS = ("rhigh_width", "rhigh_length", "rhigh_ohm", "cmim_width", "cmim_length", "cmim_farad")


class TableError(Exception):
    pass


def plain(x):
    return x


def reciprocal(x):
    return 1.0 / x


class Axis:
    def __init__(self, owner, name, values, coordinate=plain):
        self.owner = owner
        self.name = name
        self.values = [float(value) for value in values]
        self.coordinate = coordinate
        self.nodes = [coordinate(value) for value in self.values]
        self.count = min(4, len(self.values))

    def locate(self, x):
        values = self.values
        low, high = values[0], values[-1]
        margin = EDGE * max(1.0, abs(low), abs(high))
        if not low - margin <= x <= high + margin:
            raise TableError(f"{self.owner}: {self.name} {x:g} is outside the table ({low:g} to {high:g})")
        x = min(max(x, low), high)
        return x, min(max(bisect_right(values, x) - 1, 0), len(values) - 2)

    def stencil(self, x):
        x, interval = self.locate(x)
        if len(self.values) == 1:
            return 0, (1.0,)
        start = min(max(interval - 1, 0), len(self.values) - self.count)
        return start, lagrange(self.nodes[start:start + self.count], self.coordinate(x))


def lagrange(nodes, t):
    weights = []
    for position, node in enumerate(nodes):
        weight = 1.0
        for other_position, other in enumerate(nodes):
            if other_position != position:
                weight *= (t - other) / (node - other)
        weights.append(weight)
    return weights


def to_signed_log(values):
    return np.arcsinh(np.asarray(values, dtype=float) / SCALE)


def from_signed_log(values):
    return np.sinh(values) * SCALE


def block(data, stencils):
    return data[tuple(slice(start, start + len(weights)) for start, weights in stencils)]


def contract(values, stencils):
    for _, weights in reversed(stencils):
        values = values @ np.asarray(weights)
    return values


def positive_count(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise TableError(f"fingers {fingers!r} is not a positive whole number")
    return int(fingers)


def solve(function, low, high, target, what):
    below, above = function(low) - target, function(high) - target
    if below == 0:
        return low
    if above == 0:
        return high
    if (below > 0) == (above > 0):
        raise TableError(f"{what} {target:g} is outside the table's range")
    return brentq(lambda x: function(x) - target, low, high, xtol=SOLVE_TOLERANCE_V)


# LOADING
def read_archive(path, required):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [name for name in (*required, "settings") if name not in archive.files]
            if missing:
                raise TableError(f"{path}: garbled table, no array {', '.join(missing)}")
            arrays = {name: archive[name] for name in (*required, "settings")}
    except TableError:
        raise
    except Exception as error:
        raise TableError(f"{path}: unreadable or truncated table ({type(error).__name__}: {error})") from None

    try:
        settings = json.loads(str(arrays.pop("settings")))
    except ValueError as error:
        raise TableError(f"{path}: garbled table, unreadable settings ({error})") from None
    if not isinstance(settings, dict) or settings.get("format") != FORMAT:
        raise TableError(f"{path}: garbled table, settings are not format {FORMAT}")

    for name, array in arrays.items():
        if array.dtype.kind != "f":
            raise TableError(f"{path}: garbled table, {name} is not floating point")
        if np.isnan(array).any():
            raise TableError(f"{path}: {name} holds NaN")
    return path, arrays, settings


def check_axes(path, arrays, names):
    for name in names:
        axis = arrays[name]
        if axis.ndim != 1 or axis.size == 0 or (np.diff(axis) <= 0).any():
            raise TableError(f"{path}: garbled table, axis {name} is not increasing")


def check_shape(path, arrays, name, axes):
    expected = tuple(arrays[axis].size for axis in axes)
    if arrays[name].shape != expected:
        raise TableError(f"{path}: truncated table, {name} has shape {arrays[name].shape}, the axes give {expected}")


def load(path):
    path, arrays, settings = read_archive(path, (*DEVICE_AXES, *QUANTITIES, *JUNCTION_AXES, "junction_id"))
    check_axes(path, arrays, DEVICE_AXES + JUNCTION_AXES)
    for quantity in QUANTITIES:
        check_shape(path, arrays, quantity, DEVICE_AXES)
    check_shape(path, arrays, "junction_id", JUNCTION_AXES)
    if not {"device", "corner"} <= settings.keys():
        raise TableError(f"{path}: garbled table, settings name no device or corner")
    if (arrays["length"] <= 0).any() or (arrays["width"] <= 0).any():
        raise TableError(f"{path}: garbled table, lengths and widths must be positive")
    return Table(path, arrays, settings)


def load_passives(path):
    path, arrays, settings = read_archive(path, PASSIVE_ARRAYS)
    check_axes(path, arrays, ("rhigh_width", "rhigh_length", "cmim_width", "cmim_length"))
    check_shape(path, arrays, "rhigh_ohm", ("rhigh_width", "rhigh_length"))
    check_shape(path, arrays, "cmim_farad", ("cmim_width", "cmim_length"))
    if "corner" not in settings:
        raise TableError(f"{path}: garbled table, settings name no corner")
    return Passives(path, arrays, settings)


# DEVICE TABLES
class Table:
    def __init__(self, path, arrays, settings):
        self.path = path
        self.settings = settings
        self.device = settings["device"]
        self.corner = settings["corner"]
        self.vgs = Axis(path, "vgs", arrays["vgs"])
        self.vds = Axis(path, "vds", arrays["vds"])
        self.vsb = Axis(path, "vsb", arrays["vsb"])
        self.length = Axis(path, "length_um", arrays["length"], math.log)
        self.width = Axis(path, "finger width_um", arrays["width"], reciprocal)
        self.data = {}
        for quantity in QUANTITIES:
            values = arrays[quantity].astype(float)
            self.data[quantity] = to_signed_log(values) if quantity in SIGNED_LOG else values

        self.junction_vds = Axis(path, "junction vds", arrays["junction_vds"])
        self.junction_length = Axis(path, "junction length_um", arrays["junction_length"], math.log)
        self.junction_width = Axis(path, "junction finger width_um", arrays["junction_width"], reciprocal)
        self.junction_fingers = [int(round(value)) for value in arrays["junction_fingers"]]
        self.junction_data = to_signed_log(arrays["junction_id"].astype(float))

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.path})"

    def per_um(self, quantity, vgs, vds, vsb, length_um, finger_um):
        if quantity not in self.data:
            raise TableError(f"{self.path}: no quantity {quantity!r}, only {', '.join(QUANTITIES)}")
        gate = self.vgs.stencil(vgs)
        drain = self.vds.stencil(vds)
        body = self.vsb.stencil(vsb)
        length = self.length.stencil(length_um)
        width = self.width.stencil(finger_um)

        # The vds axis goes last and on plain values, since near vds = 0 the current is linear in vds.
        values = contract(block(self.data[quantity], (gate, drain, body, length, width)), (body, length, width))
        at_vds = np.asarray(gate[1]) @ values
        if quantity in SIGNED_LOG:
            at_vds = from_signed_log(at_vds)
        return float(at_vds @ np.asarray(drain[1]))

    def value(self, quantity, vgs, vds, vsb, width_um, length_um, fingers=1):
        fingers = positive_count(fingers)
        found = self.per_um(quantity, vgs, vds, vsb, length_um, width_um / fingers)
        return found if quantity == "vt" else found * width_um

    def vgs_for(self, current_a, vds, vsb, width_um, length_um, fingers=1, diode=False):
        low, high = self.vgs.values[0], self.vgs.values[-1]
        if diode:
            low, high = max(low, self.vds.values[0]), min(high, self.vds.values[-1])
            if low > high:
                raise TableError(f"{self.path}: the vgs and vds axes do not overlap for a diode")

        def current(vgs):
            return self.value("id", vgs, vgs if diode else vds, vsb, width_um, length_um, fingers)

        return solve(current, low, high, current_a, f"{self.path}: drain current")

    def junction(self, vds, width_um, length_um, fingers=1):
        fingers = positive_count(fingers)
        if fingers in self.junction_fingers:
            tabled = fingers
        elif fingers % 2 == 0:
            tabled = 2
        else:
            raise TableError(f"{self.path}: the junction table holds one finger or an even count, not {fingers}")
        if tabled not in self.junction_fingers:
            raise TableError(f"{self.path}: the junction table has no {tabled}-finger column")

        # The junction current keeps one sign from -2 V to 0 V, so every junction axis takes the signed log.
        drain = self.junction_vds.stencil(vds)
        length = self.junction_length.stencil(length_um)
        width = self.junction_width.stencil(width_um / fingers)
        data = self.junction_data[..., self.junction_fingers.index(tabled)]
        return float(from_signed_log(contract(block(data, (drain, length, width)), (drain, length, width)))) * width_um

    def vds_for_junction(self, current_a, width_um, length_um, fingers=1):
        low, high = self.junction_vds.values[0], self.junction_vds.values[-1]
        return solve(
            lambda vds: self.junction(vds, width_um, length_um, fingers),
            low,
            high,
            current_a,
            f"{self.path}: junction current",
        )


# PASSIVES
class Passives:
    def __init__(self, path, arrays, settings):
        self.path = path
        self.settings = settings
        self.corner = settings["corner"]
        self.rhigh_width = Axis(path, "rhigh width_um", arrays["rhigh_width"])
        self.rhigh_length = Axis(path, "rhigh length_um", arrays["rhigh_length"])
        self.rhigh_ohm = arrays["rhigh_ohm"].astype(float)
        self.cmim_width = Axis(path, "cmim width_um", arrays["cmim_width"])
        self.cmim_length = Axis(path, "cmim length_um", arrays["cmim_length"])
        self.cmim_farad = arrays["cmim_farad"].astype(float)

    def rhigh(self, width_um, length_um):
        stencils = (self.rhigh_width.stencil(width_um), self.rhigh_length.stencil(length_um))
        return float(contract(block(self.rhigh_ohm, stencils), stencils))

    def cmim(self, width_um, length_um):
        stencils = (self.cmim_width.stencil(width_um), self.cmim_length.stencil(length_um))
        return float(contract(block(self.cmim_farad, stencils), stencils))

    def cmim_side_for(self, farads):
        low = max(self.cmim_width.values[0], self.cmim_length.values[0])
        high = min(self.cmim_width.values[-1], self.cmim_length.values[-1])
        return solve(lambda side: self.cmim(side, side), low, high, farads, f"{self.path}: capacitance")


# CORNERS
class Tables:
    def __init__(self, nmos, pmos, passives):
        self.nmos = nmos
        self.pmos = pmos
        self.passives = passives


def load_corner(folder, corner_name):
    folder = Path(folder)
    nmos = load(folder / f"sg13_hv_nmos_{corner_name}.npz")
    pmos = load(folder / f"sg13_hv_pmos_{corner_name}.npz")
    passives = load_passives(folder / f"passives_{corner_name}.npz")
    for table, device in ((nmos, "sg13_hv_nmos"), (pmos, "sg13_hv_pmos")):
        if table.device != device or table.corner != corner_name:
            raise TableError(f"{table.path}: holds {table.device} at {table.corner}, not {device} at {corner_name}")
    if passives.corner != corner_name:
        raise TableError(f"{passives.path}: holds the passives at {passives.corner}, not {corner_name}")
    return Tables(nmos, pmos, passives)
