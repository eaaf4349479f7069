"""Bench loop: the closed loop at one corner, on transistors with the logic co-simulated."""

import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import cosim, dco, fit as block_fit, measure, model, spice

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
LOCK_WINDOW = 16
PHASE_STEP = 50e-12
LOCK_LIMIT = 10e-12
SETTLE_CYCLES = 180   # at ss with doubled wire loads lock_l rose at cycle 128
SETTLE_HOLD = 2 * LOCK_WINDOW  # cycles the settling run goes on after lock_l rises
TRANSISTOR_CYCLES = 10
REFERENCE_STEP = 20e-12   # reference delayed once in the transistor run
STEP_AFTER = 3            # reference cycles before the step
START_LIMIT = 10e-12
WHOLE_RUN_BUDGET_S = 30 * 60
SETTLE_RELEASE = 2e-9     # rst_n rises; the loop closes on the third fb edge after it
SEARCH_PERIODS = 3
SETTLE_MAX_STEP = "3p"
TRANSISTOR_MAX_STEP = "3p"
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
REF_EDGE = 20e-12
REF_SOURCE = f"Vref ref_src 0 pulse(0 {{vdd}} 1 {REF_PULSE})\n"


LOGIC_INPUTS = ("ref_d", "fb_d", "pbb_d", "slip_r_t_d", "slip_f_t_d")


def sources(release):
    """Bench stimulus: supplies, reset, and the reference through 50 ohm.

    pd holds the DCO parked for the operating point, which does not converge with
    the ring running, and releases it at 50 ps. The presets are the logic's reset
    values, so the control word takes them at once and the loop closes on the
    third fb edge after rst_n rises at release, with no bus write: pclk, go and the
    trim stay low. The reference stays low until the run places it.
    """
    return ("VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\n"
            f"Vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})\n"
            "Vpclk pclk 0 0\nVgo go 0 0\n"
            + "".join(f"Vtrim{bit} trim{bit} 0 0\n" for bit in range(4))
            + REF_SOURCE
            + "Rref ref_src ref_in {50*res_scale}\n"
            "Cload clk_out 0 50f\n"
            + logic_load())


def logic_load():
    """Input pin and wire of the logic on every net that cel_analog drives into it.

    Unloaded, these buffer outputs switch in far less than a time step at ff, and
    the transient collapses (doc/notes/xspice_timestep_collapse.md). A flip-flop pin
    of the kit is about 0.6 fF.
    """
    return "".join(f"Cin_{net} {net} 0 {{1f*wires*cap_scale + 0.6f}}\n" for net in LOGIC_INPUTS)


def analog_instance(subckt):
    return ("XA VDD 0 VDDB pd ref_in band0_l band1_l band2_l band3_l fine0_l fine1_l fine2_l fine3_l"
            " fine4_l fine5_l fine6_l fine7_l dith_l kp0_l kp1_l n0_l n1_l n2_l n3_l n4_l gate_en_l"
            f" rstb_l ref_d fb_d pbb_d slip_r_t_d slip_f_t_d clk_out {subckt}\n")


def placement(vdd, fb_period, lead, count, data_file, probes, max_step, measured=False, step=0.0,
              hold=0, locate=False):
    """Control block that places the reference once the loop has closed.

    The run stops as the detector leaves reset, just after the fb edge that closed
    the loop. The next fb edge, one period later, is the first that the detector
    sees; the reference edge goes lead ahead of it at the detector, allowing for the
    reference buffer as measured on the fb buffer. With measured, the period is the
    last open one before the closing edge, and the change from the one before it
    shows whether the ring had settled on the preset codes; otherwise the fitted
    fb_period stands for it. With a step, the run stops again in the low half of
    the reference after STEP_AFTER cycles and delays every later reference edge by
    the step. The run ends count and a half reference periods after the first edge.
    With locate, the run ends at the first stop, once it has printed where the
    reference goes.
    """
    half = vdd / 2
    # The transistor run's locating transient stops a quarter of the way up rstb's edge, where the
    # run used to resume (doc/notes/xspice_timestep_collapse.md).
    stop_level = vdd / 4 if measured else half
    text = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"stop when v(xa.rstb) > {stop_level:.4f}\n"
            f"tran 10p 1u 0 {max_step}\n"
            f"meas tran cel_closing when v(xa.fb)={half:.4f} rise=last\n"
            f"let cel_before = cel_closing - {fb_period / 2:.6e}\n"
            f"meas tran cel_previous when v(xa.fb)={half:.4f} rise=last to=$&cel_before\n"
            f"meas tran cel_buffer trig v(xa.fb) val={half:.4f} rise=last"
            f" targ v(fb_d) val={half:.4f} rise=last\n"
            "print cel_closing\n")
    if measured:
        text += ("let cel_period = cel_closing - cel_previous\n"
                 f"let cel_before = cel_previous - {fb_period / 2:.6e}\n"
                 f"meas tran cel_earlier when v(xa.fb)={half:.4f} rise=last to=$&cel_before\n"
                 "let cel_open_change = cel_period - (cel_previous - cel_earlier)\n"
                 "print cel_open_change\n")
    else:
        text += f"let cel_period = {fb_period:.6e}\n"
    text += (f"let cel_first_ref = cel_closing + cel_period - {lead:.6e}\n"
             "let cel_start = cel_first_ref - cel_buffer - 10p\n"
             f"let cel_end = cel_first_ref + {(count + 0.5) * T_REF:.6e}\n"
             "print cel_first_ref\nprint cel_buffer\nprint cel_period\n")
    if locate:
        return text + ("print cel_start\n"
                       "let cel_final_time = time[length(time)-1]\n"
                       "print cel_final_time\n"
                       ".endc\n")
    text += ("delete all\n"
             f"alter @vref[pulse] = [ 0 {vdd} $&cel_start {REF_PULSE} ]\n")
    if step:
        text += (f"let cel_step_time = cel_first_ref + {(STEP_AFTER - 0.25) * T_REF:.6e}\n"
                 f"let cel_stepped = cel_start + {step:.6e}\n"
                 "stop when time > $&cel_step_time\n"
                 "resume\n"
                 "delete all\n"
                 f"alter @vref[pulse] = [ 0 {vdd} $&cel_stepped {REF_PULSE} ]\n")
    return text + (run_to_end(half, hold)
                   + "rusage all\n"
                   f"wrdata {data_file} {' '.join(probes)}\n"
                   "let cel_final_time = time[length(time)-1]\n"
                   "print cel_final_time\n"
                   ".endc\n")


