import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "gilbert_core.spice"

# LAYERS
DIFF, TAP, POLY, POLY_RES = (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
METALS = (LI, MET1, MET2, MET3, MET4)

# FET RULES
# A strip holds one licon column 0.06 um from the gates on either side (licon.11 asks 0.055), and
# 0.29 um also clears the 0.21 um poly spacing, so the gate pitch is the strip plus the gate length.
STRIP = 0.29
MIN_LENGTH = 0.15
DIFF_SPACE = 0.3

# GATE BARS
# Every gate finger runs into a poly bar at both ends. A bar holds three rows of poly licons and
# is covered by li and met1; two met2 rails run over each band of bars, one for each gate net.
BAR_GAP = 0.3  # diffusion edge to bar
CUT = 0.17
CUT_PITCH = 0.34
CUT_SIDE = 0.08  # licon.8a and li.5 across the bar
CUT_END = 0.06  # licon.8 along the bar, with room for the 5 nm grid
LICON_ROWS = 3
BAR = 2 * CUT_SIDE + LICON_ROWS * CUT + (LICON_ROWS - 1) * (CUT_PITCH - CUT)
RAIL_SPACE = 0.15
RAIL = (BAR - RAIL_SPACE) / 2

# MET4 WIRES
WIRE = 0.8
FEED = 1.6
GMD_X = 3.0

# GATE RESISTANCE
# Sheet and contact values from the extract section of the kit's Magic technology file
POLY_SHEET = 48.2  # ohm/sq
LICON_OHMS = 152.0  # each poly licon
LI_SHEET = 12.8  # ohm/sq

# The drawing before this one: gm fingers of 18 um and quad fingers of 10 um, each fed from one
# bar. The gm bar held 18 licons; each LO bar held 55, shared by two switches.
PREVIOUS = {
    "gm": {"width": 180.0, "length": 0.18, "fingers": 10, "contacts": 18},
    "switch": {"width": 120.0, "length": 0.3, "fingers": 12, "contacts": 55 / 2},
}


class GateResistance(NamedTuple):
    poly: float
    contacts: float

    @property
    def total(self):
        return self.poly + self.contacts


def gate_resistance(width, length, fingers, contacts, both_ends=True):
    """Estimated gate resistance of one device, in ohms.

    The fingers are distributed poly lines, Rsh W / (12 nf^2 L) when fed from both ends and
    Rsh W / (3 nf^2 L) from one, in series with the device's poly licons in parallel. Li, mcon
    and metal are left out.
    """
    for name, value in (("width", width), ("length", length), ("contacts", contacts)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"gate resistance needs a positive {name}, got {value!r}")
    if isinstance(fingers, float) and fingers.is_integer():
        fingers = int(fingers)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"gate resistance needs a positive whole finger count, got {fingers!r}")
    ends = 12 if both_ends else 3
    return GateResistance(POLY_SHEET * width / (ends * fingers**2 * length), LICON_OHMS / contacts)


def centroid_units(first, second, units):
    """Owners of 2 * units two-finger units, the first device on the left end, the second on the right.

    Unit i and unit 2 * units - 1 - i always belong to different devices, so the row is the same
    after a half turn with the devices exchanged. The owner of each such pair is searched so that
    both centroids fall on the row centre, which needs an even count of at least four.
    """
    if units < 4 or units % 2:
        raise ValueError(f"a common-centroid row needs an even number of two-finger units from 4, got {units}")
    weights = [2 * units - 1 - 2 * index for index in range(units)]

    def search(index, balance):
        if index == units:
            return [] if balance == 0 else None
        signs = (1,) if index == 0 else ((1, -1) if balance <= 0 else (-1, 1))
        for sign in signs:
            rest = search(index + 1, balance + sign * weights[index])
            if rest is not None:
                return [sign] + rest
        return None

    signs = search(0, 0)
    if signs is None:
        raise ValueError(f"no common-centroid order of {units} two-finger units each has a device at either end")
    owners = [None] * (2 * units)
    for index, sign in enumerate(signs):
        owners[index] = first if sign > 0 else second
        owners[2 * units - 1 - index] = second if sign > 0 else first
    return owners


def runs(owners):
    """(owner, first unit, unit count) for each stretch of units with one owner."""
    found = []
    for index, owner in enumerate(owners):
        if found and found[-1][0] == owner:
            found[-1][2] += 1
        else:
            found.append([owner, index, 1])
    return [tuple(run) for run in found]


def bar_length(units, length):
    """A bar spans the run's fingers from the first gate edge to the last."""
    return (2 * units - 1) * (STRIP + length) + length


def nm(value):
    return int(round(value * 200)) * 5


