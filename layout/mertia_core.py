# MERTIA core layout
import os
import sys

import pya

OUT = "build/layout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

PITCH = 0.7
TRACK = 0.3
WIRE = 0.24
GAP = 0.8
WELL_GAP = 1.4
MOS = ("nmos", "pmos")
IN_WELL = ("pmos", "ntap1")


class Device:
    def __init__(self, kind, params, nets):
        self.kind = kind
        self.params = params
        self.nets = nets
        self.ends = []


def nmos(w, l, d, g, s, ng=1):
    return Device("nmos", {"w": w, "l": l, "ng": str(ng)}, {"d": d, "g": g, "s": s})


def pmos(w, l, d, g, s, ng=1):
    return Device("pmos", {"w": w, "l": l, "ng": str(ng)}, {"d": d, "g": g, "s": s})


def ptap(net, height=1.0):
    return Device("ptap1", {"w": "1u", "l": "%gu" % height}, {"t": net})


def ntap(net, height=1.0):
    return Device("ntap1", {"w": "1u", "l": "%gu" % height}, {"t": net})


def rppd(w, l, b, a, z):
    return Device("rppd", {"w": w, "l": l, "b": str(b)}, {"a": a, "z": z})


def cmim(w, l, top, bottom):
    return Device("cmim", {"w": w, "l": l}, {"top": top, "bottom": bottom})


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(shape)

    def via(self, layer, x, y, metals):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal, (ex, ey) in metals.items():
            self.box(metal, x - 0.095 - ex, y - 0.095 - ey, x + 0.095 + ex, y + 0.095 + ey)

    def via1(self, x, y):
        self.via("Via1", x, y, {"Metal1": (0.015, 0.05), "Metal2": (0.025, 0.05)})

    def via2(self, x, y):
        self.via("Via2", x, y, {"Metal2": (0.025, 0.05), "Metal3": (0.05, 0.055)})

    def pin(self, net, layer, x, y, half_width, half_height):
        # A pin shape on the metal with the port's name on its pin and text layers
        self.box(layer + ".pin", x - half_width, y - half_height, x + half_width, y + half_height)
        for purpose in (".text", ".pin"):
            self.cell.shapes(self.index[layer + purpose]).insert(pya.DText(net, pya.DTrans(x, y)))

    def via3(self, x, y):
        self.via("Via3", x, y, {"Metal3": (0.05, 0.055), "Metal4": (0.055, 0.055)})

    def stack(self, x1, y1, x2, y2):
        # Fill a rectangle from Metal2 up to Metal5 with via arrays
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.box(metal, x1, y1, x2, y2)
        for via in ("Via2", "Via3", "Via4"):
            x = x1 + 0.2
            while x + 0.19 <= x2 - 0.2:
                y = y1 + 0.2
                while y + 0.19 <= y2 - 0.2:
                    self.box(via, x, y, x + 0.19, y + 0.19)
                    y += 0.45
                x += 0.45


