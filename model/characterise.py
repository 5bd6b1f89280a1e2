# ----------------------------------------------------------------------------
# characterise.py  block figures for the model at one corner
# ----------------------------------------------------------------------------
# Every deck runs on the corner's header and netlist from signoff, so int1 is
# its extraction wherever the run holds its layout. The figures go into the
# model's parameter names (model/sdm_params.sv).
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import noise, roles, transfer, trip, waves

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

LEVELS = np.round(-1.5 + 0.1 * np.arange(31), 6)
BAND_LOW, BAND_HIGH = 20.0, 20e3
BOLTZMANN = 1.380649e-23

# model_steps.sp: cycles after the warm-up, (u, bit) each, and their roles
SEQUENCE = [(-0.20, 0), (-0.40, 1), (+0.40, 0), (+0.28, 0), (-0.32, 0), (+0.08, 1), (-0.08, 0),
            (-0.40, 1), (-0.40, 1), (-0.40, 1), (+0.08, 1), (-0.08, 0), (+0.08, 1), (+0.40, 0),
            (+0.40, 0), (+0.40, 0), (-0.08, 0), (-0.16, 1), (+0.16, 0), (-0.64, 1),
            (-0.40, 1), (-0.40, 1), (+0.344, 1), (+0.16, 0), (-0.16, 1), (+0.64, 0)]
FITTED = (1, 2)
FIT_CURVES = (1, 2, 6, 12)
KICKED = (5, 11, 17, 19, 23, 25)
KICK_CURVES = (17, 19, 23, 25)
COMPARED = {"down": 7, "up": 13}
WINDOWS_NS = (10, 20, 40)

# fit of the settling segments
KICK_SPAN = (-2e-9, 6e-9)
SLEW_AFTER_KICK = 1.5e-9
SLEW_END_SHARE = 0.25
SLEW_MARGIN = 1.5
FIT_SPAN = 60e-9
TAU_RANGE = (0.2e-9, 100e-9)

# the kick's stop and the folding nodes' recovery
STEP = 0.05e-9
KNEES = np.arange(0.5, 2.0, 0.005)
WIDTHS = np.arange(0.005, 3.0, 0.005)
RECOVERY_RANGE = (1e-3, 0.5)

# int2's clip is not simulated: each output is taken to stop 0.2 V from a rail
INT2_HEADROOM_V = 0.2
# comparator thresholds under mismatch: comp_trip.sp at fixed seeds
COMP_SEEDS = (1, 2, 3, 4, 5)


class CharacteriseError(RuntimeError):
    pass


# ---- decks -------------------------------------------------------------------

def compose(bench, header, netlist, changes=()):
    """A bench deck on signoff's header and netlist: its title, the header, the netlist, its body.

    changes: (pattern, replacement) pairs applied to the body, for a second operating point."""
    lines = (BENCHES / bench).read_text().splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.lower().startswith(".include")]
    head = Path(header).read_text().splitlines()
    text = "\n".join([title, *head[1:], f".include {Path(netlist).resolve()}", *body]) + "\n"
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise CharacteriseError(f"{bench}: '{pattern}' matched {count} times, once needed")
    return text


