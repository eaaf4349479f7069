import json

import numpy as np
import pytest

from celbench import loop

STEP = 20.0
TRANSISTOR = [-1.0, -1.0, -2.0, -22.0, -21.0, -20.0, -18.0, -17.0, -15.0, -14.0, -12.0, -11.0]


def test_known_answer():
    # a constant 2 ps apart from the step on is 10 % of a 20 ps step
    model = np.array(TRANSISTOR) + np.array([5.0] * 3 + [2.0] * 9)
    assert loop.step_disagreement_pct(TRANSISTOR, model, STEP, 3) == pytest.approx(10.0)
    assert loop.step_disagreement_pct(model, TRANSISTOR, STEP, 3) == pytest.approx(10.0)


def test_alternating_difference():
    model = np.array(TRANSISTOR) + np.array([0.0] * 3 + [3.0, -4.0] * 4 + [3.0])
    expected = np.sqrt((5 * 9 + 4 * 16) / 9) / STEP * 100
    assert loop.step_disagreement_pct(TRANSISTOR, model, STEP, 3) == pytest.approx(expected)


def test_a_model_that_corrects_twice_as_fast_is_caught():
    transistor = np.array([0.0, 0.0, 0.0] + [-20.0 + 1.5 * k for k in range(9)])
    model = np.array([0.0, 0.0, 0.0] + [-20.0 + 3.0 * k for k in range(9)])
    assert loop.step_disagreement_pct(transistor, model, STEP, 3) > 20.0


def test_a_model_with_the_step_in_the_wrong_sense_is_caught():
    model = -np.array(TRANSISTOR)
    assert loop.step_disagreement_pct(TRANSISTOR, model, STEP, 3) > 100.0


def test_identical_records_agree():
    assert loop.step_disagreement_pct(TRANSISTOR, TRANSISTOR, STEP, 3) == 0.0


@pytest.mark.parametrize("model, step, step_cycle", [
    (TRANSISTOR[:-1], STEP, 3),
    (TRANSISTOR + [0.0], STEP, 3),
    (TRANSISTOR[:-1] + [float("nan")], STEP, 3),
    (TRANSISTOR, 0.0, 3),
    (TRANSISTOR, STEP, 12),
])
def test_bad_inputs_fail(model, step, step_cycle):
    with pytest.raises(ValueError):
        loop.step_disagreement_pct(TRANSISTOR, model, step, step_cycle)


def write_records(folder, model_errors, **changes):
    result = {"error": np.array(TRANSISTOR) * 1e-12, "decision": np.array([1, 1] + [0] * 10)}
    path = loop.save_step_response(folder, result, 11, 161, 3)
    record = dict(json.loads(path.read_text()), **changes)
    return loop.save_model_step(folder, record, np.array(model_errors) * 1e-12)


def test_records_compared_from_files(tmp_path):
    write_records(tmp_path, np.array(TRANSISTOR) + 4.0)
    assert loop.compare_steps(tmp_path, tmp_path) == pytest.approx(20.0)


def test_missing_model_record_fails(tmp_path):
    write_records(tmp_path, TRANSISTOR).unlink()
    with pytest.raises(FileNotFoundError):
        loop.compare_steps(tmp_path, tmp_path)


def test_missing_transistor_record_fails(tmp_path):
    write_records(tmp_path, TRANSISTOR)
    (tmp_path / "step_response.json").unlink()
    with pytest.raises(FileNotFoundError):
        loop.compare_steps(tmp_path, tmp_path)


def test_short_model_record_fails(tmp_path):
    write_records(tmp_path, TRANSISTOR[:-2])
    with pytest.raises(ValueError):
        loop.compare_steps(tmp_path, tmp_path)


def test_garbled_model_record_fails(tmp_path):
    write_records(tmp_path, TRANSISTOR).write_text("{ phase_error_ps: [")
    with pytest.raises(ValueError):
        loop.compare_steps(tmp_path, tmp_path)


def test_model_run_from_other_codes_fails(tmp_path):
    write_records(tmp_path, TRANSISTOR, fine=160)
    with pytest.raises(ValueError):
        loop.compare_steps(tmp_path, tmp_path)
