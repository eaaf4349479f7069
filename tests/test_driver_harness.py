import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = "tests/cases/cel_model_standin.sv"
PROBE = "tests/cases/bringup_probe.c"


def make_bringup(folder, **variables):
    settings = {"MODEL_PACKAGE": "", "MODEL_SOURCES": STANDIN, "PARAMS": STANDIN, "PROGRAM": PROBE, "BRINGUP_DIR": str(folder)}
    settings.update(variables)
    command = ["make", "-s", "bringup"] + [f"{name}={value}" for name, value in settings.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The harness around the stand-in, built and run once with the probe program."""
    for tool in ("make", "gcc", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("bringup")
    result = make_bringup(folder)
    return folder / "obj" / "Vbringup", result


def times(pattern, text):
    return [float(value) for value in re.findall(pattern, text)]


def test_probe_reads_reset_values_and_locks(probe):
    program, result = probe
    assert result.returncode == 0, result.stdout + result.stderr
    assert "probe: TARGET 0x00000008 SLEW 0x000000fa LOCK 0x00000040" in result.stdout
    assert "0 bus errors" in result.stdout

    # lock needs at least lock_window (64) fb cycles of 4 ns after the write
    started = times(r"program starts at (\d+\.\d+) us", result.stdout)[0]
    pin = times(r"pins lock 1 ref_lost 0 at (\d+\.\d+) us", result.stdout)[0]
    seen = times(r"cel_wait_lock +ok +at +(\d+\.\d+) us", result.stdout)[0]
    assert started + 0.256 < pin < started + 1.0
    assert pin < seen < pin + 0.3


def test_wait_lock_timeout_is_bus_time(probe):
    """cel_wait_lock(20) on the harness's bus, whose reads take two pclk cycles, ends within 1 % of 20 us."""
    program, result = probe
    assert result.returncode == 0, result.stdout + result.stderr
    took = times(r"cel_wait_lock 16 +timeout +at +\d+\.\d+ us, took +(\d+\.\d+) us", result.stdout)
    assert len(took) == 1, result.stdout
    assert 20.0 <= took[0] <= 20.2


def test_model_errors_fail_the_harness(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+report_error"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "1 model errors" in result.stdout


def test_outage_follows_the_target_write(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+refloss_after_us=0.1", "+refloss_us=0.2"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    removed = times(r"reference removed at (\d+\.\d+) us", result.stdout)
    back = times(r"reference back at (\d+\.\d+) us", result.stdout)
    assert len(removed) == 1 and len(back) == 1
    assert abs(back[0] - removed[0] - 0.2) < 0.0025


def test_outage_after_the_program_fails(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+refloss_after_us=50", "+refloss_us=1"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "ended before the reference outage was over" in result.stdout


def test_outage_after_a_missing_write_fails(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+refloss_write=2", "+refloss_after_us=0.1", "+refloss_us=0.2"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "reference removed" not in result.stdout


def test_time_limit_fails(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+limit_us=0.5"], capture_output=True, text=True)
    assert result.returncode == 3
    assert "simulated time limit reached" in result.stdout


def test_bad_plusarg_fails(probe):
    program, _ = probe
    result = subprocess.run([str(program), "+pclk_mhz=fast"], capture_output=True, text=True)
    assert result.returncode == 2


def test_model_error_fails(tmp_path):
    result = make_bringup(tmp_path, BRINGUP_ARGS="+report_error")
    assert result.returncode != 0
    assert "cel_wait_lock            ok" in result.stdout
    assert "bringup: the model reported errors" in result.stdout


def test_missing_model_fails(tmp_path):
    result = make_bringup(tmp_path, MODEL_SOURCES="")
    assert result.returncode != 0
    assert "no model" in result.stdout


def test_missing_parameters_fail(tmp_path):
    result = make_bringup(tmp_path, PARAMS="tests/cases/nokit_params.txt")
    assert result.returncode != 0
    assert "no parameter file" in result.stdout
