import json
import shutil
from pathlib import Path

import pytest

from celbench import wires

CASES = Path(__file__).parent / "cases" / "wires"
RUNS = CASES / "runs"   # 1_pfd_tt and 2_pfd_tt recorded from make wires, the others written in its format
CONFIG = "signoff/celtileclock.toml"


def pfd_row():
    _, _, rows = wires.load_config(CONFIG)
    return next(row for row in rows if row.name == "pfd_offset")


def narrowed_plan(bench="pfd", corner="tt"):
    return {"config": CONFIG, "revision": "0123abc", "clean": True, "cores": 1, "benches": ["loop", "blocks", "pfd"],
            "unconfigured": ["bandswitch", "duty"], "corners": ["tt", "ss", "ff"],
            "chosen_benches": [bench], "chosen_corners": [corner],
            "runs": [{"name": wires.run_name(load, bench, corner), "wires": load, "bench": bench,
                      "corner": corner, "command": wires.run_command(CONFIG, bench, corner, load)}
                     for load in wires.LOADS]}


def study_folder(tmp_path, plan, copies):
    """Logs and run folders of a study; copies maps a run name to the case it repeats."""
    logs, out = tmp_path / "logs", tmp_path / "out"
    logs.mkdir()
    (logs / "plan.json").write_text(json.dumps(plan))
    for name, case in copies.items():
        for suffix in (".log", ".status", ".times"):
            shutil.copy(RUNS / f"{case}{suffix}", logs / f"{name}{suffix}")
        shutil.copytree(RUNS / f"wires_{case}", out / f"wires_{name}")
    return logs, out


def table(logs, out, tmp_path):
    output = tmp_path / "wires.md"
    code = wires.main(["--logs", str(logs), "table", "--out-root", str(out), "--output", str(output)])
    return code, output.read_text()


def row_line(text, name, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")
                and f"| {corner} |" in line)


# RECORDED RUN

def test_the_recorded_run_gives_its_figures():
    entry = narrowed_plan()["runs"][0]
    run = wires.read_run(entry, RUNS, RUNS)
    assert run.failure is None
    assert run.figures["offset_max_ps"] == "2.110"
    assert run.figures["check_failures"] == "0"
    assert run.rows["pfd_offset"][:2] == ("met", 2.11)
    assert run.cpu_s == pytest.approx(698.97 + 4.65)


def test_a_full_study_of_the_recorded_runs(tmp_path):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "2_pfd_tt"})
    code, text = table(logs, out, tmp_path)
    assert code == 0
    assert "| pfd_offset | schematic | tt | at most 3 ps | 2.110 | +0.890 | 2.529 | +0.471 | -0.419 |" in text
    assert "revision 0123abc, a clean tree" in text
    assert "narrowed to the benches pfd and the corners tt" in text
    assert "`make wires WIRES_BENCHES=pfd WIRES_CORNERS=tt`" in text


# MARGINS

@pytest.mark.parametrize("estimated, doubled, margins, change", [
    ("98.58", "97.20", (1.58, 0.20), -1.38),
    ("97.20", "98.58", (0.20, 1.58), +1.38),
    ("98.58", "96.50", (1.58, -0.50), -2.08),
])
def test_margin_of_a_min_row(estimated, doubled, margins, change):
    row = wires.Row("ramp_period", "blocks", "ramp_min_period_pct", "%", "(model)", ["tt"], low=97)
    entry = wires.Entry(row, "tt", {1: estimated, 2: doubled}, {}, {})
    assert (entry.margin(1), entry.margin(2)) == pytest.approx(margins)
    assert entry.change() == pytest.approx(change)


@pytest.mark.parametrize("estimated, doubled, margins, change", [
    ("2.110", "2.350", (0.89, 0.65), -0.24),
    ("2.350", "2.110", (0.65, 0.89), +0.24),
    ("2.110", "3.400", (0.89, -0.40), -1.29),
])
def test_margin_of_a_max_row(estimated, doubled, margins, change):
    entry = wires.Entry(pfd_row(), "tt", {1: estimated, 2: doubled}, {}, {})
    assert (entry.margin(1), entry.margin(2)) == pytest.approx(margins)
    assert entry.change() == pytest.approx(change)


