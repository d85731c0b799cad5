import dataclasses

from devices import (BUS, BUS_PITCH, END, HEAD, HEAD_GAP, HVNTM, HVNTM_ENCLOSURE, IMPLANT, MET1, MET2,
                     NSDM, NWELL, PSDM, SD, TAP_WIDTH, WELL_ENCLOSURE, Block, Bus, mos_row, snap, strap)

# UNIT PLACEMENT
# One character per unit finger, top row first: segment 0 to 5, I for an input unit, X for the fixed unit.
# Units share their drain column in pairs, so the two odd units (0 and X) end a diffusion at the break "|".
PATTERN = [
    "555544552255445555",
    "445533II0|1II335544",
    "445533II1|XII335544",
    "555544552255445555",
]
UNITS = {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32, "I": 8, "X": 1}
CENTROID = "12345I"        # units whose centroid must be the array's centre
DUMMY = "D"
BREAK = "|"

UNIT_LENGTH = 20.0
BREAK_GAP = 0.4            # diffusion spacing at the centre break
ROW_GAP = 0.7              # tap strips of neighbouring rows clear the implant spacing
COLUMN_GAP = 2.5           # between the switch column's rows, n-wells 2 um apart
EDGE = 1.5                 # diffusion, tap and metal inside the outline
WELL_EDGE = 3.5            # n-wells inside the outline
CHANNEL = 6.0              # array to switch column
STRAP_PITCH = 1.2
SWITCH = (1.0, 1.0)        # L, W
INVERTER = (0.5, 0.5)      # L, W of each of the two fingers of an inverter half


@dataclasses.dataclass
class Mirror:
    kind: str
    width: float
    gate: str
    rail: str
    drains: dict           # unit character -> drain net
    dummy_gate: str        # own bus below the row, strapped to the rail


@dataclasses.dataclass
class Switches:
    kind: str
    body: str
    mirror_side: str       # switched by the code bit
    output_side: str       # switched by its complement
    segment: str
    code: str


P_DAC = Mirror("n", 3.0, "GDP", "VSS", {**{str(k): f"PD{k}" for k in range(6)}, "I": "DP", "X": "FBO"}, "VSS_DUMMY")
N_DAC = Mirror("p", 6.0, "GDN", "VDD", {**{str(k): f"ND{k}" for k in range(6)}, "I": "DN", "X": "FTM"}, "VDD_DUMMY")
P_SWITCHES = Switches("n", "VSS", "FBM", "FBO", "PD", "TP")
N_SWITCHES = Switches("p", "VDD", "FTM", "FTO", "ND", "TN")


def check_pattern():
    rows = [row.replace(BREAK, "") for row in PATTERN]
    places = {}
    for row_index, row in enumerate(rows):
        assert len(row) == len(rows[0])
        for column, unit in enumerate(row):
            places.setdefault(unit, []).append((row_index, column))
    assert {unit: len(spots) for unit, spots in places.items()} == UNITS
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for unit in CENTROID:
        spots = places[unit]
        assert (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots)) == centre, unit


def below(gate_nets):
    """Height of a row under its diffusion: gate heads, gate buses and the lower tap."""
    return HEAD_GAP + HEAD + 0.6 + (len(gate_nets) - 1) * BUS_PITCH + BUS / 2 + 0.5 + TAP_WIDTH


def finger_span(count, length):
    return count * (length + SD) - SD + 2 * END


def unit_columns(units, mirror):
    """Column nets of one diffusion: rail between pairs, each drain shared by two units of one net."""
    net = mirror.rail if units[0] == DUMMY else mirror.drains[units[0]]
    columns = [net]
    for unit in units:
        drain = mirror.rail if unit == DUMMY else mirror.drains[unit]
        if net == mirror.rail:
            net = drain
        elif net == drain:
            net = mirror.rail
        else:
            raise ValueError(f"unit {unit} next to a {net} column")
        columns.append(net)
    return columns


def register(buses, bus, rename):
    buses.append(Bus(rename.get(bus.net, bus.net), MET2, bus.x1, bus.x2, bus.y))


# UNIT ARRAY

