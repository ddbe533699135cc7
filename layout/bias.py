import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from geometry import (  # noqa: E402
    Sheet, abutting_tie, active, bridge, centroid, channel, cover, largest, outer_strips, pcell, point, reach, row,
    stack, stub, tie, turned, um,
)

from azuvane.sizing.sizes import read  # noqa: E402

# klayout -rd sizes=... -rd out=... defines both names.
SIZES = read(sizes, "bias")  # noqa: F821
OUT = Path(out)  # noqa: F821

GAP = 1.0
# A turned unit has no poly end caps above or below its channel, so a stack of them packs tighter.
TURNED_GAP = 0.6
ROW_GAP = 0.5
# The matched clamp units share one well and one gate net, so they stand closer than a logic row.
MATCH_GAP = 0.3
CLEAR = 1.0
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
# TGO.e: ThickGateOx pieces that do not merge stand at least 0.86 um apart.
OXIDE_SPACE = 0.86
PLATE_SPACE = 0.6
DROP = 0.82

PMOS_MIRROR = ("core_p", "core_p_diode", "sink_source", "rail_source")
NMOS_MIRROR = ("sink_diode", "detector_sink", "window_sink", "tail_sink_1", "tail_sink_2", "level_sink")
CORE = ("core_n", "core_n_wide")
PMOS_DRAIN = {"core_p": "nbias", "sink_source": "sink_gate", "rail_source": "VSW"}
NMOS_DRAIN = {"detector_sink": "IDET", "window_sink": "IWIN", "tail_sink_1": "ITAIL1", "tail_sink_2": "ITAIL2",
              "level_sink": "clamp_gate"}
OUTPUTS = ("IDET", "IWIN", "ITAIL1", "ITAIL2")
SINK_TRACKS = OUTPUTS + ("clamp_gate",)
PMOS_TRACKS = ("nbias", "sink_gate", "VSW")
# The two ramp sources copy pbias over the rail stack. Each drain rises to the preset rows on the
# track of a mirror net that ends below them.
RAMPS = {"por_source": ("por_ramp", "nbias"), "idle_source": ("idle_ramp", "sink_gate")}

# The preset devices stand in a band over the cell: NMOS logic on a VSS rail, a channel, and one
# PMOS row under a VDD rail that the matched clamp group leads, with a dummy at each end.
MATCHED = ("clamp_replica", "clamp", "preset_pull")
P_ROW = ("level_replica", "preset_replica", "detec_switch", "middle_switch", "pd_switch")
# Each logic column holds a PMOS over the NMOS that share its gate, so that the pins facing each
# other across the channel belong to one net. The reset pair has no PMOS over it, and por_latch
# stands right of por_inverter_p over no NMOS, its por_ramp strip next to the inverter's por strip.
COLUMNS = [
    (("release_p_por",), ("release_n_por",)),
    (("release_p_idle",), ("release_n_idle",)),
    (("por_inverter_p", "por_latch"), ("por_inverter_n",)),
    (("idle_buffer_p",), ("idle_buffer_n",)),
    (("idle_sense_p",), ("idle_sense_n",)),
    ((), ("idle_reset", "idle_reset_late")),
    (("edge_delay_p",), ("edge_delay_n",)),
    (("edge_inverter_p",), ("edge_inverter_n",)),
]
# Nets on the left strip, the gate and the right strip of each one-finger device.
TERMINALS = {
    "clamp_replica": ("level", "clamp_gate", "clamp_gate"),
    "clamp": ("VDETEC", "clamp_gate", "VSS"),
    "preset_pull": ("preset", "clamp_gate", "VSS"),
    "level_replica": ("VDD", "level", "level"),
    "preset_replica": ("VDD", "preset", "preset"),
    "detec_switch": ("preset", "release", "VDETEC"),
    "middle_switch": ("preset", "release", "VMID"),
    "pd_switch": ("preset", "release", "VPD"),
    "release_p_por": ("release", "por", "release_mid"),
    "release_p_idle": ("release_mid", "idle", "VDD"),
    "release_n_por": ("release", "por", "VSS"),
    "release_n_idle": ("release", "idle", "VSS"),
    "por_inverter_p": ("VDD", "por_ramp", "por"),
    "por_inverter_n": ("VSS", "por_ramp", "por"),
    "por_latch": ("por_ramp", "por", "VDD"),
    "idle_buffer_p": ("idle", "active", "VDD"),
    "idle_buffer_n": ("idle", "active", "VSS"),
    "idle_sense_p": ("active", "idle_ramp", "VDD"),
    "idle_sense_n": ("active", "idle_ramp", "VSS"),
    "idle_reset": ("idle_ramp", "pwm_low", "idle_tap"),
    "idle_reset_late": ("idle_tap", "pwm_late", "VSS"),
    "edge_delay_p": ("pwm_late", "pwm_low", "VDD"),
    "edge_delay_n": ("pwm_late", "pwm_low", "VSS"),
    "edge_inverter_p": ("pwm_low", "PWM", "VDD"),
    "edge_inverter_n": ("pwm_low", "PWM", "VSS"),
}
SERIES = [("release_p_por", "release_p_idle"), ("idle_reset", "idle_reset_late")]
LOCAL_NETS = {"VDD", "VSS", "idle_tap", "release_mid"}
PRESET_PORTS = ("PWM", "VDETEC", "VMID", "VPD")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = Sheet(layout, layout.create_cell("bias"))
cells = {}