def test_a_missed_figure_shows_a_negative_margin():
    entry = wires.Entry(pfd_row(), "tt", {1: "2.110", 2: "3.400"}, {}, {})
    assert "| 2.110 | +0.890 | 3.400 | -0.400 | -1.290 |" in wires.table_lines([entry])[2]


def test_a_row_with_both_limits_takes_the_nearer():
    row = wires.Row("window", "duty", "duty_pct", "%", "(schematic)", ["ss"], low=48, high=52)
    assert wires.margin(row, 51.5) == pytest.approx(0.5)
    assert wires.margin(row, 48.5) == pytest.approx(0.5)
    assert wires.margin(row, 47.0) == pytest.approx(-1.0)


# FAILED AND GARBLED RUNS

def test_a_missing_run_is_a_failed_row_and_fails(tmp_path):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt"})
    code, text = table(logs, out, tmp_path)
    assert code == 1
    assert "| 2.110 | +0.890 | run failed |  |  |" in row_line(text, "pfd_offset", "tt")
    assert "no output of signoff sim" in text
    assert "| wires_2_pfd_tt | 2 | pfd | tt | not recorded | failed |" in text


GARBLED = {
    "empty log": lambda logs, run: (logs / "2_pfd_tt.log").write_text(""),
    "figure cut off": lambda logs, run: (logs / "2_pfd_tt.log").write_text(
        "pfd tt: offset_max_ps=\nrow pfd_offset, not measured: no value\n"),
    "figure not a number": lambda logs, run: (logs / "2_pfd_tt.log").write_text(
        "pfd tt: offset_max_ps=2.3x, check_failures=0\n"),
    "signoff's line against the bench's": lambda logs, run: (run / "command.log").write_text(
        (run / "command.log").read_text().replace("offset_max_ps = 2.529", "offset_max_ps = 2.592")),
    "no command.log": lambda logs, run: (run / "command.log").unlink(),
    "status of a crash": lambda logs, run: (logs / "2_pfd_tt.status").write_text("2\n"),
    "no status": lambda logs, run: (logs / "2_pfd_tt.status").unlink(),
}


@pytest.mark.parametrize("garble", GARBLED, ids=list(GARBLED))
def test_a_garbled_run_is_a_failed_row_and_fails(tmp_path, garble):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "2_pfd_tt"})
    GARBLED[garble](logs, out / "wires_2_pfd_tt" / "spec" / "pfd" / "tt")
    code, text = table(logs, out, tmp_path)
    assert code == 1
    assert "| 2.110 | +0.890 | run failed |  |  |" in row_line(text, "pfd_offset", "tt")


def test_a_failed_bench_keeps_signoffs_reason(tmp_path):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "failed_pfd_tt"})
    code, text = table(logs, out, tmp_path)
    assert code == 1
    assert "| run failed |" in row_line(text, "pfd_offset", "tt")
    assert "the command of bench pfd exited with 1: pfd bench failed" in text


def test_a_run_that_timed_out_says_so(tmp_path):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "timeout_pfd_tt"})
    code, text = table(logs, out, tmp_path)
    assert code == 1
    assert "| 2.110 | +0.890 | timed out |  |  |" in row_line(text, "pfd_offset", "tt")
    assert "| wires_2_pfd_tt | 2 | pfd | tt | 25.2 min | timed out |" in text


def test_a_figure_the_bench_left_out_fails(tmp_path):
    logs, out = study_folder(tmp_path, narrowed_plan(), {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "2_pfd_tt"})
    log = logs / "2_pfd_tt.log"
    log.write_text(log.read_text().replace("offset_max_ps=2.529, ", "").replace(
        "row pfd_offset, met on the schematic: 2.529 ps (at most 3) at tt",
        "row pfd_offset, not measured: 1 of 1 runs gave no value"))
    code, text = table(logs, out, tmp_path)
    assert code == 1
    assert "| 2.110 | +0.890 | no figure |  |  |" in row_line(text, "pfd_offset", "tt")
    assert "pfd_offset at tt with wires = 2, no figure: 1 of 1 runs gave no value" in text


