import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "gilbert_core.spice"

# LAYERS
DIFF, TAP, POLY, POLY_RES = (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# FET RULES
# A strip holds one licon column 0.06 um from the gates on either side (licon.11 asks 0.055), and
# 0.29 um also clears the 0.21 um poly spacing, so the gate pitch is the strip plus the gate length.
STRIP = 0.29
MIN_LENGTH = 0.15
ENDCAP = 0.13
BAR_GAP = 0.34  # diffusion edge to gate bar: endcap plus poly spacing
BAR = 0.37
DIFF_SPACE = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gilbert_core")
layers = {}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    if LABEL[layer] not in layers:
        layers[LABEL[layer]] = layout.layer(*LABEL[layer])
    top.shapes(layers[LABEL[layer]]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def array(layer, size, pitch, x1, y1, x2, y2, margin=0.0):
    """Fills a box with square cuts, centred, at least margin from its edges."""
    spans = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * margin
        count = max(1, int((room - size) / pitch + 1e-6) + 1)
        start = nm((low + high) / 2 - ((count - 1) * pitch + size) / 2)
        spans.append([start + index * nm(pitch) for index in range(count)])
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    for x in spans[0]:
        for y in spans[1]:
            top.shapes(layers[layer]).insert(db.Box(x, y, x + nm(size), y + nm(size)))


def via1(x1, y1, x2, y2):
    array(VIA1, 0.15, 0.32, x1, y1, x2, y2, 0.085)


def via2(x1, y1, x2, y2):
    array(VIA2, 0.2, 0.4, x1, y1, x2, y2, 0.085)


# SCHEMATIC SIZES

def read_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = {
            "nodes": nodes[:-1],
            "model": nodes[-1],
            **{key: float(value) for key, value in params.items()},
        }
    return devices


# TRANSISTOR ROW
# One diffusion island. Gates of the device "top" join a poly bar above the row, the others a bar
# below; every strip gets licon, li, mcon and a met1 strip.

def centroid_pattern(first, second, fingers):
    """Gate owners of a 1-D common-centroid pair with shared sources.

    The first device has a single finger at each end (its drain on the row ends), then the two
    alternate in two-finger units, so both centroids fall on the row centre.
    """
    if fingers < 2 or fingers % 2:
        raise SystemExit(f"common-centroid row needs an even finger count, got {fingers}")
    gates = [first]
    for index in range(fingers - 1):
        gates += [second, second] if index % 2 == 0 else [first, first]
    return gates + [first]


def strip_nets(gates, drains, source):
    """Drain of the owner where both neighbouring gates share it, else the common source."""
    nets = [drains[gates[0]]]
    for left, right in zip(gates, gates[1:]):
        nets.append(drains[left] if left == right and nets[-1] == source else source)
    nets.append(drains[gates[-1]])
    return nets


def row_length(fingers, length):
    return fingers * (STRIP + length) + STRIP


def draw_row(x0, y0, height, length, gates, nets, upper):
    strips = []
    x = x0
    rect(DIFF, x0, y0, x0 + row_length(len(gates), length), y0 + height)
    for index, net in enumerate(nets):
        strips.append((x, x + STRIP, net))
        centre = x + STRIP / 2
        array(LICON, 0.17, 0.34, x, y0, x + STRIP, y0 + height, 0.08)
        rect(LI, centre - 0.085, y0, centre + 0.085, y0 + height)
        array(MCON, 0.17, 0.36, x, y0, x + STRIP, y0 + height, 0.06)
        rect(MET1, centre - 0.13, y0, centre + 0.13, y0 + height)
        x += STRIP
        if index < len(gates):
            low = y0 - ENDCAP
            high = y0 + height + ENDCAP
            if gates[index] in upper:
                high = y0 + height + BAR_GAP
            else:
                low = y0 - BAR_GAP
            rect(POLY, x, low, x + length, high)
            x += length
    return strips


def gate_bar(gate_x, y0, height, length, side):
    """Poly bar over the ends of the given gates, strapped in li and met1."""
    left, right = min(gate_x), max(gate_x) + length
    if side > 0:
        low = y0 + height + BAR_GAP
    else:
        low = y0 - BAR_GAP - BAR
    high = low + BAR
    rect(POLY, left, low, right, high)
    rect(NPC, left, low, right, high)
    array(LICON, 0.17, 0.5, left, low, right, high, 0.1)
    rect(LI, left, low + 0.1, right, high - 0.1)
    array(MCON, 0.17, 0.5, left, low, right, high, 0.1)
    if side > 0:
        metal = (left, low + 0.04, right, low + 0.52)
    else:
        metal = (left, high - 0.52, right, high - 0.04)
    rect(MET1, *metal)
    return metal


def gate_positions(x0, gates, length):
    return [x0 + STRIP + index * (STRIP + length) for index in range(len(gates))]


def strap(strips, net, low, high):
    """met2 strap over the row, with via1 on every strip of the net."""
    chosen = [(left, right) for left, right, name in strips if name == net]
    for left, right in chosen:
        centre = (left + right) / 2
        via1(centre - 0.13, low, centre + 0.13, high)
    left = min(left for left, _ in chosen) - 0.1
    right = max(right for _, right in chosen) + 0.1
    rect(MET2, left, low, right, high)
    return left, right


def dummy(x0, y0, height, length, side, tie_to):
    """Two shorted dummy fingers on their own island, gate and strips on VSS, tied to a VSS strip."""
    gates = ["dummy", "dummy"]
    draw_row(x0, y0, height, length, gates, ["VSS"] * 3, upper={"dummy"} if side > 0 else set())
    gate_bar(gate_positions(x0, gates, length), y0, height, length, side)
    right = x0 + row_length(2, length)
    if side > 0:
        rect(MET1, x0, y0, right, tie_to)
    else:
        rect(MET1, x0, tie_to, right, y0 + height)



def tap_strip(x1, y1, x2, y2):
    rect(TAP, x1, y1, x2, y2)
    rect(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    array(LICON, 0.17, 0.34, x1, y1, x2, y2, 0.12)
    rect(LI, x1, y1, x2, y2)
    array(MCON, 0.17, 0.36, x1, y1, x2, y2, 0.06)
    rect(MET1, x1, y1, x2, y2)


# POLY RESISTOR
# res_high_po with 0.19 x 2.0 um end contacts, as the kit's own generator draws it

HEAD = 2.08


def draw_resistor(x_centre, y0, width, length):
    left, right = x_centre - width / 2, x_centre + width / 2
    top_y = y0 + 2 * HEAD + length
    rect(POLY, left, y0, right, top_y)
    rect(POLY_RES, left, y0 + HEAD, right, y0 + HEAD + length)
    rect(NPC, left - 0.095, y0 - 0.095, right + 0.095, top_y + 0.095)
    heads = []
    for slot_low, li_low, li_high in (
        (y0 + 0.08, y0, y0 + HEAD + 0.08),
        (top_y - HEAD, top_y - HEAD - 0.08, top_y),
    ):
        count = int((width - 2 * 0.285 - 0.19) / 0.71 + 1e-6) + 1
        start = x_centre - ((count - 1) * 0.71 + 0.19) / 2
        for index in range(count):
            x = start + index * 0.71
            rect(LICON, x, slot_low, x + 0.19, slot_low + 2.0)
        rect(LI, left, li_low, right, li_high)
        metal = (left + 0.02, li_low + 0.055, right - 0.02, li_high - 0.06)
        array(MCON, 0.17, 0.36, *metal, 0.06)
        rect(MET1, *metal)
        heads.append(metal)
    return heads


def main():
    devices = read_devices()
    gm = devices["XMGMP"]
    quad = devices["XMSW1"]
    load = devices["XRLP"]
    for name, device in devices.items():
        kind = "res_high_po" if name.startswith("XR") else "nfet_01v8"
        if not device["model"].endswith(kind):
            raise SystemExit(f"{name} is a {device['model']}; the layout draws a {kind}")
    for group, first, others in (("gm pair", gm, ("XMGMN",)), ("quad", quad, ("XMSW2", "XMSW3", "XMSW4"))):
        for name in others:
            if any(devices[name][key] != first[key] for key in ("w", "l", "nf")):
                raise SystemExit(f"{group} devices differ in size")
        finger = first["w"] / first["nf"]
        if first["l"] < MIN_LENGTH - 1e-9 or finger < 0.42 - 1e-9:
            raise SystemExit(f"{group} at w={first['w']} l={first['l']} nf={first['nf']:g} is below the nfet_01v8 minimum")
        for value, what in ((first["l"], "gate length"), (finger, "finger width")):
            if abs(nm(value) - value * 1000) > 1e-6:
                raise SystemExit(f"{group} {what} {value:g} um is off the 5 nm grid")

    # GM PAIR
    # Two common-centroid segments side by side, one ending in GMDP drains and one in GMDN
    # drains, so that both drains get the same diffusion. A single row gave GMDP one more drain
    # strip than GMDN, and that alone held the LO rejection near 52 dB (82 dB on the schematic).
    gm_fingers = int(gm["nf"])
    gm_height = gm["w"] / gm_fingers
    gm_length = gm["l"]
    half = gm_fingers // 2
    if half % 2 == 0:
        segments = [centroid_pattern("P", "N", half), centroid_pattern("N", "P", half)]
    elif half > 1:
        segments = [centroid_pattern("P", "N", half + 1), centroid_pattern("N", "P", half - 1)]
    else:
        segments = [centroid_pattern("P", "N", gm_fingers)]
    gm_span = sum(row_length(len(gates), gm_length) for gates in segments) + DIFF_SPACE * (len(segments) - 1)
    gm_x0 = -gm_span / 2
    gm_y0 = 0.0
    strips, gate_x, gm_gates = [], [], []
    x = gm_x0
    for gates in segments:
        nets = strip_nets(gates, {"P": "GMDP", "N": "GMDN"}, "TAIL")
        strips += draw_row(x, gm_y0, gm_height, gm_length, gates, nets, upper={"P"})
        gate_x += gate_positions(x, gates, gm_length)
        gm_gates += gates
        x += row_length(len(gates), gm_length) + DIFF_SPACE
    rfgp = gate_bar([x for x, owner in zip(gate_x, gm_gates) if owner == "P"], gm_y0, gm_height, gm_length, +1)
    rfgn = gate_bar([x for x, owner in zip(gate_x, gm_gates) if owner == "N"], gm_y0, gm_height, gm_length, -1)

    # GMDP next to the RFGN bar and GMDN next to the RFGP bar, alike under a swap of the sides
    track = gm_height / 7
    gm_tracks = {net: (gm_y0 + (1 + 2 * slot) * track, gm_y0 + (2 + 2 * slot) * track)
                 for slot, net in enumerate(("GMDP", "TAIL", "GMDN"))}
    gm_straps = {net: strap(strips, net, low, high) for net, (low, high) in gm_tracks.items()}

    # TAP STRIP BETWEEN THE ROWS
    tap_low = gm_y0 + gm_height + 1.9
    tap_high = tap_low + 0.5

    # SWITCHING QUAD
    # Two common-centroid pairs in one diffusion: SW1/SW2 on GMDP, then SW4/SW3 on GMDN mirrored,
    # so the IFP drain at the middle is shared and the LOGP fingers of both pairs meet one bar.
    quad_fingers = int(quad["nf"])
    quad_height = quad["w"] / quad_fingers
    quad_length = quad["l"]
    left_pair = centroid_pattern("SW1", "SW2", quad_fingers)
    right_pair = centroid_pattern("SW4", "SW3", quad_fingers)
    quad_gates = left_pair + right_pair
    drains = {"SW1": "IFP", "SW2": "IFN", "SW3": "IFN", "SW4": "IFP"}
    quad_nets = strip_nets(left_pair, drains, "GMDP") + strip_nets(right_pair, drains, "GMDN")[1:]
    quad_span = row_length(len(quad_gates), quad_length)
    quad_x0 = -quad_span / 2
    quad_y0 = tap_high + 1.6
    strips = draw_row(quad_x0, quad_y0, quad_height, quad_length, quad_gates, quad_nets, upper={"SW1", "SW3"})
    gate_x = gate_positions(quad_x0, quad_gates, quad_length)
    logp = gate_bar([x for x, owner in zip(gate_x, quad_gates) if owner in ("SW1", "SW3")],
                    quad_y0, quad_height, quad_length, +1)
    logn = gate_bar([x for x, owner in zip(gate_x, quad_gates) if owner in ("SW2", "SW4")],
                    quad_y0, quad_height, quad_length, -1)
    # Straps in the order IFP, IFN, GM drain, IFN, IFP from the bottom, so that the row stays the
    # same under a half turn, which swaps LOGP with LOGN and keeps each IF rail. The first order
    # (GM drain, IFN, IFP) left 0.2 fF more LO coupling on one IF rail than on the other.
    pitch = quad_height / 5
    quad_tracks = {name: (quad_y0 + (slot + 0.2) * pitch, quad_y0 + (slot + 0.8) * pitch)
                   for slot, name in enumerate(("IFP_LOW", "IFN_LOW", "GMD", "IFN", "IFP"))}
    low, high = quad_tracks["GMD"]
    quad_straps = {net: strap(strips, net, low, high) for net in ("GMDP", "GMDN")}
    if_ends = {}
    for name in ("IFP_LOW", "IFN_LOW", "IFN", "IFP"):
        if_ends[name] = strap(strips, name[:3], *quad_tracks[name])

    # DUMMIES AT THE ROW ENDS
    for x0, span, y0, height, length, side in ((gm_x0, gm_span, gm_y0, gm_height, gm_length, +1),
                                               (quad_x0, quad_span, quad_y0, quad_height, quad_length, -1)):
        tie = tap_high if side > 0 else tap_low
        width = row_length(2, length)
        dummy(x0 - DIFF_SPACE - width, y0, height, length, side, tie)
        dummy(x0 + span + DIFF_SPACE, y0, height, length, side, tie)
        margin = DIFF_SPACE + width + 0.125
        rect(NSDM, x0 - margin, y0 - 0.125, x0 + span + margin, y0 + height + 0.125)
    core_half = max(gm_span / 2 + DIFF_SPACE + row_length(2, gm_length),
                    quad_span / 2 + DIFF_SPACE + row_length(2, quad_length))
    tap_strip(-core_half, tap_low, core_half, tap_high)

    # LOADS
    # dummy, RLP, RLN, dummy; 0.48 um apart as the kit's generator spaces them
    width, length = load["w"], load["l"]
    space = 0.48
    load_y0 = quad_y0 + quad_height + 2.5
    centres = [(index - 1.5) * (width + space) for index in range(4)]
    heads = [draw_resistor(x, load_y0, width, length) for x in centres]
    load_top = load_y0 + 2 * HEAD + length
    outline = (centres[0] - width / 2, load_y0, centres[-1] + width / 2, load_top)
    rect(PSDM, outline[0] - 0.11, outline[1] - 0.11, outline[2] + 0.11, outline[3] + 0.11)
    rect(RPM, outline[0] - 0.2, outline[1] - 0.2, outline[2] + 0.2, outline[3] + 0.2)
    vdd = (heads[1][1][0], heads[1][1][1], heads[2][1][2], heads[2][1][3])
    rect(MET1, *vdd)

    # GUARD RING
    ring = 0.6
    inner_x = max(core_half, outline[2]) + 1.4
    inner_low = rfgn[1] - 1.4
    inner_high = load_top + 1.4
    for box in ((-inner_x - ring, inner_low - ring, inner_x + ring, inner_low),
                (-inner_x - ring, inner_high, inner_x + ring, inner_high + ring),
                (-inner_x - ring, inner_low, -inner_x, inner_high),
                (inner_x, inner_low, inner_x + ring, inner_high)):
        tap_strip(*box)
    for x_end in (-inner_x, inner_x):
        rect(MET1, x_end, tap_low, (core_half if x_end > 0 else -core_half), tap_high)
    for index, direction in ((0, -1), (3, +1)):
        for head in heads[index]:
            edge = head[0] if direction < 0 else head[2]
            rect(MET1, direction * inner_x, head[1], edge, head[3])

    # GM DRAIN ROUTES
    # met3 verticals mirrored about the centre line
    wire = 0.8
    for net, x in (("GMDP", -2.0), ("GMDN", 2.0)):
        for straps in (gm_straps, quad_straps):
            if not straps[net][0] + wire / 2 <= x <= straps[net][1] - wire / 2:
                raise SystemExit(f"the {net} route at x = {x} um misses a {net} strap")
        low = min(gm_tracks["GMDP"][0], gm_tracks["GMDN"][0])
        high = quad_tracks["GMD"][1]
        rect(MET3, x - wire / 2, low, x + wire / 2, high)
        via2(x - wire / 2, *gm_tracks[net][:1], x + wire / 2, gm_tracks[net][1])
        via2(x - wire / 2, quad_tracks["GMD"][0], x + wire / 2, quad_tracks["GMD"][1])
        label(MET3, net, x, (gm_y0 + gm_height + quad_y0) / 2)

    # IF ROUTES
    # out past the row ends and over the top, so that no IF wire crosses an LO bar
    outside = core_half + 0.7
    jog = (quad_y0 + quad_height + 1.2, quad_y0 + quad_height + 2.0)
    for net, side, x, head in (("IFP", -1, centres[1], heads[1][0]), ("IFN", +1, centres[2], heads[2][0])):
        low, high = quad_tracks[net]
        end = if_ends[net][0] if side < 0 else if_ends[net][1]
        rect(MET2, side * (outside + wire / 2), low, end, high)
        rect(MET3, side * (outside - wire / 2), low, side * (outside + wire / 2), jog[1])
        via2(side * (outside - wire / 2), low, side * (outside + wire / 2), high)
        rect(MET3, side * (outside + wire / 2), jog[0], x - side * wire / 2, jog[1])
        rect(MET3, x - wire / 2, jog[0], x + wire / 2, head[3])
        pad = (x - wire / 2, head[1] + 0.3, x + wire / 2, head[3] - 0.3)
        rect(MET2, *pad)
        via1(*pad)
        via2(*pad)
        label(MET3, net, x, (jog[0] + jog[1]) / 2)

    # TAIL
    low, high = gm_tracks["TAIL"]
    rect(MET3, -wire / 2, inner_low - ring - 0.5, wire / 2, high)
    via2(-wire / 2, low, wire / 2, high)
    label(MET3, "TAIL", 0, inner_low - ring - 0.2)

    # PORT LABELS
    for net, bar in (("RFGP", rfgp), ("RFGN", rfgn), ("LOGP", logp), ("LOGN", logn)):
        label(MET1, net, bar[0] + 0.3, (bar[1] + bar[3]) / 2)
    label(MET1, "VDD", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)
    label(MET1, "VSS", 0, (tap_low + tap_high) / 2)

    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = top.dbbox()
    print(f"gilbert_core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
    if len(sys.argv) > 2:
        plot(out, Path(sys.argv[2]))


# PLOT
# doc/gilbert_core_layout.png is generated here (make layout-plot). Implants and cuts are hidden
# so that the rows and routes read at this scale.

SHOWN = {DIFF, TAP, POLY, POLY_RES, LI, MET1, MET2, MET3, *LABEL.values()}
CAPTION = "gilbert_core, drawn layout from layout/gilbert_core.py; DRC, LVS and extraction in runs/gilbert_core_signoff.txt"


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.load_layout(str(gds), os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"), True)
    drawn = view.cellview(index).layout()
    cell = drawn.top_cell()
    box = cell.bbox()
    caption = db.Text(CAPTION, db.Trans(box.left, box.bottom - 1500))
    caption.size = 600
    cell.shapes(drawn.layer(*LABEL[MET1])).insert(caption)
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.8")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 1600)


if __name__ == "__main__":
    main()
