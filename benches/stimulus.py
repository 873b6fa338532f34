"""Type out the det stimulus of the history bench as a PWL source."""

import sys
from pathlib import Path

BIT = 9.43952802e-6
EDGE = 0.5e-6

# 1 is the unmodulated carrier, 0 a modulated bit
# settle opens inside the opening modulated bits, so the stage rests a whole step away from the unmodulated level
OPENING = "0000"
HISTORY = "1" + "0" * 12 + "1" + "0"
BALANCED = "0101001100001111" * 3
TAIL = "11"
PATTERN = OPENING + HISTORY + BALANCED + TAIL


def pwl(bits, high="{det_rest}", low="{det_rest-det_step}"):
    """Corner points of a bit stream with linear edges centred on each bit boundary."""
    level = {"1": high, "0": low}
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = index * BIT
            points.append((boundary - EDGE / 2, level[bits[index - 1]]))
            points.append((boundary + EDGE / 2, level[bits[index]]))
    points.append((len(bits) * BIT, level[bits[-1]]))
    return points


def main(out):
    lines = ["* det stimulus of the history bench, typed out by benches/stimulus.py: do not edit",
             f"* bits {PATTERN}",
             "vdet_src det_src 0 pwl("]
    points = pwl(PATTERN)
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time * 1e6:.4f}u {value}" for time, value in points[start:start + 4]))
    lines.append("+ )")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: {len(PATTERN)} bits, {len(points)} points")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: stimulus.py OUTPUT.spice")
    main(sys.argv[1])
