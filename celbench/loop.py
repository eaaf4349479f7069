"""Bench loop: the closed loop at one corner, on transistors with the logic co-simulated."""

import json
import re
import resource
import sys

import numpy as np

from . import cosim, dco, measure, spice

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
LOCK_WINDOW = 16
PHASE_STEP = 50e-12
LOCK_LIMIT = 10e-12
SETTLE_CYCLES = 140
TRANSISTOR_CYCLES = 12
REFERENCE_STEP = 20e-12   # reference delayed once in the transistor run
STEP_AFTER = 3            # reference cycles before the step
START_LIMIT = 10e-12
WHOLE_RUN_BUDGET_S = 30 * 60
PCLK_PERIOD = 0.5e-9
PRESET_BURST = 60         # pclk cycles for the preset writes and their two crossings
CLOSE_BURST = 40          # pclk cycles for the trimmed CODE write and the CONTROL write
SETTLE_MAX_STEP = "3p"
TRANSISTOR_MAX_STEP = "3p"
OPEN_SETTLE = 9.5e-9      # open loop on the preset codes, bank settled and one period measured
GAINS = {"KI": 16, "KF": 12, "SHIFT": 161, "LOCK_WINDOW": LOCK_WINDOW, "N": N}
ACQUISITION_KP = 3  # GAIN kp at reset, which acts until lock

# per-cycle waveforms, by the role they play in the figures
PROBES = {
    "ref": "v(xa.ref)", "fb": "v(xa.fb)", "pbb": "v(xa.pbb)",
    "slip_r": "v(xa.slip_r_t)", "slip_f": "v(xa.slip_f_t)",
    "lock": "v(lock_l)", "rstb": "v(xa.rstb)", "dith": "v(dith_l)",
    "supply": "vdd#branch",
}
TRANSISTOR_PROBES = ["v(xa.ck)", "v(clk_out)"]
CODE_PROBES = [f"v(fine{bit}_l)" for bit in range(8)] + [f"v(band{bit}_l)" for bit in range(4)]


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


REF_PULSE = f"20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e}"
PCLK_PULSE = f"20p 20p {PCLK_PERIOD / 2 - 20e-12:.6e} {PCLK_PERIOD:.6e}"


LOGIC_INPUTS = ("ref_d", "fb_d", "pbb_d", "slip_r_t_d", "slip_f_t_d")


def sources():
    """Bench stimulus: supplies, reset, bus clock, go and the reference through 50 ohm.

    pd holds the DCO parked for the operating point, which does not converge with
    the ring running, and releases it at 50 ps. pclk runs in bursts, because a bus
    clock left running costs the simulator steps at every edge: one for the preset
    writes and their crossings, and one that the run places for the CONTROL write
    when it closes the loop late (Vpclk_close, idle until then). go and the
    reference stay low until the run places them.
    """
    return ("VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\n"
            "Vrst rst_n 0 pwl(0 0 2n 0 2.02n {vdd})\n"
            f"Vpclk pclk pclk_close pulse(0 {{vdd}} 0.25n {PCLK_PULSE} {PRESET_BURST})\n"
            f"Vpclk_close pclk_close 0 pulse(0 {{vdd}} 1 {PCLK_PULSE} {CLOSE_BURST})\n"
            "Vgo go 0 pulse(0 {vdd} 1 20p 20p 1 2)\n"
            + "".join(f"Vtrim{bit} trim{bit} 0 0\n" for bit in range(4))
            + f"Vref ref_src 0 pulse(0 {{vdd}} 1 {REF_PULSE})\n"
            "Rref ref_src ref_in 50\n"
            "Cload clk_out 0 50f\n"
            + logic_load())


def logic_load():
    """Input pin and wire of the logic on every net that cel_analog drives into it.

    Unloaded, these buffer outputs switch in far less than a time step at ff, and
    the transient collapses (doc/notes/xspice_timestep_collapse.md). A flip-flop pin
    of the kit is about 0.6 fF.
    """
    return "".join(f"Cin_{net} {net} 0 {{1f*wires + 0.6f}}\n" for net in LOGIC_INPUTS)


