"""Behavioural model tests"""

import math

import numpy as np
import pytest

from prowl_wake import blocks, model, model_ber, model_bench


def quiet(**changes):
    """Design parameters with the restore, the pseudo-resistor and the carrier comparator out of the way."""
    parameters = model.design_parameters()
    parameters.restore_gm_s = 0.0
    parameters.pr_on_s = 0.0
    parameters.field_on_v = 10.0
    parameters.field_off_v = 9.0
    parameters.ota_gain = 1e7
    parameters.ota_gbw_hz = 1e12
    for name, value in changes.items():
        setattr(parameters, name, value)
    return parameters


# small-signal transfer

def test_midband_gain_is_ten_and_inverting():
    gain = model.stage_transfer(quiet(), 10e3, restore=False)
    print(f"midband gain {gain:.4f}")
    assert abs(gain) == pytest.approx(10, rel=0.01)
    assert gain.real < 0


def test_pseudo_resistor_corner():
    parameters = quiet()
    parameters.pr_on_s = 2 * math.pi * 100 * parameters.cf
    assert parameters.pr_corner_hz() == pytest.approx(100, rel=1e-9)
    gain = abs(model.stage_transfer(parameters, [100, 1e4], restore=False))
    print(f"gain at the corner {gain[0]:.3f}, above it {gain[1]:.3f}")
    assert gain[0] / gain[1] == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_restore_corner_is_gm_over_two_pi_cf():
    parameters = quiet(restore_pole_hz=1e12)
    parameters.restore_gm_s = 2 * math.pi * 15e3 * parameters.cf
    assert parameters.restore_corner_hz() == pytest.approx(15e3, rel=1e-9)
    parked = abs(model.stage_transfer(parameters, 15e3, restore=False))
    active = abs(model.stage_transfer(parameters, 15e3, restore=True))
    print(f"restore corner gain ratio {active / parked:.4f}")
    assert active / parked == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_restore_pole_peaks_the_response():
    parameters = quiet(restore_pole_hz=30e3)
    parameters.restore_gm_s = 2 * math.pi * 15e3 * parameters.cf
    frequency = np.logspace(3.5, 5.5, 200)
    ratio = np.abs(model.stage_transfer(parameters, frequency, True) / model.stage_transfer(parameters, frequency, False))
    print(f"peak {20 * np.log10(ratio.max()):.2f} dB at {frequency[ratio.argmax()] / 1e3:.1f} kHz")
    assert 20 * np.log10(ratio.max()) > 1
    assert 10e3 < frequency[ratio.argmax()] < 60e3


# time-domain stage and slicer

