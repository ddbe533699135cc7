import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from geometry import (  # noqa: E402
    Sheet, abutting_tie, active, bridge, centroid, cover, largest, pcell, reach, row, stack, stub, tie, turned,
    um,
)

from azuvane.sizing.sizes import read  # noqa: E402

# klayout -rd sizes=... -rd out=... defines both names.
SIZES = read(sizes, "bias")  # noqa: F821
OUT = Path(out)  # noqa: F821

GAP = 1.0
# A turned unit has no poly end caps above or below its channel, so a stack of them packs tighter.
TURNED_GAP = 0.6
ROW_GAP = 0.5
TAP = 1.0
# Taps stay this far from a transistor's channel, clear of its ThickGateOx.
TAP_CLEAR = 1.1
PITCH = 0.65
TRACK = 0.9
# SalBlock and EXTBlock of neighbouring segments keep 0.42 um and a margin.
SEGMENT_SPACE = 0.5
# A resistor segment's origin sits this far from a tap's Activ, so that its EXTBlock keeps 0.31 um from the tap's pSD.
SEGMENT_CLEAR = 1.1
# TopMetal1 pieces of different nets keep the kit's 1.64 um and a margin for the grid.
TOP_SPACE = 1.8
# LU.a asks for an NWell tie within 20 um of every P+ Activ in the well.
LATCH_UP = 19.0
PLATE_SPACE = 0.6
DROP = 0.82

PMOS_MIRROR = ("core_p", "core_p_diode", "sink_source", "rail_source")
NMOS_MIRROR = ("sink_diode", "detector_sink", "window_sink", "spare_sink_1", "spare_sink_2")
CORE = ("core_n", "core_n_wide")
PMOS_DRAIN = {"core_p": "nbias", "sink_source": "sink_gate", "rail_source": "VSW"}
NMOS_DRAIN = {"detector_sink": "IDET", "window_sink": "IWIN", "spare_sink_1": "ISPARE1", "spare_sink_2": "ISPARE2"}
OUTPUTS = ("IDET", "IWIN", "ISPARE1", "ISPARE2")
PMOS_TRACKS = ("nbias", "sink_gate", "VSW")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = Sheet(layout, layout.create_cell("bias"))
cells = {}


def units(name):
    return SIZES[name]["units"]


def transistor(name):
    entry = SIZES[name]
    if entry["kind"] not in ("nmos", "pmos"):
        raise ValueError(f"{name}: a {entry['kind']} is no transistor")
    if entry["fingers"] != 1:
        raise ValueError(f"{name}: the layout wires one finger, the sizes ask for {entry['fingers']}")
    width, length = entry["width_um"], entry["length_um"]
    # The kit's PCell leaves out the contacts of a narrow finger off the 10 nm grid.
    if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{name}: width {width} um draws a broken device")
    key = (entry["kind"], width, length)
    if key not in cells:
        model = {"nmos": "nmosHV", "pmos": "pmosHV"}[entry["kind"]]
        cells[key] = pcell(layout, model, w=um(width), l=um(length), ng="1")
    return cells[key]


def shared(names):
    """The one PCell of a matched group; the units of a mirror must agree in size."""
    found = {name: transistor(name) for name in names}
    if len(set(cell.cell_index() for cell in found.values())) != 1:
        sizes_seen = {name: (SIZES[name]["width_um"], SIZES[name]["length_um"]) for name in names}
        raise ValueError(f"the matched units differ in size: {sizes_seen}")
    return found[names[0]]


def capacitor(name):
    entry = SIZES[name]
    if entry["kind"] != "cmim" or entry["units"] != 1:
        raise ValueError(f"{name}: the layout draws one cmim")
    return pcell(layout, "cmim", w=um(entry["width_um"]), l=um(entry["length_um"]))


def ordered(names):
    return ["dummy"] + centroid({name: units(name) for name in names}) + ["dummy"]


def gate_offset(cell):
    """Where the gate line runs, from a stacked channel's left edge."""
    return -0.43 if turned(cell) else active(cell).center().x - active(cell).left