def units(name):
    return SIZES[name]["units"]


def transistor(name, single=True):
    entry = SIZES[name]
    if entry["kind"] not in ("nmos", "pmos"):
        raise ValueError(f"{name}: a {entry['kind']} is no transistor")
    fingers = entry["fingers"]
    if single and fingers != 1:
        raise ValueError(f"{name}: the layout wires one finger, the sizes ask for {fingers}")
    width, length = entry["width_um"], entry["length_um"]
    # The kit's PCell leaves out the contacts of a narrow finger off the 10 nm grid.
    finger = width / fingers
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{name}: fingers {finger:g} um wide draw a broken device")
    key = (entry["kind"], width, length, fingers)
    if key not in cells:
        model = {"nmos": "nmosHV", "pmos": "pmosHV"}[entry["kind"]]
        cells[key] = pcell(layout, model, w=um(width), l=um(length), ng=str(fingers))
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


def row_width(names):
    return sum(active(transistor(name)).width() for name in names) + ROW_GAP * max(len(names) - 1, 0)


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
output_x = {net: nmos_right + TRACK + index * PITCH for index, net in enumerate(SINK_TRACKS)}
output_span = {}
nmos_bars = wire_units(nmos_order, nmos, TAP / 2, "sink_diode", NMOS_DRAIN, output_x, output_span)
nmos_ys = [bar.center().y for bars in nmos_bars.values() for bar in bars]
nmos_gate = (min(nmos_ys), max(nmos_ys))

# output tracks
for net in OUTPUTS:
    vertical(output_x[net], *output_span[net])

# PMOS MIRROR AND START-UP LEAKER

# startup_leak sits under the bottom dummy, in the mirror's well and beside its tap.
pmos_bus_left = output_x[SINK_TRACKS[-1]] + 0.6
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
rail_cells = [transistor("rail_bottom"), transistor("rail_top", single=False)]
rails = dict(zip(rail_names, row(top, rail_cells, pmos_left, rail_y, ROW_GAP)))
for name in rail_names:
    device = rails[name]
    device.strap(device.gate_bar(), device.drains)

# VOFF
rail_top_sources = rails["rail_top"].sources
voff = bridge(top, rails["rail_bottom"].drains[0], rail_top_sources[0])
# The sizer splits rail_top into fingers above 10 um. The gate bar and the drain straps hold the
# channel's top edge, so the further sources join under it.
if len(rail_top_sources) > 1:
    for strip in rail_top_sources:
        stub(top, strip, rail_y - 0.6)
    top.box("Metal1", rail_top_sources[0].left, rail_y - 0.6, rail_top_sources[-1].right, rail_y - 0.3)

