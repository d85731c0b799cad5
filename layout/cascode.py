from stack import Mos, Resistors, draw


def paired(kind, length, width, fingers, gate, source, drain, body):
    """One device of a matched pair as a row of fingers that alternate source and drain, with a
    shorted dummy at each end."""
    alternate = [drain if index % 2 else source for index in range(fingers + 1)]
    columns = [source] + alternate + [alternate[-1]]
    gates = [source] + [gate] * fingers + [columns[-1]]
    return Mos(kind, length, width, gates, columns, body)


def abba(kind, length, width, fingers, gate, a, b, body):
    """Rows A B B A of a matched pair, each a (source, drain) device of the same gate."""
    first, second = (paired(kind, length, width, fingers, gate, *side, body) for side in (a, b))
    return [first, second, second, first]


def draw_bottom(canvas, x, y):
    """Bottom mirror, bottom cascodes, their bias and the floating replica's lower half."""
    items = [
        # BOTTOM MIRROR: rows A B B A, 6 fingers of 20 a device
        *abba("n", 3.0, 20.0, 6, "XN", ("SBM", "FBM"), ("SBO", "FBO"), "VSS"),
        # BOTTOM CASCODES: rows A B B A, 3 fingers of 14 a device
        *abba("n", 1.0, 14.0, 3, "VCNL", ("FBM", "XN"), ("FBO", "GN"), "VSS"),
        # VBN SINKS: XTR, XCPR and XFPB, two fingers of 4 each
        Mos("n", 2.0, 4.0, ["VSS"] + ["VBN"] * 6 + ["VSS"],
            ["VSS", "VSS", "VTG", "VSS", "VCPL", "VSS", "VFP", "VSS", "VSS"], "VSS"),
        # BOTTOM CASCODE GATE DIODE AND REPLICA STACK FOOT
        Mos("n", 1.0, 8.0, ["VCNL"], ["SCN", "VCNL"], "VSS", dummies=False),
        Mos("n", 0.5, 0.58, ["FNS"], ["VSS", "FNS"], "VSS", dummies=False),
        # REPLICA DEVICES WITH THEIR OWN WELLS
        Mos("n", 1.0, 5.4, ["VFN"], ["XN", "XP"], "XN", isolated=True, dummies=False),
        Mos("n", 1.0, 2.4, ["VFN"], ["FNS", "VFN"], "FNS", isolated=True, dummies=False),
        Mos("p", 1.0, 10.8, ["VFP", "VFP"], ["XP", "XN", "XP"], "XP", dummies=False),
        Mos("p", 1.0, 9.6, ["VFP"], ["FPS", "VFP"], "FPS", dummies=False),
    ]
    pins = ["FBM", "FBO", "GN", "VBN", "VSS", "VDD", "VCNL", "VCPL", "VTG", "VFN", "VFP", "FPS", "XP", "XN", "SCN",
            "SBM", "SBO"]
    return draw(canvas, x, y, items, pins)


def draw_top(canvas, x, y):
    """Top sources, top cascodes, their bias and the floating replica's upper half, all on VDD."""
    items = [
        Mos("p", 2.0, 8.0, ["VDD"] + ["VBP"] * 4 + ["VDD"], ["VDD", "VDD", "VFN", "VDD", "VCNL", "VDD", "VDD"], "VDD"),
        Mos("p", 1.0, 16.0, ["VCPL"], ["SCP", "VCPL"], "VDD", dummies=False),
        Mos("p", 0.5, 1.28, ["FPS"], ["VDD", "FPS"], "VDD", dummies=False),
        # TOP CASCODES: rows A B B A, 4 fingers of 14 a device
        *abba("p", 1.0, 14.0, 4, "VCPL", ("FTM", "XP"), ("FTO", "GP"), "VDD"),
        # TOP SOURCE REPLICA: 3 fingers of 16
        paired("p", 4.0, 16.0, 3, "VTG", "STD", "VTG", "VDD"),
        # TOP SOURCES: rows A B B A, 10 fingers of 16.8 a device
        *abba("p", 4.0, 16.8, 10, "VTG", ("STM", "FTM"), ("STO", "FTO"), "VDD"),
    ]
    pins = ["FTM", "FTO", "GP", "VBP", "VDD", "VCNL", "VCPL", "VTG", "VFN", "FPS", "XP", "SCP", "STD", "STM", "STO"]
    return draw(canvas, x, y, items, pins)


def draw_resistors(canvas, x, y):
    """Degeneration and cascode-gate resistors, each as a chain of straight bars."""
    items = [
        Resistors(0.69, [("VSS", "SCN", [60.0] * 5), ("VDD", "SCP", [94.0] * 3),
                         ("VDD", "STD", [41.67, 41.67, 41.66])]),
        Resistors(2.85, [("VSS", "SBM", [86.0]), ("VSS", "SBO", [86.0]), ("VDD", "STM", [75.0]),
                         ("VDD", "STO", [75.0])]),
    ]
    pins = ["VSS", "VDD", "SCN", "SCP", "STD", "SBM", "SBO", "STM", "STO"]
    return draw(canvas, x, y, items, pins)
