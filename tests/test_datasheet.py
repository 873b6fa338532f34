"""Datasheet input tests"""

import json

import numpy as np
import pytest

from prowl_wake import datasheet
from prowl_wake.datasheet import DatasheetError


def test_waves_are_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(xrx.amp) v(rx_data)\n 0 0.9 1.8\n 2e-09 0.95 0.0\n")
    waves = datasheet.read_waves(path)
    assert np.allclose(waves["time"], [0, 2e-9])
    assert np.allclose(waves["v(xrx.amp)"], [0.9, 0.95])
    assert np.allclose(waves["v(rx_data)"], [1.8, 0.0])


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_waves(tmp_path / "none.txt")
    path = tmp_path / "waves.txt"
    path.write_text(" time v(xrx.amp)\n 0 0.9 1.8\n")
    with pytest.raises(DatasheetError):
        datasheet.read_waves(path)
    path.write_text(" time v(xrx.amp)\n 0 nonsense\n")
    with pytest.raises(DatasheetError):
        datasheet.read_waves(path)


def test_run_folder_skips_samples_and_other_corners(tmp_path):
    for name in ("tt_coil_vpk_0.3", "tt_sample_3", "ff_hot_coil_vpk_0.3"):
        (tmp_path / name).mkdir()
    assert datasheet.run_folder(tmp_path, "tt").name == "tt_coil_vpk_0.3"
    assert datasheet.run_folder(tmp_path, "ff_hot").name == "ff_hot_coil_vpk_0.3"
    with pytest.raises(DatasheetError):
        datasheet.run_folder(tmp_path, "ss_cold")


def test_threshold_samples_in_any_order(tmp_path):
    for number, value in ((2, 0.5), (1, -0.25)):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"threshold_error_mv = {value}\nhysteresis_mv = 80\n")
    assert sorted(datasheet.threshold_samples(tmp_path)) == [-0.25, 0.5]


def test_threshold_sample_without_figure_fails(tmp_path):
    for number in (1, 2):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text("hysteresis_mv = 80\n" if number == 2 else "threshold_error_mv = 0.1\n")
    with pytest.raises(DatasheetError):
        datasheet.threshold_samples(tmp_path)


def write_sweep(folder, point):
    for corner in datasheet.CORNERS:
        entry = dict(point, corner=corner)
        (folder / f"{corner}.json").write_text(json.dumps([entry]))


def test_sweep_rows_and_bad_sweeps(tmp_path):
    write_sweep(tmp_path, {"amplitude_v": 0.3, "index": 0.05, "thr": "00", "bit_errors": 3, "bits": 83333})
    rows = datasheet.read_sweep(tmp_path)
    assert rows[0] == ("tt", 0.3, 0.05, 83333, 3)
    assert [row[0] for row in rows] == ["tt", "ss_cold", "ff_hot"]
    write_sweep(tmp_path, {"amplitude_v": 0.3, "index": "five", "bit_errors": 3, "bits": 1000})
    with pytest.raises(DatasheetError):
        datasheet.read_sweep(tmp_path)
    write_sweep(tmp_path, {"amplitude_v": 0.3, "index": 0.05, "bits": 1000})
    with pytest.raises(DatasheetError):
        datasheet.read_sweep(tmp_path)
    (tmp_path / "ff_hot.json").unlink()
    with pytest.raises(DatasheetError):
        datasheet.read_sweep(tmp_path)
