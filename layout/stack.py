import dataclasses

from devices import (BUS, BUS_PITCH, HEAD, HEAD_GAP, MET1, MET2, MET3, MET4, RING, TAP_WIDTH, Block, Bus, mim, mos_row,
                     resistor, strap, tap_strip, via1, via2, via3)

STRAP_PITCH = 1.2
WELL_MARGIN = 3.3          # wells inside the block outline
LEFT = WELL_MARGIN + RING + 0.6

# Spacing between the outlines of neighbouring items, by their well: n-wells of other nets
# 2.0, deep n-well to another n-well 4.5 (the ring reaches 0.5 past the deep n-well), deep
# n-wells 6.3, 5 V n diffusion to an n-well 0.34.
GAPS = {("cap", "sub"): 1.5, ("cap", "p"): 1.5, ("cap", "iso"): 1.5, ("cap", "res"): 1.5, ("cap", "cap"): 1.5,
        ("sub", "sub"): 0.8, ("sub", "p"): 1.0, ("p", "p"): 2.2, ("iso", "sub"): 1.0, ("iso", "p"): 4.2,
        ("iso", "iso"): 6.0, ("res", "sub"): 1.2, ("res", "p"): 1.5, ("res", "iso"): 1.5, ("res", "res"): 1.2}


@dataclasses.dataclass
class Mos:
    kind: str
    length: float
    width: float
    gates: list
    columns: list
    body: str
    isolated: bool = False
    dummies: bool = True

    @property
    def well(self):
        return "p" if self.kind == "p" else "iso" if self.isolated else "sub"


@dataclasses.dataclass
class Resistors:
    width: float
    chains: list           # (first net, last net, [segment lengths])
    well = "res"


@dataclasses.dataclass
class Capacitors:
    caps: list             # (top plate net, bottom plate net, width, length)
    well = "cap"


def gap(first, second):
    return GAPS.get((first, second)) or GAPS[(second, first)]


def below(mos):
    """Height from a row's diffusion down to the bottom of its lower tap (and ring)."""
    gate_nets = [net for net in dict.fromkeys(mos.gates[1:-1] if mos.dummies else mos.gates) if net != mos.body]
    height = HEAD_GAP + HEAD + 0.6 + (len(gate_nets) - 1) * BUS_PITCH + BUS / 2 + 0.5 + TAP_WIDTH
    if mos.kind == "p":
        height += 0.44
    if mos.isolated:
        height += 0.5 + RING
    return height


def resistor_bank(canvas, x, y, item):
    """Vertical res_high_po bars side by side, each chain's bars in series by met1 at alternate
    ends. Terminals reach met2 lanes below or above the bars, and a p tap runs along the top.
    Returns the outline and the buses."""
    pitch = item.width + 2.2
    longest = max(max(chain[2]) for chain in item.chains)
    nets = {net for chain in item.chains for net in chain[:2]}
    base = y + len(nets) * BUS_PITCH + 1.0
    terminals = []
    bar = 0
    for first, last, lengths in item.chains:
        pads = []
        for length in lengths:
            pads.append(resistor(canvas, x + bar * pitch, base, item.width, length))
            bar += 1
        for index in range(len(pads) - 1):
            joint = 1 if index % 2 == 0 else 0          # tops, then bottoms
            a, b = pads[index][joint], pads[index + 1][joint]
            canvas.box(MET1, a[0] - 0.2, a[1] - 0.2, b[0] + 0.2, a[1] + 0.2)
        terminals.append((first, pads[0][0], "down"))
        terminals.append((last, pads[-1][1] if len(pads) % 2 else pads[-1][0], "up" if len(pads) % 2 else "down"))
    right = x + pitch * bar
    top = base + longest + 2 * 2.08
    buses, lanes = [], {}
    lane = {"down": y + 0.2 + BUS / 2, "up": top + 0.9}
    for net, (px, py), way in terminals:
        if (net, way) not in lanes:
            lanes[(net, way)] = lane[way]
            canvas.box(MET2, x, lane[way] - BUS / 2, right, lane[way] + BUS / 2)
            buses.append(Bus(net, MET2, x, right, lane[way]))
            lane[way] += BUS_PITCH
        lane_y = lanes[(net, way)]
        canvas.box(MET1, px - 0.2, min(py, lane_y - 0.16), px + 0.2, max(py, lane_y + 0.16))
        via1(canvas, px, lane_y)
    tap_y = lane["up"] + 0.3
    buses.append(tap_strip(canvas, x, right, tap_y, "VSS", "p"))
    return (x, y, right, tap_y + TAP_WIDTH), buses