def fit(low, high, size, pitch, margin):
    """Left edges in nm of square cuts centred in a span on the 5 nm grid, at least margin from its ends."""
    room = nm(high) - nm(low) - 2 * nm(margin)
    count = max(1, (room - nm(size)) // nm(pitch) + 1)
    slack = room - (count - 1) * nm(pitch) - nm(size)
    start = nm(low) + nm(margin) + slack // 10 * 5
    return [start + index * nm(pitch) for index in range(count)]


def cut_reach(low, high, size, pitch, margin, enclosure):
    """Span in um from the first to the last cut that fit places, grown by the enclosure."""
    cuts = fit(low, high, size, pitch, margin)
    return cuts[0] / 1000 - enclosure, cuts[-1] / 1000 + size + enclosure


def cuts_along(span):
    return len(fit(0.0, span, CUT, CUT_PITCH, CUT_END))


def quad_islands(units):
    """The quad's two islands: SW1/SW2 on GMDP, then SW3/SW4 on GMDN mirrored."""
    left = centroid_units("SW1", "SW2", units)
    right = [{"SW1": "SW4", "SW2": "SW3"}[owner] for owner in reversed(left)]
    return left, right


def device_licons(islands, device, length):
    """Poly licons on one device's bars, both bands counted."""
    per_band = sum(cuts_along(bar_length(count, length))
                   for owners in islands for owner, _, count in runs(owners) if owner == device)
    return 2 * LICON_ROWS * per_band


# SCHEMATIC SIZES

def read_devices(schematic=SCHEMATIC):
    devices = {}
    for line in Path(schematic).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line.split("$")[0]))
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = {
            "nodes": nodes[:-1],
            "model": nodes[-1],
            **{key: float(value) for key, value in params.items()},
        }
    return devices