def run_to_end(half, hold=0):
    """Control lines that resume the run to cel_end and print the reference cycles it holds.

    With hold, the run also stops where lock_l rises and then ends hold reference
    cycles after the next reference edge, if that comes before cel_end.
    """
    text = "stop when time > $&cel_end\n"
    if hold:
        text += (f"stop when v(lock_l) > {half:.4f}\n"
                 "resume\n"
                 "let cel_stopped = time[length(time)-1]\n"
                 f"let cel_hold_end = cel_first_ref + (ceil((cel_stopped - cel_first_ref) / {T_REF:.6e})"
                 f" + {hold} + 0.5) * {T_REF:.6e}\n"
                 "if cel_hold_end lt cel_end\n"
                 "let cel_end = cel_hold_end\n"
                 "end\n"
                 "if cel_stopped lt cel_end\n"
                 "delete all\n"
                 "stop when time > $&cel_end\n"
                 "resume\n"
                 "end\n")
    else:
        text += "resume\n"
    return text + (f"let cel_cycles = (cel_end - cel_first_ref) / {T_REF:.6e} - 0.5\n"
                   "print cel_cycles\n")


# ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. In the transistor run that nearly
# doubled the time points (113 a DCO period against 84, with 1867 rejected in 13 ns at tt), and no
# bridge or logic event needs them, so the loop decks keep trtol at 7 as every other deck has it.
LOOP_OPTIONS = ".options xtrtol=7\n"


def loop_deck(context, form, library, fb_period, lead, count, data_file, extra_probes=(),
              max_step="5p", measured=False, step=0.0, release=SETTLE_RELEASE, nodeset=None, hold=0,
              locate=False, placed=None):
    """A closed-loop deck. With placed, a (reference source, stop time) pair, the reference is
    that source from the start and the run goes to the stop time in one transient."""
    if form == "behavioural":
        cells = (context.folder / "behavioural.sp").read_text()
        subckt = "cel_analog_behav"
    else:
        cells = biased_analog()
        subckt = "cel_analog_biased"
    probes = list(PROBES.values()) + CODE_PROBES + list(extra_probes)
    stimulus = sources(release)
    if placed:
        reference, stop = placed
        if REF_SOURCE not in stimulus:
            raise ValueError("the stimulus has no reference source to replace")
        stimulus = stimulus.replace(REF_SOURCE, reference)
        control = spice.control_block(f"tran 10p {stop:.6e} 0 {max_step}", probes, data_file, "rusage all\n")
    else:
        control = placement(context.vdd, fb_period, lead, count, data_file, probes, max_step, measured, step,
                            hold, locate)
    return (f"closed loop, {form} oscillator and dividers\n"
            + context.includes() + LOOP_OPTIONS + cells
            + (f".include {nodeset}\n" if nodeset else "")
            + stimulus
            + analog_instance(subckt)
            + cosim.logic_lines(library)
            + control
            + ".end\n")


FIRST_REF = re.compile(r"^cel_first_ref\s*=\s*([-+0-9.eE]+)", re.M)
OPEN_CHANGE = re.compile(r"^cel_open_change\s*=\s*([-+0-9.eE]+)", re.M)
CLOSING = re.compile(r"^cel_closing\s*=\s*([-+0-9.eE]+)", re.M)
CLOSING_PERIOD = re.compile(r"^cel_period\s*=\s*([-+0-9.eE]+)", re.M)
RUN_CYCLES = re.compile(r"^cel_cycles\s*=\s*([-+0-9.eE]+)", re.M)


def run_cycles(text, count):
    """Reference cycles that a closed-loop run printed as held, at most count."""
    found = RUN_CYCLES.search(text)
    if not found:
        raise spice.SimulationError("the run printed no cycle count")
    value = float(found.group(1))
    cycles = int(round(value))
    if abs(value - cycles) > 1e-3 or not 1 <= cycles <= count:
        raise spice.SimulationError(f"the run held {found.group(1)} reference cycles, not 1 to {count}")
    return cycles


REF_START = re.compile(r"^cel_start\s*=\s*([-+0-9.eE]+)", re.M)
CLOSING_MATCH = 1e-12      # the placed run must reproduce the located closing edge this closely


def reference_source(start, stop, step=0.0):
    """The reference as a PWL source: edges every T_REF from start, each from the STEP_AFTER-th
    on delayed by step, until stop. Its edges are those of the pulse source that the stop and
    resume placement sets."""
    high = T_REF / 2 - REF_EDGE
    points = [(0.0, 0)]
    edge = 0
    while True:
        at = start + edge * T_REF + (step if edge >= STEP_AFTER else 0.0)
        if at >= stop:
            break
        points += [(at, 0), (at + REF_EDGE, 1), (at + REF_EDGE + high, 1), (at + 2 * REF_EDGE + high, 0)]
        edge += 1
    if edge == 0:
        raise ValueError("the reference has no edge before the stop")
    return "Vref ref_src 0 pwl(" + " ".join(f"{at:.9e} {{{level}*vdd}}" for at, level in points) + ")\n"


