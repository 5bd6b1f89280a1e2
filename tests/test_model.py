# ----------------------------------------------------------------------------
# test_model.py  behavioural model against the ideal loop and settling
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import characterise, loop, sim, sndr
from sizing import settling

CASES = Path(__file__).parent / "cases" / "model"
BOLTZMANN = 1.380649e-23
TS = 1 / loop.FS
SHORT = 1 << 12
LONG = 1 << 16
LEVELS = 31


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture
def ideal():
    return sim.read_params(sim.IDEAL)


def curve(params, stage, name, values):
    """Set one curve of int{stage}, from a constant or a function of the output level."""
    for k in range(LEVELS):
        level = -1.5 + 0.1 * k
        params[f"int{stage}_{name}_{k}"] = values(level) if callable(values) else values


def as_text(bits):
    return "".join("1" if bit > 0 else "0" for bit in bits)


# ---- the ideal loop ---------------------------------------------------------

@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_ideal_model_equals_loop_bit_for_bit(ideal, folder, simulator):
    bin_index = loop.coherent_bin(5e3, SHORT)
    expected, peak = loop.run(loop.sine(0.4, bin_index, SHORT))
    bits, found = sim.sdm(ideal, 0.4, bin_index, SHORT, noise=False, simulator=simulator, folder=folder)
    assert as_text(bits) == as_text(expected[loop.WARMUP:])
    assert found["x1_peak"] == pytest.approx(peak, abs=1e-6)


def test_ideal_model_sndr_at_minus_six_dbfs(ideal, folder):
    bin_index = loop.coherent_bin(1e3, LONG)
    bits, found = sim.sdm(ideal, 0.4, bin_index, LONG, noise=False, folder=folder)
    assert abs(sndr.measure(bits, bin_index, 128)["sndr_db"] - 84.5) < 1.5
    assert 1.0 < found["x1_peak"] < 1.2


def test_model_without_leak_equals_loop_over_long_runs(ideal, folder):
    # At 200 dB each cycle still leaks 1.6e-10 of x1, and x2 sums that drift
    # until one bit of 2^16 flips; at 300 dB the leak is below rounding.
    bin_index = loop.coherent_bin(1e3, LONG)
    for stage in (1, 2):
        curve(ideal, stage, "gain_db", 300.0)
    bits, _ = sim.sdm(ideal, 0.4, bin_index, LONG, noise=False, folder=folder)
    expected, _ = loop.run(loop.sine(0.4, bin_index, LONG))
    assert as_text(bits) == as_text(expected[loop.WARMUP:])


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
@pytest.mark.parametrize("ohm, decoupling", [(20, 100e-9), (2000, 1e-9)])
def test_resistive_reference_equals_loop_bit_for_bit(ideal, folder, simulator, ohm, decoupling):
    bin_index = loop.coherent_bin(5e3, SHORT)
    inputs = loop.sine(0.4, bin_index, SHORT)
    expected, _ = loop.run(inputs, resistance=ohm, decoupling=decoupling)
    ideal.update(ref_ohm=ohm, ref_decoupling=decoupling)
    bits, _ = sim.sdm(ideal, 0.4, bin_index, SHORT, noise=False, simulator=simulator, folder=folder)
    assert as_text(bits) == as_text(expected[loop.WARMUP:])
    if ohm == 2000:
        stiff, _ = loop.run(inputs)
        assert as_text(bits) != as_text(stiff[loop.WARMUP:])


def test_resistive_reference_with_no_input(ideal, folder):
    # nothing but the pins' own levels changes in the first cycle
    expected, _ = loop.run(np.zeros(SHORT + loop.WARMUP), resistance=20, decoupling=100e-9)
    ideal.update(ref_ohm=20, ref_decoupling=100e-9)
    bits, _ = sim.sdm(ideal, 0.0, 5, SHORT, noise=False, folder=folder)
    assert as_text(bits) == as_text(expected[loop.WARMUP:])


def test_late_comparator_holds_its_bit(ideal, folder):
    ideal.update(comp_budget=-1e-9)
    bits, _ = sim.sdm(ideal, 0.4, 5, SHORT, noise=False, folder=folder)
    assert np.all(bits == -1)


