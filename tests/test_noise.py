import functools
import math
from pathlib import Path

import numpy as np
import pytest

from celbench import netlist, noise

CASES = Path(__file__).parent / "cases"
# pytest.approx also passes anything within 1e-12, which is most figures here
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)
PS = 1e-12
FC = 1e-15
PERIOD = 250 * PS


# IMPULSE SENSITIVITY

def sensitivity(phase):
    """A made-up ISF in s/C: mostly positive near mid-cycle, with a mean of 5 s/C."""
    return 5 + 60 * np.sin(2 * math.pi * (phase - 0.25)) ** 3


def synthetic_ring(kicks, shifts, classes=10, periods=60, first=0.1e-9, transient=20 * PS):
    """Edges of a quiet ring and of a kicked one that moves by shifts[k] after kick k.

    Edges within 0.3 periods of a kick carry an extra, passing error, as a real kick does.
    """
    quiet, kicked = [], []
    for edge_class in range(classes):
        edges = first + PERIOD * (np.arange(periods) + edge_class / classes)
        moved = edges.copy()
        for kick, shift in zip(kicks, shifts):
            later = edges > kick
            moved[later] += shift
            passing = later & (edges < kick + 0.3 * PERIOD)
            moved[passing] += transient
        quiet.append(edges)
        kicked.append(moved)
    return quiet, kicked


def test_lasting_shifts_recover_a_known_isf():
    kicks = noise.kick_times(1.0e-9, PERIOD, count=20, spacing=1.5)
    rises = 0.1e-9 + PERIOD * np.arange(80)
    phases = noise.kick_phases(kicks, noise.KICK_WIDTH, rises, PERIOD)
    shifts = sensitivity(phases) * 10 * FC
    quiet, kicked = synthetic_ring(kicks, shifts)

    measured, scatter = noise.lasting_shifts(quiet, kicked, kicks, PERIOD)
    np.testing.assert_allclose(measured, shifts, rtol=0, atol=1e-18)
    assert scatter == approx(0, abs=1e-18)

    # kick k sits 1.5 k + k/20 cycles on, plus half its width
    index = np.arange(20)
    expected = (1.5 * index + index / 20 + 0.9e-9 / PERIOD + noise.KICK_WIDTH / 2 / PERIOD) % 1
    np.testing.assert_allclose(phases, expected, atol=1e-9)


