"""Model bench: block runs, the chain gain on transistors and on the model"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from prowl_wake import blocks, model

TONE = 10e3
DEPTH = 0.02
T_ON = 20e-6
ACTIVE = (100e-6, 200e-6)
T_PARK = 200e-6
PARKED = (210e-6, 310e-6)
T_END = 310e-6


def bench_value(name, default=None):
    """A value that signoff passes from a row's at, as SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        if default is None:
            raise blocks.BlockError(f"SIGNOFF_{name.upper()} not set: the row must give {name} in its at")
        return default
    try:
        return float(text)
    except ValueError:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} = {text!r} is not a number")


def carrier_peaks(time_s, voltage):
    """The coil's envelope as the peak of each carrier cycle, each refined by a parabola through three samples."""
    period = 1 / model.FCARRIER
    cycle = np.floor(time_s / period).astype(np.int64)
    edges = np.nonzero(np.diff(cycle))[0] + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [time_s.size]])
    peak_time = []
    peak_value = []
    for start, stop in zip(starts, stops):
        if stop - start < 5:
            continue
        k = start + int(np.argmax(voltage[start:stop]))
        if k == 0 or k == time_s.size - 1:
            continue
        t3 = time_s[k - 1:k + 2] - time_s[k]
        v3 = voltage[k - 1:k + 2]
        a, b, c = np.polyfit(t3, v3, 2)
        if a >= 0:
            peak_time.append(time_s[k])
            peak_value.append(voltage[k])
            continue
        vertex = -b / (2 * a)
        peak_time.append(time_s[k] + vertex)
        peak_value.append(c - b * b / (4 * a))
    return np.array(peak_time), np.array(peak_value)


def window(time_s, value, span, step=5e-9):
    """Samples on a uniform grid over the span, so that the simulator's uneven steps weigh nothing in a fit."""
    inside = (time_s >= span[0]) & (time_s <= span[1])
    slack = 1e-3 * (span[1] - span[0])
    if inside.sum() < 8 or time_s[0] > span[0] + slack or time_s[-1] < span[1] - slack:
        raise blocks.BlockError(f"no samples over the whole span {span[0] * 1e6:.0f} to {span[1] * 1e6:.0f} us")
    grid = span[0] + step * np.arange(int(round((span[1] - span[0]) / step)))
    return grid, np.interp(grid, time_s, value)


def chain_gain(time_s, envelope_time, envelope, amp, span):
    """amp's 10 kHz component over the envelope's, both fitted over the same whole periods."""
    amp_fit = model.fit_tone(*window(time_s, amp, span), TONE)
    envelope_fit = model.fit_tone(*window(envelope_time, envelope, span), TONE)
    if abs(envelope_fit) < 1e-5:
        raise blocks.BlockError(f"the envelope carries no {TONE / 1e3:.0f} kHz tone between the fit's bounds")
    return amp_fit / envelope_fit


def transistor_chain(folder, header, netlist, vdd, coil_vpk):
    params = {"vdd": vdd, "coil_vpk": coil_vpk, "depth": DEPTH, "t_on": T_ON, "t_park": T_PARK, "t_end": T_END}
    text = (blocks.DECKS / "chain.sp").read_text()
    text = text.replace("{t_on + 25u}", f"{T_ON + 25e-6:.9g}").replace("{t_on}", f"{T_ON:.9g}").replace("{t_end}", f"{T_END:.9g}")
    deck = blocks.write_deck("chain", folder, header, netlist, params, text=text)
    values, seconds = blocks.run_deck(deck)
    fraction, release = blocks.need(values, ["rx_low_fraction", "t_release"], "chain.sp")
    if fraction <= 1:
        raise blocks.BlockError(f"chain.sp: rx_data left 1 (its lowest level is {fraction:.2f} of half the supply): "
                                "the drive is too large for a small-signal gain")
    table = blocks.read_table(folder / "chain.txt", ["v(rf_in)", "v(amp)", "v(vcm)", "v(rx_data)", "v(det)", "v(settle)"])
    time_s = table["scale"]
    if time_s[-1] < T_END * 0.999:
        raise blocks.BlockError(f"chain.sp: the transient stopped at {time_s[-1] * 1e6:.1f} us")
    peak_time, peak = carrier_peaks(time_s, table["v(rf_in)"])
    amp = table["v(amp)"] - table["v(vcm)"]
    active = chain_gain(time_s, peak_time, peak, amp, ACTIVE)
    parked = chain_gain(time_s, peak_time, peak, amp, PARKED)
    return active, parked, release, seconds, table