# ---- int1's settling against the settling model -----------------------------

SLEW = 5e7
TAU = 5e-9
DROP = 1.25
STEP = 0.6


def settling_params(ideal, rise=SLEW, fall=SLEW, tau=TAU, drop=DROP, delay=0.0):
    ideal.update(int1_cp=0.6e-12, int1_tau=tau, int1_drop=drop, int1_delay=delay)
    for name, rate in (("rise", rise), ("fall", fall)):
        curve(ideal, 1, f"sr_{name}", rate)
        curve(ideal, 1, f"sr_kick_{name}", rate)
    return ideal


def one_step(name, window, sign):
    """From x = 0, a step of sign 0.6 V: u = +/-0.4 against the other reference."""
    return (name, window, [(0.4 * sign, -sign)])


def model_of(window, sign, slew=SLEW, tau=TAU, drop=DROP):
    """settling.py's vout at the end of a window, for a 0.6 V step from zero."""
    return settling.integrator_output(TS / 2 + window, sign * STEP, drop * STEP, slew, tau, TS)


@pytest.mark.parametrize("slew", [SLEW, 1e9])
def test_int1_waveform_equals_settling_model(ideal, folder, slew):
    windows = [5e-9, 10e-9, 20e-9, 40e-9, 92e-9]
    sequences = [one_step(f"{name}_{i}", window, sign)
                 for i, window in enumerate(windows) for name, sign in [("up", 1), ("down", -1)]]
    found = sim.int1(settling_params(ideal, slew, slew), sequences, folder=folder)
    for i, window in enumerate(windows):
        for name, sign in [("up", 1), ("down", -1)]:
            assert found[f"{name}_{i}"] == pytest.approx(model_of(window, sign, slew), abs=1e-4)
    # the slewing case slews past 20 ns; the fast one never slews
    assert settling.slew_time(STEP * (1 + DROP), SLEW, TAU) > 20e-9
    assert settling.slew_time(STEP * (1 + DROP), 1e9, TAU) == 0


def test_halved_slew_rate_moves_a_20ns_window(ideal, folder):
    sequence = [one_step("step", 20e-9, 1)]
    whole = sim.int1(settling_params(ideal, SLEW, SLEW), sequence, folder=folder)["step"]
    half = sim.int1(settling_params(ideal, SLEW / 2, SLEW / 2), sequence, folder=folder)["step"]
    expected = model_of(20e-9, 1, SLEW / 2) - model_of(20e-9, 1, SLEW)
    assert abs(expected) > 0.1
    assert half - whole == pytest.approx(expected, abs=1e-4)


def test_rising_and_falling_slew_curves_are_not_swapped(ideal, folder):
    rise, fall = 4e7, 7e7
    sequences = [one_step("up", 20e-9, 1), one_step("down", 20e-9, -1)]
    found = sim.int1(settling_params(ideal, rise, fall), sequences, folder=folder)
    assert found["up"] == pytest.approx(model_of(20e-9, 1, rise), abs=1e-4)
    assert found["down"] == pytest.approx(model_of(20e-9, -1, fall), abs=1e-4)
    assert abs(model_of(20e-9, 1, fall) - model_of(20e-9, 1, rise)) > 0.1


def test_transfer_delay(ideal, folder):
    sequences = [one_step("held", 3e-9, 1), one_step("late", 24e-9, -1)]
    found = sim.int1(settling_params(ideal, delay=4e-9), sequences, folder=folder)
    assert found["held"] == 0.0
    assert found["late"] == pytest.approx(model_of(20e-9, -1), abs=1e-4)


