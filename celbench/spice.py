"""ngspice runs for the celtileclock benches."""

import fcntl
import math
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "celtileclock.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
WORKERS = 4  # simulations at a time, each on one thread


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def spiceinit_text():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {osdi}\n")


def corner_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_header(name):
    """Model and parameter lines for a hand run at a locked corner."""
    corners = corner_table()
    if name not in corners:
        raise SimulationError(f"unknown corner {name}")
    corner = corners[name]
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILE[corner["process"]]
    lines = [f"* {name}", f".include {model}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


class Context:
    """Where a bench finds its corner, cells and folder."""

    def __init__(self, corner, folder, header, netlist, vdd):
        self.corner = corner
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist) if netlist else None
        self.vdd = float(vdd)

    @classmethod
    def from_signoff(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_VDD"])

    @classmethod
    def standalone(cls, corner, folder, cells):
        """Own header and cell list, for project tests outside signoff."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n"
                                   for cell in cells))
        vdd = corner_table()[corner]["vdd"]
        return cls(corner, folder, header, netlist, vdd)

    def includes(self, wires=None):
        # The kit cells' milliohm parasitics make the default current tolerance cost some
        # twenty Newton iterations a step; 100 pA is far below every signal here. The operating
        # point of the loop at ff converges only with a shunt on every node; 1e9 ohm leaks
        # under 1 nA a node.
        if wires is None:
            wires = wire_scale()
        lines = [f".param wires={wires}",
                 ".options klu abstol=1e-10 itl1=500 itl2=500 rshunt=1e9",
                 f".include {self.header}"]
        if self.netlist:
            lines.append(f".include {self.netlist}")
        return "\n".join(lines) + "\n"


def wire_scale():
    """The wire-load factor of this run: 1, or CELBENCH_WIRES for the doubled-load study."""
    text = os.environ.get("CELBENCH_WIRES", "1")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"CELBENCH_WIRES must be a number, not {text!r}")
    if not 1 <= value <= 4:
        raise SystemExit(f"CELBENCH_WIRES {value} is outside 1 to 4")
    return f"{value:g}"


SOURCE_STEPPING = ".options noopiter gminsteps=0\n"


def nodeset_file(circuit_text, folder, name, convert, options=SOURCE_STEPPING):
    """Solve circuit_text's operating point and write convert() of it to folder/name as a
    .nodeset file. By default the point is found by source stepping alone, because plain
    Newton and gmin stepping fail on the loop decks; options="" runs ngspice's whole sequence."""
    folder = Path(folder)
    deck = (circuit_text + options
            + ".control\nop\nwrnodev op.ic\nlet cel_final_time = 0\nprint cel_final_time\n.endc\n.end\n")
    run(deck, folder, "op", 0.0)
    if not (folder / "op.ic").is_file():
        raise SimulationError("operating point: wrnodev wrote no file")
    try:
        lines = convert((folder / "op.ic").read_text())
    except ValueError as error:
        raise SimulationError(f"operating point: {error}") from error
    path = folder / name
    path.write_text(lines)
    return path


NODE_LINE = re.compile(r"\.ic v\((\S+)\) = (\S+)")


def nodeset_lines(text, keep, what="node"):
    """.nodeset lines from wrnodev's .ic lines, for the nodes whose name keep() accepts."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = NODE_LINE.fullmatch(line.strip())
        if not found:
            raise ValueError(f"unreadable node voltage line '{line.strip()}'")
        if not math.isfinite(float(found.group(2))):
            raise ValueError(f"node {found.group(1)} at {found.group(2)}")
        if keep(found.group(1)):
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise ValueError(f"no {what} in the operating point")
    return "\n".join(lines) + "\n"


FINAL_TIME = re.compile(r"^cel_final_time\s*=\s*([-+0-9.eE]+)", re.M)


# user CPU seconds of every finished run, by its folder and name; runs may go side by side in threads
RUN_CPU = {}


def run_cpu(folder):
    """User CPU seconds of the runs made under folder."""
    folder = Path(folder)
    return sum(seconds for key, seconds in RUN_CPU.items()
               if Path(key).parent == folder or folder in Path(key).parents)


def run(deck, folder, name, stop_time):
    """Run one deck in batch mode; fail unless the transient reached its stop time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log, core():
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    RUN_CPU[str(folder / name)] = usage.ru_utime
    code = process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exit {code}, see {log_path}")
    check_log(text, name, log_path, stop_time)
    return text


# After a stop and resume, ngspice can end a transient that has reached its stop time with a last
# step of some 1e-23 s, which it reports as a collapse at the stop time and an abort.
STEP_COLLAPSE = re.compile(r"Timestep too small; time = ([-+0-9.eE]+), timestep = ([-+0-9.eE]+)")
END_REMAINDER = 1e-18


def aborted_at_stop(text, stop_time):
    """True when every time-step collapse in the log lies at the stop time with a remainder step."""
    collapses = STEP_COLLAPSE.findall(text)
    return bool(collapses) and stop_time > 0 and all(
        abs(float(at) - stop_time) <= stop_time * 1e-9 and float(step) < END_REMAINDER for at, step in collapses)


def check_log(text, name, log_path, stop_time):
    """Fail on an error, an abort short of the stop time, or a run that stopped early."""
    at_stop = aborted_at_stop(text, stop_time)
    for pattern in ("Error", "error:", "Fatal", "aborted"):
        for line in text.splitlines():
            if pattern in line and "Warning" not in line and not (at_stop and line.strip() == "simulation aborted"):
                raise SimulationError(f"{name}: '{line.strip()}' in {log_path}")
    found = FINAL_TIME.search(text)
    if not found:
        raise SimulationError(f"{name}: no final time in {log_path}")
    if float(found.group(1)) < stop_time * (1 - 1e-6):
        raise SimulationError(f"{name}: stopped at {found.group(1)} s of {stop_time} s")


def control_block(tran, vectors, data_file, extra=""):
    """The .control part of a deck: one transient, its data and its final time."""
    return (".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"{tran}\n"
            f"{extra}"
            f"wrdata {data_file} {' '.join(vectors)}\n"
            "let cel_final_time = time[length(time)-1]\n"
            "print cel_final_time\n"
            ".endc\n")


def workers():
    """Simulations at a time: CELBENCH_WORKERS if set, for runs that go side by side with others."""
    text = os.environ.get("CELBENCH_WORKERS", str(WORKERS))
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"CELBENCH_WORKERS must be a whole number from 1, not '{text}'")
    return int(text)


