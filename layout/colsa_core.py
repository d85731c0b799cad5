import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from devices import HVI, MET3, MET4, Canvas, via3  # noqa: E402
import cascode  # noqa: E402
import dac  # noqa: E402
import inputs  # noqa: E402
import pairs  # noqa: E402

PORTS = ["VIP", "VIN", "TP5", "TP4", "TP3", "TP2", "TP1", "TP0", "TN5", "TN4", "TN3", "TN2", "TN1", "TN0",
         "VBP", "VBN", "VSW", "GP", "GN", "VDD", "VSS"]
TRUNK_PITCH = 1.0
TRUNK = 0.5


def draw(path):
    canvas = Canvas("colsa_core")

    # BLOCKS, left to right on one baseline
    blocks = []
    x = 0.0
    for draw_block in (pairs.draw, inputs.draw_p_inputs, inputs.draw_n_inputs, dac.draw, cascode.draw_bottom, cascode.draw_top,
                       cascode.draw_resistors):
        block = draw_block(canvas, x, 0.0)
        blocks.append(block)
        x = block.outline[2]

    # CHANNEL: one met4 trunk for each net above the tallest block, met3 risers from every pin
    pins = {}
    for block in blocks:
        for net, xs in block.pins.items():
            pins.setdefault(net, []).extend((position, block.outline[3]) for position in xs)
    missing = set(PORTS) - set(pins)
    if missing:
        raise ValueError(f"ports with no pin in any block: {sorted(missing)}")
    base = max(block.outline[3] for block in blocks) + 1.5
    nets = sorted(pins, key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    for index, net in enumerate(nets):
        trunk_y = base + index * TRUNK_PITCH
        xs = [position for position, _ in pins[net]]
        low, high = min(xs), max(xs)
        canvas.box(MET4, low - 0.3, trunk_y - TRUNK / 2, high + 0.3, trunk_y + TRUNK / 2)
        for position, block_top in pins[net]:
            canvas.box(MET3, position - 0.2, block_top - 0.2, position + 0.2, trunk_y + 0.2)
            via3(canvas, position, trunk_y)
        if net in PORTS:
            canvas.label(MET4, low, trunk_y, net)

    # THICK-OXIDE MARKER over the whole core
    x1, y1, x2, y2 = canvas.bbox()
    canvas.box(HVI, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return canvas.bbox()


if __name__ == "__main__":
    box = draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/colsa_core.gds")
    print(f"colsa_core drawn: {box[2] - box[0]:.1f} um by {box[3] - box[1]:.1f} um")