def test_hard_stop_holds_the_kick_and_clip_the_final_value(ideal, folder):
    settling_params(ideal)
    ideal.update(int1_clip=0.5, int1_stop_knee=0.5)
    sequences = [one_step("kick", 1e-9, 1), one_step("whole", 92e-9, 1)]
    found = sim.int1(ideal, sequences, folder=folder)
    assert found["kick"] == pytest.approx(-0.5 + SLEW * 1e-9, abs=1e-9)
    assert found["whole"] == pytest.approx(0.5, abs=1e-6)
    assert found["whole"] <= 0.5


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_kick_stop_and_recovery_follow_their_equations(ideal, folder, simulator):
    # the kick of 0.75 V passes the 0.4 V knee: it stops at 0.4 + 0.3 (1 - exp(-0.35/0.3)) and
    # leaves 1 - exp(-cut/0.05) of the kicked rate, 20 V/us against the free 50 V/us
    knee, width, recovery, kicked = 0.4, 0.3, 0.05, 2e7
    settling_params(ideal)
    ideal.update(int1_stop_knee=knee, int1_stop_width=width, int1_recovery=recovery)
    curve(ideal, 1, "sr_kick_rise", kicked)
    curve(ideal, 1, "sr_kick_fall", kicked)
    windows = [1e-9, 10e-9, 20e-9, 40e-9]
    sequences = [one_step(f"{name}_{i}", window, sign)
                 for i, window in enumerate(windows) for name, sign in [("up", 1), ("down", -1)]]
    found = sim.int1(ideal, sequences, simulator, folder)

    stop = knee + width * (1 - math.exp(-(DROP * STEP - knee) / width))
    share = 1 - math.exp(-(DROP * STEP - stop) / recovery)
    assert found["up_0"] == pytest.approx(-stop + ((1 - share) * SLEW + share * kicked) * 1e-9, abs=1e-6)
    rates = np.full(LEVELS, SLEW), np.full(LEVELS, kicked)
    for i, window in enumerate(windows):
        for name, sign in [("up", 1), ("down", -1)]:
            part = {"start": 0.0, "end": sign * STEP}
            expected = characterise.settle_kicked([window], part, DROP, 0.0, TAU, (rates[0], rates[0]),
                                                  (rates[1], rates[1]), knee, width, recovery)[0]
            assert found[f"{name}_{i}"] == pytest.approx(expected, abs=2e-3)
    # without the stop the same step is 0.1 V further on at 10 ns
    assert abs(model_of(10e-9, 1) - found["up_1"]) > 0.1


# ---- finite gain --------------------------------------------------------------

def final_value(start, step, a, r, gain):
    """Root of xf (1 + (1 + a + r)/A(xf)) = x0 (1 + (1 + r)/A(x0)) + d, by bisection."""
    held = start * (1 + (1 + r) / gain(start)) + step
    low, high = -5.0, 5.0
    for _ in range(200):
        middle = (low + high) / 2
        if middle * (1 + (1 + a + r) / gain(middle)) < held:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_finite_gain_leak(ideal, folder):
    a, r = 0.5, 0.1
    ideal.update(int1_cp=0.3e-12)
    curve(ideal, 1, "gain_db", 40.0)
    sequences = [("step", 92e-9, [(0.4, -1)]), ("hold", 92e-9, [(0.4, -1)] + [(0.8, 1)] * 4)]
    found = sim.int1(ideal, sequences, folder=folder)

    # 40 dB: A = 100
    step = 0.6 / (1 + (1 + a + r) / 100)
    hold = step * ((1 + (1 + r) / 100) / (1 + (1 + a + r) / 100)) ** 4
    assert found["step"] == pytest.approx(step, abs=1e-9)
    assert found["hold"] == pytest.approx(hold, abs=1e-9)
    assert 0.6 - step > 5e-3
    assert abs(0.6 / (1 + (1 + a + r) / 200) - step) > 2e-3


def test_gain_read_at_the_output_level(ideal, folder):
    a, r = 0.5, 0.1
    ideal.update(int1_cp=0.3e-12)
    curve(ideal, 1, "gain_db", lambda level: 60 - 20 * abs(level))

    def gain(level):
        db = np.interp(level, -1.5 + 0.1 * np.arange(LEVELS), [60 - 20 * abs(-1.5 + 0.1 * k) for k in range(LEVELS)])
        return 10 ** (db / 20)

    sequences = [("up", 92e-9, [(0.4, -1), (0.4, -1)]), ("down", 92e-9, [(-0.4, 1)])]
    found = sim.int1(ideal, sequences, folder=folder)
    first = final_value(0.0, 0.6, a, r, gain)
    assert found["up"] == pytest.approx(final_value(first, 0.6, a, r, gain), abs=1e-6)
    assert found["down"] == pytest.approx(final_value(0.0, -0.6, a, r, gain), abs=1e-6)
    # read at the start instead of the output, the same step lands a millivolt away
    assert abs(0.6 / (1 + (1 + a + r) / gain(0.0)) - first) > 1e-3


