import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from celbench import model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def driver_log(tmp_path_factory):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not installed")
    program = tmp_path_factory.mktemp("driver_log") / "driver_log"
    result = subprocess.run(["gcc", "-std=c11", "-Wall", "-Wextra", "-Werror", "-O1", f"-I{ROOT / 'sw'}",
                             str(ROOT / "sw" / "cel.c"), str(CASES / "driver_log.c"), "-o", str(program)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def logged(program, n, delay, wait_us, *reinit):
    result = subprocess.run([str(program), str(n), str(delay), str(wait_us), *map(str, reinit)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout
    accesses = []
    for line in result.stdout.splitlines():
        cycle, kind, offset, value = line.split()
        accesses.append((int(cycle), kind, int(offset), int(value)))
    return accesses


def folded(accesses):
    """accesses with each run of STATUS reads after a CONTROL write of 0 made one poll, as DriverProgram gives it."""
    result = []
    stopping = False
    for cycle, kind, address, data in accesses:
        if stopping and kind == "read" and address == model.STATUS:
            result.append((cycle, "poll", address, model.STOPPED))
            continue
        stopping = kind == "write" and address == model.CONTROL and data == 0
        result.append((cycle, kind, address, data))
    return result


@pytest.mark.parametrize("n, delay, wait_us", [(16, 20, 1), (8, 3, 2), (12, 60, 1)])
def test_driver_accesses_follow_the_driver(driver_log, n, delay, wait_us):
    assert model.driver_accesses(n, delay, wait_us) == logged(driver_log, n, delay, wait_us)


@pytest.mark.parametrize("n, delay, reinit, last", [(16, 20, 150, 8), (8, 3, 40, 12)])
def test_reinit_program_follows_the_driver(driver_log, n, delay, reinit, last):
    program = model.DriverProgram()
    program.init()
    program.wait(delay)
    program.set_target(n)
    program.wait(reinit)
    program.init()
    program.set_target(last)
    program.wait_lock(1)
    logged_accesses = logged(driver_log, n, delay, 1, reinit, last)
    assert program.accesses == folded(logged_accesses)
    # the log bus answers the stop at the first read, so the poll is one read
    assert len([entry for entry in program.accesses if entry[1] == "poll"]) == 1
    assert len(program.accesses) == len(logged_accesses)


def test_poll_script_line():
    program = model.DriverProgram()
    program.enabled = True
    program.init()
    script = model.program_script(program.accesses, 1.0)
    assert script[3] == f"{model.access_time(6):.3f} poll 1c 80 {model.PCLK_MHZ}"
    assert script[2].split()[1:] == ["write", "00", "0"]


def test_enable_follows_the_target_write():
    accesses = model.driver_accesses(12, 20, 0)
    kinds = [(kind, address, data) for _, kind, address, data in accesses]
    assert kinds.index(("write", model.TARGET, 12)) < kinds.index(("write", model.CONTROL, 5))
    assert ("write", model.CONTROL, 4) in kinds
    # eight accesses of cel_init, 20 cycles, two writes: the enable's access edge falls 1.5 cycles into its transfer
    assert model.enable_time(12, 20) == pytest.approx(model.PROGRAM_START_NS * NS + (16 + 20 + 8 + 1.5) * 10 * NS)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.Runner(tmp_path_factory.mktemp("model"), CASES / "model_params_good.txt")


def test_transfers_land_on_the_harness_bus_times(runner):
    trace = runner.run("driver", model.driver_script(12, 3, 0.6))
    reads = [(cycle, address) for cycle, kind, address, _ in model.driver_accesses(12, 3, 0.6)
             if kind == "read" and cycle + 2 <= 60]
    assert len(trace.reads) == len(reads) > 6
    for (cycle, address), (at, read_address, _) in zip(reads, trace.reads):
        assert read_address == address
        # the testbench samples a read 1 ps into its access cycle
        assert at == pytest.approx((model.PROGRAM_START_NS + cycle * 10 + 10) * NS + 1 * PS, abs=0.01 * PS)
    words = {address: data for _, address, data in trace.reads}
    assert words[model.TARGET] == 12 and words[model.CONTROL] == 5
    assert trace.error_count == 0


def status(n, *bits):
    return (n << 8) | sum(bits)


def test_wait_lock_result_known():
    reads = [(1 * NS, model.STATUS, status(8)), (2 * NS, model.STATUS, status(16, model.LOCKED)),
             (3 * NS, model.STATUS, status(16, model.LOCKED))]
    assert model.wait_lock_result(reads, 16, 0.0) == ("ok", 2 * NS)
    assert model.wait_lock_result(reads, 12, 0.0) == ("timeout", 3 * NS)
    assert model.wait_lock_result(reads, 16, 2.5 * NS) == ("ok", 3 * NS)


def test_wait_lock_result_takes_the_first_of_fail_and_lock_in_both_orders():
    fail = status(16, model.CAL_FAIL)
    lock = status(16, model.LOCKED)
    assert model.wait_lock_result([(1 * NS, model.STATUS, fail), (2 * NS, model.STATUS, lock)], 16, 0.0) == (
        "calibration failed", 1 * NS)
    assert model.wait_lock_result([(1 * NS, model.STATUS, lock), (2 * NS, model.STATUS, fail)], 16, 0.0) == (
        "ok", 1 * NS)


def test_wait_lock_result_ignores_lock_with_the_reference_lost_and_other_registers():
    reads = [(1 * NS, model.STATUS, status(16, model.LOCKED, model.REF_LOST)),
             (2 * NS, model.STATUS, status(16, model.LOCKED, model.REF_LOST_NOW)),
             (3 * NS, model.CONTROL, 0x5), (4 * NS, model.STATUS, status(16, model.LOCKED))]
    assert model.wait_lock_result(reads, 16, 0.0) == ("ok", 4 * NS)


def test_wait_lock_result_needs_a_read():
    with pytest.raises(ValueError, match="no STATUS read"):
        model.wait_lock_result([(1 * NS, model.CONTROL, 5)], 16, 0.0)
    with pytest.raises(ValueError, match="no STATUS read"):
        model.wait_lock_result([(1 * NS, model.STATUS, status(16, model.LOCKED))], 16, 2 * NS)


def test_gate_periods_known():
    # 1000 ps at N = 8 with one period of 960 ps
    out = np.cumsum([1000.0] * 5 + [960.0] + [1000.0] * 5) * PS
    early, share = model.gate_periods(out, out[3], 8)
    assert early == 3
    assert share == pytest.approx(96.0)
    # the same edges judged at N = 16 are twice the settled period
    assert model.gate_periods(out, 0.0, 16) == (0, pytest.approx(192.0))


def test_gate_periods_finds_the_short_period_anywhere():
    for index in (0, 5, 9):
        periods = [1000.0] * 10
        periods[index] = 900.0
        out = np.cumsum([0.0] + periods) * PS
        assert model.gate_periods(out, out[-1] + 1, 8) == (11, pytest.approx(90.0))


def test_gate_periods_needs_two_edges():
    with pytest.raises(ValueError, match="fewer than two"):
        model.gate_periods(np.array([1 * NS]), 0.0, 8)


def test_gate_periods_after_lock_include_the_period_across_it():
    out = np.cumsum([0.0, 1000.0, 1000.0, 950.0, 1000.0, 1000.0]) * PS
    # lock between the edges at 2000 and 2950 ps: the 950 ps period ends after it
    assert model.gate_periods_after(out, 2500 * PS, 8) == pytest.approx(95.0)
    assert model.gate_periods_after(out, 3500 * PS, 8) == pytest.approx(100.0)
    assert model.gate_periods_after(out, -1 * NS, 8) == pytest.approx(95.0)
    with pytest.raises(ValueError, match="after lock"):
        model.gate_periods_after(out, 6 * NS, 8)


def test_period_shares_known_and_split_at_the_start():
    out = np.cumsum([0.0, 1000.0, 900.0, 1000.0, 980.0, 1000.0]) * PS
    assert model.period_shares(out, 0.0, 8) == (pytest.approx(90.0), pytest.approx(90.0))
    # from 2.5 ns on only the 980 ps period is short
    assert model.period_shares(out, 2.5 * NS, 8) == (pytest.approx(90.0), pytest.approx(98.0))
    assert model.period_shares(out, 2.5 * NS, 16) == (pytest.approx(180.0), pytest.approx(196.0))
    assert model.period_shares(out, 10 * NS, 8)[1] == float("inf")
    assert model.period_shares(np.array([1 * NS]), 0.0, 8) == (float("inf"), float("inf"))


# LATER STARTS

def reinit_accesses():
    program = model.DriverProgram()
    program.enabled = True
    program.init()
    program.set_target(12)
    return program.accesses


def test_call_time_moves_by_the_reads_after_the_first_of_a_poll():
    accesses = reinit_accesses()
    poll = [entry[1] for entry in accesses].index("poll")
    base = model.call_time(accesses, poll + 1)
    assert base == pytest.approx((model.PROGRAM_START_NS + (accesses[poll + 1][0] + 1.5) * 10) * NS)
    # three reads: two more than counted, four cycles each pair
    assert model.call_time(accesses, poll + 1, [(1e-6, 3)]) == pytest.approx(base + 40 * NS)
    assert model.call_time(accesses, poll + 1, [(1e-6, 1)]) == pytest.approx(base)
    # an access before the poll does not move
    assert model.call_time(accesses, poll - 1, [(1e-6, 9)]) == model.call_time(accesses, poll - 1)


class Polls:
    def __init__(self, reads, polls):
        self.reads, self.polls = reads, polls


def test_polled_reads_the_last_status_word_of_the_poll():
    stopped = status(8, model.STOPPED)
    reads = [(1 * NS, model.STATUS, status(8)), (2 * NS, model.STATUS, stopped), (3 * NS, model.CONTROL, 0),
             (4 * NS, model.STATUS, status(8))]
    assert model.polled(Polls(reads, [(2 * NS, 2)]), model.STOPPED)
    assert model.polled(Polls(reads, [(3.5 * NS, 2)]), model.STOPPED)
    assert not model.polled(Polls(reads, [(1.5 * NS, 1)]), model.STOPPED)
    assert not model.polled(Polls(reads, [(4 * NS, 3)]), model.STOPPED)
    assert not model.polled(Polls(reads, [(2 * NS, 2)]), model.CAL_DONE)
    assert not model.polled(Polls(reads, []), model.STOPPED)
    assert not model.polled(Polls([], [(2 * NS, 2)]), model.STOPPED)


def test_state_at_takes_the_first_fb_edge_after_the_time():
    fb = np.array([1.0, 2.0, 3.0]) * NS
    trace = model.Trace(fb, fb, {"n": np.array([8, 9, 10]), "lock": np.array([0, 0, 1])}, np.zeros(0))
    assert model.state_at(trace, 1.5 * NS) == {"n": 9, "lock": 0}
    assert model.state_at(trace, 0.0) == {"n": 8, "lock": 0}
    assert model.state_at(trace, 3.5 * NS) is None


def test_cold_lock_row_takes_the_later_starts_that_ran():
    class Runner:
        params = model.Params("tt", {}, {})

    first = ["case_cold_lock", "case_cold_lock_dco_high", "case_cold_lock_spread", "case_driver_order"]
    base = [model.Case("case_ramp", True, "ok", {}), model.Case("case_refloss", True, "ok", {})]
    base += [model.Case(name, True, "ok", {"cold_lock_us": 2.0}) for name in first]
    assert model.case_rows(Runner(), base)["cold_lock_us"] == 2.0
    later = [model.Case("case_second_target", True, "ok", {"cold_lock_us": 2.7}),
             model.Case("case_reinit", True, "ok", {"cold_lock_us": 2.4})]
    assert model.case_rows(Runner(), base + later)["cold_lock_us"] == 2.7
    assert model.case_rows(Runner(), later[::-1] + base)["cold_lock_us"] == 2.7
    missing = [model.Case("case_second_target", False, "no lock", {}), later[1]]
    assert model.case_rows(Runner(), base + missing)["cold_lock_us"] is None


def test_stop_poll_moves_the_later_transfers(runner):
    program = model.DriverProgram()
    program.init()
    program.set_target(12)
    program.wait_until(100)
    program.init()
    trace = runner.run("reinit", model.program_script(program.accesses, 1.4))
    assert trace.error_count == 0
    assert len(trace.polls) == 1
    end, reads = trace.polls[0]
    assert reads >= 2 and model.polled(trace, model.STOPPED)
    status_reads = [at for at, address, _ in trace.reads if address == model.STATUS and at <= end]
    assert len(status_reads) == reads + 1                    # cel_set_target's own read first
    # the closing read of CONTROL comes six transfers after the last poll read, which ends the poll
    last = [(at, data) for at, address, data in trace.reads if address == model.CONTROL][-1]
    assert last[0] == pytest.approx(status_reads[-1] + 6 * 20 * NS, abs=0.01 * PS)
    assert end == pytest.approx(status_reads[-1] + 10 * NS, abs=2 * PS)
    assert last[1] == model.GATE_MODE