def spacing(cell):
    return TURNED_GAP if turned(cell) else GAP


def wire_to(name, y, span):
    """Stretches a vertical Metal2 line's span so that it reaches y."""
    low, high = span.get(name, (y, y))
    span[name] = (min(low, y), max(high, y))


def wire_units(names, devices, bus_x, diode, drains, track_x, span):
    """Sources to the tap bus, dummies shorted, drains out to their tracks, and each unit's gate
    bar by name. startup_leak's gate goes to its source, which keeps it off."""
    bars = {}
    for name, device in zip(names, devices):
        source, drain = device.sources[0], device.drains[0]
        bar = device.gate_bar()
        reach(top, source, bus_x)
        if name == "dummy":
            device.strap(bar, [source, drain])
            continue
        if name == "startup_leak":
            device.strap(bar, [source])
            continue
        bars.setdefault(name, []).append(bar)
        top.via(bar.center().x, bar.center().y, along="x" if device.turned else "y")
        if name == diode:
            device.strap(bar, [drain])
            continue
        net = drains[name]
        y = drain.center().y
        reach(top, drain, track_x[net])
        top.via(track_x[net], y, along="x")
        wire_to(net, y, span)
    return bars


def vertical(x, low, high):
    # A track shorter than this would fall under the Metal2 minimum area.
    middle = (low + high) / 2
    top.wire("Metal2", x, min(low, middle - 0.3), x, max(high, middle + 0.3))


floor = TAP

# NMOS OUTPUT MIRROR

nmos_order = ordered(NMOS_MIRROR)
nmos_cell = shared(NMOS_MIRROR)
nmos_left = TAP + TAP_CLEAR
nmos = stack(top, [nmos_cell] * len(nmos_order), nmos_left, floor + TAP_CLEAR, spacing(nmos_cell))
nmos_right = max(device.channel.right for device in nmos)
nmos_gate_x = nmos_left + gate_offset(nmos_cell)
output_x = {net: nmos_right + TRACK + index * PITCH for index, net in enumerate(OUTPUTS)}
output_span = {}
nmos_bars = wire_units(nmos_order, nmos, TAP / 2, "sink_diode", NMOS_DRAIN, output_x, output_span)
nmos_ys = [bar.center().y for bars in nmos_bars.values() for bar in bars]
nmos_gate = (min(nmos_ys), max(nmos_ys))

# output tracks
for net, (low, high) in output_span.items():
    vertical(output_x[net], low, high)

# PMOS MIRROR AND START-UP LEAKER

# startup_leak sits under the bottom dummy, in the mirror's well and beside its tap.
pmos_bus_left = output_x[OUTPUTS[-1]] + 0.6
pmos_left = pmos_bus_left + TAP + TAP_CLEAR
pmos_order = ordered(PMOS_MIRROR)
pmos_cell = shared(PMOS_MIRROR)
pmos_names = ["startup_leak"] + pmos_order
leak = stack(top, [transistor("startup_leak")], pmos_left, floor + TAP_CLEAR, GAP)[0]
pmos = [leak] + stack(top, [pmos_cell] * len(pmos_order), pmos_left, leak.channel.top + GAP, spacing(pmos_cell))
pmos_right = max(device.channel.right for device in pmos)
if pmos_right - (pmos_bus_left + TAP) > LATCH_UP:
    raise ValueError(f"the PMOS units reach {pmos_right - pmos_bus_left - TAP:.1f} um from their well tap")
pmos_gate_x = pmos_left + gate_offset(pmos_cell)
pmos_track_x = {net: pmos_right + TRACK + index * PITCH for index, net in enumerate(PMOS_TRACKS)}
pmos_span = {}
pmos_bars = wire_units(pmos_names, pmos, pmos_bus_left + TAP / 2, "core_p_diode", PMOS_DRAIN, pmos_track_x,
                       pmos_span)
all_pmos_bars = [bar for bars in pmos_bars.values() for bar in bars]
pmos_gate = (min(bar.center().y for bar in all_pmos_bars), max(bar.center().y for bar in all_pmos_bars))
pmos_top = max(device.channel.top for device in pmos)

