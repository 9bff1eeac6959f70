"""Draws one path's capacitor array and trim bank from the kit's PCells (make core)."""

import os
import sys

import gdstk

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = "build/gds"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "nBuLay": (32, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_TYPE = 25

KIT = pya.Layout()
KIT.dbu = 0.001
PCELLS = {}


def pcell(name, **params):
    """The kit's PCell as a gdstk cell of plain polygons, made once per parameter set."""
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        variant = KIT.create_cell(name, "SG13_dev", params)
        cell = gdstk.Cell(f"{name}_{len(PCELLS)}")
        for index in KIT.layer_indexes():
            info = KIT.get_info(index)
            for polygon in pya.Region(variant.begin_shapes_rec(index)).each():
                points = [(p.x * KIT.dbu, p.y * KIT.dbu) for p in polygon.to_simple_polygon().each_point()]
                cell.add(gdstk.Polygon(points, info.layer, info.datatype))
        PCELLS[key] = cell
    return PCELLS[key]


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=LABEL_TYPE))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(cell, x, y, bottom, top):
    """A one-cut via_stack, with the inner metals padded to their minimum area."""
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    if top == "TopMetal1":
        return
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Capacitor array
#
# Unit grid: 4 x 4 core in a ring of dummies. Each capacitor's units are point
# symmetric about the centre; C2P and C2N have one unit in every row and column.
# The two free core places hold the small C3 centre units, so the ring is the
# only dummy.
UNIT = 7.0
PITCH_X = 9.0
PITCH_Y = 14.8
CORE = [  # rows from the bottom
    ["C3P", "C2N", "C2P", "C3Nsmall"],
    ["C2P", "C3N", "C1N", "C2N"],
    ["C2N", "C1P", "C3N", "C2P"],
    ["C3Psmall", "C2P", "C2N", "C3P"],
]
CENTRE_UNIT = 1.65

# Every top plate has the same TopMetal1 stub north across its whole row
# channel, landing on that row's Metal4 bus for its net. Every bottom plate
# drops through a via stack at its west edge onto that row's Metal2 bus for
# its net, which runs under the row's own plates. The Metal5 plates thus
# shield the bottom buses, and no bottom wire crosses a top wire, because a
# bottom-to-top coupling between two capacitors moves the pole directly.
BUS_FIRST = 2.0
BUS_PITCH = 1.2
BUS_WIDTH = 0.4
BUSES = 4
PLATE_BUS_FIRST = 1.1
RISER_PITCH = 2.0
PLATE_BUS_PITCH = 1.6


def nets(name):
    cap, half = name[:2], name[2]
    return f"{cap}T{half}", f"{cap}B{half}"


def caparray():
    cell = gdstk.Cell("caparray")
    unit = pcell("cmim", w="7u", l="7u")
    centre = pcell("cmim", w=f"{CENTRE_UNIT}u", l=f"{CENTRE_UNIT}u")
    stub_top = UNIT + BUS_FIRST + BUS_PITCH * (BUSES - 1) + 0.82
    top_lands, bottom_lands, labelled = {}, {}, set()

    # Core units
    for j, row in enumerate(CORE):
        top_nets = sorted({nets(name)[0] for name in row})
        bottom_nets = sorted({nets(name)[1] for name in row})
        for i, name in enumerate(row):
            top_net, bottom_net = nets(name)
            x0, y0 = i * PITCH_X, j * PITCH_Y
            if name.endswith("small"):
                corner = (UNIT - CENTRE_UNIT) / 2
                place(cell, centre, x0 + corner, y0 + corner)
                box(cell, "TopMetal1", x0 + corner - 0.2, y0 + corner - 0.2,
                    x0 + corner + CENTRE_UNIT + 0.2, y0 + corner + CENTRE_UNIT + 0.2)
                plate_west = x0 + corner - 0.6
            else:
                place(cell, unit, x0, y0)
                plate_west = x0 - 0.6

            box(cell, "TopMetal1", x0 + 2.68, y0 + 3.5, x0 + 4.32, y0 + stub_top)
            land_y = y0 + UNIT + BUS_FIRST + BUS_PITCH * top_nets.index(top_net)
            via(cell, x0 + 3.5, land_y, "Metal4", "TopMetal1")
            top_lands.setdefault(top_net, {}).setdefault(land_y, []).append(x0 + 3.5)

            land_y = y0 + PLATE_BUS_FIRST + PLATE_BUS_PITCH * bottom_nets.index(bottom_net)
            box(cell, "Metal5", plate_west, min(land_y, y0 + 3.5) - 0.3, plate_west + 0.6, max(land_y, y0 + 3.5) + 0.3)
            via(cell, plate_west + 0.3, land_y, "Metal2", "Metal5")
            bottom_lands.setdefault(bottom_net, {}).setdefault(land_y, []).append(plate_west + 0.3)

            if top_net not in labelled:
                label(cell, "TopMetal1", top_net, x0 + 3.5, y0 + 3.5)
                label(cell, "Metal5", bottom_net, plate_west + 0.3, y0 + 3.5)
                labelled.add(top_net)

    # Metal5 guards on VSS along both sides of each row channel, so that the
    # top-plate buses and stub ends see no bottom plate of another capacitor
    for j in range(len(CORE)):
        y0 = j * PITCH_Y
        box(cell, "Metal5", -PITCH_X, y0 + UNIT + 0.85, len(CORE) * PITCH_X + UNIT, y0 + UNIT + 1.35)
        box(cell, "Metal5", -PITCH_X, y0 + stub_top - 0.27, len(CORE) * PITCH_X + UNIT, y0 + PITCH_Y - 0.85)

    # Top-plate buses east to one Metal5 riser a net
    east = len(CORE) * PITCH_X + UNIT + 0.6 + 1.2
    for k, (net, lands) in enumerate(sorted(top_lands.items())):
        x = east + RISER_PITCH * k
        for y, xs in lands.items():
            box(cell, "Metal4", min(xs) - 0.4, y - BUS_WIDTH / 2, x + 0.4, y + BUS_WIDTH / 2)
            via(cell, x, y, "Metal4", "Metal5")
        box(cell, "Metal5", x - BUS_WIDTH / 2, min(lands) - 0.4, x + BUS_WIDTH / 2, max(lands) + 0.4)

    # Bottom-plate buses west to one Metal3 riser a net
    west = -PITCH_X - 0.6 - 1.2
    for k, (net, lands) in enumerate(sorted(bottom_lands.items())):
        x = west - RISER_PITCH * k
        for y, xs in lands.items():
            box(cell, "Metal2", x - 0.4, y - BUS_WIDTH / 2, max(xs) + 0.4, y + BUS_WIDTH / 2)
            via(cell, x, y, "Metal2", "Metal3")
        box(cell, "Metal3", x - BUS_WIDTH / 2, min(lands) - 0.4, x + BUS_WIDTH / 2, max(lands) + 0.4)

    # Ring of dummies: plates merged into one Metal5 ring on VSS, and each top
    # plate tied to it by the same stub as a core unit
    last = len(CORE)
    ring = [(i, j) for i in range(-1, last + 1) for j in range(-1, last + 1) if i in (-1, last) or j in (-1, last)]
    for i, j in ring:
        x0, y0 = i * PITCH_X, j * PITCH_Y
        place(cell, unit, x0, y0)
        box(cell, "TopMetal1", x0 + 2.68, y0 + 3.5, x0 + 4.32, y0 + stub_top)
        land_y = y0 + UNIT + BUS_FIRST
        box(cell, "Metal5", x0 + 3.0, y0 + UNIT, x0 + 4.0, land_y + 0.5)
        via(cell, x0 + 3.5, land_y, "Metal5", "TopMetal1")
        if (i + 1, j) in ring and j in (-1, last):
            box(cell, "Metal5", x0 + UNIT, y0 - 0.6, x0 + PITCH_X, y0 + UNIT + 0.6)
        if (i, j + 1) in ring and i in (-1, last):
            box(cell, "Metal5", x0 - 0.6, y0 + UNIT, x0 + UNIT + 0.6, y0 + PITCH_Y)
    label(cell, "Metal5", "VSS", -PITCH_X + 3.5, -PITCH_Y + 3.5)

    # Substrate tie under the south-west dummy
    tie_x, tie_y = -PITCH_X + 3.5, -PITCH_Y - 2.6
    place(cell, pcell("ptap1", w="0.78u", l="0.78u"), tie_x - 0.39, tie_y - 0.39)
    box(cell, "Metal5", tie_x - 0.5, tie_y - 0.3, tie_x + 0.5, -PITCH_Y)
    via(cell, tie_x, tie_y, "Metal1", "Metal5")
    return cell