def tanh_node(level):
    """Summing node of tests/cases/model/tanh_transfer: vout = 1.3 tanh(vin / 0.65 mV), offset aside."""
    return 0.65e-3 * np.arctanh(level / 1.3)


def root(held, k, node):
    """xf + k node(xf) = held, by bisection inside the transfer's swing."""
    low, high = -1.2999, 1.2999
    for _ in range(200):
        middle = (low + high) / 2
        if middle + k * node(middle) < held:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_summing_node_of_a_tanh_transfer(ideal, folder, simulator):
    a, r = 0.5, 0.1
    gain_db, clip = characterise.transfer_curve(CASES / "tanh_transfer")
    ideal.update(int1_cp=0.3e-12, int1_clip=clip)
    for k in range(LEVELS):
        ideal[f"int1_gain_db_{k}"] = gain_db[k]
    # 0.575 V steps to 1.15 V, mid-way between levels; then held at zero input
    cycles = {"up": [(0.35, 0)] * 2, "down": [(-0.35, 1)] * 2, "held": [(0.35, 0)] * 2 + [(0.8, 1)] * 3}
    found = sim.int1(ideal, [(name, 92e-9, steps) for name, steps in cycles.items()], simulator, folder)

    def expected(steps, node):
        level = 0.0
        for u, bit in steps:
            level = root(level + (1 + r) * node(level) + a * (u - (0.8 if bit else -0.8)), 1 + a + r, node)
        return level

    for name, steps in cycles.items():
        assert found[name] == pytest.approx(expected(steps, tanh_node), abs=5e-5)
    assert found["down"] == pytest.approx(-found["up"], abs=1e-6)
    assert found["up"] < 1.15 - 1e-3
    # the slope's x/A, or the node on the other side, lands over 1 mV away
    slope_node = lambda level: level * 0.65e-3 / (1.3 * (1 - (level / 1.3) ** 2))
    flipped_node = lambda level: -tanh_node(level)
    for wrong in (slope_node, flipped_node):
        assert abs(expected(cycles["up"], wrong) - found["up"]) > 1e-3


def test_int1_step_sequences_agree_between_simulators(folder):
    params = CASES / "finite.params"
    lines = [line.split() for line in open(CASES / "int1_step.steps") if line.strip() and line[0] != "#"]
    sequences = [(words[0], float(words[1]), list(zip(map(float, words[2::2]), [int(b) * 2 - 1 for b in words[3::2]])))
                 for words in lines]
    verilator = sim.int1(params, sequences, "verilator", folder)
    icarus = sim.int1(params, sequences, "icarus", folder)
    assert len(verilator) == 8
    for name, value in verilator.items():
        assert icarus[name] == pytest.approx(value, abs=1e-9)
    # the cut windows are still moving: 10 ns sits far from the whole window
    assert abs(verilator["down_10ns"] - verilator["down_92ns"]) > 0.05


# ---- noise --------------------------------------------------------------------

def noise_only(ideal, ktc=False, thermal=0.0, flicker=0.0):
    ideal.update(temp_k=398.15 if ktc else 0.0, ota_thermal_v2hz=thermal, ota_flicker_v2=flicker)
    return ideal