def closed_run(context, form, library, folder, fb_period, lead, count, max_step, measured=False,
               step=0.0, release=SETTLE_RELEASE, nodeset=None, hold=0):
    """One closed-loop run from reset, with count reference cycles after the loop closes.

    With hold, the run ends hold cycles after lock if that comes first, and
    data["cycles"] gives the cycles it holds.
    """
    probes = TRANSISTOR_PROBES if form == "transistor" else []
    if measured:
        return placed_run(context, form, library, folder, fb_period, lead, count, max_step, probes,
                          step, release, nodeset)
    deck = loop_deck(context, form, library, fb_period, lead, count, "run.txt", probes, max_step,
                     measured, step, release, nodeset, hold)
    text = spice.run(deck, folder, "run", 0.0)
    found = [pattern.search(text) for pattern in (FIRST_REF, CLOSING)]
    if not all(found):
        raise spice.SimulationError(f"{folder.name}: the loop did not close")
    first_ref = float(found[0].group(1))
    count = run_cycles(text, count)
    stop = first_ref + (count + 0.5) * T_REF
    data = read_run(folder, "run.txt", probes)
    # $& prints cel_end to six digits, so the run may stop up to a picosecond short
    if data["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"{folder.name}: stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    data["closed_at"] = float(found[1].group(1))
    data["cycles"] = count
    return data, first_ref, stop


def located_values(text, folder_name):
    """Where the locating run put the closing edge and the reference, from its log."""
    names = {"first_ref": FIRST_REF, "closing": CLOSING, "start": REF_START, "open_change": OPEN_CHANGE,
             "open_period": CLOSING_PERIOD}
    values = {}
    for name, pattern in names.items():
        found = pattern.search(text)
        if not found:
            raise spice.SimulationError(f"{folder_name}: the locating run printed no cel_{name}")
        values[name] = float(found.group(1))
    return values


def placed_run(context, form, library, folder, fb_period, lead, count, max_step, probes, step, release,
               nodeset):
    """The transistor run in two transients from reset. The first stops as the loop closes and
    measures where the reference goes, and the second runs from reset again with the reference
    already placed, so it never resumes from a stop at the closing, where the time step
    collapsed at ff (doc/notes/xspice_timestep_collapse.md). The second must reproduce the
    closing edge of the first."""
    deck = loop_deck(context, form, library, fb_period, lead, count, "locate.txt", probes, max_step,
                     True, step, release, nodeset, locate=True)
    values = located_values(spice.run(deck, folder, "locate", 0.0), folder.name)
    stop = values["first_ref"] + (count + 0.5) * T_REF
    placed = (reference_source(values["start"], stop, step), stop)
    deck = loop_deck(context, form, library, fb_period, lead, count, "run.txt", probes, max_step,
                     release=release, nodeset=nodeset, placed=placed)
    spice.run(deck, folder, "run", stop)
    data = read_run(folder, "run.txt", probes)
    closing = rising(data, "fb", context.vdd)
    if closing.size == 0 or np.min(np.abs(closing - values["closing"])) > CLOSING_MATCH:
        raise spice.SimulationError(f"{folder.name}: the placed run did not reproduce the closing fb edge"
                                    f" at {values['closing'] * 1e9:.6f} ns")
    data["closed_at"] = values["closing"]
    data["cycles"] = count
    data["open_change"] = values["open_change"]
    data["open_period"] = values["open_period"]
    return data, values["first_ref"], stop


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


# OPERATING POINT IN CEL_ANALOG

# After pd falls the fb-long period creeps up by 0.3 ps in some 5 ns as the bias takes the
# ring's current, then holds (tt, band 11), so the open run times the ring from 6 ns on. Timed
# from 2.5 ns it read 0.19 to 0.57 LSB fast (revision f0ec081).
OPEN_SETTLE = 6e-9
OPEN_PERIODS = 16         # DCO periods timed in the open run, one fb period
# trap's period error moves f by about 1 LSB between 83 and 113 steps a DCO period, so the open run
# takes the transistor run's maximum step, and the loop decks keep trtol at 7 (LOOP_OPTIONS), which
# gives both some 84 steps a period.
OPEN_MAX_STEP = TRANSISTOR_MAX_STEP
# The transistor run releases the logic's reset once the ring has settled as in the open run, so
# the two open fb periods measured before the closing edge lie after OPEN_SETTLE.
TRANSISTOR_RELEASE = OPEN_SETTLE


def biased_analog():
    """cel_analog with its bias running from the operating point, as cel_analog_biased.

    In cel_analog pd powers the bias down as well, which then takes some 10 ns to
    charge the header's gate after pd falls. The open run and the transistor run
    therefore keep the bias on and park only the DCO, as the DCO fit does, so both
    start from the same operating point. Once pd is low the two circuits are the
    same.
    """
    text = (spice.ROOT / "circuits" / "cel_analog.sp").read_text()
    if text.count("\nXbias VDD VSS pd vbp cel_bias\n") != 1:
        raise spice.SimulationError("cel_analog.sp: bias instance not found as expected")
    text = text.replace("\nXbias VDD VSS pd vbp cel_bias\n", "\nXbias VDD VSS VSS vbp cel_bias\n")
    text = text.replace(".subckt cel_analog ", ".subckt cel_analog_biased ")
    return text.replace(".ends cel_analog", ".ends cel_analog_biased") + "\n"


def open_circuit(context, band, fine):
    """cel_analog with the loop open and its control word held at band and fine.

    The word is the one that the transistor run holds before its loop closes: the
    detector in reset (rstb low, so pbb low), dith 0, and kp 0, because the sequencer
    forces kp to 0 while the loop is open. The output divider runs (gate_en high) and
    every net into the logic is loaded. The word starts from 0 and takes its levels
    at 10 to 30 ps, while the DCO is still parked, as d_cosim's outputs do in the loop
    runs: the operating point with the word already set fails at ff.
    """
    levels = {f"band{bit}_l": (dco.gray(band) >> bit) & 1 for bit in range(4)}
    levels.update({f"fine{bit}_l": (fine >> bit) & 1 for bit in range(8)})
    levels.update({"dith_l": 0, "kp0_l": 0, "kp1_l": 0, "gate_en_l": 1, "rstb_l": 0})
    levels.update({f"n{bit}_l": (N >> bit) & 1 for bit in range(5)})
    return (f"cel_analog open at band {band}, fine {fine}\n"
            + context.includes()
            + biased_analog()
            + "VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\nVpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)\n"
            + "".join(f"V{net} {net} 0 pwl(0 0 10p 0 30p {{{level}*vdd}})\n" for net, level in levels.items())
            + "Vref ref_src 0 0\nRref ref_src ref_in {50*res_scale}\nCload clk_out 0 50f\n"
            + logic_load()
            + analog_instance("cel_analog_biased"))


def open_deck(context, band, fine, stop, max_step, data_file, nodeset=None):
    return (open_circuit(context, band, fine)
            + LOOP_OPTIONS
            + (f".include {nodeset}\n" if nodeset else "")
            + spice.control_block(f"tran 10p {stop:.6e} 0 {max_step}", ["v(xa.ck)"], data_file)
            + ".end\n")


# SHARED OPERATING POINT

def nodeset_lines(text):
    """.nodeset lines for the nodes inside cel_analog (instance XA) from wrnodev's .ic lines."""
    return spice.nodeset_lines(text, lambda node: node.startswith("xa."), "node of cel_analog")


def operating_point(context):
    """cel_analog's operating point with the DCO parked and the word at 0, as a .nodeset file.

    Every cel_analog deck of the bench (the open run and the transistor run) starts
    from this same point, so it is solved once here, and from the nodeset each deck
    takes a few Newton iterations instead of 6300 (50 CPU s at tt).
    """
    folder = context.folder / "op"
    # Plain Newton and both gmin steppings fail on this point at ff, and source stepping alone
    # finds the same point (to wrnodev's six digits at tt and ff) in 2 CPU s instead of 31 to 72.
    return spice.nodeset_file(open_circuit(context, 0, 0), folder, "cel_analog.nodeset", nodeset_lines)


def open_frequency(context, band, fine, expected, nodeset):
    """DCO frequency of cel_analog at one code over one fb period, loop open, at the loop runs' step.

    trap's period error depends on the step, so the run takes the transistor run's
    maximum step, trtol and nodeset, and its word is the one that the transistor run
    holds open. The period varies from one DCO cycle to the next with the divider's
    state, so the frequency is timed over exactly N periods. The two halves of that
    stretch are returned as well, to show that the ring had settled.
    """
    stop = OPEN_SETTLE + round((OPEN_PERIODS + 2) / expected * 1e11) / 1e11
    folder = context.folder / "open"
    spice.run(open_deck(context, band, fine, stop, OPEN_MAX_STEP, "open.txt", nodeset), folder, "open", stop)
    data = measure.read_wrdata(folder / "open.txt", ["v(xa.ck)"])
    edges = measure.crossings(data["time"], data["v(xa.ck)"], context.vdd / 2, "rise")
    edges = edges[edges > OPEN_SETTLE][:OPEN_PERIODS + 1]
    if edges.size < OPEN_PERIODS + 1:
        raise spice.SimulationError(f"open run: {edges.size} ck edges after settling, need {OPEN_PERIODS + 1}")
    half = OPEN_PERIODS // 2
    halves = [half / (edges[half] - edges[0]), half / (edges[-1] - edges[half])]
    steps = np.count_nonzero((data["time"] > edges[0]) & (data["time"] < edges[-1])) / OPEN_PERIODS
    return OPEN_PERIODS / (edges[-1] - edges[0]), halves, steps



# DETECTOR AS CEL_ANALOG DRIVES IT

# fb comes from cel_mmd through its kit buffer and the reference through the same buffer, as in
# cel_analog.
# The reference runs OFFSET_STEP slower than fb, so the skew at the detector falls by that much a
# cycle from OFFSET_FIRST. The first two pairs follow the reset and the placement can miss by up
# to a time step, so the ramp starts 6 ps up to keep a decision point near zero inside it. Sixteen
# cycles end the ramp 2 to 5 ps below zero; the decision turned within 0.3 ps of zero at every
# corner, and the 26 cycles run up to revision 6a363a2 only added pairs further below it.
OFFSET_N = 8
OFFSET_CK = 4e9
OFFSET_FIRST = 6e-12
OFFSET_STEP = 0.5e-12
OFFSET_CYCLES = 16
OFFSET_SETTLE = 3e-9


def offset_deck(context, ref_buffer, data_file):
    period = 1 / OFFSET_CK
    fb_period = OFFSET_N * period
    ref_period = fb_period + OFFSET_STEP
    half = context.vdd / 2
    buffer = block_fit.BUFFER
    text = ("detector decision point, fb from cel_mmd through its buffer\n"
            + context.includes()
            + "VDD VDD 0 {vdd}\nVDDB VDDB 0 {vdd}\n"
            + f"Vck ck_src 0 pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})\n"
            + "Rck ck_src ck_in {50*res_scale}\n"
            + f"Xb_ck 0 VDD ck_in ck {buffer}\n"
            + "".join(f"Vn{bit} n{bit} 0 {{{(OFFSET_N >> bit) & 1}*vdd}}\n" for bit in range(5))
            + "Xmmd VDD 0 ck n0 n1 n2 n3 n4 fb_mmd cel_mmd\n"
            + f"Vref ref_src 0 pulse(0 {{vdd}} 1 20p 20p {ref_period / 2 - 20e-12:.6e} {ref_period:.6e})\n"
            + "Rref ref_src ref_in {50*res_scale}\n"
            + "Vrstb rstb_l 0 pulse(0 {vdd} 1 20p 20p 1 2)\n"
            + f"Xb_ref_in 0 VDDB ref_in ref {block_fit.INPUT_BUFFER}\nXb_fb_mmd 0 VDDB fb_mmd fb {block_fit.INPUT_BUFFER}\n"
            + f"Xb_ref 0 VDDB ref ref_d {buffer}\n"
            + f"Xb_fb 0 VDDB fb fb_d {buffer}\nXb_rstb 0 VDDB rstb_l rstb {buffer}\n"
            + f"Xb_pbb 0 VDDB pbb pbb_d {buffer}\n"
            + f"Xb_slip_r 0 VDDB slip_r_t slip_r_t_d {buffer}\nXb_slip_f 0 VDDB slip_f_t slip_f_t_d {buffer}\n"
            + "Xpfd VDD 0 ref fb rstb pbb slip_r_t slip_f_t cel_pfd\n"
            # cel_dco's kp drivers on pbb, cel_outdiv beside cel_mmd on ck into the clock root
            + "Cpbb_kp pbb 0 6f\nCw_ck ck 0 {1f*wires*cap_scale}\n"
            + "Vpd pd 0 0\nVgate_en gate_en 0 {vdd}\nXoutdiv VDD 0 ck pd gate_en clk_out cel_outdiv\n"
            + "Cload clk_out 0 {50f + 1f*wires*cap_scale}\n"
            + "".join(f"Cw_{net} {net} 0 {{1f*wires*cap_scale}}\n"
                      for net in ("ref_in", "fb_mmd", "fb", "ref", "pbb", "slip_r_t", "slip_f_t", "rstb"))
            + logic_load())
    # The operating point of divider and detector together does not converge at ss, so the run
    # starts from zero node voltages and settles. The first reference edge reaches the detector
    # OFFSET_FIRST ahead of the second fb edge after the stop, and rstb rises half an fb period
    # before it.
    control = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
               f"stop when time > {OFFSET_SETTLE:.6e}\n"
               "tran 10p 1u 0 3p uic\n"
               "delete all\n"
               f"stop when v(fb) < {half:.4f}\n"
               "resume\n"
               "delete all\n"
               f"stop when v(fb) > {half:.4f}\n"
               "resume\n"
               "let cel_fb = time[length(time)-1]\n"
               "print cel_fb\n"
               f"let cel_ref = cel_fb + {2 * fb_period - OFFSET_FIRST - ref_buffer - 10e-12:.6e}\n"
               f"let cel_rstb = cel_fb + {1.5 * fb_period:.6e}\n"
               f"let cel_end = cel_fb + {(OFFSET_CYCLES + 2.5) * fb_period:.6e}\n"
               "delete all\n"
               f"alter @vref[pulse] = [ 0 {context.vdd} $&cel_ref 20p 20p {ref_period / 2 - 20e-12:.6e} {ref_period:.6e} ]\n"
               f"alter @vrstb[pulse] = [ 0 {context.vdd} $&cel_rstb 20p 20p 1 2 ]\n"
               "stop when time > $&cel_end\n"
               "resume\n"
               f"wrdata {data_file} v(ref) v(fb) v(pbb) v(ck)\n"
               "let cel_final_time = time[length(time)-1]\n"
               "print cel_final_time\n"
               ".endc\n")
    return text + control + ".end\n"


