from stack import Capacitors, Mos, draw


def draw_inputs(canvas, x, y):
    """Low-voltage inputs of both DAC mirrors: followers, their bias and the loop capacitors."""
    items = [
        Capacitors([("DP", "VSS", 20.0, 20.0), ("DN", "VSS", 20.0, 20.0)]),
        # P-DAC INPUT
        Mos("n", 2.0, 4.0, ["GDP", "VBN", "NTI", "DPS"], ["GDP", "GDP", "VSS", "DPS", "DPS"], "VSS"),
        Mos("n", 1.0, 4.0, ["DPS"], ["GDP", "VDD"], "GDP", isolated=True, dummies=False),
        Mos("p", 2.0, 1.0, ["DP"], ["DPS", "VSS"], "DPS", dummies=False),
        # N-DAC INPUT
        Mos("n", 2.0, 4.0, ["NTI"], ["VSS", "GDN"], "VSS", dummies=False),
        Mos("n", 1.0, 20.0, ["DN"], ["GDN", "VDD"], "GDN", isolated=True, dummies=False),
        Mos("p", 2.0, 8.0, ["VDD", "VBP", "DPS"], ["VDD", "VDD", "DPS", "DPS"], "VDD"),
        Mos("p", 10.0, 0.42, ["VBP"], ["VDD", "GDN"], "VDD", dummies=False),
    ]
    pins = ["DP", "DN", "GDP", "GDN", "NTI", "VBN", "VBP", "VDD", "VSS"]
    return draw(canvas, x, y, items, pins)