def test_step_at_det_moves_amp_down_ten_times():
    parameters = quiet()
    count = 2000
    level = np.full(count, 0.3)
    level[1000:] = 0.31
    run = model.simulate(level, parameters, seed=1, noise=False, start_powered=True)
    step = run["amp"][1900] - run["amp"][900]
    expected = -10 * parameters.det_gain * 0.01
    print(f"amp step {step * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
    assert step == pytest.approx(expected, rel=0.02)


def ramp_run(order):
    """amp ramped slowly through both trip points, up then down or down then up."""
    parameters = quiet(slicer_delay_s=model.STEP)
    gain = 10 * parameters.det_gain
    swing = 0.45 / gain
    base = 0.3
    pieces = []
    if order == "up_first":
        pieces = [np.full(200, base), np.linspace(base, base - swing, 4000), np.linspace(base - swing, base, 4000)]
    else:
        # jump above both trip points first, then ramp
        pieces = [np.full(200, base), np.full(200, base - swing), np.linspace(base - swing, base, 4000),
                  np.linspace(base, base - swing, 4000)]
    level = np.concatenate(pieces)
    run = model.simulate(level, parameters, seed=1, noise=False, start_powered=True)
    return parameters, run


@pytest.mark.parametrize("order", ["up_first", "down_first"])
def test_hysteresis_trips_at_each_point(order):
    parameters, run = ramp_run(order)
    amp = run["amp"] - parameters.vcm
    rx = run["rx_data"].astype(int)
    changes = [k for k in np.nonzero(np.diff(rx))[0] if k > 400]
    upper = parameters.voff_v["10"] + parameters.trip_upper_v
    lower = parameters.voff_v["10"] + parameters.trip_lower_v
    falls = [k for k in changes if rx[k + 1] == 0]
    rises = [k for k in changes if rx[k + 1] == 1]
    print(f"{order}: falls at {[round(amp[k - 1] * 1e3, 1) for k in falls]} mV, "
          f"rises at {[round(amp[k - 1] * 1e3, 1) for k in rises]} mV")
    assert len(falls) == 1 and len(rises) == 1
    assert amp[falls[0] - 1] == pytest.approx(upper, abs=0.003)
    assert amp[rises[0] - 1] == pytest.approx(lower, abs=0.003)
    if order == "up_first":
        assert falls[0] < rises[0]
    else:
        assert rises[0] < falls[0]


# measurements

def test_fit_of_a_known_tone():
    time = np.arange(0, 200e-6, 10e-9)
    value = 0.3 + 0.05 * np.sin(2 * math.pi * 10e3 * time + 0.7) + 20 * time
    value += 0.01 * np.sin(2 * math.pi * model.FCARRIER * time)
    fitted = model.fit_tone(time, value, 10e3)
    print(f"fitted {abs(fitted):.6f} at {math.degrees(np.angle(fitted)):.3f} degrees")
    assert abs(fitted) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(fitted) == pytest.approx(0.7 - math.pi / 2, abs=2e-3)


def test_fit_refuses_less_than_a_period():
    time = np.arange(0, 50e-6, 10e-9)
    with pytest.raises(model.ModelError):
        model.fit_tone(time, np.sin(2 * math.pi * 10e3 * time), 10e3)


def test_chain_gain_of_a_known_ratio():
    time = np.arange(0, 200e-6, 5e-9)
    envelope = 0.3 * (1 + 0.02 * np.sin(2 * math.pi * 10e3 * time))
    amp = -2 * (envelope - 0.3)
    gain = model_bench.chain_gain(time, time, envelope, amp, (0, 200e-6))
    print(f"gain {20 * math.log10(abs(gain)):.4f} dB at {math.degrees(np.angle(gain)):.2f} degrees")
    assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert abs(np.angle(gain)) == pytest.approx(math.pi, abs=0.01)


def test_carrier_peaks_follow_the_envelope():
    time = np.arange(0, 20e-6, 2e-9)
    envelope = 0.3 * (1 + 0.05 * np.sin(2 * math.pi * 100e3 * time))
    carrier = envelope * np.sin(2 * math.pi * model.FCARRIER * time)
    peak_time, peak = model_bench.carrier_peaks(time, carrier)
    expected = 0.3 * (1 + 0.05 * np.sin(2 * math.pi * 100e3 * peak_time))
    print(f"worst peak error {np.abs(peak - expected).max() * 1e6:.1f} uV over {peak.size} cycles")
    assert peak.size > 250
    assert np.abs(peak - expected).max() < 1e-4


# the public function

def test_receive_decodes_a_pattern_at_the_clock():
    bits = [0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1, 1, 0] * 4
    bursts = [model.Burst(30e-6, 1e-3, 0.3, 0.1)]
    start = 80e-6
    reception = model.receive(bits, bursts, model.design_parameters(), seed=3, bit_start=start)
    assert np.allclose(np.diff(reception.time), 1 / model.CLOCK)
    centre = start + (np.arange(len(bits)) + 0.5) * model.BIT_TIME + 1.5e-6
    got = reception.rx_data[np.round(centre * model.CLOCK).astype(int)]
    print(f"sent {''.join(map(str, bits))}\ngot  {''.join(map(str, got))}")
    assert list(got) == bits
    assert reception.field[int(20e-6 * model.CLOCK)] == 0
    assert reception.field[int(start * model.CLOCK)] == 1


def test_model_refuses_a_bad_parameter():
    parameters = model.design_parameters()
    parameters.det_gain = float("nan")
    with pytest.raises(model.ModelError):
        model.simulate(np.zeros(10), parameters, seed=1)


# block-run output that is missing or garbled

def test_error_in_a_log_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_log("det_step_gain = 0.76\nError: unknown subckt: xrx\n")


def test_failed_measure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_log("meas tran t_fall when ... failed!\nfall_time = 1e-6\n")


def test_missing_value_fails():
    values = blocks.parse_log("det_step_gain = 0.76\ndet_ripple = 0.01\n")
    with pytest.raises(blocks.BlockError):
        blocks.detector(values)


def test_garbled_value_is_not_read():
    values = blocks.parse_log("voff10 = 0.2O\n")
    assert "voff10" not in values


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota_ac.txt"
    path.write_text("frequency gain gain input input\n1 2 3 4 5\n2 x 3 4 5\n3 2 3 4 5\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(path, ["gain", "input"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "restore_dc.txt", ["current"])


def test_crossed_trip_points_fail():
    values = {"voff10": 0.2, "voff00": 0.1, "trip_upper": -0.04, "trip_lower": 0.04, "delay_fall": 4e-7, "delay_rise": 7e-7}
    with pytest.raises(blocks.BlockError):
        blocks.slicer(values)


# the bit-error record

def fabricated_run(part, parameters, margins, delay=1.5e-6):
    """rx_data that copies the bits after a delay, and amp that keeps a given margin in each burst."""
    count = int(round(part.duration / model.STEP)) + 10
    time = np.arange(count) * model.STEP
    slot = np.floor((time - delay - part.bit_start) / model.BIT_TIME).astype(int)
    slot = np.clip(slot, 0, part.bits.size - 1)
    rx = part.bits[slot].astype(np.uint8)
    upper = parameters.voff_v["10"] + parameters.trip_upper_v
    lower = parameters.voff_v["10"] + parameters.trip_lower_v
    amp = np.zeros(count)
    for burst, margin in zip(part.bursts, margins):
        inside = (time >= burst.start) & (time < burst.stop)
        amp[inside] = np.where(rx[inside] == 1, lower - margin, upper + margin)
    return {"rx_data": rx, "amp": amp + parameters.vcm}


@pytest.mark.parametrize("margins", [(0.03, 0.08), (0.08, 0.03)])
def test_record_keeps_the_smaller_margin_of_either_burst(margins):
    parameters = model.design_parameters()
    part = model_ber.segment(np.random.default_rng(1), 40e-6, 0.3, 0.1, 100)
    errors, bits, margin, delays = model_ber.decode(part, fabricated_run(part, parameters, margins), parameters, "10")
    print(f"margins {margins}: {errors} errors in {bits} bits, smallest margin {margin * 1e3:.1f} mV, delays {delays}")
    assert errors == 0
    assert bits == int(part.counted.sum()) > 200
    assert margin == pytest.approx(min(margins), abs=1e-9)
    assert delays == [pytest.approx(1.5e-6, abs=2 * model.STEP)] * 2


def test_record_counts_flipped_bits():
    parameters = model.design_parameters()
    part = model_ber.segment(np.random.default_rng(2), 40e-6, 0.3, 0.1, 100)
    run = fabricated_run(part, parameters, (0.05, 0.05))
    counted = np.nonzero(part.counted & (part.bits == 1))[0][-3:]
    for slot in counted:
        centre = int(round((part.bit_start + (slot + 0.5) * model.BIT_TIME + 1.5e-6) / model.STEP))
        run["rx_data"][centre - 5:centre + 5] = 0
    errors, _, _, _ = model_ber.decode(part, run, parameters, "10")
    print(f"{errors} errors for 3 flipped bits")
    assert errors == 3


def test_threshold_code_from_the_row_or_the_pin_table(monkeypatch):
    monkeypatch.delenv("SIGNOFF_THR1", raising=False)
    monkeypatch.delenv("SIGNOFF_THR0", raising=False)
    assert model_ber.threshold_code(0.05)[0] == "00"
    assert model_ber.threshold_code(0.1)[0] == "10"
    monkeypatch.setenv("SIGNOFF_THR1", "0")
    with pytest.raises(model.ModelError):
        model_ber.threshold_code(0.1)
    monkeypatch.setenv("SIGNOFF_THR0", "1")
    assert model_ber.threshold_code(0.1)[0] == "01"


# the field comparator and sens

def field_parameters(**changes):
    """Quiet parameters with four unequal field trips and field one step after the comparator."""
    parameters = quiet(field_on_v=0.10, field_off_v=0.08, field_on_sens_v=0.045, field_off_sens_v=0.025,
                       field_delay_s=model.STEP, field_noise_v=0.0)
    for name, value in changes.items():
        setattr(parameters, name, value)
    return parameters


@pytest.mark.parametrize("sens", [False, True])
def test_field_trips_follow_sens(sens):
    parameters = field_parameters()
    top = 0.15 / parameters.det_gain
    level = np.concatenate([np.zeros(200), np.linspace(0, top, 20000), np.linspace(top, 0, 20000)])
    run = model.simulate(level, parameters, seed=1, noise=False, start_powered=True, sens=sens)
    field = run["field"].astype(int)
    rises = np.nonzero(np.diff(field) == 1)[0] + 1
    falls = np.nonzero(np.diff(field) == -1)[0] + 1
    rising, falling = (0.045, 0.025) if sens else (0.10, 0.08)
    print(f"sens {sens}: field rises at {run['det'][rises] * 1e3} mV and falls at {run['det'][falls] * 1e3} mV of det")
    assert rises.size == 1 and falls.size == 1
    assert run["det"][rises[0]] == pytest.approx(rising, abs=0.5e-3)
    assert run["det"][falls[0]] == pytest.approx(falling, abs=0.5e-3)


def test_sens_low_never_reads_the_sens_trips():
    bursts = [model.Burst(30e-6, 400e-6, 0.3, 0.1)]
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 30)
    _, level = model.envelope(420e-6, bursts, bits, 60e-6)
    first = model.design_parameters()
    second = model.design_parameters()
    second.field_on_sens_v = 0.07
    second.field_off_sens_v = 0.01
    one = model.simulate(level, first, seed=5)
    other = model.simulate(level, second, seed=5)
    print(f"field high for {one['field'].sum()} steps either way")
    for name in one:
        assert np.array_equal(one[name], other[name]), name


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def both_above(level, correlation):
    """P(x0 > level and x1 > level) for two unit normals with the given correlation."""
    x = np.linspace(level, level + 12, 200001)
    density = np.exp(-0.5 * x ** 2) / math.sqrt(2 * math.pi)
    rest = np.array([q_function(value) for value in (level - correlation * x) / math.sqrt(1 - correlation ** 2)])
    return float(np.sum(0.5 * (density * rest)[1:] + 0.5 * (density * rest)[:-1]) * (x[1] - x[0]))


def test_field_noise_of_known_size_gives_the_expected_field():
    sigma = 2e-3
    corner = 1e6
    parameters = field_parameters(field_on_sens_v=sigma, field_off_sens_v=sigma, field_noise_v=sigma,
                                  field_noise_hz=corner, field_on_v=10.0, field_off_v=10.0)
    count = 200_000
    run = model.simulate(np.zeros(count), parameters, seed=3, noise=True, start_powered=True, sens=True)
    field = run["field"].astype(int)
    fraction = field.mean()
    rises = int(np.sum(np.diff(field) == 1))
    correlation = math.exp(-2 * math.pi * corner * model.STEP)
    expected_fraction = q_function(1.0)
    expected_rises = (count - 1) * (q_function(1.0) - both_above(1.0, correlation))
    print(f"field high {fraction:.4f} of the time against {expected_fraction:.4f}, "
          f"{rises} rises against {expected_rises:.0f}")
    assert fraction == pytest.approx(expected_fraction, rel=0.03)
    assert rises == pytest.approx(expected_rises, rel=0.03)

    # sens low keeps its own trips, far above the noise
    quiet_run = model.simulate(np.zeros(count), parameters, seed=3, noise=True, start_powered=True, sens=False)
    assert quiet_run["field"].sum() == 0


def test_idle_record_reads_the_sens_trips():
    sigma = 2e-3
    parameters = field_parameters(field_on_sens_v=sigma, field_off_sens_v=sigma, field_noise_v=sigma,
                                  field_noise_hz=1e6, field_on_v=10.0, field_off_v=10.0, hold_s=0.0)
    high, rises = model_ber.idle_record(parameters, seed=4, duration=30e-3)
    print(f"field high for {high * 1e6:.0f} us in 30 ms, {rises} rises")
    assert high / 30e-3 == pytest.approx(q_function(1.0), rel=0.05)
    assert rises > 1000
    assert model_ber.idle_record(parameters, seed=4, duration=30e-3, sens=False) == (0.0, 0)


def test_idle_record_of_the_design_values_stays_low():
    high, rises = model_ber.idle_record(model.design_parameters(), seed=13)
    assert (high, rises) == (0.0, 0)


def test_model_refuses_crossed_field_trips():
    parameters = model.design_parameters()
    parameters.field_on_sens_v, parameters.field_off_sens_v = 0.025, 0.045
    with pytest.raises(model.ModelError):
        model.simulate(np.zeros(10), parameters, seed=1)


@pytest.mark.parametrize("margins", [(0.05, 0.02, 0.04, 0.03), (0.03, 0.04, 0.02, 0.05)])
def test_record_keeps_the_smallest_margin_over_its_segments(monkeypatch, margins):
    results = iter([(0, 100, margin, [1.5e-6]) for margin in margins])
    seen = []
    monkeypatch.setattr(model, "simulate", lambda level, parameters, **options: seen.append(options) or {})
    monkeypatch.setattr(model_ber, "decode", lambda part, run, parameters, thr: next(results))
    totals = model_ber.record(model.design_parameters(), 0.15, 0.1, "00", seed=11, bits_wanted=1000, sens=True)
    print(f"segment margins {margins}: record margin {totals['margin']}")
    assert totals["margin"] == min(margins)
    assert totals["bits"] == 400
    assert all(options["sens"] and options["thr"] == "00" for options in seen)


# the field block run

FIELD_LOG = """hold_start = 0.9999972
field_start = 5.6e-07
field_before_sens = 8.0e-08
field_end = -0.000117
field_on = 0.095544
field_off = 0.0769
field_on_sens = 0.0407
field_off_sens = 0.022214
noise_bias_field = 6.0e-09
noise_bias_cmp = 0.55
"""


def test_field_block_run_gives_each_trip_its_place():
    trips = blocks.field(blocks.parse_log(FIELD_LOG, "field.sp"))
    print(trips)
    assert trips == {"field_on_v": 0.095544, "field_off_v": 0.0769, "field_on_sens_v": 0.0407,
                     "field_off_sens_v": 0.022214}


@pytest.mark.parametrize("change", [
    {"field_on": 0.0769, "field_off": 0.095544},
    {"field_on_sens": 0.022214, "field_off_sens": 0.0407},
    {"field_on_sens": 0.11},
    {"hold_start": 0.02},
    {"field_start": 1.0},
    {"noise_bias_field": 1.0},
])
def test_field_block_run_refuses_a_wrong_table(change):
    values = blocks.parse_log(FIELD_LOG, "field.sp")
    values.update(change)
    with pytest.raises(blocks.BlockError) as error:
        blocks.field(values)
    print(error.value)
    assert "field.sp" in str(error.value)


def test_field_block_run_missing_a_trip_fails():
    values = blocks.parse_log(FIELD_LOG.replace("field_off_sens = 0.022214\n", ""), "field.sp")
    with pytest.raises(blocks.BlockError, match="field_off_sens"):
        blocks.field(values)


def test_field_block_run_with_a_failed_measure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_log(" meas tran t_on_sens when v(field)=0.9 rise=1 from=3400u to=4400u failed!\n" + FIELD_LOG)


def noise_tables(front_density=150e-9, own_density=200e-9, gain=130.0, corner=100e3, front_start=1e3):
    frequency = 10 * 10 ** (np.arange(121) / 20)
    comparator = {"scale": frequency, "inoise_spectrum": np.full(frequency.size, own_density),
                  "onoise_spectrum": own_density * gain / np.sqrt(1 + (frequency / corner) ** 2)}
    front_frequency = frequency[frequency >= front_start * (1 - 1e-9)]
    front = {"scale": front_frequency, "onoise_spectrum": np.full(front_frequency.size, front_density)}
    return front, comparator


def test_field_noise_of_white_densities_through_one_pole():
    front, comparator = noise_tables()
    found = blocks.field_noise(front, comparator)
    width = 100e3 * (math.atan(10e6 / 100e3) - math.atan(1e3 / 100e3))
    print(f"noise {found['field_noise_v'] * 1e6:.2f} uV against {math.sqrt((150e-9 ** 2 + 200e-9 ** 2) * width) * 1e6:.2f} uV, "
          f"corner {found['field_noise_hz'] / 1e3:.2f} kHz")
    assert found["field_noise_front_v"] == pytest.approx(150e-9 * math.sqrt(width), rel=0.01)
    assert found["field_noise_comparator_v"] == pytest.approx(200e-9 * math.sqrt(width), rel=0.01)
    assert found["field_noise_v"] == pytest.approx(250e-9 * math.sqrt(width), rel=0.01)
    assert found["field_noise_hz"] == pytest.approx(100e3, rel=0.01)
    assert found["field_comparator_gain"] == pytest.approx(130, rel=1e-3)


def test_field_noise_with_swapped_columns_fails():
    front, comparator = noise_tables()
    comparator["onoise_spectrum"], comparator["inoise_spectrum"] = comparator["inoise_spectrum"], comparator["onoise_spectrum"]
    with pytest.raises(blocks.BlockError, match="not taken at its trip"):
        blocks.field_noise(front, comparator)


def test_field_noise_short_of_the_band_fails():
    front, comparator = noise_tables(front_start=10e3)
    with pytest.raises(blocks.BlockError, match="do not cover"):
        blocks.field_noise(front, comparator)


def test_field_noise_without_a_corner_fails():
    front, comparator = noise_tables(corner=1e9)
    with pytest.raises(blocks.BlockError, match="3 dB"):
        blocks.field_noise(front, comparator)


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "field_noise.txt"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n10 4e-4 3e-6\n11 4e-4\n12 4e-4 3e-6\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(path, ["onoise_spectrum", "inoise_spectrum"])