def analog_instance(subckt):
    return ("XA VDD 0 VDDB pd ref_in band0_l band1_l band2_l band3_l fine0_l fine1_l fine2_l fine3_l"
            " fine4_l fine5_l fine6_l fine7_l dith_l kp0_l kp1_l n0_l n1_l n2_l n3_l n4_l gate_en_l"
            f" rstb_l ref_d fb_d pbb_d slip_r_t_d slip_f_t_d clk_out {subckt}\n")


def code_arrival(band, fine, reset_band=8, reset_fine=128):
    """A logic output bit whose change shows that the preset codes reached the DCO, and its new level."""
    before = [(f"band{bit}_l", (dco.gray(reset_band) >> bit) & 1) for bit in range(4)]
    before += [(f"fine{bit}_l", (reset_fine >> bit) & 1) for bit in range(8)]
    after = [(dco.gray(band) >> bit) & 1 for bit in range(4)] + [(fine >> bit) & 1 for bit in range(8)]
    for (net, old), new in zip(before, after):
        if old != new:
            return net, bool(new)
    raise ValueError(f"band {band}, fine {fine} equal the reset codes, so their arrival cannot be seen")


def placement(vdd, fb_period, lead, count, data_file, probes, max_step, close_late=False, step=0.0,
              lock_freq=None, slope=None, arrival=None):
    """Control block that closes the loop and places the reference while the run is stopped.

    With close_late the loop first runs open: the run stops when the arrival bit
    (net, new level) shows the preset codes at the logic's output, runs on for OPEN_SETTLE and
    measures the last fb period, when the bank has settled on the preset band. The
    fine code that puts the DCO at lock_freq, at slope Hz a fine LSB, goes to the
    trim inputs (-8 to 7 LSB), and go rises with a burst of pclk: the trimmed CODE
    and then CONTROL cross, so the loop closes about two fb periods after the trim.
    Otherwise go is raised at once.

    The run then stops as the detector leaves reset, just after the fb edge that
    closed the loop. The next fb edge, one period later, is the first that the
    detector sees; the reference edge goes lead ahead of it at the detector,
    allowing for the reference buffer as measured on the fb buffer. With
    close_late the period is the last one measured before the loop closed;
    otherwise the codes arrive with the closing edge and the fitted fb_period stands
    for it. With a step, the run stops again in the low half of the reference after
    STEP_AFTER cycles and delays every later reference edge by the step. The run
    ends count and a half reference periods after the first edge.
    """
    half = vdd / 2
    text = ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    if close_late:
        net, high = arrival
        text += (f"stop when v({net}) {'>' if high else '<'} {half:.4f}\n"
                 f"tran 10p 1u 0 {max_step}\n"
                 "let cel_codes = time[length(time)-1]\n"
                 f"let cel_measure = cel_codes + {OPEN_SETTLE:.6e}\n"
                 "print cel_codes\n"
                 "delete all\n"
                 "stop when time > $&cel_measure\n"
                 "resume\n"
                 f"meas tran cel_open_last when v(xa.fb)={half:.4f} rise=last\n"
                 f"let cel_open_before = cel_open_last - {fb_period / 2:.6e}\n"
                 f"meas tran cel_open_previous when v(xa.fb)={half:.4f} rise=last to=$&cel_open_before\n"
                 "let cel_open_period = cel_open_last - cel_open_previous\n"
                 f"let cel_delta = floor(0.5 - ({N}/cel_open_period - {lock_freq:.9e})/{slope:.6e})\n"
                 "if cel_delta gt 7\n  let cel_delta = 7\nend\n"
                 "if cel_delta lt -8\n  let cel_delta = -8\nend\n"
                 "print cel_open_period\nprint cel_delta\n"
                 "let cel_code = cel_delta\n"
                 "if cel_code lt 0\n  let cel_code = cel_code + 16\nend\n")
        for bit in (3, 2, 1, 0):
            text += (f"let cel_bit = floor(cel_code / {2 ** bit})\n"
                     f"let cel_code = cel_code - {2 ** bit} * cel_bit\n"
                     f"let cel_level = cel_bit * {vdd}\n"
                     f"alter @vtrim{bit}[dc] = $&cel_level\n")
        text += ("let cel_go = time[length(time)-1] + 20p\n"
                 "let cel_burst = cel_go + 0.25n\n"
                 "delete all\n"
                 f"alter @vgo[pulse] = [ 0 {vdd} $&cel_go 20p 20p 1 2 ]\n"
                 f"alter @vpclk_close[pulse] = [ 0 {vdd} $&cel_burst {PCLK_PULSE} {CLOSE_BURST} ]\n"
                 f"stop when v(xa.rstb) > {half:.4f}\n"
                 "resume\n")
    else:
        text += (f"alter @vgo[pulse] = [ 0 {vdd} 0 20p 20p 1 2 ]\n"
                 f"stop when v(xa.rstb) > {half:.4f}\n"
                 f"tran 10p 1u 0 {max_step}\n")
    text += (f"meas tran cel_closing when v(xa.fb)={half:.4f} rise=last\n"
             f"let cel_before = cel_closing - {fb_period / 2:.6e}\n"
             f"meas tran cel_previous when v(xa.fb)={half:.4f} rise=last to=$&cel_before\n"
             f"meas tran cel_buffer trig v(xa.fb) val={half:.4f} rise=last"
             f" targ v(fb_d) val={half:.4f} rise=last\n"
             + ("let cel_period = cel_closing - cel_previous\n" if close_late
                else f"let cel_period = {fb_period:.6e}\n")
             + f"let cel_first_ref = cel_closing + cel_period - {lead:.6e}\n"
             "let cel_start = cel_first_ref - cel_buffer - 10p\n"
             f"let cel_end = cel_first_ref + {(count + 0.5) * T_REF:.6e}\n"
             "print cel_first_ref\nprint cel_buffer\nprint cel_period\n"
             "delete all\n"
             f"alter @vref[pulse] = [ 0 {vdd} $&cel_start {REF_PULSE} ]\n")
    if step:
        text += (f"let cel_step_time = cel_first_ref + {(STEP_AFTER - 0.25) * T_REF:.6e}\n"
                 f"let cel_stepped = cel_start + {step:.6e}\n"
                 "stop when time > $&cel_step_time\n"
                 "resume\n"
                 "delete all\n"
                 f"alter @vref[pulse] = [ 0 {vdd} $&cel_stepped {REF_PULSE} ]\n")
    return text + ("stop when time > $&cel_end\n"
                   "resume\n"
                   f"wrdata {data_file} {' '.join(probes)}\n"
                   "let cel_final_time = time[length(time)-1]\n"
                   "print cel_final_time\n"
                   ".endc\n")