def model_chain(parameters, coil_vpk):
    """The same drive through the model, without noise, fitted the same way."""
    duration = T_END + 1e-6
    step_time = np.arange(int(round(duration / model.STEP))) * model.STEP
    ramp = np.clip((step_time - T_ON) / 50e-9, 0, 1)
    level = coil_vpk * ramp * (1 + DEPTH * np.sin(2 * math.pi * TONE * (step_time - T_ON)))
    run = model.simulate(level, parameters, seed=1, noise=False, park_from=T_PARK)
    amp = run["amp"] - parameters.vcm
    if np.any(run["rx_data"][int(round((T_ON + 25e-6) / model.STEP)):] == 0):
        raise blocks.BlockError("model: rx_data left 1 under the chain bench's drive")
    active = chain_gain(step_time, step_time, run["coil"], amp, ACTIVE)
    parked = chain_gain(step_time, step_time, run["coil"], amp, PARKED)
    return active, parked, run


def db(value):
    return 20 * math.log10(abs(value))


def main():
    started = time.monotonic()
    try:
        header, netlist, folder = blocks.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        vdd = bench_value("vdd")
        coil_vpk = bench_value("coil_vpk")

        # block runs
        parameters, seconds, extra = blocks.measure(folder, header, netlist, corner, vdd)

        # transistors
        active, parked, release, seconds["chain"], table = transistor_chain(folder, header, netlist, vdd, coil_vpk)

        # model
        model_started = time.monotonic()
        model_active, model_parked, run = model_chain(parameters, coil_vpk)
        seconds["model"] = time.monotonic() - model_started
    except (blocks.BlockError, model.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    small_active = model.chain_transfer(parameters, TONE, restore=True)
    small_parked = model.chain_transfer(parameters, TONE, restore=False)
    np.savez(folder / "waveforms.npz", time=table["scale"], amp=table["v(amp)"] - table["v(vcm)"],
             model_time=np.arange(run["amp"].size) * model.STEP, model_amp=run["amp"] - parameters.vcm)

    print(f"model: parameters at {corner}; every one comes from a schematic block run named below unless marked design")
    for name, value in parameters.as_figures().items():
        print(f"{name} = {value:.6g}")
    for name, where in sorted(parameters.source.items()):
        print(f"model: {name} from {where}")
    print(f"amp_noise_mv = {extra['noise_amp_v'] * 1e3:.4g}")
    print(f"field_noise_front_uv = {extra['field_noise_front_v'] * 1e6:.4g}")
    print(f"field_noise_comparator_uv = {extra['field_noise_comparator_v'] * 1e6:.4g}")
    print(f"field_comparator_gain = {extra['field_comparator_gain']:.4g}")
    print("model: noise is an estimate from a .noise run of the receiver without carrier, restore parked, "
          "1 kHz to 10 MHz; ngspice's devices are silent in transient")
    print("model: the field comparator's noise is an estimate from .noise runs of det less idle and of the "
          "comparator at its rising trip with sens high, weighted by the comparator's gain over the same band")

    print(f"chain_gain_transistors_db = {db(active):.4f}")
    print(f"chain_gain_model_db = {db(model_active):.4f}")
    print(f"chain_gain_small_signal_db = {db(small_active):.4f}")
    print(f"chain_gain_parked_transistors_db = {db(parked):.4f}")
    print(f"chain_gain_parked_model_db = {db(model_parked):.4f}")
    print(f"chain_gain_parked_small_signal_db = {db(small_parked):.4f}")
    print(f"restore_drop_transistors_db = {db(active) - db(parked):.4f}")
    print(f"restore_drop_model_db = {db(model_active) - db(model_parked):.4f}")
    print(f"settle_release_us = {release * 1e6:.3f}")
    print(f"chain_gain_error_db = {db(model_active) - db(active):.4f}")
    print(f"chain_gain_parked_error_db = {db(model_parked) - db(parked):.4f}")
    for name, value in seconds.items():
        print(f"model: {name} took {value:.1f} s")
    print(f"model: bench took {time.monotonic() - started:.1f} s; transistor figures are schematic blocks "
          "with the extracted rx_core, model figures from the model with those blocks' parameters")
    return 0


if __name__ == "__main__":
    sys.exit(main())