def test_kick_pulses_carry_their_charge():
    kicks = [1e-9, 2e-9]
    values = [float(word) for word in noise.kick_pwl(kicks, 10 * FC, 10 * PS).split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == approx(2 * 10 * FC)
    assert np.trapezoid(current[time < 1.5e-9], time[time < 1.5e-9]) == approx(10 * FC)
    assert current.max() == approx(2 * 10 * FC / (10 * PS))


def test_lasting_shift_sign_is_positive_when_edges_come_later():
    kicks = noise.kick_times(1.0e-9, PERIOD, count=4, spacing=2)
    quiet, kicked = synthetic_ring(kicks, [1 * PS, -2 * PS, 0.5 * PS, -0.25 * PS])
    measured, _ = noise.lasting_shifts(quiet, kicked, kicks, PERIOD)
    np.testing.assert_allclose(measured, [1 * PS, -2 * PS, 0.5 * PS, -0.25 * PS], atol=1e-18)


def test_periodic_interpolation_wraps():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([9.0, 1.0, 5.0])
    assert noise.periodic(phases, values, 0.0) == approx(5.0)
    assert noise.periodic(phases, values, 1.3) == approx(3.0)


def test_node_weights_follow_the_stage_delays():
    phases = np.arange(20) / 20
    isf = {"phases": phases, "shift_per_charge": np.sin(2 * math.pi * phases),
           "offsets": np.array([0.8, 0.4, 0.0, 0.6, 0.2])}
    weights = noise.node_weights(isf, np.array([0.25]))
    expected = np.sin(2 * math.pi * (0.25 - isf["offsets"]))
    np.testing.assert_allclose(weights[0], expected, atol=0.02)


def test_lasting_shifts_reject_a_lost_edge():
    kicks = noise.kick_times(1.0e-9, PERIOD, count=4, spacing=2)
    quiet, kicked = synthetic_ring(kicks, [PS] * 4)
    kicked[3] = kicked[3][:-5]
    with pytest.raises(ValueError, match="lost or gained"):
        noise.lasting_shifts(quiet, kicked, kicks, PERIOD)


def test_lasting_shifts_reject_kicks_too_close():
    kicks = noise.kick_times(1.0e-9, PERIOD, count=4, spacing=0.5)
    quiet, kicked = synthetic_ring(kicks, [PS] * 4)
    with pytest.raises(ValueError, match="settled edges"):
        noise.lasting_shifts(quiet, kicked, kicks, PERIOD)


def test_lasting_shifts_reject_a_slipped_edge():
    kicks = noise.kick_times(1.0e-9, PERIOD, count=4, spacing=2)
    quiet, kicked = synthetic_ring(kicks, [PS, 100 * PS, PS, PS])
    with pytest.raises(ValueError, match="quarter period"):
        noise.lasting_shifts(quiet, kicked, kicks, PERIOD)


# WHITE AND FLICKER FIT

FREQUENCY = np.logspace(4, 9, 11)


@pytest.mark.parametrize("white, flicker", [(4e-24, 2e-18), (2e-18 / 1e6, 4e-24 * 1e6),
                                            (3e-24, 0.0), (0.0, 5e-17)])
def test_fit_recovers_white_and_flicker(white, flicker):
    density = white + flicker / FREQUENCY
    fitted_white, fitted_flicker = noise.white_flicker(FREQUENCY, density)
    floor = 1e-9 * density.min()
    assert fitted_white == approx(white, rel=1e-9, abs=floor)
    assert fitted_flicker == approx(flicker, rel=1e-9, abs=floor * FREQUENCY[0])


def test_fit_keeps_the_shape_of_its_input():
    density = np.zeros((3, 2, 11))
    density[1, 0] = 1e-24 + 1e-18 / FREQUENCY
    white, flicker = noise.white_flicker(FREQUENCY, density)
    assert white.shape == (3, 2)
    assert white[1, 0] == approx(1e-24)
    assert flicker[1, 0] == approx(1e-18)
    assert white[0, 0] == 0 and flicker[2, 1] == 0


@pytest.mark.parametrize("frequency, density, message", [
    (FREQUENCY, np.full(11, np.nan), "NaN"),
    (FREQUENCY, -np.ones(11), "negative"),
    (FREQUENCY[::-1], np.ones(11), "increasing"),
    (FREQUENCY[:2], np.ones(2), "three"),
    (FREQUENCY, np.ones(10), "lengths"),
])
def test_fit_rejects_bad_spectra(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise.white_flicker(frequency, density)


# PHASE NOISE COEFFICIENTS

def test_coefficients_of_one_device_on_one_node():
    weights = np.full((8, 1), 40.0)        # s/C at every point
    white = np.full((1, 1, 8), 1e-24)      # A^2/Hz
    flicker = np.full((1, 1, 8), 1e-18)    # A^2
    c, b = noise.phase_noise_coefficients(weights, white, flicker, np.ones((1, 1)), 4e9)
    assert c[0] == approx(40 ** 2 * 1e-24 / 2)
    assert b[0] == approx(4e9 ** 2 * 40 ** 2 * 1e-18 / 2)


def test_flicker_sees_only_the_mean_sensitivity():
    phases = np.arange(16) / 16
    weights = (30 * np.sin(2 * math.pi * phases) + 10)[:, None]
    white = np.full((1, 1, 16), 1e-24)
    flicker = np.full((1, 1, 16), 1e-18)
    c, b = noise.phase_noise_coefficients(weights, white, flicker, np.ones((1, 1)), 4e9)
    assert c[0] == approx((30 ** 2 / 2 + 10 ** 2) * 1e-24 / 2)
    assert b[0] == approx(4e9 ** 2 * 10 ** 2 * 1e-18 / 2)


def test_opposite_signs_cancel_across_nodes():
    weights = np.array([[20.0, 20.0]] * 4)
    white = np.full((1, 2, 4), 1e-24)
    same, _ = noise.phase_noise_coefficients(weights, white, white, np.ones((1, 2)), 4e9)
    opposite, _ = noise.phase_noise_coefficients(weights, white, white, np.array([[1.0, -1.0]]), 4e9)
    assert same[0] == approx(40 ** 2 * 1e-24 / 2)
    assert opposite[0] == approx(0, abs=1e-40)


def test_signs_of_own_and_shared_devices():
    amplitude = np.array([[[1.0], [5.0], [1.0]], [[2.0], [2.0], [2.0]]])
    signs = noise.signed_transfer(amplitude, ["ring pull-up", "header"])
    np.testing.assert_array_equal(signs, [[-1, 1, -1], [1, 1, 1]])


def test_white_coefficient_is_the_period_jitter():
    # sigma^2 = c T and L(df) = f0^2 c / df^2 at the DCO, 6 dB less at half the frequency
    c = 2e-18
    line = noise.dco_line(np.array([1e6]), c, 0.0, 4e9)
    assert line[0] == approx(4e9 ** 2 * c / 1e12 / 4)
    flicker = noise.dco_line(np.array([1e6]), 0.0, 4e7, 4e9)
    assert flicker[0] == approx(4e7 / 1e18 / 4)


# JITTER INTEGRATION

def test_jitter_of_a_white_fm_line():
    offset = noise.offsets()
    level = 1e-10 * 1e12                   # -100 dBc/Hz at 1 MHz
    line = level / offset ** 2
    power = 2 * level * (1 / 1e6 - 1 / 100e6)
    expected = math.sqrt(power) / (2 * math.pi * 2e9)
    assert noise.integrated_jitter(offset, line) == approx(expected, rel=1e-3)


def test_jitter_of_a_flat_line():
    offset = noise.offsets()
    line = np.full(offset.size, 1e-14)     # -140 dBc/Hz
    expected = math.sqrt(2 * 1e-14 * 99e6) / (2 * math.pi * 2e9)
    assert noise.integrated_jitter(offset, line) == approx(expected, rel=1e-3)
    assert expected == approx(0.1120e-12, rel=1e-3)


def test_jitter_only_counts_the_band():
    offset = np.logspace(5, 9, 161)
    line = np.where((offset >= 1e6) & (offset <= 100e6), 1e-14, 1.0)
    expected = math.sqrt(2 * 1e-14 * 99e6) / (2 * math.pi * 2e9)
    assert noise.integrated_jitter(offset, line) == approx(expected, rel=1e-3)


@pytest.mark.parametrize("offset, line, message", [
    (np.logspace(6, 7, 11), np.ones(11), "cover"),
    (np.logspace(6, 8, 11), np.full(11, np.nan), "finite"),
    (np.logspace(6, 8, 11), -np.ones(11), "negative"),
    (np.logspace(6, 8, 11), np.ones(10), "equal length"),
])
def test_jitter_rejects_bad_lines(offset, line, message):
    with pytest.raises(ValueError, match=message):
        noise.integrated_jitter(offset, line)


def test_limit_cycle_line_integrates_to_its_step():
    # a step of 1 % of f0 is 40 ps a reference cycle; uniform within it is 40/sqrt(3) ps rms,
    # of which the band holds 99/125 of the power
    offset = noise.offsets()
    line = noise.limit_cycle_line(offset, 0.01 * 4e9, f0=4e9)
    expected = 40 * PS / math.sqrt(3) * math.sqrt(99 / 125)
    assert noise.integrated_jitter(offset, line) == approx(expected, rel=1e-3)


def test_dither_line_of_one_lsb():
    # first-order shaping of the frequency leaves white phase noise well below the reference
    offset = noise.offsets()
    line = noise.dither_line(offset, 3e6, f0=4e9)
    assert line[10] == approx(line[0], rel=1e-3)
    low = (2 / 12 * 9e12 / 250e6 * (2 * math.pi * 1e6 / 250e6) ** 2 / 1e12) / 2 / 4
    assert line[0] == approx(low, rel=1e-3)


# NOISE FILES

def test_read_spectra():
    frequency, columns = noise.read_spectra(CASES / "noise_good.txt", ["onoise_n.xdco.nb",
                                                                       "onoise_n.xdco.na"])
    np.testing.assert_allclose(frequency, [1e4, 1e5, 1e6])
    np.testing.assert_allclose(columns[0], [1e-12] * 3)
    np.testing.assert_allclose(columns[1], [2e-11, 1e-11, 5e-12])


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_negative.txt", "negative"),
    ("noise_no_frequency.txt", "no frequency"),
    ("noise_missing.txt", "cannot read"),
])
def test_read_spectra_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        noise.read_spectra(CASES / name, ["onoise_n.xdco.na"])