def pair_decisions(time, ref, fb, pbb, vdd, fb_period):
    """Skew (fb minus ref) and decision for each reference edge, with the nearest fb edge.

    The decision is pbb 0.4 of an fb period after the later edge: 1 where ref led.
    """
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no reference or no fb edge")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    skew = nearest - ref_edges
    if np.any(np.abs(skew) > fb_period / 4):
        raise ValueError("a reference edge has no fb edge near it")
    later = np.maximum(nearest, ref_edges)
    sample = later + 0.4 * fb_period
    if sample[-1] > time[-1]:
        raise ValueError("the run ends before the last decision")
    return skew, measure.sample_logic(time, pbb, sample, vdd / 2).astype(int)


def divider_delay_in_reset(time, ck, fb, vdd, reset_end):
    """cel_mmd's ck to fb delay over the offset run's stretch with the detector in reset and the
    reference idle, from OFFSET_SETTLE to reset_end, as celbench.fit.measure_mmd has them."""
    before = time < reset_end
    return block_fit.divider_delay(time[before], ck[before], fb[before], vdd, OFFSET_N, OFFSET_SETTLE)


def detector_offset(context, ref_buffer_ps):
    """Skew at which cel_pfd's decision turns, with its inputs driven as in cel_analog (fb from
    cel_mmd through its kit buffer), and cel_mmd's delay before the detector leaves reset, in ps."""
    folder = context.folder / "offset"
    fb_period = OFFSET_N / OFFSET_CK
    text = spice.run(offset_deck(context, ref_buffer_ps * 1e-12, "offset.txt"), folder, "offset", 0.0)
    found = FB_PLACED.search(text)
    if not found:
        raise spice.SimulationError("offset run: no fb edge to place the reference on")
    placed = float(found.group(1))
    data = measure.read_wrdata(folder / "offset.txt", ["v(ref)", "v(fb)", "v(pbb)", "v(ck)"])
    if data["time"][-1] < placed + (OFFSET_CYCLES + 2.5) * fb_period - 1e-12:
        raise spice.SimulationError(f"offset run stopped at {data['time'][-1]:.4e} s")
    skew, decision = pair_decisions(data["time"], data["v(ref)"], data["v(fb)"], data["v(pbb)"],
                                    context.vdd, fb_period)
    delay = divider_delay_in_reset(data["time"], data["v(ck)"], data["v(fb)"], context.vdd,
                                   placed + 1.5 * fb_period)
    # the first two pairs follow the detector's reset
    return block_fit.flip_point(skew[2:], decision[2:]) * 1e12, delay * 1e12