def loop_deck(context, form, library, fb_period, lead, count, data_file, extra_probes=(),
              max_step="5p", close_late=False, step=0.0, lock_freq=None, slope=None, arrival=None):
    if form == "behavioural":
        cells = (context.folder / "behavioural.sp").read_text()
        subckt = "cel_analog_behav"
    else:
        cells = f".include {spice.ROOT / 'circuits' / 'cel_analog.sp'}\n"
        subckt = "cel_analog"
    probes = list(PROBES.values()) + CODE_PROBES + list(extra_probes)
    return (f"closed loop, {form} oscillator and dividers\n"
            + context.includes() + cells
            + sources()
            + analog_instance(subckt)
            + cosim.logic_lines(library)
            + placement(context.vdd, fb_period, lead, count, data_file, probes, max_step, close_late,
                        step, lock_freq, slope, arrival)
            + ".end\n")


FIRST_REF = re.compile(r"^cel_first_ref\s*=\s*([-+0-9.eE]+)", re.M)
TRIM = re.compile(r"^cel_delta\s*=\s*([-+0-9.eE]+)", re.M)


def closed_run(context, form, library, folder, fb_period, lead, count, max_step, close_late=False,
               step=0.0, lock_freq=None, slope=None, arrival=None):
    """One closed-loop run from reset, with count reference cycles after the loop closes."""
    probes = TRANSISTOR_PROBES if form == "transistor" else []
    deck = loop_deck(context, form, library, fb_period, lead, count, "run.txt", probes, max_step,
                     close_late, step, lock_freq, slope, arrival)
    text = spice.run(deck, folder, "run", 0.0)
    found = FIRST_REF.search(text)
    if not found:
        raise spice.SimulationError(f"{folder.name}: the loop did not close")
    first_ref = float(found.group(1))
    stop = first_ref + (count + 0.5) * T_REF
    data = read_run(folder, "run.txt", probes)
    # $& prints cel_end to six digits, so the run may stop up to a picosecond short
    if data["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"{folder.name}: stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    trim = TRIM.search(text)
    data["trim"] = int(round(float(trim.group(1)))) if trim else 0
    return data, first_ref, stop


def read_run(folder, data_file, extra=()):
    names = list(PROBES.values()) + CODE_PROBES + list(extra)
    return measure.read_wrdata(folder / data_file, names)


def rising(data, probe, vdd):
    return measure.crossings(data["time"], data[PROBES.get(probe, probe)], vdd / 2, "rise")


def cycles(data, vdd, first_ref, count, shift, slope_hz, ck_probe=None):
    """Per-reference-cycle figures of one run."""
    ref = rising(data, "ref", vdd)
    ref = ref[ref > first_ref - T_REF / 4][:count]
    if ref.size < count:
        raise spice.SimulationError(f"{ref.size} reference edges of {count}")
    fb = rising(data, "fb", vdd)
    error = measure.pair_phase_error(ref, fb)

    # decisions and flags settle within a quarter period of the later edge
    fb_paired = ref + error
    sample = np.maximum(ref, fb_paired) + T_REF / 4
    time = data["time"]
    level = vdd / 2
    lock = measure.sample_logic(time, data[PROBES["lock"]], sample, level)
    slip_r = measure.sample_logic(time, data[PROBES["slip_r"]], sample, level)
    slip_f = measure.sample_logic(time, data[PROBES["slip_f"]], sample, level)
    slipped = np.zeros(count, dtype=bool)
    slipped[1:] = (np.diff(slip_r.astype(int)) != 0) | (np.diff(slip_f.astype(int)) != 0)
    decision = measure.sample_logic(time, data[PROBES["pbb"]], sample, level)
    fine = sum((measure.sample_logic(time, data[f"v(fine{bit}_l)"], sample, level).astype(int) << bit)
               for bit in range(8))
    gray = sum((measure.sample_logic(time, data[f"v(band{bit}_l)"], sample, level).astype(int) << bit)
               for bit in range(4))
    band = np.array([gray_to_binary(value) for value in gray])
    dith = measure.sample_logic(time, data[PROBES["dith"]], sample, level).astype(int)
    result = {"ref": ref, "error": error, "lock": lock, "slipped": slipped, "decision": decision,
              "fine": fine, "band": band, "dith": dith, "code": band * shift + fine}
    if ck_probe:
        ck = measure.crossings(time, data[ck_probe], level, "rise")
        result["ck"] = ck
        result["fb"] = fb
        # the control word and pbb both change just after an fb edge
        bounds = np.append(fb_paired, fb_paired[-1] + T_REF) + 0.3e-9
        result["freq"] = measure.cycle_frequency(ck, bounds)
        result["commanded"] = slope_hz * (fine + dith)
    return result


def gray_to_binary(value):
    binary = 0
    while value:
        binary ^= value
        value >>= 1
    return binary


def save_cycles(folder, result):
    """Per-cycle record of a run, for the lock plot and the notes."""
    columns = ["ref", "error", "lock", "slipped", "decision", "band", "fine", "dith"]
    np.savetxt(folder / "cycles.csv", np.column_stack([result[name] for name in columns]),
               delimiter=",", header=",".join(columns), comments="", fmt="%.6e")


def settling_figures(result, band):
    if np.any(result["band"] != band):
        raise spice.SimulationError("the band moved during the settling run")
    return measure.lock_cycles(result["error"], result["lock"], result["slipped"], LOCK_LIMIT)


def save_step_response(folder, run, band, fine, kp):
    """Phase error per reference cycle around the step, with the codes it started from."""
    record = {"band": band, "fine": fine, "n": N, "kp": kp, "ki": GAINS["KI"], "kf": GAINS["KF"],
              "shift": GAINS["SHIFT"], "step_ps": REFERENCE_STEP * 1e12, "step_cycle": STEP_AFTER,
              "phase_error_ps": [round(float(error) * 1e12, 3) for error in run["error"]],
              "decision": [int(value) for value in run["decision"]]}
    path = folder / "step_response.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def step_response(folder):
    """The transistor run's step record: codes, N, the step and the phase error per cycle."""
    record = json.loads((folder / "step_response.json").read_text())
    missing = {"band", "fine", "n", "kp", "step_ps", "step_cycle", "phase_error_ps"} - set(record)
    if missing:
        raise ValueError(f"step record lacks {', '.join(sorted(missing))}")
    if len(record["phase_error_ps"]) <= record["step_cycle"]:
        raise ValueError("step record ends before the step")
    return record


def main():
    context = spice.Context.from_signoff()
    started = cpu_seconds()
    target = N * F_REF
    vdd = context.vdd

    # DCO FIT AT THE OPERATING BAND
    band, middle = dco.search_band(context, target)
    fit, points = dco.fit_band(context, band, middle[band])
    # kp units come on only while pbb is high, so in lock the code sits half a step below the target
    kp = ACQUISITION_KP
    fine = int(round(fit.code_for(target) - kp * fit.kp_weight / 2))
    if not 16 <= fine <= 239:
        raise spice.SimulationError(f"target lies at fine {fine} of band {band}, outside 16..239")
    fit = dco.refine(context, fit, fine)
    slope = fit.lsb_hz(fine)
    kp_hz = kp * fit.kp_weight * slope
    # pbb is high about half the time in lock, so the code sits half a proportional step low
    lock_freq = target - kp_hz / 2
    print(f"operating point: band {band}, fine {fine}, {slope / target * 100:.4f} % of f a fine LSB,"
          f" kp unit {fit.kp_weight:.3f} fine LSB")
    print(f"proportional gain: {kp} kp units, {kp * fit.kp_weight:.2f} fine LSB")
    library = cosim.build(context.folder, dict(GAINS, BAND=band, FINE=fine, KP=kp))
    (context.folder / "behavioural.sp").write_text(cosim.behavioural_analog(fit, N))
    fb_period = N / float(np.interp(fine, fit.codes, fit.freqs))
    cpu_fit = cpu_seconds() - started

    # SETTLING RUN, BEHAVIOURAL OSCILLATOR AND DIVIDERS
    folder = context.folder / "settle"
    cpu_before = cpu_seconds()
    data, first_ref, _ = closed_run(context, "behavioural", library, folder, fb_period, -PHASE_STEP,
                                    SETTLE_CYCLES, SETTLE_MAX_STEP)
    settle = cycles(data, vdd, first_ref, SETTLE_CYCLES, GAINS["SHIFT"], slope)
    save_cycles(folder, settle)
    settled = settling_figures(settle, band)
    cpu_settle = cpu_seconds() - cpu_before

    # TRANSISTOR RUN, CLOSED ON SETTLED PRESET CODES, WITH A REFERENCE STEP
    folder = context.folder / "transistor"
    cpu_before = cpu_seconds()
    data, first_ref, stop = closed_run(context, "transistor", library, folder, fb_period, 0.0,
                                       TRANSISTOR_CYCLES, TRANSISTOR_MAX_STEP, True,
                                       REFERENCE_STEP, lock_freq, slope, code_arrival(band, fine))
    cpu_transistor = cpu_seconds() - cpu_before
    run = cycles(data, vdd, first_ref, TRANSISTOR_CYCLES, GAINS["SHIFT"], slope, "v(xa.ck)")
    save_cycles(folder, run)
    trimmed = fine + data["trim"]
    save_step_response(folder, run, band, trimmed, kp)
    if run["band"][0] != band or abs(run["fine"][0] - trimmed) > 2:
        raise spice.SimulationError(f"the loop closed on band {run['band'][0]}, fine {run['fine'][0]},"
                                    f" not on the preset band {band}, fine {trimmed}")

    window = (run["ref"][0], run["ref"][-1])
    inside = (run["fb"] > window[0] - T_REF / 2) & (run["fb"] < window[1] + T_REF / 2)
    count = measure.count_errors(run["ck"], run["fb"][inside], N)
    failures = []
    try:
        proportional, changes = measure.proportional_sign_errors(run["decision"], run["freq"],
                                                                 run["commanded"], kp_hz)
    except ValueError as error:
        proportional, changes = None, 0
        failures.append(f"lock_sign not measured: {error}")
    code_steps, code_checked = measure.code_step_errors(run["decision"], run["freq"],
                                                        run["commanded"])
    integral = measure.sign_errors(run["decision"], run["freq"] - run["commanded"], run["code"],
                                   run["slipped"], lag=3)
    power = measure.supply_power_mw(data["time"], data[PROBES["supply"]], vdd, *window)

    # reference spur over the limit cycle that follows the step's correction
    try:
        begin = measure.limit_cycle_start(run["decision"], STEP_AFTER + 1)
        clk_out = rising(data, "v(clk_out)", vdd)
        stretch = (run["ref"][begin], run["ref"][-1])
        spur = measure.ref_spur_dbc(clk_out[(clk_out > stretch[0]) & (clk_out < stretch[1])], F_REF)
    except ValueError as error:
        spur = None
        failures.append(f"reference spur not measured: {error}")
    steps = np.count_nonzero((data["time"] > run["ck"][0]) & (data["time"] < run["ck"][-1]))
    steps_per_period = steps / (run["ck"].size - 1)

    # WHOLE TRANSISTOR LOOP WHERE IT FITS
    # CPU time of the transistor run, scaled to the settling run's length
    whole_estimate = cpu_transistor / stop * (stop + (SETTLE_CYCLES - TRANSISTOR_CYCLES) * T_REF)
    if whole_estimate <= WHOLE_RUN_BUDGET_S:
        folder = context.folder / "whole"
        data, first_ref, _ = closed_run(context, "transistor", library, folder, fb_period,
                                        -PHASE_STEP, SETTLE_CYCLES, TRANSISTOR_MAX_STEP)
        whole = cycles(data, vdd, first_ref, SETTLE_CYCLES, GAINS["SHIFT"], slope, "v(xa.ck)")
        save_cycles(folder, whole)
        settled = settling_figures(whole, band)
        print("run: whole transistor loop (cel_analog with the co-simulated logic, from a"
              f" {PHASE_STEP * 1e12:.0f} ps phase error, {SETTLE_CYCLES} reference cycles)")
    else:
        print(f"run: two-run form. The whole transistor loop would take about {whole_estimate / 60:.0f}"
              " CPU minutes, so lock_cycles comes from the settling run with behavioural oscillator"
              f" and dividers fitted at this corner ({SETTLE_CYCLES} reference cycles from a"
              f" {PHASE_STEP * 1e12:.0f} ps phase error), and count, sign, power and spur from"
              f" {TRANSISTOR_CYCLES} reference cycles of cel_analog on transistors, closed on the"
              f" settled preset codes, with the reference delayed by {REFERENCE_STEP * 1e12:.0f} ps"
              f" after cycle {STEP_AFTER}")
    print("transistor phase error (ps): " + " ".join(f"{error * 1e12:.1f}" for error in run["error"]))
    print("transistor decisions: " + "".join(str(int(value)) for value in run["decision"]))
    print(f"transistor fine trim: {data['trim']:+d} LSB, closed on fine {trimmed}")
    print(f"first_phase_error_ps = {abs(run['error'][0]) * 1e12:.2f}")
    print(f"decision_changes = {changes}")
    if proportional is not None:
        print(f"proportional_sign_errors = {proportional}")
    print(f"code_step_errors = {code_steps} of {code_checked} code steps")
    print(f"integral_sign_errors = {integral}")
    print(f"lock_cycles = {settled}")
    print(f"count_errors = {count}")
    if proportional is not None:
        print(f"sign_errors = {proportional + code_steps + integral}")
    print(f"power_mw = {power:.4f}")
    if spur is not None:
        print(f"spur_stretch_cycles = {TRANSISTOR_CYCLES - begin}")
        print(f"ref_spur_dbc = {spur:.2f}")
    print(f"steps_per_dco_period = {steps_per_period:.1f}")
    print(f"whole_run_estimate_min = {whole_estimate / 60:.1f}")
    print(f"cpu_fit_s = {cpu_fit:.0f}")
    print(f"cpu_settle_s = {cpu_settle:.0f}")
    print(f"cpu_transistor_s = {cpu_transistor:.0f}")
    print(f"cpu_s = {cpu_seconds() - started:.0f}")
    if abs(run["error"][0]) > START_LIMIT:
        print(f"loop bench: the transistor run started {run['error'][0] * 1e12:.1f} ps from lock,"
              f" outside {START_LIMIT * 1e12:.0f} ps", file=sys.stderr)
    # A figure that could not be measured is left out, so its row fails as not measured; the
    # simulations themselves ran, so the other figures stand.
    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
