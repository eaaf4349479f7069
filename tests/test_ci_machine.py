import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

from celbench import spice

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / ".ci" / "check_tools"


# CORE SLOTS
def busiest(slot_count, threads, monkeypatch, tmp_path):
    """Largest number of threads inside spice.core() at once, with slot_count slot files."""
    for index in range(slot_count):
        (tmp_path / f"slot{index}").touch()
    monkeypatch.setenv("CELBENCH_SLOTS", str(tmp_path))
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    inside, most = [0], [0]
    lock = threading.Lock()

    def hold():
        with spice.core():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    workers = [threading.Thread(target=hold) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return most[0]


def test_core_slots_hold_the_count(monkeypatch, tmp_path):
    assert busiest(2, 6, monkeypatch, tmp_path) == 2


def test_core_slots_one_at_a_time(monkeypatch, tmp_path):
    assert busiest(1, 4, monkeypatch, tmp_path) == 1


def test_core_slots_free_after_a_failure(monkeypatch, tmp_path):
    (tmp_path / "slot0").touch()
    monkeypatch.setenv("CELBENCH_SLOTS", str(tmp_path))
    with pytest.raises(RuntimeError):
        with spice.core():
            raise RuntimeError("simulation failed")
    with spice.core():
        pass


def test_core_slots_go_first_to_the_short_poll(monkeypatch, tmp_path):
    (tmp_path / "slot0").touch()
    monkeypatch.setenv("CELBENCH_SLOTS", str(tmp_path))
    order = []

    def wait(name, poll_s):
        with spice.core(poll_s):
            order.append(name)
            time.sleep(0.05)

    with spice.core():
        waiters = [threading.Thread(target=wait, args=("long", 1.0)),
                   threading.Thread(target=wait, args=("short", 0.01))]
        for waiter in waiters:
            waiter.start()
        time.sleep(0.3)
    for waiter in waiters:
        waiter.join()
    assert order == ["short", "long"]


def test_core_slots_without_files_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("CELBENCH_SLOTS", str(tmp_path / "missing"))
    with pytest.raises(spice.SimulationError, match="no slot files"):
        with spice.core():
            pass


def test_core_slots_unset_hold_nothing(monkeypatch):
    monkeypatch.delenv("CELBENCH_SLOTS", raising=False)
    with spice.core():
        pass


# TOOL CHECK
TOOLS = ("make", "gcc", "g++", "python3", "ngspice", "verilator", "iverilog", "vvp", "signoff")
UTILITIES = ("bash", "dirname", "readlink", "mktemp", "grep", "rm", "cat", "head", "env")


def path_without(tmp_path, missing):
    """A PATH of links to every tool and utility the check uses, less missing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in TOOLS + UTILITIES:
        found = shutil.which(name)
        if name != missing and found:
            (folder / name).symlink_to(found)
    return str(folder)


def run_check(environment):
    return subprocess.run(["bash", str(CHECK)], env=environment, capture_output=True, text=True, timeout=120)


def test_tool_check_passes_here():
    result = run_check(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert "present" in result.stdout


@pytest.mark.parametrize("missing", ["verilator", "ngspice", "signoff", "iverilog"])
def test_tool_check_names_a_missing_tool(tmp_path, missing):
    environment = dict(os.environ, PATH=path_without(tmp_path, missing))
    started = time.monotonic()
    result = run_check(environment)
    assert result.returncode != 0
    assert f"{missing} is not on PATH" in result.stderr
    assert time.monotonic() - started < 30


def test_tool_check_names_a_missing_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_check(environment)
    assert result.returncode != 0
    assert "asap7 kit lacks" in result.stderr


def test_tool_check_needs_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_check(environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
