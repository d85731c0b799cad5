import dataclasses

import klayout.db as db

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
POLY = (66, 20)
RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES
# Values in um from the kit's Magic and KLayout decks; the few that are larger than the rule
# leave room for the 5 nm grid.
GRID = 0.005
CUT = 0.17                 # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA = 0.15                 # via1
VIA_PITCH = 0.32
VIA2_SIZE = 0.2
VIA2_PITCH = 0.4
SD = 0.45                  # source or drain between gates, licon 0.14 from each gate
END = 0.45                 # diffusion beyond the outer gates
GATE_EXT = 0.3             # poly past the diffusion
HEAD_GAP = 0.36            # diffusion edge to poly head, licon.14 with margin
HEAD = 0.37                # poly head height
MET1_WIDTH = 0.26
BUS = 0.4                  # met2 bus width
BUS_PITCH = 0.9
TAP_WIDTH = 0.41
WELL_ENCLOSURE = 0.34      # nwell around 5 V p diffusion and n tap (0.33)
IMPLANT = 0.125
HVNTM_ENCLOSURE = 0.185
RING = 1.6                 # n-well ring of an isolated p-well
RING_OUT = 0.5             # ring outside the deep n-well edge
RING_IN = 1.1              # ring inside the deep n-well edge


def snap(value):
    return round(value / GRID) * GRID


@dataclasses.dataclass
class Bus:
    net: str
    layer: tuple
    x1: float
    x2: float
    y: float               # centre
    width: float = BUS


@dataclasses.dataclass
class Block:
    outline: tuple         # x1, y1, x2, y2
    pins: dict             # net -> x of each met3 pin on the top edge