def simulate(name, text, folder):
    """Runs one deck with ngspice on one thread; its log must show no error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    output = (folder / f"{name}.log").read_text()
    if status or re.search(r"(?im)^\s*error", output):
        tail = "\n".join(output.splitlines()[-5:])
        raise CharacteriseError(f"{name}: ngspice failed (status {status}):\n{tail}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise CharacteriseError(f"'{name} = number' printed {len(found)} times, once needed")
    try:
        return float(found[0])
    except ValueError:
        raise CharacteriseError(f"{name} = {found[0]} is not a number") from None


# ---- ota1: gain against output, clip, slew current ---------------------------

def gain_curve(vin, vout, levels=LEVELS):
    """Secant gain (dB) at each output level, from a DC transfer ordered by input, and the clip level.

    The summing node sits where the transfer puts the output: at e(x) = vin(x) - vin(0) from
    balance, the inverse transfer, so the gain that the integrator sees is the secant x / e(x);
    at balance it is the slope. Levels beyond what the sweep reaches take the end's secant."""
    if np.any(np.diff(vout) <= 0):
        raise CharacteriseError("the DC transfer does not rise monotonically")
    if not vout[0] < 0 < vout[-1]:
        raise CharacteriseError("the DC transfer does not pass through balance")
    balance = transfer.crossing(vin, vout, 0.0)
    slope = float(np.interp(balance, vin, np.gradient(vout, vin)))
    reached = np.clip(levels, vout[0], vout[-1])
    node = np.interp(reached, vout, vin) - balance
    at_balance = reached == 0
    gain = np.where(at_balance, slope, reached / np.where(at_balance, 1.0, node))
    if np.any(gain <= 0):
        raise CharacteriseError("the DC transfer has a gain that is not positive")
    clip = min(vout[-1], -vout[0])
    return 20 * np.log10(gain), clip


def slewing(part, tau):
    """Output levels and |dv/dt| while the output slews: from 1.5 ns after the kick's peak, while
    a quarter of the step is left and the error is well above the linear region's |dv/dt| tau."""
    time, value, start, end, step = part["time"], part["value"], part["start"], part["end"], part["step"]
    sign = math.copysign(1.0, step)
    early = (time >= KICK_SPAN[0]) & (time <= KICK_SPAN[1])
    kick_time = time[early][np.argmax(-sign * (value[early] - start))]
    slope = np.abs(np.gradient(value, time))
    error = sign * (end - value)
    inside = ((time >= kick_time + SLEW_AFTER_KICK) & (error > SLEW_END_SHARE * abs(step))
              & (error > SLEW_MARGIN * slope * tau))
    return value[inside], slope[inside], sign


def slew_curves(parts, tau, levels=LEVELS, least=3):
    """Slew rate against output level, rising and falling, from the slewing parts of several steps.

    Each level takes the median slope of the samples nearest it; levels that no step slews through
    take the nearest level's rate."""
    curves = {}
    step = levels[1] - levels[0]
    for sign in (1.0, -1.0):
        found = [slewing(part, tau) for part in parts]
        level = np.concatenate([values for values, _, s in found if s == sign] or [np.empty(0)])
        slope = np.concatenate([slopes for _, slopes, s in found if s == sign] or [np.empty(0)])
        nearest = np.round((level - levels[0]) / step).astype(int)
        curve = np.full(len(levels), np.nan)
        for index in range(len(levels)):
            chosen = slope[nearest == index]
            if len(chosen) >= least:
                curve[index] = np.median(chosen)
        known = np.flatnonzero(np.isfinite(curve))
        if not len(known):
            raise CharacteriseError(f"no {'rising' if sign > 0 else 'falling'} step slews")
        curves["rise" if sign > 0 else "fall"] = np.interp(np.arange(len(levels)), known, curve[known])
    return curves["rise"], curves["fall"]


# ---- settling segments -------------------------------------------------------

def phases(columns):
    """(P2 rise, P2 fall, P1 rise before it, P1 fall before it, P2D rise) of every whole integrating phase."""
    time, half = columns["time"], columns["v(vdd)"] / 2
    p2_rise = waves.crossings(time, columns["v(p2)"], half, falling=False)
    p2_fall = waves.crossings(time, columns["v(p2)"], half, falling=True)
    p1_rise = waves.crossings(time, columns["v(p1)"], half, falling=False)
    p1_fall = waves.crossings(time, columns["v(p1)"], half, falling=True)
    p2d_rise = waves.crossings(time, columns["v(p2d)"], half, falling=False)
    found = []
    for rise in p2_rise:
        falls = p2_fall[p2_fall > rise]
        p1_before = p1_fall[p1_fall < rise]
        p1_rises = p1_rise[p1_rise < rise]
        p2d = p2d_rise[p2d_rise > rise - 5e-9]
        if len(falls) and len(p1_before) and len(p1_rises) and len(p2d):
            found.append((rise, falls[0], p1_rises[-1], p1_before[-1], p2d[0]))
    return found


