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
OUTPUT = "doc/wires.md"
LOADS = (1, 2)  # CELBENCH_WIRES of the estimated and the doubled run
STUDY_SOURCES = ("schematic", "model")


class StudyError(RuntimeError):
    pass


# CONFIGURATION

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    source: str
    corners: list
    low: float = None
    high: float = None
    stretch: bool = False


def row_source(about):
    """The source named in the last parentheses of a row's about text, such as 'schematic'."""
    groups = re.findall(r"\(([^()]*)\)", about)
    if not groups:
        raise StudyError(f"no source in parentheses in '{about}'")
    return groups[-1].split(";")[0].strip()


def load_config(config_path):
    config_path = Path(config_path)
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    limits = {"corner": [], "spec": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        with open(config_path.parent.parent / include if not Path(include).is_absolute() else include,
                  "rb") as handle:
            part = tomllib.load(handle)
        limits["corner"] += part.get("corner", [])
        limits["spec"] += part.get("spec", [])
    limits["corner"] += config.get("corner", [])
    limits["spec"] += config.get("spec", [])
    corners = [corner["name"] for corner in limits["corner"]]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = []
    for spec in limits["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""),
                        row_source(spec.get("about", "")), list(spec.get("corners", corners)),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
    return corners, benches, rows


def study_rows(rows):
    return [row for row in rows if any(word in row.source for word in STUDY_SOURCES)]


# PLAN

def split_list(text):
    return [word for word in re.split(r"[,\s]+", text or "") if word]


def revision():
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
            f" --out build/signoff/wires_{run_name(wires, bench, corner)}")


def make_plan(config, benches_text="", corners_text=""):
    corners, benches, rows = load_config(ROOT / config)
    rows = study_rows(rows)
    study = sorted({row.bench for row in rows if row.bench in benches},
                   key=lambda name: (-benches[name].get("minutes", 0), name))
    missing = sorted({row.bench for row in rows if row.bench not in benches})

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

    # a bench runs only at the corners where one of its rows is judged
    runs = []
    for bench in study:
        if chosen_benches and bench not in chosen_benches:
            continue
        judged = {corner for row in rows if row.bench == bench for corner in row.corners}
        for corner in corners:
            if corner not in judged or (chosen_corners and corner not in chosen_corners):
                continue
            for wires in LOADS:
                if any(mark in bench for mark in "-_") and "-" in bench:
                    raise StudyError(f"bench name {bench} holds a dash")
                runs.append({"name": run_name(wires, bench, corner), "wires": wires, "bench": bench,
                             "corner": corner, "command": run_command(config, bench, corner, wires)})
    head, clean = revision()
    return {"config": config, "revision": head, "clean": clean, "benches": study,
            "unconfigured": missing, "corners": corners,
            "chosen_benches": chosen_benches, "chosen_corners": chosen_corners, "runs": runs}


# RUN OUTPUT

FIGURES_LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+): (?P<text>.*)$")
FIGURE_PAIR = re.compile(r"^(?P<name>[A-Za-z0-9_]+)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<verdict>[^:]+): (?P<text>.*)$")
ROW_VALUE = re.compile(r"^(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: |$)")
BENCH_VALUE = re.compile(r"^(?P<name>[A-Za-z0-9_]+) = (?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclass
class Run:
    name: str
    wires: int
    bench: str
    corner: str
    command: str
    failure: str = None          # why the run gave no figures, or None
    figures: dict = field(default_factory=dict)   # name: text as the bench printed it
    rows: dict = field(default_factory=dict)      # row name: (verdict, value or None, text)
    cpu_s: float = None


def read_summary(text, bench, corner):
    """Figures and row lines of one bench at one corner, as signoff sim printed them."""
    summary, rows = None, {}
    for line in text.splitlines():
        found = ROW_LINE.match(line)
        if found:
            verdict = found["verdict"].split(" on the ")[0].strip()
            value = ROW_VALUE.match(found["text"])
            rows[found["name"]] = (verdict, float(value["value"]) if value and verdict != "not measured"
                                   else None, found["text"])
            continue
        found = FIGURES_LINE.match(line)
        if found and found["bench"] == bench and found["corner"] == corner:
            summary = found["text"]
    return summary, rows


def summary_figures(summary):
    """name: value of a line 'a=1, b=2', or None when it is not such a line."""
    figures = {}
    for pair in summary.split(", "):
        found = FIGURE_PAIR.match(pair.strip())
        if not found:
            return None
        try:
            figures[found["name"]] = float(found["value"])
        except ValueError:
            return None
    return figures or None


def bench_figures(text):
    """The last 'name = number' line of each name in a bench's command.log."""
    figures = {}
    for line in text.splitlines():
        found = BENCH_VALUE.match(line)
        if found:
            figures[found["name"]] = found["value"]
    return figures


def same_value(printed, summary_value):
    """Whether signoff's rounded value is the bench's printed one."""
    value = float(printed)
    if value == summary_value:
        return True
    return math.isclose(float(f"{value:.5g}"), summary_value, rel_tol=1e-9, abs_tol=0.0)


def read_run(entry, logs, out_root):
    run = Run(entry["name"], entry["wires"], entry["bench"], entry["corner"], entry["command"])
    log = Path(logs) / f"{run.name}.log"
    status = Path(logs) / f"{run.name}.status"
    command_log = (Path(out_root) / f"wires_{run.name}" / "spec" / run.bench / run.corner
                   / "command.log")
    if command_log.is_file():
        cpu = bench_figures(command_log.read_text(errors="replace")).get("cpu_s")
        run.cpu_s = float(cpu) if cpu is not None else None
    if not log.is_file():
        run.failure = "no output of signoff sim"
        return run
    text = log.read_text(errors="replace")
    code = status.read_text().strip() if status.is_file() else ""
    summary, run.rows = read_summary(text, run.bench, run.corner)
    if summary is None:
        last = text.strip().splitlines()[-1:] or ["nothing"]
        run.failure = f"signoff sim printed no line for {run.bench} at {run.corner} (last line: {last[0]})"
        return run
    figures = summary_figures(summary)
    if figures is None:
        run.failure = summary
        return run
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
    """Distance to the limit in the row's unit, negative when the limit is missed."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    if not distances:
        raise StudyError(f"row {row.name} has no limit")
    return min(distances)


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def decimals(text):
    mantissa = text.lower().split("e")[0]
    return len(mantissa.split(".")[1]) if "." in mantissa else 0


@dataclass
class Entry:
    row: Row
    corner: str
    figures: dict  # wires: figure text, or None
    notes: dict    # wires: why there is no figure


def judge(row, corner, run):
    """Figure text of row at corner from run, or (None, why)."""
    if run is None:
        return None, "not run"
    if run.failure:
        return None, "run failed" if "had not finished" not in run.failure else "timed out"
    verdict = run.rows.get(row.name)
    if row.figure not in run.figures:
        if verdict and verdict[0] == "not measured":
            return None, "no figure"
        return None, "no figure"
    text = run.figures[row.figure]
    if verdict is None or verdict[1] is None:
        return None, "no row line"
    if not math.isclose(float(text), verdict[1], rel_tol=1e-6, abs_tol=1e-12):
        return None, "garbled"
    return text, None


def entries(rows, plan, runs):
    by_key = {(run.wires, run.bench, run.corner): run for run in runs}
    planned = {(entry["bench"], entry["corner"]) for entry in plan["runs"]}
    result = []
    for row in rows:
        for corner in plan["corners"]:
            if corner not in row.corners:
                continue
            if row.bench in plan["benches"] and (row.bench, corner) not in planned:
                continue  # narrowed out
            if row.bench not in plan["benches"] and (plan["chosen_benches"] or plan["chosen_corners"]):
                continue
            figures, notes = {}, {}
            for wires in LOADS:
                if row.bench not in plan["benches"]:
                    figures[wires], notes[wires] = None, "no bench"
                    continue
                figures[wires], notes[wires] = judge(row, corner, by_key.get((wires, row.bench, corner)))
            result.append(Entry(row, corner, figures, notes))
    return result


def failed(entry):
    """An entry whose run failed or gave no figure, where the study owes one."""
    if entry.row.bench not in entry.notes.values() and "no bench" in entry.notes.values():
        return False
    return any(entry.figures[wires] is None for wires in LOADS) and not entry.row.stretch


# TABLE

def number(value, places):
    return f"{value:+.{places}f}"


def source_text(row):
    if row.source.startswith("model"):
        return row.source + ", refitted in each run"
    return row.source


def table_lines(found):
    lines = ["| row | source | corner | limit | figure, estimated | margin | figure, doubled | margin"
             " | change of margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in found:
        row = entry.row
        cells = []
        margins = {}
        for wires in LOADS:
            text = entry.figures[wires]
            if text is None:
                cells += [entry.notes[wires], ""]
                continue
            places = min(decimals(text), 6)
            margins[wires] = margin(row, float(text))
            cells += [text, number(margins[wires], places)]
        if len(margins) == len(LOADS):
            places = min(max(decimals(entry.figures[wires]) for wires in LOADS), 6)
            change = number(margins[LOADS[1]] - margins[LOADS[0]], places)
        else:
            change = ""
        name = row.name + (" (stretch)" if row.stretch else "")
        lines.append(f"| {name} | {source_text(row)} | {entry.corner} | {limit_text(row)} | "
                     + " | ".join(cells) + f" | {change} |")
    return lines


def failure_lines(runs):
    lines = []
    for run in runs:
        if run.failure:
            lines.append(f"- `{run.name}` (CELBENCH_WIRES={run.wires} {run.command}): {run.failure}")
    return lines


def missing_figure_lines(found, runs):
    by_key = {(run.wires, run.bench, run.corner): run for run in runs}
    lines = []
    for entry in found:
        for wires in LOADS:
            if entry.notes.get(wires) not in ("no figure", "no row line", "garbled"):
                continue
            run = by_key[(wires, entry.row.bench, entry.corner)]
            verdict = run.rows.get(entry.row.name)
            why = verdict[2] if verdict else "signoff printed no row line"
            lines.append(f"- {entry.row.name} at {entry.corner}, wires = {wires}:"
                         f" {entry.notes[wires]} ({why})")
    return lines


def cpu_text(runs):
    known = [run.cpu_s for run in runs if run.cpu_s is not None]
    text = f"The runs took {sum(known) / 60:.1f} CPU minutes as the benches printed them (cpu_s)"
    if len(known) < len(runs):
        text += f", {len(runs) - len(known)} of {len(runs)} runs printed no CPU time"
    return text + "."


def document(plan, runs, found, command):
    head = plan["revision"] + ("" if plan["clean"] else ", with uncommitted changes")
    narrowed = []
    if plan["chosen_benches"]:
        narrowed.append(f"benches {', '.join(plan['chosen_benches'])}")
    if plan["chosen_corners"]:
        narrowed.append(f"corners {', '.join(plan['chosen_corners'])}")
    lines = [
        "# Margins at doubled wire loads",
        "",
        f"This file is generated by `{command}` (celbench/wires.py) from the runs of `make wires`"
        f" on revision {head}. Do not edit it by hand.",
        "",
        "Nothing analog is drawn on this kit, so doubling every estimated wire load stands in for"
        " layout. Every bench with a schematic or model row runs twice at each corner where one"
        " of its rows is judged: once at the estimated loads (CELBENCH_WIRES=1, so `wires` = 1 in"
        " every deck) and once with every wire load doubled (CELBENCH_WIRES=2). Between blocks"
        " a wire is 1 fF times `wires` and `cap_scale`, and every local net carries `cwire` times"
        " the same.",
        "",
        "Model rows move only through the model's parameters. Each blocks or loop run fits them"
        " from its own block runs at its corner, so the doubled run refits the model at doubled"
        " loads before its model cases.",
        "",
    ]
    if narrowed:
        lines += [f"The study was narrowed to {' and '.join(narrowed)}, so it leaves out every other"
                  " row and corner. The full study runs with no WIRES_BENCHES or WIRES_CORNERS.", ""]
    lines += ["## Results", "",
              "Margin is the distance to the limit in the row's unit, negative where the limit is"
              " missed. The change is the doubled run's margin less the estimated run's, so a"
              " negative change is margin lost.", ""]
    lines += table_lines(found)
    lines.append("")
    unconfigured = [name for name in plan["unconfigured"]]
    if unconfigured and not narrowed:
        lines += [f"Rows marked no bench have no bench {', '.join(unconfigured)} in {plan['config']}"
                  " yet, so they were not run.", ""]
    failures = failure_lines(runs)
    missing = missing_figure_lines(found, runs)
    lines += ["## Runs", "", cpu_text(runs), ""]
    lines += [f"Each run was `CELBENCH_WIRES=W {run_command(plan['config'], 'BENCH', 'C', 'W')}`"
              " with one simulation at a time (CELBENCH_WORKERS=1) and the core slots of"
              " CELBENCH_SLOTS shared between the runs.", ""]
    lines += ["| run | wires | bench | corner | CPU | result |", "|---|---|---|---|---|---|"]
    for run in runs:
        cpu = f"{run.cpu_s:.0f} s" if run.cpu_s is not None else "not printed"
        result = "failed" if run.failure else "ran"
        lines.append(f"| wires_{run.name} | {run.wires} | {run.bench} | {run.corner} | {cpu} | {result} |")
    lines.append("")
    if failures or missing:
        lines += ["## Failures", ""] + failures + missing + [""]
    return "\n".join(lines)


# COMMANDS

def write_plan(arguments):
    plan = make_plan(arguments.config, arguments.benches, arguments.corners)
    logs = ROOT / arguments.logs
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    print(" ".join(f"{entry['wires']}-{entry['bench']}-{entry['corner']}" for entry in plan["runs"]))
    return 0


def write_table(arguments):
    logs = ROOT / arguments.logs
    plan_path = logs / "plan.json"
    if not plan_path.is_file():
        raise StudyError(f"no {plan_path}; make wires writes it")
    plan = json.loads(plan_path.read_text())
    _, _, rows = load_config(ROOT / plan["config"])
    rows = study_rows(rows)
    runs = [read_run(entry, logs, ROOT / arguments.out_root) for entry in plan["runs"]]
    found = entries(rows, plan, runs)
    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(plan, runs, found, "make wires"))
    bad = [run for run in runs if run.failure] + [entry for entry in found if failed(entry)]
    for run in runs:
        print(f"wires: {run.name}: {run.failure or 'ran'}")
    print(f"wires: {len(found)} rows at their corners in {arguments.output}")
    if not plan["runs"]:
        print("wires: the plan holds no run", file=sys.stderr)
        return 1
    if bad:
        print(f"wires: {len(bad)} runs or rows gave no figure", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celbench.wires")
    parser.add_argument("--logs", default=LOGS)
    commands = parser.add_subparsers(dest="step", required=True)
    plan = commands.add_parser("plan", help="write the plan of runs and print them for make")
    plan.add_argument("--config", default=CONFIG)
    plan.add_argument("--benches", default="")
    plan.add_argument("--corners", default="")
    table = commands.add_parser("table", help="write the table from the runs of the plan")
    table.add_argument("--out-root", default="build/signoff")
    table.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        return write_plan(arguments) if arguments.step == "plan" else write_table(arguments)
    except (StudyError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
