import shutil
from pathlib import Path

import numpy as np
import pytest

from celbench import fit, model, spice

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "model_params_good.txt"
PS = 1e-12


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


@pytest.fixture(scope="module")
def verilator_runner(tmp_path_factory):
    need("verilator")
    return model.Runner(tmp_path_factory.mktemp("verilator"), GOOD, "verilator")


def open_loop_script(band, fine, n):
    # manual without enable: the loop stays open and the CODE preset drives the DCO
    return [model.write(25, model.TARGET, n), model.write(25, model.CODE, band | (fine << 8)),
            model.write(25, model.CONTROL, model.MANUAL), "1500 end"]


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_open_loop_fb_period(tmp_path, simulator, verilator_runner):
    if simulator == "icarus":
        need("iverilog")
        runner = model.Runner(tmp_path, GOOD, "icarus")
    else:
        runner = verilator_runner
    trace = runner.run("open_loop", open_loop_script(5, 100, 12))
    freq = runner.params.freq(5, 100)
    fb = trace.fb[trace.fb > 1e-6]
    np.testing.assert_allclose(np.diff(fb), 12 / freq, rtol=1e-6)
    assert trace.error_count == 0


def test_phase_step_sign_and_recovery(verilator_runner):
    runner = verilator_runner
    kp, ki = model.loop_gains(runner.params)
    band, fine = model.preset(runner.params, 16, kp)
    error = model.phase_step_errors(GOOD, band, fine, kp, ki, 20 * PS, 80, runner=runner)
    # the reference is 20 ps late from cycle 3 on, so fb leads by about that much at once
    assert error[3] - error[2] == pytest.approx(-20 * PS, abs=4 * PS)
    assert np.abs(error[-10:]).max() < 10 * PS


def test_period_assertion_fires(verilator_runner):
    runner = verilator_runner
    band, fine = model.preset(runner.params, 16)
    script = model.manual_start(runner.params, 16) + ["1000 bound 600", "1500 end"]
    trace = runner.run("short_period", script, ["+ref_lead_ps=0"])
    assert trace.out.size > 100
    assert trace.error_count > 0
    assert any("below the bound" in line for line in trace.errors)


def test_garbled_parameters_stop_the_run(verilator_runner, tmp_path):
    runner = verilator_runner
    runner.params_file = CASES / "model_params_not_monotonic.txt"
    try:
        with pytest.raises(spice.SimulationError, match="exited"):
            runner.run("garbled", open_loop_script(5, 100, 12))
    finally:
        runner.params_file = GOOD


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not installed"):
        model.build(tmp_path, "verilator")


def test_white_noise_period_jitter(verilator_runner, tmp_path):
    # open loop with white FM only: an fb period of T holds jitter of variance c T
    c = 4e-16
    noisy = tmp_path / "noisy.txt"
    noisy.write_text(GOOD.read_text() + f"dco_white_c {c}\n")
    runner = verilator_runner
    runner.params_file = noisy
    try:
        trace = runner.run("white", open_loop_script(5, 100, 12)[:-1] + ["8000 end"], ["+seed=7"])
    finally:
        runner.params_file = GOOD
    periods = np.diff(trace.fb[trace.fb > 1e-6])
    expected = np.sqrt(c * periods.mean())
    assert periods.std() == pytest.approx(expected, rel=0.15)
    assert periods.mean() == pytest.approx(12 / runner.params.freq(5, 100), rel=1e-4)


def test_flicker_noise_spectrum(verilator_runner, tmp_path):
    # open loop with flicker FM only: S_y(f) = 2 b / (f0^2 f), checked from 1 to 10 MHz
    b, f0 = 1e8, 2.2e9
    noisy = tmp_path / "flicker.txt"
    noisy.write_text(GOOD.read_text() + f"dco_flicker_b {b}\ndco_noise_f0 {f0}\n")
    runner = verilator_runner
    runner.params_file = noisy
    try:
        trace = runner.run("flicker", open_loop_script(5, 100, 12)[:-1] + ["30000 end"], ["+seed=3"])
    finally:
        runner.params_file = GOOD
    periods = np.diff(trace.fb[trace.fb > 1e-6])
    y = periods.mean() / periods - 1
    window = np.hanning(y.size)
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    freqs = np.fft.rfftfreq(y.size, periods.mean())
    density = 2 * spectrum * periods.mean() / np.sum(window ** 2)
    band = (freqs > 1e6) & (freqs < 10e6)
    ratio = np.mean(density[band] * freqs[band]) / (2 * b / f0 ** 2)
    assert ratio == pytest.approx(1.0, rel=0.35)