def segment(time, signal, phase):
    """Start, end-of-phase value, kick and time axis of one integrating phase, from P2's rise."""
    rise, fall, _, p1_fall, _ = phase
    start = waves.at(time, signal, p1_fall)
    end = waves.at(time, signal, fall)
    step = end - start
    inside = (time >= rise + KICK_SPAN[0]) & (time <= fall)
    return {"start": start, "end": end, "step": step, "time": time[inside] - rise,
            "value": signal[inside], "window": fall - rise}


def settle(times, start, final, drop, delay, tau, rise_rate, fall_rate, step=5e-11):
    """Equations (1) to (3) of the partial-slewing model with constant slew rates, at the given times."""
    horizon = max(times) + step
    grid = np.arange(0.0, horizon + step, step)
    values = np.empty_like(grid)
    value = start
    for index, moment in enumerate(grid):
        if moment < delay:
            values[index] = start
            continue
        if index == 0 or grid[index - 1] < delay:
            value = start - drop * (final - start)
        else:
            error = final - value
            rate = rise_rate if error > 0 else fall_rate
            if abs(error) / tau > rate:
                value += math.copysign(rate * step, error)
            else:
                value = final - error * math.exp(-step / tau)
        values[index] = value
    return np.interp(times, grid, values)


def fit_segment(part):
    """drop, delay (s), slew rate (V/s) and tau (s) of one integrating phase's waveform."""
    time, value, start, end, step = part["time"], part["value"], part["start"], part["end"], part["step"]
    sign = math.copysign(1.0, step)
    early = (time >= KICK_SPAN[0]) & (time <= KICK_SPAN[1])
    against = -sign * (value[early] - start)
    kick = against.max()
    if kick <= 0:
        raise CharacteriseError("no redistribution kick against the step")
    drop = kick / abs(step)
    half_kick = np.flatnonzero(against >= kick / 2)[0]
    delay = max(0.0, time[early][half_kick])
    kick_time = time[early][np.argmax(against)]

    slewing = (time >= kick_time + SLEW_AFTER_KICK) & (sign * (end - value) > SLEW_END_SHARE * abs(step))
    if slewing.sum() < 10:
        raise CharacteriseError("too few points in the slewing part of the step")
    rate = abs(np.polyfit(time[slewing], value[slewing], 1)[0])
    level = value[slewing].mean()

    # tau: least squares over the phase's first 60 ns, slewing fixed
    fitted = time <= FIT_SPAN

    def residual(tau):
        model = settle(time[fitted], start, end, drop, delay, tau, rate, rate)
        return float(np.mean((model - value[fitted]) ** 2))

    low, high = TAU_RANGE
    for _ in range(40):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if residual(first) < residual(second):
            high = second
        else:
            low = first
    tau = (low + high) / 2
    if not TAU_RANGE[0] * 1.01 < tau < TAU_RANGE[1] * 0.99:
        raise CharacteriseError(f"the time constant's fit ends at the edge of its range ({1e9 * tau:.2f} ns)")
    return {"drop": drop, "delay": delay, "rate": rate, "level": level, "tau": tau,
            "direction": "rise" if sign > 0 else "fall"}


# ---- the kick's stop and the folding nodes' recovery -------------------------

def kick_peak(part):
    """The output's furthest excursion against the step, early in the phase."""
    time, value, start, step = part["time"], part["value"], part["start"], part["step"]
    early = (time >= KICK_SPAN[0]) & (time <= KICK_SPAN[1])
    return value[early][np.argmax(-math.copysign(1.0, step) * (value[early] - start))]


def stopped(kick, knee, width):
    """The kick's level as the output takes it: whole up to the knee, then toward knee + width."""
    size = np.abs(kick)
    beyond = size - knee
    taken = knee + width * (1 - np.exp(-np.maximum(beyond, 0.0) / width))
    return np.sign(kick) * np.where(beyond > 0, taken, size)


