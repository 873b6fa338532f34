"""Bit-error records of the model"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from prowl_wake import blocks, model

PREROLL = 50e-6
GAP = 150e-6
IDLE_SWEEP = (30e-6, 100e-6, 300e-6, 1e-3)
RUN_LENGTH = 12
SENS_AMPLITUDE = 0.15
SENS_INDEX = 0.1
SENS_THR = "00"
SENS_IDLE = 1e-3


@dataclass
class Segment:
    idle: float
    bits: np.ndarray
    counted: np.ndarray
    bursts: list
    bit_start: float
    duration: float


def balanced(rng, count):
    """Equal numbers of 0s and 1s in a random order."""
    bits = np.array([0, 1] * (count // 2) + [1] * (count % 2), dtype=np.int8)
    rng.shuffle(bits)
    return bits


def runs(repeats, length=RUN_LENGTH, ones=4):
    return np.array(([0] * length + [1] * ones) * repeats, dtype=np.int8)


def segment(rng, idle, amplitude, index, stream_bits):
    """Power-up, idle, carrier arrival, a stream with runs, a carrier gap, then more stream.

    Slots before each burst's preroll is over carry the unmodulated carrier and are not counted.
    """
    first = np.concatenate([balanced(rng, stream_bits // 2), runs(6), balanced(rng, 40)])
    second = np.concatenate([balanced(rng, stream_bits // 2), runs(4)])
    pre = int(math.ceil(PREROLL / model.BIT_TIME))
    gap = int(math.ceil(GAP / model.BIT_TIME))
    bits = np.concatenate([np.ones(pre, np.int8), first, np.ones(gap + pre, np.int8), second, np.ones(4, np.int8)])
    counted = np.concatenate([np.zeros(pre, bool), np.ones(first.size, bool), np.zeros(gap + pre, bool),
                              np.ones(second.size, bool), np.zeros(4, bool)])
    bit_start = idle
    gap_start = bit_start + (pre + first.size) * model.BIT_TIME
    gap_stop = gap_start + gap * model.BIT_TIME
    duration = bit_start + bits.size * model.BIT_TIME
    bursts = [model.Burst(idle, gap_start, amplitude, index), model.Burst(gap_stop, duration + 1e-6, amplitude, index)]
    return Segment(idle, bits, counted, bursts, bit_start, duration)


def decode(segment_, run, parameters, thr):
    """Errors and the smallest level-to-trip margin, sampled at each bit's centre after the chain delay.

    The delay is taken in each burst from the first modulated bit's edge, as the decode testbench does.
    A burst without that edge counts all its bits as errors.
    """
    rx = run["rx_data"]
    amp = run["amp"] - parameters.vcm
    upper = parameters.voff_v[thr] + parameters.trip_upper_v
    lower = parameters.voff_v[thr] + parameters.trip_lower_v
    slots = np.arange(segment_.bits.size)
    errors = 0
    margin = math.inf
    delays = []
    for burst in segment_.bursts:
        start = segment_.bit_start + slots * model.BIT_TIME
        mine = segment_.counted & (start >= burst.start) & (start + model.BIT_TIME <= burst.stop)
        if not mine.any():
            continue
        first = int(np.nonzero(mine & (segment_.bits == 0))[0][0])
        begin = int(round(start[first] / model.STEP))
        end = min(begin + int(round(model.BIT_TIME / model.STEP)), rx.size)
        fall = np.nonzero(rx[begin:end] == 0)[0]
        if not fall.size:
            errors += int(mine.sum())
            margin = min(margin, -1.0)
            continue
        delay = fall[0] * model.STEP
        delays.append(delay)
        sample = np.round((start[mine] + delay + 0.5 * model.BIT_TIME) / model.STEP).astype(np.int64)
        inside = sample < rx.size
        errors += int((~inside).sum())
        sample = sample[inside]
        sent = segment_.bits[mine][inside]
        errors += int(np.sum(rx[sample] != sent))
        distance = np.where(sent == 1, (lower - amp[sample]), (amp[sample] - upper))
        margin = min(margin, float(distance.min()))
    return errors, int(segment_.counted.sum()), margin, delays


def record(parameters, amplitude, index, thr, seed, bits_wanted=10_000, sens=False):
    """One record: an idle-length sweep of segments, each with noise, a stream, runs and a gap."""
    rng = np.random.default_rng(seed)
    per_segment = max(200, int(math.ceil(bits_wanted / len(IDLE_SWEEP))) - 6 * 16 - 40 - 4 * 16)
    totals = {"bit_errors": 0, "bits": 0, "margin": math.inf, "delays": [], "seconds": 0.0, "per_idle": []}
    for number, idle in enumerate(IDLE_SWEEP):
        part = segment(rng, idle, amplitude, index, per_segment)
        _, level = model.envelope(part.duration, part.bursts, part.bits, part.bit_start)
        started = time.monotonic()
        run = model.simulate(level, parameters, seed=seed * 1000 + number, thr=thr, noise=True, sens=sens)
        totals["seconds"] += time.monotonic() - started
        errors, bits, margin, delays = decode(part, run, parameters, thr)
        totals["bit_errors"] += errors
        totals["bits"] += bits
        totals["margin"] = min(totals["margin"], margin)
        totals["delays"] += delays
        totals["per_idle"].append((idle, errors, bits, margin))
    return totals


def idle_record(parameters, seed, duration=SENS_IDLE, sens=True):
    """Time field is high, and how often it rises, in an idle without carrier from power-up, with noise."""
    level = np.zeros(int(round(duration / model.STEP)))
    run = model.simulate(level, parameters, seed=seed, noise=True, sens=sens)
    field = run["field"].astype(np.int64)
    rises = int(field[0]) + int(np.sum(np.diff(field) == 1))
    return float(field.sum() * model.STEP), rises


def threshold_code(index):
    """The thr code of the row's at if signoff gives one, otherwise the one the pin table advises."""
    high = os.environ.get("SIGNOFF_THR1")
    low = os.environ.get("SIGNOFF_THR0")
    if high is not None and low is not None:
        code = f"{int(float(high))}{int(float(low))}"
        if code not in model.THRESHOLD_CODES:
            raise model.ModelError(f"thr code {code} from SIGNOFF_THR1 and SIGNOFF_THR0 is not a code")
        return code, "the row's at"
    if high is not None or low is not None:
        raise model.ModelError("only one of SIGNOFF_THR1 and SIGNOFF_THR0 is set")
    return ("00" if index < 0.075 else "10"), "the pin table's advice for this index"