def capacitor_bank(canvas, x, y, item):
    """MIM capacitors side by side above two met2 lanes for each: the bottom plate reaches its
    lane through a met3 tab, the top plate through a met4 tab, via3 and a met3 island."""
    buses = []
    lanes = []
    for top_net, bottom_net, _, _ in item.caps:
        for net in (bottom_net, top_net):
            if net not in lanes:
                lanes.append(net)
    lane_y = {net: y + 0.2 + BUS / 2 + index * BUS_PITCH for index, net in enumerate(lanes)}
    base = y + len(lanes) * BUS_PITCH + 2.0
    cursor = x + 0.5
    for top_net, bottom_net, width, length in item.caps:
        bottom, top = mim(canvas, cursor, base, width, length)
        # bottom plate tab at the left edge
        tab_x = cursor + 0.5
        canvas.box(MET3, tab_x - 0.2, lane_y[bottom_net] - 0.2, tab_x + 0.2, bottom[1] + 0.5)
        via2(canvas, tab_x, lane_y[bottom_net])
        # top plate tab at the right edge, down past the bottom plate to a met3 island
        tab_x = cursor + width - 0.5
        island_y = lane_y[top_net] + 0.6
        canvas.box(MET4, tab_x - 0.3, island_y - 0.3, tab_x + 0.3, top[1] + 0.5)
        via3(canvas, tab_x, island_y)
        canvas.box(MET3, tab_x - 0.2, lane_y[top_net] - 0.2, tab_x + 0.2, island_y + 0.2)
        via2(canvas, tab_x, lane_y[top_net])
        cursor += width + 2.0
    right = cursor
    for net in lanes:
        canvas.box(MET2, x, lane_y[net] - BUS / 2, right, lane_y[net] + BUS / 2)
        buses.append(Bus(net, MET2, x, right, lane_y[net]))
    top_edge = base + max(cap[3] for cap in item.caps) + 0.2
    return (x, y, right, top_edge), buses


def draw(canvas, x, y, items, pin_nets, ring_net="VDD", first=()):
    """Draws items bottom up at x + LEFT, a strap channel to their right, and pins on the top
    edge for pin_nets. Every net of the items gets a strap; straps of pin_nets reach the top.
    The straps of the nets in first come first in the channel, in that order."""
    left = x + LEFT
    cursor = y + WELL_MARGIN + 0.6
    previous = None
    outlines, buses, rings = [], [], []
    for item in items:
        if previous is not None:
            cursor += gap(previous, item.well)
        if isinstance(item, Resistors):
            outline, item_buses = resistor_bank(canvas, left, cursor, item)
            buses += item_buses
        elif isinstance(item, Capacitors):
            outline, item_buses = capacitor_bank(canvas, left, cursor, item)
            buses += item_buses
        else:
            row = mos_row(canvas, left, cursor + below(item), item.kind, item.length, item.width, item.gates,
                          item.columns, item.body, "isolated" if item.isolated else "plain", item.dummies)
            outline = (row.x1, row.y1, row.x2, row.y2)
            buses += row.all_buses
            if item.isolated:
                rings.append(row.well)
        outlines.append(outline)
        cursor = outline[3]
        previous = item.well

    # STRAP CHANNEL
    nets = list(dict.fromkeys(list(first) + [bus.net for bus in buses] + [ring_net] * bool(rings)))
    channel = max(outline[2] for outline in outlines) + RING + 1.0
    positions = {net: channel + 0.6 + index * STRAP_PITCH for index, net in enumerate(nets)}
    top = cursor + WELL_MARGIN
    extended = []
    for bus in buses:
        end = positions[bus.net] + 0.4
        canvas.box(MET2, bus.x2, bus.y - BUS / 2, end, bus.y + BUS / 2)
        extended.append(Bus(bus.net, MET2, bus.x1, end, bus.y))

    # RING TIES on the top strip of each ring
    for outer in rings:
        tie_y = outer[3] - RING / 2
        via1(canvas, outer[2] - 1.2, tie_y)
        canvas.box(MET2, outer[2] - 1.4, tie_y - BUS / 2, positions[ring_net] + 0.4, tie_y + BUS / 2)
        extended.append(Bus(ring_net, MET2, outer[2] - 1.4, positions[ring_net] + 0.4, tie_y))

    pins = {}
    for net, strap_x in positions.items():
        ys = [bus.y for bus in extended if bus.net == net]
        low = min(ys) - 0.3
        high = top if net in pin_nets else max(ys) + 0.3
        strap(canvas, net, strap_x, low, high, extended)
        if net in pin_nets:
            pins[net] = [strap_x]
    missing = set(pin_nets) - set(pins)
    if missing:
        raise ValueError(f"pins with no bus in the block: {sorted(missing)}")
    return Block((x, y, positions[nets[-1]] + 1.6, top), pins)