def boxes(layout, cell, layer, dx, dy):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).moved(dx, dy) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def place(canvas, device, x0, y0):
    """Place a PCell with its left edge at x0 and its Activ or plate bottom at y0."""
    layout = canvas.layout
    pcell = layout.create_cell(device.kind, "SG13_dev", device.params)
    if pcell is None or pcell.bbox().empty():
        raise RuntimeError("PCell %s %s drew nothing" % (device.kind, device.params))
    bbox = pcell.bbox().to_dtype(layout.dbu)
    active = boxes(layout, pcell, "Activ", 0, 0)
    base = active[0].bottom if active else 0.0
    if device.kind == "cmim":
        base = bbox.bottom + 0.6
    dx, dy = x0 - bbox.left, y0 - base
    canvas.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(dx, dy)))
    device.bbox = bbox.moved(dx, dy)
    device.wells = boxes(layout, pcell, "NWell", dx, dy)
    metal = boxes(layout, pcell, "Metal1", dx, dy)

    if device.kind in MOS:
        # Reach each source and drain strip from below
        for number, strip in enumerate(sorted(metal, key=lambda box: box.left)):
            net = device.nets["s" if number % 2 == 0 else "d"]
            x, y = strip.center().x, strip.bottom + 0.145
            canvas.box("Metal1", x - 0.11, strip.bottom - 0.15, x + 0.11, strip.bottom + 0.29)
            canvas.via1(x, y)
            device.ends.append(("down", net, x, y))

        # Join the gate fingers with a poly bar, contacted in the middle
        gates = boxes(layout, pcell, "GatPoly", dx, dy)
        top = max(gate.top for gate in gates)
        left = min(gate.left for gate in gates)
        right = max(gate.right for gate in gates)
        middle = round((left + right) / 2, 3)
        # Keep the gate via clear of the source and drain vias of a narrow device
        y = max(top + 0.25, max(strip.bottom for strip in metal) + 0.7)
        canvas.box("GatPoly", min(left, middle - 0.17), top - 0.01, max(right, middle + 0.17), y + 0.25)
        canvas.box("Cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
        canvas.box("Metal1", middle - 0.16, y - 0.16, middle + 0.16, y + 0.16)
        canvas.via1(middle, y)
        device.ends.append(("up", device.nets["g"], middle, y))
        device.top = y + 0.25
    elif device.kind in ("ptap1", "ntap1"):
        centre = metal[0].center()
        canvas.via1(centre.x, centre.y)
        device.ends.append(("down", device.nets["t"], centre.x, centre.y))
        device.top = device.bbox.top
    elif device.kind == "rppd":
        for net, pad in zip((device.nets["a"], device.nets["z"]), (metal[0], metal[-1])):
            centre = pad.center()
            canvas.via1(centre.x, centre.y)
            device.ends.append(("down", net, centre.x, centre.y))
        device.top = device.bbox.top
    elif device.kind == "cmim":
        plate = device.bbox
        # Take the bottom plate down through a Metal5 tab under its left side
        x = plate.left + 1.0
        canvas.box("Metal5", x, plate.bottom - 2.2, x + 2.0, plate.bottom + 0.3)
        canvas.stack(x, plate.bottom - 2.2, x + 2.0, plate.bottom - 0.6)
        device.ends.append(("down", device.nets["bottom"], x + 1.0, plate.bottom - 1.4))

        # Take the top plate down through a TopMetal1 strap to a Metal5 island
        x = plate.right - 4.0
        canvas.box("TopMetal1", x, plate.bottom + 3.0, x + 3.0, plate.bottom - 6.0)
        canvas.box("Metal5", x, plate.bottom - 6.0, x + 3.0, plate.bottom - 2.8)
        for xv in (x + 0.6, x + 1.98):
            canvas.box("TopVia1", xv, plate.bottom - 3.9, xv + 0.42, plate.bottom - 3.48)
        canvas.stack(x, plate.bottom - 6.0, x + 3.0, plate.bottom - 4.4)
        device.ends.append(("down", device.nets["top"], x + 1.5, plate.bottom - 5.2))
        device.top = plate.top
    return device.bbox.right


def draw(layout, name, ports, rows):
    """Draw one leaf: rows of devices, each between a channel below and one above."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pieces = {}
    floor = 0.0
    width = 0.0

    for row in rows:
        # Count the channel below the row before placing it
        below = {net for d in row for key, net in d.nets.items() if key != "g"}
        below |= {{"nmos": "VSS", "pmos": "VDDA"}[d.kind] for d in row if d.kind in MOS}
        below = sorted(below)
        above = sorted({d.nets["g"] for d in row if d.kind in MOS})
        drop = 6.5 if any(d.kind == "cmim" for d in row) else 1.0
        base = floor + len(below) * PITCH + drop + 0.5

        # Place the devices from left to right, with a tap within 15 um of every transistor
        height = max([float(d.params["w"].rstrip("u")) / int(d.params["ng"])
                      for d in row if d.kind in MOS] + [1.0])
        taps = {"nmos": (ptap, "VSS"), "pmos": (ntap, "VDDA")}
        last = {"nmos": -1e9, "pmos": -1e9}
        placed = []
        x = 0.0
        previous = None
        for device in row:
            sequence = [device]
            if device.kind in MOS:
                maker, net = taps[device.kind]
                sequence.append(maker(net, height))
            for item in sequence:
                if item is not device and x - last[device.kind] <= 15.0:
                    continue
                well = item.kind in IN_WELL
                if previous is not None:
                    x += WELL_GAP if well != previous else GAP
                x = place(canvas, item, x, base)
                if item.kind.endswith("tap1"):
                    last["nmos" if item.kind == "ptap1" else "pmos"] = x
                placed.append(item)
                previous = well

        # Draw one well over each run of PMOS and their taps, at least 4 um tall
        run = []
        for item in placed + [None]:
            if item is not None and item.kind in IN_WELL:
                run += item.wells
            elif run:
                bottom = min(b.bottom for b in run)
                canvas.box("NWell", min(b.left for b in run), bottom,
                           max(b.right for b in run), max(max(b.top for b in run), bottom + 4.0))
                run = []
        row = placed
        width = max(width, x)
        top = max(device.top for device in row)

        # Drop every terminal to its net's track
        level = {}
        for number, net in enumerate(below):
            level[("down", net)] = base - drop - 0.5 - number * PITCH
        for number, net in enumerate(above):
            level[("up", net)] = top + 1.0 + number * PITCH
        for device in row:
            for side, net, x, y in device.ends:
                track = level[(side, net)]
                end = y + 0.145 if side == "down" else y - 0.145
                canvas.box("Metal2", x - WIRE / 2, track - 0.145, x + WIRE / 2, end)
                canvas.via2(x, track)
                pieces.setdefault(net, []).append((track, x))
        floor = top + 1.0 + len(above) * PITCH

    # Join each net's track pieces, and its tracks through a spine at the right
    # Record each net's Metal3 tracks and spine, where the parent's wires land
    cell.nets = {}
    spine = width + 1.5
    for net in sorted(pieces):
        tracks = sorted({track for track, _ in pieces[net]})
        cell.nets[net] = {"tracks": [], "spine": spine if len(tracks) > 1 else None}
        for track in tracks:
            xs = [x for level, x in pieces[net] if level == track]
            right = spine + 0.2 if len(tracks) > 1 else max(xs) + 0.2
            right = max(right, min(xs) + 0.4)
            canvas.box("Metal3", min(xs) - 0.2, track - TRACK / 2, right, track + TRACK / 2)
            cell.nets[net]["tracks"].append((track, min(xs) - 0.2, right))
        if len(tracks) > 1:
            canvas.box("Metal2", spine - WIRE / 2, tracks[0] - 0.145, spine + WIRE / 2, tracks[-1] + 0.145)
            for track in tracks:
                canvas.via2(spine, track)
            spine += PITCH

    # Label every port on its lowest track
    # Give a port that no device uses a stub of its own below the lowest channel
    bottom = min(track for net in pieces for track, _ in pieces[net])
    for net in ports:
        if net not in pieces:
            bottom -= 2 * PITCH
            canvas.box("Metal3", 0.0, bottom - TRACK / 2, 1.0, bottom + TRACK / 2)
            pieces[net] = [(bottom, 0.5)]
            cell.nets[net] = {"tracks": [(bottom, 0.0, 1.0)], "spine": None}
        track, x = min(pieces[net])
        canvas.pin(net, "Metal3", x, track, 0.15, TRACK / 2)

    cell.flatten(True)
    return cell


def chopper():
    ports = "INP INN VGP VGN PH1 PH1B PH2 PH2B VDDA VSS".split()
    row = [
        nmos("0.6u", "0.5u", "VGP", "PH1", "INP"),
        nmos("0.6u", "0.5u", "VGN", "PH1", "INN"),
        nmos("0.6u", "0.5u", "VGN", "PH2", "INP"),
        nmos("0.6u", "0.5u", "VGP", "PH2", "INN"),
        pmos("0.6u", "0.5u", "VGP", "PH1B", "INP"),
        pmos("0.6u", "0.5u", "VGN", "PH1B", "INN"),
        pmos("0.6u", "0.5u", "VGN", "PH2B", "INP"),
        pmos("0.6u", "0.5u", "VGP", "PH2B", "INN"),
    ]
    return ports, [row]


def amplifier():
    ports = "VGP VGN OTAP OTAN CMC VCM VBN VBP PD VDDA VSS".split()
    side = {"P": ("STAGEP", "VGP"), "N": ("STAGEN", "VGN")}

    def pair(half):
        return nmos("16u", "1u", side[half][0], side[half][1], "TAIL")

    def dummy():
        return nmos("16u", "1u", "VSS", "VSS", "VSS")

    # Input pair in one line, common centroid between dummies
    analog = [dummy()] + [pair(half) for half in "PNNPPNNP"] + [dummy()]

    # Tail, second-stage sinks and their power-down breaks
    analog += [
        nmos("12u", "2u", "TAILD", "VBN", "VSS", ng=6),
        nmos("1u", "0.13u", "TAIL", "PDB", "TAILD"),
        nmos("20u", "2u", "SINKP", "VBN", "VSS", ng=10),
        nmos("2u", "0.13u", "STACKP", "PDB", "SINKP"),
        nmos("2u", "0.13u", "OTAP", "PDB", "STACKP"),
        nmos("2u", "0.13u", "OTAN", "PDB", "STACKN"),
        nmos("2u", "0.13u", "STACKN", "PDB", "SINKN"),
        nmos("20u", "2u", "SINKN", "VBN", "VSS", ng=10),
    ]

    # Input common-mode transconductor, sense and reference halves interleaved
    small = [
        nmos("4u", "1u", "CMI", "VGP", "ISRC"),
        nmos("4u", "1u", "IREFD", "VCM", "IREF"),
        nmos("4u", "1u", "IREFD", "VCM", "IREF"),
        nmos("4u", "1u", "CMI", "VGN", "ISRC"),
        nmos("2u", "2u", "IKS", "VBN", "VSS"),
        nmos("0.5u", "0.13u", "ISRC", "PDB", "IKS"),
        nmos("0.5u", "0.13u", "IREF", "PDB", "IKR"),
        nmos("2u", "2u", "IKR", "VBN", "VSS"),
        rppd("0.5u", "24u", 7, "ISRC", "IREF"),

        # Power-down inverter, start-up detector and hold gate
        nmos("0.15u", "0.13u", "PDB", "PD", "VSS"),
        nmos("0.5u", "0.3u", "LOW", "VGP", "VSS"),
        nmos("0.5u", "0.3u", "LOW", "VGN", "VSS"),
        nmos("0.15u", "0.13u", "HOLDB", "PD", "VSS"),
        nmos("0.15u", "0.13u", "HOLDB", "LOW", "VSS"),
        pmos("0.15u", "0.5u", "PDB", "PD", "VDDA"),
        pmos("0.15u", "10u", "DETM", "VGP", "VDDA"),
        pmos("0.15u", "10u", "LOW", "VGN", "DETM"),
        pmos("0.15u", "0.13u", "HOLDM", "PD", "VDDA"),
        pmos("0.15u", "0.13u", "HOLDB", "LOW", "HOLDM"),
        pmos("0.3u", "0.13u", "VGP", "HOLDB", "VDDA"),
        pmos("0.3u", "0.13u", "VGN", "HOLDB", "VDDA"),
        pmos("0.5u", "0.13u", "OTAP", "PDB", "VDDA"),
        pmos("0.5u", "0.13u", "OTAN", "PDB", "VDDA"),
        pmos("0.3u", "0.13u", "CMI", "PDB", "VDDA"),
    ]

    # First-stage loads matched about the middle, then the second stage
    loads = {"P": ("STAGEP", "CMC"), "N": ("STAGEN", "CMC"), "p": ("STAGEP", "CMI"),
             "n": ("STAGEN", "CMI"), "c": ("CMI", "CMI"), "r": ("IREFD", "IREFD")}
    upper = []
    upper += [pmos("4u", "2u", loads[key][0], loads[key][1], "VDDA") for key in "cPNpnNPr"]
    upper += [
        pmos("12u", "0.5u", "OTAP", "STAGEP", "VDDA"),
        pmos("12u", "0.5u", "OTAN", "STAGEN", "VDDA"),
        rppd("0.5u", "15u", 1, "MIDP", "OTAP"),
        rppd("0.5u", "15u", 1, "MIDN", "OTAN"),
        cmim("32u", "32u", "STAGEP", "MIDP"),
        cmim("32u", "32u", "STAGEN", "MIDN"),
    ]
    return ports, [analog, small, upper]


def cmfb():
    ports = "OTAP OTAN VCM CMC VBN VBP PD VDDA VSS".split()
    half = {"S": ("CMC", "SENSE", "SRCS"), "R": ("REFD", "VCM", "SRCR")}

    # Sense and reference devices in two units each, common centroid
    lower = []
    lower += [nmos("4u", "1u", *half[key]) for key in "SRRS"]
    lower += [
        nmos("4u", "2u", "KS", "VBN", "VSS", ng=2),
        nmos("0.5u", "0.13u", "SRCS", "PDB", "KS"),
        nmos("0.5u", "0.13u", "SRCR", "PDB", "KR"),
        nmos("4u", "2u", "KR", "VBN", "VSS", ng=2),
        nmos("0.15u", "0.13u", "PDB", "PD", "VSS"),
        rppd("0.5u", "24u", 7, "SRCS", "SRCR"),
    ]

    # Control and reference diodes in two units each, common centroid
    diode = {"C": "CMC", "R": "REFD"}
    upper = []
    upper += [pmos("4u", "2u", diode[key], diode[key], "VDDA") for key in "CRRC"]
    upper += [
        pmos("0.15u", "0.5u", "PDB", "PD", "VDDA"),
        pmos("0.3u", "0.13u", "CMC", "PDB", "VDDA"),
        rppd("0.5u", "60u", 31, "OTAP", "SENSE"),
        rppd("0.5u", "60u", 31, "OTAN", "SENSE"),
        cmim("12u", "12u", "OTAP", "SENSE"),
        cmim("12u", "12u", "OTAN", "SENSE"),
    ]
    return ports, [lower, upper]


CELLS = {"mertia_chopper": chopper, "mertia_ota_amp": amplifier, "mertia_ota_cmfb": cmfb}


# Core floorplan: the amplifier at the left, the CMFB at its right with their tops aligned,
# and the chopper in the room that the shorter CMFB leaves below it. A channel under the
# leaves carries one Metal3 track for each net that joins two leaves, above a VDDA and a
# VSS strap. Metal4 verticals drop from each leaf's net to its track or strap.
LEAF_GAP = 3.0          # amplifier to CMFB, clear of every well and diffusion rule
CHOPPER_X = 34.0        # chopper's left edge under the CMFB, clear of the CMFB's verticals
CHANNEL_GAP = 1.0       # leaves' lowest tracks to the channel's first track
STRAP = 2.0             # VDDA and VSS straps, far wider than the core's 50 uA needs
SPACING = 0.6           # least distance between the centres of two Metal4 verticals
# Channel tracks from the top: the virtual grounds first, beside each other and the outputs,
# and the bias nets far below them, because a bias track beside VGP let the chopping edges
# kick VBN (design notes, Core layout)
CHANNEL = ["VGP", "VGN", "OTAP", "OTAN", "CMC", "VCM", "VBN", "VBP", "PD"]
SUPPLIES = ["VDDA", "VSS"]
LEAVES = ("mertia_ota_amp", "mertia_ota_cmfb", "mertia_chopper")


def core(leaves, picture):
    """Draw mertia_core: the three leaves placed as drawn, wired, and every port on a pin."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mertia_core")
    canvas = Canvas(layout, top)
    ports = "INP INN VGP VGN OTAP OTAN VCM VBN VBP PH1 PH1B PH2 PH2B PD VDDA VSS".split()

    # The channel from the bottom edge up: VSS strap, VDDA strap, then the signal tracks
    vss = STRAP / 2
    vdda = vss + STRAP + 0.4
    level = {"VSS": vss, "VDDA": vdda}
    y = vdda + STRAP / 2 + 0.4 + TRACK / 2
    for net in reversed(CHANNEL):
        level[net] = y
        y += PITCH
    floor = y - PITCH + TRACK / 2 + CHANNEL_GAP

    # Place the leaves from their own GDS, so the core holds them as drawn
    for name in LEAVES:
        layout.read(os.path.join(OUT, name + ".gds"))
    amp, fb, chop = (leaves[name]["bbox"] for name in LEAVES)
    shift = {"mertia_ota_amp": (-amp.left, floor - amp.bottom)}
    left = amp.width() + LEAF_GAP
    shift["mertia_ota_cmfb"] = (left - fb.left, floor + amp.height() - fb.top)
    shift["mertia_chopper"] = (left + CHOPPER_X - chop.left, floor - chop.bottom)
    gap = (floor + amp.height() - fb.height()) - (floor + chop.height())
    if gap < 1.5:
        raise RuntimeError("chopper %.2f um under the CMFB" % gap)
    for name in LEAVES:
        dx, dy = shift[name]
        top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), pya.DTrans(dx, dy)))

    # The leaves' Metal4 and Metal5 (the capacitors' plates and their via stacks), which a
    # vertical keeps 0.6 um clear of on its way down from the height it lands at
    blocked = []
    for name in LEAVES:
        dx, dy = shift[name]
        for layer in ("Metal4", "Metal5"):
            blocked += boxes(layout, layout.cell(name), layer, dx, dy)
    verticals = []

    def clear(x, high):
        if any(abs(x - other) < SPACING for other, _, _ in verticals):
            return False
        return not any(b.left - 0.6 < x < b.right + 0.6 and b.bottom - 0.6 < high for b in blocked)

    # One vertical from each leaf's port net down into the channel: at a spine where the net
    # has one, else as near its track's right end as the other verticals leave room
    for name in LEAVES:
        dx, dy = shift[name]
        for net, found in sorted(leaves[name]["nets"].items()):
            if net not in ports and net not in CHANNEL:
                continue
            tracks = [(y + dy, x1 + dx, x2 + dx) for y, x1, x2 in found["tracks"]]
            if found["spine"] is not None:
                choices = [found["spine"] + dx]
            else:
                y, x1, x2 = tracks[0]
                choices = [round(x2 - 0.25 - k * PITCH, 3) for k in range(int((x2 - x1 - 0.5) / PITCH) + 1)]
            # A supply vertical lands on every track of its net, a signal on the lowest
            lands = [y for y, _, _ in tracks] if net in SUPPLIES else [tracks[0][0]]
            x = next((x for x in choices if clear(x, max(lands))), None)
            if x is None:
                raise RuntimeError("no room for a vertical of %s in %s" % (net, name))
            verticals.append((x, net, lands))

    # Verticals, their vias on the leaves' tracks, and the channel's tracks and straps
    ends = {}
    for x, net, lands in verticals:
        ends.setdefault(net, []).append(x)
        # A supply reaches its strap's lowest via, a channel net its track, a chopper port the edge
        bottom = level.get(net, 0.0)
        reach = bottom - 0.6 if net in SUPPLIES else bottom - 0.15 if net in level else 0.0
        canvas.box("Metal4", x - 0.15, reach, x + 0.15, max(lands) + 0.15)
        for y in lands:
            canvas.via3(x, y)
        if net in SUPPLIES:
            for y in (bottom - 0.45, bottom, bottom + 0.45):
                canvas.via3(x, y)
        elif net in level:
            canvas.via3(x, bottom)
    for net in CHANNEL:
        xs = ends[net]
        if len(xs) < 2:
            raise RuntimeError("channel net %s joins no two leaves" % net)
        canvas.box("Metal3", min(xs) - 0.2, level[net] - TRACK / 2, max(xs) + 0.2, level[net] + TRACK / 2)
    width = top.dbbox().right
    for net in SUPPLIES:
        canvas.box("Metal3", 0.0, level[net] - STRAP / 2, width, level[net] + STRAP / 2)

    # Pins: each strap at the left edge, each other port where its leftmost vertical meets the bottom edge
    for net in ports:
        if net in SUPPLIES:
            x, y, layer, half = 0.5, level[net], "Metal3", (0.5, STRAP / 2)
        else:
            x = min(ends[net])
            if net in level:
                # Carry the port from its track down to the bottom edge
                canvas.box("Metal4", x - 0.15, 0.0, x + 0.15, level[net])
            y, layer, half = 0.25, "Metal4", (0.15, 0.25)
        canvas.pin(net, layer, x, y, *half)

    path = os.path.join(OUT, "mertia_core.gds")
    layout.write(path)
    box = top.dbbox()
    print("wrote %s, %.1f x %.1f um, %.0f um2" % (path, box.width(), box.height(), box.area()))

    # Render the core with the kit's layer colours
    if picture:
        view = pya.LayoutView()
        view.load_layout(path, False)
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(picture, 1200, 700)
        print("wrote %s, %d bytes" % (picture, os.path.getsize(picture)))


def main():
    os.makedirs(OUT, exist_ok=True)
    leaves = {}
    for name, recipe in CELLS.items():
        print("drawing %s" % name)
        layout = pya.Layout()
        layout.dbu = 0.001
        ports, rows = recipe()
        cell = draw(layout, name, ports, rows)
        layout.cleanup()
        path = os.path.join(OUT, name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print("wrote %s, %.1f x %.1f um" % (path, box.width(), box.height()))
        leaves[name] = {"nets": cell.nets, "bbox": box}
    core(leaves, os.environ.get("MERTIA_PICTURE"))


# Exit non-zero on any error, which KLayout's batch mode would otherwise swallow
try:
    main()
except Exception as error:
    print("layout failed: %r" % error, file=sys.stderr)
    os._exit(1)