def test_ktc_noise_variance_and_seed(ideal, folder):
    params = noise_only(ideal, ktc=True)
    first = sim.noise(params, 1 << 14, seed=1, folder=folder)
    again = sim.noise(params, 1 << 14, seed=1, folder=folder)
    other = sim.noise(params, 1 << 14, seed=2, folder=folder)
    expected = 4 * BOLTZMANN * 398.15 / 1.5e-12
    assert np.var(first) == pytest.approx(expected, rel=0.05)
    assert np.var(other) == pytest.approx(expected, rel=0.05)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_thermal_noise_variance(ideal, folder):
    a, r, tau, density = 0.5, 0.2, 5e-9, 8e-18
    params = noise_only(ideal, thermal=density)
    params.update(int1_cp=0.6e-12, int1_tau=tau)
    samples = sim.noise(params, 1 << 14, seed=3, folder=folder)
    assert np.var(samples) == pytest.approx(density / (4 * tau), rel=0.05)


def test_flicker_density_follows_one_over_f(ideal, folder):
    density, average = 1e-12, 8
    rate = loop.FS / average
    samples = sim.noise(noise_only(ideal, flicker=density), 1 << 18, average=average, seed=1, folder=folder)
    samples = samples - samples.mean()
    window = np.hanning(len(samples))
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (rate * (window ** 2).sum())
    frequency = np.fft.rfftfreq(len(samples), 1 / rate)

    # undo the mean over `average` cycles
    response = np.ones_like(frequency)
    inside = frequency > 0
    response[inside] = np.sin(np.pi * frequency[inside] * average / loop.FS) / (
        average * np.sin(np.pi * frequency[inside] / loop.FS))
    spectrum = spectrum / response ** 2

    edges = np.logspace(np.log10(20), np.log10(20e3), 16)
    centres, levels, counts = [], [], []
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        centres.append(math.sqrt(low * high))
        levels.append(10 * np.log10(spectrum[band].mean()))
        counts.append(band.sum())
    slope, _ = np.polyfit(np.log10(centres), levels, 1, w=np.sqrt(counts))
    assert slope == pytest.approx(-10, abs=1)
    offset = np.array(levels) - 10 * np.log10(density / np.array(centres))
    assert abs(np.average(offset, weights=counts)) < 1


def test_noise_equal_between_simulators(folder):
    params = CASES / "finite.params"
    verilator = sim.noise(params, 256, seed=7, simulator="verilator", folder=folder)
    icarus = sim.noise(params, 256, seed=7, simulator="icarus", folder=folder)
    assert np.array_equal(verilator, icarus)


# ---- parameter files and output ---------------------------------------------

def broken(ideal, folder, name, change):
    path = Path(folder) / f"{name}.params"
    lines = open(sim.write_params(ideal, path)).read().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


BROKEN = {
    "missing": (lambda lines: [line for line in lines if not line.startswith("int2_tau ")], "missing"),
    "extra": (lambda lines: lines + ["int3_tau = 1e-9"], "unknown"),
    "garbled": (lambda lines: [line.replace("= 3e-12", "= 3e-12x") for line in lines], "not a number"),
    "empty": (lambda lines: [line.replace("= 0.8", "=") for line in lines], "not 'name = value'"),
    "repeated": (lambda lines: lines + [lines[0]], "twice"),
    "no_equals": (lambda lines: lines + ["comp_tau 1e-10"], "not 'name = value'"),
}


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_params_file_stops_the_simulation(ideal, folder, simulator, case):
    change, message = BROKEN[case]
    path = broken(ideal, folder, f"{case}_{simulator}", change)
    with pytest.raises(sim.SimulationError, match=message):
        sim.int1(path, [one_step("step", 92e-9, 1)], simulator, folder)


def test_ideal_params_file_is_complete(ideal, folder):
    assert len(ideal) == 6 + 2 * (11 + 5 * LEVELS) + 2 + 5
    found = sim.int1(sim.IDEAL, [one_step("step", 92e-9, 1)], folder=folder)
    assert found["step"] == pytest.approx(0.6, abs=1e-9)


def test_missing_or_garbled_figure_raises():
    assert sim.figures("x1_peak = 1.07\n- Verilog $finish\n") == {"x1_peak": 1.07}
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.figures("x1_peak = 1.07\n", ["x1_peak", "x2_peak"])
    with pytest.raises(sim.SimulationError, match="garbled"):
        sim.figures("x1_peak = 1.07x\n")
    with pytest.raises(sim.SimulationError, match="garbled"):
        sim.figures("x1_peak = nan\n")
