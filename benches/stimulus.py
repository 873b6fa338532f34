"""Type out the bit stimuli of the history and modulated_run testbenches as PWL sources."""

import sys
from pathlib import Path

BIT = 9.43952802e-6

# 1 is the unmodulated carrier, 0 a modulated bit
# settle opens inside the opening modulated bits, so the stage rests a whole step away from the unmodulated level
OPENING = "0000"
HISTORY = "1" + "0" * 12 + "1" + "0"
BALANCED = "0101001100001111" * 3
TAIL = "11"
HISTORY_BITS = OPENING + HISTORY + BALANCED + TAIL

# two unmodulated bits, sixteen modulated bits, then unmodulated bits and a short mixed tail
RUN_BITS = "11" + "0" * 16 + "1111010110"

# carrier on at 25 us, bits from 75 us, as in decode
CARRIER_ON = 25e-6
RUN_START = 75e-6
ENVELOPE_EDGE = 50e-9


def centred(bits, high, low, edge=0.5e-6):
    """Corner points of a bit stream with linear edges centred on each bit boundary."""
    level = {"1": high, "0": low}
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = index * BIT
            points.append((boundary - edge / 2, level[bits[index - 1]]))
            points.append((boundary + edge / 2, level[bits[index]]))
    points.append((len(bits) * BIT, level[bits[-1]]))
    return points


def envelope(bits, high="{va}", low="{vb}"):
    """Corner points of the carrier envelope: off, on, then the bits, each edge starting on its boundary."""
    level = {"1": high, "0": low}
    points = [(0.0, "0"), (CARRIER_ON, "0"), (CARRIER_ON + ENVELOPE_EDGE, high)]
    previous = "1"
    for index, bit in enumerate(bits):
        if bit != previous:
            boundary = RUN_START + index * BIT
            points.append((boundary, level[previous]))
            points.append((boundary + ENVELOPE_EDGE, level[bit]))
        previous = bit
    return points


def source(name, node, points, title, bits):
    lines = [f"* {title}, typed out by benches/stimulus.py: do not edit",
             f"* bits {bits}",
             f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time * 1e6:.4f}u {value}" for time, value in points[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(folder):
    folder = Path(folder)

    # write the det source of history
    points = centred(HISTORY_BITS, "{det_rest}", "{det_rest-det_step}")
    text = source("vdet_src", "det_src", points, "det stimulus of the history bench", HISTORY_BITS)
    (folder / "history_stimulus.spice").write_text(text)
    print(f"wrote history_stimulus.spice: {len(HISTORY_BITS)} bits, {len(points)} points")

    # write the carrier envelope of modulated_run
    points = envelope(RUN_BITS)
    text = source("venv", "envelope", points, "carrier envelope of the modulated_run bench", RUN_BITS)
    (folder / "modulated_run_stimulus.spice").write_text(text)
    print(f"wrote modulated_run_stimulus.spice: {len(RUN_BITS)} bits, {len(points)} points")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: stimulus.py FOLDER")
    main(sys.argv[1])
