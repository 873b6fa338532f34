"""Bit streams for the correlator's logic bench"""

import argparse
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CARRIER_HZ = 13.56e6
CLOCK_PS = round(8 / CARRIER_HZ * 1e12)
BIT_PS = 16 * CLOCK_PS
BIT_S = BIT_PS * 1e-12

# Timing of the correlator seen from its input, in clocks after a bit's delayed start.
# It samples rx_data near 8.5 and shifts the bit in near 11.5, so field must hold from 7.5 to 14
# and the carrier, which is the clock, from 9 to 14. A bit read from rx_data must hold around its sample.
SAMPLE_CLOCKS = 8.5
LEVEL_GUARD_CLOCKS = 3
FIELD_FROM, FIELD_TO = 7.5, 14
CLOCK_FROM, CLOCK_TO = 9, 14


class StreamError(ValueError):
    pass


class Ambiguous(StreamError):
    def __init__(self, time_s, what):
        super().__init__(f"{what} at {time_s * 1e6:.2f} us is too close to a decision of the correlator")
        self.time_s = time_s


@dataclass
class Case:
    name: str
    pattern: int
    max_errors: int
    segments: list
    clears: list = field(default_factory=list)
    note: str = ""

    def layout(self):
        """Return the grid bits, the carrier intervals in bits and the carrier flags"""
        bits, carrier, flags = [], [], []
        for kind, body in self.segments:
            values = [1] * body if kind in ("idle", "off") else list(body)
            on = kind != "off"
            if on and (not carrier or carrier[-1][1] != len(bits)):
                carrier.append([len(bits), len(bits)])
            if on:
                carrier[-1][1] = len(bits) + len(values)
            bits += values
            flags += [on] * len(values)
        return bits, [tuple(span) for span in carrier], flags


def word_bits(word, count=16):
    return [(word >> (count - 1 - i)) & 1 for i in range(count)]


def flip(word, positions):
    for position in positions:
        word ^= 1 << position
    return word


def random_bits(rng, count):
    return [rng.randrange(2) for _ in range(count)]


def cases():
    """Return the bench's cases, each with its own pattern and max_errors"""
    rng = random.Random(106)
    out = []

    # send the pattern exactly, then one, two, three and four bits off, at every max_errors
    base = 0xB4E2
    for distance in range(5):
        sent = flip(base, [1, 6, 11, 14][:distance])
        for code in range(4):
            out.append(Case(
                f"off{distance}_max{code}", base, code,
                [("off", 2), ("idle", 20), ("data", random_bits(rng, 6) + word_bits(sent) + random_bits(rng, 5)),
                 ("idle", 6)],
                note=f"pattern sent {distance} bits off"))

    # break the carrier with half of the pattern sent
    pattern = 0x6C3A
    for code in range(4):
        bits = word_bits(pattern)
        out.append(Case(
            f"gap_max{code}", pattern, code,
            [("off", 2), ("idle", 24), ("data", bits[:9]), ("off", 3), ("idle", 4), ("data", bits[9:]), ("idle", 8)],
            note="carrier gap in the middle of the pattern"))

    # step words on carrier arrival, carrier loss and a long idle
    for pattern in (0xFF00, 0x00FF, 0xFFF0, 0x0FFF, 0xFFFE, 0x8000):
        for code in range(4):
            out.append(Case(
                f"step{pattern:04x}_max{code}", pattern, code,
                [("off", 2), ("idle", 106), ("off", 6), ("idle", 4), ("data", [0] * 10), ("idle", 20), ("off", 4)],
                note="carrier arrival, 1 ms idle, loss, a modulated run soon after the return, loss again"))

    # clear, then the pattern again before and after 16 bits
    pattern = 0x5A3C
    bits = word_bits(pattern)
    out.append(Case(
        "clear", pattern, 1,
        [("off", 2), ("idle", 20), ("data", bits), ("idle", 3), ("data", bits), ("idle", 20), ("data", bits),
         ("idle", 4)],
        clears=[44],
        note="clear after the first wake and inside the second pattern, the pattern again 20 bits later"))

    # send random data around the pattern
    pattern = 0x93D5
    out.append(Case(
        "random", pattern, 0,
        [("off", 2), ("idle", 18), ("data", random_bits(rng, 120) + word_bits(pattern) + random_bits(rng, 40)),
         ("idle", 4)],
        note="random data"))
    return out


