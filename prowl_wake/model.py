"""Behavioural model of the receiver"""

import math
from dataclasses import dataclass, field, fields

import numpy as np

FCARRIER = 13.56e6
BIT_TIME = 128 / FCARRIER
CLOCK = FCARRIER / 8
STEP = 2 / FCARRIER
QCOIL = 20
COIL_TAU = 2 * QCOIL / (2 * math.pi * FCARRIER)
THRESHOLD_CODES = ("00", "01", "10", "11")


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str = "tt"
    vdd: float = 1.8
    vcm: float = 0.6

    # env_det
    det_gain: float = 0.75
    det_attack_s: float = 0.1e-6
    det_release_s: float = 0.3e-6
    det_droop_v_per_s: float = 1.8e5
    det_ripple_v: float = 0.01

    # bb_fbnet and bb_ota
    cf: float = 150e-15
    cin_over_cf: float = 10.0
    sum_parasitic_f: float = 30e-15
    pr_on_s: float = 1e-10
    pr_off_s: float = 0.0
    ota_gain: float = 1000.0
    ota_gbw_hz: float = 3e6
    amp_low: float = 0.1
    amp_high: float = 1.7

    # bb_restore
    restore_gm_s: float = 13.5e-9
    restore_pole_hz: float = 30e3
    restore_source_a: float = 8e-9
    restore_sink_a: float = 8e-9
    restore_offset_v: float = 0.0
    # static current into sum against amp less vcm on a uniform grid; empty for a clipped line
    restore_curve_a: list = field(default_factory=list)
    restore_curve_start_v: float = -0.4
    restore_curve_step_v: float = 1e-3

    # slicer and the threshold taps
    voff_v: dict = field(default_factory=lambda: {"00": 0.10, "01": 0.15, "10": 0.20, "11": 0.25})
    trip_upper_v: float = 0.04
    trip_lower_v: float = -0.04
    slicer_delay_s: float = 0.3e-6

    # settle_ctl, field trips in det less idle with sens low and high
    field_on_v: float = 0.10
    field_off_v: float = 0.08
    field_on_sens_v: float = 0.045
    field_off_sens_v: float = 0.025
    field_delay_s: float = 1e-6
    hold_s: float = 20e-6
    shot_s: float = 15e-6
    watchdog_s: float = 1.4e-12 * 0.5 / (31e-9 / 8)

    # noise referred to det, one-sided white density
    noise_det_v2_per_hz: float = (30e-9) ** 2

    # noise at the field comparator's input, rms over its own band, and that band's corner
    field_noise_v: float = 0.1e-3
    field_noise_hz: float = 100e3

    source: dict = field(default_factory=lambda: {"all": "design values"})

    def beta(self):
        return self.cf / (self.cf * (1 + self.cin_over_cf) + self.sum_parasitic_f)

    def closed_loop_hz(self):
        return self.ota_gbw_hz * self.beta()

    def midband_gain(self):
        loop = self.ota_gain * self.beta()
        return self.cin_over_cf * loop / (1 + loop)

    def restore_corner_hz(self):
        return self.restore_gm_s / (2 * math.pi * self.cf)

    def pr_corner_hz(self):
        return self.pr_on_s / (2 * math.pi * self.cf)

    def as_figures(self):
        """Parameters as name = value pairs in the units the datasheet quotes."""
        return {
            "det_gain": self.det_gain,
            "det_attack_us": self.det_attack_s * 1e6,
            "det_release_us": self.det_release_s * 1e6,
            "det_droop_mv_per_us": self.det_droop_v_per_s * 1e-3,
            "det_ripple_mv": self.det_ripple_v * 1e3,
            "cf_ff": self.cf * 1e15,
            "cin_over_cf": self.cin_over_cf,
            "stage_gain": self.midband_gain(),
            "pr_corner_hz": self.pr_corner_hz(),
            "ota_gain_db": 20 * math.log10(self.ota_gain),
            "ota_gbw_mhz": self.ota_gbw_hz * 1e-6,
            "closed_loop_khz": self.closed_loop_hz() * 1e-3,
            "amp_low_v": self.amp_low,
            "amp_high_v": self.amp_high,
            "restore_gm_ns": self.restore_gm_s * 1e9,
            "restore_corner_khz": self.restore_corner_hz() * 1e-3,
            "restore_pole_khz": self.restore_pole_hz * 1e-3,
            "restore_source_na": self.restore_source_a * 1e9,
            "restore_sink_na": self.restore_sink_a * 1e9,
            "restore_offset_mv": self.restore_offset_v * 1e3,
            "voff10_mv": self.voff_v["10"] * 1e3,
            "voff00_mv": self.voff_v["00"] * 1e3,
            "trip_upper_mv": self.trip_upper_v * 1e3,
            "trip_lower_mv": self.trip_lower_v * 1e3,
            "slicer_delay_us": self.slicer_delay_s * 1e6,
            "shot_us": self.shot_s * 1e6,
            "hold_us": self.hold_s * 1e6,
            "watchdog_us": self.watchdog_s * 1e6,
            "noise_det_nv_rthz": math.sqrt(self.noise_det_v2_per_hz) * 1e9,
            "field_on_mv": self.field_on_v * 1e3,
            "field_off_mv": self.field_off_v * 1e3,
            "field_on_sens_mv": self.field_on_sens_v * 1e3,
            "field_off_sens_mv": self.field_off_sens_v * 1e3,
            "field_noise_uv": self.field_noise_v * 1e6,
            "field_noise_khz": self.field_noise_hz * 1e-3,
        }

    def field_trips(self, sens=False):
        """The field comparator's rising and falling trips in det less idle."""
        if sens:
            return self.field_on_sens_v, self.field_off_sens_v
        return self.field_on_v, self.field_off_v


