"""General Feedback Theorem extraction"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RUNS = ("ui", "ez", "jz")
VECTORS = ("vy", "iy", "out")
LOW_PHASE_LIMIT_DEG = 10.0


class GftError(Exception):
    pass


@dataclass
class Run:
    frequency: np.ndarray
    vectors: dict


@dataclass
class Result:
    frequency: np.ndarray
    h: np.ndarray
    h_inf: np.ndarray
    t: np.ndarray
    tn: np.ndarray
    h0: np.ndarray
    d: np.ndarray
    dn: np.ndarray

    def reconstructed(self):
        return self.h_inf * (1 + 1 / self.tn) / (1 + 1 / self.t)


def read_run(path, names=VECTORS):
    """One AC run as ngspice's wrdata writes it, with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise GftError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise GftError(f"{path}: empty file")
    header = lines[0]
    if not header or header[0] != "frequency":
        raise GftError(f"{path}: the first line must name the columns, starting with 'frequency'")
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)
    for name in names:
        if len(columns.get(name, [])) != 2:
            raise GftError(f"{path}: needs the complex vector {name} (a real and an imaginary column)")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise GftError(f"{path}, line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise GftError(f"{path}, line {number}: not a number in {' '.join(words)[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise GftError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise GftError(f"{path}: fewer than two frequencies")

    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise GftError(f"{path}: frequencies must be positive and rising")
    vectors = {name: table[:, columns[name][0]] + 1j * table[:, columns[name][1]] for name in columns if name != "frequency"}
    return Run(frequency, vectors)


def read_folder(folder, prefix="gft"):
    """The three runs ui, ez and jz of one probe, written as PREFIX_ui.txt and so on."""
    runs = {name: read_run(Path(folder) / f"{prefix}_{name}.txt") for name in RUNS}
    grid = runs["ui"].frequency
    for name, run in runs.items():
        if len(run.frequency) != len(grid) or not np.allclose(run.frequency, grid, rtol=1e-9, atol=0):
            raise GftError(f"run {name} has another frequency grid ({len(run.frequency)} points) than run ui ({len(grid)} points)")
    return runs


def extract(runs, h_direct=None):
    """H-infinity, T, Tn, H0, D and Dn from the three single-source runs.

    Each run holds vy, iy and out for a unit source. With E the responses of (vy, iy) to ez and jz,
    T = det E / (1 - det E), H-infinity = H - o E^-1 e_u, and Tn the same form on E - e_u o / H.
    """
    ui, ez, jz = (runs[name].vectors for name in RUNS)
    frequency = runs["ui"].frequency
    h = ui["out"] if h_direct is None else h_direct

    e11, e12, e21, e22 = ez["vy"], jz["vy"], ez["iy"], jz["iy"]
    det_e = e11 * e22 - e12 * e21
    if np.any(det_e == 0) or np.any(det_e == 1):
        raise GftError("the injection matrix is singular: is the probe connected?")
    t = det_e / (1 - det_e)

    # Null both error signals: H-infinity
    eu_v, eu_i = ui["vy"], ui["iy"]
    x_v = (e22 * eu_v - e12 * eu_i) / det_e
    x_i = (e11 * eu_i - e21 * eu_v) / det_e
    h_probe = ui["out"]
    h_inf = h_probe - (ez["out"] * x_v + jz["out"] * x_i)

    # Null the output: Tn
    n11 = e11 - eu_v * ez["out"] / h_probe
    n12 = e12 - eu_v * jz["out"] / h_probe
    n21 = e21 - eu_i * ez["out"] / h_probe
    n22 = e22 - eu_i * jz["out"] / h_probe
    det_n = n11 * n22 - n12 * n21
    tn = det_n / (1 - det_n)

    h0 = h_inf * t / tn
    check_low_frequency(frequency, t)
    return Result(frequency, h, h_inf, t, tn, h0, 1 / (1 + 1 / t), 1 / (1 + 1 / tn))


def check_low_frequency(frequency, t):
    """Below every pole the loop feeds back its whole output, so T must be real and positive there."""
    phase = math.degrees(np.angle(t[0]))
    if abs(phase) > LOW_PHASE_LIMIT_DEG:
        raise GftError(f"T at {frequency[0]:.3g} Hz has a phase of {phase:.1f} deg, not within "
                       f"{LOW_PHASE_LIMIT_DEG:g} deg of 0: an injection is reversed or the probe is misplaced")
    return phase


def unwrapped_phase_deg(t):
    """The phase of T, continuous from the lowest frequency and never re-referenced."""
    return np.degrees(np.unwrap(np.angle(t)))


def crossings(frequency, t):
    """Every frequency where |T| passes through 1, found by interpolation in log-log."""
    magnitude = np.log10(np.abs(t))
    phase = unwrapped_phase_deg(t)
    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        low, high = magnitude[index], magnitude[index + 1]
        share = low / (low - high)
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        found.append((10 ** log_f, phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def phase_margin(frequency, t):
    """(margin in degrees, crossing frequency) at the worst unity crossing of T."""
    found = crossings(frequency, t)
    if not found:
        raise GftError(f"|T| never crosses unity between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz "
                       f"(from {abs(t[0]):.3g} to {abs(t[-1]):.3g})")
    margins = [(180 + phase, f_cross) for f_cross, phase in found]
    return min(margins)


def error_db(reconstructed, direct):
    """Largest error of one response against another, as 20 log10(1 + |ratio - 1|), so that phase counts too."""
    if np.any(direct == 0):
        raise GftError("the directly simulated H is zero at some frequency")
    return float(np.max(20 * np.log10(1 + np.abs(reconstructed / direct - 1))))


def db(value):
    return 20 * math.log10(abs(value))


def at_frequency(frequency, values, wanted):
    """The value at the swept frequency nearest to wanted, in log terms."""
    index = int(np.argmin(np.abs(np.log10(frequency) - math.log10(wanted))))
    return values[index]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prowl_wake.gft",
                                     description="Extract H-infinity, T, Tn and H0 of a probed loop from three ngspice AC runs.")
    parser.add_argument("folder", type=Path, help="folder with PREFIX_ui.txt, PREFIX_ez.txt and PREFIX_jz.txt")
    parser.add_argument("--prefix", default="gft")
    parser.add_argument("--direct", default="h", help="vector of the ui run that holds H from the probe-free circuit")
    parser.add_argument("--midband", type=float, default=10e3, help="frequency at which H-infinity and T are printed")
    args = parser.parse_args(argv)

    try:
        runs = read_folder(args.folder, args.prefix)
        direct = runs["ui"].vectors.get(args.direct)
        if direct is None:
            raise GftError(f"run ui has no vector {args.direct} with the probe-free H")
        result = extract(runs)
        margin, f_cross = phase_margin(result.frequency, result.t)
        mistake = error_db(result.reconstructed(), direct)
    except GftError as error:
        print(f"gft: error: {error}", file=sys.stderr)
        return 1

    frequency = result.frequency
    print(f"pm_deg = {margin:.4f}")
    print(f"f_cross_hz = {f_cross:.6g}")
    print(f"t_low_phase_deg = {math.degrees(np.angle(result.t[0])):.4f}")
    print(f"h_error_db = {mistake:.6g}")
    print(f"hinf_mid_db = {db(at_frequency(frequency, result.h_inf, args.midband)):.4f}")
    print(f"t_mid_db = {db(at_frequency(frequency, result.t, args.midband)):.4f}")
    print(f"tn_mid_db = {db(at_frequency(frequency, result.tn, args.midband)):.4f}")
    print(f"h0_mid_db = {db(at_frequency(frequency, result.h0, args.midband)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
