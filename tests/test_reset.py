import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "reset" / "reset_bench.py"
sys.path.insert(0, str(BENCH.parent))

import reset_bench  # noqa: E402

BAD_TARGET_RESET = "      bad_target <= 1'b0;\n"


def planted_copy(folder):
    """Copy of the logic with bad_target left out of reset in cel_regs."""
    rtl = Path(folder) / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "cel_regs.sv"
    text = regs.read_text()
    assert text.count(BAD_TARGET_RESET) == 1
    text = text.replace(BAD_TARGET_RESET, "")
    regs.write_text("// Deliberate test bug: bad_target is left out of reset.\n" + text)
    return rtl


def test_logic_has_no_unknown_output_after_reset(tmp_path):
    assert reset_bench.run(ROOT / "rtl", tmp_path) == (0, [])


def test_flop_left_out_of_reset_is_reported(tmp_path):
    rtl = planted_copy(tmp_path)
    assert reset_bench.run(rtl, tmp_path / "run") == (1, ["prdata[5]"])


def test_bench_prints_the_figure(tmp_path):
    rtl = planted_copy(tmp_path)
    result = subprocess.run([sys.executable, str(BENCH), "--rtl", str(rtl), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 1"


def test_missing_iverilog_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
    assert "iverilog is not installed" in result.stderr


def test_missing_package_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "cel_common_pkg.sv").unlink()
    with pytest.raises(reset_bench.ResetError):
        reset_bench.run(rtl, tmp_path / "run")


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "cel_sync.sv").write_text("module cel_sync (\n")
    with pytest.raises(reset_bench.ResetError, match="iverilog failed"):
        reset_bench.run(rtl, tmp_path / "run")


def test_log_with_two_unknown_bits():
    text = (CASES / "reset_log_two_unknown.txt").read_text()
    assert reset_bench.read_log(text) == (2, ["prdata[5]", "fine[7]"])


@pytest.mark.parametrize("case", ["reset_log_unfinished.txt", "reset_log_garbled.txt",
                                  "reset_log_count_mismatch.txt", "reset_log_no_samples.txt"])
def test_bad_log_fails(case):
    with pytest.raises(reset_bench.ResetError):
        reset_bench.read_log((CASES / case).read_text())


def test_empty_log_fails():
    with pytest.raises(reset_bench.ResetError):
        reset_bench.read_log("")
