"""Compile and run an Icarus testbench of the loop logic."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = Path(__file__).resolve().parent / "rtl"


def build(folder, bench, sources):
    """Build bench with the named rtl sources; return the image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = Path(folder) / f"{bench}.vvp"
    files = [str(RTL / "cel_common_pkg.sv")] + [str(RTL / name) for name in sources]
    files.append(str(BENCHES / f"{bench}.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-vector",
                             "-Wno-sensitivity-entire-array", "-Wno-timescale",
                             f"-I{RTL}", "-s", bench, "-o", str(image)] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    return image


def run_image(image, plusargs=()):
    """Run a built bench; return its standard output.

    The run fails on a non-zero exit, any FAIL line or a missing PASS line.
    """
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{argument}" for argument in plusargs],
                            capture_output=True, text=True, timeout=600)
    output = result.stdout
    assert result.returncode == 0, output[-3000:] + result.stderr[-2000:]
    assert "FAIL" not in output, output[-4000:]
    assert "PASS" in [line.strip() for line in output.splitlines()], output[-4000:]
    return output


def run(folder, bench, sources, plusargs=()):
    """Build bench with the named rtl sources and run it; return its standard output.

    The run fails on a missing tool, a failed build, a non-zero exit, any FAIL line or a missing
    PASS line.
    """
    return run_image(build(folder, bench, sources), plusargs)
