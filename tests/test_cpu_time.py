"""Tests of the bench time tally"""

import os
import time

import pytest

from prowl_wake import cpu_time

CONFIG = {
    "spec": [{"name": "decode_tt", "figure": "decode.bit_errors"}, {"name": "startup", "figure": "startup.t_start_us"}],
    "fault": [
        {"name": "startup_device_deleted", "patch": "x.patch", "fails": "spec:startup"},
        {"name": "jz_reversed", "patch": "y.patch", "command": "signoff sim signoff/a.toml gft --corner tt", "says": "no"},
    ],
}


def run_log(folder, minutes, command=True):
    folder.mkdir(parents=True, exist_ok=True)
    if command:
        (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    log = folder / "run.log"
    log.write_text("done\n")
    ended = time.time() + minutes * 60
    os.utime(log, (ended, ended))
    return log


def test_minutes_by_bench(tmp_path):
    run_log(tmp_path / "spec" / "decode" / "tt", 3.0)
    run_log(tmp_path / "spec" / "decode" / "ff_hot", 5.0)
    run_log(tmp_path / "spec" / "startup" / "tt", 0.5)
    minutes, runs = cpu_time.tally(tmp_path, CONFIG)
    assert minutes["decode"] == pytest.approx(8.0, abs=0.05)
    assert runs["decode"] == 2
    assert minutes["startup"] == pytest.approx(0.5, abs=0.05)


def test_faults_count_on_their_bench(tmp_path):
    run_log(tmp_path / "spec" / "startup" / "tt", 1.0)
    run_log(tmp_path / "faults" / "startup_device_deleted" / "spec" / "startup" / "tt", 2.0)
    minutes, runs = cpu_time.tally(tmp_path, CONFIG)
    assert minutes["startup"] == pytest.approx(3.0, abs=0.05)
    assert runs["startup"] == 2


def test_command_fault_and_its_clean_run(tmp_path):
    (tmp_path / "faults" / "jz_reversed").mkdir(parents=True)
    log = tmp_path / "faults" / "jz_reversed" / "command.log"
    (tmp_path / "faults" / "jz_reversed" / "command.log.cmd").write_text("bash -c ...\n")
    log.write_text("done\n")
    os.utime(log, (time.time() + 60, time.time() + 60))
    digest = cpu_time.fault_benches(CONFIG)
    clean = next(name for name, fault in digest.items() if fault == "jz_reversed")
    (tmp_path / "faults" / f"clean-{clean}.cmd").write_text("bash -c ...\n")
    other = tmp_path / "faults" / f"clean-{clean}"
    other.write_text("done\n")
    os.utime(other, (time.time() + 120, time.time() + 120))
    minutes, _ = cpu_time.tally(tmp_path, CONFIG)
    assert minutes["gft"] == pytest.approx(3.0, abs=0.05)


def test_log_without_command_is_not_counted(tmp_path):
    run_log(tmp_path / "spec" / "decode" / "tt", 3.0)
    run_log(tmp_path / "spec" / "decode" / "ss_cold", 9.0, command=False)
    minutes, runs = cpu_time.tally(tmp_path, CONFIG)
    assert runs["decode"] == 1
    assert minutes["decode"] == pytest.approx(3.0, abs=0.05)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "decode" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    with pytest.raises(cpu_time.CpuError, match="log is missing"):
        cpu_time.tally(tmp_path, CONFIG)


def test_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(cpu_time.CpuError, match="no run logs"):
        cpu_time.tally(tmp_path, CONFIG)
    with pytest.raises(cpu_time.CpuError, match="no such folder"):
        cpu_time.tally(tmp_path / "absent", CONFIG)


def test_fault_on_an_unknown_row_fails():
    config = {"spec": [], "fault": [{"name": "bad", "patch": "x.patch", "fails": "spec:nothing"}]}
    with pytest.raises(cpu_time.CpuError, match="nothing"):
        cpu_time.fault_benches(config)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(cpu_time.CpuError):
        cpu_time.read_config(path)
