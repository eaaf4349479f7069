"""Bench logic: the loop logic closed around the model at the committed tt parameters."""

import os
import sys
from pathlib import Path

import numpy as np

from . import model, spice

# STATUS BITS
LOCKED, CAL_DONE, CAL_FAIL = 0x1, 0x8, 0x10


def status_at_end(trace):
    if not trace.reads:
        raise ValueError("no STATUS read in the trace")
    return trace.reads[-1][2]


def case_calibration_out_of_reach(runner, name="case_calibration_out_of_reach"):
    """Target above the top band: cal_fail, no lock, the gate closed and no hang."""
    params = runner.params
    scale = 0.9 * 16 / model.T_REF / params.freq(15, 255)
    script = [f"0 scale {scale:.6f} 0", model.write(25, model.TARGET, 16),
              model.write(25, model.CONTROL, model.ENABLE), "4000 read 1c", "4100 end"]
    return calibration_verdict(runner.run(name, script), name)


def case_calibration_dco_stopped(runner, name="case_calibration_dco_stopped"):
    """A DCO that never runs: cal_fail from the reference side, no lock, no output."""
    script = ["0 scale 0 0", model.write(25, model.TARGET, 16),
              model.write(25, model.CONTROL, model.ENABLE), "4000 read 1c", "4100 end"]
    return calibration_verdict(runner.run(name, script), name)


def calibration_verdict(trace, name):
    status = status_at_end(trace)
    notes = []
    if not status & CAL_FAIL:
        notes.append(f"cal_fail not set (STATUS {status:#x})")
    if status & LOCKED or np.any(trace.state["lock"] == 1):
        notes.append("lock set")
    late = trace.out[trace.out > 3e-6]
    if late.size:
        notes.append(f"{late.size} output edges after 3 us with calibration failed")
    if trace.error_count:
        notes.append(model.model_errors(trace))
    return model.Case(name, not notes, "; ".join(notes) or "ok")


def case_target_in_ramp(runner, name="case_target_in_ramp"):
    """A TARGET write in the middle of a ramp from 8 to 16: the ramp ends at the new target."""
    params = runner.params
    up_at = 6000.0
    bound = model.T_REF / 16 * 2 * model.RAMP_MIN_PCT / 100 * 1e12 * 0.999
    script = model.manual_start(params, 8) + [
        f"{up_at - 1000:.3f} bound {bound:.3f}",
        model.write(up_at, model.SLEW, model.SLEW_1US), model.write(up_at, model.TARGET, 16),
        model.write(up_at + 2500, model.TARGET, 12), f"{up_at + 12000:.3f} end"]
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    notes = []
    reached = trace.state["n"][trace.fb > (up_at + 2500) * 1e-9]
    if reached.max() > 12:
        notes.append(f"n went to {reached.max()} after the target became 12")
    if reached[-1] != 12:
        notes.append(f"n ended at {reached[-1]}")
    if trace.state["lock"][-1] != 1:
        notes.append("not locked at the end")
    slipped = model.slips(trace, up_at * 1e-9)
    if slipped:
        notes.append(f"{slipped} slips")
    if trace.error_count:
        notes.append(model.model_errors(trace))
    return model.Case(name, not notes, "; ".join(notes) or "ok")


def case_disable_with_gate_open(runner, name="case_disable_with_gate_open"):
    """Clearing enable with the output running must stop the clock on a whole cycle."""
    params = runner.params
    bound = model.T_REF / 16 * 2 * 0.999 * 1e12
    script = model.manual_start(params, 16) + [f"1000 bound {bound:.3f}",
                                                model.write(3000, model.CONTROL, 0), "4000 end"]
    trace = runner.run(name, script, ["+ref_lead_ps=0"])
    notes = []
    late = trace.out[trace.out > 3.5e-6]
    if late.size:
        notes.append(f"{late.size} output edges after enable was cleared")
    if trace.error_count:
        notes.append(model.model_errors(trace))
    return model.Case(name, not notes, "; ".join(notes) or "ok")


def main():
    started = model.cpu_seconds()
    folder = spice.ROOT / "build" / "logic"
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    runner, cases, _ = model.run_cases(folder.resolve(), model.DEFAULT_PARAMS)
    cases += [model.guarded(case, runner, case.__name__) for case in
              (case_calibration_out_of_reach, case_calibration_dco_stopped, case_target_in_ramp,
               case_disable_with_gate_open)]
    print(f"logic bench: the loop logic around the model, parameters {model.DEFAULT_PARAMS.name}"
          f" ({runner.params.origin})")
    for case in cases:
        print(f"{case.name}: {'pass' if case.passed else 'FAIL'}: {case.note}")
    print(f"failures = {sum(not case.passed for case in cases)}")
    print(f"cpu_s = {model.cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
