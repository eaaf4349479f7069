"""Every margin at the estimated and at doubled wire loads, from the runs of `make wires`."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/celtileclock.toml"
LOGS = "build/wires"
OUT_ROOT = "build/signoff"
OUTPUT = "doc/wires.md"
LOADS = (1, 2)  # CELBENCH_WIRES of the estimated and of the doubled run
STUDY_SOURCES = ("schematic", "model")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(RuntimeError):
    pass


# CONFIGURATION

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    corners: list
    low: float = None
    high: float = None
    stretch: bool = False

    @property
    def source(self):
        """The source that the row's about names in its last parentheses, such as 'schematic'."""
        groups = re.findall(r"\(([^()]*)\)", self.about)
        return groups[-1].split(";")[0].strip() if groups else ""


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_config(config):
    """Corner names, benches by name and rows of a configuration and the files it includes."""
    text = read_toml(ROOT / config)
    includes = text.get("include", [])
    parts = [read_toml(ROOT / name) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(text)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    rows = []
    for spec in (spec for part in parts for spec in part.get("spec", [])):
        bench, _, figure = spec["figure"].partition(".")
        rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("about", ""),
                        list(spec.get("corners", corners)), spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch", False))))
    return corners, benches, rows


def study_rows(rows):
    return [row for row in rows if any(word in row.source for word in STUDY_SOURCES)]


# PLAN

def split_list(text):
    return [word for word in re.split(r"[,\s]+", text or "") if word]


def revision():
    """Short hash of HEAD and whether the tree is clean."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        return git("rev-parse", "--short", "HEAD"), git("status", "--porcelain") == ""
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"no git revision: {error}")


def run_name(wires, bench, corner):
    return f"{wires}_{bench}_{corner}"


def run_command(config, bench, corner, wires):
    return (f"signoff sim {config} {bench} --corner {corner} -j 1"
            f" --out {OUT_ROOT}/wires_{run_name(wires, bench, corner)}")


def make_plan(config, benches_text="", corners_text="", cores=1):
    corners, benches, rows = load_config(config)
    rows = study_rows(rows)
    study = sorted({row.bench for row in rows if row.bench in benches},
                   key=lambda name: (-benches[name].get("minutes", 0), name))
    unconfigured = sorted({row.bench for row in rows if row.bench not in benches})
    for name in study:
        if "-" in name:
            raise StudyError(f"bench {name} has a dash, which make wires uses to split run names")

    chosen_benches = split_list(benches_text)
    unknown = [name for name in chosen_benches if name not in study]
    if unknown:
        raise StudyError(f"WIRES_BENCHES names {', '.join(unknown)}, not among the study's"
                         f" benches ({', '.join(study)})")
    chosen_corners = split_list(corners_text)
    unknown = [name for name in chosen_corners if name not in corners]
    if unknown:
        raise StudyError(f"WIRES_CORNERS names {', '.join(unknown)}, not among the corners"
                         f" ({', '.join(corners)})")

    # Each bench runs only at the corners where one of its rows is judged, longest bench first.
    runs = []
    for bench in study:
        if chosen_benches and bench not in chosen_benches:
            continue
        judged = {corner for row in rows if row.bench == bench for corner in row.corners}
        for corner in corners:
            if corner in judged and (not chosen_corners or corner in chosen_corners):
                runs += [{"name": run_name(wires, bench, corner), "wires": wires, "bench": bench,
                          "corner": corner, "command": run_command(config, bench, corner, wires)}
                         for wires in LOADS]
    head, clean = revision()
    return {"config": config, "revision": head, "clean": clean, "cores": cores, "benches": study,
            "unconfigured": unconfigured, "corners": corners, "chosen_benches": chosen_benches,
            "chosen_corners": chosen_corners, "runs": runs}


# RUN OUTPUT

FIGURES_LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+): (?P<text>.*)$")
FIGURE_PAIR = re.compile(rf"^(?P<name>[A-Za-z0-9_]+)=(?P<value>{NUMBER}|nan|inf|-inf)$")
ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<verdict>[^:]+): (?P<text>.*)$")
ROW_VALUE = re.compile(rf"^(?P<value>{NUMBER}) ")
BENCH_VALUE = re.compile(rf"^(?P<name>[A-Za-z0-9_]+) = (?P<value>{NUMBER})(?:\s|$)")
TIMES_LINE = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$")


@dataclass
class Run:
    name: str
    wires: int
    bench: str
    corner: str
    command: str
    failure: str = None                            # why the run gave no figures
    figures: dict = field(default_factory=dict)    # name: text as the bench printed it
    rows: dict = field(default_factory=dict)       # row name: (verdict, value or None, text)
    cpu_s: float = None                            # user and system, signoff sim and its children

    @property
    def timed_out(self):
        return bool(self.failure) and "had not finished" in self.failure


def read_summary(text, bench, corner):
    """signoff sim's line for the bench at the corner, and its row lines by row name."""
    summary, rows = None, {}
    for line in text.splitlines():
        found = ROW_LINE.match(line)
        if found:
            verdict = found["verdict"].split(" on the ")[0].strip()
            value = ROW_VALUE.match(found["text"])
            measured = value is not None and verdict != "not measured"
            rows[found["name"]] = (verdict, float(value["value"]) if measured else None, found["text"])
            continue
        found = FIGURES_LINE.match(line)
        if found and found["bench"] == bench and found["corner"] == corner:
            summary = found["text"]
    return summary, rows


def summary_figures(summary):
    """name: value of a line such as 'a=1, b=2.5', or None for any other line."""
    figures = {}
    for pair in summary.split(", "):
        found = FIGURE_PAIR.match(pair.strip())
        if not found:
            return None
        figures[found["name"]] = float(found["value"])
    return figures or None


def bench_figures(text):
    """The last 'name = number' line of each name in a bench's command.log, as text."""
    figures = {}
    for line in text.splitlines():
        found = BENCH_VALUE.match(line)
        if found:
            figures[found["name"]] = found["value"]
    return figures


def same_value(printed, rounded):
    """Whether signoff's value, rounded to five figures, is the one the bench printed."""
    value = float(printed)
    return value == rounded or math.isclose(float(f"{value:.5g}"), rounded, rel_tol=1e-9)


def read_times(path):
    """User and system seconds of the children in the output of the shell's times."""
    lines = path.read_text().splitlines() if path.is_file() else []
    found = TIMES_LINE.match(lines[1].strip()) if len(lines) == 2 else None
    if not found:
        return None
    minutes_user, user, minutes_system, system = found.groups()
    return 60 * int(minutes_user) + float(user) + 60 * int(minutes_system) + float(system)


def read_run(entry, logs, out_root):
    run = Run(entry["name"], entry["wires"], entry["bench"], entry["corner"], entry["command"])
    logs = Path(logs)
    log = logs / f"{run.name}.log"
    status = logs / f"{run.name}.status"
    command_log = Path(out_root) / f"wires_{run.name}" / "spec" / run.bench / run.corner / "command.log"
    run.cpu_s = read_times(logs / f"{run.name}.times")
    if not log.is_file():
        run.failure = "no output of signoff sim"
        return run
    text = log.read_text(errors="replace")
    code = status.read_text().strip() if status.is_file() else ""
    summary, run.rows = read_summary(text, run.bench, run.corner)
    if summary is None:
        last = text.strip().splitlines()[-1:] or ["nothing"]
        run.failure = f"signoff sim printed no line for {run.bench} at {run.corner}; its last line: {last[0]}"
        return run
    figures = summary_figures(summary)
    if figures is None:
        run.failure = summary
        return run
    # signoff sim exits with 1 when a row is missed, which the margins show
    if code not in ("0", "1"):
        run.failure = f"signoff sim exited with {code or 'no status'}"
        return run
    if not command_log.is_file():
        run.failure = f"no {command_log}"
        return run
    printed = bench_figures(command_log.read_text(errors="replace"))
    for name, value in figures.items():
        if name not in printed or not same_value(printed[name], value):
            run.failure = (f"{name} reads {value:g} in signoff's line but"
                           f" {printed.get(name, 'nothing')} in {command_log}")
            return run
        run.figures[name] = printed[name]
    return run


# MARGINS

def margin(row, value):
    """Distance to the limit in the row's unit, negative where the limit is missed."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    if not distances:
        raise StudyError(f"row {row.name} has no limit")
    return min(distances)


@dataclass
class Entry:
    row: Row
    corner: str
    figures: dict   # wires: figure as the bench printed it, or None
    notes: dict     # wires: why there is no figure
    details: dict   # wires: what signoff printed about a missing figure

    def margin(self, wires):
        return None if self.figures[wires] is None else margin(self.row, float(self.figures[wires]))

    def change(self):
        """Doubled margin less the estimated one, so negative where margin is lost."""
        if any(self.figures[wires] is None for wires in LOADS):
            return None
        return self.margin(LOADS[1]) - self.margin(LOADS[0])


def judge(row, run):
    """(figure text, None, None) of the row from the run, or (None, why, what signoff printed)."""
    if run is None:
        return None, "not run", "no run in the plan"
    if run.failure:
        return None, "timed out" if run.timed_out else "run failed", run.failure
    verdict = run.rows.get(row.name)
    if row.figure not in run.figures:
        return None, "no figure", verdict[2] if verdict else f"{row.figure} not printed"
    if verdict is None or verdict[1] is None:
        return None, "no row line", f"signoff printed no figure for row {row.name}"
    text = run.figures[row.figure]
    if not math.isclose(float(text), verdict[1], rel_tol=1e-6, abs_tol=1e-12):
        return None, "garbled", f"row line {verdict[2]} against {row.figure} = {text}"
    return text, None, None


def entries(rows, plan, runs):
    by_key = {(run.wires, run.bench, run.corner): run for run in runs}
    planned = {(entry["bench"], entry["corner"]) for entry in plan["runs"]}
    narrowed = bool(plan["chosen_benches"] or plan["chosen_corners"])
    found = []
    for row in rows:
        for corner in plan["corners"]:
            if corner not in row.corners:
                continue
            configured = row.bench in plan["benches"]
            if (configured and (row.bench, corner) not in planned) or (not configured and narrowed):
                continue
            entry = Entry(row, corner, {}, {}, {})
            for wires in LOADS:
                if configured:
                    judged = judge(row, by_key.get((wires, row.bench, corner)))
                else:
                    judged = (None, "no bench", f"no bench {row.bench} in {plan['config']}")
                entry.figures[wires], entry.notes[wires], entry.details[wires] = judged
            found.append(entry)
    return found


def owed(entry):
    """A figure missing from a run of a configured bench, on a row that gates."""
    return not entry.row.stretch and any(
        entry.figures[wires] is None and entry.notes[wires] != "no bench" for wires in LOADS)


# TABLE

def decimals(text):
    mantissa = text.lower().split("e")[0]
    return min(len(mantissa.split(".")[1]) if "." in mantissa else 0, 6)


def signed(value, texts):
    """value with as many decimals as the figures it comes from, or four figures beside an exponent."""
    if any("e" in text.lower() for text in texts):
        return f"{value:+.4g}"
    return f"{value:+.{max(decimals(text) for text in texts)}f}"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def source_text(row):
    text = row.source
    if "estimate from device noise" in row.about:
        text += ", an estimate from device noise"
    if row.source.startswith("model"):
        text += ", refitted in each run"
    return text


def table_lines(found):
    lines = ["| row | source | corner | limit | estimated loads | margin | doubled loads | margin"
             " | change of margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in found:
        cells = []
        for wires in LOADS:
            text = entry.figures[wires]
            if text is None:
                cells += [entry.notes[wires], ""]
            else:
                cells += [text, signed(entry.margin(wires), [text])]
        change = entry.change()
        change = "" if change is None else signed(change, [entry.figures[wires] for wires in LOADS])
        name = entry.row.name + (" (stretch)" if entry.row.stretch else "")
        lines.append(f"| {name} | {source_text(entry.row)} | {entry.corner} | {limit_text(entry.row)} | "
                     + " | ".join(cells) + f" | {change} |")
    return lines


def failure_lines(found, runs):
    lines = [f"- wires_{run.name} ({run.command}, CELBENCH_WIRES={run.wires}): {run.failure}"
             for run in runs if run.failure]
    for entry in found:
        for wires in LOADS:
            if entry.notes[wires] in ("no figure", "no row line", "garbled"):
                lines.append(f"- {entry.row.name} at {entry.corner} with wires = {wires},"
                             f" {entry.notes[wires]}: {entry.details[wires]}")
    return lines


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def study_command(plan):
    words = ["make wires"]
    if plan["chosen_benches"]:
        words.append(f"WIRES_BENCHES={','.join(plan['chosen_benches'])}")
    if plan["chosen_corners"]:
        words.append(f"WIRES_CORNERS={','.join(plan['chosen_corners'])}")
    return " ".join(words)


def tree_text(head, clean):
    return head + (", a clean tree" if clean else ", with uncommitted changes")


def document(plan, runs, found, written=None):
    lines = [
        "# Margins at doubled wire loads",
        "",
        f"Generated by `{study_command(plan)}` (celbench/wires.py) on revision"
        f" {tree_text(plan['revision'], plan['clean'])}.",
    ]
    if written and tuple(written) != (plan["revision"], plan["clean"]):
        lines.append(f"The table was written from those runs on revision {tree_text(*written)}.")
    lines += [
        "Do not edit it by hand.",
        "",
        "Nothing analog is drawn on this kit, so we double every estimated wire load to stand in"
        " for layout. A wire between blocks is written {1f*wires*cap_scale} and a local net"
        " {cwire*wires*cap_scale}, and every deck takes `wires` from CELBENCH_WIRES. Each bench with"
        " a schematic or model row runs at every corner where one of its rows is judged, once at"
        " the estimated loads (CELBENCH_WIRES=1) and once doubled (CELBENCH_WIRES=2).",
        "",
        "Model rows move only through the model's parameters. Every blocks or loop run fits them"
        " from its own block runs at its corner, so the doubled run refits the model at doubled"
        " loads before it runs the model's cases.",
        "",
    ]
    if plan["chosen_benches"] or plan["chosen_corners"]:
        narrowed = [f"benches {', '.join(plan['chosen_benches'])}"] if plan["chosen_benches"] else []
        narrowed += [f"corners {', '.join(plan['chosen_corners'])}"] if plan["chosen_corners"] else []
        lines += [f"This study was narrowed to the {' and the '.join(narrowed)}, so every other row"
                  " and corner is left out. The full study is `make wires` with no WIRES_BENCHES or"
                  " WIRES_CORNERS.", ""]
    lines += [
        "## Results",
        "",
        "A row's figures at corner C come from the runs wires_1_BENCH_C (estimated loads) and"
        " wires_2_BENCH_C (doubled) of its bench, as the bench printed them in its command.log,"
        " and signoff's row line agrees with each to its printed digits. Margin is the distance"
        " to the limit in the row's unit, negative where the limit is missed, and the change is"
        " the doubled margin less the estimated one, so a negative change is margin lost. A row"
        " with no figure names the reason (run failed, timed out, no figure, no bench).",
        "",
    ]
    lines += table_lines(found) + [""]
    absent = sorted({entry.row.bench for entry in found if "no bench" in entry.notes.values()})
    if absent:
        lines += [f"Rows marked no bench wait for their benches ({', '.join(absent)}), which"
                  f" {plan['config']} does not name yet.", ""]
    failures = failure_lines(found, runs)
    if failures:
        lines += ["## Failures", ""] + failures + [""]
    known = [run.cpu_s for run in runs if run.cpu_s is not None]
    lines += [
        "## Runs",
        "",
        f"Each run is `CELBENCH_WIRES=W {run_command(plan['config'], 'BENCH', 'C', 'W')}` with one"
        f" simulation at a time (CELBENCH_WORKERS=1). WIRES_CORES was {plan['cores']}, so at most"
        f" {count(plan['cores'], 'run')} went at once, and every simulation took a core slot of"
        " CELBENCH_SLOTS. CPU is the user and system time of signoff sim and its children."
        f" The {count(len(runs), 'run')} took {sum(known) / 60:.1f} CPU minutes in all"
        + (f", without the {len(runs) - len(known)} that left no time." if len(known) < len(runs) else "."),
        "",
        "| run | wires | bench | corner | CPU | result |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        cpu = "not recorded" if run.cpu_s is None else f"{run.cpu_s / 60:.1f} min"
        result = ("timed out" if run.timed_out else "failed") if run.failure else "ran"
        lines.append(f"| wires_{run.name} | {run.wires} | {run.bench} | {run.corner} | {cpu} | {result} |")
    return "\n".join(lines) + "\n"


# COMMANDS

def write_plan(arguments):
    plan = make_plan(arguments.config, arguments.benches, arguments.corners, arguments.cores)
    logs = ROOT / arguments.logs
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    print(" ".join(f"{entry['wires']}-{entry['bench']}-{entry['corner']}" for entry in plan["runs"]))
    return 0


def write_table(arguments):
    logs = ROOT / arguments.logs
    plan_path = logs / "plan.json"
    if not plan_path.is_file():
        raise StudyError(f"no {plan_path}, which make wires writes before its runs")
    plan = json.loads(plan_path.read_text())
    _, _, rows = load_config(plan["config"])
    runs = [read_run(entry, logs, ROOT / arguments.out_root) for entry in plan["runs"]]
    found = entries(study_rows(rows), plan, runs)
    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(plan, runs, found, revision()))

    for run in runs:
        print(f"wires: {run.name}: {run.failure or 'ran'}")
    missing = [entry for entry in found if owed(entry)]
    for entry in missing:
        print(f"wires: {entry.row.name} at {entry.corner}: "
              + ", ".join(f"wires = {wires} {entry.notes[wires]}" for wires in LOADS
                          if entry.figures[wires] is None))
    print(f"wires: {len(found)} rows at their corners in {arguments.output}")
    if not runs:
        print("wires: the plan holds no run", file=sys.stderr)
        return 1
    if missing or any(run.failure for run in runs):
        print("wires: runs failed or gave no figure", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celbench.wires")
    parser.add_argument("--logs", default=LOGS)
    steps = parser.add_subparsers(dest="step", required=True)
    plan = steps.add_parser("plan", help="write the plan of runs and print their names for make")
    plan.add_argument("--config", default=CONFIG)
    plan.add_argument("--benches", default="")
    plan.add_argument("--corners", default="")
    plan.add_argument("--cores", type=int, default=1)
    table = steps.add_parser("table", help="write the table from the runs of the plan")
    table.add_argument("--out-root", default=OUT_ROOT)
    table.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        return write_plan(arguments) if arguments.step == "plan" else write_table(arguments)
    except (StudyError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
