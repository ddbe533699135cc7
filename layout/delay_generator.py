import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from geometry import (  # noqa: E402
    Sheet, active, bridge, channel, cover, largest, outer_strips, pcell, point, row, stub, tie, um,
)

from azuvane.sizing.sizes import read  # noqa: E402

# klayout -rd sizes=... -rd out=... defines both names.
SIZES = read(sizes, "delay_generator")  # noqa: F821
OUT = Path(out)  # noqa: F821

GAP = 0.5
CLEAR = 1.0
TAP = 1.0
PITCH = 0.65
EDGE = 1.0
# Taps stay this far from a transistor's channel, clear of its ThickGateOx.
TAP_CLEAR = 1.1
# The top plate's drop keeps its Metal5 pad this far from the bottom plate.
CAP_SPACE = 1.0
# A P gate bar reaches 0.61 um below its channel; the rows stand this far above the MIM's plate.
CAP_CLEAR = 0.9
# The feed and ccap lines over the wide devices sit this far inside the channel.
LINE_INSET = 0.3
# Half the side of a via stack's TopMetal1 pad; the tab to the top plate is as tall as the pad.
HALF_PAD = 0.82

# Each pair shares a column; discharge_n, starve and charge_p follow the last one.
STAGES = [
    ("inverter4_p", "inverter4_n"),
    ("q_bar_p_hold", "q_bar_n_hold"),
    ("q_bar_p_set", "q_bar_n_set"),
    ("q_p_hold", "q_n_hold"),
    ("q_p_reset", "q_n_reset"),
    ("inverter3_p", "inverter3_n"),
    ("inverter2_p", "inverter2_n"),
]
# Nets on the left strip, the gate and the right strip of each one-finger device.
TERMINALS = {
    "inverter4_p": ("VDD", "q_bar", "VCTRL"),
    "inverter4_n": ("VSS", "q_bar", "VCTRL"),
    "q_bar_p_hold": ("q_bar", "q", "q_bar_mid"),
    "q_bar_n_hold": ("VSS", "q", "q_bar"),
    "q_bar_p_set": ("q_bar_mid", "set", "VDD"),
    "q_bar_n_set": ("q_bar", "set", "VSS"),
    "q_p_hold": ("q", "q_bar", "q_mid"),
    "q_n_hold": ("VSS", "q_bar", "q"),
    "q_p_reset": ("q_mid", "PWM", "VDD"),
    "q_n_reset": ("q", "PWM", "VSS"),
    "inverter3_p": ("VDD", "set_bar", "set"),
    "inverter3_n": ("VSS", "set_bar", "set"),
    "inverter2_p": ("VDD", "ccap", "set_bar"),
    "inverter2_n": ("VSS", "ccap", "set_bar"),
    "discharge_n": ("VSS", "PWM", "ccap"),
}
LOCAL_NETS = {"VDD", "VSS", "q_mid", "q_bar_mid"}
SERIES = [("q_bar_p_hold", "q_bar_p_set"), ("q_p_hold", "q_p_reset")]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = Sheet(layout, layout.create_cell("delay_generator"))
cells = {}


def transistor(name, single=True):
    entry = SIZES[name]
    if entry["kind"] not in ("nmos", "pmos"):
        raise ValueError(f"{name}: a {entry['kind']} is no transistor")
    if single and entry["fingers"] != 1:
        raise ValueError(f"{name}: the layout wires one finger, the sizes ask for {entry['fingers']}")
    if name not in cells:
        model = {"nmos": "nmosHV", "pmos": "pmosHV"}[entry["kind"]]
        cells[name] = pcell(layout, model, w=um(entry["width_um"]), l=um(entry["length_um"]),
                            ng=str(entry["fingers"]))
    return cells[name]


def capacitor(name):
    entry = SIZES[name]
    if entry["kind"] != "cmim" or entry["units"] != 1:
        raise ValueError(f"{name}: the layout draws one cmim")
    return pcell(layout, "cmim", w=um(entry["width_um"]), l=um(entry["length_um"]))


def join(strips, y):
    """Ties strips together on a Metal2 line at y, with a Via1 on each."""
    for strip in strips:
        top.via(strip.center().x, y)
    top.wire("Metal2", strips[0].center().x, y, strips[-1].center().x, y)


# Two Metal2 lines cross the starved pair's channels, so a finger must hold both.
for name in ("starve", "charge_p"):
    finger = SIZES[name]["width_um"] / SIZES[name]["fingers"]
    if finger < 1.2:
        raise ValueError(f"{name}: fingers of {finger:.2f} um leave no room for the feed and ccap lines")

# COLUMNS

stage_x = []
x = EDGE
for p_name, n_name in STAGES:
    stage_x.append(x)
    x += max(active(transistor(p_name)).width(), active(transistor(n_name)).width()) + GAP
starve_x = x

cap_cell = capacitor("ccap")
plate_local = largest(cap_cell, "Metal5")

# NMOS ROW

n_bottom = TAP + TAP_CLEAR
n_row = {n_name: row(top, [transistor(n_name)], left, n_bottom, GAP)[0] for (_, n_name), left in zip(STAGES, stage_x)}
n_row["discharge_n"] = row(top, [transistor("discharge_n")], starve_x, n_bottom, GAP)[0]
track_nets = {net for nets in TERMINALS.values() for net in nets} - LOCAL_NETS
n_pins = []
for name, device in n_row.items():
    left_net, gate_net, right_net = TERMINALS[name]
    n_pins.append((gate_net, device.gate_bar("top"), "below"))
    for net, strip in zip((left_net, right_net), outer_strips(device)):
        if net in track_nets:
            n_pins.append((net, strip, "below"))