def restore_curve(parameters):
    """The restore's static current against amp less vcm, as a grid and its values."""
    p = parameters
    if p.restore_curve_a:
        values = np.asarray(p.restore_curve_a, dtype=float)
        grid = p.restore_curve_start_v + p.restore_curve_step_v * np.arange(values.size)
        return grid, values
    grid = p.restore_curve_start_v + p.restore_curve_step_v * np.arange(801)
    return grid, np.clip(p.restore_gm_s * (grid - p.restore_offset_v), -p.restore_sink_a, p.restore_source_a)


def design_parameters(corner="tt"):
    """The design values of the cells' comments and the budgets, not a simulation."""
    return Parameters(corner=corner)


def check(parameters):
    """Refuse parameters that the model cannot step."""
    for item in fields(parameters):
        value = getattr(parameters, item.name)
        if isinstance(value, float) and not math.isfinite(value):
            raise ModelError(f"parameter {item.name} is not finite ({value})")
    positive = ("det_gain", "det_attack_s", "det_release_s", "det_droop_v_per_s", "cf", "cin_over_cf",
                "ota_gain", "ota_gbw_hz", "restore_pole_hz", "restore_source_a", "restore_sink_a", "shot_s",
                "field_noise_hz")
    for name in positive:
        if getattr(parameters, name) <= 0:
            raise ModelError(f"parameter {name} must be positive, not {getattr(parameters, name)}")
    if not parameters.amp_low < parameters.vcm < parameters.amp_high:
        raise ModelError(f"vcm {parameters.vcm} V lies outside amp's range {parameters.amp_low} to {parameters.amp_high} V")
    if not parameters.trip_lower_v < parameters.trip_upper_v:
        raise ModelError("the slicer's lower trip point is not below its upper one")
    for sens in (False, True):
        rising, falling = parameters.field_trips(sens)
        if not falling <= rising:
            raise ModelError(f"the field comparator's falling trip {falling} V is above its rising one {rising} V "
                             f"with sens {'high' if sens else 'low'}")
    if parameters.field_noise_v < 0:
        raise ModelError(f"parameter field_noise_v must not be negative, not {parameters.field_noise_v}")


# small-signal transfer

def stage_transfer(parameters, frequency, restore=True):
    """det to amp, complex, with the restore active or parked."""
    p = parameters
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    admittance = s * p.cf + p.pr_on_s
    if restore:
        admittance = admittance + p.restore_gm_s / (1 + s / (2 * math.pi * p.restore_pole_hz))
    loop = p.ota_gain * p.beta() / (1 + s / (2 * math.pi * p.ota_gbw_hz / p.ota_gain))
    return -s * p.cin_over_cf * p.cf / admittance * loop / (1 + loop)


def detector_transfer(parameters, frequency):
    p = parameters
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return p.det_gain / (1 + s * 0.5 * (p.det_attack_s + p.det_release_s))


def chain_transfer(parameters, frequency, restore=True):
    """Envelope at rf_in to amp."""
    return detector_transfer(parameters, frequency) * stage_transfer(parameters, frequency, restore)


