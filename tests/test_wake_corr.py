"""Correlator testbench, reset test and stream generator tests"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from prowl_wake import wake_streams

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_corr.sv"
BENCH = ROOT / "benches" / "wake_corr_tb.sv"
RESET = ROOT / "benches" / "wake_corr_reset_tb.sv"
SHORT = ROOT / "tests" / "cases" / "wake_streams_off1.txt"


def simulate(tmp_path, bench, rtl=RTL, plusargs=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, check=True)
    print(run.stdout)
    return run.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"the output has {len(found)} lines '{name} = N'"
    return int(found[0])


def run_streams(tmp_path, text):
    streams = tmp_path / "streams.txt"
    streams.write_text(text)
    return simulate(tmp_path, BENCH, plusargs=[f"+streams={streams}"])


# testbench on the committed short case

def test_short_case_passes(tmp_path):
    out = run_streams(tmp_path, SHORT.read_text())
    assert figure(out, "failures") == 0
    assert figure(out, "streams") == 4
    assert figure(out, "bits_checked") == 4 * 53
    assert "off1_max0: 55 bits, 53 counted, wake at 0 bits" in out
    assert "off1_max1: 55 bits, 53 counted, wake at 1 bits" in out


def test_removed_wake_fails(tmp_path):
    text = SHORT.read_text()
    start = text.index("stream off1_max2")
    body = text[start:].replace("expect_wakes 1\nw 43\n", "expect_wakes 0\n", 1)
    assert body != text[start:]
    out = run_streams(tmp_path, text[:start] + body)
    assert figure(out, "failures") >= 1
    assert "FAIL off1_max2: wake predicted 1 times, the stream expects 0" in out


def test_wake_moved_in_the_expectation_fails(tmp_path):
    text = SHORT.read_text().replace("w 43\n", "w 44\n", 1)
    out = run_streams(tmp_path, text)
    assert figure(out, "failures") == 1


def test_flipped_bit_fails(tmp_path):
    text = SHORT.read_text()
    start = text.index("stream off1_max1")
    body = re.sub(r"\nb 30 (\d)", lambda match: f"\nb 30 {1 - int(match[1])}", text[start:], count=1)
    out = run_streams(tmp_path, text[:start] + body)
    assert figure(out, "failures") >= 1
    assert "FAIL off1_max1: bit 30 recovered as" in out


def test_empty_stream_file_fails(tmp_path):
    out = run_streams(tmp_path, "# nothing\n")
    assert figure(out, "failures") == 2
    assert "no stream was run" in out


def test_missing_stream_file_fails(tmp_path):
    out = simulate(tmp_path, BENCH, plusargs=[f"+streams={tmp_path / 'none.txt'}"])
    assert figure(out, "failures") >= 1


def test_cut_stream_fails(tmp_path):
    text = SHORT.read_text()
    start = text.index("stream off1_max3")
    cut = text.index("\nb 20 ", start)
    resumed = text.index("\nclear", start) if "\nclear" in text[start:] else text.index("\nexpect_counted", start)
    out = run_streams(tmp_path, text[:cut] + text[resumed:])
    assert "FAIL off1_max3: the stream is cut short" in out
    assert figure(out, "failures") >= 1


def test_garbled_line_fails(tmp_path):
    out = run_streams(tmp_path, SHORT.read_text().replace("expect_counted", "expect_cuonted", 1))
    assert figure(out, "failures") >= 1
    assert "unknown line 'expect_cuonted'" in out


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    out = simulate(tmp_path, RESET)
    assert figure(out, "unknown_outputs") == 0
    assert figure(out, "checks") > 4000


def test_reset_test_finds_an_unreset_output(tmp_path):
    rtl = tmp_path / "wake_corr.sv"
    text = RTL.read_text()
    broken = re.sub(r"if \(!rst_n\)\s+wake <= 1'b0;\n\s+else if", "if", text)
    assert broken != text
    rtl.write_text(broken)
    out = simulate(tmp_path, RESET, rtl=rtl)
    assert figure(out, "unknown_outputs") == 1


# stream generator

def test_level_is_read_inside_its_window():
    time = np.arange(0, 10e-6, 50e-9)
    signal = time >= 4e-6
    assert wake_streams.level_at(time, signal, 2e-6, 1e-6, "edge") == 0
    assert wake_streams.level_at(time, signal, 6e-6, 1e-6, "edge") == 1
    with pytest.raises(wake_streams.Ambiguous) as caught:
        wake_streams.level_at(time, signal, 4.5e-6, 1e-6, "edge")
    assert caught.value.time_s == pytest.approx(4e-6)


def test_level_past_the_end_fails():
    time = np.arange(0, 10e-6, 50e-9)
    with pytest.raises(wake_streams.StreamError):
        wake_streams.level_at(time, time > 0, 9.9e-6, 1e-6, "edge")


def expected_wakes(pattern, max_errors, sent, clears=()):
    case = wake_streams.Case("unit", pattern, max_errors,
                             [("off", 2), ("idle", 20), ("data", sent), ("idle", 6)], list(clears))
    return wake_streams.build(case, wake_streams.OwnSource(jitter_s=0.0), 1)["wakes"]


def test_exact_pattern_wakes_on_its_last_bit():
    sent = wake_streams.word_bits(0xB4E2)
    assert expected_wakes(0xB4E2, 0, sent) == [22 + 15]


def test_distance_decides_against_max_errors():
    sent = wake_streams.word_bits(wake_streams.flip(0xB4E2, [3, 9]))
    assert expected_wakes(0xB4E2, 1, sent) == []
    assert expected_wakes(0xB4E2, 2, sent) == [37]


def test_pattern_is_not_reversed():
    sent = wake_streams.word_bits(0xB4E2)[::-1]
    assert expected_wakes(0xB4E2, 0, sent) == []


def test_step_word_waits_for_sixteen_bits():
    # 0x00FF sits in the register after eight idle bits, but the arming count is then 8
    case = wake_streams.Case("unit", 0x00FF, 0, [("off", 2), ("idle", 30)])
    assert wake_streams.build(case, wake_streams.OwnSource(), 1)["wakes"] == []
    case = wake_streams.Case("unit", 0xFFFF, 0, [("off", 2), ("idle", 30)])
    assert wake_streams.build(case, wake_streams.OwnSource(), 1)["wakes"] == [17]


def test_clear_restarts_the_count():
    sent = wake_streams.word_bits(0xB4E2) + [1, 1] + wake_streams.word_bits(0xB4E2)
    assert expected_wakes(0xB4E2, 0, sent) == [37]
    assert expected_wakes(0xB4E2, 0, sent, clears=[38]) == [37, 55]
    assert expected_wakes(0xB4E2, 0, sent, clears=[45]) == [37]


def test_unknown_case_name_fails(tmp_path):
    assert wake_streams.main([str(tmp_path / "s.txt"), "--only", "nokit", "--source", "own"]) == 1


# chain delay

def edges_after(bits, start_s, rise_s, fall_s, rate_hz=20e6):
    time = np.arange(0, start_s + (len(bits) + 2) * wake_streams.BIT_S, 1 / rate_hz)
    rx = np.ones(time.size, dtype=bool)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start_s + index * wake_streams.BIT_S + (rise_s if bits[index] else fall_s)
            rx[time >= at] = bool(bits[index])
    return time, rx


BITS = [1, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("rise_s, fall_s", [(1.0e-6, 2.0e-6), (2.0e-6, 1.0e-6)])
def test_chain_delay_tells_rising_from_falling(rise_s, fall_s):
    time, rx = edges_after(BITS, 10e-6, rise_s, fall_s)
    mean, spread, (rise, fall) = wake_streams.chain_delay(time, rx, BITS, 10e-6)
    assert rise == pytest.approx(rise_s, abs=60e-9)
    assert fall == pytest.approx(fall_s, abs=60e-9)
    assert mean == pytest.approx(1.5e-6, abs=60e-9)
    assert spread == pytest.approx(0.5e-6, abs=60e-9)


def test_chain_delay_of_the_own_source():
    source = wake_streams.OwnSource(delay_s=2.5e-6, jitter_s=0.0, settle_s=0.0)
    time, rx, _, _ = source.streams(BITS, 10e-6, [(5e-6, 10e-6 + len(BITS) * wake_streams.BIT_S)], 1)
    mean, spread, _ = wake_streams.chain_delay(time, rx, BITS, 10e-6)
    assert mean == pytest.approx(2.5e-6, abs=60e-9)
    assert spread < 60e-9


def test_stuck_rx_data_fails():
    time, rx = edges_after(BITS, 10e-6, 1e-6, 1e-6)
    with pytest.raises(wake_streams.StreamError):
        wake_streams.chain_delay(time, np.ones_like(rx), BITS, 10e-6)


def test_inverted_rx_data_fails():
    time, rx = edges_after(BITS, 10e-6, 1e-6, 1e-6)
    with pytest.raises(wake_streams.StreamError):
        wake_streams.chain_delay(time, ~rx, BITS, 10e-6)