# VSW
rail_top_drain = rails["rail_top"].drains[0]
vsw_y = rail_top_drain.center().y
top.via(rail_top_drain.center().x, vsw_y)
top.wire("Metal2", rail_top_drain.center().x, vsw_y, pmos_track_x["VSW"], vsw_y)
wire_to("VSW", vsw_y, pmos_span)
rail_row_top = max(device.channel.top for device in rails.values())
second_strip = rail_row_top + TAP_CLEAR

# RAMP SOURCES

ramp_y = second_strip + TAP + TAP_CLEAR
ramps = []
ramp_drains = {}
for name, (net, track) in RAMPS.items():
    cell = transistor(name)
    device = stack(top, [cell], pmos_gate_x - gate_offset(cell), ramp_y, GAP)[0]
    source, drain = device.sources[0], device.drains[0]
    x = pmos_track_x[track]
    if drain.right + 0.6 > x:
        raise ValueError(f"{name}: its drain reaches past the {track} track that it rises on")
    reach(top, source, pmos_bus_left + TAP / 2)
    reach(top, drain, x)
    top.via(x, drain.center().y, along="x")
    ramp_drains[net] = (x, drain.center().y)
    bar = device.gate_bar()
    top.via(bar.center().x, bar.center().y, along="x" if device.turned else "y")
    pmos_gate = (pmos_gate[0], max(pmos_gate[1], bar.center().y))
    ramps.append(device)
    ramp_y = device.channel.top + GAP
ramp_top = max(device.channel.top for device in ramps)

# well tap, fed from the mirror's tap below the strips
ramp_bus = tie(top, "ntap1", pmos_bus_left, second_strip + TAP + 0.6, pmos_bus_left + TAP, ramp_top + 0.3)
jumper_x = pmos_bus.center().x
for y in (pmos_bus.top - 0.3, ramp_bus.bottom + 0.3):
    top.via(jumper_x, y)
top.wire("Metal2", jumper_x, pmos_bus.top - 0.3, jumper_x, ramp_bus.bottom + 0.3)

# PMOS BLOCK RIGHT EDGE

block_right = max(pmos_track_x[PMOS_TRACKS[-1]] + 0.5, kick_x + 0.5,
                  max(device.channel.right for device in rails.values()) + 0.8)
core_bus_left = block_right

# POWER-ON RESET

# por_reset stands over the ramp sources, left of the por_ramp riser, and takes VSS from the core
# pair's tap column. kick rises to its gate on Metal2 over that column, between the VSW track and
# the degeneration line. Its oxide clears the ramps' by TGO.e, which also clears their well.
reset_cell = transistor("por_reset")
ramp_oxide_top = max(box.top for device in ramps for box in device.boxes("ThickGateOx"))
reset_bottom = ramp_oxide_top + OXIDE_SPACE + active(reset_cell).bottom - largest(reset_cell, "ThickGateOx").bottom
por_riser_x = ramp_drains["por_ramp"][0]
reset = row(top, [reset_cell], por_riser_x - TRACK - active(reset_cell).width(), reset_bottom, ROW_GAP)[0]
if reset.channel.left < pmos_left:
    raise ValueError("por_reset: its channel reaches left past the ramp sources, onto their well tap")
ramp_strip, vss_strip = outer_strips(reset)
reach(top, vss_strip, core_bus_left + TAP / 2)

# por_ramp
por_ramp_y = reset.channel.bottom - 0.45
stub(top, ramp_strip, por_ramp_y)
top.via(ramp_strip.center().x, por_ramp_y)
top.wire("Metal2", ramp_strip.center().x, por_ramp_y, por_riser_x, por_ramp_y)

# kick
reset_bar = reset.gate_bar()
reset_gate_x, reset_gate_y = reset_bar.center().x, reset_bar.center().y
kick_riser_x = core_bus_left + TAP / 2
top.via(reset_gate_x, reset_gate_y, "Metal1", "Metal3")
top.wire("Metal3", reset_gate_x, reset_gate_y, kick_riser_x, reset_gate_y)
for y in (kick_y, reset_gate_y):
    top.via(kick_riser_x, y, "Metal2", "Metal3")
vertical(kick_riser_x, kick_y, reset_gate_y)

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

for group in (nmos, pmos, list(rails.values()), core + [sense, pull], ramps):
    cover(top, "ThickGateOx", group)
