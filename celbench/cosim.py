"""The co-simulated loop logic and the behavioural analog blocks of the settling run."""

import subprocess
from pathlib import Path

from . import spice

RTL = spice.ROOT / "rtl"
WRAPPER = spice.ROOT / "benches" / "cosim" / "cel_loop_cosim.sv"
INPUTS = (["trim3", "trim2", "trim1", "trim0"]
          + ["go", "rst_n", "pclk", "ref_d", "fb_d", "pbb_d", "slip_r_t_d", "slip_f_t_d"])
OUTPUTS = ([f"band{bit}_l" for bit in (3, 2, 1, 0)] + [f"fine{bit}_l" for bit in range(7, -1, -1)]
           + ["dith_l", "kp1_l", "kp0_l"] + [f"n{bit}_l" for bit in (4, 3, 2, 1, 0)]
           + ["gate_en_l", "rstb_l", "lock_l", "ref_lost_l"])


def build(folder, parameters):
    """Verilate the wrapper and logic into a d_cosim library in the run folder."""
    folder = Path(folder) / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    # The presets are the logic's reset values. Verilator starts every flop at 0 with no edge, so
    # the fb domain would reset only on the first fb edge and the DCO would run on a zero word
    # until then; with initial edges the resets act at the first evaluation instead.
    arguments = ["--", "--build-jobs", "1", "--x-initial-edge", "--top-module", "cel_loop_cosim"]
    arguments += [f"-G{name}={value}" for name, value in sorted(parameters.items())]
    arguments += [f"-I{RTL}", str(RTL / "cel_common_pkg.sv"), str(WRAPPER)]
    log = folder / "build.log"
    with open(log, "w") as handle, spice.core():
        subprocess.run(["ngspice", "vlnggen"] + arguments, cwd=folder,
                       stdout=handle, stderr=subprocess.STDOUT)

    # vlnggen exits 0 on a failed build and names an all-.sv library ".so"
    built = folder / ".so"
    if not built.is_file():
        raise spice.SimulationError(f"logic build failed, see {log}")
    library = folder / "cel_loop_cosim.so"
    built.replace(library)
    return library


def logic_lines(library):
    """Bridges and the logic instance; every bridge and the logic carry their delay."""
    digital_in = [f"{name}_dig" for name in INPUTS]
    digital_out = [f"{name}_dig" for name in OUTPUTS]
    return (f"Ain [{' '.join(INPUTS)}] [{' '.join(digital_in)}] to_logic\n"
            ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p\n"
            f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic\n"
            f".model logic d_cosim simulation=\"{library}\" delay=20p\n"
            f"Aout [{' '.join(digital_out)}] [{' '.join(OUTPUTS)}] from_logic\n"
            ".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p\n")


# the blocks that the settling run replaces, and the buffers and wires that only they load
BLOCK_LINES = ("Xbias ", "Xdco ", "+ dith kp0 kp1 pbb ck cel_dco", "Xmmd ", "Xoutdiv ", "Cw_vbp ",
               "Cw_ck ", "Xb_band", "Xb_fine", "Xb_dith", "Xb_kp", "Xb_n", "Xb_gate", "Cw_band",
               "Cw_fine", "Cw_dith", "Cw_kp", "Cw_n", "Cw_gate")


PBB_LOAD = "6f"  # gates of cel_dco's kp drivers


def behavioural_analog(fit, n):
    """cel_analog with the oscillator and dividers behavioural, fitted at this corner.

    The detector and its buffers and wires are those of cel_analog itself, fb's
    input buffer included; the control word is read straight from the logic's
    outputs. The DCO is a phase integrator, in fb cycles, driven by the fitted
    frequency over n, with the kp units' pull of the fit for pbb high and low; the
    divider's output is high while the phase lies within one DCO period of a whole
    cycle, two DCO periods in all, as cel_mmd holds it, and reaches fb_mmd through
    50 ohm as a clock source does. The simulator so meets no DCO edge. pbb carries
    cel_dco's kp drivers. The output divider is not part of the settling run, and
    the band inputs are left to the bench, which checks that the band stays at the
    fitted one.
    """
    text = (spice.ROOT / "circuits" / "cel_analog.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(BLOCK_LINES)]
    text = "\n".join(lines).replace(".subckt cel_analog ", ".subckt cel_analog_behav ")
    text = text.replace(".ends cel_analog", ".ends cel_analog_behav")
    # 1 pF keeps the integrator's current near a signal's, so the tolerances still mean something
    table = ", ".join(f"{code:g}, {freq / n * 1e-12:.9e}" for code, freq in zip(fit.codes, fit.freqs))
    fine = " + ".join(f"{2 ** bit}*v(fine{bit}_l)" for bit in range(8))
    units = "(v(kp0_l) + 2*v(kp1_l))"
    blocks = (
        "* BEHAVIOURAL OSCILLATOR AND DIVIDERS\n"
        f"Bcode code VSS V = ({fine} + v(dith_l) + {fit.kp_weight:.4f}*{units}*v(pbb)/vdd"
        f" + {fit.kp_low_weight:.4f}*{units}*(1 - v(pbb)/vdd))/vdd\n"
        f"Bphase VSS phase I = time > 0 ? pwl(v(code), {table}) : 0\n"
        "Cphase phase VSS 1p\n"
        "Rphase phase VSS 1e15\n"
        f"Bfb fb_source VSS V = vdd/2*(1 + tanh(500*(cos(2*pi*v(phase)) - cos(2*pi/{n}))))\n"
        "Rfb fb_source fb_mmd {50*res_scale}\n"
        f"Cpbb_kp pbb VSS {PBB_LOAD}\n"
        "Rclk_out clk_out VSS 1k\n")
    return text.replace("* LOGIC TO ANALOG", blocks + "\n* LOGIC TO ANALOG") + "\n"
