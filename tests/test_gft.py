"""GFT extractor tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from prowl_wake import gft

CASES = Path(__file__).parent / "cases"
GM_1000 = 1000 / (10e3 * 11e3 / 21e3)
# Each turns one injection round by 180 degrees while the extractor still takes it as +1.
REVERSALS = {
    "ez": ("vez x y dc 0 ac 0\n", "vez x y dc 0 ac 0 180\n"),
    "jz": ("ijz 0 x dc 0 ac 0\n", "ijz 0 x dc 0 ac 0 180\n"),
}


def simulate(folder, deck, params, reverse=None):
    """Run a case deck with its parameters in a folder of its own, and return the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    if reverse:
        old, new = REVERSALS[reverse]
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    (folder / "params.spice").write_text(".param " + " ".join(f"{name}={value}" for name, value in params.items()) + "\n")
    print(f"running {deck} with {params}" + f", {reverse} reversed" * bool(reverse))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not [line for line in done.stdout.splitlines() if line.lower().startswith("error")], done.stdout[-2000:]
    return folder


def extract(folder):
    return gft.extract(gft.read_folder(folder))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("known"), "inverting.sp", {"gm": GM_1000, "rprobe": 1e15})


# Known answer of the course notes' inverting stage

def test_known_answer_h_inf_and_t(known):
    result = extract(known)
    assert gft.db(result.h_inf[0]) == pytest.approx(20.00, abs=0.05)
    assert gft.db(result.t[0]) == pytest.approx(39.17, abs=0.05)
    assert gft.db(result.h_inf[-1]) == pytest.approx(20.00, abs=0.05)


def test_known_answer_phase_of_t_is_zero(known):
    result = extract(known)
    assert abs(math.degrees(np.angle(result.t[0]))) < 0.01


def test_known_answer_reconstruction_matches_direct_h(known):
    result = extract(known)
    direct = gft.read_folder(known)["ui"].vectors["h"]
    assert gft.error_db(result.reconstructed(), direct) < 0.001
    assert gft.db(direct[0]) == pytest.approx(20 * math.log10(10 * 90.909 / 91.909), abs=0.01)


def test_factor_of_two_in_gain_is_seen(tmp_path):
    result = extract(simulate(tmp_path, "inverting.sp", {"gm": 2 * GM_1000, "rprobe": 1e15}))
    assert gft.db(result.t[0]) == pytest.approx(39.17 + 6.02, abs=0.05)
    assert gft.db(result.h_inf[0]) == pytest.approx(20.00, abs=0.05)


def test_flat_loop_has_no_crossing(known):
    result = extract(known)
    with pytest.raises(gft.GftError, match="never crosses unity"):
        gft.phase_margin(result.frequency, result.t)


# Finite resistance at the probe: dual injection and the redundancy relation

def test_redundancy_with_finite_probe_resistance(tmp_path):
    probed = extract(simulate(tmp_path / "probed", "inverting.sp", {"gm": GM_1000, "rprobe": 10e3}))
    zero = gft.read_folder(simulate(tmp_path / "zero", "inverting.sp", {"gm": 0, "rprobe": 10e3}))
    h0 = zero["ui"].vectors["out"]
    left = gft.db(h0[0] * probed.tn[0])
    right = gft.db(probed.h_inf[0] * probed.t[0])
    assert left == pytest.approx(right, abs=0.1)
    assert gft.db(probed.h_inf[0]) == pytest.approx(20.00, abs=0.05)
    assert abs(probed.t[0]) < 1000 / 11
    assert gft.error_db(probed.h0, h0) < 0.1


def test_redundancy_is_not_met_by_a_wrong_h0(tmp_path):
    probed = extract(simulate(tmp_path, "inverting.sp", {"gm": GM_1000, "rprobe": 10e3}))
    assert abs(gft.db(0.5 * probed.h0[0] * probed.tn[0]) - gft.db(probed.h_inf[0] * probed.t[0])) > 0.1


# Capacitive loops: phase margin from the unwrapped phase

def test_two_pole_margin(tmp_path):
    result = extract(simulate(tmp_path, "two_pole.sp", {"f2": 90.9e3}))
    margin, f_cross = gft.phase_margin(result.frequency, result.t)
    assert margin == pytest.approx(52.6, abs=1.0)
    assert f_cross == pytest.approx(71.5e3, rel=0.05)