def stop_fit(kicks, peaks):
    """Knee and width of the stop, least squares over the kicks' peaks."""
    kicks, peaks = np.asarray(kicks), np.asarray(peaks)
    if np.all(np.abs(peaks) >= np.abs(kicks)):
        raise CharacteriseError("no kick stops short of its ideal level")
    best = None
    for knee in KNEES[KNEES < np.abs(kicks).max()]:
        error = ((stopped(kicks[:, None], knee, WIDTHS[None, :]) - peaks[:, None]) ** 2).sum(axis=0)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], knee, WIDTHS[index])
    return float(best[1]), float(best[2])


def recovery_share(cut, recovery):
    return 1 - math.exp(-cut / recovery) if cut > 0 else 0.0


def settle_kicked(times, part, drop, delay, tau, free, kicked, knee, width, recovery, levels=LEVELS):
    """The model's integrating phase (sdm_integrator.sv) toward the transistors' end value, at the given times."""
    start, final = part["start"], part["end"]
    grid = np.arange(0.0, max(times) + 2 * STEP, STEP)
    values = np.full_like(grid, start)
    kick = start - drop * (final - start)
    level = float(stopped(kick, knee, width))
    share = recovery_share(abs(kick) - abs(level), recovery)
    decay = math.exp(-STEP / tau)
    started = False
    for index, moment in enumerate(grid):
        if moment < delay:
            continue
        if started:
            error = final - level
            curves = (free[0], kicked[0]) if error > 0 else (free[1], kicked[1])
            rate = (1 - share) * np.interp(level, levels, curves[0]) + share * np.interp(level, levels, curves[1])
            linear = rate * tau
            if abs(error) <= linear:
                level = final - error * decay
            else:
                slewing = (abs(error) - linear) / rate
                if slewing >= STEP:
                    level += math.copysign(rate * STEP, error)
                else:
                    level = final - math.copysign(linear * math.exp(-(STEP - slewing) / tau), error)
        started = True
        values[index] = level
    return np.interp(times, grid, values)


def recovery_fit(parts, drop, delay, tau, free, kicked, knee, width):
    """The cut of the kick (V) over which the kicked slew rates take over, least squares over the
    parts' first 60 ns."""

    def residual(logarithm):
        total = 0.0
        for part in parts:
            inside = (part["time"] >= 0) & (part["time"] <= FIT_SPAN)
            model = settle_kicked(part["time"][inside], part, drop, delay, tau, free, kicked, knee, width,
                                  math.exp(logarithm))
            total += float(np.mean((model - part["value"][inside]) ** 2))
        return total

    low, high = map(math.log, RECOVERY_RANGE)
    for _ in range(30):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if residual(first) < residual(second):
            high = second
        else:
            low = first
    return math.exp((low + high) / 2)


# ---- noise -------------------------------------------------------------------

def noise_densities(band, netlist):
    """White density (V^2/Hz) and 1/f coefficient (V^2) of ota1's input-referred noise, from .noise."""
    parts, _ = noise.read(band)
    split = noise.split(parts, roles.roles(netlist))
    thermal = sum(value**2 for (_, kind), value in split.items() if kind == "thermal")
    flicker = sum(value**2 for (_, kind), value in split.items() if kind == "flicker")
    return band_densities(math.sqrt(thermal), math.sqrt(flicker))


def band_densities(thermal_rms, flicker_rms):
    """White density and 1/f coefficient whose integrals over the band are the given rms values."""
    return thermal_rms**2 / (BAND_HIGH - BAND_LOW), flicker_rms**2 / math.log(BAND_HIGH / BAND_LOW)


# ---- comparator ----------------------------------------------------------------

