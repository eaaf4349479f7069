import re
import shutil
import subprocess
from pathlib import Path

import pytest

from celbench import model

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_PERIOD_US = 0.004


def bringup(folder, program, arguments="", root=ROOT):
    for tool in ("make", "gcc", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["make", "-s", "bringup", f"PROG={program}", f"BRINGUP_DIR={folder}",
                             f"BRINGUP_ARGS={arguments}"],
                            cwd=root, capture_output=True, text=True)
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


def test_coldlock_in_the_driver_order(tmp_path):
    """cel_init, 3 pclk cycles, cel_set_target(12): the search starts at the enable that follows the target."""
    code, text = bringup(tmp_path, "coldlock", "+target=12 +start_cycles=3")
    assert code == 0, text
    match = re.search(r"coldlock: target (\d+), first call at (\d+\.\d+) us, lock read (\d+\.\d+) us later", text)
    assert match, text
    started = float(re.search(r"program starts at (\d+\.\d+) us", text).group(1))
    calls = results(text)
    assert [(name, result) for name, result, _ in calls] == [
        ("cel_init", "ok"), ("cel_set_target", "ok"), ("cel_wait_lock", "ok")]
    assert int(match.group(1)) == 12
    assert float(match.group(2)) == pytest.approx(started, abs=0.0005)

    # cel_init makes 8 accesses and reports with 2 more; the target follows 3 cycles later
    assert calls[0][2] == pytest.approx(started + 0.160, abs=0.0005)
    assert statuses(text)[-1]["n_now"] == 12
    assert float(match.group(3)) < 3.0


def test_short_output_period_fails_the_bringup(tmp_path):
    """The ramp program on a copy of the tree passes, and fails once the planted short period is applied."""
    tree = tmp_path / "tree"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in files.stdout.split("\0"):
        if name and (ROOT / name).is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, tree / name)

    code, text = bringup(tmp_path / "clean", "ramp", root=tree)
    assert code == 0, text
    assert "0 model errors" in text and "cel_model error" not in text

    patch = ROOT / "tests" / "cases" / "short_output_period.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    code, text = bringup(tmp_path / "planted", "ramp", root=tree)
    assert code != 0
    assert re.search(r"^cel_model error at 8\d{3}\.\d+ ns: clk_out period .* below 97 %", text, re.M), text
    assert "ramp: no errors" in text
    assert re.search(r"[1-9]\d* model errors", text)


def test_unreachable_target_fails_calibration(tmp_path):
    """DCO scaled so that band 15 at fine 255 lies 3 % below 4 GHz: cel_wait_lock returns the calibration failure
    within the cold-start time."""
    params = model.read_params(ROOT / "model" / "params_tt.txt")
    scale = 0.97 * 16 / model.T_REF / params.freq(15, 255)
    code, text = bringup(tmp_path, "coldlock", f"+target=16 +start_cycles=20 +timeout_us=20 +dco_scale={scale:.6f}")
    assert code != 0
    calls = results(text)
    assert [(name, result) for name, result, _ in calls] == [
        ("cel_init", "ok"), ("cel_set_target", "ok"), ("cel_wait_lock", "calibration failed")]
    first = float(re.search(r"first call at (\d+\.\d+) us", text).group(1))
    assert calls[2][2] - first < 3.0
    assert statuses(text)[-1]["cal_fail"] == 1 and statuses(text)[-1]["locked"] == 0


def test_other_orders_of_calls(tmp_path):
    """Two targets in the search, re-init while locked with no new target, re-init in a ramp."""
    code, text = bringup(tmp_path, "orders")
    assert code == 0, text
    calls = results(text)
    assert [name for name, _, _ in calls] == [
        "cel_init", "cel_set_target 16", "cel_set_target 12", "cel_wait_lock", "cel_init", "cel_wait_lock",
        "cel_set_target 9", "cel_init", "cel_set_target 14", "cel_wait_lock"]
    assert all(result == "ok" for _, result, _ in calls)
    after = statuses(text)
    assert [after[index]["n_now"] for index in (3, 5, 9)] == [12, 12, 14]
    # the search restarted on 12 and locked within the cold-start time of the first call
    assert calls[3][2] - calls[0][2] < 3.0
    # each re-init locked within the cold-start time of the call, which began after the last report's reads
    assert calls[5][2] - calls[3][2] < 3.0
    assert calls[9][2] - (calls[6][2] + 1.0) < 3.0
    assert "orders: no errors" in text and "0 model errors" in text
