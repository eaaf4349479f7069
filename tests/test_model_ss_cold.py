import shutil
from pathlib import Path

import pytest

from celbench import model

# band steps of 148 to 155 LSBs up and 135 to 142 down against SHIFT 161, so every first roll down lands 1 to 1.3 % fast
PARAMS = Path(__file__).parent / "cases" / "model_params_ss_cold.txt"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.Runner(tmp_path_factory.mktemp("ss_cold"), PARAMS, "verilator")


def test_band_shuttle(runner):
    case = model.case_band_shuttle(runner)
    assert case.passed, case.note
    assert case.figures["shuttle_later_peak_ps"] < 120


def test_every_band_edge_down_first(runner):
    # every roll down crosses its boundary for the first time, the first of them on SHIFT
    case = model.case_band_edges(runner, "case_band_edges_down_first", down_first=True)
    assert case.passed, case.note
    # 262 ps at the first roll down, which lands 26 LSB fast; fb past about 500 ps reads as a missing ref edge
    assert case.figures["band_edges_down_peak_ps"] < 400
    assert case.figures["band_edges_up_peak_ps"] < 150
