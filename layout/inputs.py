from stack import Capacitors, Mos, Resistors, draw


def draw_p_inputs(canvas, x, y):
    """Low-voltage input of the P-DAC mirror: followers, their bias, the turn-off and the loop capacitor."""
    items = [
        Capacitors([("DP", "VSS", 28.0, 28.0), ("VSWK", "VSS", 40.0, 40.0)]),
        # VSW FILTER FOR XDPK, four bars in series
        Resistors(0.69, [("VSW", "VSWK", [25.0] * 4)]),
        # GDP SINK ON VBN: XDPB2, three fingers of 4
        Mos("n", 2.0, 4.0, ["GDP", "VBN", "VBN", "VBN", "GDP"], ["GDP", "GDP", "VSS", "GDP", "VSS", "VSS"], "VSS"),
        # P-DAC TURN-OFF: XDPG, XDPC1 and XDPC2, handover units of 13/2
        Mos("n", 2.0, 13.0, ["GDP", "NTI", "NTI", "NTI", "VSS"], ["GDP", "GDP", "VSS", "DPS", "VSS", "VSS"], "VSS"),
        # DP HOLD: XDPD, two fingers of 4 from DP to GDP
        Mos("n", 1.0, 4.0, ["DP", "DP", "DP", "DP"], ["DP", "DP", "GDP", "DP", "DP"], "VSS"),
        # FOLLOWERS IN WELLS ON THEIR SOURCES
        Mos("n", 1.0, 4.0, ["DPS"], ["GDP", "VDD"], "GDP", isolated=True, dummies=False),
        Mos("p", 2.0, 6.5, ["DP"], ["DPS", "VSS"], "DPS", dummies=False),
        # XDPB1 ON VBP, three fingers of 16 as in XPT
        Mos("p", 2.0, 16.0, ["VDD", "VBP", "VBP", "VBP", "DPB"], ["VDD", "VDD", "DPB", "VDD", "DPB", "DPB"], "VDD"),
        # XDPB1'S CASCODE, three fingers of 16 as in XSW, in a well of its own on DPB
        Mos("p", 1.0, 16.0, ["VSWK"] * 3, ["DPB", "DPS", "DPB", "DPS"], "DPB", dummies=False),
    ]
    pins = ["DP", "GDP", "NTI", "VBN", "VBP", "VSW", "VDD", "VSS"]
    return draw(canvas, x, y, items, pins)


def draw_n_inputs(canvas, x, y):
    """Low-voltage input of the N-DAC mirror: the class-AB follower, its shifter, the turn-off and the loop capacitor."""
    items = [
        Capacitors([("DN", "VSS", 16.0, 16.0)]),
        # SINKS ON THE HANDOVER CURRENT, fingers of 4: XDNB and XDNQ
        Mos("n", 2.0, 4.0, ["VSS"] + ["NTI"] * 6 + ["VSS"], ["VSS", "VSS", "DNL", "VSS", "NQ", "VSS", "NQ", "VSS", "VSS"],
            "VSS"),
        # NQ PULL-UP, GATE LIFT, DN LIFT AND DNL LIFT next to the NQ sink, so NQ stays short
        Mos("p", 4.0, 2.0, ["VBP"], ["VDD", "NQ"], "VDD", dummies=False),
        Mos("n", 1.0, 4.0, ["NQ"] * 4, ["GDN", "VDD", "GDN", "VDD", "GDN"], "GDN", isolated=True, dummies=False),
        Mos("n", 1.0, 4.0, ["NQ"], ["DN", "VDD"], "DN", isolated=True, dummies=False),
        Mos("n", 1.0, 1.0, ["NQ"], ["DNL", "VDD"], "DNL", isolated=True, dummies=False),
        # FOLLOWERS IN ISOLATED P-WELLS ON THEIR SOURCES
        Mos("n", 1.0, 20.0, ["DN"] * 4, ["GDN", "VDD", "GDN", "VDD", "GDN"], "GDN", isolated=True, dummies=False),
        Mos("n", 1.0, 20.0, ["DN"] * 2, ["DNS", "VDD", "DNS"], "DNS", isolated=True, dummies=False),
        # PMOS IN N-WELLS ON THEIR SOURCES
        Mos("p", 1.0, 16.0, ["DNL"], ["DNS", "DNL"], "DNS", dummies=False),
        Mos("p", 1.0, 16.0, ["DNL"] * 2, ["GDN", "VSS", "GDN"], "GDN", dummies=False),
        # GDN DIODE: XDNK, two fingers of 20
        Mos("p", 2.0, 20.0, ["VDD", "GDN", "GDN", "VDD"], ["VDD", "VDD", "GDN", "VDD", "VDD"], "VDD"),
        Mos("p", 10.0, 0.42, ["VBP"], ["VDD", "GDN"], "VDD", dummies=False),
    ]
    pins = ["DN", "GDN", "NTI", "VBP", "VDD", "VSS"]
    # NQ switches the gate lift, so its strap runs between the two supplies, away from DNL
    return draw(canvas, x, y, items, pins, first=["VSS", "NQ", "VDD"])