def test_one_pole_margin(tmp_path):
    result = extract(simulate(tmp_path, "two_pole.sp", {"f2": 1e15}))
    margin, _ = gft.phase_margin(result.frequency, result.t)
    assert margin == pytest.approx(90.0, abs=1.0)


def test_cli_prints_figures(tmp_path, capsys):
    simulate(tmp_path, "two_pole.sp", {"f2": 90.9e3})
    assert gft.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(52.6, abs=1.0)
    assert float(printed["h_error_db"]) < 0.1
    assert float(printed["hinf_mid_db"]) == pytest.approx(20.0, abs=0.05)


# Reversed injections must fail

@pytest.mark.parametrize("reverse", ["ez", "jz"])
@pytest.mark.parametrize("deck, params", [
    ("inverting.sp", {"gm": GM_1000, "rprobe": 1e15}),
    ("inverting.sp", {"gm": GM_1000, "rprobe": 10e3}),
    ("two_pole.sp", {"f2": 90.9e3}),
    ("two_pole.sp", {"f2": 1e15}),
])
def test_reversed_injection_fails(tmp_path, deck, params, reverse):
    folder = simulate(tmp_path, deck, params, reverse)
    with pytest.raises(gft.GftError):
        result = extract(folder)
        gft.phase_margin(result.frequency, result.t)
    assert gft.main([str(folder)]) == 1


# Missing and garbled input must fail

def copy_of(source, target):
    shutil.copytree(source, target)
    return target


def test_missing_file_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    (folder / "gft_jz.txt").unlink()
    with pytest.raises(gft.GftError, match="no such file"):
        gft.read_folder(folder)
    assert gft.main([str(folder)]) == 1


def test_garbled_line_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    path = folder / "gft_ez.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gft.GftError, match="not a number"):
        gft.read_folder(folder)


def test_cut_line_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    path = folder / "gft_ui.txt"
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gft.GftError, match="columns"):
        gft.read_folder(folder)


def test_short_grid_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    path = folder / "gft_jz.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(gft.GftError, match="frequency grid"):
        gft.read_folder(folder)


def test_missing_vector_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    path = folder / "gft_ez.txt"
    path.write_text(path.read_text().replace("iy", "iq"))
    with pytest.raises(gft.GftError, match="iy"):
        gft.read_folder(folder)


def test_missing_header_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    path = folder / "gft_ui.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(gft.GftError, match="name the columns"):
        gft.read_folder(folder)


def test_empty_file_fails(known, tmp_path):
    folder = copy_of(known, tmp_path / "data")
    (folder / "gft_ez.txt").write_text("")
    with pytest.raises(gft.GftError, match="empty"):
        gft.read_folder(folder)


# Worst of several crossings, in both orders

def test_worst_crossing_counts_either_order():
    frequency = np.logspace(0, 6, 601)
    first = np.where(frequency < 1e3, 10.0, 0.1) * np.exp(-1j * np.radians(100))
    second = np.where(frequency < 1e5, 10.0, 0.1) * np.exp(-1j * np.radians(100))
    both = np.where(frequency < 1e3, 10.0, np.where(frequency < 1e4, 0.5, np.where(frequency < 1e5, 3.0, 0.2)))
    phase = np.where(frequency < 3e4, -60.0, -140.0)
    t = both * np.exp(1j * np.radians(phase))
    margin, f_cross = gft.phase_margin(frequency, t)
    assert margin == pytest.approx(40.0, abs=0.01)
    assert f_cross == pytest.approx(1e5, rel=0.05)
    t_reversed_order = both * np.exp(1j * np.radians(np.where(frequency < 3e4, -140.0, -60.0)))
    margin, f_cross = gft.phase_margin(frequency, t_reversed_order)
    assert margin == pytest.approx(40.0, abs=0.01)
    assert f_cross == pytest.approx(1e3, rel=0.05)
    assert gft.phase_margin(frequency, first)[0] == pytest.approx(80.0, abs=0.01)
    assert gft.phase_margin(frequency, second)[0] == pytest.approx(80.0, abs=0.01)


def test_phase_is_not_re_referenced():
    frequency = np.logspace(0, 6, 601)
    t = 1e3 / (1j * frequency / 1.0 + 1) / (1j * frequency / 100 + 1) ** 2
    margin, _ = gft.phase_margin(frequency, t)
    assert margin < 0


def test_reversed_low_frequency_phase_fails():
    frequency = np.logspace(-3, 3, 61)
    with pytest.raises(gft.GftError, match="reversed"):
        gft.check_low_frequency(frequency, -90.0 * np.ones_like(frequency))
