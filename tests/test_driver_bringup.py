import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_PERIOD_US = 0.004


def bringup(folder, program):
    for tool in ("make", "gcc", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["make", "-s", "bringup", f"PROG={program}", f"BRINGUP_DIR={folder}"],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def results(text):
    """Each driver call's name, result and end time, in order."""
    return [(name.strip(), result.strip(), float(time))
            for name, result, time in re.findall(r"^(cel_\w+(?: \d+)?) +(\w[\w ]*?) +at +(\d+\.\d+) us", text, re.M)]


def statuses(text):
    return [dict((key, int(value)) for key, value in re.findall(r"(\w+) (\d+)", line))
            for line in re.findall(r"^ +(locked .*)$", text, re.M)]


def test_ramp_on_the_model(tmp_path):
    code, text = bringup(tmp_path, "ramp")
    assert code == 0, text
    calls = results(text)
    assert [(name, result) for name, result, _ in calls] == [
        ("cel_init", "ok"), ("cel_set_target 16", "ok"), ("cel_wait_lock", "ok"),
        ("cel_set_target 8", "ok"), ("cel_wait_lock", "ok")]
    after = statuses(text)
    assert after[2]["locked"] == 1 and after[2]["n_now"] == 16
    assert after[4]["locked"] == 1 and after[4]["n_now"] == 8
    # eight steps at one a microsecond come before the lock at 8
    assert calls[4][2] - calls[3][2] > 8.0
    assert "ramp: no errors" in text


def test_refloss_on_the_model(tmp_path):
    code, text = bringup(tmp_path, "refloss")
    assert code == 0, text
    calls = results(text)
    assert [result for _, result, _ in calls] == ["ok"] * 5
    assert statuses(text)[4]["n_now"] == 8 and statuses(text)[4]["outages"] == 1

    removed = float(re.search(r"reference removed at (\d+\.\d+) us", text).group(1))
    back = float(re.search(r"reference back at (\d+\.\d+) us", text).group(1))
    flagged = float(re.search(r"pins lock 0 ref_lost 1 at (\d+\.\d+) us", text).group(1))
    assert abs(back - removed - 2.0) < 0.001
    # the outage starts 4 us into the ramp down, which needs 8 us
    assert abs(removed - calls[3][2] - 4.0) < 0.1
    assert removed < flagged < removed + 16 * REFERENCE_PERIOD_US
    assert calls[4][2] > back


def test_coldlock_reads_its_plusargs(tmp_path):
    for tool in ("make", "gcc", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["make", "-s", "bringup", "PROG=coldlock", f"BRINGUP_DIR={tmp_path}",
                             "BRINGUP_ARGS=+target=12 +start_cycles=3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"coldlock: target (\d+), first write at (\d+\.\d+) us, lock read (\d+\.\d+) us later",
                      result.stdout)
    assert match, result.stdout
    started = float(re.search(r"program starts at (\d+\.\d+) us", result.stdout).group(1))
    assert int(match.group(1)) == 12
    assert abs(float(match.group(2)) - started - 0.030) < 0.0005
    assert statuses(result.stdout)[-1]["n_now"] == 12