# Trim bank
#
# One row of NMOS and one of PMOS, every device at its own x so that its
# Metal2 (source, drain) and Metal4 (gate) risers reach a Metal3 track a net
# in the channel between the rows without crossing another riser. The MIMs
# sit east of the rows, bottom plates down to their tracks, top plates on a
# TopMetal1 bus for B.
SLOT = 1.6
TRACK_FIRST = 3.0
TRACK_PITCH = 0.6
TRACKS = ["VSS", "A", "T0", "T1", "T2", "T3", "T0B", "T1B", "T2B", "T3B",
          "Y0", "Y1", "Y2", "Y3", "Z0", "Z1", "VDD"]
PMOS_ROW = TRACK_FIRST + TRACK_PITCH * len(TRACKS) + 0.6


def trim_devices():
    """(name, kind, w, l, drain, gate, source) as in the schematic, in drawing order."""
    devices = [("tap",)]
    for bit in range(4):
        t, tb, y = f"T{bit}", f"T{bit}B", f"Y{bit}"
        devices += [
            (f"I{bit}N", "nmos", 0.5, 0.13, tb, t, "VSS"),
            (f"I{bit}P", "pmos", 0.5, 0.13, tb, t, "VDD"),
            (f"SY{bit}N", "nmos", 2.0, 0.35, "A", t, y),
            (f"SY{bit}P", "pmos", 2.0, 0.18, "A", tb, y),
            (f"SY{bit}G", "nmos", 0.5, 0.13, y, tb, "VSS"),
        ]
        if bit < 2:
            z = f"Z{bit}"
            devices += [
                (f"SZ{bit}N", "nmos", 2.0, 0.35, "A", tb, z),
                (f"SZ{bit}P", "pmos", 2.0, 0.18, "A", t, z),
                (f"SZ{bit}G", "nmos", 0.5, 0.13, z, t, "VSS"),
            ]
        if bit == 1:
            devices.append(("tap",))
    devices.append(("tap",))
    return devices


TRIM_CAPS = [(1.32, "Y0"), (1.145, "Z0"), (1.465, "Y1"), (1.145, "Z1"), (1.22, "Y2"), (1.22, "Y3"), (1.22, "Y3")]


def track_y(net):
    return TRACK_FIRST + TRACK_PITCH * TRACKS.index(net)


