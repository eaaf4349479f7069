import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tests" / "test_driver_fake_bus.c"
FLAGS = ["-std=c11", "-Wall", "-Wextra", "-Werror", "-pedantic", "-O1"]
CASES = ["init_sequence", "init_restart", "init_stop_never_seen", "init_on_stopped_dco", "init_settings", "init_bad_values", "start_at_first_target",
         "start_in_wait_lock", "start_after_set_target_before_init", "reinit_while_running",
         "refused_target_does_not_start", "target_sequence", "target_bad_values", "target_refused",
         "wait_lock_at_target", "wait_lock_ignores_lock_at_old_n", "wait_lock_timeout",
         "wait_lock_timeout_in_bus_time", "wait_lock_cal_fail", "wait_lock_ref_lost", "wait_lock_not_while_reference_missing",
         "wait_lock_after_outage", "status_fields", "result_names"]


def build(folder, driver=ROOT / "sw" / "cel.c"):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not installed")
    program = Path(folder) / "test_driver"
    result = subprocess.run(["gcc", *FLAGS, f"-I{ROOT / 'sw'}", str(driver), str(SOURCE), "-o", str(program)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("driver"))


@pytest.mark.parametrize("case", CASES)
def test_driver_on_fake_bus(program, case):
    result = subprocess.run([str(program), case], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == f"pass {case}"


def test_every_case_is_listed(program):
    result = subprocess.run([str(program)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert [line.split()[1] for line in result.stdout.splitlines()] == CASES


def test_unknown_case_fails(program):
    assert subprocess.run([str(program), "nokit"], capture_output=True).returncode == 2


def test_swapped_gain_fields_are_caught(tmp_path):
    """A copy of the driver with ki and kf swapped in GAIN must fail the init cases."""
    text = (ROOT / "sw" / "cel.c").read_text()
    good = "(uint32_t)t->ki << 8 | (uint32_t)t->kf << 16"
    assert text.count(good) == 1
    driver = tmp_path / "cel.c"
    driver.write_text("/* Deliberate test bug: ki and kf swap places in GAIN. */\n"
                      + text.replace(good, "(uint32_t)t->kf << 8 | (uint32_t)t->ki << 16"))
    program = build(tmp_path, driver)
    result = subprocess.run([str(program), "init_sequence"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "FAIL init_sequence" in result.stdout