FB_PLACED = re.compile(r"^cel_fb\s*=\s*([-+0-9.eE]+)", re.M)

# MODEL AGAINST TRANSISTORS

def detector_scalars(context):
    """Detector and divider figures for the model, with the decision point and the divider's
    delay from detector_offset."""
    # The model takes its offset from detector_offset, so the buffered sweep's own offset is
    # only printed, and its coarse 2 ps sweep serves.
    scalars = block_fit.measure_pfd(context, fine=False)
    scalars["pfd_offset_buffered_ps"] = scalars["pfd_offset_ps"]
    scalars["pfd_offset_ps"], scalars["mmd_delay_ps"] = detector_offset(context, scalars["ref_buffer_ps"])
    return scalars


def model_params(context, fit, command, measured, folder):
    """The model's parameters from this run's own block simulations at its corner, in folder.

    Only the operating band is measured. The parameter file must hold every band, so
    the others repeat it; the step run never leaves the band, which model_step checks.
    """
    scalars = {"kp_weight": fit.kp_weight, "kp_low_weight": fit.kp_low_weight,
               "outdiv_delay_ps": block_fit.OUTDIV_DELAY_PS_DEFAULT}
    scalars.update({key: value for key, value in measured.items() if key in model.SCALARS})
    table = {band: (np.array(fit.codes, float), np.array(fit.freqs, float)) for band in range(16)}
    params = model.Params(context.corner, table, scalars)
    path = Path(folder) / "params.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    model.write_params(path, params, command)
    lines = path.read_text().splitlines()
    lines.insert(1, f"# band {fit.band} is measured; every other band repeats it and is never entered")
    path.write_text("\n".join(lines) + "\n")
    return path, params