def test_read_spectra_missing_column():
    with pytest.raises(ValueError, match="missing column"):
        noise.read_spectra(CASES / "noise_good.txt", ["onoise_n.xdco.nc"])


# NETLIST NAMES AND GROUPS

def test_flat_devices_of_a_nested_cell():
    table = netlist.subcircuits(netlist.read_lines(CASES / "noise_nested.sp"))
    devices = dict(netlist.flat_devices(table, "top", "xdco",
                                        {"vdd": "vdd", "vss": "0", "a": "in", "y": "out"}))
    assert set(devices) == {"n.xdco.nheader", "n.xdco.xs0.nup", "n.xdco.xs0.ndown",
                            "n.xdco.xs1.nup", "n.xdco.xs1.ndown", "r.xdco.rbias"}
    assert devices["n.xdco.xs1.ndown"] == ["out", "xdco.mid", "0", "0"]
    assert devices["n.xdco.xs0.nup"] == ["xdco.mid", "in", "xdco.rail", "xdco.rail"]
    assert "rail" in netlist.internal_nodes(table, "top")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.subcircuits(netlist.read_lines(CASES / "noise_unterminated.sp"))


def test_unknown_cell_fails():
    table = netlist.subcircuits(netlist.read_lines(CASES / "noise_nested.sp"))
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.flat_devices(table, "cel_nokit", "x1")