class Canvas:
    """One cell of a klayout.db layout, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.indices = {}

    def _layer(self, layer):
        if layer not in self.indices:
            self.indices[layer] = self.layout.layer(*layer)
        return self.indices[layer]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.Box(round(snap(x1) * 1000), round(snap(y1) * 1000), round(snap(x2) * 1000), round(snap(y2) * 1000))
        self.cell.shapes(self._layer(layer)).insert(box)

    def label(self, layer, x, y, text):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self._layer(LABELS[layer])).insert(db.Text(text, round(snap(x) * 1000), round(snap(y) * 1000)))

    def bbox(self, layers=None):
        box = db.Box()
        for layer, index in self.indices.items():
            if layers is None or layer in layers:
                box += self.cell.bbox_per_layer(index)
        return tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))

    def write(self, path):
        self.layout.write(str(path))


# CONTACTS

def cuts(canvas, layer, x1, y1, x2, y2, size, pitch, margin=0.0):
    """Fills a rectangle with square cuts at pitch, centred, each margin inside its edges."""
    spans = []
    for low, high in ((x1 + margin, x2 - margin), (y1 + margin, y2 - margin)):
        count = max(1, int((high - low - size) // pitch) + 1)
        start = (low + high) / 2 - ((count - 1) * pitch) / 2
        spans.append([snap(start + index * pitch) for index in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diff_contact(canvas, x, y1, y2, met1=True):
    """A column of licons on diffusion or tap from y1 to y2 at x, with li and met1 over it."""
    cuts(canvas, LICON, x - CUT / 2, y1, x + CUT / 2, y2, CUT, LICON_PITCH, 0.06 if y2 - y1 > 0.3 else 0.0)
    canvas.box(LI, x - CUT / 2, y1 - 0.02, x + CUT / 2, y2 + 0.02)
    if met1:
        cuts(canvas, MCON, x - CUT / 2, y1, x + CUT / 2, y2, CUT, MCON_PITCH, 0.06 if y2 - y1 > 0.3 else 0.0)
        canvas.box(MET1, x - MET1_WIDTH / 2, y1 - 0.02, x + MET1_WIDTH / 2, y2 + 0.02)


def via1(canvas, x, y):
    canvas.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    canvas.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(canvas, x, y):
    canvas.box(VIA2, x - VIA2_SIZE / 2, y - VIA2_SIZE / 2, x + VIA2_SIZE / 2, y + VIA2_SIZE / 2)
    canvas.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(canvas, x, y):
    canvas.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ROWS OF MOS FINGERS

@dataclasses.dataclass
class Row:
    x1: float
    y1: float
    x2: float
    y2: float
    buses: dict            # net -> Bus on met2 (the upper one where a net has two)
    columns: list          # x of each source or drain column
    gates: list            # x of each gate
    well: tuple = None     # nwell or ring outline, for spacing
    all_buses: list = None # every met2 bus of the row, the second bus of a diode or body included


def mos_row(canvas, x, y, kind, length, width, gates, columns, body, well="plain", dummy_ends=False,
            top_order=None, bottom_order=None):
    """Gate fingers side by side on one diffusion, each finger `width` wide and `length` long.

    gates holds the gate net of each finger, columns the net of each source or drain column
    (one more than the fingers). Source and drain columns rise on met1 to one met2 bus for
    each net above the row, the gates fall from their heads to one met2 bus for each gate net
    below it. The body tap is a strip above the buses, with its own met2 bus; a column whose
    net is the body rises to that strip. With dummy_ends the outer fingers are dummies whose
    gates are strapped to their outer columns.

    kind is "n" or "p". well: "plain" (n in substrate or p in an n-well), or "isolated"
    (n in a p-well on deep n-well, whose ring is tied to ring_net through the caller).
    Returns a Row with the outline and buses.
    """
    assert len(columns) == len(gates) + 1
    pitch = length + SD
    x0 = x + END                                   # left edge of the first gate
    gate_x = [snap(x0 + index * pitch + length / 2) for index in range(len(gates))]
    column_x = [snap(x0 - SD / 2 + index * pitch) for index in range(len(columns))]
    column_x[0] = snap(x0 - END / 2 - 0.0)
    column_x[-1] = snap(x0 + len(gates) * pitch - SD + END / 2)
    right = snap(x0 + len(gates) * pitch - SD + END)

    # DIFFUSION AND GATES
    canvas.box(DIFF, x, y, right, y + width)
    head_top = y - HEAD_GAP
    head_bottom = head_top - HEAD
    for gate in gate_x:
        canvas.box(POLY, gate - length / 2, y + width + GATE_EXT, gate + length / 2, head_bottom)
        half = max(length, 0.37) / 2
        canvas.box(POLY, gate - half, head_top, gate + half, head_bottom)
        canvas.box(LICON, gate - CUT / 2, (head_top + head_bottom) / 2 - CUT / 2, gate + CUT / 2, (head_top + head_bottom) / 2 + CUT / 2)
    canvas.box(NPC, x + END - 0.1, head_top + 0.03, right - END + 0.1, head_bottom - 0.03)

    # SOURCE AND DRAIN COLUMNS
    for column in column_x:
        diff_contact(canvas, column, y + 0.04, y + width - 0.04)

    # BUSES ABOVE: one per source or drain net, body strip last
    body_nets = [net for net in dict.fromkeys(columns) if net != body]
    order = top_order or body_nets
    buses = {}
    bus_y = y + width + GATE_EXT + 0.5
    for net in order:
        buses[net] = Bus(net, MET2, x, right, snap(bus_y))
        canvas.box(MET2, x, bus_y - BUS / 2, right, bus_y + BUS / 2)
        bus_y += BUS_PITCH
    tap_y = snap(bus_y + 0.2)
    for column, net in zip(column_x, columns):
        target = buses[net].y if net != body else tap_y + TAP_WIDTH / 2
        canvas.box(MET1, column - MET1_WIDTH / 2, y + width - 0.1, column + MET1_WIDTH / 2, target + 0.16)
        if net != body:
            via1(canvas, column, target)

    # BODY TAP STRIPS above and below, so no diffusion lies 15 um or more from a tap (LU.2, LU.3)
    tap_kind = "p" if kind == "n" else "n"
    buses[body] = tap_strip(canvas, x, right, tap_y, body, tap_kind)
    extra = [buses[body]]
    top = tap_y + TAP_WIDTH

    # BUSES BELOW: one per gate net
    real = gates[1:-1] if dummy_ends else gates
    gate_nets = bottom_order or [net for net in dict.fromkeys(real)]
    bus_y = head_bottom - 0.6
    diodes = []
    for net in gate_nets:
        if net == body:
            continue
        if net in buses:
            diodes.append((net, buses[net].y, snap(bus_y)))
        if net in buses:
            extra.append(Bus(net, MET2, x, right, snap(bus_y)))
        else:
            buses[net] = Bus(net, MET2, x, right, snap(bus_y))
        canvas.box(MET2, x, bus_y - BUS / 2, right, bus_y + BUS / 2)
        bus_y -= BUS_PITCH
    bottom_tap = snap(bus_y + BUS_PITCH - BUS / 2 - 0.5 - TAP_WIDTH)
    extra.append(tap_strip(canvas, x, right, bottom_tap, body, tap_kind))
    bottom = bottom_tap
    head_centre = (head_top + head_bottom) / 2
    for index, (gate, net) in enumerate(zip(gate_x, gates)):
        canvas.box(LI, gate - CUT / 2, head_top + 0.02, gate + CUT / 2, head_bottom - 0.02)
        canvas.box(MCON, gate - CUT / 2, head_centre - CUT / 2, gate + CUT / 2, head_centre + CUT / 2)
        dummy = dummy_ends and index in (0, len(gates) - 1)
        if dummy:
            # strap the dummy gate to its outer column, which carries the source net
            column = column_x[0] if index == 0 else column_x[-1]
            canvas.box(MET1, min(gate, column) - 0.13, head_centre - 0.16, max(gate, column) + 0.13, head_centre + 0.16)
            canvas.box(MET1, column - MET1_WIDTH / 2, head_centre - 0.16, column + MET1_WIDTH / 2, y + 0.2)
            continue
        target = next(bus.y for bus in extra + list(buses.values()) if bus.net == net and bus.y < y)
        canvas.box(MET1, gate - 0.13, head_centre + 0.16, gate + 0.13, target - 0.16)
        via1(canvas, gate, target)

    # DIODES: a gate bus joined to the drain bus of the same net by met3 at the row's left end
    for index, (net, upper, lower) in enumerate(diodes):
        link = x + 0.3 + index * 1.0
        canvas.box(MET3, link - 0.2, lower - 0.2, link + 0.2, upper + 0.2)
        via2(canvas, link, upper)
        via2(canvas, link, lower)

    # IMPLANTS AND WELLS
    canvas.box(PSDM if kind == "p" else NSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    if kind == "n":
        canvas.box(HVNTM, x - HVNTM_ENCLOSURE, y - HVNTM_ENCLOSURE, right + HVNTM_ENCLOSURE, y + width + HVNTM_ENCLOSURE)
    outline = None
    if kind == "p":
        outline = (x - WELL_ENCLOSURE - 0.1, bottom - WELL_ENCLOSURE - 0.1, right + WELL_ENCLOSURE + 0.1, top + WELL_ENCLOSURE + 0.1)
        canvas.box(NWELL, *outline)
    elif well == "isolated":
        margin = 0.5
        inner = (x - margin, bottom - margin, right + margin, top + margin)
        outline = ring(canvas, inner)
    all_buses = list(buses.values()) + [bus for bus in extra if bus not in buses.values()]
    return Row(x, min(bottom, outline[1] if outline else bottom), right,
               max(top, outline[3] if outline else top), buses, column_x, gate_x, outline, all_buses)


def tap_strip(canvas, x1, x2, y, net, kind):
    """A tap strip from x1 to x2 at y (its lower edge), with li, met1 and a met2 bus of net over it."""
    canvas.box(TAP, x1, y, x2, y + TAP_WIDTH)
    cuts(canvas, LICON, x1 + 0.12, y, x2 - 0.12, y + TAP_WIDTH, CUT, LICON_PITCH, 0.0)
    canvas.box(LI, x1 + 0.05, y + 0.04, x2 - 0.05, y + TAP_WIDTH - 0.04)
    cuts(canvas, MCON, x1 + 0.12, y, x2 - 0.12, y + TAP_WIDTH, CUT, MCON_PITCH, 0.0)
    canvas.box(MET1, x1, y, x2, y + TAP_WIDTH)
    centre = snap(y + TAP_WIDTH / 2)
    for index in range(int((x2 - x1 - 0.4) // 2.0) + 1):
        via1(canvas, x1 + 0.2 + index * 2.0, centre)
    canvas.box(MET2, x1, centre - BUS / 2, x2, centre + BUS / 2)
    canvas.box(PSDM if kind == "p" else NSDM, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + TAP_WIDTH + IMPLANT)
    return Bus(net, MET2, x1, x2, centre)


def ring(canvas, inner):
    """Deep n-well whose edge lies RING_IN inside the given outline's ring, an n-well ring with an
    n tap on met1 around it. Returns the ring's outer outline. The caller ties the ring's met1
    to VDD."""
    x1, y1, x2, y2 = inner
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    deep = (outer[0] + RING_OUT, outer[1] + RING_OUT, outer[2] - RING_OUT, outer[3] - RING_OUT)
    canvas.box(DNWELL, *deep)
    for side in (
        (outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2), (x2, y1, outer[2], y2),
    ):
        canvas.box(NWELL, *side)
    # n tap in the middle of the ring
    middle = RING / 2
    tx1, ty1, tx2, ty2 = outer[0] + middle - 0.2, outer[1] + middle - 0.2, outer[2] - middle + 0.2, outer[3] - middle + 0.2
    for side in ((tx1, ty1, tx2, ty1 + 0.4), (tx1, ty2 - 0.4, tx2, ty2), (tx1, ty1, tx1 + 0.4, ty2), (tx2 - 0.4, ty1, tx2, ty2)):
        canvas.box(TAP, *side)
        canvas.box(NSDM, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
        canvas.box(LI, side[0] + 0.04, side[1] + 0.04, side[2] - 0.04, side[3] - 0.04)
        canvas.box(MET1, *side)
    for x1c, y1c, x2c, y2c in ((tx1 + 0.6, ty1, tx2 - 0.6, ty1 + 0.4), (tx1 + 0.6, ty2 - 0.4, tx2 - 0.6, ty2),
                               (tx1, ty1 + 0.6, tx1 + 0.4, ty2 - 0.6), (tx2 - 0.4, ty1 + 0.6, tx2, ty2 - 0.6)):
        cuts(canvas, LICON, x1c, y1c, x2c, y2c, CUT, LICON_PITCH * 2)
        cuts(canvas, MCON, x1c, y1c, x2c, y2c, CUT, MCON_PITCH * 2)
    return outer


# PASSIVES

def resistor(canvas, x, y, width, length, vertical=True):
    """res_high_po of one straight body from (x, y), heads with their contacts at both ends.
    Returns the centres of the two heads' met1 pads, (start, end)."""
    head = 2.08
    along = length + 2 * head
    if vertical:
        poly = (x, y, x + width, y + along)
    else:
        poly = (x, y, x + along, y + width)
    canvas.box(POLY, *poly)
    if vertical:
        canvas.box(RESISTOR, x, y + head, x + width, y + head + length)
        canvas.box(RPM, x - 0.29, y - 0.2, x + width + 0.29, y + along + 0.2)
    else:
        canvas.box(RESISTOR, x + head, y, x + head + length, y + width)
        canvas.box(RPM, x - 0.2, y - 0.29, x + along + 0.2, y + width + 0.29)
    canvas.box(NPC, poly[0] - 0.095, poly[1] - 0.095, poly[2] + 0.095, poly[3] + 0.095)
    canvas.box(PSDM, poly[0] - 0.2, poly[1] - 0.2, poly[2] + 0.2, poly[3] + 0.2)
    ends = []
    for start in (True, False):
        if vertical:
            hy1 = y + 0.2 if start else y + along - 0.2 - 0.5
            box = (x + 0.08, hy1, x + width - 0.08, hy1 + 0.5)
        else:
            hx1 = x + 0.2 if start else x + along - 0.2 - 0.5
            box = (hx1, y + 0.08, hx1 + 0.5, y + width - 0.08)
        cuts(canvas, LICON, *box, CUT, LICON_PITCH if width < 1 else 0.36)
        canvas.box(LI, *box)
        cuts(canvas, MCON, *box, CUT, MCON_PITCH)
        canvas.box(MET1, box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        ends.append(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    return ends


def mim(canvas, x, y, width, length):
    """cap_mim_m3_1: capm of width by length on a met3 bottom plate, met4 top plate through via3.
    Returns the met3 outline (bottom plate) and the met4 outline (top plate)."""
    canvas.box(CAPM, x, y, x + width, y + length)
    bottom = (x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    canvas.box(MET3, *bottom)
    cuts(canvas, VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.4)
    top = (x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    canvas.box(MET4, *top)
    return bottom, top


def strap(canvas, net, x, y1, y2, buses):
    """A vertical met3 strap at x from y1 to y2, with via2 to every met2 bus of net that it
    crosses. buses is a list of Bus."""
    canvas.box(MET3, x - 0.2, y1, x + 0.2, y2)
    for bus in buses:
        if bus.net == net and bus.x1 + 0.2 <= x <= bus.x2 - 0.2 and y1 <= bus.y <= y2:
            via2(canvas, x, bus.y)