def drawn_devices(schematic=SCHEMATIC):
    """Gate geometry of each device kind as drawn, from the schematic sizes."""
    devices = read_devices(schematic)
    result = {}
    for kind, name, device in (("gm", "XMGMP", "P"), ("switch", "XMSW1", "SW1")):
        size = devices[name]
        fingers = int(size["nf"])
        if kind == "gm":
            islands = [centroid_units("P", "N", fingers // 2)]
        else:
            islands = quad_islands(fingers // 2)
        result[kind] = {"width": size["w"], "length": size["l"], "fingers": fingers,
                        "contacts": device_licons(islands, device, size["l"])}
    return result


def drawn_gate_resistance(schematic=SCHEMATIC):
    """Estimated gate resistance of each device kind as drawn, keyed gm and switch."""
    return {kind: gate_resistance(**values) for kind, values in drawn_devices(schematic).items()}


def previous_gate_resistance():
    return {kind: gate_resistance(**values, both_ends=False) for kind, values in PREVIOUS.items()}


def strip_resistance(height, spans, taps, cells=1000):
    """Estimated series resistance of one source or drain strip, in ohms, from its li.

    The strip takes its current evenly along its height. Metal over the spans is taken as a
    short, the current leaves at the tap heights, and the figure is the power lost in the li
    over the square of the strip current.
    """
    if height <= 0 or not taps or any(not 0 <= tap <= height for tap in taps):
        raise ValueError(f"a strip of height {height!r} needs taps on it, got {taps!r}")
    step = height / cells
    centres = [(index + 0.5) * step for index in range(cells)]
    covered = [any(low <= y <= high for low, high in spans) for y in centres]
    ohms = [0.0 if covered[index] and covered[index + 1] else LI_SHEET * step / 0.17
            for index in range(cells - 1)]
    grounded = {min(range(cells), key=lambda index: abs(centres[index] - tap)) for tap in taps}

    # Metal joins its cells through a near short; the ladder is solved by elimination
    conductance = [1.0 / max(value, 1e-6) for value in ohms]
    lower, diagonal, upper, source = [], [], [], []
    for index in range(cells):
        left = conductance[index - 1] if index else 0.0
        right = conductance[index] if index < cells - 1 else 0.0
        row = (0.0, 1.0, 0.0, 0.0) if index in grounded else (-left, left + right, -right, 1.0 / cells)
        for column, value in zip((lower, diagonal, upper, source), row):
            column.append(value)
    for index in range(1, cells):
        factor = lower[index] / diagonal[index - 1]
        diagonal[index] -= factor * upper[index - 1]
        source[index] -= factor * source[index - 1]
    volts = [0.0] * cells
    for index in reversed(range(cells)):
        following = upper[index] * volts[index + 1] if index < cells - 1 else 0.0
        volts[index] = (source[index] - following) / diagonal[index]
    return sum(volts) / cells


def junctions(width, fingers, edges=1):
    """ad, as, pd and ps of a device in two-finger units between shared source strips.

    Each drain strip belongs to one device. Each inner source strip is split between the fingers
    on its two sides, and a strip at a diffusion edge belongs to its one finger. Perimeters take
    the whole strip outline, as Magic reports them.
    """
    height = width / fingers
    strips = {"d": fingers / 2, "s": (fingers + edges) / 2}
    return {
        "ad": strips["d"] * STRIP * height,
        "as": strips["s"] * STRIP * height,
        "pd": strips["d"] * 2 * (STRIP + height),
        "ps": strips["s"] * 2 * (STRIP + height),
    }


# DRAWING

class Canvas:
    def __init__(self, name):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.top.shapes(self.layers[layer])

    def rect(self, layer, x1, y1, x2, y2):
        box = self.db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.shapes(layer).insert(box)

    def label(self, layer, text, x, y):
        self.shapes(LABEL[layer]).insert(self.db.Text(text, self.db.Trans(nm(x), nm(y))))

    def array(self, layer, size, pitch, x1, y1, x2, y2, margin=0.0):
        """Fills a box with square cuts, centred on the 5 nm grid, at least margin from its edges."""
        columns = fit(min(x1, x2), max(x1, x2), size, pitch, margin)
        rows = fit(min(y1, y2), max(y1, y2), size, pitch, margin)
        for x in columns:
            for y in rows:
                self.shapes(layer).insert(self.db.Box(x, y, x + nm(size), y + nm(size)))
        return len(columns) * len(rows)

    def via1(self, x1, y1, x2, y2):
        self.array(VIA1, 0.15, 0.32, x1, y1, x2, y2, 0.085)

    def via2(self, x1, y1, x2, y2):
        self.array(VIA2, 0.2, 0.4, x1, y1, x2, y2, 0.085)

    def via3(self, x1, y1, x2, y2):
        self.array(VIA3, 0.2, 0.4, x1, y1, x2, y2, 0.09)


# TRANSISTOR ROW
# One diffusion island of two-finger units. Every strip gets licon and li, and a met1 strip over
# mcon along the spans that its net is given (the whole strip by default, none for a bare net);
# every gate runs from the bar below the island to the bar above it. The li and met1 stop at
# their end cuts rather than at the diffusion edge, which shortens the sides that neighbouring
# strips of other nets face.

def unit_nets(owners, drains, source):
    nets = [source]
    for owner in owners:
        nets += [drains[owner], source]
    return nets


def row_length(fingers, length):
    return fingers * (STRIP + length) + STRIP


def draw_row(canvas, x0, y0, height, length, fingers, nets, spans=None):
    canvas.rect(DIFF, x0, y0, x0 + row_length(fingers, length), y0 + height)
    strips, gates = [], []
    x = x0
    for index, net in enumerate(nets):
        strips.append((x, x + STRIP, net))
        centre = x + STRIP / 2
        canvas.array(LICON, 0.17, 0.34, x, y0, x + STRIP, y0 + height, 0.09)
        li_low, li_high = cut_reach(y0, y0 + height, 0.17, 0.34, 0.09, 0.08)
        canvas.rect(LI, centre - 0.085, li_low, centre + 0.085, li_high)
        for low, high in (spans or {}).get(net, [(0.0, height)]):
            canvas.array(MCON, 0.17, 0.36, x, y0 + low, x + STRIP, y0 + high, 0.06)
            metal_low, metal_high = cut_reach(y0 + low, y0 + high, 0.17, 0.36, 0.06, 0.06)
            canvas.rect(MET1, centre - 0.115, metal_low, centre + 0.115, metal_high)
        x += STRIP
        if index < fingers:
            canvas.rect(POLY, x, y0 - BAR_GAP - 0.1, x + length, y0 + height + BAR_GAP + 0.1)
            gates.append(x)
            x += length
    return strips, gates


def bands(y0, height):
    """Bottom and top bar bands of a row, as (low, high)."""
    return (y0 - BAR_GAP - BAR, y0 - BAR_GAP), (y0 + height + BAR_GAP, y0 + height + BAR_GAP + BAR)


def draw_bar(canvas, x1, x2, low, rail=None):
    """Poly bar with its licon rows, li, mcon and met1; returns the licon count."""
    high = low + BAR
    canvas.rect(POLY, x1, low, x2, high)
    licons = 0
    for row in range(LICON_ROWS):
        bottom = low + CUT_SIDE + row * CUT_PITCH
        licons += canvas.array(LICON, CUT, CUT_PITCH, x1, bottom, x2, bottom + CUT, CUT_END)
    canvas.rect(LI, x1, low, x2, high)
    canvas.array(MCON, 0.17, 0.36, x1, low, x2, high, 0.06)
    canvas.rect(MET1, x1, low, x2, high)
    if rail:
        canvas.via1(x1, rail[0], x2, rail[1])
    return licons


def bar_runs(owners, gates, length):
    """(owner, left, right) of each bar, over the run's fingers."""
    found = []
    for owner, first, count in runs(owners):
        found.append((owner, gates[2 * first], gates[2 * (first + count) - 1] + length))
    return found


def rails_of(band, inner_net, outer_net, above):
    """Rail spans of a band: the inner rail is the one nearer the diffusion."""
    low, high = band
    near, far = ((low, low + RAIL), (high - RAIL, high)) if above else ((high - RAIL, high), (low, low + RAIL))
    return {inner_net: near, outer_net: far}


def draw_bars(canvas, bars, gate_nets, band, rails, licons):
    for owner, left, right in bars:
        licons[owner] = licons.get(owner, 0) + draw_bar(canvas, left, right, band[0], rails[gate_nets[owner]])


def draw_rails(canvas, rails, outer, left, right, crossings):
    """met2 rails; the outer one lies under a met3 strap that stops 0.3 um short of other nets' wires.

    A feed of the outer rail's net lands on the strap, so no single row of via2 limits its
    current. The inner rail stays bare, which keeps its met3 away from the met3 straps over the
    row.
    """
    for low, high in rails.values():
        canvas.rect(MET2, left, low, right, high)
    low, high = rails[outer]
    cuts = sorted((x - wide / 2 - 0.3, x + wide / 2 + 0.3) for x, wide, net in crossings if net != outer)
    start = left
    for cut_low, cut_high in cuts + [(right, right)]:
        if cut_low - start >= 1.0:
            canvas.rect(MET3, start, low, cut_low, high)
            canvas.via2(start, low, cut_low, high)
        start = max(start, cut_high)


def rail_stops(band_rails, net):
    """Stops of a gate feed: the bare met2 rail where the net is inner, its met3 strap where outer."""
    return [(*rails[net], MET2 if list(rails)[0] == net else MET3) for rails in band_rails]


def npc_band(canvas, band, left, right):
    canvas.rect(NPC, left - 0.1, band[0] - 0.02, right + 0.1, band[1] + 0.02)


def stack(canvas, x1, y1, x2, y2, bottom, top):
    """Vias from metal bottom up to metal top over one box, with pads on the levels between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        if level > first:
            canvas.rect(METALS[level], x1, y1, x2, y2)
        if METALS[level] == LI:
            canvas.array(MCON, 0.17, 0.36, x1, y1, x2, y2, 0.06)
        else:
            (canvas.via1, canvas.via2, canvas.via3)[level - 1](x1, y1, x2, y2)


def strap(canvas, strips, net, low, high, left, right, layer=MET2, bare=False):
    """Strap along the row, with a via stack on every strip of the net.

    A bare strip has no met1, so its stack starts on the li. Its pads are no larger than the
    vias need (met1 0.26 x 0.33 um, met2 0.28 x 0.37 um), because their sides face the
    neighbouring strips.
    """
    middle = nm((low + high) / 2) / 1000
    for strip_left, strip_right, name in strips:
        if name != net:
            continue
        centre = (strip_left + strip_right) / 2
        if bare:
            met1 = (centre - 0.13, middle - 0.165, centre + 0.13, middle + 0.165)
            canvas.array(MCON, 0.17, 0.36, *met1, 0.06)
            canvas.rect(MET1, *met1)
            canvas.via1(*met1)
            if layer == MET3:
                met2 = (centre - 0.14, middle - 0.185, centre + 0.14, middle + 0.185)
                canvas.rect(MET2, *met2)
                canvas.via2(*met2)
        else:
            canvas.rect(MET1, centre - 0.13, low, centre + 0.13, high)
            stack(canvas, centre - 0.14, low, centre + 0.14, high, MET1, layer)
    canvas.rect(layer, left, low, right, high)


def vertical(canvas, x, low, high, stops, width=WIRE):
    """met4 wire with via stacks down to the (low, high, metal) spans listed in stops.

    The pads of a stack are at least 0.6 um wide, for the met3 minimum area.
    """
    canvas.rect(MET4, x - width / 2, low, x + width / 2, high)
    pad = max(width, 0.6)
    for stop_low, stop_high, metal in stops:
        stack(canvas, x - pad / 2, stop_low, x + pad / 2, stop_high, metal, MET4)


def dummy(canvas, x0, y0, height, length, tie_to):
    """Two shorted dummy fingers on their own island, with bars in both bands, tied to a VSS strip."""
    _, gates = draw_row(canvas, x0, y0, height, length, 2, ["VSS"] * 3)
    for band in bands(y0, height):
        draw_bar(canvas, gates[0], gates[1] + length, band[0])
    below, above = bands(y0, height)
    right = x0 + row_length(2, length)
    if tie_to > y0:
        canvas.rect(MET1, x0, below[0], right, tie_to)
    else:
        canvas.rect(MET1, x0, tie_to, right, above[1])


def tap_strip(canvas, x1, y1, x2, y2):
    canvas.rect(TAP, x1, y1, x2, y2)
    canvas.rect(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.array(LICON, 0.17, 0.34, x1, y1, x2, y2, 0.12)
    canvas.rect(LI, x1, y1, x2, y2)
    canvas.array(MCON, 0.17, 0.36, x1, y1, x2, y2, 0.06)
    canvas.rect(MET1, x1, y1, x2, y2)


# POLY RESISTOR
# res_high_po with 0.19 x 2.0 um end contacts, as the kit's own generator draws it

HEAD = 2.08


def draw_resistor(canvas, x_centre, y0, width, length):
    left, right = x_centre - width / 2, x_centre + width / 2
    top_y = y0 + 2 * HEAD + length
    canvas.rect(POLY, left, y0, right, top_y)
    canvas.rect(POLY_RES, left, y0 + HEAD, right, y0 + HEAD + length)
    canvas.rect(NPC, left - 0.095, y0 - 0.095, right + 0.095, top_y + 0.095)
    heads = []
    for slot_low, li_low, li_high in (
        (y0 + 0.08, y0, y0 + HEAD + 0.08),
        (top_y - HEAD, top_y - HEAD - 0.08, top_y),
    ):
        count = int((width - 2 * 0.285 - 0.19) / 0.71 + 1e-6) + 1
        start = x_centre - ((count - 1) * 0.71 + 0.19) / 2
        for index in range(count):
            x = start + index * 0.71
            canvas.rect(LICON, x, slot_low, x + 0.19, slot_low + 2.0)
        canvas.rect(LI, left, li_low, right, li_high)
        metal = (left + 0.02, li_low + 0.055, right - 0.02, li_high - 0.06)
        canvas.array(MCON, 0.17, 0.36, *metal, 0.06)
        canvas.rect(MET1, *metal)
        heads.append(metal)
    return heads


def check_sizes(devices):
    for name, device in devices.items():
        kind = "res_high_po" if name.startswith("XR") else "nfet_01v8"
        if not device["model"].endswith(kind):
            raise SystemExit(f"{name} is a {device['model']}; the layout draws a {kind}")
    for group, names in (("gm pair", ("XMGMP", "XMGMN")), ("quad", ("XMSW1", "XMSW2", "XMSW3", "XMSW4"))):
        first = devices[names[0]]
        for name in names[1:]:
            if any(devices[name][key] != first[key] for key in ("w", "l", "nf")):
                raise SystemExit(f"{group} devices differ in size")
        fingers = int(first["nf"])
        finger = first["w"] / fingers
        if fingers % 4:
            raise SystemExit(f"{group} at nf={fingers}: the common-centroid units need a multiple of 4")
        if first["l"] < MIN_LENGTH - 1e-9 or finger < 0.42 - 1e-9:
            raise SystemExit(f"{group} at w={first['w']} l={first['l']} nf={fingers} is below the nfet_01v8 minimum")
        for value, what in ((first["l"], "gate length"), (finger, "finger width")):
            if abs(nm(value) - value * 1000) > 1e-6:
                raise SystemExit(f"{group} {what} {value:g} um is off the 5 nm grid")
        expected = junctions(first["w"], fingers)
        for name in names:
            for key, value in expected.items():
                if abs(devices[name].get(key, 0.0) - value) > 0.005 * value:
                    raise SystemExit(f"{name} {key}={devices[name].get(key)} differs from the drawn {value:.4g}")


def print_gate_resistance():
    print("gate resistance per device, estimate: Rsh W / (12 nf^2 L) fed from both ends or Rsh W / (3 nf^2 L)")
    print(f"from one, plus {LICON_OHMS:g} ohm / licons; Rsh = {POLY_SHEET} ohm/sq; li, mcon and metal left out")
    for title, table, both_ends in (("drawn", drawn_devices(), True), ("previous drawing", PREVIOUS, False)):
        for kind, values in table.items():
            value = gate_resistance(**values, both_ends=both_ends)
            ends = "both ends" if both_ends else "one end"
            print(f"  {title}, {kind}: W={values['width']:g} L={values['length']:g} nf={values['fingers']}, {ends}, "
                  f"{values['contacts']:g} licons: poly {value.poly:.2f} + licons {value.contacts:.2f} "
                  f"= {value.total:.2f} ohm")


def print_li_resistance(rows):
    print(f"li in series, estimate: current taken evenly along each strip, li at {LI_SHEET} ohm/sq, licons left out")
    for name, value, strips in rows:
        print(f"  {name}: {value:.1f} ohm per strip, {strips:g} strips, {value / strips:.2f} ohm per device")


def main():
    devices = read_devices()
    check_sizes(devices)
    gm = devices["XMGMP"]
    quad = devices["XMSW1"]
    load, switched = devices["XRLP"], devices["XRLSP"]
    canvas = Canvas("gilbert_core")

    # dummy, RLSP, RLP, RLN, RLSN, dummy; 0.48 um apart as the kit's generator spaces them. The
    # switched pair and the dummies share one length, and every resistor one width.
    if switched["w"] != load["w"]:
        raise SystemExit("the switched loads must be as wide as the loads, to sit in one row")
    load_width = load["w"]
    lengths = [switched["l"], switched["l"], load["l"], load["l"], switched["l"], switched["l"]]
    centres = [(index - 2.5) * (load_width + 0.48) for index in range(6)]

    # Feeds and through wires in met4, as (x, width, net)
    rf_feeds = {"RFGP": (-7.6, 5.4), "RFGN": (7.6, -5.4)}
    lo_feeds = {"LOGP": (-12.0, 9.8), "LOGN": (12.0, -9.8)}
    rf_wires = [(x, FEED, net) for net, xs in rf_feeds.items() for x in xs]
    lo_wires = [(x, FEED, net) for net, xs in lo_feeds.items() for x in xs]
    gmd_wires = [(-GMD_X, WIRE, "GMDP"), (GMD_X, WIRE, "GMDN")]
    if_wires = [(centres[2], WIRE, "IFP"), (centres[3], WIRE, "IFN")]

    # GM PAIR
    # One island of two-finger units, XMGMP at the left end and XMGMN at the right, common-centroid
    # and the same after a half turn with P and N exchanged. Every drain strip is inside the
    # island, so GMDP and GMDN get the same diffusion.
    gm_fingers = int(gm["nf"])
    gm_height = gm["w"] / gm_fingers
    gm_length = gm["l"]
    gm_owners = centroid_units("P", "N", gm_fingers // 2)
    gm_span = row_length(2 * len(gm_owners), gm_length)
    gm_x0 = -gm_span / 2
    gm_y0 = 0.0
    gm_nets = unit_nets(gm_owners, {"P": "GMDP", "N": "GMDN"}, "TAIL")

    # GMDP below TAIL and GMDN above it, alike under the half turn. The drain strips are bare li
    # under met3 straps, so no drain metal lies beside a TAIL met1 strip except the small pads of
    # the drain's own stacks. The drain straps sit 1.4 um either side of the centre, clear of the
    # TAIL strap, and the li left in the drains is harmless because the drains feed current
    # into the quad (its resistance is printed below).
    centre = gm_y0 + gm_height / 2
    gm_tracks = {"GMDP": (centre - 1.6, centre - 1.2), "TAIL": (centre - 0.4, centre + 0.4),
                 "GMDN": (centre + 1.2, centre + 1.6)}
    strips, gates = draw_row(canvas, gm_x0, gm_y0, gm_height, gm_length, 2 * len(gm_owners), gm_nets,
                             {"GMDP": [], "GMDN": []})
    gm_bars = bar_runs(gm_owners, gates, gm_length)
    gm_below, gm_above = bands(gm_y0, gm_height)
    gm_rails = (rails_of(gm_below, "RFGN", "RFGP", above=False), rails_of(gm_above, "RFGP", "RFGN", above=True))
    bar_left, bar_right = gm_bars[0][1], gm_bars[-1][2]
    licons = {}
    for band, rails, wires in zip((gm_below, gm_above), gm_rails, ([(0.0, WIRE, "TAIL")], gmd_wires)):
        draw_bars(canvas, gm_bars, {"P": "RFGP", "N": "RFGN"}, band, rails, licons)
        draw_rails(canvas, rails, list(rails)[1], bar_left, bar_right, rf_wires + wires)

    strap(canvas, strips, "TAIL", *gm_tracks["TAIL"], gm_x0, gm_x0 + gm_span)
    for net in ("GMDP", "GMDN"):
        strap(canvas, strips, net, *gm_tracks[net], gm_x0, gm_x0 + gm_span, MET3, bare=True)

    # RF FEEDS
    # Each gate net is fed at two points about a quarter of the row from either end. A feed
    # meets its net's met3 strap in the band where that rail is outer, and the bare inner rail
    # in the other band through a met3 pad. RFGP and RFGN alternate, so each feed crosses the
    # other net's rails and all three straps.
    for net, xs in rf_feeds.items():
        for x in xs:
            vertical(canvas, x, gm_below[0], gm_above[1], rail_stops(gm_rails, net), FEED)
        canvas.label(MET4, net, xs[0], sum(gm_rails[1][net]) / 2)

    # TAP STRIP BETWEEN THE ROWS
    tap_low = gm_above[1] + 0.6
    tap_high = tap_low + 0.5

    # SWITCHING QUAD
    # Two islands of two-finger units: SW1/SW2 on GMDP with SW1 at the left end and SW2 at the
    # right, then SW3/SW4 on GMDN as its mirror image. Each switch has one finger at a diffusion
    # edge, and the row is the same after a half turn that exchanges SW1 with SW4 and SW2 with SW3.
    quad_fingers = int(quad["nf"])
    quad_height = quad["w"] / quad_fingers
    quad_length = quad["l"]
    left_island, right_island = quad_islands(quad_fingers // 2)
    drains = {"SW1": "IFP", "SW2": "IFN", "SW3": "IFN", "SW4": "IFP"}
    island_span = row_length(2 * len(left_island), quad_length)
    quad_span = 2 * island_span + DIFF_SPACE
    quad_x0 = -quad_span / 2
    quad_y0 = tap_high + 0.6 + BAR + BAR_GAP
    quad_below, quad_above = bands(quad_y0, quad_height)
    quad_rails = (rails_of(quad_below, "LOGN", "LOGP", above=False),
                  rails_of(quad_above, "LOGP", "LOGN", above=True))

    # The GM drain strap lies low in each island, nearest the gm pair, and the two IF straps high.
    # The IF strips are bare li under met3 straps, because series resistance at the switch drains
    # is harmless. The source met1 strips stop 0.3 um below the IF straps, so that no GM drain
    # metal lies beside or under the IF pads and straps; the li this leaves in the switch sources
    # is printed below.
    quad_tracks = {"GMD": (1.6, 2.3), "LOW": (4.1, 4.55), "HIGH": (4.85, 5.3)}
    quad_tracks = {name: (quad_y0 + low, quad_y0 + high) for name, (low, high) in quad_tracks.items()}
    source_span = (0.0, quad_tracks["LOW"][0] - quad_y0 - 0.3)
    strips, quad_bars, islands = [], [], []
    for index, (owners, source) in enumerate(((left_island, "GMDP"), (right_island, "GMDN"))):
        x0 = quad_x0 + index * (island_span + DIFF_SPACE)
        island_strips, gates = draw_row(canvas, x0, quad_y0, quad_height, quad_length, 2 * len(owners),
                                        unit_nets(owners, drains, source),
                                        {"IFP": [], "IFN": [], source: [source_span]})
        strips += island_strips
        quad_bars += bar_runs(owners, gates, quad_length)
        islands.append((x0, x0 + island_span, source, island_strips))
    gate_nets = {"SW1": "LOGP", "SW3": "LOGP", "SW2": "LOGN", "SW4": "LOGN"}
    for band, rails, wires in zip((quad_below, quad_above), quad_rails, (gmd_wires, if_wires)):
        draw_bars(canvas, quad_bars, gate_nets, band, rails, licons)
        draw_rails(canvas, rails, list(rails)[1], quad_bars[0][1], quad_bars[-1][2], lo_wires + wires)

    # LICONS AS ESTIMATED
    expected = drawn_devices()
    for kind, owners in (("gm", ("P", "N")), ("switch", ("SW1", "SW2", "SW3", "SW4"))):
        for owner in owners:
            if licons[owner] != expected[kind]["contacts"]:
                raise SystemExit(f"{owner} has {licons[owner]} gate licons drawn, the estimate counts "
                                 f"{expected[kind]['contacts']}")

    # GM DRAIN AND IF STRAPS
    # IFP takes the lower IF track over the left island and the higher one over the right, and
    # IFN the reverse, so that the two IF nets see the same tracks. They cross at the centre,
    # between the innermost IF pads, IFP on a met3 riser and IFN on a met4 bridge.
    for left, right, source, island_strips in islands:
        strap(canvas, island_strips, source, *quad_tracks["GMD"], left, right)
    left_strips, right_strips = (island[3] for island in islands)
    quad_right = quad_x0 + quad_span
    strap(canvas, left_strips, "IFP", *quad_tracks["LOW"], quad_x0, 0.2, MET3, bare=True)
    strap(canvas, right_strips, "IFP", *quad_tracks["HIGH"], -0.2, quad_right, MET3, bare=True)
    canvas.rect(MET3, -0.2, quad_tracks["LOW"][0], 0.2, quad_tracks["HIGH"][1])
    strap(canvas, left_strips, "IFN", *quad_tracks["HIGH"], quad_x0, -0.5, MET3, bare=True)
    strap(canvas, right_strips, "IFN", *quad_tracks["LOW"], 0.5, quad_right, MET3, bare=True)
    canvas.via3(-1.0, quad_tracks["HIGH"][0], -0.5, quad_tracks["HIGH"][1])
    canvas.via3(0.5, quad_tracks["LOW"][0], 1.0, quad_tracks["LOW"][1])
    canvas.rect(MET4, -1.0, quad_tracks["LOW"][0], -0.5, quad_tracks["HIGH"][1])
    canvas.rect(MET4, -1.0, quad_tracks["LOW"][0], 1.0, quad_tracks["LOW"][1])

    # LO FEEDS
    for net, xs in lo_feeds.items():
        for x in xs:
            vertical(canvas, x, quad_below[0], quad_above[1], rail_stops(quad_rails, net), FEED)
        canvas.label(MET4, net, xs[0], sum(quad_rails[1][net]) / 2)

    # DUMMIES AT THE ROW ENDS
    for x0, span, y0, height, length, tie in ((gm_x0, gm_span, gm_y0, gm_height, gm_length, tap_low),
                                              (quad_x0, quad_span, quad_y0, quad_height, quad_length, tap_high)):
        width = row_length(2, length)
        dummy(canvas, x0 - DIFF_SPACE - width, y0, height, length, tie)
        dummy(canvas, x0 + span + DIFF_SPACE, y0, height, length, tie)
        margin = DIFF_SPACE + width + 0.125
        canvas.rect(NSDM, x0 - margin, y0 - 0.125, x0 + span + margin, y0 + height + 0.125)
        for band in bands(y0, height):
            npc_band(canvas, band, x0 - DIFF_SPACE - width, x0 + span + DIFF_SPACE + width)
    core_half = max(gm_span / 2 + DIFF_SPACE + row_length(2, gm_length),
                    quad_span / 2 + DIFF_SPACE + row_length(2, quad_length))
    tap_strip(canvas, -core_half, tap_low, core_half, tap_high)

    # The met2 over the tap strip shields the outer rails of the two facing bands, which
    # otherwise coupled RFGN to LOGP and not RFGP to LOGN. The outermost bands get the same
    # VSS line at the same distance, so each gate net sees one.
    canvas.rect(MET2, -core_half, tap_low, core_half, tap_high)
    canvas.via1(-core_half, tap_low, core_half, tap_high)
    shields = ((gm_below[0] - 1.1, gm_below[0] - 0.6), (quad_above[1] + 0.6, quad_above[1] + 1.1))

    # LOADS
    load_y0 = quad_above[1] + 1.8
    heads = [draw_resistor(canvas, x, load_y0, load_width, length) for x, length in zip(centres, lengths)]
    load_top = load_y0 + 2 * HEAD + max(lengths)
    outline = (centres[0] - load_width / 2, load_y0, centres[-1] + load_width / 2, load_top)
    canvas.rect(PSDM, outline[0] - 0.11, outline[1] - 0.11, outline[2] + 0.11, outline[3] + 0.11)
    canvas.rect(RPM, outline[0] - 0.2, outline[1] - 0.2, outline[2] + 0.2, outline[3] + 0.2)
    vdd = (heads[2][1][0], heads[2][1][1], heads[3][1][2], heads[3][1][3])
    canvas.rect(MET1, *vdd)

    # each switched load's lower head joins its load's lower head on the IF net
    for outer, inner in ((1, 2), (4, 3)):
        left, right = sorted((heads[outer][0], heads[inner][0]))
        canvas.rect(MET1, left[0], left[1], right[2], left[3])

    # GUARD RING
    ring = 0.6
    inner_x = max(core_half, outline[2]) + 1.4
    inner_low = gm_below[0] - 1.4
    inner_high = load_top + 1.4
    for box in ((-inner_x - ring, inner_low - ring, inner_x + ring, inner_low),
                (-inner_x - ring, inner_high, inner_x + ring, inner_high + ring),
                (-inner_x - ring, inner_low, -inner_x, inner_high),
                (inner_x, inner_low, inner_x + ring, inner_high)):
        tap_strip(canvas, *box)
    for x_end in (-inner_x, inner_x):
        canvas.rect(MET1, x_end, tap_low, (core_half if x_end > 0 else -core_half), tap_high)
    for low, high in shields:
        canvas.rect(MET1, -inner_x, low, inner_x, high)
        canvas.rect(MET2, -core_half, low, core_half, high)
        canvas.via1(-core_half, low, core_half, high)
    for index, direction in ((0, -1), (5, +1)):
        for head in heads[index]:
            edge = head[0] if direction < 0 else head[2]
            canvas.rect(MET1, direction * inner_x, head[1], edge, head[3])

    # GM DRAIN ROUTES
    # met4 verticals mirrored about the centre line, each from the lower gm drain strap to the
    # quad's GM drain strap, so each crosses the same straps and rails
    low = min(gm_tracks["GMDP"][0], gm_tracks["GMDN"][0])
    for (x, wide, net), island in zip(gmd_wires, islands):
        if not island[0] + 0.4 <= x <= island[1] - 0.4:
            raise SystemExit(f"the {net} route at x = {x} um misses its quad island")
        stops = ((*gm_tracks[net], MET3), (*quad_tracks["GMD"], MET2))
        vertical(canvas, x, low, quad_tracks["GMD"][1], stops, wide)
        canvas.label(MET4, net, x, (tap_low + tap_high) / 2)

    # IF ROUTES
    # straight up from the quad to the loads; both start at the lower IF strap, so each crosses
    # the other IF strap and both LO rails
    for (x, _, net), head in zip(if_wires, (heads[2][0], heads[3][0])):
        vertical(canvas, x, quad_tracks["LOW"][0], head[3],
                 ((*quad_tracks["LOW"], MET3), (head[1] + 0.3, head[3] - 0.3, MET1)))
        canvas.label(MET4, net, x, (quad_above[1] + load_y0) / 2)

    # TAIL
    # up to the GMDN strap, so that it crosses both drain straps
    vertical(canvas, 0.0, inner_low - ring - 0.5, gm_tracks["GMDN"][1], ((*gm_tracks["TAIL"], MET2),))
    canvas.label(MET4, "TAIL", 0, inner_low - ring - 0.2)

    # PORT LABELS
    canvas.label(MET1, "VDD", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)
    for net, head in (("LSWP", heads[1][1]), ("LSWN", heads[4][1])):
        canvas.label(MET1, net, (head[0] + head[2]) / 2, (head[1] + head[3]) / 2)
    canvas.label(MET1, "VSS", -core_half + 0.3, (tap_low + tap_high) / 2)

    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    bbox = canvas.top.dbbox()
    print(f"gilbert_core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
    print_gate_resistance()
    source_tap = sum(quad_tracks["GMD"]) / 2 - quad_y0
    print_li_resistance((
        ("gm drain", strip_resistance(gm_height, [], [sum(gm_tracks["GMDP"]) / 2 - gm_y0]), gm_fingers // 2),
        ("switch source", strip_resistance(quad_height, [source_span], [source_tap]), (quad_fingers + 1) / 2),
        ("switch drain on the higher IF strap",
         strip_resistance(quad_height, [], [sum(quad_tracks["HIGH"]) / 2 - quad_y0]), quad_fingers // 2),
    ))
    if len(sys.argv) > 2:
        names = {"P": "P", "N": "N", "SW1": "1", "SW2": "2", "SW3": "3", "SW4": "4"}
        marks = [(names[owner], (left + right) / 2, gm_y0 + gm_height / 2) for owner, left, right in gm_bars]
        marks += [(names[owner], (left + right) / 2, quad_y0 + quad_height / 2) for owner, left, right in quad_bars]
        for x0, span, y0, height, length in ((gm_x0, gm_span, gm_y0, gm_height, gm_length),
                                             (quad_x0, quad_span, quad_y0, quad_height, quad_length)):
            width = row_length(2, length)
            for x in (x0 - DIFF_SPACE - width / 2, x0 + span + DIFF_SPACE + width / 2):
                marks.append(("d", x, y0 + height / 2))
        for text, x, length in zip(("dummy", "RLSP", "RLP", "RLN", "RLSN", "dummy"), centres, lengths):
            marks.append((text, x, load_y0 + HEAD + length / 2))
        plot(out, Path(sys.argv[2]), marks)


# PLOT
# doc/gilbert_core_layout.png is generated here (make layout-plot). Implants and cuts are hidden
# so that the rows and routes read at this scale.

COLOURS = {
    DIFF: ("#8fd18f", "diffusion green"),
    POLY: ("#d62728", "poly red"),
    MET1: ("#1f77b4", "met1 blue"),
    MET2: ("#17becf", "met2 cyan"),
    MET3: ("#b8860b", "met3 gold"),
    MET4: ("#9467bd", "met4 purple"),
}
MARKS = (250, 0)
CAPTION = [
    "gilbert_core, drawn by layout/gilbert_core.py. Black letters over the rows name the gate of each run",
    "of two-finger units: P and N the gm devices XMGMP and XMGMN, 1 to 4 the switches XMSW1 to XMSW4, d a dummy.",
    "Port names are the metal labels. Colours: " + ", ".join(name for _, name in COLOURS.values())
    + "; the loads are poly, and the taps and guard ring lie under met1.",
]


def plot(gds, png, marks):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    drawn = view.cellview(index).layout()
    cell = drawn.top_cell()
    box = cell.bbox()
    layer = drawn.layer(*MARKS)
    for text, x, y in marks:
        mark = db.Text(text, db.Trans(nm(x), nm(y)))
        mark.halign = db.HAlign.HAlignCenter
        mark.valign = db.VAlign.VAlignCenter
        cell.shapes(layer).insert(mark)
    for line, words in enumerate(CAPTION):
        caption = db.Text(words, db.Trans(box.left, box.bottom - 1500 - 1300 * line))
        cell.shapes(layer).insert(caption)
    view.add_missing_layers()
    for properties in view.each_layer():
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in COLOURS or source == MARKS or source in LABEL.values()
        if source in COLOURS:
            properties.fill_color = int(COLOURS[source][0][1:], 16)
            properties.frame_color = properties.fill_color
            properties.dither_pattern = 0 if source == DIFF else 5
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 1250)


if __name__ == "__main__":
    main()