def comparator(header, netlist, folder):
    """Decision time at 1 mV and at 10 mV, and the regeneration time constant between them."""
    times = {}
    for millivolts in (1, 10):
        text = compose("comp.sp", header, netlist, [(r"vd=1m$", f"vd={millivolts}m")])
        output = simulate(f"comp_{millivolts}mv", text, folder)
        times[millivolts] = 1e-9 * printed(output, "t_resolve_ns")
    tau = (times[1] - times[10]) / math.log(10)
    if tau <= 0:
        raise CharacteriseError("the comparator is not faster at 10 mV than at 1 mV")
    return times[1], tau


def mismatched(text, seed):
    """A composed deck with the kit's mismatch on, at one seed."""
    text, count = re.subn(r"MC_MM_SWITCH=0\b", "MC_MM_SWITCH=1", text)
    if count != 1:
        raise CharacteriseError(f"MC_MM_SWITCH=0 found {count} times in the header, once needed")
    text, count = re.subn(r"(?m)^\.option seed=.*$", f".option seed={seed}", text)
    if count > 1:
        raise CharacteriseError(f".option seed found {count} times in the header")
    if not count:
        text = text.replace("\n", f"\n.option seed={seed}\n", 1)
    return text


def comparator_thresholds(header, netlist, folder, seeds=COMP_SEEDS):
    """(rising, falling) thresholds of the comparator at each mismatch seed, from comp_trip.sp."""
    found = {}
    for seed in seeds:
        simulate(f"comp_trip_{seed}", mismatched(compose("comp_trip.sp", header, netlist), seed), folder)
        try:
            found[seed] = trip.thresholds(*trip.decisions(waves.read(str(Path(folder) / "trip.txt"), trip.NAMES)))
        except waves.WaveError as error:
            raise CharacteriseError(f"comp_trip at seed {seed}: {error}") from None
    return found


def comparator_figures(thresholds):
    """The model's comparator: the seed with the largest offset, with its own hysteresis."""
    offsets = {seed: (rise + fall) / 2 for seed, (rise, fall) in thresholds.items()}
    worst = max(offsets, key=lambda seed: abs(offsets[seed]))
    rise, fall = thresholds[worst]
    return {"offset": offsets[worst], "hysteresis": rise - fall,
            "offset_sigma": float(np.std(list(offsets.values()), ddof=1)) if len(offsets) > 1 else 0.0}


# ---- one corner ----------------------------------------------------------------

def ota1_transfer(header, netlist, folder):
    simulate("ota1_dc", compose("ota1_dc.sp", header, netlist), folder)
    return transfer_curve(folder)


def transfer_curve(folder):
    """ota1's secant gain curve and clip from ota1_dc's four sweeps in the folder."""
    tables = [Path(folder) / f"transfer_{name}.txt" for name in ("neg", "neg_far", "pos", "pos_far")]
    try:
        vin, vout = transfer.read(*map(str, tables))
    except waves.WaveError as error:
        raise CharacteriseError(f"ota1_dc: {error}") from None
    return gain_curve(vin, vout)


def summing_node(header, netlist, folder):
    """Cp/Ci of int1's summing node in P2, from int1_node's AC shares of the outputs and references."""
    ratio = printed(simulate("int1_node", compose("int1_node.sp", header, netlist), folder), "cp_over_ci")
    if ratio < 0:
        raise CharacteriseError(f"int1_node: Cp/Ci = {ratio:.4g} is negative")
    return ratio


def steps(header, netlist, folder):
    """The integrating phases of model_steps.sp after the warm-up: (x1 parts, x2 parts)."""
    simulate("model_steps", compose("model_steps.sp", header, netlist), folder)
    columns = waves.read(str(Path(folder) / "steps.txt"), ["v(vdd)", "v(p1)", "v(p2)", "v(p2d)", "x1", "x2"])
    found = phases(columns)
    if len(found) < len(SEQUENCE):
        raise CharacteriseError(f"model_steps: {len(found)} integrating phases, {len(SEQUENCE)} needed")
    found = found[-len(SEQUENCE):]
    time = columns["time"]
    first = [segment(time, columns["x1"], phase) for phase in found]
    second = [segment(time, columns["x2"], phase) for phase in found]
    for index, ((u, bit), part) in enumerate(zip(SEQUENCE, first)):
        ideal = 0.5 * (u - (0.8 if bit else -0.8))
        if abs(part["step"] - ideal) > 0.05 * abs(ideal):
            raise CharacteriseError(f"model_steps: cycle {index} moves x1 {part['step']:+.3f} V, "
                                    f"{ideal:+.3f} V expected")
    budget = float(np.mean([p2d - p1_rise for _, _, p1_rise, _, p2d in found])) - 2e-9
    return first, second, budget