def unit_array(canvas, x, y, mirror, buses):
    """The 72 units in PATTERN with a ring of dummies. Returns the top of the array."""
    rename = {mirror.dummy_gate: mirror.rail}
    units = len(PATTERN[0].replace(BREAK, ""))
    full = finger_span(units + 2, UNIT_LENGTH)
    texts = [DUMMY * (units + 2)] + [DUMMY + row + DUMMY for row in reversed(PATTERN)] + [DUMMY * (units + 2)]
    bottom = y + (WELL_ENCLOSURE + 0.1 if mirror.kind == "p" else 0.0)
    wells = []
    for text in texts:
        pieces = text.split(BREAK)
        gate_nets = [net for net in (mirror.gate, mirror.dummy_gate)
                     if any((unit == DUMMY) == (net == mirror.dummy_gate) for unit in text.replace(BREAK, ""))]
        drain_nets = list(dict.fromkeys(mirror.drains[unit] for unit in text if unit not in (DUMMY, BREAK)))
        span = sum(finger_span(len(piece), UNIT_LENGTH) for piece in pieces) + BREAK_GAP * (len(pieces) - 1)
        left = x + (full - span) / 2
        diffusion = bottom + below(gate_nets)
        rows = []
        for piece in pieces:
            gates = [mirror.dummy_gate if unit == DUMMY else mirror.gate for unit in piece]
            row = mos_row(canvas, left, diffusion, mirror.kind, UNIT_LENGTH, mirror.width, gates,
                          unit_columns(piece, mirror), mirror.rail, top_order=drain_nets, bottom_order=gate_nets)
            rows.append(row)
            left = row.x2 + BREAK_GAP
        for first, second in zip(rows, rows[1:]):
            join(canvas, first, second, mirror, diffusion)
        for bus in rows[0].all_buses:
            register(buses, Bus(bus.net, MET2, rows[0].x1, rows[-1].x2, bus.y), rename)
        wells.append((rows[0].x1, rows[0].y1, rows[-1].x2, max(row.y2 for row in rows)))
        bottom = max(row.y2 for row in rows) + ROW_GAP

    # one n-well for the whole PMOS array
    if mirror.kind == "p":
        canvas.box(NWELL, min(w[0] for w in wells) - WELL_ENCLOSURE - 0.1, wells[0][1],
                   max(w[2] for w in wells) + WELL_ENCLOSURE + 0.1, wells[-1][3])
    return bottom - ROW_GAP


def join(canvas, first, second, mirror, diffusion):
    """Bridges the buses, tap metal and implants across a diffusion break."""
    x1, x2 = first.x2, second.x1
    for bus in first.all_buses:
        canvas.box(MET2, x1, bus.y - BUS / 2, x2, bus.y + BUS / 2)
        if bus.net == mirror.rail:
            canvas.box(MET1, x1, bus.y - TAP_WIDTH / 2, x2, bus.y + TAP_WIDTH / 2)
            canvas.box(PSDM if mirror.kind == "n" else NSDM, x1 - 0.2, bus.y - TAP_WIDTH / 2 - IMPLANT,
                       x2 + 0.2, bus.y + TAP_WIDTH / 2 + IMPLANT)
    top = diffusion + mirror.width
    canvas.box(NSDM if mirror.kind == "n" else PSDM, x1 - 0.2, diffusion - IMPLANT, x2 + 0.2, top + IMPLANT)
    if mirror.kind == "n":
        canvas.box(HVNTM, x1 - 0.2, diffusion - HVNTM_ENCLOSURE, x2 + 0.2, top + HVNTM_ENCLOSURE)


# SWITCHES AND CODE INVERTERS

def switch_row(switches):
    """Gates and columns of the 12 steering switches, each segment node between its two switches."""
    sides = (switches.mirror_side, switches.output_side)
    gates, columns = [], []
    for k in range(6):
        outer, inner = sides[k % 2], sides[(k + 1) % 2]
        columns += [outer, f"{switches.segment}{k}"]
        for side in (outer, inner):
            gates.append(f"{switches.code}{k}" if side == switches.mirror_side else f"{switches.code}{k}B")
    columns.append(sides[0])
    return gates, columns


def inverter_row(switches, rail):
    gates, columns = [], [rail]
    for k in range(6):
        gates += [f"{switches.code}{k}"] * 2
        columns += [f"{switches.code}{k}B", rail]
    return gates, columns


def switch_column(canvas, x, y, right, switches, buses):
    """Switch row and the two inverter rows stacked, buses run out to right. Returns the top."""
    gates, columns = switch_row(switches)
    rows = [("n", INVERTER, *inverter_row(switches, "VSS"), "VSS"),
            ("p", INVERTER, *inverter_row(switches, "VDD"), "VDD"),
            (switches.kind, SWITCH, gates, columns, switches.body)]
    bottom = y
    for kind, (length, width), gates, columns, body in rows:
        gate_nets = list(dict.fromkeys(gates))
        if kind == "p":
            bottom += WELL_ENCLOSURE + 0.1
        row = mos_row(canvas, x, bottom + below(gate_nets), kind, length, width, gates, columns, body)
        for bus in row.all_buses:
            canvas.box(MET2, bus.x2, bus.y - BUS / 2, right, bus.y + BUS / 2)
            register(buses, Bus(bus.net, MET2, bus.x1, right, bus.y), {})
        bottom = row.y2 + COLUMN_GAP
    return bottom - COLUMN_GAP


