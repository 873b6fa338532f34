"""Largest coil amplitude decoded at every corner"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
AMPLITUDE_LINE = re.compile(r"^\.param\s+coil_vpk\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
MEASURED_LINE = re.compile(r"from (\d+) measured bits")
BITS = 16
FIGURES = ("bit_errors", "margin_mv", "coil_vpk_mv", "det_headroom_mv", "det_gain", "stage_gain",
           "amp_high_mv", "amp_low_mv", "gate_low_mv", "gate_high_mv")


class EdgeError(Exception):
    pass


def read_run(folder):
    """Corner, coil amplitude and the last value of each figure of one run folder."""
    folder = Path(folder)
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True)
                   if folder.name == name or folder.name.startswith(name + "_")), None)
    if corner is None:
        raise EdgeError(f"{folder}: not a run of {', '.join(CORNERS)}")
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise EdgeError(f"{folder}: run.sp or run.log is missing")
    amplitudes = AMPLITUDE_LINE.findall(deck.read_text(errors="replace"))
    if not amplitudes:
        raise EdgeError(f"{deck}: no .param coil_vpk line")
    text = log.read_text(errors="replace")
    figures = {}
    measured = MEASURED_LINE.findall(text)
    if measured:
        figures["measured_bits"] = int(measured[-1])
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return corner, float(amplitudes[-1]), figures


def decoded(figures):
    """A run decodes with every bit measured and none wrong."""
    return figures.get("bit_errors") == 0 and figures.get("measured_bits") == BITS


def decoded_with_margin(figures):
    """Decoded, and every level outside the design hysteresis about vth."""
    return decoded(figures) and figures.get("margin_mv", -1) > 0


def find_edge(runs, passes=decoded):
    """Largest amplitude such that it and every smaller amplitude pass at every corner."""
    amplitudes = sorted({amplitude for _, amplitude, _ in runs})
    table = {(corner, amplitude): figures for corner, amplitude, figures in runs}
    edge = None
    for amplitude in amplitudes:
        missing = [corner for corner in CORNERS if (corner, amplitude) not in table]
        if missing:
            raise EdgeError(f"no run at {amplitude} Vpk for {', '.join(missing)}")
        if not all(passes(table[(corner, amplitude)]) for corner in CORNERS):
            break
        edge = amplitude
    return edge, amplitudes, table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m prowl_wake.range_edge RUN_FOLDER", file=sys.stderr)
        return 2
    folders = sorted(path.parent for path in Path(argv[0]).rglob("run.log") if "_sample_" not in path.parent.name)
    if not folders:
        print(f"range edge: no run.log under {argv[0]}", file=sys.stderr)
        return 1
    try:
        runs = [read_run(folder) for folder in folders]
        edge, amplitudes, table = find_edge(runs)
        edge_with_margin, _, _ = find_edge(runs, decoded_with_margin)
    except EdgeError as error:
        print(f"range edge: {error}", file=sys.stderr)
        return 1

    print("| Coil amplitude | Corner | Bit errors | Margin | det below vdd | amp low, high | Stage gain | Detector gain | Follower gate low, high |")
    print("|---|---|---|---|---|---|---|---|---|")
    for amplitude in amplitudes:
        for corner in CORNERS:
            figures = table[(corner, amplitude)]

            def show(name, scale=1.0, unit=""):
                return f"{figures[name] * scale:.3g}{unit}" if name in figures else "missing"

            print(f"| {amplitude:g} Vpk | {corner} | {show('bit_errors')} | {show('margin_mv', unit=' mV')} "
                  f"| {show('det_headroom_mv', unit=' mV')} | {show('amp_low_mv', 1e-3)}, {show('amp_high_mv', 1e-3, ' V')} "
                  f"| {show('stage_gain')} | {show('det_gain')} | {show('gate_low_mv', 1e-3)}, {show('gate_high_mv', 1e-3, ' V')} |")
    if edge is None:
        print(f"range edge: {amplitudes[0]:g} Vpk, the smallest amplitude run, does not decode at every corner")
        return 1
    listed = ", ".join(f"{amplitude:g}" for amplitude in amplitudes)
    print(f"range edge: largest coil amplitude decoded at every corner {edge:g} Vpk, of {listed} Vpk")
    if edge_with_margin is None:
        print("range edge: no amplitude keeps a positive margin at every corner")
    else:
        print(f"range edge: largest with a positive margin at every corner {edge_with_margin:g} Vpk")
    return 0


if __name__ == "__main__":
    sys.exit(main())
