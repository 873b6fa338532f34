"""Processor time of each testbench in a signoff run"""

import argparse
import hashlib
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


class CpuError(Exception):
    pass


def log_times(logs):
    """Birth and last change of each log, in seconds, from the file system."""
    times = {}
    logs = list(logs)
    for start in range(0, len(logs), 500):
        chunk = logs[start:start + 500]
        done = subprocess.run(["stat", "--format=%W %.9Y %n", *map(str, chunk)], capture_output=True, text=True)
        if done.returncode:
            raise CpuError(f"stat failed: {done.stderr.strip()}")
        for line in done.stdout.splitlines():
            born, changed, name = line.split(" ", 2)
            if born in ("0", "-"):
                raise CpuError(f"{name}: the file system keeps no birth time, so the run's length is unknown")
            times[Path(name)] = (float(born), float(changed))
    return times


def bench_of_row(config):
    """Each row's bench, from the configuration and the limits it includes."""
    rows = {}
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec["figure"].split(".")[0]
    return rows


def read_config(path):
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CpuError(f"{path}: {error}")
    include = config.get("include")
    if include:
        included = read_config(Path(include))
        for key in ("spec", "bench", "fault"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def fault_benches(config):
    """The bench each planted fault runs again: the bench of its row, or the one its own command simulates."""
    rows = bench_of_row(config)
    benches = {}
    for fault in config.get("fault", []):
        if "command" in fault:
            # signoff runs a command fault's command once more on a clean copy, in a log named by its hash
            digest = hashlib.sha256(fault["command"].encode()).hexdigest()[:8]
            benches[f"{digest}.log"] = fault["name"]
        target = fault.get("fails", "")
        if target.startswith("spec:"):
            row = target.split(":", 1)[1]
            if row not in rows:
                raise CpuError(f"fault {fault['name']} fails row {row}, which the configuration does not hold")
            benches[fault["name"]] = rows[row]
        elif "command" in fault:
            match = re.search(r"signoff sim \S+ (\S+)", fault["command"])
            benches[fault["name"]] = match.group(1) if match else "fault " + fault["name"]
        else:
            benches[fault["name"]] = target or "fault " + fault["name"]
    return benches


def tally(folder, config):
    """Minutes of every run under a signoff output folder, by bench, with the faults' runs on their bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuError(f"{folder}: no such folder; run signoff first")
    faults = fault_benches(config)
    logs = [cmd.with_name(cmd.name[:-4]) for cmd in folder.rglob("*.log.cmd")]
    missing = [log for log in logs if not log.is_file()]
    if missing:
        raise CpuError(f"{missing[0]}: its command was written but the log is missing")
    if not logs:
        raise CpuError(f"{folder}: no run logs")
    times = log_times(logs)
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for log in logs:
        parts = log.relative_to(folder).parts
        if parts[0] == "spec" and len(parts) >= 3:
            bench = parts[1]
        elif parts[0] == "faults" and len(parts) >= 2:
            name = parts[1][len("clean-"):] if parts[1].startswith("clean-") else parts[1]
            name = faults.get(name, name) if name.endswith(".log") else name
            bench = faults.get(name, "fault " + name)
        else:
            bench = parts[0]
        born, changed = times[log]
        minutes[bench] += max(changed - born, 0.0) / 60
        runs[bench] += 1
    return minutes, runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prowl_wake.cpu_time",
                                     description="Minutes of processor time of each bench in signoff's run folders")
    parser.add_argument("configs", nargs="+", type=Path, help="the configurations that were run, signoff/NAME.toml")
    parser.add_argument("--out", type=Path, default=Path("build/signoff"), help="signoff's output folder")
    args = parser.parse_args(argv)
    total = 0.0
    try:
        for path in args.configs:
            config = read_config(path)
            minutes, runs = tally(args.out / path.stem, config)
            print(f"cpu: {path.stem}")
            for bench in sorted(minutes, key=minutes.get, reverse=True):
                print(f"cpu: {bench:28s} {runs[bench]:4d} runs {minutes[bench]:7.1f} min")
            subtotal = sum(minutes.values())
            print(f"cpu: {path.stem} in all {subtotal:.1f} min")
            total += subtotal
    except CpuError as error:
        print(f"cpu_time: error: {error}", file=sys.stderr)
        return 1
    print(f"cpu: every configuration {total:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
