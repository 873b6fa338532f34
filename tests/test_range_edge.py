"""Range edge report tests"""

from prowl_wake import range_edge


def write_run(root, corner, amplitude, errors, margin=100.0, measured=16):
    folder = root / f"{corner}_coil_vpk_{amplitude:g}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd=1.8\n.param coil_vpk={amplitude:g}\n")
    (folder / "run.log").write_text(f"bit_errors = {errors}\nmargin_mv = {margin}\ndet_headroom_mv = 120\n"
                                    f"range edge: sent hex 7a16, received word 31254 in decimal from {measured} measured bits\n")


def test_edge_is_the_last_amplitude_decoded_everywhere(tmp_path, capsys):
    for amplitude in (1.5, 2, 2.5):
        for corner in range_edge.CORNERS:
            write_run(tmp_path, corner, amplitude, 3 if (amplitude == 2.5 and corner == "ss_cold") else 0)
    assert range_edge.main([str(tmp_path)]) == 0
    assert "every corner 2 Vpk" in capsys.readouterr().out


def test_a_failure_below_stops_the_edge(tmp_path, capsys):
    for amplitude in (1.5, 2, 2.5):
        for corner in range_edge.CORNERS:
            write_run(tmp_path, corner, amplitude, 1 if amplitude == 2 and corner == "tt" else 0)
    assert range_edge.main([str(tmp_path)]) == 0
    assert "every corner 1.5 Vpk" in capsys.readouterr().out


def test_unmeasured_bits_are_not_decoded(tmp_path):
    for corner in range_edge.CORNERS:
        write_run(tmp_path, corner, 1.5, 0, margin=-1000.0, measured=15)
    assert range_edge.main([str(tmp_path)]) == 1


def test_negative_margin_decodes_without_margin(tmp_path, capsys):
    for amplitude in (1.5, 2):
        for corner in range_edge.CORNERS:
            write_run(tmp_path, corner, amplitude, 0, margin=-30.0 if amplitude == 2 else 100.0)
    assert range_edge.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "decoded at every corner 2 Vpk" in out
    assert "positive margin at every corner 1.5 Vpk" in out


def test_missing_corner_fails(tmp_path):
    for corner in ("tt", "ff_hot"):
        write_run(tmp_path, corner, 1.5, 0)
    assert range_edge.main([str(tmp_path)]) == 1


def test_missing_figure_is_not_decoded(tmp_path):
    for corner in range_edge.CORNERS:
        write_run(tmp_path, corner, 1.5, 0)
    (tmp_path / "tt_coil_vpk_1.5" / "run.log").write_text("margin_mv = 100\n")
    assert range_edge.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert range_edge.main([str(tmp_path)]) == 1