def model_step(params_file, band, fine, kp, cycles, folder, start_error, build_command):
    """The model's phase error per reference cycle after the transistor run's step, in s.

    The model closes on the same codes and gains, its reference is placed so that the
    first phase error is start_error, the transistor run's own, and the reference is
    then delayed by the step after the same number of cycles. build_command is what
    model.build returned.
    """
    runner = model.Runner.built(folder, params_file, build_command)
    script = model.manual_start(runner.params, N, gains={"kp": kp, "ki": GAINS["KI"], "kf": GAINS["KF"]},
                                lock_window=LOCK_WINDOW, band=band, fine=fine)
    script.append(f"{600 + (cycles + 8) * T_REF * 1e9:.3f} end")
    trace = runner.run("step", script, [f"+ref_lead_ps={start_error * 1e12:.4f}",
                                        f"+ref_step_ps={REFERENCE_STEP * 1e12:.4f}",
                                        f"+ref_step_cycle={STEP_AFTER}"])
    if trace.error_count:
        raise spice.SimulationError(f"the model's step run at {folder}: {model.model_errors(trace)}")
    if trace.synchronous is None:
        raise spice.SimulationError("the model's loop never closed, so its reference was not moved")
    closed = trace.state["rstb"] == 1
    if np.any(trace.state["band"][closed] != band):
        raise spice.SimulationError(f"the model left band {band} in the step run")
    ref = trace.ref[trace.ref >= trace.synchronous - 1e-15]
    if ref.size < cycles:
        raise spice.SimulationError(f"the model gave {ref.size} reference edges of {cycles}")
    return model.phase_errors(ref[:cycles], trace.fb)


def save_model_step(folder, record, model_error):
    """The model's trajectory beside the transistor record, in the same form."""
    saved = dict(record, phase_error_ps=[round(float(error) * 1e12, 3) for error in model_error])
    saved.pop("decision", None)
    path = folder / "model_step_response.json"
    path.write_text(json.dumps(saved, indent=1) + "\n")
    return path


def step_disagreement_pct(transistor_ps, model_ps, step_ps, step_cycle):
    """rms difference of two phase error records from the step cycle on, in percent of the step."""
    transistor = np.asarray(transistor_ps, dtype=float)
    modelled = np.asarray(model_ps, dtype=float)
    if transistor.ndim != 1 or transistor.shape != modelled.shape:
        raise ValueError(f"records of {transistor.size} and {modelled.size} cycles")
    if not 0 <= step_cycle < transistor.size:
        raise ValueError(f"step at cycle {step_cycle} of {transistor.size}")
    if not step_ps > 0:
        raise ValueError(f"step of {step_ps} ps")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise ValueError("a phase error is not a number")
    difference = transistor[step_cycle:] - modelled[step_cycle:]
    return float(np.sqrt(np.mean(difference ** 2)) / step_ps * 100)


def moved_fit(fit, offset):
    """The fit with every frequency moved by offset, in Hz."""
    return dco.Fit(fit.band, np.asarray(fit.codes, float), np.asarray(fit.freqs, float) + offset,
                   fit.kp_weight, fit.power_mw, fit.kp_low_weight)


def closing_shift(fit, fine, open_period):
    """Hz from the fit at fine to the frequency of the transistor run's last open fb period."""
    if not open_period > 0:
        raise ValueError(f"open fb period of {open_period} s")
    return N / open_period - float(np.interp(fine, fit.codes, fit.freqs))


def model_agreement(fit, fine, open_period, transistor_folder, model_folder, run_model):
    """model_error_pct of the model on the block fit, then the same with the model's band moved
    onto the transistor run's last open fb period, and that move in Hz.

    Only the first is the row's figure. The second takes the DCO's frequency from the
    run it is compared with, so an error of the fitted table cannot show in it, and it
    is printed for diagnosis only. run_model(fit, folder) runs the model on fit and
    writes its step record into folder.
    """
    judged = compare_steps(transistor_folder, run_model(fit, Path(model_folder)))
    shift = closing_shift(fit, fine, open_period)
    diagnosis = compare_steps(transistor_folder, run_model(moved_fit(fit, shift), Path(model_folder) / "diagnosis"))
    return judged, diagnosis, shift


def compare_steps(transistor_folder, model_folder):
    """model_error_pct from the two step records that the loop bench writes."""
    transistor = step_response(transistor_folder)
    modelled = json.loads((model_folder / "model_step_response.json").read_text())
    for key in ("band", "fine", "n", "kp", "step_ps", "step_cycle"):
        if modelled.get(key) != transistor[key]:
            raise ValueError(f"model and transistor records differ in {key}")
    return step_disagreement_pct(transistor["phase_error_ps"], modelled["phase_error_ps"],
                                 transistor["step_ps"], transistor["step_cycle"])


def check_start(error):
    """Fail unless the transistor run's first phase error lies within START_LIMIT of lock.

    The figures come from a run started in lock, so a start further off fails the
    bench rather than leaving them to stand.
    """
    error = float(error)
    if not np.isfinite(error):
        raise spice.SimulationError("the transistor run's first phase error is not a number")
    if abs(error) > START_LIMIT:
        raise spice.SimulationError(f"the transistor run started {error * 1e12:+.2f} ps from lock,"
                                    f" outside {START_LIMIT * 1e12:.0f} ps")