track_bottom = max(device.channel.top for device in n_row.values()) + CLEAR


# PMOS ROW

def pmos_row(sheet, bottom):
    """Places the PMOS row on its channels' bottom edge; returns the devices and their channel pins."""
    placed = {p_name: row(sheet, [transistor(p_name)], left, bottom, GAP)[0]
              for (p_name, _), left in zip(STAGES, stage_x)}
    placed["starve"], placed["charge_p"] = row(
        sheet, [transistor("starve", single=False), transistor("charge_p", single=False)], starve_x, bottom, GAP)
    pwm_bar = placed["charge_p"].gate_bar("bottom")
    pins = [("PWM", pya.DBox(pwm_bar.left, pwm_bar.bottom, pwm_bar.left + 0.3, pwm_bar.top), "above"),
            ("ccap", point(placed["starve"].drains[0].center().x), "end")]
    for name, (left_net, gate_net, right_net) in TERMINALS.items():
        if name not in placed:
            continue
        device = placed[name]
        pins.append((gate_net, device.gate_bar("bottom"), "above"))
        for net, strip in zip((left_net, right_net), outer_strips(device)):
            if net in track_nets:
                pins.append((net, strip, "above"))
    return placed, pins


# The tracks' order depends on the pins' x alone, so a trial in a scratch cell counts them.
trial = Sheet(layout, layout.create_cell("trial"))
levels = len(set(channel(trial, n_pins + pmos_row(trial, 0.0)[1], track_bottom).values()))
layout.delete_cell(trial.cell.cell_index())

# The MIM stands under the starved pair, so the row clears its plate as well as the channel.
p_bottom = max(track_bottom + (levels - 1) * PITCH + CLEAR, plate_local.height() + CAP_CLEAR)
p_row, p_pins = pmos_row(top, p_bottom)
starve = p_row.pop("starve")
charge_p = p_row.pop("charge_p")
for left_name, right_name in SERIES:
    bridge(top, outer_strips(p_row[left_name])[1], outer_strips(p_row[right_name])[0])
pwm_pin = p_pins[0][1]
vpd_bar = starve.gate_bar("bottom")

# feed and ccap lines
feed_y = starve.channel.top - LINE_INSET
ccap_y = starve.channel.bottom + LINE_INSET
join(starve.sources + charge_p.drains, feed_y)
join(starve.drains, ccap_y)
drop_x = starve.drains[0].center().x
top.via(drop_x, ccap_y, "Metal2", "Metal3")

# CHANNEL

tracks = channel(top, n_pins + p_pins, track_bottom)

# C_CAP

# The plate stands on the VSS rail, CAP_SPACE right of the drop's Metal5 pad.
cap_left = drop_x + 0.35 + CAP_SPACE - plate_local.left
cap = top.place(cap_cell, cap_left, -plate_local.bottom)
plate = cap.boxes("Metal5")[0]
top_plate = cap.boxes("TopMetal1")[0]

# ccap drop
ccap_track = tracks["ccap"]
tab_y = min(max(ccap_track, top_plate.bottom + HALF_PAD), top_plate.top - HALF_PAD)
top.via(drop_x, ccap_track, "Metal2", "Metal3")
top.wire("Metal3", drop_x, ccap_y, drop_x, min(ccap_track, tab_y))

# top plate, joined to the drop by a via stack and a TopMetal1 tab
top.place(pcell(layout, "via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), drop_x, tab_y)
top.box("TopMetal1", drop_x - HALF_PAD, tab_y - HALF_PAD, top_plate.left + 1.0, tab_y + HALF_PAD)

# RAILS

p_top = max(device.channel.top for device in list(p_row.values()) + [starve, charge_p])
vdd_bottom = p_top + TAP_CLEAR
width = max(charge_p.channel.right, cap_left + plate_local.right) + EDGE
vdd_rail = tie(top, "ntap1", 0.0, vdd_bottom, width, vdd_bottom + TAP)
vss_rail = tie(top, "ptap1", 0.0, 0.0, width, TAP)

# bottom plate
top.place(pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2),
          plate.left + 1.0, vss_rail.center().y)

# sources to the rails
for name, device in list(p_row.items()) + list(n_row.items()):
    rail_y = vdd_rail.center().y if name in p_row else vss_rail.center().y
    for net, strip in zip((TERMINALS[name][0], TERMINALS[name][2]), outer_strips(device)):
        if net in ("VDD", "VSS"):
            stub(top, strip, rail_y)
for source in charge_p.sources:
    stub(top, source, vdd_rail.center().y)

# WELLS AND IMPLANTS

p_devices = list(p_row.values()) + [starve, charge_p]
for group in (list(n_row.values()), p_devices):
    cover(top, "ThickGateOx", group)
cover(top, "pSD", p_devices)
well = cover(top, "NWell", p_devices)
top.box("NWell", well.left, well.bottom, well.right, vdd_rail.top)

# PORT LABELS

top.label("Metal1", "VDD", vdd_rail.left + 1.0, vdd_rail.center().y)
top.label("Metal1", "VSS", vss_rail.left + 1.0, vss_rail.center().y)
top.label("Metal1", "VPD", vpd_bar.center().x, vpd_bar.center().y)
top.label("Metal2", "PWM", pwm_pin.center().x, tracks["PWM"])
top.label("Metal2", "VCTRL", outer_strips(n_row["inverter4_n"])[1].center().x, tracks["VCTRL"])

boundary = top.rect("prBoundary", top.cell.dbbox())
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"delay_generator {boundary.width():.2f} um x {boundary.height():.2f} um = {boundary.area():.0f} um2")
