"""Demo report tests"""

import pytest

from prowl_wake import demo


def test_received_word_is_read():
    assert demo.received_word("sent 0111101000010110 as hex 7a16, received word 31254 in decimal\n") == 0x7A16


def test_missing_line_fails():
    with pytest.raises(ValueError):
        demo.received_word("bit_errors = 0\n")


def test_bit_errors_are_counted(tmp_path, capsys):
    log = tmp_path / "tt" / "run.log"
    log.parent.mkdir()
    log.write_text("received word 31255 in decimal\n")
    assert demo.main([str(tmp_path)]) == 0
    assert "1 bit errors" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    assert demo.main([str(tmp_path)]) == 1