def test_no_plan_fails(tmp_path):
    assert wires.main(["--logs", str(tmp_path), "table", "--output", str(tmp_path / "wires.md")]) == 1


# PLAN

def test_the_plan_takes_its_benches_from_the_configuration():
    plan = wires.make_plan("tests/cases/wires/config.toml")
    assert plan["benches"] == ["blocks", "pfd", "duty"]
    assert plan["unconfigured"] == ["bandswitch", "loop"]
    names = [run["name"] for run in plan["runs"]]
    assert names[:2] == ["1_blocks_tt", "2_blocks_tt"]
    assert [name for name in names if "duty" in name] == ["1_duty_ss", "2_duty_ss"]
    assert not [name for name in names if "logic" in name or "signs" in name]
    assert len(names) == 14
    run = plan["runs"][-1]
    assert run["command"] == ("signoff sim tests/cases/wires/config.toml duty --corner ss -j 1"
                              " --out build/signoff/wires_2_duty_ss")


def test_a_narrowed_plan():
    plan = wires.make_plan(CONFIG, "pfd", "tt")
    assert [run["name"] for run in plan["runs"]] == ["1_pfd_tt", "2_pfd_tt"]
    assert [run["wires"] for run in plan["runs"]] == [1, 2]


@pytest.mark.parametrize("benches, corners", [("logic", ""), ("nokit", ""), ("", "sf"), ("pfd", "tt,hot")])
def test_a_narrowing_outside_the_study_fails(benches, corners):
    with pytest.raises(wires.StudyError):
        wires.make_plan(CONFIG, benches, corners)


def test_every_source_of_the_limits_file_is_read():
    _, _, rows = wires.load_config(CONFIG)
    sources = {row.name: row.source for row in rows}
    assert sources["pfd_offset"] == "schematic"
    assert sources["lock_typical"] == "schematic"
    assert sources["jitter"] == "model"
    assert sources["model_agreement"] == "model against schematic"
    assert sources["logic_reset"] == "logic"
    assert "logic_reset" not in {row.name for row in wires.study_rows(rows)}


def test_a_row_without_its_bench_is_listed_and_does_not_fail(tmp_path):
    plan = narrowed_plan()
    plan.update(benches=["pfd"], corners=["tt"], chosen_benches=[], chosen_corners=[])
    logs, out = study_folder(tmp_path, plan, {"1_pfd_tt": "1_pfd_tt", "2_pfd_tt": "2_pfd_tt"})
    code, text = table(logs, out, tmp_path)
    assert code == 0
    assert "| band_switch_period | schematic | tt | at least 97 % | no bench |  | no bench |  |  |" in text
    assert "wait for their benches (bandswitch, blocks, loop)" in text
    assert "narrowed" not in text


def test_a_stretch_row_without_a_figure_does_not_fail():
    _, _, rows = wires.load_config(CONFIG)
    spur = next(row for row in rows if row.name == "ref_spur_stretch")
    lock = next(row for row in rows if row.name == "lock_typical")
    notes = {1: "no figure", 2: "no figure"}
    assert not wires.owed(wires.Entry(spur, "tt", {1: None, 2: None}, notes, {}))
    assert wires.owed(wires.Entry(lock, "tt", {1: "67", 2: None}, {1: None, 2: "no figure"}, {}))


def test_a_margin_keeps_the_digits_of_its_figures():
    row = wires.Row("tiny", "blocks", "tiny_s", "s", "(schematic)", ["tt"], high=3e-6)
    entry = wires.Entry(row, "tt", {1: "1.5e-06", 2: "2.5e-06"}, {}, {})
    assert "| 1.5e-06 | +1.5e-06 | 2.5e-06 | +5e-07 | -1e-06 |" in wires.table_lines([entry])[2]
    entry = wires.Entry(pfd_row(), "tt", {1: "2.1", 2: "2.529"}, {}, {})
    assert "| 2.1 | +0.9 | 2.529 | +0.471 | -0.429 |" in wires.table_lines([entry])[2]