def test_bank_settling_delay_and_time_constant(verilator_runner, tmp_path):
    # open loop, band 5 to 6 through CODE: the output edges give back the bank's delay and tau
    from celbench import fit

    settling = tmp_path / "settling.txt"
    settling.write_text(GOOD.read_text() + "band_delay_ps 200\nband_tau_ps 100\n")
    runner = verilator_runner
    runner.params_file = settling
    try:
        script = open_loop_script(5, 100, 12)[:-1] + [model.write(1000, model.CODE, 6 | (100 << 8)),
                                                      "2000 end"]
        trace = runner.run("settling", script)
    finally:
        runner.params_file = GOOD
    change = np.flatnonzero(np.diff(trace.state["band"]) != 0)
    switch = trace.fb[change[-1]]
    assert trace.state["band"][-1] == 6
    out = trace.out[(trace.out > switch - 8e-9) & (trace.out < switch + 8e-9)]
    delay, tau = fit.settling_fit(out - (switch - 8e-9), 8e-9, settle=0.2e-9, tail=4e-9)
    # clk_out samples the DCO every second edge, so delay and tau trade a little; their sum
    # sets the phase the switch leaves and is held tighter
    assert delay + tau == pytest.approx(300 * PS, abs=10 * PS)
    assert delay == pytest.approx(200 * PS, abs=30 * PS)
    assert tau == pytest.approx(100 * PS, abs=30 * PS)


def band_change_fits(runner, params_file, name):
    """Open loop at band 5, fine 100, then band 6 and back to 5 through CODE; the delay and
    time constant fitted to clk_out around each change."""
    runner.params_file = params_file
    try:
        script = open_loop_script(5, 100, 12)[:-1] + [model.write(1000, model.CODE, 6 | (100 << 8)),
                                                      model.write(2000, model.CODE, 5 | (100 << 8)), "3000 end"]
        trace = runner.run(name, script)
    finally:
        runner.params_file = GOOD
    change = np.flatnonzero(np.diff(trace.state["band"]) != 0)
    fits = []
    for index in change[-2:]:
        switch = trace.fb[index]
        out = trace.out[(trace.out > switch - 8e-9) & (trace.out < switch + 8e-9)]
        fits.append(fit.settling_fit(out - (switch - 8e-9), 8e-9, settle=0.2e-9, tail=4e-9))
    assert list(trace.state["band"][change[-2:] + 1]) == [6, 5]
    return fits


def test_bank_settling_down_takes_the_down_figures(verilator_runner):
    # up from 5 delay 200, tau 100; down from 6 delay 50, tau 300; 400 and 400 otherwise
    (up_delay, up_tau), (down_delay, down_tau) = band_change_fits(
        verilator_runner, CASES / "model_params_settle_table.txt", "settle_table")
    assert up_delay + up_tau == pytest.approx(300 * PS, abs=10 * PS)
    assert up_delay == pytest.approx(200 * PS, abs=30 * PS)
    assert down_delay + down_tau == pytest.approx(350 * PS, abs=10 * PS)
    assert down_tau == pytest.approx(300 * PS, abs=30 * PS)


def test_bank_settling_between_bands_and_without_a_direction(verilator_runner, tmp_path):
    # up entries at bands 1 and 9 give band 5 their mean; with no down entry the scalars serve
    params = tmp_path / "between.txt"
    params.write_text(GOOD.read_text() + "band_delay_ps 60\nband_tau_ps 40\n"
                      "band_settle up 1 300 300\nband_settle up 9 100 100\n")
    (up_delay, up_tau), (down_delay, down_tau) = band_change_fits(verilator_runner, params, "settle_between")
    assert up_delay + up_tau == pytest.approx(400 * PS, abs=10 * PS)
    assert up_tau == pytest.approx(200 * PS, abs=30 * PS)
    assert down_delay + down_tau == pytest.approx(100 * PS, abs=10 * PS)


@pytest.mark.parametrize("name", ["model_params_settle_garbled.txt", "model_params_settle_bad_band.txt",
                                  "model_params_settle_twice.txt"])
def test_garbled_settling_table_stops_the_run(verilator_runner, name):
    runner = verilator_runner
    runner.params_file = CASES / name
    try:
        with pytest.raises(spice.SimulationError, match="exited"):
            runner.run(f"garbled_{name[:-4]}", open_loop_script(5, 100, 12))
    finally:
        runner.params_file = GOOD


def test_roll_peaks_known_answer():
    # an up change at fb edge 2 and a down change at fb edge 7; the phase error is 5 ps at the next
    # reference edge after the first and 40 ps after the second, each inside its own 3-period window
    period = model.T_REF
    ref = np.arange(12) * period
    error = np.zeros(12)
    error[3], error[8] = 5e-12, -40e-12
    fb = ref + error
    trace = model.Trace(ref, fb, {"band": np.array([8, 8, 9, 9, 9, 9, 9, 8, 8, 8, 8, 8])}, np.array([]))
    peaks = model.roll_peaks(trace, window=3 * period)
    assert [direction for direction, _ in peaks] == ["up", "down"]
    assert peaks[0][1] == pytest.approx(5e-12, abs=1e-15)
    assert peaks[1][1] == pytest.approx(40e-12, abs=1e-15)