for group, bus in ((pmos, pmos_bus), (ramps, ramp_bus)):
    cover(top, "pSD", group)
    well = cover(top, "NWell", group)
    top.box("NWell", pmos_bus_left - 0.24, min(well.bottom, bus.bottom - 0.24), well.right, well.top)

# TAPS

# The band's VSS rail runs over the mirror, the ramp sources, por_reset, the core pair and the resistor.
band_bottom = max(nmos[-1].channel.top + TAP_CLEAR, ramp_top + TAP_CLEAR, reset.channel.top + TAP_CLEAR, top_strip)
# ties of the PMOS block
strips = []
for bottom in (strip_bottom, second_strip):
    strips.append(abutting_tie(top, "ptap1", pmos_bus_left, bottom, core_bus_left, bottom + TAP, ("right",)))

# column ties, standing on the bottom rail
nmos_bus = abutting_tie(top, "ptap1", 0.0, floor, TAP, band_bottom, ("bottom",))
core_bus = abutting_tie(top, "ptap1", core_bus_left, floor, core_bus_left + TAP, band_bottom, ("bottom",))
for strip in strips:
    top.box("Metal1", strip.right - 0.3, strip.bottom, core_bus.left + 0.3, strip.top)

# sources and dummy segments to VSS
stub(top, rails["rail_bottom"].sources[0], strips[0].top - 0.1)
for pair in (heads[0], heads[-1]):
    top.box("Metal1", pair[0].left, floor - 0.1, pair[0].right, pair[0].top)
    top.box("Metal1", pair[1].left, pair[1].bottom, pair[1].right, band_bottom + 0.3)
vss_head = real_heads[-1][vss_side]
if vss_side == 0:
    top.box("Metal1", vss_head.left, floor - 0.1, vss_head.right, vss_head.top)
else:
    top.box("Metal1", vss_head.left, vss_head.bottom, vss_head.right, band_bottom + 0.3)

# PRESET ROWS

matched_names = ordered(MATCHED)
matched_cell = shared(MATCHED)
row_left = TAP + len(matched_names) * (active(matched_cell).width() + MATCH_GAP) - MATCH_GAP + ROW_GAP
column_x = []
x = row_left + row_width(P_ROW) + ROW_GAP
for p_names, n_names in COLUMNS:
    column_x.append(x)
    x += max(row_width(p_names), row_width(n_names)) + ROW_GAP
cell_right = max(top.cell.dbbox().right, resistor_right, x - ROW_GAP + TAP)


def preset_row(sheet, bottom):
    """Places the PMOS row on its channels' bottom edge; returns its (name, device) pairs and channel pins."""
    placed = list(zip(matched_names, row(sheet, [matched_cell] * len(matched_names), TAP, bottom, MATCH_GAP)))
    placed += zip(P_ROW, row(sheet, [transistor(name) for name in P_ROW], row_left, bottom, ROW_GAP))
    for (p_names, _), left in zip(COLUMNS, column_x):
        placed += zip(p_names, row(sheet, [transistor(name) for name in p_names], left, bottom, ROW_GAP))
    pins = []
    for name, device in placed:
        if name == "dummy":
            continue
        left_net, gate_net, right_net = TERMINALS[name]
        pins.append((gate_net, device.gate_bar("bottom"), "above"))
        for net, strip in zip((left_net, right_net), outer_strips(device)):
            if net not in LOCAL_NETS:
                pins.append((net, strip, "above"))
    return placed, pins


vss_rail_y = band_bottom + TAP / 2
band_floor = band_bottom + TAP
n_bottom = band_floor + TAP_CLEAR

# NMOS row
n_row = {}
for (_, n_names), left in zip(COLUMNS, column_x):
    n_row.update(zip(n_names, row(top, [transistor(name) for name in n_names], left, n_bottom, ROW_GAP)))
n_pins = []
for name, device in n_row.items():
    left_net, gate_net, right_net = TERMINALS[name]
    n_pins.append((gate_net, device.gate_bar("top"), "below"))
    for net, strip in zip((left_net, right_net), outer_strips(device)):
        if net == "VSS":
            stub(top, strip, vss_rail_y)
        elif net not in LOCAL_NETS:
            n_pins.append((net, strip, "below"))