# kick
leak_drain = leak.drains[0]
kick_y = leak_drain.center().y
kick_x = leak_drain.right + 0.6
reach(top, leak_drain, kick_x)
top.via(kick_x, kick_y, "Metal1", "Metal3", along="x")

# well tap
pmos_bus_bottom = floor + 0.6
pmos_bus = tie(top, "ntap1", pmos_bus_left, pmos_bus_bottom, pmos_bus_left + TAP, pmos_top + 0.3)

# SWITCH RAIL STACK

strip_bottom = pmos_top + TAP_CLEAR
rail_y = strip_bottom + TAP + TAP_CLEAR
rail_names = ("rail_bottom", "rail_top")
rails = dict(zip(rail_names, row(top, [transistor(name) for name in rail_names], pmos_left, rail_y, ROW_GAP)))
for name in rail_names:
    device = rails[name]
    device.strap(device.gate_bar(), [device.drains[0]])

# VOFF
voff = bridge(top, rails["rail_bottom"].drains[0], rails["rail_top"].sources[0])

# VSW
rail_top_drain = rails["rail_top"].drains[0]
vsw_y = rail_top_drain.center().y
top.via(rail_top_drain.center().x, vsw_y)
top.wire("Metal2", rail_top_drain.center().x, vsw_y, pmos_track_x["VSW"], vsw_y)
wire_to("VSW", vsw_y, pmos_span)
rail_row_top = max(device.channel.top for device in rails.values())
second_strip = rail_row_top + TAP_CLEAR

# PMOS BLOCK RIGHT EDGE

block_right = max(pmos_track_x[PMOS_TRACKS[-1]] + 0.5, kick_x + 0.5,
                  max(device.channel.right for device in rails.values()) + 0.8)
core_bus_left = block_right

# CORE PAIR AND START-UP ROW

core_order = ordered(CORE)
core_cell = shared(CORE)
core_offset = gate_offset(core_cell)
core_left = core_bus_left + TAP + 0.33 + 0.145 + PITCH + max(0.0, -core_offset)
core_gate_x = core_left + core_offset
degeneration_x = min(core_gate_x, core_left) - PITCH

startup_names = ("startup_sense", "startup_pull")

# start-up row
sense, pull = row(top, [transistor(name) for name in startup_names], core_left, floor + TAP_CLEAR, ROW_GAP)
sense_bar = sense.gate_bar()
pull_bar = pull.gate_bar()
for device in (sense, pull):
    stub(top, device.sources[0], floor - 0.1)

# kick and degeneration
sense_drain = sense.drains[0]
kick_column = sense_drain.center().x
top.box("Metal1", kick_column - 0.145, sense_drain.bottom, kick_column + 0.145, max(pull_bar.top, kick_y + 0.2))
top.box("Metal1", sense_drain.left, pull_bar.bottom, pull_bar.right, pull_bar.top)
if sense_drain.center().x - sense_bar.center().x < 0.145 + 0.15 + 0.25 and abs(kick_y - sense_bar.center().y) < 0.5:
    raise RuntimeError("the kick via on startup_sense's drain meets the degeneration wire to its gate")
top.via(sense_drain.center().x, kick_y, "Metal1", "Metal3", along="x")
top.via(sense_bar.center().x, sense_bar.center().y, along="x")
top.wire("Metal2", degeneration_x, sense_bar.center().y, sense_bar.center().x, sense_bar.center().y)
core_span = {}
wire_to("degeneration", sense_bar.center().y, core_span)
startup_top = max(pull_bar.top, sense_bar.top, kick_y + 0.2)