def fit_tone(time, value, frequency, harmonics=5):
    """Complex amplitude of one tone, fitted with its harmonics, an offset and a slope over the samples given.

    The harmonics are fitted too, because a slope is not orthogonal to them and would carry them into the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 8:
        raise ModelError("a tone fit needs equal time and value arrays of at least 8 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("a tone fit got samples that are not finite")
    periods = (time[-1] - time[0]) * frequency
    if periods < 0.99:
        raise ModelError(f"a tone fit needs at least one whole period, got {periods:.3f}")
    phase = 2 * math.pi * frequency * time
    centred = time - time.mean()
    columns = [np.cos(phase), np.sin(phase), np.ones_like(time), centred]
    for order in range(2, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(solution[0], -solution[1])


# stimulus

@dataclass
class Burst:
    start: float
    stop: float
    amplitude: float
    index: float


def envelope(duration, bursts, bits=(), bit_start=0.0, step=STEP):
    """Coil amplitude at each model step: a while unmodulated, b during a 0 bit, 0 without carrier."""
    count = int(round(duration / step))
    time = np.arange(count) * step
    level = np.zeros(count)
    bits = np.asarray(bits, dtype=np.int8)
    slot = np.floor((time - bit_start) / BIT_TIME).astype(np.int64)
    inside = (slot >= 0) & (slot < bits.size)
    modulated = np.zeros(count, dtype=bool)
    modulated[inside] = bits[slot[inside]] == 0
    for burst in bursts:
        if not 0 <= burst.index < 1 or burst.amplitude < 0 or burst.stop < burst.start:
            raise ModelError(f"burst {burst} is not a carrier that the receiver can see")
        on = (time >= burst.start) & (time < burst.stop)
        low = burst.amplitude * (1 - burst.index) / (1 + burst.index)
        level[on] = np.where(modulated[on], low, burst.amplitude)
    return time, level


# time-domain model

def simulate(level, parameters, seed, thr="10", noise=True, start_powered=False, park_from=None, step=STEP,
             sens=False):
    """Step the receiver through a coil envelope, one model step per sample.

    The detector, the stage's low-pass and the restore's pole are first-order sections, the slicer
    and settle_ctl are state machines. The noise is white at det, sized from a .noise run, and the
    field comparator sees its own noise, low-pass filtered at its band's corner. sens selects the
    field trips.
    """
    p = parameters
    check(p)
    if thr not in p.voff_v:
        raise ModelError(f"threshold code {thr!r} is not one of {sorted(p.voff_v)}")
    level = np.asarray(level, dtype=float)
    count = level.size

    # draw the noise at det in one go
    rng = np.random.default_rng(seed)
    sigma = math.sqrt(p.noise_det_v2_per_hz / (2 * step)) if noise else 0.0
    det_noise = (rng.standard_normal(count) * sigma).tolist()

    # draw the field comparator's noise from its own stream, so that det's noise stays as it was
    field_pole = math.exp(-2 * math.pi * p.field_noise_hz * step)
    if noise and p.field_noise_v > 0:
        field_rng = np.random.default_rng([seed, 1])
        field_noise = float(field_rng.standard_normal()) * p.field_noise_v
        field_draws = (field_rng.standard_normal(count) * p.field_noise_v * math.sqrt(1 - field_pole ** 2)).tolist()
    else:
        field_noise = 0.0
        field_draws = [0.0] * count

    # filter coefficients
    a_coil = 1 - math.exp(-step / COIL_TAU)
    a_attack = 1 - math.exp(-step / p.det_attack_s)
    a_release = 1 - math.exp(-step / p.det_release_s)
    droop = p.det_droop_v_per_s * step
    closed = p.closed_loop_hz()
    a_stage = 1 - math.exp(-2 * math.pi * closed * step)
    a_pole = 1 - math.exp(-2 * math.pi * p.restore_pole_hz * step)
    gain = p.midband_gain()
    kick = step / p.cf
    low = p.amp_low - p.vcm
    high = p.amp_high - p.vcm
    upper = p.voff_v[thr] + p.trip_upper_v
    lower = p.voff_v[thr] + p.trip_lower_v
    field_rising, field_falling = p.field_trips(sens)
    _, curve = restore_curve(p)
    curve = curve.tolist()
    curve_start = p.restore_curve_start_v
    curve_scale = 1 / p.restore_curve_step_v
    curve_last = len(curve) - 2
    pr_on = p.pr_on_s
    pr_off = p.pr_off_s
    field_steps = max(1, int(round(p.field_delay_s / step)))
    delay_steps = max(1, int(round(p.slicer_delay_s / step)))
    shot_steps = int(round(p.shot_s / step))
    hold_steps = 0 if start_powered else int(round(p.hold_s / step))
    watchdog_steps = int(round(p.watchdog_s / step))
    park_step = count if park_from is None else int(round(park_from / step))

    amp = np.empty(count)
    det_out = np.empty(count)
    rx_out = np.empty(count, dtype=np.uint8)
    field_out = np.empty(count, dtype=np.uint8)
    settle_out = np.empty(count, dtype=np.uint8)
    restore_out = np.empty(count, dtype=np.uint8)
    coil_out = np.empty(count)

    # start either at power-up without carrier, or powered and at rest on the first level
    coil = float(level[0]) if start_powered else 0.0
    det = p.det_gain * coil
    det_seen = det
    charge = 0.0
    output = 0.0
    current = 0.0
    carrier = False
    carrier_count = 0
    field_on = False
    shot_end = -1
    decision = 1
    line = [1] * delay_steps
    slot = 0
    watch = 0
    levels = level.tolist()

    for k in range(count):
        # coil and detector
        coil += (levels[k] - coil) * a_coil
        target = p.det_gain * coil
        if target > det:
            det += (target - det) * a_attack
        else:
            det -= min(droop, (det - target) * a_release)

        # carrier comparator and field
        field_noise = field_noise * field_pole + field_draws[k]
        compared = det + field_noise
        if carrier:
            carrier = compared > field_falling
        else:
            carrier = compared > field_rising
            if carrier:
                shot_end = k + shot_steps
        carrier_count = carrier_count + 1 if carrier else 0
        field_on = carrier and carrier_count >= field_steps and k >= hold_steps
        settle = k < hold_steps or (carrier and k < shot_end)

        # stage: charge balance at sum, then the closed loop's pole
        seen = det + det_noise[k]
        if settle:
            charge = 0.0
            output = 0.0
        else:
            leak = pr_on * output if output < 0 else pr_off * output
            charge += -gain * (seen - det_seen) - kick * (current + leak)
            if charge > high:
                charge = high
            elif charge < low:
                charge = low
            output += (charge - output) * a_stage
        det_seen = seen

        # slicer, then its delay line
        if decision and output > upper:
            decision = 0
        elif not decision and output < lower:
            decision = 1
        rx = line[slot]
        line[slot] = decision
        slot = slot + 1 if slot + 1 < delay_steps else 0

        # restore, decision-directed
        if field_on and not settle and rx and k < park_step:
            position = (output - curve_start) * curve_scale
            cell = int(position)
            if cell < 0:
                wanted = curve[0]
            elif cell > curve_last:
                wanted = curve[-1]
            else:
                wanted = curve[cell] + (curve[cell + 1] - curve[cell]) * (position - cell)
            current += (wanted - current) * a_pole
            restoring = 1
        else:
            current = 0.0
            restoring = 0

        # watchdog restarts the one-shot after a long modulated read
        if field_on and not rx:
            watch += 1
            if watch >= watchdog_steps:
                shot_end = k + shot_steps
                watch = 0
        else:
            watch = 0

        amp[k] = output
        coil_out[k] = coil
        det_out[k] = det
        rx_out[k] = rx
        field_out[k] = field_on
        settle_out[k] = settle
        restore_out[k] = restoring

    return {"amp": amp + p.vcm, "det": det_out, "rx_data": rx_out, "field": field_out,
            "settle": settle_out, "restore": restore_out, "coil": coil_out}


@dataclass
class Reception:
    time: np.ndarray
    rx_data: np.ndarray
    field: np.ndarray


def receive(bits, bursts, parameters, seed, rate=CLOCK, bit_start=0.0, duration=None, thr="10", noise=True,
            sens=False):
    """rx_data and field of the receiver, sampled at rate, for bits sent on a carrier schedule.

    bits are sent one per BIT_TIME from bit_start, 1 as the unmodulated carrier and 0 as a modulated
    bit, wherever a burst of the schedule is on. The record starts at power-up, with the settle hold.
    """
    if rate <= 0 or rate > 1 / STEP:
        raise ModelError(f"sample rate {rate} Hz must lie between 0 and the model's step rate {1 / STEP:.4g} Hz")
    if duration is None:
        ends = [burst.stop for burst in bursts] + [bit_start + len(bits) * BIT_TIME]
        duration = max(ends) + 20e-6
    time, level = envelope(duration, bursts, bits, bit_start)
    run = simulate(level, parameters, seed, thr=thr, noise=noise, sens=sens)
    sample_time = np.arange(0, time[-1], 1 / rate)
    index = np.minimum(np.round(sample_time / STEP).astype(np.int64), time.size - 1)
    return Reception(sample_time, run["rx_data"][index], run["field"][index])


def parameters_for_caller():
    """Parameters from the caller's own block runs where signoff names a corner's models and cells,
    otherwise the design values of the typical corner, marked as such in their source."""
    import os

    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST") and os.environ.get("SIGNOFF_DIR"):
        from prowl_wake import blocks

        parameters, _, _ = blocks.measure(os.environ["SIGNOFF_DIR"])
        return parameters
    return design_parameters()