@dataclass
class OwnSource:
    """Receiver stand-in with fixed test values, not the receiver's own figures"""

    delay_s: float = 1.8e-6
    jitter_s: float = 40e-9
    settle_s: float = 15e-6
    field_rise_s: float = 3e-6
    field_fall_s: float = 5e-6
    loss_s: float = 2e-6
    start_s: float = 2e-6
    rate_hz: float = 20e6

    def describe(self):
        return (f"streams from the bench's own generator, not the receiver model: chain delay "
                f"{self.delay_s * 1e6:.2f} us, jitter {self.jitter_s * 1e9:.0f} ns rms, rx_data held at 1 for "
                f"{self.settle_s * 1e6:.0f} us after the carrier arrives, field {self.field_rise_s * 1e6:.0f} us after "
                f"arrival and {self.field_fall_s * 1e6:.0f} us after loss")

    def streams(self, bits, start_s, carrier_s, seed):
        """Return rx_data and field for grid bits from start_s and carrier intervals in seconds"""
        rng = np.random.default_rng(seed)
        end_s = start_s + len(bits) * BIT_S + 20e-6
        time = np.arange(0.0, end_s, 1 / self.rate_hz)
        rx = np.zeros(time.size, dtype=bool)
        field_on = np.zeros(time.size, dtype=bool)
        for on_s, off_s in carrier_s:
            field_on |= (time >= on_s + self.field_rise_s) & (time < off_s + self.field_fall_s)

            # place each edge of the modulation, then delay and jitter it
            level, edges = 1, [(on_s, 1)]
            for index, value in enumerate(bits):
                edge_s = start_s + index * BIT_S
                if on_s + self.settle_s <= edge_s < off_s and value != level:
                    edges.append((edge_s, value))
                    level = value
            edges.append((off_s + self.loss_s, 0))
            shifted = [(edge_s + self.delay_s + rng.normal(0, self.jitter_s), value) for edge_s, value in edges]
            for (edge_s, value), (next_s, _) in zip(shifted, shifted[1:] + [(end_s + 1, 0)]):
                rx[(time >= edge_s) & (time < next_s)] = bool(value)
        return time, rx, field_on, self.delay_s


class ModelSource:
    """The receiver's behavioural model at the specification's weakest carrier"""

    def __init__(self, parameters, amplitude_v=0.3, index=0.1, thr="10"):
        from prowl_wake import model

        self.model = model
        self.parameters = parameters
        self.amplitude_v = amplitude_v
        self.index = index
        self.thr = thr
        self.rate_hz = 1 / model.STEP
        # start the bits after the power-up hold, which holds field low whatever the carrier does
        self.start_s = parameters.hold_s + 2e-6
        self.delay_s, self.jitter_s, self.edge_delays = self.calibrate()

    def describe(self):
        groups = {}
        for name, origin in sorted(self.parameters.source.items()):
            groups.setdefault(origin, []).append(name)
        origins = "; ".join(f"{origin} for {', '.join(names)}" for origin, names in sorted(groups.items()))
        rise, fall = self.edge_delays
        return (f"streams from the receiver model at {self.amplitude_v * 1e3:.0f} mVpk and {self.index * 100:.0f} % "
                f"index, thr = {self.thr}, with noise, parameters at corner {self.parameters.corner}: {origins}. "
                f"Chain delay {self.delay_s * 1e6:.2f} us (rising {rise * 1e6:.2f}, falling {fall * 1e6:.2f}), "
                f"edge jitter {self.jitter_s * 1e9:.0f} ns rms, measured on a calibration stream")

    def receive(self, bits, start_s, carrier_s, seed):
        bursts = [self.model.Burst(on_s, off_s, self.amplitude_v, self.index) for on_s, off_s in carrier_s]
        duration = start_s + len(bits) * BIT_S + 20e-6
        found = self.model.receive(bits, bursts, self.parameters, seed, rate=self.rate_hz, bit_start=start_s,
                                   duration=duration, thr=self.thr, noise=True)
        return found.time, found.rx_data.astype(bool), found.field.astype(bool)

    def calibrate(self):
        rng = random.Random(13)
        bits = [1] * 8 + random_bits(rng, 200) + [1] * 4
        start_s = 25e-6
        time, rx, _ = self.receive(bits, start_s, [(start_s - 5e-6, start_s + len(bits) * BIT_S)], 7)
        return chain_delay(time, rx, bits, start_s, first=8)

    def streams(self, bits, start_s, carrier_s, seed):
        time, rx, field_on = self.receive(bits, start_s, carrier_s, seed)
        return time, rx, field_on, self.delay_s