track_bottom = max(device.channel.top for device in n_row.values()) + CLEAR

# PRESET CAPACITORS

# The three hang from the VSS rail over the resistor, right to left: edge_cap, idle_cap, por_cap.
# Each top plate drops from Metal3 in the band above its plate, and idle_cap's VDD plate takes a
# Metal4 line from the VDD rail.
preset_caps = {}
plate_right = cell_right
for name in ("edge_cap", "idle_cap", "por_cap"):
    cell = capacitor(name)
    plate = largest(cell, "Metal5")
    preset_caps[name] = top.place(cell, plate_right - plate.right, band_floor - plate.top)
    plate_right -= plate.width() + PLATE_SPACE
plates = {name: cap.boxes("Metal5")[0] for name, cap in preset_caps.items()}
top_plates = {name: cap.boxes("TopMetal1")[0] for name, cap in preset_caps.items()}

# A drop's Metal5 pad, 0.31 um in half height, keeps 0.3 um above the plates, and the por ramp's
# line runs above the idle ramp's. A tab flush with a top plate's side leaves no TopMetal1 notch
# under TM1.a.
idle_line_y = band_floor + 0.31 + 0.3
por_line_y = idle_line_y + 0.8
drops = {
    "por_cap": (top_plates["por_cap"].left + DROP, por_line_y),
    "idle_cap": (top_plates["idle_cap"].left + DROP, idle_line_y),
    "edge_cap": (top_plates["edge_cap"].center().x, idle_line_y),
}
if drops["por_cap"][0] < max(x for x, _ in ramp_drains.values()) + 1.0:
    raise RuntimeError("por_cap reaches left past the ramp risers")
for name, (x, y) in drops.items():
    stack_cell = pcell(layout, "via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    top.place(stack_cell, x, y)
    top.box("TopMetal1", x - DROP, top_plates[name].top - 1.0, x + DROP, y + DROP)

# VSS plates
for name in ("por_cap", "edge_cap"):
    top.place(pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2),
              plates[name].right - 1.0, vss_rail_y)

# TRIAL ROW

# The trial row fixes every x; the real one goes in once the channel's depth is known.
trial = Sheet(layout, layout.create_cell("trial"))
trial_pairs, trial_pins = preset_row(trial, 0.0)
trial_row = dict(trial_pairs)
climbs = {"por_ramp": trial_row["por_inverter_p"].channel.center().x,
          "idle_ramp": trial_row["idle_sense_p"].channel.center().x,
          "clamp_gate": output_x["clamp_gate"]}
ends = [(net, point(x), "end") for net, x in climbs.items()]
ends.append(("pwm_late", point(drops["edge_cap"][0]), "end"))
if (max(drops["por_cap"][0], climbs["por_ramp"]) > climbs["idle_ramp"] - 1.0
        or max(drops["idle_cap"][0], climbs["idle_ramp"]) > drops["edge_cap"][0] - 1.0):
    raise RuntimeError("the ramp lines cross each other or meet the edge_cap drop")
levels = len(set(channel(trial, n_pins + ends + trial_pins, track_bottom).values()))
layout.delete_cell(trial.cell.cell_index())

# PRESET PMOS ROW

p_bottom = track_bottom + (levels - 1) * PITCH + CLEAR
p_row, p_pins = preset_row(top, p_bottom)
p_devices = [device for _, device in p_row]
p_top = max(device.channel.top for device in p_devices)
vdd_bottom = p_top + TAP_CLEAR
vdd_rail_y = vdd_bottom + TAP / 2
for name, device in p_row:
    strips = outer_strips(device)
    if name == "dummy":
        device.strap(device.gate_bar("bottom"), list(strips))
        for strip in strips:
            stub(top, strip, vdd_rail_y)
        continue
    # The matched group's VSS drains drop straight through the channel to the VSS rail.
    for net, strip in zip((TERMINALS[name][0], TERMINALS[name][2]), strips):
        if net in ("VDD", "VSS"):
            stub(top, strip, vdd_rail_y if net == "VDD" else vss_rail_y)
