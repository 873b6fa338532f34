"""Block runs that give the model its parameters"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from prowl_wake import model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
INVERTER = "sky130_fd_sc_hd__inv_1"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CARRIER_ON = 25e-6
# Noise below 1 kHz barely moves within a 1 ms idle and acts as offset, which the mismatch rows hold.
FIELD_BAND = (1e3, 10e6)
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class BlockError(Exception):
    pass


def environment():
    """The corner's header and netlist from signoff, and the folder to work in."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: run this through signoff, which names the corner's models and cells")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def inverter_text():
    """The kit's inv_1 subcircuit, which loads rx_data and field as a digital input does."""
    if not os.environ.get("PDK_ROOT"):
        raise BlockError("PDK_ROOT not set: it names the kit whose inverter loads rx_data and field")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BlockError(f"{library}: no such file")
    match = re.search(rf"^\.subckt {INVERTER} .*?^\.ends", library.read_text(), re.S | re.M | re.I)
    if not match:
        raise BlockError(f"{library}: no subcircuit {INVERTER}")
    return match.group(0) + "\n"


def write_deck(name, folder, header, netlist, params, text=None):
    """A deck from its template, with the corner's header, the cells and the bench parameters."""
    template = text if text is not None else (DECKS / f"{name}.sp").read_text()
    title, _, body = template.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'prowl_wake_rx.spice'}",
             inverter_text()]
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def run_deck(path, timeout=3600):
    """Run one deck in its folder, and return the values it printed; any error fails."""
    folder = path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{path.stem}.log"
    started = time.monotonic()
    print(f"model: running {path.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BlockError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BlockError(f"{path.name}: no result within {timeout} s")
    log.write_text(done.stdout + done.stderr)
    seconds = time.monotonic() - started
    print(f"model: {path.name} took {seconds:.1f} s", flush=True)
    return parse_log(done.stdout + done.stderr, path.name, done.returncode), seconds


def parse_log(text, name="deck", returncode=0):
    if returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {returncode}: {text[-800:]}")
    problems = [line for line in text.splitlines() if not line.lower().startswith("warning")
                and re.search(r"\berror\b|failed|no such vector|simulation interrupted|timestep too small", line, re.I)]
    if problems:
        raise BlockError(f"{name}: {problems[0].strip()}")
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{deck}: printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise BlockError(f"{deck}: {name} is not finite")
    return [values[name] for name in names]


def read_table(path, columns):
    """A wrdata table with wr_vecnames and wr_singlescale, as named columns."""
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path}: too few lines")
    header = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BlockError(f"{path}: rows do not match its header {header}")
    table = {}
    for name in columns:
        places = [index for index, word in enumerate(header) if word == name]
        if not places:
            raise BlockError(f"{path}: no column {name}")
        if len(places) == 2:
            table[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            table[name] = data[:, places[0]]
    table["scale"] = data[:, 0]
    return table


# each block run, then what the model takes from it

def detector(values):
    gain, ripple, fall, rise, droop, hold, shot, field_rise = need(
        values, ["det_step_gain", "det_ripple", "fall_time", "rise_time", "droop", "t_hold", "shot_time", "t_field"],
        "detector.sp")
    if not 0.3 < gain < 1.2:
        raise BlockError(f"detector.sp: step gain {gain:.3f} is not a working detector's")
    return {
        "det_gain": gain,
        "det_ripple_v": ripple,
        "det_release_s": max(fall - model.COIL_TAU, 0.02e-6),
        "det_attack_s": max(rise - model.COIL_TAU, 0.02e-6),
        "det_droop_v_per_s": droop,
        "hold_s": hold,
        "shot_s": shot,
        "field_delay_s": max(field_rise - max(CARRIER_ON, hold), 0.1e-6),
    }


def ota(values, table):
    amp_high, amp_low, vcm = need(values, ["amp_high", "amp_low", "vcm_level"], "ota.sp")
    frequency = table["scale"]
    gain = table["gain"]
    magnitude = np.abs(gain)
    low = magnitude[np.argmin(np.abs(frequency - 10.0))]
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not crossing.size or low < 10:
        raise BlockError(f"ota.sp: open-loop gain {low:.3g} at 10 Hz does not cross unity")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    unity = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    at_1mhz = np.argmin(np.abs(frequency - 1e6))
    parasitic = float(np.imag(table["input"][at_1mhz]) / (2 * math.pi * frequency[at_1mhz]))
    if not amp_low < vcm < amp_high:
        raise BlockError(f"ota.sp: rails {amp_low:.3f} and {amp_high:.3f} V do not bracket vcm {vcm:.3f} V")
    return {
        "ota_gain": float(low),
        "ota_gbw_hz": float(unity),
        "sum_parasitic_f": max(parasitic, 0.0) + 2e-15,
        "amp_low": amp_low,
        "amp_high": amp_high,
        "vcm": vcm,
    }


def restore(values, dc, fine, ac):
    zero = need(values, ["restore_zero"], "restore.sp")[0]
    difference = dc["scale"]
    current = dc["current"]
    # pseudo is the current from sum into the pseudo-resistor, which conducts with amp below sum
    pseudo = dc["pseudo"]
    below = np.argmin(np.abs(difference + 0.05))
    above = np.argmin(np.abs(difference - 0.05))
    near = np.abs(fine["scale"] - zero) < 0.002
    if near.sum() < 4:
        raise BlockError("restore.sp: too few points near the balance")
    slope = np.polyfit(fine["scale"][near], fine["current"][near], 1)[0]
    frequency = ac["scale"]
    gm = ac["gm"]
    gm_low = gm[np.argmin(np.abs(frequency - 100.0))]
    # A negative transconductance is a broken restore, not a broken run, so the model takes it and shows its effect.
    if np.real(gm_low) <= 0 or slope <= 0:
        print(f"model: the restore's transconductance is {np.real(gm_low):.3g} S, so it pushes amp away from vcm", flush=True)
    phase = np.unwrap(np.angle(gm / gm_low))
    past = np.nonzero(phase < -math.pi / 4)[0]
    if not past.size:
        raise BlockError("restore.sp: the transconductance's phase never reaches -45 degrees below 10 MHz")
    k = past[0]
    pole = float(np.interp(-math.pi / 4, [phase[k], phase[k - 1]], [frequency[k], frequency[k - 1]]))
    # capacitances of the feedback network from the currents into sum at 10 kHz
    at = np.argmin(np.abs(frequency - 10e3))
    omega = 2 * math.pi * frequency[at]
    cf = float(np.imag(ac["feedback"][at]) / omega)
    cin = float(np.imag(ac["coupling"][at]) / omega)
    if not (50e-15 < cf < 500e-15 and 3 < cin / cf < 30):
        raise BlockError(f"restore.sp: Cf {cf * 1e15:.1f} fF and Cin {cin * 1e15:.1f} fF are not the feedback network's")

    # join the coarse and the fine sweep onto the model's grid
    grid = -0.4 + 1e-3 * np.arange(801)
    swept = np.concatenate([difference, fine["scale"]])
    currents = np.concatenate([current, fine["current"]])
    order = np.argsort(swept, kind="stable")
    curve = np.interp(grid, swept[order], currents[order])
    return {
        "restore_curve_a": curve.tolist(),
        "restore_curve_start_v": -0.4,
        "restore_curve_step_v": 1e-3,
        "cf": cf,
        "cin_over_cf": cin / cf,
        "restore_gm_s": float(np.real(gm_low)),
        "restore_pole_hz": pole,
        "restore_source_a": float(current.max()),
        "restore_sink_a": float(-current.min()),
        "restore_offset_v": zero,
        "pr_on_s": max(float(pseudo[below] / -difference[below]), 0.0),
        "pr_off_s": max(float(pseudo[above] / -difference[above]), 0.0),
    }


def slicer(values):
    voff10, voff00, upper, lower, fall, rise = need(
        values, ["voff10", "voff00", "trip_upper", "trip_lower", "delay_fall", "delay_rise"], "slicer.sp")
    if not lower < upper:
        raise BlockError(f"slicer.sp: lower trip {lower * 1e3:.1f} mV is not below the upper {upper * 1e3:.1f} mV")
    step = (voff10 - voff00) / 2
    return {
        "voff_v": {"00": voff00, "01": voff00 + step, "10": voff10, "11": voff10 + step},
        "trip_upper_v": upper,
        "trip_lower_v": lower,
        "slicer_delay_s": max(0.5 * (fall + rise), 0.0),
    }


def field(values):
    hold, start, before, end, bias = need(
        values, ["hold_start", "field_start", "field_before_sens", "field_end", "noise_bias_field"], "field.sp")
    if hold < 0.5:
        raise BlockError(f"field.sp: the power-up hold had not ended when the sweep began (hold_ramp at {hold:.2f} of vdd)")
    for where, level in (("the sweep's start", start), ("sens's edge", before), ("the end", end),
                         ("the noise analysis's bias", bias)):
        if level > 0.5:
            raise BlockError(f"field.sp: field was high at {where} ({level:.2f} of vdd)")
    on, off, on_sens, off_sens = need(values, ["field_on", "field_off", "field_on_sens", "field_off_sens"], "field.sp")
    for mode, rising, falling in (("low", on, off), ("high", on_sens, off_sens)):
        if not 0 < falling < rising:
            raise BlockError(f"field.sp: with sens {mode} the falling trip {falling * 1e3:.1f} mV does not lie "
                             f"between 0 and the rising trip {rising * 1e3:.1f} mV")
    if not on_sens < on:
        raise BlockError(f"field.sp: sens high leaves the rising trip at {on_sens * 1e3:.1f} mV, "
                         f"not below its {on * 1e3:.1f} mV with sens low")
    return {"field_on_v": on, "field_off_v": off, "field_on_sens_v": on_sens, "field_off_sens_v": off_sens}


def integrate(value, frequency):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(frequency)))


