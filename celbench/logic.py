"""Bench logic: the loop logic closed around the model at the committed tt parameters."""

import os
import sys
from pathlib import Path

import numpy as np

from . import model, spice

# STATUS BITS
LOCKED, CAL_DONE, CAL_FAIL = 0x1, 0x8, 0x10
GATE_MODE = 4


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


def case_calibration_end_short(runner, name="case_calibration_end_short", top=True):
    """The end band's fine range stops 3 % short of the target, so the search passes and the loop sits at the end
    of fine: cal_fail within the cold-start time, the loop open on the end band and the gate closed."""
    params = runner.params
    n, band, fine, share = (16, 15, 255, 0.97) if top else (8, 0, 0, 1.03)
    scale = share * n / model.T_REF / params.freq(band, fine)
    polls = [f"{at:.3f} read 1c" for at in range(500, 4000, 20)]
    script = [f"0 scale {scale:.6f} 0", model.write(25, model.TARGET, n),
              model.write(25, model.CONTROL, model.ENABLE)] + polls + ["4100 end"]
    trace = runner.run(name, script)
    verdict = calibration_verdict(trace, name)
    notes = [] if verdict.passed else [verdict.note]
    failed = [at for at, address, data in trace.reads if address == model.STATUS and data & CAL_FAIL]
    figures = {}
    if not failed:
        notes.append("no figure: cal_fail never read")
    else:
        figures["cal_fail_us"] = (failed[0] - model.RESET_RELEASE) * 1e6
        if figures["cal_fail_us"] > model.COLD_LOCK_US:
            notes.append(f"cal_fail {figures['cal_fail_us']:.2f} us after reset release, over {model.COLD_LOCK_US:g} us")
    if trace.state["rstb"][-1] != 0 or trace.state["band"][-1] != band:
        notes.append(f"loop left {'closed' if trace.state['rstb'][-1] else 'open'} on band {trace.state['band'][-1]}")
    passed = not notes
    if failed:
        notes.append(f"cal_fail read {figures['cal_fail_us']:.2f} us after reset release")
    return model.Case(name, passed, "; ".join(notes), figures)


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
    if trace.error_count:
        notes.append(model.model_errors(trace))
    passed = not notes
    notes.append(f"{model.slips(trace, up_at * 1e-9)} slips in the ramp")
    return model.Case(name, passed, "; ".join(notes))


def case_target_in_search(runner, name="case_target_in_search", delays_ns=(200.0, 400.0, 600.0)):
    """TARGET written directly during the band search, at several times after enable: the search starts again,
    and lock must come within the cold-start time of the write."""
    times, notes = [], []
    for delay in delays_ns:
        at = 25.0 + delay
        script = [model.write(25, model.CONTROL, model.ENABLE), model.write(at, model.TARGET, 16), "6000 end"]
        trace = runner.run(f"{name}_{delay:g}", script)
        time = model.lock_time(trace.ref, trace.fb, trace.state["lock"], at * 1e-9)
        if trace.error_count:
            notes.append(f"write {delay:g} ns after enable: {model.model_errors(trace)}")
        if time is None:
            notes.append(f"write {delay:g} ns after enable: no lock that holds within 10 ps")
            continue
        if trace.state["n"][-1] != 16:
            notes.append(f"write {delay:g} ns after enable: n ended at {trace.state['n'][-1]}")
        times.append((time * 1e6, delay))
    if len(times) < len(delays_ns):
        return model.Case(name, False, "; ".join(notes))
    worst = max(times)
    if worst[0] > model.COLD_LOCK_US:
        notes.append(f"locked {worst[0]:.3f} us after the write, over {model.COLD_LOCK_US:g} us")
    passed = not notes
    listed = ", ".join(f"{delay:g} ns: {time:.3f} us" for time, delay in times)
    return model.Case(name, passed, "; ".join(notes + [f"lock after the write, by write time after enable: {listed}"]),
                      {"target_in_search_lock_us": worst[0]})


def case_gate_until_lock(runner, name="case_gate_until_lock"):
    """A gate_mode 0 write opens the gate before any start, and a start with gate_mode 1 written with enable must
    stop the output until lock. Every output period is held to the bound of the settled period at N = 16."""
    bound = model.T_REF / 16 * 2 * model.RAMP_MIN_PCT / 100 * 1e12 * 0.999
    start = 400.0
    script = [f"0 bound {bound:.3f}", model.write(25, model.TARGET, 16), model.write(25, model.CONTROL, 0),
              model.write(start, model.CONTROL, model.ENABLE | GATE_MODE), "5000 end"]
    trace = runner.run(name, script)
    notes = []
    rise = model.lock_rise(trace)
    before = trace.out[trace.out < start * 1e-9]
    if before.size == 0:
        notes.append("no output before the start with gate_mode 0")
    if rise is None:
        notes.append("no lock")
    else:
        # the gate falls a few fb cycles after the write crosses, and cel_outdiv stops on a whole cycle
        early = trace.out[(trace.out > (start + 100.0) * 1e-9) & (trace.out < rise)]
        if early.size:
            notes.append(f"{early.size} output edges between the start and lock")
        if not np.any(trace.out > rise + 100e-9):
            notes.append("no output after lock")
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
    # The bench's model runs take a few seconds each, so they wait on the core slots in the short
    # turn and a slot that frees goes to them first; CI runs this bench beside long simulations.
    spice.SLOT_POLL_S = spice.SHORT_POLL_S
    started = model.cpu_seconds()
    folder = spice.ROOT / "build" / "logic"
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    runner, cases, _ = model.run_cases(folder.resolve(), model.DEFAULT_PARAMS)
    cases += [model.guarded(case, runner, case.__name__) for case in
              (case_calibration_out_of_reach, case_calibration_dco_stopped, case_target_in_ramp,
               case_disable_with_gate_open, case_target_in_search, case_gate_until_lock)]
    cases += [model.guarded(case_calibration_end_short, runner, "case_calibration_top_short"),
              model.guarded(case_calibration_end_short, runner, "case_calibration_bottom_short", top=False)]
    print(f"logic bench: the loop logic around the model, parameters {model.DEFAULT_PARAMS.name}"
          f" ({runner.params.origin})")
    for case in cases:
        figures = ", ".join(f"{key} {value:.3f}" for key, value in case.figures.items())
        print(f"{case.name}: {'pass' if case.passed else 'FAIL'}: {case.note}" + (f" ({figures})" if figures else ""))
    print(f"failures = {sum(not case.passed for case in cases)}")
    print(f"cpu_s = {model.cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
