"""Datasheet plots"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from prowl_wake import gft

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class DatasheetError(Exception):
    pass


def run_folder(bench_folder, corner):
    """The one run folder of a bench at a corner, whatever its at-suffix."""
    matches = [path for path in sorted(Path(bench_folder).glob(f"{corner}*"))
               if path.is_dir() and "_sample_" not in path.name
               and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(matches) != 1:
        raise DatasheetError(f"expected one run of {corner} in {bench_folder}, found {len(matches)}")
    return matches[0]


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable data: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figures(log, name):
    """Every value printed as NAME = number in a run log."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


def threshold_samples(bench_folder):
    """threshold_error_mv of every mismatch sample of a threshold run."""
    samples = sorted(Path(bench_folder).glob("*_sample_*"))
    errors = []
    for folder in samples:
        values = read_figures(folder / "run.log", "threshold_error_mv")
        if len(values) != 1:
            raise DatasheetError(f"{folder}: expected one threshold_error_mv, found {len(values)}")
        errors.append(values[0])
    if len(errors) < 2:
        raise DatasheetError(f"{bench_folder}: {len(errors)} samples, too few for a histogram")
    return np.array(errors)


def read_sweep(folder):
    """Rows of the model's bit-error sweep, one CORNER.json a corner: corner, coil_vpk, mod_index, bits, bit_errors."""
    rows = []
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            points = json.loads(path.read_text())
            for point in points:
                rows.append((str(point["corner"]), float(point["amplitude_v"]), float(point["index"]),
                             int(point["bits"]), int(point["bit_errors"])))
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: unreadable sweep: {error}") from None
        if not points:
            raise DatasheetError(f"{path}: no points")
    return rows


def loop_gain(folder):
    """Frequency, T and the worst phase margin with its crossing, from a gft run folder."""
    result = gft.extract(gft.read_folder(folder))
    margin, crossing = gft.phase_margin(result.frequency, result.t)
    return result.frequency, result.t, margin, crossing


def plot_decode(plt, waves, out):
    time_us = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2))
    axes[0].plot(time_us, waves["v(xrx.det)"], lw=0.6, color="tab:blue")
    axes[0].set_ylabel("det (V)")
    axes[1].plot(time_us, waves["v(xrx.amp)"], lw=0.8, label="amp", color="tab:green")
    axes[1].plot(time_us, waves["v(xrx.vth)"], lw=0.8, label="vth", color="tab:red")
    axes[1].plot(time_us, waves["v(xrx.vcm)"], lw=0.8, ls="--", label="vcm", color="gray")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=7, ncol=3)
    axes[2].plot(time_us, waves["v(rx_data)"], lw=0.8, label="rx_data", color="black")
    axes[2].plot(time_us, waves["v(field)"], lw=0.8, ls="--", label="field", color="tab:orange")
    axes[2].plot(time_us, waves["v(xrx.settle)"], lw=0.8, ls=":", label="settle", color="tab:purple")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="center right", fontsize=7)
    axes[0].set_title("decode at tt, 300 mVpk, 10 % index (schematic with extracted rx_core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_loop_gain(plt, gains, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner, (frequency, t, margin, crossing) in gains.items():
        label = f"{corner}: {margin:.1f} deg at {crossing / 1e3:.0f} kHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(t)), lw=1, label=label)
        phase.semilogx(frequency, gft.unwrapped_phase_deg(t), lw=1)
    magnitude.axhline(0, color="gray", lw=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7)
    magnitude.set_title("loop gain T of the baseband loop, GFT extractor (extracted rx_core)", fontsize=9)
    phase.axhline(-180, color="gray", lw=0.5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_threshold(plt, errors, out):
    mean = errors.mean()
    sigma = errors.std(ddof=1)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.hist(errors, bins=24, color="tab:blue", alpha=0.8)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="tab:red", lw=1, ls="--")
    for limit in (-2, 2):
        axes.axvline(limit, color="black", lw=1)
    axes.set_xlabel("threshold error at det (mV); dashed: mean -+ 3 sigma, solid: limit")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(errors)} mismatch samples at tt, extracted rx_core: mean {mean:.3f} mV, "
                   f"sigma {sigma:.3f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_ber(plt, rows, out):
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(8, 3.2))
    amplitudes = sorted({vpk for _, vpk, _, _, _ in rows})
    for axis, corner in zip(axes, CORNERS):
        for number, amplitude in enumerate(amplitudes):
            points = sorted((index, errors, bits) for name, vpk, index, bits, errors in rows
                            if name == corner and math.isclose(vpk, amplitude))
            if not points:
                continue
            index = np.array([point[0] for point in points]) * 100
            errors = np.array([point[1] for point in points])
            bits = np.array([point[2] for point in points])
            rate = np.where(errors > 0, errors, 1) / bits
            colour = f"C{number}"
            axis.semilogy(index, rate, lw=1, color=colour, label=f"{amplitude * 1000:.0f} mVpk")
            axis.semilogy(index[errors > 0], rate[errors > 0], "o", color=colour)
            axis.semilogy(index[errors == 0], rate[errors == 0], "o", mfc="none", color=colour)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("modulation index (%)")
    axes[0].set_ylabel("bit-error rate")
    axes[0].legend(fontsize=7)
    figure.suptitle("behavioural model, hollow: no error, drawn at 1 / bits", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prowl_wake.datasheet",
                                     description="Draw the datasheet's plots from the runs.")
    parser.add_argument("--ci", type=Path, required=True, help="folder of signoff run signoff/prowl_wake.toml")
    parser.add_argument("--threshold", type=Path, required=True, help="folder of the 300-sample threshold run")
    parser.add_argument("--sweep", type=Path, required=True, help="folder of the model's bit-error sweep (make model-sweep)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet: error: matplotlib is not installed (make datasheet installs it)", file=sys.stderr)
        return 1

    try:
        print("datasheet: decode waveforms at tt")
        waves = read_waves(run_folder(args.ci / "spec" / "decode", "tt") / "decode_waves.txt")
        print("datasheet: loop gain at every corner")
        gains = {corner: loop_gain(run_folder(args.ci / "spec" / "gft", corner)) for corner in CORNERS}
        print("datasheet: threshold samples")
        errors = threshold_samples(args.threshold / "spec" / "threshold")
        print("datasheet: model bit-error sweep")
        rows = read_sweep(args.sweep)
    except (DatasheetError, gft.GftError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_decode(plt, waves, args.out / "datasheet_decode.png")
    plot_loop_gain(plt, gains, args.out / "datasheet_loop_gain.png")
    plot_threshold(plt, errors, args.out / "datasheet_threshold.png")
    plot_ber(plt, rows, args.out / "datasheet_ber.png")
    print(f"datasheet: four plots written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