def test_kp_units_with_pbb_low(verilator_runner, tmp_path):
    runner = verilator_runner
    params_file = tmp_path / "params_kp_low.txt"
    params_file.write_text(GOOD.read_text() + "kp_low_weight 0.5\n")
    low = model.Runner.built(tmp_path, params_file, runner.command)
    band, fine = model.preset(runner.params, 16, 3)
    script = model.manual_start(runner.params, 16, gains={"kp": 3, "ki": 16, "kf": 12}, band=band, fine=fine)
    script.append(f"{600 + 12 * 4:.3f} end")
    periods = []
    for each in (runner, low):
        # fb leads by 300 ps, so every decision in the run is fb led and pbb stays low
        trace = each.run("kp_low", script, ["+ref_lead_ps=-300"])
        closed = trace.fb[trace.fb > trace.synchronous]
        assert np.all(trace.state["pbb"][trace.fb > trace.synchronous][:8] == 0)
        periods.append(np.diff(closed[:8]))
    expected = runner.params.freq(band, fine) / runner.params.freq(band, fine + 1.5)
    np.testing.assert_allclose(periods[1] / periods[0], expected, rtol=0.1 * (1 - expected))


# SYNCHRONOUS START

BUFFER_PS = 18.0
PULSE_NS = (160.0, 360.0)   # after the preset reaches the DCO at about 140 ns


def start_run(runner, name, shift_lsb, lead_ps, advance_ps=0.0):
    """A manual start with the band moved by shift_lsb and the reference moved lead_ps ahead of fb at the close;
    a pulse of DCO speed with the loop open brings every later fb edge advance_ps earlier. Returns the trace,
    the index of the first fb edge after the close and the time from the closing fb edge to the next edge of the
    free-running reference at cel_pfd, in ps."""
    params = runner.params
    band, fine = model.preset(params, 16)
    begin, end = PULSE_NS
    script = model.manual_start(params, 16, band=band, fine=fine) + [
        f"{begin} scale {1 + advance_ps * 1e-3 / (end - begin):.9f} 0", f"{end} scale 1 0", "640 end"]
    scale = params.freq(band, fine + shift_lsb) / params.freq(band, fine)
    trace = runner.run(name, script, [f"+ref_lead_ps={lead_ps}", f"+dco_scale={scale:.9f}"])
    first = np.flatnonzero(trace.state["rstb"] == 1)[0]
    closing = trace.fb[first - 1]
    free_running = trace.ref[trace.ref < closing]
    return trace, first, (free_running[-1] + model.T_REF - closing) / PS


def test_start_phase_sweep_makes_no_slip(verilator_runner, tmp_path):
    # An edge of the free-running reference that leaves ref_in just before the closing fb edge reaches cel_pfd
    # after rstb rises. Each band shift is timed once, then the closing edge is placed at every 250 ps of the
    # period and every 3 ps from 6 ps before the buffer's delay to 6 ps beyond it.
    params_file = tmp_path / "buffered.txt"
    params_file.write_text(GOOD.read_text() + f"ref_buffer_ps {BUFFER_PS}\npfd_clear_ps 60\n")
    runner = model.Runner.built(tmp_path, params_file, verilator_runner.command)
    phases = list(np.arange(0.0, 4000.0, 250.0)) + list(np.arange(-6.0, BUFFER_PS + 6.1, 3.0))
    misses = []
    in_buffer = 0
    for shift in (-0.5, -0.25, 0.0, 0.25, 0.5):
        _, _, free = start_run(runner, "timing", shift, 2.0)
        for index, phase in enumerate(phases):
            lead = 2.0 if index % 2 else -2.0
            trace, first, start = start_run(runner, "start", shift, lead, (phase - free) % 4000.0)
            assert abs((start - phase + 2000.0) % 4000.0 - 2000.0) < 4.0
            in_buffer += 0.0 < start <= BUFFER_PS
            slips = np.count_nonzero(np.diff(trace.state["slip_r"][first - 1:])) + \
                np.count_nonzero(np.diff(trace.state["slip_f"][first - 1:]))
            # the first pair's decision is read at the second fb edge after the close
            decision = trace.state["pbb"][first + 1]
            if slips or trace.error_count or decision != (lead > 0):
                misses.append(f"shift {shift:+.2f} LSB, lead {lead:+.0f} ps, start {start:.1f} ps: {slips} slips,"
                              f" first decision {decision}, {trace.error_count} errors")
    assert in_buffer >= 20
    assert not misses, "; ".join(misses)