def test_missing_netlist_fails():
    with pytest.raises(ValueError, match="cannot read"):
        netlist.read_lines(CASES / "noise_absent.sp")


@pytest.mark.parametrize("name, group", [
    ("n.xdco.nring2_n", "ring pull-down"), ("n.xdco.nring0_p", "ring pull-up"),
    ("n.xdco.nstop_n", "ring pull-down"), ("n.xdco.nfine_data3_7", "fine drivers"),
    ("n.xdco.ndith_enable1", "fine drivers"), ("n.xdco.nkp_pbb4_1", "fine drivers"),
    ("n.xdco.nbank2_7_p", "bank"), ("n.xdco.nline8_nor_p", "bank"), ("n.xdco.nheader", "header"),
    ("n.xbias.nref", "header"), ("n.xdco.nck_b_n", "other"),
    ("n.xdco.xstage3.npull_down", "ring pull-down"), ("n.xdco.xstage0.npull_up", "ring pull-up"),
    ("n.xdco.xstage1.nbank4_p", "bank"), ("n.xdco.xstage2.ntrim_n", "bank"),
    ("n.xdco.xstage4.nfine_enable7", "fine drivers"), ("n.xdco.xstage4.nkp_pbb1", "fine drivers"),
])
def test_device_groups(name, group):
    assert noise.device_group(name) == group