@contextmanager
def pool(count=None):
    """Threads that each wait on one simulation at a time, count of them or workers().

    On the way out every running simulation is waited for, so the children's CPU time is
    complete, and a failure cancels the runs still queued rather than starting them.
    """
    executor = ThreadPoolExecutor(max_workers=count or workers())
    try:
        yield executor
    finally:
        executor.shutdown(wait=True, cancel_futures=True)


SLOT_POLL_S = 0.2
SHORT_POLL_S = 0.02  # for a bench of short runs, so that the long simulations of others do not starve it


@contextmanager
def core(poll_s=None):
    """Hold one of the machine's shared core slots while a simulation runs.

    CELBENCH_SLOTS names a folder of slot files, one a core that the benches may use
    together; every bench process and thread takes a free one under an exclusive flock
    and waits while none is free. The lock goes with the process, so a crash frees it.
    Without CELBENCH_SLOTS nothing is held, as in runs by hand.
    """
    folder = os.environ.get("CELBENCH_SLOTS")
    if not folder:
        yield
        return
    slots = sorted(Path(folder).glob("slot*"))
    if not slots:
        raise SimulationError(f"CELBENCH_SLOTS names {folder}, which holds no slot files")
    held = None
    while held is None:
        for path in slots:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held = handle
            break
        else:
            time.sleep(SLOT_POLL_S if poll_s is None else poll_s)
    try:
        yield
    finally:
        held.close()