# core units
core = stack(top, [core_cell] * len(core_order), core_left, startup_top + GAP + 0.3, spacing(core_cell))
core_right = max([device.channel.right for device in core] + [pull.channel.right])
pbias_x = core_right + TRACK
nbias_ys = []
for name, device in zip(core_order, core):
    source, drain = device.sources[0], device.drains[0]
    bar = device.gate_bar()
    if name == "dummy":
        device.strap(bar, [source, drain])
        reach(top, source, core_bus_left + TAP / 2)
        continue
    if name == "core_n":
        reach(top, source, core_bus_left + TAP / 2)
        reach(top, drain, core_gate_x)
        top.via(core_gate_x, drain.center().y, along="x")
        nbias_ys.append(drain.center().y)
        # The bar sits under the nbias gate line, so it leaves on Metal1 for the degeneration track.
        y = bar.center().y
        top.wire("Metal1", degeneration_x, y, bar.center().x, y)
        top.via(degeneration_x, y, along="x")
        wire_to("degeneration", y, core_span)
        continue
    top.via(bar.center().x, bar.center().y, along="x" if device.turned else "y")
    nbias_ys.append(bar.center().y)
    reach(top, source, degeneration_x)
    top.via(degeneration_x, source.center().y, along="x")
    wire_to("degeneration", source.center().y, core_span)
    reach(top, drain, pbias_x)
    top.via(pbias_x, drain.center().y, along="x")
    wire_to("pbias", drain.center().y, core_span)
core_top = max(device.channel.top for device in core)

# pbias
pull_drain = pull.drains[0]
reach(top, pull_drain, pbias_x)
top.via(pbias_x, pull_drain.center().y, along="x")
wire_to("pbias", pull_drain.center().y, core_span)
core_gate = (min(nbias_ys), max(nbias_ys))

# CORE RESISTOR

# The string stands right of the core pair and runs left to right: degeneration on the top head
# of the leftmost segment, each joint on the other side from the last, and VSS on the free head
# of the rightmost one.
segments = units("core_resistor")
resistor_entry = SIZES["core_resistor"]
if resistor_entry["kind"] != "rppd":
    raise ValueError("core_resistor: the layout draws rppd segments")
segment_cell = pcell(layout, "rppd", w=um(resistor_entry["width_um"]), l=um(resistor_entry["length_um"]))
segment_frame = segment_cell.dbbox()
resistor_left = pbias_x + 0.5
segment_x = resistor_left - segment_frame.left
segment_y = floor + SEGMENT_CLEAR
segment_pitch = segment_frame.width() + SEGMENT_SPACE
resistor = [top.place(segment_cell, segment_x + index * segment_pitch, segment_y) for index in range(segments + 2)]
heads = [sorted(device.boxes("Metal1"), key=lambda item: item.bottom)[:2] for device in resistor]
real_heads = heads[1:-1]

# joints
for joint in range(segments - 1):
    side = joint % 2
    bridge(top, real_heads[joint][side], real_heads[joint + 1][side], height=real_heads[joint][side].height())
degeneration_head = real_heads[0][1]
vss_side = 1 if segments % 2 == 0 else 0
resistor_right = resistor[-1].bbox.right + 0.5
top_strip = max(max(head.top for pair in heads for head in pair) + SEGMENT_CLEAR - 0.43, core_top + TAP_CLEAR)

# LANES BETWEEN THE BLOCKS

# The Metal3 lanes sit at the gate bars of three different PMOS units, so that no two meet.
sink_y = pmos_bars["sink_source"][0].center().y
nbias_y = pmos_bars["core_p"][0].center().y
pbias_y = pmos_bars["core_p_diode"][0].center().y
for net, x, y in (("sink_gate", pmos_track_x["sink_gate"], sink_y), ("nbias", pmos_track_x["nbias"], nbias_y)):
    wire_to(net, y, pmos_span)
    top.via(x, y, "Metal2", "Metal3")
wire_to("pbias", pbias_y, core_span)

# sink_gate
top.via(nmos_gate_x, sink_y, "Metal2", "Metal3")
top.wire("Metal3", nmos_gate_x, sink_y, pmos_track_x["sink_gate"], sink_y)
nmos_gate = (min(nmos_gate[0], sink_y), max(nmos_gate[1], sink_y))