def trimbank():
    cell = gdstk.Cell("trimbank")
    spans = {}

    def riser(layer, x, y_from, net):
        y = track_y(net)
        half = 0.1 if layer == "Metal2" else 0.15
        box(cell, layer, x - half, min(y, y_from) - 0.1, x + half, max(y, y_from) + 0.1)
        via(cell, x, y, *sorted([layer, "Metal3"]))
        spans.setdefault(net, []).append(x)

    for slot, device in enumerate(trim_devices()):
        x0 = slot * SLOT
        if device[0] == "tap":
            place(cell, pcell("ptap1", w="0.78u", l="0.78u"), x0, 0.0)
            via(cell, x0 + 0.39, 0.39, "Metal1", "Metal2")
            riser("Metal2", x0 + 0.39, 0.39, "VSS")
            place(cell, pcell("ntap1", w="1u", l="0.78u"), x0 - 0.11, PMOS_ROW + 1.2)
            via(cell, x0 + 0.39, PMOS_ROW + 1.59, "Metal1", "Metal2")
            riser("Metal2", x0 + 0.39, PMOS_ROW + 1.59, "VDD")
            continue
        _, kind, width, length, drain, gate, source = device
        y0 = 0.0 if kind == "nmos" else PMOS_ROW
        place(cell, pcell(kind, w=f"{width}u", l=f"{length}u"), x0, y0)
        gate_x = x0 + 0.34 + length / 2
        strips = (x0 + 0.15, x0 + 0.34 + length + 0.21)

        # Source and drain: Via1 at the strip end nearest the channel
        via_y = y0 + width - 0.15 if kind == "nmos" else y0 + 0.15
        for x, net in zip(strips, (drain, source)):
            box(cell, "Metal1", x - 0.15, via_y - 0.15, x + 0.15, via_y + 0.15)
            place(cell, pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), x, via_y)
            riser("Metal2", x, via_y, net)

        # Gate: poly out past the far end of the device to a contact
        contact_y = y0 - 0.48 if kind == "nmos" else y0 + width + 0.48
        box(cell, "GatPoly", x0 + 0.34, contact_y, x0 + 0.34 + length, y0 + width / 2)
        box(cell, "GatPoly", gate_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
        box(cell, "Cont", gate_x - 0.08, contact_y - 0.08, gate_x + 0.08, contact_y + 0.08)
        box(cell, "Metal1", gate_x - 0.18, contact_y - 0.18, gate_x + 0.18, contact_y + 0.18)
        via(cell, gate_x, contact_y, "Metal1", "Metal4")
        riser("Metal4", gate_x, contact_y, gate)

    # One NWell over the PMOS row and its taps
    east = len(trim_devices()) * SLOT
    box(cell, "NWell", -0.6, PMOS_ROW - 0.31, east - 0.3, PMOS_ROW + 2.6)

    # Trim MIMs: bottom plates down to their tracks, top plates up to B
    mim_y = PMOS_ROW + 5.0
    bus_y = mim_y + 0.74 + 1.4
    first = east + 2.0
    for index, (size, net) in enumerate(TRIM_CAPS):
        x = first + 4.0 * index
        corner = round(size / 2 / 0.005) * 0.005
        place(cell, pcell("cmim", w=f"{size}u", l=f"{size}u"), x - corner, mim_y - corner)
        pad = max(1.64, size + 0.1) / 2
        box(cell, "TopMetal1", x - pad, mim_y - pad, x + pad, bus_y)
        box(cell, "Metal5", x - 0.3, track_y(net) - 0.3, x + 0.3, mim_y)
        via(cell, x, track_y(net), "Metal3", "Metal5")
        spans.setdefault(net, []).append(x)
    box(cell, "TopMetal1", first - 0.82, bus_y, first + 4.0 * (len(TRIM_CAPS) - 1) + 0.82, bus_y + 1.64)
    label(cell, "TopMetal1", "B", first, bus_y + 0.82)

    # Tracks, with the ports labelled at their west ends
    for net, xs in spans.items():
        y = track_y(net)
        box(cell, "Metal3", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        if net in ("A", "T0", "T1", "T2", "T3", "VDD", "VSS"):
            label(cell, "Metal3", net, min(xs), y)

    # VCMI has no connection inside, only its pin
    box(cell, "Metal3", -1.4, track_y("A") - 0.2, -1.0, track_y("A") + 0.2)
    label(cell, "Metal3", "VCMI", -1.2, track_y("A"))
    return cell


# OTA
#
# Every finger is an ng = 1 device in a slot of its own, or one of a pair of
# fingers of one device that overlap on their common drain strip. The main
# NMOS row faces the main PMOS row across a channel of Metal3 tracks. The
# channel holds two bands: the lower one for nets with a terminal in the NMOS
# row, the upper one for nets with a terminal in the PMOS row or on a MIM. A
# riser never leaves its own band, so the two rows' risers never meet, and a
# net with terminals on both sides has a track in each band and one vertical
# jumper between them where the channel is free.
#
# The first stage keeps out of that channel. The cascodes, the output sinks
# and the nulling resistors stand in the NMOS row, and the input pair, the
# common-mode pair and its tail source in an island row below it, facing them
# across a short channel that holds only XN and XP. The island's other nets
# leave on a bottom channel under it and climb on Metal5 to the main channel
# beside the island. Sizes are read from the schematic, so a size change
# needs no edit here.
NETLIST = "circuit/ota.spice"
GAP = 0.6
WELL_GAP = 3.0
TIE_PITCH = 8.0
OTA_FIRST = 1.5
OTA_PITCH = 0.9
FIRST_STAGE = ["XN", "XP"]
# XN and XP swing in opposite directions, so their mutual capacitance counts
# twice. Their tracks are 3.6 um apart, which the nulling resistors' length
# allows without moving the island row down.
FIRST_STAGE_PITCH = 1.8
# NMOS groups over the first-stage channel
ISLAND = ["cascodes", "output_sinks", "nulling"]
# Track order of each band, nearest its own row first: the output, nulling
# and input nets take the first tracks. Band m is the first-stage channel and
# band b the one under the island.
OTA_TRACKS = {
    "n": ["OUTN", "OUTP", "MZN", "MZP", "INP", "INN", "NC", "NB", "S3N", "S3P", "NBX", "VSS", "CMC", "CMG",
          "VCMI", "VCM", "SCP", "SCN", "SOP", "SON", "P2", "P1", "P2N", "TAIL", "CTAIL", "DP", "DN"],
    "p": ["OUTN", "OUTP", "MZN", "MZP", "INP", "INN", "NC", "NB", "VDD", "VSS", "VCMI", "CMC", "CMG",
          "TAIL", "IBIAS", "NR", "CTAIL", "P2N", "P1N", "VCM", "SCP", "SCN", "SOP", "SON", "DP", "DN"],
    "m": ["XN", "XP"],
    "b": ["INP", "TAIL", "INN", "VSS", "CTAIL", "VDD", "CMG", "VCMI", "IBIAS"],
}
# A first-stage, output or nulling net gets an empty track on each side
# wherever another net runs beside it.
OTA_QUIET = ["XN", "XP", "OUTN", "OUTP", "MZN", "MZP"]
# The outputs run side by side over much of the cell, so they keep three
# tracks between them.
OTA_APART_PAIR = ["OUTN", "OUTP"]
# The cascode sources carry the common mode, so they never run beside the
# bias lines of the sinks and cascodes, nor those beside each other.
OTA_APART = ["NB", "NC", "NBX", "S3N", "S3P"]
OTA_PAIRS = ["XN", "XP", "S3N", "S3P", "OUTN", "OUTP", "MZN", "MZP", "INP", "INN", "SOP", "SON", "SCP", "SCN", "DP", "DN"]
OTA_CAPS = ["XCCP", "XCCN", "XCMP", "XCMN", "XCSP", "XCSN", "XCDP", "XCDN"]
SPACE = 0.25
QUIET_SPACE = 1.5
# The switched-capacitor CMFB holds its charge on nodes that float for part
# of each clock cycle, and a phase line beside them moves that charge: a
# jumper on Metal4 0.4 um from a gate riser gave about 1 fF, which left the
# output common mode about 30 mV high. Their vertical wires and the phase
# lines' keep CLOCK_SPACE apart wherever a jumper is placed, and their tracks
# are never neighbours.
OTA_FLOATING = ["SOP", "SON", "SCP", "SCN", "CMC", "CMG"]
# Of those, the nets that carry the CMFB's charge from one phase to the next
OTA_HELD = ["SCP", "SCN", "CMC", "CMG"]
OTA_CLOCKS = ["P1", "P2", "P1N", "P2N"]
CLOCK_SPACE = 3.0
# The NMOS switches of the CMFB take P1, P2 and P2N from buses under the
# switch row, so that no gate riser of a phase line stands among the CMFB's
# wires or crosses their tracks. The dummy input switches' gate risers join
# the buses of P1 and P2 to the channel; P2N's bus rises to its upper-band
# track east of the CMFB's wires. P1 and P2 run below the dummy switches'
# gate contacts, and P2N under the substrate ties, where at 0.6 um under the
# CMFB resistor's lower contact it had taken 0.05 fF more onto CMC.
GATE_BUS = {"P1": -4.3, "P2": -5.0, "P2N": -6.3}
CLIMB_SPACE = 3.0
JUMPER_REACH = 20.0
# Source and drain strip width; a pair of fingers overlaps by one strip
STRIP = 0.3


def ota_devices():
    """Instances of the ota subcircuit: name -> (model, nodes, w, l, ng), sizes in um."""
    devices, inside = {}, False
    for line in open(NETLIST):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "ota":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return devices
        elif inside:
            if not words[0].upper().startswith("X"):
                raise ValueError(f"{NETLIST}: unexpected line in ota: {line.strip()}")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            w, l = (float(params[key].removesuffix("u")) for key in ("w", "l"))
            devices[words[0]] = (model, nodes, w, l, int(params.get("ng", 1)))
    raise ValueError(f"{NETLIST}: no complete subcircuit ota")


def finger(device):
    model, (drain, gate, source, bulk), w, l, ng = device
    return ("mos", model.split("_")[-1], round(w / ng, 3), l, drain, gate, source)


def matched(devices, names, rail, paired=False):
    """Fingers mirror-symmetric about the group's centre, with a dummy on the rail at each end.
    Paired, two fingers of a device share their drain where the half holds two."""
    queues = []
    for name in names:
        count = devices[name][4] // 2
        pairs = count // 2 if paired else 0
        queues.append([("mos2", name)] * pairs + [("mos", name)] * (count - 2 * pairs))
    half = []
    while any(queues):
        for queue in queues:
            if queue:
                half.append(queue.pop(0))
    order = half + [("mos", name) for name in names if devices[name][4] % 2] + half[::-1]
    slots = [(kind,) + finger(devices[name])[1:] for kind, name in order]
    dummy = finger(devices[names[0]])[:4] + (rail, rail, rail)
    return [dummy] + slots + [dummy]


def singles(devices, names):
    return [finger(devices[name]) for name in names for _ in range(devices[name][4])]


def resistor(devices, name):
    model, nodes, w, l, _ = devices[name]
    return ("res", *nodes[:2], w, l, model)


def ota_groups(devices):
    """The three rows west to east as (name, slots, NWell net or None, NMOS group to centre on)."""
    switches = {kind: [name for name, device in devices.items() if name.startswith("XSW")
                       and device[0] == f"sg13_lv_{kind}"] for kind in ("nmos", "pmos")}
    dummy_switches = [name for name in devices if name.startswith("XSD")]
    resistors = [name for name, device in devices.items() if device[0] in ("rhigh", "rppd")]
    nulling = [name for name in resistors if set(devices[name][1][:2]) & set(FIRST_STAGE)]
    nmos = [
        ("cascode_bias", singles(devices, ["XMBN", "XMBC"]), None, None),
        ("sinks", matched(devices, ["XM3", "XM4", "XMB2"], "VSS"), None, None),
        ("cascodes", matched(devices, ["XMC3", "XMC4"], "VSS", paired=True), None, None),
        ("output_sinks", matched(devices, ["XM6P", "XM6N"], "VSS"), None, None),
        ("nulling", [resistor(devices, name) for name in nulling], None, None),
        ("switches", singles(devices, dummy_switches + switches["nmos"])
         + [resistor(devices, name) for name in resistors if name not in nulling], None, None),
    ]
    pmos = [
        ("mirror", matched(devices, ["XMT", "XMB1", "XMB0", "XMB3"], "VDD"), "VDD", None),
        ("reference", matched(devices, ["XMR"], "NR"), "NR", None),
        ("output_sources", matched(devices, ["XM7P", "XM7N"], "VDD", paired=True), "VDD", "output_sinks"),
        ("switches", singles(devices, switches["pmos"]), "VDD", "switches"),
    ]
    island = [
        ("input_pair", matched(devices, ["XM1", "XM2"], "TAIL", paired=True), "TAIL", "cascodes"),
        ("common_mode", matched(devices, ["XM9", "XM10P", "XM10N"], "CTAIL"), "CTAIL", "output_sinks"),
        ("common_mode_tail", matched(devices, ["XMTC"], "VDD"), "VDD", None),
    ]
    return nmos, pmos, island


def layer_box(device, layer):
    boxes = [polygon.bounding_box() for polygon in device.polygons if (polygon.layer, polygon.datatype) == LAYER[layer]]
    return min(b[0][0] for b in boxes), max(b[1][0] for b in boxes)


def slot_width(slot, well):
    if slot[0] == "tap":
        return 1.0 if well else 0.78
    if slot[0] == "res":
        return 1.4
    shape, kind, w, l = slot[:4]
    width = layer_box(pcell(kind, w=f"{w:g}u", l=f"{l:g}u"), "Activ")[1]
    return 2 * width - STRIP if shape == "mos2" else width


def ota_tracks(spans):
    """Track number per (band, net), nearest the band's own row first. Nets
    whose spans are apart share a track, a differential pair never takes
    neighbouring tracks where their spans overlap, a net of OTA_QUIET has
    no neighbour at all there, no two nets of OTA_APART are neighbours, and
    no net of OTA_FLOATING is a neighbour of a phase line."""
    extent = {key: (min(xs) - 1.0, max(xs) + 1.0) for key, xs in spans.items()}
    partner = {}
    for index in range(0, len(OTA_PAIRS), 2):
        partner[OTA_PAIRS[index]], partner[OTA_PAIRS[index + 1]] = OTA_PAIRS[index + 1], OTA_PAIRS[index]
    overlap = lambda a, b: extent[a][0] < extent[b][1] and extent[b][0] < extent[a][1]
    index = {}
    for band in OTA_TRACKS:
        rank = {net: number for number, net in enumerate(OTA_TRACKS[band])}
        order = sorted((key for key in extent if key[0] == band), key=lambda key: (rank.get(key[1], len(rank)), key[1]))
        taken = []
        for key in order:
            pair = (band, partner.get(key[1]))
            for number in range(3 * len(order)):
                if number == len(taken):
                    taken.append([])
                if any(overlap(key, other) for other in taken[number]):
                    continue
                if pair in index and abs(index[pair] - number) <= (3 if key[1] in OTA_APART_PAIR else 1) \
                        and overlap(key, pair):
                    continue
                beside = [other for near in (number - 1, number + 1) if 0 <= near < len(taken) for other in taken[near]]
                if any(overlap(key, other) and (key[1] in OTA_QUIET or other[1] in OTA_QUIET) for other in beside):
                    continue
                if key[1] in OTA_APART and any(overlap(key, other) and other[1] in OTA_APART for other in beside):
                    continue
                if any(overlap(key, other) and {key[1], other[1]} & set(OTA_FLOATING) and {key[1], other[1]} & set(OTA_CLOCKS)
                       for other in beside):
                    continue
                taken[number].append(key)
                index[key] = number
                break
    return index


def ota():
    _, spans = draw_ota(None)
    cell, _ = draw_ota(ota_tracks(spans))
    return cell


def draw_ota(index):
    """The OTA with the given track numbers, or with every track on one line
    when index is None, which is enough to find the nets' spans."""
    cell = gdstk.Cell("ota")
    devices = ota_devices()
    nmos_groups, pmos_groups, island_groups = ota_groups(devices)
    counts = {band: 1 + max([number for (key, number) in (index or {}).items() if key[0] == band], default=0)
              for band in OTA_TRACKS}
    main_tracks = counts["n"] + counts["p"]

    # Heights: the main rows, then the first-stage channel under
    # the island's NMOS devices, the island row and the bottom channel
    island_slots = [slot for name, group, _, _ in nmos_groups if name in ISLAND for slot in group]
    main_slots = [slot for name, group, _, _ in nmos_groups if name not in ISLAND for slot in group]
    pmos_y = OTA_FIRST + OTA_PITCH * (main_tracks - 1) + OTA_FIRST
    nmos_depth = max([slot[2] + 0.7 for slot in main_slots if slot[0].startswith("mos")]
                     + [slot[4] + 1.0 for slot in main_slots if slot[0] == "res"])
    pmos_width = max(slot[2] for _, group, _, _ in pmos_groups for slot in group if slot[0].startswith("mos"))
    island_width = max(slot[2] for _, group, _, _ in island_groups for slot in group if slot[0].startswith("mos"))
    ntap_y = pmos_y + pmos_width + 1.2
    ptap_y = -nmos_depth - 1.0
    first_stage_y = -max(slot[2] + 0.68 for slot in island_slots if slot[0].startswith("mos")) - 0.8
    resistor_bottom = -max([slot[4] + 1.08 for slot in island_slots if slot[0] == "res"], default=0.0)
    island_top = min(first_stage_y - FIRST_STAGE_PITCH * (counts["m"] - 1) - 1.4, resistor_bottom - 1.6)
    bottom_y = island_top - island_width - 0.68 - 0.9

    def track(band, net):
        if index is None:
            return OTA_FIRST
        number = index[(band, net)]
        if band == "n":
            return OTA_FIRST + OTA_PITCH * number
        if band == "p":
            return OTA_FIRST + OTA_PITCH * (main_tracks - 1 - number)
        if band == "m":
            return first_stage_y - FIRST_STAGE_PITCH * number
        return bottom_y - OTA_PITCH * number

    spans, columns, upper_columns, drops, bus_risers = {}, {"Metal2": [], "Metal4": []}, [], {}, []

    # Every vertical wire is kept as a box with its via pads, so that a
    # jumper can be checked against it
    def column(layer, x, y0, y1, net):
        columns[layer].append((x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2, net))

    # A jumper of a quiet net keeps clear of every other vertical wire, on
    # any layer, by a wider margin where it can
    def free(layer, x, y0, y1, wide=False, net=None):
        x0, x1, y0, y1 = x - 0.2, x + 0.2, min(y0, y1) - 0.2, max(y0, y1) + 0.2
        near = [(b, SPACE) for b in columns[layer]]
        if wide:
            near += [(b, QUIET_SPACE) for boxes in columns.values() for b in boxes]
        apart = OTA_CLOCKS if net in OTA_FLOATING else OTA_FLOATING if net in OTA_CLOCKS else []
        # the via pads of the capacitors' Metal5 legs are not counted
        near += [(b, CLOCK_SPACE) for boxes in columns.values() for b in boxes if b[4] in apart and b[3] - b[1] > 0.5]
        return not any(x0 < b[2] + space and b[0] < x1 + space and y0 < b[3] + space and b[1] < y1 + space
                       for b, space in near)

    # A riser to a track just beside its start keeps the metal's minimum area
    def riser(layer, x, y_from, net, band):
        y = track(band, net)
        half = 0.1 if layer == "Metal2" else 0.15
        reach = max(0.0, 0.8 - abs(y - y_from))
        low, high = min(y, y_from) - 0.1, max(y, y_from) + 0.1
        if y_from > y:
            high += reach
        else:
            low -= reach
        box(cell, layer, x - half, low, x + half, high)
        via(cell, x, y, *sorted([layer, "Metal3"]))
        column(layer, x, y_from, y, net)
        spans.setdefault((band, net), []).append(x)

    def gate_contact(x0, x1, contact_y, poly_y, bottom):
        gate_x = (x0 + x1) / 2
        box(cell, "GatPoly", x0, contact_y, x1, poly_y)
        box(cell, "GatPoly", gate_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
        box(cell, "Cont", gate_x - 0.08, contact_y - 0.08, gate_x + 0.08, contact_y + 0.08)
        box(cell, "Metal1", gate_x - 0.18, contact_y - 0.18, gate_x + 0.18, contact_y + 0.18)
        if bottom:
            via(cell, gate_x, contact_y, "Metal1", bottom)
        return gate_x

    def strip_via(strip, via_y, layer):
        box(cell, "Metal1", strip - 0.15, via_y - 0.15, strip + 0.15, via_y + 0.15)
        via(cell, strip, via_y, "Metal1", layer)

    def draw_slot(slot, x, well, row, island, gate_riser, flip=False, shared=False):
        if slot[0] == "tap" and row == "p":
            place(cell, pcell("ntap1", w="1u", l="0.78u"), x, pmos_y)
            via(cell, x + 0.5, pmos_y + 0.39, "Metal1", "Metal2")
            riser("Metal2", x + 0.5, pmos_y + 0.39, well, "p")
            box(cell, "Metal1", x + 0.35, pmos_y + 0.39, x + 0.65, ntap_y + 0.39)
        elif slot[0] == "tap" and row == "i":
            place(cell, pcell("ntap1", w="1u", l="0.78u"), x, island_top - 0.78)
            via(cell, x + 0.5, island_top - 0.39, "Metal1", "Metal2")
            riser("Metal2", x + 0.5, island_top - 0.39, well, "b")
        elif slot[0] == "tap":
            place(cell, pcell("ptap1", w="0.78u", l="0.78u"), x, -0.78)
            via(cell, x + 0.39, -0.39, "Metal1", "Metal2")
            riser("Metal2", x + 0.39, -0.39, "VSS", "n")
            if not island:
                box(cell, "Metal1", x + 0.24, ptap_y, x + 0.54, -0.39)
        elif slot[0] == "res":
            _, first, second, w, l, model = slot
            bottom = -l - 0.6
            place(cell, pcell(model, w=f"{w:g}u", l=f"{l:g}u"), x, bottom)
            ends = [bottom - 0.28, bottom + l + 0.28]
            for y in ends:
                box(cell, "Metal1", x + 0.02, y - 0.2, x + 0.48, y + 0.2)
                via(cell, x + 0.25, y, "Metal1", "Metal2")
            if island:
                inner, outer = (first, second) if first in FIRST_STAGE else (second, first)
                riser("Metal2", x + 0.25, ends[0], inner, "m")
                riser("Metal2", x + 0.25, ends[1], outer, "n")
            else:
                box(cell, "Metal2", x + 0.15, ends[0] - 0.1, x + 1.3, ends[0] + 0.1)
                riser("Metal2", x + 1.2, ends[0], first, "n")
                riser("Metal2", x + 0.25, ends[1], second, "n")
        elif slot[0] == "mos2":
            # The west finger is flipped so that both drains fall on the
            # middle strip, which the east finger then leaves alone. Both
            # gates share the west finger's riser through a Metal1 bar.
            single = ("mos",) + slot[1:]
            shift = slot_width(single, well) - STRIP
            contacts = (draw_slot(single, x, well, row, island, gate_riser, flip=True)
                        + draw_slot(single, x + shift, well, row, island, False, shared=True))
            (west, contact_y), (east, _) = contacts
            box(cell, "Metal1", west - 0.18, contact_y - 0.18, east + 0.18, contact_y + 0.18)
            return contacts
        else:
            _, kind, w, l, drain, gate, source = slot
            device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u")
            _, width = layer_box(device, "Activ")
            gate_x0, gate_x1 = layer_box(device, "GatPoly")
            strips = ((x + 0.15, drain), (x + width - 0.15, source))
            if flip:
                strips = ((x + 0.15, source), (x + width - 0.15, drain))
            if shared:
                strips = strips[1:]
            if row == "i":
                # Island PMOS: XN and XP up on Metal4 from the top end, other
                # sources and drains down on Metal4 from the bottom end, and
                # the gate down on Metal2 from a contact below, which keeps
                # clear of the Metal4 stacks' pads on a 0.5 um finger. Every
                # riser from the NMOS row into the first-stage channel is on
                # Metal2, so the two sides never meet where they pass each
                # other's track.
                y0 = island_top - w
                place(cell, device, x, y0)
                for strip, net in strips:
                    if net in FIRST_STAGE:
                        strip_via(strip, island_top - 0.15, "Metal4")
                        riser("Metal4", strip, island_top - 0.15, net, "m")
                    else:
                        strip_via(strip, y0 + 0.15, "Metal4")
                        riser("Metal4", strip, y0 + 0.15, net, "b")
                contact_y = y0 - 0.48
                gate_x = gate_contact(x + gate_x0, x + gate_x1, contact_y, y0 + w / 2, gate_riser and "Metal2")
                if gate_riser:
                    riser("Metal2", gate_x, contact_y, gate, "b")
            elif kind == "nmos" and island and drain in FIRST_STAGE:
                # Cascode: drain down to the first-stage channel, source and
                # gate up to the lower band, the source on Metal4
                place(cell, device, x, -w)
                for strip, net in strips:
                    if net in FIRST_STAGE:
                        strip_via(strip, -w + 0.15, "Metal2")
                        riser("Metal2", strip, -w + 0.15, net, "m")
                    else:
                        strip_via(strip, -0.15, "Metal4")
                        riser("Metal4", strip, -0.15, net, "n")
                contact_y = 0.48
                gate_x = gate_contact(x + gate_x0, x + gate_x1, contact_y, -w / 2, gate_riser and "Metal2")
                if gate_riser:
                    riser("Metal2", gate_x, contact_y, gate, "n")
            else:
                y0 = -w if kind == "nmos" else pmos_y
                place(cell, device, x, y0)

                # Source and drain: Via1 at the strip end nearest the channel
                via_y = -0.15 if kind == "nmos" else pmos_y + 0.15
                for strip, net in strips:
                    strip_via(strip, via_y, "Metal2")
                    riser("Metal2", strip, via_y, net, "n" if kind == "nmos" else "p")

                # Gate: poly out past the far end to a contact
                contact_y = -w - 0.48 if kind == "nmos" else pmos_y + w + 0.48
                layer = "Metal2" if island and gate in FIRST_STAGE else "Metal4"
                on_bus = kind == "nmos" and gate in GATE_BUS
                if on_bus and {drain, source} & set(OTA_FLOATING):
                    gate_riser = False
                gate_x = gate_contact(x + gate_x0, x + gate_x1, contact_y, y0 + w / 2, gate_riser and layer)
                if on_bus:
                    drops.setdefault(gate, []).append((gate_x, contact_y, gate_riser))
                if gate_riser:
                    riser(layer, gate_x, contact_y, gate, "m" if island and gate in FIRST_STAGE else
                          "n" if kind == "nmos" else "p")
                    if kind == "pmos":
                        upper_columns.append(gate_x)
            return [(gate_x, contact_y)]

    # Rows: the NMOS row first, so that a PMOS group can be centred over or
    # under its NMOS partner
    placed, gaps, ends = {}, {"n": [], "p": []}, {}
    for row, groups in (("n", nmos_groups), ("p", pmos_groups), ("i", island_groups)):
        x, previous_well = 0.0, None
        for name, group, well, centre_on in groups:
            island = row == "i" or name in ISLAND
            group = [("tap",)] + group + [("tap",)]
            widths = [slot_width(slot, well) for slot in group]
            if well and previous_well:
                x += WELL_GAP
            if centre_on:
                west, east = placed[("n", centre_on)]
                x = max(x, round(((west + east) / 2 - (sum(widths) + GAP * (len(widths) - 1)) / 2) / 0.005) * 0.005)
            # Where every finger but the dummies shares one gate net, the
            # contacts are joined by a Metal1 bar and only the middle finger
            # rises to the track, so that the other risers do not cross the
            # tracks of their own row
            real = [number for number, slot in enumerate(group)
                    if slot[0] in ("mos", "mos2") and len(set(slot[4:])) > 1]
            joined = len(real) > 2 and len({group[number][5] for number in real}) == 1 \
                and len({group[number][2] for number in real}) == 1
            middle = real[len(real) // 2] if joined else None
            start, contacts = x, []
            for number, slot in enumerate(group):
                width = widths[number]
                contact = draw_slot(slot, x, well, row, island, not joined or number not in real or number == middle)
                if joined and number in real:
                    contacts += contact
                x += width + GAP
                if row in gaps and not island:
                    gaps[row].append(x - GAP / 2)
            end = x - GAP
            placed[(row, name)] = (start, end)
            if contacts:
                (west, contact_y), (east, _) = contacts[0], contacts[-1]
                box(cell, "Metal1", west - 0.18, contact_y - 0.18, east + 0.18, contact_y + 0.18)

            if well and row == "p":
                # Each main NWell tied along its far edge as well
                count = max(2, int((end - start) / TIE_PITCH) + 1)
                for number in range(count):
                    tap_x = round((start + (end - start - 1.0) * number / (count - 1)) / 0.005) * 0.005
                    place(cell, pcell("ntap1", w="1u", l="0.78u"), tap_x, ntap_y)
                box(cell, "Metal1", start, ntap_y + 0.09, end, ntap_y + 0.69)
                low, high, finger_low, finger_high = pmos_y, ntap_y + 0.78, pmos_y, pmos_y + pmos_width
            elif well:
                low, high = island_top - island_width - 0.9, island_top
                finger_low, finger_high = island_top - island_width, island_top
            if well:
                box(cell, "NWell", start - 0.31, low - 0.31, end + 0.31, high + 0.31)

                # The deck grows nBuLay inside every NWell and joins it to each
                # ntap's own, which left notches under 1 um (NBL.a). One box over
                # the whole well avoids them. The PCells' pSD gaps between fingers
                # are under 0.31 um (pSD.b), so one pSD box covers the fingers too.
                box(cell, "nBuLay", start - 0.24, low - 0.24, end + 0.24, high + 0.24)
                box(cell, "pSD", start + 1.0 + GAP - 0.18, finger_low - 0.3, end - 1.0 - GAP + 0.18, finger_high + 0.3)
                previous_well = well
        ends[row] = x - GAP
    east = max(ends.values())

    # Gate buses: each gate contact drops on Metal1 to its bus on Metal2
    for net, points in drops.items():
        bus_y = GATE_BUS[net]
        xs = [point[0] for point in points]
        box(cell, "Metal2", min(xs) - 0.2, bus_y - 0.15, max(xs) + 0.2, bus_y + 0.15)
        for drop_x, contact_y, _ in points:
            box(cell, "Metal1", drop_x - 0.15, bus_y, drop_x + 0.15, contact_y)
            via(cell, drop_x, bus_y, "Metal1", "Metal2")
        if any(rose for _, _, rose in points):
            continue
        # No gate of this line rises from the row: the bus runs east to the
        # first place clear of the CMFB's wires and of every Metal4 riser
        floating = [(b[0] + b[2]) / 2 for boxes in columns.values() for b in boxes if b[4] in OTA_FLOATING]
        metal4 = [(b[0] + b[2]) / 2 for b in columns["Metal4"]]
        rise_x = max(xs)
        while any(abs(rise_x - other) < CLOCK_SPACE + 0.4 for other in floating) \
                or any(abs(rise_x - other) < 0.7 for other in metal4):
            rise_x = round(rise_x + 0.05, 3)
        box(cell, "Metal2", max(xs), bus_y - 0.15, rise_x + 0.2, bus_y + 0.15)
        via(cell, rise_x, bus_y, "Metal2", "Metal4")
        riser("Metal4", rise_x, bus_y, net, "p")
        bus_risers.append(rise_x)
    island_west = min(start for (row, name), (start, _) in placed.items() if row == "i" or name in ISLAND)
    island_east = max(end for (row, name), (_, end) in placed.items() if row == "i" or name in ISLAND)

    # Substrate ties along the south edge of the main NMOS row, apart from
    # the island
    outside = [(0.0, island_west - 1.5), (island_east + 1.5, east)]
    for west, east_end in outside:
        if east_end - west < 0.78:
            continue
        for number in range(int((east_end - west - 0.78) / TIE_PITCH) + 1):
            place(cell, pcell("ptap1", w="0.78u", l="0.78u"), west + number * TIE_PITCH, ptap_y - 0.39)
        box(cell, "Metal1", west, ptap_y - 0.3, east_end, ptap_y + 0.3)

    # Capacitors in a tier above the PMOS row, from the output sources east,
    # the Miller capacitors first. Each plate drops on a Metal5 leg to its
    # upper-band track at a gap between two PMOS slots, where the channel
    # holds no Metal4 riser. Every top plate leaves south on TopMetal1 to a
    # TopVia1 below its own bottom plate.
    tier_y = ntap_y + 4.0
    cursor = placed[("p", "output_sources")][0]
    free_gaps = [gap for gap in gaps["p"] if gap >= cursor] + [ends["p"] + 1.0 + 1.5 * number for number in range(200)]
    legs = []
    for name in OTA_CAPS:
        _, (top, bottom), w, l, _ = devices[name]
        bottom_leg = next(gap for gap in free_gaps if gap >= cursor)
        centre = next(gap for gap in free_gaps if gap >= bottom_leg + w / 2 + 2.0)
        x0 = round((centre - w / 2) / 0.005) * 0.005
        place(cell, pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, tier_y)
        box(cell, "Metal5", bottom_leg - 0.3, tier_y - 0.6, x0, tier_y + 0.6)
        land_y = tier_y - 2.4
        box(cell, "TopMetal1", centre - 0.82, land_y - 0.82, centre + 0.82, tier_y + l / 2)
        via(cell, centre, land_y, "Metal5", "TopMetal1")
        legs += [(bottom_leg, tier_y - 0.6, bottom), (centre, land_y, top)]
        cursor = x0 + w + 0.6 + 1.5
    for leg_x, leg_y, net in legs:
        y = track("p", net)
        box(cell, "Metal5", leg_x - 0.3, y - 0.3, leg_x + 0.3, leg_y)
        via(cell, leg_x, y, "Metal3", "Metal5")
        column("Metal4", leg_x, y, y, net)
        spans.setdefault(("p", net), []).append(leg_x)

    # Bottom-channel nets climb on Metal5 to a main track at a gap between
    # NMOS slots outside the island, or east of the rows, as near as possible
    # to the net's main terminals, if it has any. A climb to the upper band keeps clear of the PMOS gate risers
    # and the MIM legs there.
    climbs = list(bus_risers)
    rank = {net: number for number, net in enumerate(OTA_TRACKS["b"])}
    for net in sorted({net for band, net in spans if band == "b"}, key=lambda net: (rank.get(net, len(rank)), net)):
        options = []
        for band in ("n", "p"):
            if (band, net) not in spans:
                continue
            west, east_end = min(spans[(band, net)]), max(spans[(band, net)])
            for gap in gaps["n"] + [east + 1.0 + CLIMB_SPACE * number for number in range(20)]:
                if island_west - 1.0 < gap < island_east + 1.0 or any(abs(gap - other) < CLIMB_SPACE for other in climbs):
                    continue
                if band == "p" and any(abs(gap - other) < 0.8 for other in upper_columns + [leg[0] for leg in legs]):
                    continue
                options.append((max(west - gap, gap - east_end, 0.0), gap, band))
        if not options:
            continue
        _, climb_x, band = min(options)
        climbs.append(climb_x)
        y0, y1 = track("b", net), track(band, net)
        box(cell, "Metal5", climb_x - 0.2, y0 - 0.2, climb_x + 0.2, y1 + 0.2)
        for y in (y0, y1):
            via(cell, climb_x, y, "Metal3", "Metal5")
        column("Metal4", climb_x, y1, y1, net)
        spans[("b", net)].append(climb_x)
        spans[(band, net)].append(climb_x)

    # Jumpers between the two main tracks of a net, at the free column
    # nearest the middle of both spans. Where the spans do not meet, both
    # tracks cover the space between them. Where no column in the common
    # span is free, a track may run on to one outside it if it meets no other
    # net on its line.
    def reaches(band, net, x):
        xs = spans[(band, net)]
        west, east_end = min(min(xs), x) - 1.0, max(max(xs), x) + 1.0
        return not any(key[0] == band and key[1] != net and number == index[(band, net)]
                       and west < max(spans[key]) + 1.0 and min(spans[key]) - 1.0 < east_end
                       for key, number in index.items())

    # The jumper of a charge-holding CMFB net is planned as near the middle of
    # its lower-band terminals as the phase lines' risers allow, and both of
    # its tracks are reserved out to it before the tracks are packed. Jumpers
    # placed anywhere clear of the phase lines went west of the switches, and
    # the tracks that ran out to them crossed up to eight gate risers of P1
    # and P2, each about 0.05 fF.
    # The plan looks at the phase lines' columns only, whose places do not
    # depend on the track numbers, so that both passes plan alike; the jumper
    # itself is then placed as any other, and the reservation is dropped.
    clock_xs = [(b[0] + b[2]) / 2 for boxes in columns.values() for b in boxes if b[4] in OTA_CLOCKS]
    planned = {}
    for net in OTA_HELD:
        if ("n", net) not in spans or ("p", net) not in spans:
            continue
        west, east_end = min(spans[("n", net)]), max(spans[("n", net)])
        places = sorted((abs(x - (west + east_end) / 2), x) for x in
                        (round(west - 20.0 + 0.05 * step, 3) for step in range(int((east_end - west + 40.0) / 0.05))))
        planned[net] = next(x for _, x in places if all(abs(x - other) >= CLOCK_SPACE + 0.4 for other in clock_xs)
                            and all(abs(x - other) >= 0.65 for other in planned.values()))
        x = planned[net]
        spans[("n", net)].append(x)
        spans[("p", net)].append(x)

    shared = sorted({net for band, net in spans if band == "n"} & {net for band, net in spans if band == "p"},
                    key=lambda net: (net not in planned, net))
    for net in shared:
        lower, upper = spans[("n", net)], spans[("p", net)]
        if max(lower) < min(upper) or max(upper) < min(lower):
            west, east_end = sorted([max(lower), min(upper)] if max(lower) < min(upper) else [max(upper), min(lower)])
            for xs in (lower, upper):
                xs += [west, east_end]
        if index is None:
            continue
        west, east_end = max(min(lower), min(upper)), min(max(lower), max(upper))
        middle = (west + east_end) / 2
        y0, y1 = track("n", net), track("p", net)
        start, stop = min(lower + upper) - JUMPER_REACH, max(lower + upper) + JUMPER_REACH
        columns_x = [round((start + 0.05 * step) / 0.005) * 0.005 for step in range(int((stop - start) / 0.05) + 1)]
        # A phase line's or a floating net's jumper goes where its two tracks
        # cross the fewest vertical wires of the other group
        apart = OTA_CLOCKS if net in OTA_FLOATING else OTA_FLOATING if net in OTA_CLOCKS else []
        others = [((b[0] + b[2]) / 2, b[1], b[3]) for boxes in columns.values() for b in boxes if b[4] in apart]

        def crossings(x):
            return sum(1 for y, xs in ((y0, lower), (y1, upper)) for other_x, low, high in others
                       if min(xs + [x]) - 0.3 < other_x < max(xs + [x]) + 0.3 and low < y < high)
        options = sorted((crossings(x), not west <= x <= east_end, abs(x - middle), x) for x in columns_x)
        choices = ((wide, layer, x) for wide in sorted({net in OTA_QUIET, False}, reverse=True)
                   for _, outside, _, x in options if not outside or (reaches("n", net, x) and reaches("p", net, x))
                   for layer in ("Metal4", "Metal2"))
        wide, layer, x = next((choice for choice in choices if free(choice[1], choice[2], y0, y1, choice[0], net)),
                              (None, None, None))
        if layer is None:
            raise ValueError(f"ota: no free column for the {net} jumper")
        half = 0.1 if layer == "Metal2" else 0.15
        box(cell, layer, x - half, y0 - 0.1, x + half, y1 + 0.1)
        for y in (y0, y1):
            via(cell, x, y, *sorted([layer, "Metal3"]))
        column(layer, x, y0, y1, net)
        lower.append(x)
        upper.append(x)
        if net in planned:
            lower.remove(planned[net])
            upper.remove(planned[net])

    # Tracks, every port labelled at the west end of one of its tracks
    ports = next(line.split()[2:] for line in open(NETLIST) if line.lower().startswith(".subckt ota"))
    labelled = set()
    for (band, net), xs in sorted(spans.items()):
        y = track(band, net)
        box(cell, "Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        if net in ports and net not in labelled:
            label(cell, "Metal3", net, min(xs), y)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        raise ValueError(f"ota ports with no connection: {sorted(missing)}")
    return cell, spans


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell.flatten()
    library.add(cell)
    library.write_gds(os.path.join(OUT, f"{cell.name}.gds"))


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    write(caparray())
    write(trimbank())
    write(ota())