def fit_operating_band(context, target):
    """The stand-alone DCO fit at the band that holds the target, and the code of lock on it."""
    # bands lie some 14 % apart, so three periods place the target well enough
    band, middle = dco.search_band(context, target, SEARCH_PERIODS)
    fit, _ = dco.fit_band(context, band, middle[band])
    # kp units come on only while pbb is high, so in lock the code sits half a step below the target
    fine = int(round(fit.code_for(target) - ACQUISITION_KP * fit.kp_weight / 2))
    if not 16 <= fine <= 239:
        raise spice.SimulationError(f"target lies at fine {fine} of band {band}, outside 16..239")
    return dco.refine(context, fit, fine), fine


def main():
    context = spice.Context.from_signoff()
    started = cpu_seconds()
    target = N * F_REF
    vdd = context.vdd

    # Every simulation goes through the pool, so CELBENCH_WORKERS caps the runs at a time. The
    # detector's fits and the operating point need nothing from the DCO's fit, so they start with it.
    with spice.pool() as pool:
        detector_job = pool.submit(detector_scalars, context)
        nodeset_job = pool.submit(operating_point, context)

        # DCO FIT AT THE OPERATING BAND
        fit, fine = pool.submit(fit_operating_band, context, target).result()
        band = fit.band
        kp = ACQUISITION_KP
        slope = fit.lsb_hz(fine)
        kp_hz = kp * fit.kp_weight * slope
        # The table holds the kp units off. In lock pbb is high about half the time, so the code
        # sits below the target by half the units' pull with pbb high and with pbb low.
        lock_freq = target - kp * (fit.kp_weight + fit.kp_low_weight) * slope / 2

        # The DCO inside cel_analog, at the loop runs' step count, does not run at the stand-alone
        # fit's frequency (some 4 LSB apart at tt), so the fit is moved onto it at this code. The
        # model, the preset and the settling run all take this moved fit.
        fit_freq = float(np.interp(fine, fit.codes, fit.freqs))
        nodeset = nodeset_job.result()
        open_freq, halves, open_steps = pool.submit(open_frequency, context, band, fine, fit_freq,
                                                    nodeset).result()
        offset = open_freq - fit_freq
        fit = moved_fit(fit, offset)
        fit_fine = fine
        fine = int(round(fit.code_for(lock_freq)))
        if not 16 <= fine <= 239:
            raise spice.SimulationError(f"target lies at fine {fine} of band {band}, outside 16..239")
        print(f"operating point: band {band}, fine {fine}, {slope / target * 100:.4f} % of f a fine LSB,"
              f" kp unit {fit.kp_weight:.3f} fine LSB")
        print(f"proportional gain: {kp} kp units, {kp * fit.kp_weight:.2f} fine LSB")
        print(f"cel_analog open at fine {fit_fine}: {open_freq / 1e9:.6f} GHz, {offset / slope:+.2f} LSB from the"
              f" stand-alone fit; halves {halves[0] / 1e9:.6f} and {halves[1] / 1e9:.6f} GHz;"
              f" {open_steps:.1f} steps a DCO period;"
              f" preset fine {fine}, {(float(np.interp(fine, fit.codes, fit.freqs)) - lock_freq) / slope:+.2f}"
              " LSB from the lock frequency")
        library = cosim.build(context.folder, dict(GAINS, BAND=band, FINE=fine, KP=kp, ENABLE=1))
        (context.folder / "behavioural.sp").write_text(cosim.behavioural_analog(fit, N))
        fb_period = N / float(np.interp(fine, fit.codes, fit.freqs))

        # SETTLING RUN AND TRANSISTOR RUN, SIDE BY SIDE WITH THE DETECTOR FITS
        # The settling run has behavioural oscillator and dividers; the transistor run starts open on
        # the preset codes, closes once the ring has settled and steps the reference.
        transistor_job = pool.submit(closed_run, context, "transistor", library,
                                     context.folder / "transistor", fb_period, 0.0, TRANSISTOR_CYCLES,
                                     TRANSISTOR_MAX_STEP, True, REFERENCE_STEP, TRANSISTOR_RELEASE, nodeset)
        settle_job = pool.submit(closed_run, context, "behavioural", library, context.folder / "settle",
                                 fb_period, -PHASE_STEP, SETTLE_CYCLES, SETTLE_MAX_STEP, hold=SETTLE_HOLD)
        data, first_ref, _ = settle_job.result()
        settle_count = data["cycles"]
        settle = cycles(data, vdd, first_ref, settle_count, GAINS["SHIFT"], slope)
        save_cycles(context.folder / "settle", settle)
        settled = settling_figures(settle, band)
        data, first_ref, stop = transistor_job.result()
        scalars = detector_job.result()
    cpu_settle = spice.run_cpu(context.folder / "settle")
    cpu_transistor = spice.run_cpu(context.folder / "transistor")
    folder = context.folder / "transistor"
    run = cycles(data, vdd, first_ref, TRANSISTOR_CYCLES, GAINS["SHIFT"], slope, "v(xa.ck)")
    save_cycles(folder, run)
    save_step_response(folder, run, band, fine, kp)
    if run["band"][0] != band or abs(run["fine"][0] - fine) > 2:
        raise spice.SimulationError(f"the loop closed on band {run['band'][0]}, fine {run['fine'][0]},"
                                    f" not on the preset band {band}, fine {fine}")

    # MODEL FROM THIS RUN'S BLOCK FITS, SAME CODES AND STEP
    # The model's band is the stand-alone fit moved by the open run, which times cel_analog at the
    # transistor run's step control on the word that the transistor run holds open. A second model
    # run, moved onto the transistor run's own last open fb period, is printed as a diagnosis only.
    cpu_before = cpu_seconds()
    model_folder = context.folder / "model"
    build_command = model.build(model_folder / "build")
    record = json.loads((folder / "step_response.json").read_text())
    trajectories = {}

    def run_model(model_fit, destination):
        origin = ("moved onto the transistor run's last open fb period (diagnosis only)"
                  if destination != model_folder else "moved by the open run of cel_analog")
        command = (f"python3 -m celbench.loop (signoff sim signoff/celtileclock.toml loop --corner {context.corner}):"
                   f" operating band {band} from the DCO fit {origin}, detector fits with fb from cel_mmd,"
                   " divider delay from the detector offset run")
        params_file, params = model_params(context, model_fit, command, scalars, destination)
        trajectories[destination] = (model_step(params_file, band, fine, kp, TRANSISTOR_CYCLES, destination,
                                                run["error"][0], build_command), params_file, params)
        save_model_step(destination, record, trajectories[destination][0])
        return destination

    model_error_pct, diagnosis_pct, shift = model_agreement(fit, fine, data["open_period"], folder,
                                                            model_folder, run_model)
    model_error, params_file, params = trajectories[model_folder]
    diagnosis_error = trajectories[model_folder / "diagnosis"][0]
    cpu_model = cpu_seconds() - cpu_before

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
                                        -PHASE_STEP, SETTLE_CYCLES, TRANSISTOR_MAX_STEP, nodeset=nodeset)
        whole = cycles(data, vdd, first_ref, SETTLE_CYCLES, GAINS["SHIFT"], slope, "v(xa.ck)")
        save_cycles(folder, whole)
        settled = settling_figures(whole, band)
        settle_count = SETTLE_CYCLES
        print("run: whole transistor loop (cel_analog with the co-simulated logic, from a"
              f" {PHASE_STEP * 1e12:.0f} ps phase error, {SETTLE_CYCLES} reference cycles)")
    else:
        print(f"run: two-run form. The whole transistor loop would take about {whole_estimate / 60:.0f}"
              " CPU minutes, so lock_cycles comes from the settling run with behavioural oscillator"
              f" and dividers fitted at this corner ({settle_count} reference cycles from a"
              f" {PHASE_STEP * 1e12:.0f} ps phase error, ending {SETTLE_HOLD} cycles after lock_l rose"
              f" or at {SETTLE_CYCLES}), and count, sign, power and spur from"
              f" {TRANSISTOR_CYCLES} reference cycles of cel_analog on transistors, closed on the"
              f" settled preset codes, with the reference delayed by {REFERENCE_STEP * 1e12:.0f} ps"
              f" after cycle {STEP_AFTER}")
    print("transistor phase error (ps): " + " ".join(f"{error * 1e12:.1f}" for error in run["error"]))
    print("transistor decisions: " + "".join(str(int(value)) for value in run["decision"]))
    print("model phase error (ps): " + " ".join(f"{error * 1e12:.1f}" for error in model_error))
    print(f"model band moved {offset / slope:+.2f} LSB from the stand-alone fit by the open run of cel_analog")
    print(f"diagnosis only: the transistor run's last open fb period lies {shift / slope:+.2f} LSB from the"
          f" model's band ({N / data['open_period'] / 1e9:.6f} GHz at fine {fine}); with its band moved onto"
          f" that period the model differs from the transistors by {diagnosis_pct:.2f} %, phase error (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in diagnosis_error))
    print(f"detector decision point with fb from cel_mmd through its buffer {scalars['pfd_offset_ps']:+.2f} ps,"
          f" with fb from a pulse source through the buffer {scalars['pfd_offset_buffered_ps']:+.2f} ps"
          " (2 ps sweep)")
    print(f"model parameters: kp_weight {params.scalars['kp_weight']:.4f}, kp_low_weight"
          f" {params.scalars['kp_low_weight']:.4f}, pfd_delay_ps"
          f" {params.scalars['pfd_delay_ps']:.2f}, pfd_offset_ps {params.scalars['pfd_offset_ps']:.3f},"
          f" ref_buffer_ps {params.scalars['ref_buffer_ps']:.2f}, mmd_delay_ps {params.scalars['mmd_delay_ps']:.2f}"
          f" ({params_file})")
    print(f"transistor run: loop closed at {data['closed_at'] * 1e9:.2f} ns on the preset codes;"
          f" last open fb period {data['open_period'] * 1e9:.6f} ns, {data['open_change'] * 1e12:+.3f} ps"
          " from the one before")
    print(f"first_phase_error_ps = {abs(run['error'][0]) * 1e12:.2f}")
    print(f"decision_changes = {changes}")
    if proportional is not None:
        print(f"proportional_sign_errors = {proportional}")
    print(f"code_step_errors = {code_steps} of {code_checked} code steps")
    print(f"integral_sign_errors = {integral}")
    print(f"lock_cycles = {settled}")
    print(f"settle_cycles = {settle_count}")
    print(f"count_errors = {count}")
    if proportional is not None:
        print(f"sign_errors = {proportional + code_steps + integral}")
    print(f"power_mw = {power:.4f}")
    if spur is not None:
        print(f"spur_stretch_cycles = {TRANSISTOR_CYCLES - begin}")
        print(f"ref_spur_dbc = {spur:.2f}")
    print(f"steps_per_dco_period = {steps_per_period:.1f}")
    print(f"whole_run_estimate_min = {whole_estimate / 60:.1f}")
    cpu_total = cpu_seconds() - started
    cpu_detector = sum(spice.run_cpu(context.folder / name) for name in ("fit_pfd", "offset"))
    cpu_dco = spice.run_cpu(context.folder / "dco")
    cpu_open = spice.run_cpu(context.folder / "open") + spice.run_cpu(context.folder / "op")
    print(f"cpu_fit_s = {cpu_total - cpu_settle - cpu_transistor - cpu_detector - cpu_model:.0f}")
    print(f"cpu_dco_fit_s = {cpu_dco:.0f}")
    print(f"cpu_open_s = {cpu_open:.0f}")
    print(f"cpu_settle_s = {cpu_settle:.0f}")
    print(f"cpu_transistor_s = {cpu_transistor:.0f}")
    print(f"cpu_detector_s = {cpu_detector:.0f}")
    print(f"cpu_model_s = {cpu_model:.0f}")
    print(f"model_error_pct = {model_error_pct:.2f}")
    print(f"cpu_s = {cpu_total:.0f}")
    print("cpu by run (s): " + ", ".join(f"{Path(key).relative_to(context.folder)} {seconds:.0f}"
                                         for key, seconds in sorted(spice.RUN_CPU.items())))
    # A figure that could not be measured is left out, so its row fails as not measured; the
    # simulations themselves ran, so the other figures stand.
    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)
    check_start(run["error"][0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