# BLOCK

def draw(canvas, x, y):
    check_pattern()
    buses = []
    units = len(PATTERN[0].replace(BREAK, ""))
    array_x = x + WELL_EDGE + 1.0
    array_right = array_x + finger_span(units + 2, UNIT_LENGTH)

    # STRAP PLACES
    # Array straps sit over the right-hand dummies, column straps over the switch column. Column straps
    # of the P level end below the N level, so the N level reuses their places.
    array_nets = [["VSS", "GDP", "DP", "FBO"] + [f"PD{k}" for k in range(6)],
                  ["VDD", "GDN", "DN", "FTM"] + [f"ND{k}" for k in range(6)]]
    through = ["VSS", "VDD"] + [f"TP{k}" for k in range(6)] + ["FBM"]
    local = [[f"TP{k}B" for k in range(6)] + [f"PD{k}" for k in range(6)] + ["FBO"],
             [f"TN{k}" for k in range(6)] + ["FTO", "FTM"] + [f"TN{k}B" for k in range(6)]
             + [f"ND{k}" for k in range(6)]]
    pin_nets = {"VSS", "GDP", "DP", "FBO", "VDD", "GDN", "DN", "FTM", "FTO", "FBM"}
    pin_nets |= {f"T{side}{k}" for side in "PN" for k in range(6)}
    column_x = array_right + CHANNEL
    straps = {}            # (place, level, net) -> (x, pin)
    for level, nets in enumerate(array_nets):
        for index, net in enumerate(nets):
            x_strap = snap(array_right - 1.0 - (index + level * len(nets)) * STRAP_PITCH)
            straps[("array", level, net)] = (x_strap, net in pin_nets)
    for index, net in enumerate(through):
        straps[("column", 0, net)] = (snap(column_x + 0.6 + index * STRAP_PITCH), True)
    for level, nets in enumerate(local):
        for index, net in enumerate(nets):
            x_strap = snap(column_x + 0.6 + (len(through) + index) * STRAP_PITCH)
            straps[("column", level, net)] = (x_strap, net in pin_nets and net not in ("FBO", "FTM"))
    column_right = column_x + STRAP_PITCH * (len(through) + max(len(nets) for nets in local))

    # P-DAC LEVEL
    level_bottom = y + EDGE
    top = max(unit_array(canvas, array_x, level_bottom, P_DAC, buses),
              switch_column(canvas, column_x, level_bottom, column_right, P_SWITCHES, buses))
    jog_y = top + 1.0
    for net in ["VSS", "FBO"] + [f"PD{k}" for k in range(6)]:
        jog(canvas, net, straps[("array", 0, net)][0], straps[("column", 0, net)][0], jog_y, buses)
        jog_y += BUS_PITCH

    # N-DAC LEVEL
    level_bottom = jog_y + 1.0
    top = max(unit_array(canvas, array_x, level_bottom, N_DAC, buses),
              switch_column(canvas, column_x, level_bottom, column_right, N_SWITCHES, buses))
    jog_y = top + 1.0
    for net in ["VDD", "FTM"] + [f"ND{k}" for k in range(6)]:
        column = straps[("column", 0 if net == "VDD" else 1, net)][0]
        jog(canvas, net, straps[("array", 1, net)][0], column, jog_y, buses)
        jog_y += BUS_PITCH

    # STRAPS AND PINS
    y2 = snap(jog_y + 3.0)
    pins = {}
    for (_, _, net), (x_strap, pin) in straps.items():
        crossed = [bus.y for bus in buses if bus.net == net and bus.x1 + 0.2 <= x_strap <= bus.x2 - 0.2]
        strap(canvas, net, x_strap, min(crossed) - 0.2, y2 if pin else max(crossed) + 0.2, buses)
        if pin:
            pins.setdefault(net, []).append(round(x_strap, 3))
    return Block(outline=(x, y, snap(column_right + EDGE), snap(y2)), pins=pins)


def jog(canvas, net, x1, x2, y, buses):
    x1, x2 = sorted((x1, x2))
    canvas.box(MET2, x1 - 0.3, y - BUS / 2, x2 + 0.3, y + BUS / 2)
    buses.append(Bus(net, MET2, x1 - 0.3, x2 + 0.3, y))
