from devices import (BUS, BUS_PITCH, HEAD, HEAD_GAP, MET2, NWELL, RING, TAP_WIDTH, Block, Bus, mos_row, ring,
                     strap, via1)

STRAP_PITCH = 1.2
WELL_MARGIN = 3.3          # wells inside the block outline
DNW_TO_NWELL = 4.5


def below(gate_nets):
    """Height of a row's gate heads, gate buses and lower tap under its diffusion."""
    return HEAD_GAP + HEAD + 0.6 + (len(gate_nets) - 1) * BUS_PITCH + BUS / 2 + 0.5 + TAP_WIDTH


def pair_row(groups, source, a, b, tail=()):
    """Gates and columns for groups of A B B A finger pairs, then extra (gate, drain) finger pairs."""
    gates, columns = [source], [source, source]
    for _ in range(groups):
        for side in (a, b, b, a):
            gate, drain = side
            gates += [gate, gate]
            columns += [drain, source]
    for gate, drain in tail:
        gates += [gate, gate]
        columns += [drain, source]
    gates.append(source)
    columns.append(source)
    return gates, columns


def draw(canvas, x, y):
    left = x + WELL_MARGIN + RING + 0.5
    buses = []
    rows = {}

    # HANDOVER MIRROR: 5 input and 6 output units of 13/2, interleaved, in the substrate
    mirror_gates = ["NTI"] * 12 + ["VSS"]
    mirror_columns = ["NTI", "NTI", "VSS", "SN", "VSS", "NTI", "VSS", "SN", "VSS", "NTI", "VSS", "SN", "VSS", "VSS"]
    base = y + 1.0 + below(["NTI"])
    rows["mirror"] = mos_row(canvas, left, base, "n", 2.0, 13.0, mirror_gates, mirror_columns, "VSS", dummy_ends=True)

    # SN BLEED: a few nA that hold SN low while the N pair is off
    base = rows["mirror"].y2 + 0.8 + below(["VBN"])
    rows["bleed"] = mos_row(canvas, left, base, "n", 20.0, 0.42, ["VBN"], ["VSS", "SN"], "VSS")

    # N PAIR AND N-DAC TAIL: isolated p-well on SN, one ring around both rows
    # 32 fingers of 17.25 a side; wider stripes would leave diffusion 15 um or more from a tap.
    n_gates, n_columns = pair_row(8, "SN", ("VIP", "FTO"), ("VIN", "FTM"))
    ring_bottom = rows["bleed"].y2 + 1.0
    base = ring_bottom + RING + 0.5 + below(["VIP", "VIN"])
    rows["npair"] = mos_row(canvas, left, base, "n", 2.0, 17.25, n_gates, n_columns, "SN", dummy_ends=True)
    base = rows["npair"].y2 + 0.8 + below(["VIP", "VIN"])
    rows["ntail"] = mos_row(canvas, left, base, "n", 2.0, 2.2, ["SN", "VIP", "VIN", "SN"], ["SN", "SN", "DN", "SN", "SN"],
                            "SN", dummy_ends=True)
    inner = (left - 0.5, ring_bottom + RING, rows["npair"].x2 + 0.5, rows["ntail"].y2 + 0.5)
    outer = ring(canvas, inner)

    # P PAIR, HANDOVER SWITCH AND P-DAC TAIL: one n-well on SP
    # 60 fingers of 19.2 a side, A B B A by finger pairs.
    p_gates, p_columns = pair_row(15, "SP", ("VIP", "FBO"), ("VIN", "FBM"))
    deep_top = outer[3] - 0.5
    base = deep_top + DNW_TO_NWELL + 0.5 + below(["VIP", "VIN"])
    rows["ppair"] = mos_row(canvas, left, base, "p", 1.0, 19.2, p_gates, p_columns, "SP", dummy_ends=True)
    base = rows["ppair"].y2 + 0.8 + below(["VSW"])
    switch_gates, switch_columns = pair_row(0, "SP", None, None, tail=[("VSW", "NTI")] * 4)
    rows["switch"] = mos_row(canvas, left, base, "p", 1.0, 16.0, switch_gates, switch_columns, "SP", dummy_ends=True)
    base = rows["switch"].y2 + 0.8 + below(["VIP", "VIN"])
    rows["ptail"] = mos_row(canvas, left, base, "p", 1.0, 2.2, ["SP", "VIP", "VIN", "SP"], ["SP", "SP", "DP", "SP", "SP"],
                            "SP", dummy_ends=True)
    canvas.box(NWELL, rows["ppair"].well[0], rows["ppair"].well[1], rows["ppair"].well[2], rows["ptail"].well[3])

    # TAIL SOURCE: n-well on VDD
    base = rows["ptail"].well[3] + 2.1 + 0.44 + below(["VBP"])
    rows["tail"] = mos_row(canvas, left, base, "p", 2.0, 16.0, ["VDD"] + ["VBP"] * 8 + ["VDD"],
                           ["VDD", "VDD"] + ["SP", "VDD"] * 4 + ["VDD"], "VDD", dummy_ends=True)

    # STRAP CHANNEL at the right, one met3 strap for each net
    top = rows["tail"].well[3] + WELL_MARGIN
    right_end = max(row.x2 for row in rows.values()) + 1.5
    ring_x2 = outer[2]
    channel = max(right_end, ring_x2 + 1.0)
    nets = ["VIP", "VIN", "FBO", "FBM", "FTO", "FTM", "DP", "DN", "NTI", "VSW", "VBP", "VBN", "SP", "SN", "VDD", "VSS"]
    internal = {"SP", "SN"}
    positions = {net: channel + 0.6 + index * STRAP_PITCH for index, net in enumerate(nets)}
    for row in rows.values():
        for bus in row.all_buses:
            end = positions[bus.net] + 0.4
            canvas.box(MET2, bus.x2, bus.y - BUS / 2, end, bus.y + BUS / 2)
            buses.append(Bus(bus.net, MET2, bus.x1, end, bus.y))

    # RING TIE to VDD: via1 on the ring's top tap strip, met2 out to the VDD strap
    tie_y = outer[3] - RING / 2
    via1(canvas, outer[2] - 1.2, tie_y)
    canvas.box(MET2, outer[2] - 1.4, tie_y - BUS / 2, positions["VDD"] + 0.4, tie_y + BUS / 2)
    buses.append(Bus("VDD", MET2, outer[2] - 1.4, positions["VDD"] + 0.4, tie_y))

    pins = {}
    for net, strap_x in positions.items():
        ys = [bus.y for bus in buses if bus.net == net]
        low = min(ys) - 0.3
        high = max(ys) + 0.3 if net in internal else top
        strap(canvas, net, strap_x, low, high, buses)
        if net not in internal:
            pins[net] = [strap_x]

    outline = (x, y, positions[nets[-1]] + 0.6 + 1.0, top)
    return Block(outline, pins)
