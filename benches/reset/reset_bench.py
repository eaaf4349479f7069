#!/usr/bin/env python3
"""Icarus reset test of the loop logic: prints unknown_outputs, the output bits still unknown after reset."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTBENCH = HERE / "cel_logic_reset_tb.sv"
PACKAGE = "cel_common_pkg.sv"
MIN_SAMPLES = 1000


class ResetError(Exception):
    pass


def sources(rtl):
    """The package first, then every other module of the folder."""
    rtl = Path(rtl)
    package = rtl / PACKAGE
    if not package.is_file():
        raise ResetError(f"{package} is missing")
    return [package] + sorted(path for path in rtl.glob("*.sv") if path.name != PACKAGE)


def read_log(text):
    """Count and names of the unknown bits; any sign of an unfinished or garbled run is an error."""
    lines = text.splitlines()
    if "reset: finished" not in lines:
        raise ResetError("the reset run did not finish")

    counts = [line for line in lines if line.startswith("unknown_outputs")]
    if len(counts) != 1:
        raise ResetError(f"expected one unknown_outputs line, found {len(counts)}")
    match = re.fullmatch(r"unknown_outputs = (\d+)", counts[0])
    if not match:
        raise ResetError(f"unreadable line: {counts[0]!r}")
    count = int(match.group(1))

    samples = [re.fullmatch(r"samples: (\d+)", line) for line in lines if line.startswith("samples")]
    if len(samples) != 1 or samples[0] is None:
        raise ResetError("no readable sample count")
    if int(samples[0].group(1)) < MIN_SAMPLES:
        raise ResetError(f"only {samples[0].group(1)} samples, at least {MIN_SAMPLES} expected")

    names = []
    for line in lines:
        if line.startswith("unknown:"):
            match = re.fullmatch(r"unknown: (\w+\[\d+\])", line)
            if not match:
                raise ResetError(f"unreadable line: {line!r}")
            names.append(match.group(1))
    if len(names) != count:
        raise ResetError(f"{count} unknown outputs counted but {len(names)} named")
    return count, names


def run(rtl, folder):
    """Compile and run the testbench on the modules in rtl; returns the count and the bit names."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"

    command = ["iverilog", "-g2012", "-o", str(program), f"-I{rtl}"]
    command += [str(path) for path in sources(rtl)] + [str(TESTBENCH)]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file():
        raise ResetError(f"iverilog failed:\n{build.stderr[-2000:]}")

    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return read_log(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's modules")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="work folder")
    arguments = parser.parse_args()

    try:
        if arguments.folder:
            count, names = run(arguments.rtl, arguments.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                count, names = run(arguments.rtl, folder)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"unknown after reset: {name}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