def mean_fit(fits):
    return {name: float(np.mean([fit[name] for fit in fits])) for name in ("drop", "delay", "tau")}


def block_figures(header, netlist, folder):
    """The short decks, one after another: ota1's transfer, int1's summing node, ota2's gain, ota1's
    noise, the comparator's timing and its thresholds under mismatch."""
    gain_db, clip = ota1_transfer(header, netlist, folder)
    cp_over_ci = summing_node(header, netlist, folder)
    ota2_gain_db = printed(simulate("ota2_loop", compose("ota2_loop.sp", header, netlist), folder), "dc_gain_db")
    simulate("ota1_noise", compose("ota1_noise.sp", header, netlist), folder)
    thermal, flicker = noise_densities(str(Path(folder) / "noise_band.txt"), str(netlist))
    delay_1mv, regeneration = comparator(header, netlist, folder)
    thresholds = comparator_thresholds(header, netlist, folder)
    return {"gain_db": gain_db, "clip": clip, "cp_over_ci": cp_over_ci, "ota2_gain_db": ota2_gain_db,
            "thermal": thermal, "flicker": flicker, "delay_1mv": delay_1mv, "regeneration": regeneration,
            "comparator": comparator_figures(thresholds)}


def characterise(header, netlist, folder, vdd, temp):
    """The model's parameters at this corner, and int1's compared values from model_steps."""
    folder = Path(folder)
    params = {"fs": 5.12e6, "vref": 0.8, "vcm": vdd / 2, "ref_ohm": 20.0, "ref_decoupling": 100e-9,
              "temp_k": temp + 273.15}

    # The short decks run beside model_steps, the long one: two ngspice runs at a time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        short = pool.submit(block_figures, header, netlist, folder)
        first, second, budget = steps(header, netlist, folder)
        blocks = short.result()
    gain_db, clip, ota2_gain_db = blocks["gain_db"], blocks["clip"], blocks["ota2_gain_db"]
    thermal, flicker = blocks["thermal"], blocks["flicker"]
    delay_1mv, regeneration = blocks["delay_1mv"], blocks["regeneration"]

    # int1: gain, clip and settling
    fitted = mean_fit([fit_segment(first[index]) for index in FITTED])
    rise, fall = slew_curves([first[index] for index in FIT_CURVES], fitted["tau"])
    kick_rise, kick_fall = slew_curves([first[index] for index in KICK_CURVES], fitted["tau"])
    kicked = [first[index] for index in KICKED]
    knee, width = stop_fit([part["start"] - fitted["drop"] * part["step"] for part in kicked],
                           [kick_peak(part) for part in kicked])
    recovery = recovery_fit(kicked, fitted["drop"], fitted["delay"], fitted["tau"], (rise, fall),
                            (kick_rise, kick_fall), knee, width)
    a = 0.5
    params.update({"int1_cs": 1.5e-12, "int1_ci": 3e-12,
                   "int1_cp": 3e-12 * blocks["cp_over_ci"],
                   "int1_drop": fitted["drop"], "int1_delay": fitted["delay"], "int1_tau": fitted["tau"],
                   "int1_window": float(np.mean([part["window"] for part in first])), "int1_clip": clip,
                   "int1_stop_knee": knee, "int1_stop_width": width, "int1_recovery": recovery})
    for index in range(len(LEVELS)):
        params[f"int1_gain_db_{index}"] = gain_db[index]
        params[f"int1_sr_rise_{index}"] = rise[index]
        params[f"int1_sr_fall_{index}"] = fall[index]
        params[f"int1_sr_kick_rise_{index}"] = kick_rise[index]
        params[f"int1_sr_kick_fall_{index}"] = kick_fall[index]

    # int2: its largest steps of each sign in the same run, ota2's gain at balance
    largest = [max((part for part in second if math.copysign(1, part["step"]) == sign),
                   key=lambda part: abs(part["step"])) for sign in (1, -1)]
    fits2 = [fit_segment(part) for part in largest]
    fitted2 = mean_fit(fits2)
    rate2 = {fit["direction"]: fit["rate"] for fit in fits2}
    params.update({"int2_cs": 0.5e-12, "int2_ci": 1e-12,
                   "int2_cp": 1e-12 * max(0.0, (1 / fitted2["drop"] - a) / (1 + a)),
                   "int2_drop": fitted2["drop"], "int2_delay": fitted2["delay"], "int2_tau": fitted2["tau"],
                   "int2_window": params["int1_window"], "int2_clip": 2 * (vdd / 2 - INT2_HEADROOM_V)})
    # int2's kick stops at its clip, and slews alike after it
    params.update({"int2_stop_knee": params["int2_clip"], "int2_stop_width": 0.0, "int2_recovery": 0.0})
    for index in range(len(LEVELS)):
        params[f"int2_gain_db_{index}"] = ota2_gain_db
        for name in ("sr_rise", "sr_kick_rise"):
            params[f"int2_{name}_{index}"] = rate2["rise"]
        for name in ("sr_fall", "sr_kick_fall"):
            params[f"int2_{name}_{index}"] = rate2["fall"]

    # ota1's noise, estimate from .noise, and the comparator
    params.update({"ota_thermal_v2hz": thermal, "ota_flicker_v2": flicker})
    params.update({"comp_offset": blocks["comparator"]["offset"], "comp_hysteresis": blocks["comparator"]["hysteresis"],
                   "comp_delay_1mv": delay_1mv, "comp_tau": regeneration, "comp_budget": budget})

    compared = {}
    for name, index in COMPARED.items():
        part = first[index]
        for window in [*WINDOWS_NS, "whole"]:
            moment = part["window"] if window == "whole" else window * 1e-9
            compared[(name, window)] = (moment, float(waves.at(part["time"], part["value"], moment)))
    figures = {"int1_start_v": first[0]["start"], "ota1_gain_mid_db": float(np.interp(0.0, LEVELS, gain_db)), "int1_clip_v": clip,
               "int1_cp_pf": 1e12 * params["int1_cp"], "int1_tau_ns": 1e9 * fitted["tau"], "int1_drop": fitted["drop"],
               "int1_delay_ns": 1e9 * fitted["delay"], "int1_sr_mid_v_per_us": 1e-6 * float(np.interp(0.0, LEVELS, fall)),
               "int1_stop_knee_v": knee, "int1_stop_width_v": width, "int1_recovery_mv": 1e3 * recovery,
               "int1_sr_kick_1v_v_per_us": 1e-6 * float(np.interp(1.0, LEVELS, kick_fall)),
               "int2_tau_ns": 1e9 * fitted2["tau"], "ota2_gain_db": ota2_gain_db,
               "ota_thermal_nv_rthz": 1e9 * math.sqrt(thermal), "ota_flicker_uv_band": 1e6 * math.sqrt(flicker * math.log(BAND_HIGH / BAND_LOW)),
               "comp_delay_1mv_ns": 1e9 * delay_1mv, "comp_tau_ps": 1e12 * regeneration,
               "comp_offset_mv": 1e3 * blocks["comparator"]["offset"],
               "comp_offset_sigma_mv": 1e3 * blocks["comparator"]["offset_sigma"],
               "comp_hysteresis_mv": 1e3 * blocks["comparator"]["hysteresis"]}
    return params, compared, figures