# DECKS

def test_held_deck_overrides_klu_and_reads_every_device(tmp_path):
    context = noise.spice.Context("tt", tmp_path, tmp_path / "header.spice", None, 0.7)
    devices = [(f"n.xdco.ndevice{index}", []) for index in range(noise.CHUNK + 3)]
    holds = np.full((3, 5), 0.35)
    weights = np.ones((3, 5))
    deck = noise.held_deck(context, 10, 139, holds, np.full(3, 0.6), devices, weights)
    lines = deck.splitlines()
    klu = next(index for index, line in enumerate(lines) if line.startswith(".options klu"))
    sparse = next(index for index, line in enumerate(lines) if line.startswith(".options sparse"))
    assert sparse > klu
    assert sum(line.startswith("noise ") for line in lines) == 3 * 6
    written = " ".join(line for line in lines if line.startswith("wrdata p2_weight4_"))
    assert all(f"onoise_{name}" in written.split() for name, _ in devices)
    assert "Hweight4 weight4 weight3 Vsense4" in deck
    assert "Lrail xdco.rail railhold" in deck


# BUDGET AND PLOT INPUT

def test_budget_adds_the_sources_and_not_the_groups():
    groups = {group: {"white_c": 1e-18 / len(noise.GROUPS), "flicker_b": 0.0}
              for group in noise.GROUPS}
    result = {"f0_hz": 4e9, "dco_white_c": 1e-18, "dco_flicker_b": 0.0, "groups": groups}
    offset, lines, jitter, total, _ = noise.budget(result, 3e6, 0.44, 3)
    sources = ["DCO (free running)", "fine dither", "limit cycle of kp and ki", "detector",
               "reference (ideal)"]
    assert total == approx(math.sqrt(sum(jitter[name] ** 2 for name in sources)))
    parts = math.sqrt(sum(jitter[f"DCO {group}"] ** 2 for group in noise.GROUPS))
    assert parts == approx(jitter["DCO (free running)"])
    assert jitter["DCO header"] == approx(jitter["DCO (free running)"] / math.sqrt(len(noise.GROUPS)))
    assert jitter["reference (ideal)"] == 0


def test_plot_reads_its_lines():
    from celbench import noise_plot
    offset, lines = noise_plot.read_lines(CASES / "noise_lines_good.csv")
    np.testing.assert_allclose(offset, [1e6, 1e7])
    np.testing.assert_allclose(lines["fine dither"], [1e-12, 1e-12])


@pytest.mark.parametrize("name", ["noise_lines_garbled.csv", "noise_lines_absent.csv", "noise_good.txt"])
def test_plot_rejects_bad_lines(name):
    from celbench import noise_plot
    with pytest.raises(ValueError):
        noise_plot.read_lines(CASES / name)


def test_smallest_kp_known_answers():
    # one unit: 0.4 LSB of 0.05 % over 4 ns = 0.8 ps a reference cycle
    kp, unit_step, walk = noise.smallest_kp(0.4, 5e-4, (0.1e-12) ** 2 / 4e-9, t_ref=4e-9)
    assert kp == 1
    assert unit_step == pytest.approx(0.8e-12)
    assert walk == pytest.approx(0.1e-12)
    # a walk of 0.4 ps needs 1.2 ps, two units
    assert noise.smallest_kp(0.4, 5e-4, (0.4e-12) ** 2 / 4e-9, t_ref=4e-9)[0] == 2
    # a walk of 1 ps needs 3 ps, beyond three units
    assert noise.smallest_kp(0.4, 5e-4, (1e-12) ** 2 / 4e-9, t_ref=4e-9)[0] is None


def test_smallest_kp_garbled_input_fails():
    for arguments in ((-0.4, 5e-4, 1e-18), (0.4, float("nan"), 1e-18), (0.4, 5e-4, 0.0)):
        with pytest.raises(ValueError):
            noise.smallest_kp(*arguments)