def chain_delay(time, rx, bits, start_s, first=0):
    """Return the mean delay from each change of the sent bits to rx_data's next edge, its rms spread,
    and the mean delays of rising and falling edges"""
    edges = np.flatnonzero(np.diff(rx.astype(int))) + 1
    delays = {0: [], 1: []}
    for index in range(max(first, 1), len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        sent_s = start_s + index * BIT_S
        later = edges[time[edges] > sent_s]
        if later.size == 0 or time[later[0]] - sent_s > BIT_S / 2 or rx[later[0]] != bits[index]:
            raise StreamError(f"rx_data does not follow the change of bit {index} at {sent_s * 1e6:.2f} us")
        delays[bits[index]].append(time[later[0]] - sent_s)
    if not delays[0] or not delays[1]:
        raise StreamError("the calibration stream has no rising or no falling edge")
    every = np.array(delays[0] + delays[1])
    return float(every.mean()), float(every.std()), (float(np.mean(delays[1])), float(np.mean(delays[0])))


def carrier_samples(time, carrier_s):
    on = np.zeros(time.size, dtype=bool)
    for on_s, off_s in carrier_s:
        on |= (time >= on_s) & (time < off_s)
    return on


def level_at(time, signal, at_s, guard_s, what):
    """Return the level held from at_s - guard_s to at_s + guard_s, or raise Ambiguous"""
    if at_s + guard_s > time[-1]:
        raise StreamError(f"the stream ends before {what} at {at_s * 1e6:.2f} us")
    low = max(int(np.searchsorted(time, at_s - guard_s, side="right")) - 1, 0)
    high = int(np.searchsorted(time, at_s + guard_s, side="right"))
    window = signal[low:high]
    if window.min() != window.max():
        change = low + int(np.flatnonzero(window != window[0])[0])
        raise Ambiguous(time[change], what)
    return int(window[0])


def expect(case, bits, flags, start_s, time, rx, field_on, carrier, delay_s):
    """Return each bit's value (None where unknown), the counted bits and the bits where wake rises"""
    clock_s = CLOCK_PS * 1e-12
    values, counted, wakes = [], [], []
    since, woken = [], False
    for index, value in enumerate(bits):
        delayed_s = start_s + index * BIT_S + delay_s
        high = level_at(time, field_on, delayed_s + (FIELD_FROM + FIELD_TO) / 2 * clock_s,
                        (FIELD_TO - FIELD_FROM) / 2 * clock_s, "a field edge")
        if high:
            high = level_at(time, carrier, delayed_s + (CLOCK_FROM + CLOCK_TO) / 2 * clock_s,
                            (CLOCK_TO - CLOCK_FROM) / 2 * clock_s, "a carrier edge")
        if not flags[index]:
            try:
                value = level_at(time, rx, delayed_s + SAMPLE_CLOCKS * clock_s, LEVEL_GUARD_CLOCKS * clock_s,
                                 "an rx_data edge without carrier")
            except Ambiguous:
                if high:
                    raise
                value = None
        values.append(value)
        counted.append(bool(high))
        if high:
            since.append(value)
            window = since[-16:]
            distance = sum(a != b for a, b in zip(window, word_bits(case.pattern)))
            if len(since) >= 16 and distance <= case.max_errors and not woken:
                wakes.append(index)
                woken = True
        else:
            since = []
        if index in case.clears:
            since, woken = [], False
    return values, counted, wakes


def build(case, source, seed):
    """Sample the source for one case, moving carrier edges that land on a decision"""
    bits, carrier, flags = case.layout()
    start_s = source.start_s
    shifts = [[0.0, 0.0] for _ in carrier]
    for _ in range(100):
        carrier_s = [(start_s + (on + shift[0]) * BIT_S, start_s + (off + shift[1]) * BIT_S)
                     for (on, off), shift in zip(carrier, shifts)]
        time, rx, field_on, delay_s = source.streams(bits, start_s, carrier_s, seed)
        time, rx, field_on = np.asarray(time), np.asarray(rx, dtype=bool), np.asarray(field_on, dtype=bool)
        carrier_on = carrier_samples(time, carrier_s)
        try:
            values, counted, wakes = expect(case, bits, flags, start_s, time, rx, field_on, carrier_on, delay_s)
            return dict(bits=values, counted=counted, wakes=wakes, start_s=start_s, time=time, rx=rx,
                        field=field_on, carrier=carrier_on, delay_s=delay_s)
        except Ambiguous as error:
            # move the carrier edge just before it by a clock
            events = [(edge_s, number, side) for number, span in enumerate(carrier_s) for side, edge_s in enumerate(span)]
            before = [event for event in events if event[0] <= error.time_s]
            if not before:
                raise
            _, number, side = max(before)
            shifts[number][side] += 1 / 16
            if max(shifts[number]) >= 1:
                raise StreamError(f"{case.name}: cannot place the carrier edges away from decisions") from error
    raise StreamError(f"{case.name}: cannot place the carrier edges away from decisions")


def write(path, built_cases, source_text, seed, command):
    rng = random.Random(seed)
    lines = [f"# written by {command}", f"# {source_text}"]
    for case, built in built_cases:
        time, rx, field_on, carrier = built["time"], built["rx"], built["field"], built["carrier"]
        lines += [f"stream {case.name}", f"pattern {case.pattern:04x}", f"max_errors {case.max_errors}",
                  f"clock_ps {CLOCK_PS}", f"phase_ps {rng.randrange(CLOCK_PS)}",
                  f"start_ps {round(built['start_s'] * 1e12)}", f"delay_ps {round(built['delay_s'] * 1e12)}",
                  f"end_ps {round(time[-1] * 1e12)}", f"bits {len(built['bits'])}"]
        for index, value in enumerate(built["bits"]):
            lines.append(f"b {index} {2 if value is None else value}")
        lines += [f"clear {index}" for index in case.clears]
        lines.append(f"expect_counted {sum(built['counted'])}")
        lines.append(f"expect_wakes {len(built['wakes'])}")
        lines += [f"w {index}" for index in built["wakes"]]
        changes = np.flatnonzero(np.diff(rx.astype(int)) | np.diff(field_on.astype(int))
                                 | np.diff(carrier.astype(int))) + 1
        changes = np.concatenate(([0], changes))
        lines.append(f"samples {changes.size}")
        lines += [f"s {round(time[i] * 1e12)} {int(rx[i])} {int(field_on[i])} {int(carrier[i])}" for i in changes]
        lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prowl_wake.wake_streams", description=__doc__)
    parser.add_argument("out", help="stream file to write")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--only", help="write only the cases whose names start with this")
    parser.add_argument("--source", choices=("model", "own"), default="model",
                        help="the receiver model, or the generator's own stand-in for unit cases")
    args = parser.parse_args(argv)

    if args.source == "own":
        source = OwnSource()
    else:
        from prowl_wake import model

        print("taking the model's parameters")
        source = ModelSource(model.parameters_for_caller())
    print(source.describe())
    chosen = [case for case in cases() if not args.only or case.name.startswith(args.only)]
    if not chosen:
        print(f"wake_streams: no case starts with {args.only!r}", file=sys.stderr)
        return 1
    built_cases = []
    for number, case in enumerate(chosen):
        built = build(case, source, args.seed * 1000 + number)
        print(f"{case.name}: {len(built['bits'])} bits, {sum(built['counted'])} counted, "
              f"wake expected at bits {built['wakes'] or 'none'} ({case.note})")
        built_cases.append((case, built))
    command = " ".join(["python3 -m prowl_wake.wake_streams"] + (argv if argv is not None else sys.argv[1:]))
    write(args.out, built_cases, source.describe(), args.seed, command)
    print(f"wrote {len(built_cases)} streams to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
