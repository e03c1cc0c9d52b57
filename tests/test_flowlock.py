"""The locked build of the routed controller."""

import threading

import pytest

from tools import flowlock


def write_makefile(root, recipe):
    (root / "Makefile").write_text(f"flow:\n\t{recipe}\n")


def test_builds_run_one_at_a_time(tmp_path):
    print("flowlock: two callers at once run make flow one after the other")
    write_makefile(tmp_path, "echo start >> runs.txt; sleep 0.5; echo end >> runs.txt")
    threads = [threading.Thread(target=flowlock.ensure_routed, args=(tmp_path,)) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert (tmp_path / "runs.txt").read_text().split() == ["start", "end", "start", "end"]


def test_a_failed_flow_raises(tmp_path):
    write_makefile(tmp_path, "echo no routed design; exit 1")
    with pytest.raises(RuntimeError, match="no routed design"):
        flowlock.ensure_routed(tmp_path)


def test_a_missing_makefile_raises(tmp_path):
    with pytest.raises(RuntimeError, match="make flow failed"):
        flowlock.ensure_routed(tmp_path)