# HELD POINTS IN SEVERAL DECKS

DEVICES = [("n.xdco.na", None), ("n.xdco.nb", None)]
OUTPUTS = [f"node{stage}" for stage in range(noise.STAGES)] + [f"weight{noise.STAGES - 1}"]


def write_held(folder, points):
    """Noise files of the held deck at points; device d at output o and point p has density
    (1 + p + 10 o + 100 d) 1e-12 at every frequency."""
    folder.mkdir(parents=True, exist_ok=True)
    for point in points:
        for index, output in enumerate(OUTPUTS):
            rows = [" frequency " + " ".join(f"onoise_{name}" for name, _ in DEVICES)]
            for frequency in (1e4, 1e6):
                rows.append(f" {frequency:.6e} " + " ".join(
                    f"{(1 + point + 10 * index + 100 * device) * 1e-12:.6e}" for device in range(len(DEVICES))))
            (folder / f"p{point}_{output}_0.txt").write_text("\n".join(rows) + "\n")
    return folder, "".join(f"cel_node_cap = {(1 + point) * 1e-15:.6e}\n" for point in points)


def test_held_points_read_alike_from_one_deck_or_two(tmp_path):
    whole = noise.read_held(DEVICES, [write_held(tmp_path / "one", range(4))], 4)
    split = noise.read_held(DEVICES, [write_held(tmp_path / "a", [2, 3]), write_held(tmp_path / "b", [0, 1])],
                            4, [[2, 3], [0, 1]])
    for key in ("frequency", "nodes", "weighted", "phases"):
        np.testing.assert_array_equal(split[key], whole[key])
    assert split["node_cap"] == approx(2.5e-15)
    # devices, nodes, points, frequencies, each density squared
    assert whole["nodes"][1, 3, 2, 0] == approx(((1 + 2 + 30 + 100) * 1e-12) ** 2)
    assert whole["weighted"][0, 1, 1] == approx(((1 + 1 + 50) * 1e-12) ** 2)


def test_held_points_must_all_be_read(tmp_path):
    with pytest.raises(ValueError, match="cover points"):
        noise.read_held(DEVICES, [write_held(tmp_path / "a", [0, 1])], 4, [[0, 1]])


def test_a_held_deck_short_of_capacitances_fails(tmp_path):
    folder, text = write_held(tmp_path / "a", range(4))
    with pytest.raises(noise.spice.SimulationError, match="node capacitances"):
        noise.read_held(DEVICES, [(folder, text.split("\n", 1)[1])], 4)


def test_a_held_deck_missing_a_file_fails(tmp_path):
    folder, text = write_held(tmp_path / "a", range(4))
    (folder / "p3_weight4_0.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_held(DEVICES, [(folder, text)], 4)


class HeldContext:
    def includes(self):
        return "* includes\n"


def test_a_held_deck_of_some_points_starts_at_its_first():
    holds = np.arange(4 * noise.STAGES, dtype=float).reshape(4, noise.STAGES) / 100
    weights = np.ones((4, noise.STAGES))
    rails = np.array([0.1, 0.2, 0.3, 0.4])
    part = noise.held_deck_of(HeldContext(), 8, 128, holds, rails, DEVICES, weights, [2, 3])
    assert "Vhold0 hold0 0 dc 0.100000" in part and "Vrail railhold 0 dc 0.300000" in part
    assert "wrdata p2_node0_0.txt" in part and "wrdata p3_weight4_0.txt" in part
    assert "p0_" not in part and "p1_" not in part
    whole = noise.held_deck(HeldContext(), 8, 128, holds, rails, DEVICES, weights)
    assert whole == noise.held_deck_of(HeldContext(), 8, 128, holds, rails, DEVICES, weights, range(4))
    assert "Vhold0 hold0 0 dc 0.000000" in whole and "wrdata p0_node0_0.txt" in whole