# nbias
top.via(core_gate_x, nbias_y, "Metal2", "Metal3")
top.wire("Metal3", pmos_track_x["nbias"], nbias_y, core_gate_x, nbias_y)
core_gate = (min(core_gate[0], nbias_y), max(core_gate[1], nbias_y))
# M2.b: the nbias gate line ends 0.21 um above the degeneration wire to startup_sense.
if core_gate[0] - sense_bar.center().y < 0.30 + 0.21:
    raise RuntimeError("the nbias gate line reaches down to the degeneration wire of startup_sense")

# pbias
top.via(pmos_gate_x, pbias_y, "Metal2", "Metal3")
top.via(pbias_x, pbias_y, "Metal2", "Metal3")
top.wire("Metal3", pmos_gate_x, pbias_y, pbias_x, pbias_y)

# degeneration
degeneration_y = degeneration_head.center().y
top.via(degeneration_head.center().x, degeneration_y, "Metal1", "Metal3", along="x")
top.via(degeneration_x, degeneration_y, "Metal2", "Metal3")
top.wire("Metal3", degeneration_head.center().x, degeneration_y, degeneration_x, degeneration_y)
wire_to("degeneration", degeneration_y, core_span)

# gate lines and tracks
vertical(nmos_gate_x, *nmos_gate)
vertical(pmos_gate_x, *pmos_gate)
vertical(core_gate_x, *core_gate)
for net, (low, high) in pmos_span.items():
    vertical(pmos_track_x[net], low, high)
for net, x in (("degeneration", degeneration_x), ("pbias", pbias_x)):
    vertical(x, *core_span[net])
top.via(pmos_track_x["VSW"], vsw_y, "Metal2", "Metal3")

# WELLS AND IMPLANTS

for group in (nmos, pmos, list(rails.values()), core + [sense, pull]):
    cover(top, "ThickGateOx", group)
cover(top, "pSD", pmos)
pmos_well = cover(top, "NWell", pmos)
top.box("NWell", pmos_bus_left - 0.24, min(pmos_well.bottom, pmos_bus_bottom - 0.24), pmos_well.right, pmos_well.top)

# TAPS

cell_top = max(nmos[-1].channel.top + TAP_CLEAR, top_strip + TAP)
# ties of the PMOS block
strips = []
for bottom in (strip_bottom, second_strip):
    strips.append(abutting_tie(top, "ptap1", pmos_bus_left, bottom, core_bus_left, bottom + TAP, ("right",)))

# column ties, standing on the bottom rail
nmos_bus = abutting_tie(top, "ptap1", 0.0, floor, TAP, cell_top, ("bottom",))
core_bus = abutting_tie(top, "ptap1", core_bus_left, floor, core_bus_left + TAP, cell_top, ("bottom",))
for strip in strips:
    top.box("Metal1", strip.right - 0.3, strip.bottom, core_bus.left + 0.3, strip.top)

# tie over the core pair and the resistor
resistor_tie = abutting_tie(top, "ptap1", core_bus_left + TAP, top_strip, resistor_right, top_strip + TAP, ("left",))
top.box("Metal1", core_bus.right - 0.3, resistor_tie.bottom, resistor_tie.left + 0.3, resistor_tie.top)

# sources and dummy segments to VSS
stub(top, rails["rail_bottom"].sources[0], strips[0].top - 0.1)
for pair in (heads[0], heads[-1]):
    top.box("Metal1", pair[0].left, floor - 0.1, pair[0].right, pair[0].top)
    top.box("Metal1", pair[1].left, pair[1].bottom, pair[1].right, resistor_tie.bottom + 0.1)
vss_head = real_heads[-1][vss_side]
if vss_side == 0:
    top.box("Metal1", vss_head.left, floor - 0.1, vss_head.right, vss_head.top)
else:
    top.box("Metal1", vss_head.left, vss_head.bottom, vss_head.right, resistor_tie.bottom + 0.1)

# CAPACITORS

