from pathlib import Path

import pytest

from celbench import timing

CASES = Path(__file__).resolve().parent / "cases"


def good():
    return (CASES / "timing_report_good.txt").read_text()


def test_known_report():
    figures = timing.corner_figures(good())
    assert figures == {"setup_ps": 67.10, "hold_ps": 44.81, "recovery_ps": -6257.72, "removal_ps": 103.32}


@pytest.mark.parametrize("order", [("fb", "pclk"), ("pclk", "fb")])
def test_worst_group_in_both_orders(order):
    text = good().replace("fb                                     67.10", "fb                                    900.00")
    text = text.replace("pclk                                 3691.14", "pclk                                  -12.50")
    lines = text.splitlines()
    first = lines.index("setup slack by group") + 3
    rows = {line.split()[0]: line for line in lines[first:first + 4]}
    lines[first:first + 4] = [rows["asynchronous"], rows[order[0]], rows[order[1]], rows["ref"]]
    assert timing.corner_figures("\n".join(lines))["setup_ps"] == -12.5


def test_reset_groups_are_not_judged():
    text = good().replace("fb                                     44.81", "fb                                     -3.00")
    assert timing.corner_figures(text)["hold_ps"] == -3.0
    assert timing.corner_figures(good())["recovery_ps"] < 0 < timing.corner_figures(good())["setup_ps"]


def test_garbled_report_fails():
    with pytest.raises(timing.TimingError):
        timing.corner_figures((CASES / "timing_report_garbled.txt").read_text())


@pytest.mark.parametrize("cut", ["setup slack by group", "hold slack by group", "pclk"])
def test_missing_section_or_group_fails(cut):
    lines = [line for line in good().splitlines() if not line.startswith(cut)]
    with pytest.raises(timing.TimingError):
        timing.corner_figures("\n".join(lines))


def test_empty_report_fails():
    with pytest.raises(timing.TimingError):
        timing.corner_figures("")


def test_sta_error_fails():
    with pytest.raises(timing.TimingError):
        timing.corner_figures(good() + "Error: timing.tcl line 13, unknown command\n")


def test_cell_count():
    assert timing.cell_count("Chip area for top module\n    13692 1.81E+03 cells\n") == 13692
    with pytest.raises(timing.TimingError):
        timing.cell_count("no count here\n")
