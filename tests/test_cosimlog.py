"""Reader of the controller log."""

import pytest

from tools import cosimlog


def test_reads_records(tmp_path):
    print("cosimlog: a log with every record kind")
    memory = "0" * 60 + "1010"
    path = tmp_path / "events.txt"
    path.write_text("smp 40.025\nbit 12.525 1\nevent 13.775 3 129 1 0\n"
                    f"memory 860.000 4 {memory}\n")
    log = cosimlog.read_log(path)
    assert log.smp_falls == [40.025]
    assert log.bits == [(12.525, 1)]
    assert log.events == [(13.775, 3, 129, 1, 0)]
    assert log.memory == [0, 1, 0, 1]


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("smp 40.025\nbit twelve 1\n")
    with pytest.raises(ValueError):
        cosimlog.read_log(path)


def test_short_memory_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("memory 860.000 4 1010\n")
    with pytest.raises(ValueError):
        cosimlog.read_log(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        cosimlog.read_log(tmp_path / "none.txt")
