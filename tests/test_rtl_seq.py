import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path("tests") / "rtl"

BENCH_SOURCES = {
    "tb_cel_ref_count": ["cel_sync.sv", "cel_reset_sync.sv", "cel_ref_count.sv"],
    "tb_cel_sequencer": ["cel_sync.sv", "cel_reset_sync.sv", "cel_ref_count.sv", "cel_sequencer.sv"],
    "tb_cel_ramp_filter": ["cel_common_pkg.sv", "cel_ramp_filter.sv"],
}

LINT_TOPS = ["cel_ref_count", "cel_sequencer", "cel_ramp_filter"]

# Every module linted on its own reports the package's unused parameters, so those are the only lines let through.
PACKAGE_WARNING = "%Warning-UNUSEDPARAM: rtl/cel_common_pkg.sv:"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def bench_passed(name, output):
    lines = [line.strip() for line in output.splitlines()]
    if any(line.startswith("FAIL") for line in lines):
        return False
    return f"PASS {name}" in lines


def lint_clean(returncode, output):
    messages = [line for line in output.splitlines() if line.startswith("%")]
    package = [line for line in messages if line.startswith(PACKAGE_WARNING)]
    others = [line for line in messages if not line.startswith(PACKAGE_WARNING)]
    if returncode == 0:
        return not messages
    summary = f"%Error: Exiting due to {len(package)} warning(s)"
    return len(package) > 0 and others == [summary]


def run_bench(name, tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / f"{name}.vvp"
    sources = [f"rtl/{source}" for source in BENCH_SOURCES[name]] + [str(BENCHES / f"{name}.sv")]
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-Irtl", *sources],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([vvp, "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert bench_passed(name, output), output
    return output


# CHECKERS
def test_bench_verdict_needs_its_pass_line():
    assert bench_passed("tb_x", "case one\nPASS tb_x\n")
    assert not bench_passed("tb_x", "case one\n")
    assert not bench_passed("tb_x", "PASS tb_y\n")
    assert not bench_passed("tb_x", "FAIL count\nPASS tb_x\n")
    assert not bench_passed("tb_x", "")


def test_lint_verdict_lets_only_package_warnings_through():
    package = f"{PACKAGE_WARNING}5:26: Parameter is not used: 'ADDRESS_CONTROL'"
    assert lint_clean(0, "")
    assert lint_clean(1, f"{package}\n   context\n%Error: Exiting due to 1 warning(s)\n")
    assert not lint_clean(1, f"{package}\n%Warning-WIDTH: rtl/cel_sequencer.sv:9:3: width\n"
                             "%Error: Exiting due to 2 warning(s)\n")
    assert not lint_clean(1, "%Error: rtl/cel_sequencer.sv:3:1: syntax error\n")
    assert not lint_clean(1, "")
    assert not lint_clean(0, "%Warning-UNUSEDSIGNAL: rtl/cel_ramp_filter.sv:4:3: unused\n")


# LINT
@pytest.mark.parametrize("top", LINT_TOPS)
def test_module_lints_clean(top):
    verilator = tool("verilator")
    lint = subprocess.run([verilator, "--lint-only", "-Wall", "-Irtl", "rtl/cel_common_pkg.sv", f"rtl/{top}.sv",
                           "--top-module", top], cwd=ROOT, capture_output=True, text=True)
    output = lint.stdout + lint.stderr
    assert lint_clean(lint.returncode, output), output
    assert not re.search(rf"rtl/{top}\.sv:\d+", output), output


# BENCHES
def test_ref_count(tmp_path):
    output = run_bench("tb_cel_ref_count", tmp_path)
    assert output.count("no stop") == 11
    assert output.count("fb stopped: flag after") == 2


def test_sequencer(tmp_path):
    output = run_bench("tb_cel_sequencer", tmp_path)
    assert output.count("search N") == 17
    assert output.count("cal_fail on band") == 3
    assert "sweep of 25 targets across two band steps" in output
    assert "tie of the short counts: band 6," in output
    for case in ("reference gone in the search", "DCO stopped in the search", "DCO dead from reset",
                 "disable: gate fell", "gate_mode 1: gate opened", "gate_mode 1 from an open gate: output stopped",
                 "out of reach: gate fell", "manual: loop closed", "new target before the first lock: search started"):
        assert case in output


def test_ramp_filter(tmp_path):
    output = run_bench("tb_cel_ramp_filter", tmp_path)
    assert "ramp 8 to 16: 8 steps every 4 cycles" in output
    assert "ramp 16 to 8: 8 steps every 4 cycles" in output
    assert "8 to 9 is 61535, 16 to 15 is -33718" in output
    assert "learned steps: 13 to 12 by -25600, 12 to 13 by 27904" in output
    assert "learned between store and use: 12 to 13 by 29440, held while the sums were swept" in output
    assert "settled pulse: 16 to 15 by -35840 onto the stored word" in output
    assert "freeze: n held at 10" in output