band_devices = dict(n_row)
band_devices.update((name, device) for name, device in p_row if name != "dummy")
for left_name, right_name in SERIES:
    bridge(top, outer_strips(band_devices[left_name])[1], outer_strips(band_devices[right_name])[0])

# PRESET CHANNEL

tracks = channel(top, n_pins + ends + p_pins, track_bottom)

# clamp_gate
x = climbs["clamp_gate"]
vertical(x, min(output_span["clamp_gate"]), band_floor + 0.5)
top.via(x, band_floor + 0.5, "Metal2", "Metal3")
top.wire("Metal3", x, band_floor + 0.5, x, tracks["clamp_gate"])
top.via(x, tracks["clamp_gate"], "Metal2", "Metal3")

# ramps
for net, line_y in (("por_ramp", por_line_y), ("idle_ramp", idle_line_y)):
    riser_x, drain_y = ramp_drains[net]
    cap_x = drops["por_cap" if net == "por_ramp" else "idle_cap"][0]
    vertical(riser_x, drain_y, line_y)
    top.via(riser_x, line_y, "Metal2", "Metal3", along="x")
    top.path("Metal3", [(riser_x, line_y), (max(cap_x, climbs[net]), line_y)])
    top.wire("Metal3", climbs[net], line_y, climbs[net], tracks[net])
    top.via(climbs[net], tracks[net], "Metal2", "Metal3")

# pwm_late
x, y = drops["edge_cap"]
top.wire("Metal3", x, y, x, tracks["pwm_late"])
top.via(x, tracks["pwm_late"], "Metal2", "Metal3")

# wells and implants of the band
n_devices = list(n_row.values())
cover(top, "ThickGateOx", n_devices)
cover(top, "ThickGateOx", p_devices)
cover(top, "pSD", p_devices)
band_well = cover(top, "NWell", p_devices)
top.box("NWell", band_well.left, band_well.bottom, band_well.right, vdd_bottom + TAP)

# idle_cap's VDD plate
vdd_x = plates["idle_cap"].right - 1.0
top.via(vdd_x, vdd_rail_y, "Metal1", "Metal4")
top.via(vdd_x, band_floor - 0.3, "Metal4", "Metal5")
top.wire("Metal4", vdd_x, band_floor - 0.3, vdd_x, vdd_rail_y)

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

# RAILS

# bottom rail
rail_metal = tie(top, "ptap1", 0.0, 0.0, cell_right, floor)
for bus in (nmos_bus, core_bus):
    top.box("Metal1", bus.left, rail_metal.center().y, bus.right, bus.bottom + 0.3)

# band rails
abutting_tie(top, "ptap1", 0.0, band_bottom, cell_right, band_bottom + TAP, ("bottom",))
# The ntap's own NWell reaches 0.24 um past its box, so the rail stops short of the cell's sides.
tie(top, "ntap1", 0.24, vdd_bottom, cell_right - 0.24, vdd_bottom + TAP)

# The VDD rail takes its supply from the ramp sources' tap on Metal3, over the channel.
riser_bottom = ramp_bus.top - 0.3
top.via(jumper_x, riser_bottom, "Metal1", "Metal3")
top.via(jumper_x, vdd_rail_y, "Metal1", "Metal3")
top.wire("Metal3", jumper_x, riser_bottom, jumper_x, vdd_rail_y)

# PORT LABELS

top.label("Metal1", "VDD", pmos_bus.center().x, pmos_bus.center().y)
top.label("Metal1", "VSS", rail_metal.left + 1.0, rail_metal.center().y)
for net in OUTPUTS:
    low, high = output_span[net]
    top.label("Metal2", net, output_x[net], (low + high) / 2)
low, high = pmos_span["VSW"]
top.label("Metal2", "VSW", pmos_track_x["VSW"], (low + high) / 2)
top.label("Metal1", "VOFF", voff.center().x, voff.center().y)
for net in PRESET_PORTS:
    x = max(box.center().x for name, box, _ in p_pins + n_pins if name == net)
    top.label("Metal2", net, x, tracks[net])

boundary = top.rect("prBoundary", top.cell.dbbox())
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"bias {boundary.width():.2f} um x {boundary.height():.2f} um = {boundary.area():.0f} um2")