def field_noise(front, comparator, band=FIELD_BAND):
    """rms noise at the field comparator's input over its own band, and the band's corner.

    This is an estimate from .noise, because ngspice's devices are silent in transient. The front
    end's density is det less idle in the receiver at rest through the coil (noise.sp). The
    comparator's own is input-referred at its rising trip with sens high (field.sp), and holds its
    pair, offset bars, tail and mirror. The comparator's gain is its output noise over its
    input-referred noise. Both densities are weighted by that gain, normalised at its lowest
    frequency, and integrated over the band. The model applies the same noise with sens low.
    """
    frequency = comparator["scale"]
    output = comparator["onoise_spectrum"]
    referred = comparator["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0) or np.any(front["onoise_spectrum"] <= 0):
        raise BlockError("field.sp and noise.sp: a noise density is not positive")
    gain = output / referred
    if gain[0] < 10:
        raise BlockError(f"field.sp: the comparator's gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, "
                         "so its noise was not taken at its trip")
    weight = (gain / gain[0]) ** 2
    past = np.nonzero(weight < 0.5)[0]
    if not past.size:
        raise BlockError("field.sp: the comparator's gain does not fall by 3 dB within the noise sweep")
    k = past[0]
    corner = float(np.exp(np.interp(math.log(0.5), [math.log(weight[k]), math.log(weight[k - 1])],
                                    [math.log(frequency[k]), math.log(frequency[k - 1])])))
    slack = 1e-6
    inside = (frequency >= band[0] * (1 - slack)) & (frequency <= band[1] * (1 + slack))
    if (frequency[0] > band[0] * (1 + slack) or frequency[-1] < band[1] * (1 - slack)
            or front["scale"][0] > band[0] * (1 + slack) or front["scale"][-1] < band[1] * (1 - slack)):
        raise BlockError(f"field.sp and noise.sp: the noise sweeps do not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    band_frequency = frequency[inside]
    front_density = np.exp(np.interp(np.log(band_frequency), np.log(front["scale"]), np.log(front["onoise_spectrum"])))
    front_variance = integrate(front_density ** 2 * weight[inside], band_frequency)
    own_variance = integrate(referred[inside] ** 2 * weight[inside], band_frequency)
    return {"field_noise_v": math.sqrt(front_variance + own_variance), "field_noise_hz": corner,
            "field_noise_front_v": math.sqrt(front_variance), "field_noise_comparator_v": math.sqrt(own_variance),
            "field_comparator_gain": float(gain[0])}


def noise(values, parameters):
    """Equivalent white density at det that gives the .noise run's output noise through the parked stage."""
    amp_noise = need(values, ["amp_noise"], "noise.sp")[0]
    frequency = np.logspace(3, 7, 801)
    shape = np.abs(model.stage_transfer(parameters, frequency, restore=False)) ** 2
    integral = float(np.sum(0.5 * (shape[1:] + shape[:-1]) * np.diff(frequency)))
    return {"noise_det_v2_per_hz": amp_noise ** 2 / integral, "noise_amp_v": amp_noise}


PARAMETER_SOURCES = {
    "detector.sp": ("det_gain", "det_ripple_v", "det_release_s", "det_attack_s", "det_droop_v_per_s",
                    "hold_s", "shot_s", "field_delay_s"),
    "ota.sp": ("ota_gain", "ota_gbw_hz", "sum_parasitic_f", "amp_low", "amp_high", "vcm"),
    "restore.sp": ("restore_gm_s", "restore_pole_hz", "restore_source_a", "restore_sink_a", "restore_offset_v",
                   "restore_curve_a", "pr_on_s", "pr_off_s", "cf", "cin_over_cf"),
    "slicer.sp": ("voff_v", "trip_upper_v", "trip_lower_v", "slicer_delay_s"),
    "noise.sp": ("noise_det_v2_per_hz",),
    "field.sp": ("field_on_v", "field_off_v", "field_on_sens_v", "field_off_sens_v"),
    "field.sp and noise.sp": ("field_noise_v", "field_noise_hz"),
}


def measure(folder, header=None, netlist=None, corner=None, vdd=None):
    """Every block run at the corner, and the model's parameters from them."""
    if header is None or netlist is None:
        header, netlist, folder = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(vdd or os.environ.get("SIGNOFF_VDD", "1.8"))
    common = {"vdd": vdd}
    seconds = {}

    deck = write_deck("detector", folder, header, netlist, {**common, "coil_vpk": 0.3, "mod_index": 0.1})
    found, seconds["detector"] = run_deck(deck)
    measured = detector(found)

    deck = write_deck("ota", folder, header, netlist, common)
    found, seconds["ota"] = run_deck(deck)
    measured.update(ota(found, read_table(folder / "ota_ac.txt", ["gain", "input"])))

    deck = write_deck("restore", folder, header, netlist, common)
    found, seconds["restore"] = run_deck(deck)
    measured.update(restore(found, read_table(folder / "restore_dc.txt", ["current", "pseudo"]),
                            read_table(folder / "restore_fine.txt", ["current"]),
                            read_table(folder / "restore_ac.txt", ["gm", "feedback", "coupling"])))

    deck = write_deck("slicer", folder, header, netlist, common)
    found, seconds["slicer"] = run_deck(deck)
    measured.update(slicer(found))

    deck = write_deck("field", folder, header, netlist, common)
    found, seconds["field"] = run_deck(deck)
    measured.update(field(found))

    parameters = model.Parameters(corner=corner, vdd=vdd, **measured)
    deck = write_deck("noise", folder, header, netlist, common)
    found, seconds["noise"] = run_deck(deck)
    extra = noise(found, parameters)
    parameters.noise_det_v2_per_hz = extra["noise_det_v2_per_hz"]
    extra.update(field_noise(read_table(folder / "noise_field.txt", ["onoise_spectrum"]),
                             read_table(folder / "field_noise.txt", ["onoise_spectrum", "inoise_spectrum"])))
    parameters.field_noise_v = extra["field_noise_v"]
    parameters.field_noise_hz = extra["field_noise_hz"]

    source = {}
    for deck_name, names in PARAMETER_SOURCES.items():
        for name in names:
            source[name] = f"schematic block run {deck_name} at {corner}"
    source["watchdog_s"] = "design value"
    parameters.source = source
    model.check(parameters)
    return parameters, seconds, extra
