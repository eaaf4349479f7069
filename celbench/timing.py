"""Synthesis of rtl/ through the stock flow's synthesis step and OpenSTA at the slow and fast Liberty corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SCRIPT = ROOT / "flow" / "timing.tcl"
RESULTS = "results/asap7/celtileclock/base"
REPORTS = "reports/asap7/celtileclock/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"

# The fastest fb the loop can make at each corner is the DCO's top over N = 8, as the blocks bench fits it
# (band 15, fine 255: 4.432 GHz at ss and 6.849 GHz at ff in the clean-clone check of 77cd6e3). Its high
# phase, which the falling-edge flops get, is two DCO periods.
CORNERS = {"slow": {"fb_period": 1805, "fb_high": 451}, "fast": {"fb_period": 1168, "fb_high": 292}}
JUDGED = ("fb", "pclk", "ref")     # clock groups whose setup and hold slack are judged
RESET_GROUP = "asynchronous"       # recovery and removal of the resets, whose tree the flow builds


class TimingError(RuntimeError):
    pass


def group_slacks(text, title):
    """Worst slack by path group from the table that follows the line title."""
    lines = text.splitlines()
    try:
        start = lines.index(title)
    except ValueError:
        raise TimingError(f"no '{title}' in the OpenSTA report") from None
    if start + 2 >= len(lines) or not lines[start + 1].split()[:2] == ["Group", "Slack"]:
        raise TimingError(f"no group table after '{title}'")
    slacks = {}
    for line in lines[start + 3:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise TimingError(f"unparsed line in the group table after '{title}': {line!r}")
        if words[0] in slacks:
            raise TimingError(f"group {words[0]} twice after '{title}'")
        slacks[words[0]] = float(words[1])
    missing = [group for group in JUDGED if group not in slacks]
    if missing:
        raise TimingError(f"no slack of {', '.join(missing)} after '{title}'")
    return slacks


def corner_figures(text):
    """Worst judged setup and hold slack in ps, and the resets' recovery and removal slack, of one report."""
    setup = group_slacks(text, "setup slack by group")
    hold = group_slacks(text, "hold slack by group")
    for line in text.splitlines():
        if re.match(r"(Error|\[ERROR)", line):
            raise TimingError(f"OpenSTA reported: {line}")
    return {"setup_ps": min(setup[group] for group in JUDGED), "hold_ps": min(hold[group] for group in JUDGED),
            "recovery_ps": setup.get(RESET_GROUP), "removal_ps": hold.get(RESET_GROUP)}


def cell_count(text):
    """Cells of the synthesised netlist from the flow's synth_stat report."""
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise TimingError("no single cell count in the synthesis report")
    return int(found[0])


def synthesise(work):
    """The stock flow's synthesis of rtl/ into work; returns the netlist and the cell count."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise TimingError("FLOW_HOME does not name the stock flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "synth.log"
    with open(log, "w") as output:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                                 f"PROJECT_ROOT={ROOT}", "synth"], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TimingError(f"synthesis failed, see {log}")
    netlist = work / RESULTS / "1_2_yosys.v"
    stat = work / REPORTS / "synth_stat.txt"
    if not netlist.is_file() or not stat.is_file():
        raise TimingError("synthesis wrote no netlist or no cell report")
    return netlist, cell_count(stat.read_text())


def time_corner(work, netlist, corner):
    settings = CORNERS[corner]
    driver = work / f"sta_{corner}.tcl"
    driver.write_text(f"set netlist {netlist}\nset corner {corner}\nset fb_period {settings['fb_period']}\n"
                      f"set fb_high {settings['fb_high']}\nsource {SCRIPT}\n")
    if shutil.which("sta") is None:
        raise TimingError("OpenSTA (sta) is not installed")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(driver)], capture_output=True, text=True)
    report = work / f"sta_{corner}.log"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"OpenSTA failed at {corner}, see {report}")
    return corner_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "timing"))
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()
    started = time.time()
    try:
        netlist, cells = synthesise(work)
        figures = {corner: time_corner(work, netlist, corner) for corner in CORNERS}
    except TimingError as error:
        print(f"timing: FAIL: {error}")
        return 1
    print(f"timing: {cells} cells after synthesis (asap7 LVT, the flow's slow corner)")
    failed = False
    for corner, values in figures.items():
        settings = CORNERS[corner]
        print(f"timing {corner}: fb {settings['fb_period']} ps, high {settings['fb_high']} ps, 5 % derate:"
              f" setup {values['setup_ps']:.1f} ps, hold {values['hold_ps']:.1f} ps")
        reset = [f"{name} {values[key]:.1f} ps" for name, key in (("recovery", "recovery_ps"), ("removal", "removal_ps"))
                 if values[key] is not None]
        if reset:
            print(f"timing {corner}: not judged here, the resets' {' and '.join(reset)}: their nets are"
                  " unbuffered until the flow places the design and builds the reset tree")
        failed = failed or values["setup_ps"] < 0 or values["hold_ps"] < 0
    print(f"timing: {time.time() - started:.0f} s of wall time")
    print("timing: FAIL, negative slack" if failed else "timing: no negative slack at slow and fast")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