# startup_cap
startup_cell = capacitor("startup_cap")
startup_plate = largest(startup_cell, "Metal5")
vdd_drop_x = pmos_bus_left + TAP / 2
startup_x = vdd_drop_x + 0.35 + PLATE_SPACE - startup_plate.left
startup_y = max(0.0, kick_y - startup_plate.height() / 2) - startup_plate.bottom
startup_cap = top.place(startup_cell, startup_x, startup_y)
startup_metal5 = startup_cap.boxes("Metal5")[0]
startup_metal6 = startup_cap.boxes("TopMetal1")[0]

# kick plate
kick_drop_x = startup_metal5.center().x
top.via(kick_drop_x, kick_y, "Metal3", "Metal5", along="x")
top.wire("Metal3", min(kick_drop_x, kick_x), kick_y, sense_drain.center().x, kick_y)

# The VDD drop stands at the foot of the well tap, below the sink_gate lane that crosses the tap.
vdd_drop_y = pmos_bus.bottom + DROP
if vdd_drop_y + 0.31 + 0.21 + 0.15 > sink_y or vdd_drop_y - DROP > startup_metal6.top - 1.0:
    raise RuntimeError("the VDD drop of startup_cap meets the sink_gate lane or misses its plate")
top.place(pcell(layout, "via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), vdd_drop_x, vdd_drop_y)
top.box("TopMetal1", vdd_drop_x - DROP, vdd_drop_y - DROP, startup_metal6.left + 1.0, vdd_drop_y + DROP)

# rail_cap
rail_cell = capacitor("rail_cap")
rail_plate = largest(rail_cell, "Metal5")
rail_top_plate = largest(rail_cell, "TopMetal1")
rail_bottom_edge = max(startup_metal5.top + PLATE_SPACE,
                       startup_metal6.top + TOP_SPACE - (rail_top_plate.bottom - rail_plate.bottom))
rail_cap = top.place(rail_cell, -rail_plate.left, rail_bottom_edge - rail_plate.bottom)
rail_metal5 = rail_cap.boxes("Metal5")[0]
rail_metal6 = rail_cap.boxes("TopMetal1")[0]

# VSS plate
vss_drop_y = min(rail_metal5.center().y, nmos_bus.top - 0.6)
top.place(pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=3), TAP / 2, vss_drop_y)


# VSW plate, dropping beyond the right edge of rail_cap
rail_mim = rail_cap.boxes("MIM")[0]
vsw_drop_x = max(rail_metal5.right + 0.21 + 0.35, rail_mim.right + PLATE_SPACE + DROP) + 0.1
top.place(pcell(layout, "via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
          vsw_drop_x, vsw_y)
top.wire("Metal3", pmos_track_x["VSW"], vsw_y, vsw_drop_x, vsw_y)
tab_y = min(max(vsw_y, rail_metal6.bottom + DROP), rail_metal6.top - DROP)
top.box("TopMetal1", vsw_drop_x - DROP, min(vsw_y, tab_y) - DROP, vsw_drop_x + DROP, max(vsw_y, tab_y) + DROP)
top.box("TopMetal1", rail_metal6.right - 1.0, tab_y - DROP, vsw_drop_x + DROP, tab_y + DROP)

# BOTTOM RAIL

cell_right = max(top.cell.dbbox().right, resistor_right)
rail_metal = tie(top, "ptap1", 0.0, 0.0, cell_right, floor)
for bus in (nmos_bus, core_bus):
    top.box("Metal1", bus.left, rail_metal.center().y, bus.right, bus.bottom + 0.3)

# PORT LABELS

top.label("Metal1", "VDD", pmos_bus.center().x, pmos_bus.center().y)
top.label("Metal1", "VSS", rail_metal.left + 1.0, rail_metal.center().y)
for net in OUTPUTS:
    low, high = output_span[net]
    top.label("Metal2", net, output_x[net], (low + high) / 2)
low, high = pmos_span["VSW"]
top.label("Metal2", "VSW", pmos_track_x["VSW"], (low + high) / 2)
top.label("Metal1", "VOFF", voff.center().x, voff.center().y)

boundary = top.rect("prBoundary", top.cell.dbbox())
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"bias {boundary.width():.2f} um x {boundary.height():.2f} um = {boundary.area():.0f} um2")