def main(argv=None):
    from prowl_wake.model_bench import bench_value

    parser = argparse.ArgumentParser(prog="python3 -m prowl_wake.model_ber")
    parser.add_argument("--sweep", type=Path, help="run the index and amplitude sweep instead, writing CORNER.json here")
    parser.add_argument("--bits", type=int, default=1_000_000, help="bits over the whole sweep")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        header, netlist, folder = blocks.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        vdd = bench_value("vdd")
        if not args.sweep:
            amplitude = bench_value("coil_vpk")
            index = bench_value("mod_index")
            thr, why = threshold_code(index)
        parameters, seconds, extra = blocks.measure(folder, header, netlist, corner, vdd)
        if args.sweep:
            rows = run_sweep(parameters, args.bits, args.sweep)
            print(f"sweep_bit_errors = {sum(row['bit_errors'] for row in rows)}")
            print(f"sweep_bits = {sum(row['bits'] for row in rows)}")
            return 0
        print(f"model_ber: {amplitude * 1e3:.0f} mVpk, {index * 100:g} % index, thr = {thr} from {why}", flush=True)
        result = record(parameters, amplitude, index, thr, seed=7)
        print(f"model_ber: sens record, {SENS_AMPLITUDE * 1e3:.0f} mVpk, {SENS_INDEX * 100:g} % index, "
              f"thr = {SENS_THR}, sens high", flush=True)
        sens_result = record(parameters, SENS_AMPLITUDE, SENS_INDEX, SENS_THR, seed=11, sens=True)
        print(f"model_ber: idle record, {SENS_IDLE * 1e3:g} ms without carrier from power-up, sens high", flush=True)
        idle_high, idle_rises = idle_record(parameters, seed=13)
    except (blocks.BlockError, model.ModelError) as error:
        print(f"model_ber: error: {error}", file=sys.stderr)
        return 1

    for idle, errors, bits, margin in result["per_idle"]:
        print(f"model_ber: idle {idle * 1e6:.0f} us before the first carrier: {errors} errors in {bits} bits, "
              f"smallest margin {margin * 1e3:.1f} mV")
    delays = np.array(result["delays"]) * 1e6
    print(f"bit_errors = {result['bit_errors']}")
    print(f"bits = {result['bits']}")
    print(f"margin_mv = {result['margin'] * 1e3:.2f}")
    print(f"chain_delay_us = {delays.mean():.4f}")
    print(f"restore_gm_ns = {parameters.restore_gm_s * 1e9:.4g}")
    print(f"det_gain = {parameters.det_gain:.4g}")
    print(f"model_speed_bits_per_s = {result['bits'] / result['seconds']:.0f}")

    for idle, errors, bits, margin in sens_result["per_idle"]:
        print(f"model_ber: sens record, idle {idle * 1e6:.0f} us before the first carrier: {errors} errors in {bits} bits, "
              f"smallest margin {margin * 1e3:.1f} mV")
    print(f"sens_bit_errors = {sens_result['bit_errors']}")
    print(f"sens_bits = {sens_result['bits']}")
    print(f"sens_margin_mv = {sens_result['margin'] * 1e3:.2f}")
    if sens_result["delays"]:
        print(f"sens_chain_delay_us = {np.mean(sens_result['delays']) * 1e6:.4f}")
    else:
        print("model_ber: sens record: no burst showed its first modulated bit")
    print(f"sens_idle_field_us = {idle_high * 1e6:.3f}")
    print(f"sens_idle_field_rises = {idle_rises}")
    print(f"field_on_sens_mv = {parameters.field_on_sens_v * 1e3:.2f}")
    print(f"field_off_sens_mv = {parameters.field_off_sens_v * 1e3:.2f}")
    print(f"field_on_mv = {parameters.field_on_v * 1e3:.2f}")
    print(f"field_off_mv = {parameters.field_off_v * 1e3:.2f}")
    print(f"field_noise_uv = {parameters.field_noise_v * 1e6:.2f}")
    print(f"field_noise_khz = {parameters.field_noise_hz * 1e-3:.1f}")
    print(f"field_noise_front_uv = {extra['field_noise_front_v'] * 1e6:.2f}")
    print(f"field_noise_comparator_uv = {extra['field_noise_comparator_v'] * 1e6:.2f}")
    print(f"field_trip_over_noise = {parameters.field_on_sens_v / parameters.field_noise_v:.1f}")
    print("model_ber: the field comparator's noise is an estimate from .noise runs, the front end's det less idle "
          "and the comparator at its rising trip with sens high, weighted by the comparator's own gain over "
          f"{blocks.FIELD_BAND[0] / 1e3:g} kHz to {blocks.FIELD_BAND[1] / 1e6:g} MHz")
    print("model_ber: model figures with noise estimated from a .noise run, parameters from schematic block runs "
          f"at {corner} with the extracted rx_core")
    for name, value in seconds.items():
        print(f"model_ber: block run {name} took {value:.1f} s")
    print(f"model_ber: bench took {time.monotonic() - started:.1f} s")
    return 0


def run_sweep(parameters, bits, out):
    """Bit errors against index and amplitude, each point with its own seed and a share of the bits."""
    grid = [(amplitude, index) for amplitude in (0.25, 0.3, 0.4) for index in (0.04, 0.05, 0.07, 0.1)]
    per_point = bits // len(grid)
    rows = []
    for number, (amplitude, index) in enumerate(grid):
        thr = "00" if index < 0.075 else "10"
        result = record(parameters, amplitude, index, thr, seed=100 + number, bits_wanted=per_point)
        rows.append({"corner": parameters.corner, "amplitude_v": amplitude, "index": index, "thr": thr,
                     "bit_errors": result["bit_errors"], "bits": result["bits"], "margin_mv": result["margin"] * 1e3})
        print(f"model_ber: sweep {parameters.corner} {amplitude * 1e3:.0f} mVpk {index * 100:g} % thr {thr}: "
              f"{result['bit_errors']} errors in {result['bits']} bits, margin {result['margin'] * 1e3:.1f} mV", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{parameters.corner}.json").write_text(json.dumps(rows, indent=1) + "\n")
    return rows


if __name__ == "__main__":
    sys.exit(main())
